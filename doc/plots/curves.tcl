source [file join [file dirname [info script]] .. .. meas wave.tcl]

namespace eval curves {
    variable scale 0.66   ;# DETP - DETN per volt of LG amplitude
}

# FILES

proc curves::text {file} {
    if {![file isfile $file]} {
        error "curves: no file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# TABLES

# A whitespace table. Lines starting with # are comments, and the last one
# before the first row must name the columns in order, so that a file with
# swapped columns fails.
proc curves::table {file names} {
    set text [text $file]

    set width [llength $names]
    set rows {}
    set header {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[string index [lindex $fields 0] 0] eq "#"} {
            if {![llength $rows]} {
                set header [regexp -all -inline {[^\s#]+} $line]
            }
            continue
        }
        if {![llength $rows] && $header ne $names} {
            error "curves: $file names its columns '[join $header { }]', not '[join $names { }]'"
        }
        if {[llength $fields] != $width} {
            error "curves: $file line $number has [llength $fields] fields, not $width"
        }
        set row {}
        foreach field $fields {
            if {![wave::Finite $field]} {
                error "curves: $file line $number has a non-numeric field $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "curves: $file has no rows"
    }
    return $rows
}

proc curves::write {file title names rows} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel "# $title"
    puts $channel "# [join $names { }]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9g $value}] " "]
    }
    close $channel
    return $file
}

# The "name = value" lines that a bench, a post script or a command prints,
# and the meas lines of an ngspice log, whose value is followed by its window.
proc curves::figures {file} {
    set text [text $file]
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && [wave::Finite $value]} {
            dict set result $name [expr {double($value)}]
        }
    }
    return $result
}

proc curves::figure {figures name file} {
    if {![dict exists $figures $name]} {
        error "curves: $file prints no $name"
    }
    return [dict get $figures $name]
}

# WAVEFORMS

# Highest and lowest value in each bin of the given width, one row per bin.
# A last sample on a bin edge joins the bin before it, so that a record ending
# exactly on an edge does not add a bin of one sample.
proc curves::envelope {T V width} {
    if {$width <= 0} {
        error "curves::envelope: bin width $width is not positive"
    }
    set start [lindex $T 0]
    set last [expr {max(0, int(ceil(([lindex $T end] - $start) / $width - 1e-9)) - 1)}]
    set rows {}
    set bin -1
    foreach t $T v $V {
        set index [expr {min($last, int(floor(($t - $start) / $width)))}]
        if {$index != $bin} {
            if {$bin >= 0} {
                lappend rows [list [expr {$start + ($bin + 0.5) * $width}] $high $low]
            }
            set bin $index
            set high $v
            set low $v
        }
        set high [expr {max($high, $v)}]
        set low [expr {min($low, $v)}]
    }
    lappend rows [list [expr {$start + ($bin + 0.5) * $width}] $high $low]
    return $rows
}

# First rising crossing of level after the given time.
proc curves::rise {T V level after name} {
    foreach crossing [wave::crossings $T $V $level rise] {
        if {$crossing > $after} {
            return $crossing
        }
    }
    error [format "curves: %s does not rise through %.4g after %.4g" $name $level $after]
}

# Columns at a fixed step, interpolated, over the whole record.
proc curves::resample {T columns step} {
    set rows {}
    set stop [lindex $T end]
    for {set k 0} {[set t [expr {[lindex $T 0] + $k * $step}]] <= $stop} {incr k} {
        set row [list $t]
        foreach V $columns {
            lappend row [wave::at $T $V $t]
        }
        lappend rows $row
    }
    return $rows
}

# CARRIER

# Supply pushing in ppm/mV: the least-squares slope of frequency on supply,
# relative to the fitted frequency at the nominal supply.
proc curves::pushing {supplies frequencies nominal} {
    set count [llength $supplies]
    if {$count != [llength $frequencies]} {
        error "curves::pushing: $count supplies but [llength $frequencies] frequencies"
    }
    if {$count < 2} {
        error "curves::pushing: $count points, need 2"
    }
    set sx 0.0
    set sy 0.0
    foreach x $supplies y $frequencies {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $supplies y $frequencies {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} {
        error "curves::pushing: every point is at one supply"
    }
    set slope [expr {$sxy / $sxx}]
    set centre [expr {$my + $slope * ($nominal - $mx)}]
    if {$centre <= 0} {
        error "curves::pushing: fitted frequency $centre at $nominal V is not positive"
    }
    return [expr {$slope / $centre * 1e6 / 1e3}]
}

# SPIN SWEEP

# Rows of offset, eta_chi, df_model_hz, df_ideal_hz gain the model's error in
# percent of the ideal curve's largest magnitude.
proc curves::spin_error {rows} {
    set peak 0.0
    foreach row $rows {
        set peak [expr {max($peak, abs([lindex $row 3]))}]
    }
    if {$peak == 0} {
        error "curves::spin_error: the ideal shift is zero everywhere"
    }
    set result {}
    foreach row $rows {
        lassign $row offset eta model ideal
        lappend result [list $offset $eta $model $ideal [expr {($model - $ideal) / $peak * 100.0}]]
    }
    return $result
}

# DETECTOR

# Pairs of true amplitude and DETP - DETN, both in mV, from every sample at
# every drive, grouped by drive: one row per drive with the mean amplitude and
# the least, mean and most reading in amplitude terms.
proc curves::spread {groups} {
    variable scale
    set rows {}
    foreach group $groups {
        if {![llength $group]} {
            error "curves::spread: a drive has no samples"
        }
        set amplitudes {}
        set readings {}
        foreach pair $group {
            lassign $pair amplitude reading
            lappend amplitudes $amplitude
            lappend readings [expr {$reading / $scale}]
        }
        set count [llength $group]
        set mean_amplitude [expr {[tcl::mathop::+ {*}$amplitudes] / $count}]
        set mean_reading [expr {[tcl::mathop::+ {*}$readings] / $count}]
        lappend rows [list $mean_amplitude [tcl::mathfunc::min {*}$readings] $mean_reading \
            [tcl::mathfunc::max {*}$readings] $count]
    }
    return [lsort -real -index 0 $rows]
}

# Largest reading error in percent of the true amplitude, of either sign.
proc curves::worst_error {groups} {
    variable scale
    set worst 0.0
    foreach group $groups {
        foreach pair $group {
            lassign $pair amplitude reading
            set error [expr {($reading / $scale - $amplitude) / $amplitude * 100.0}]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
        }
    }
    return $worst
}
