source [file join [file dirname [info script]] extract.tcl]
source [file join [file dirname [info script]] .. .. benches freq.tcl]

namespace eval carrier {
    variable temperatures {-40 0 27 85 125}   ;# at 1.8 V
    variable supplies {1.62 1.71 1.8 1.89 1.98}  ;# at 27 C
    variable nominal_vdd 1.8
    variable nominal_temp 27
}

# The freq bench's own deck at the trim code it found, with the point's
# temperature and supply after the corner header, as its trim runs have them.
proc carrier::deck {code temp vdd header netlist record} {
    foreach {name value} [list temperature $temp supply $vdd] {
        if {![string is double -strict $value]} {
            error "carrier: $name '$value' is not a number"
        }
    }
    set text [freq::deck $code test $header $netlist $record]
    set conditions ".temp 27\n.param vdd=1.8 vddio=3.3\n"
    if {[string first $conditions $text] < 0} {
        error "carrier: the freq deck no longer sets its test conditions as expected"
    }
    return [string map [list $conditions ".temp $temp\n.param vdd=$vdd vddio=3.3\n"] $text]
}

proc carrier::points {} {
    variable temperatures
    variable supplies
    variable nominal_vdd
    variable nominal_temp
    set points {}
    foreach temp $temperatures {
        lappend points [list $temp $nominal_vdd]
    }
    foreach vdd $supplies {
        if {$vdd != $nominal_vdd} {
            lappend points [list $nominal_temp $vdd]
        }
    }
    return $points
}

# Runs every point's deck, a few at a time, and returns a dict of
# "temp vdd" to frequency. A failed run stops the sweep.
proc carrier::sweep {run out jobs} {
    foreach name {command.log header.spice cells.spice .spiceinit} {
        if {![file isfile [file join $run $name]]} {
            error "carrier: no $name in the freq run $run"
        }
    }
    set figures [curves::figures [file join $run command.log]]
    set code [curves::figure $figures trim_code $run/command.log]
    if {$code != round($code)} {
        error "carrier: trim code $code is not an integer"
    }
    set code [expr {int($code)}]

    file mkdir $out
    set out [file normalize $out]
    file copy -force [file join $run .spiceinit] [file join $out .spiceinit]
    set header [file normalize [file join $run header.spice]]
    set netlist [file normalize [file join $run cells.spice]]

    set pending [points]
    set results [dict create]
    set here [pwd]
    cd $out
    try {
        while {[llength $pending]} {
            set batch [lrange $pending 0 $jobs-1]
            set pending [lrange $pending $jobs end]
            set running {}
            foreach point $batch {
                lassign $point temp vdd
                set name [format "t%s_v%s" $temp $vdd]
                set record [file join $out $name.dat]
                file delete -force $record
                set channel [open $name.sp w]
                puts -nonewline $channel [deck $code $temp $vdd $header $netlist $record]
                close $channel
                lappend running $point $name [open |[list ngspice -b $name.sp > $name.log 2>@1] w]
            }
            # Every run of the batch ends before a failure is raised.
            set failures {}
            foreach {point name channel} $running {
                if {[catch {close $channel} message]} {
                    lappend failures $name $message
                }
            }
            foreach {point name channel} $running {
                set found [freq::errors [curves::text $name.log]]
                if {[dict exists $failures $name] || [llength $found]} {
                    set reason [expr {[llength $found] ? [lindex $found 0] : [dict get $failures $name]}]
                    error "carrier: $name failed: $reason; see $out/$name.log"
                }
                if {[catch {freq::carrier [file join $out $name.dat]} frequency]} {
                    error "carrier: $name gave no frequency: $frequency; see $out/$name.log"
                }
                dict set results $point $frequency
            }
        }
    } finally {
        cd $here
    }
    return [list $code $results]
}

# FIGURES

proc carrier::figures {code results} {
    variable temperatures
    variable supplies
    variable nominal_vdd
    variable nominal_temp
    set centre [Result $results $nominal_temp $nominal_vdd]
    set temp_rows {}
    foreach temp $temperatures {
        set frequency [Result $results $temp $nominal_vdd]
        lappend temp_rows [list $temp [expr {1e-6 * $frequency}] [expr {($frequency / $centre - 1) * 1e6}]]
    }
    set vdd_rows {}
    set frequencies {}
    foreach vdd $supplies {
        set frequency [Result $results $nominal_temp $vdd]
        lappend frequencies $frequency
        lappend vdd_rows [list $vdd [expr {1e-6 * $frequency}] [expr {($frequency / $centre - 1) * 1e6}]]
    }
    set pushing [curves::pushing $supplies $frequencies $nominal_vdd]
    set drift [lmap row $temp_rows {lindex $row 2}]
    return [dict create temp $temp_rows vdd $vdd_rows lines [list \
        [format "trim_code = %d" $code] \
        [format "f_nominal_mhz = %.4f" [expr {1e-6 * $centre}]] \
        [format "pushing_ppm_per_mv = %.2f" $pushing] \
        [format "temp_low_ppm = %.0f" [tcl::mathfunc::min {*}$drift]] \
        [format "temp_high_ppm = %.0f" [tcl::mathfunc::max {*}$drift]]]]
}

proc carrier::Result {results temp vdd} {
    set point [list $temp $vdd]
    if {![dict exists $results $point]} {
        error "carrier: no carrier at $temp C and $vdd V"
    }
    return [dict get $results $point]
}

proc carrier::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: carrier.tcl SIGNOFF_LOG FREQ_RUN SWEEP_FOLDER DATA_FOLDER JOBS"
    }
    lassign $arguments log run sweep data jobs
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "carrier: JOBS must be a positive integer, not '$jobs'"
    }
    lassign [sweep $run $sweep $jobs] code results
    set result [figures $code $results]
    set title "written by doc/plots/carrier.tcl from $run"
    curves::write [file join $data carrier_temp.dat] $title {temp_c freq_mhz dev_ppm} [dict get $result temp]
    curves::write [file join $data carrier_vdd.dat] $title {vdd_v freq_mhz dev_ppm} [dict get $result vdd]
    set values {}
    foreach line [dict get $result lines] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        lappend values $name $value
    }
    extract::labels [file join $data carrier.gp] $title [list {*}$values netlists [extract::netlists $log]]
    puts [join [dict get $result lines] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {carrier::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
