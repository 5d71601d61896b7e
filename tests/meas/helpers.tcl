package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas wave.tcl]
source [file join $root meas trim.tcl]

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] meas-tests-[pid]]
file mkdir $scratch

set pi [expr {acos(-1)}]
set omega [expr {2 * $pi * 500e6}]

# SIGNALS

# Steps run from 10 to 25 ps in a fixed golden-ratio sequence, so every
# run sees the same uneven grid.
proc sample {function start stop} {
    set T {}
    set V {}
    set t $start
    set k 0
    while {$t <= $stop} {
        lappend T $t
        lappend V [apply [list t $function] $t]
        incr k
        set fraction [expr {fmod($k * 0.6180339887498949, 1.0)}]
        set t [expr {$t + 10e-12 + 15e-12 * $fraction}]
    }
    return [list $T $V]
}

proc write_case {name text} {
    set file [file join $::scratch $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Rows in the layout that wrdata uses.
proc write_wave {name names args} {
    set text " [join $names {  }]\n"
    foreach row [Transpose $args] {
        append text " "
        foreach value $row {
            append text [format "% .8e " $value]
        }
        append text \n
    }
    return [write_case $name $text]
}

proc Transpose {columns} {
    set rows {}
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $index]
        }
        lappend rows $row
    }
    return $rows
}

# Bare time grid of the same sequence as sample, for records with many columns.
proc grid {start stop} {
    set T {}
    set t $start
    set k 0
    while {$t <= $stop} {
        lappend T $t
        incr k
        set t [expr {$t + 10e-12 + 15e-12 * fmod($k * 0.6180339887498949, 1.0)}]
    }
    return $T
}

# Piecewise-linear value at t from a flat list of time and value pairs, held
# flat beyond either end.
proc pwl {t points} {
    set tp [lindex $points 0]
    set vp [lindex $points 1]
    if {$t <= $tp} {
        return $vp
    }
    foreach {t0 v0} [lrange $points 2 end] {
        if {$t < $t0} {
            return [expr {$vp + ($v0 - $vp) * ($t - $tp) / ($t0 - $tp)}]
        }
        set tp $t0
        set vp $v0
    }
    return $vp
}

# Carrier phase on a grid for a frequency that may move with time (a lambda
# of t). The trapezoid rule keeps a linear chirp exact.
proc phases {T rate} {
    set phase 0.0
    set result {}
    set previous {}
    set lambda [list t $rate]
    foreach t $T {
        set f [apply $lambda $t]
        if {$previous ne ""} {
            lassign $previous tp fp
            set phase [expr {$phase + acos(-1) * ($f + $fp) * ($t - $tp)}]
        }
        lappend result $phase
        set previous [list $t $f]
    }
    return $result
}

# A folder under the scratch folder holding copies of records under new names.
proc fill_folder {name args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {target source} $args {
        file copy $source [file join $folder $target]
    }
    return $folder
}

# POST SCRIPTS

# Runs meas/SCRIPT with the words given and returns its figures as a dict.
# A non-zero exit raises its standard error, and the standard error of a run
# that passed is kept in post_stderr.
proc run_post {script args} {
    set log [file join $::scratch post.stderr]
    set code [catch {exec [info nameofexecutable] [file join $::root meas $script] {*}$args 2> $log} output]
    set channel [open $log r]
    set ::post_stderr [string trim [read $channel]]
    close $channel
    if {$code} {
        error $::post_stderr
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "bad line from $script: $line"
        }
        dict set result $name $value
    }
    return $result
}

# The same with no words and SIGNOFF_DIR set to folder (unset where folder is
# empty). SIGNOFF_DIR is put back afterwards.
proc run_post_in {folder script} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    catch {run_post $script} result options
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    return -options $options $result
}

# CHECKS

proc within {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within $relative"
}

proc within_abs {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}
