namespace eval wave {}

# READING

proc wave::read {file} {
    if {![file isfile $file]} {
        error "wave::read: no file $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set names {}
    set columns {}
    set number 0
    set previous {}
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        # header
        if {![llength $names]} {
            if {[Finite [lindex $fields 0]]} {
                error "wave::read: $file has no header line"
            }
            if {[lindex $fields 0] ne "time"} {
                error "wave::read: $file starts with column [lindex $fields 0], not time"
            }
            foreach name $fields {
                if {$name in $names} {
                    error "wave::read: $file has column $name twice (is wr_singlescale set?)"
                }
                lappend names $name
                lappend columns {}
            }
            set width [llength $names]
            continue
        }

        # rows
        if {[llength $fields] != $width} {
            error "wave::read: $file line $number has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![Finite $field]} {
                error "wave::read: $file line $number has a non-numeric field $field"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            error "wave::read: $file line $number has time $time after $previous"
        }
        # Eight printed digits can merge two close time points.
        if {$previous ne "" && $time == $previous} {
            error "wave::read: $file line $number repeats time $time (set numdgt=12 before wrdata)"
        }
        set previous $time
        set index 0
        foreach field $fields {
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }

    if {![llength $names]} {
        error "wave::read: $file is empty"
    }
    if {$previous eq ""} {
        error "wave::read: $file has a header but no data"
    }
    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "wave::column: no column $name (have [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

proc wave::subtract {first second} {
    if {[llength $first] != [llength $second]} {
        error "wave::subtract: lengths [llength $first] and [llength $second] differ"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# WINDOWS

proc wave::at {T V t} {
    set index [Locate $T $t]
    return [Interpolate $T $V $index $t]
}

# The window keeps every sample inside [t0, t1] and adds interpolated end
# samples, so time-weighted sums over it cover exactly t0 to t1.
proc wave::window {T V t0 t1} {
    if {[llength $T] != [llength $V]} {
        error "wave::window: [llength $T] times but [llength $V] values"
    }
    if {$t1 <= $t0} {
        error "wave::window: empty window $t0 to $t1"
    }
    set first [Locate $T $t0]
    set last [Locate $T $t1]
    set tw [list $t0]
    set vw [list [Interpolate $T $V $first $t0]]
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set t [lindex $T $index]
        if {$t > $t0 && $t < $t1} {
            lappend tw $t
            lappend vw [lindex $V $index]
        }
    }
    lappend tw $t1
    lappend vw [Interpolate $T $V $last $t1]
    return [list $tw $vw]
}

proc wave::mean {T V t0 t1} {
    lassign [window $T $V $t0 $t1] tw vw
    return [Mean $tw $vw]
}

# CROSSINGS

proc wave::crossings {T V level edge} {
    if {$edge ni {rise fall}} {
        error "wave::crossings: edge must be rise or fall, not $edge"
    }
    set times {}
    set count [llength $T]
    for {set index 1} {$index < $count} {incr index} {
        set v0 [lindex $V $index-1]
        set v1 [lindex $V $index]
        if {$edge eq "rise" ? ($v0 < $level && $v1 >= $level)
                            : ($v0 > $level && $v1 <= $level)} {
            set t0 [lindex $T $index-1]
            set t1 [lindex $T $index]
            lappend times [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
    }
    return $times
}

proc wave::cross {T V level edge n} {
    if {![string is integer -strict $n] || $n < 1} {
        error "wave::cross: crossing number must be a positive integer, not $n"
    }
    set times [crossings $T $V $level $edge]
    if {[llength $times] < $n} {
        error "wave::cross: [llength $times] ${edge} crossings of $level, no crossing $n"
    }
    return [lindex $times $n-1]
}

# CARRIER FIGURES

proc wave::frequency {T V t0 t1} {
    lassign [window $T $V $t0 $t1] tw vw
    set level [Mean $tw $vw]
    set edges [crossings $tw $vw $level rise]
    set count [llength $edges]
    if {$count < 3} {
        error "wave::frequency: $count rising crossings of $level between $t0 and $t1, need 3"
    }
    return [expr {($count - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

proc wave::amplitude {T V t0 t1} {
    return [Amplitude $T $V $t0 $t1 2 0]
}

# Amplitude of the carrier itself: the Fourier component at the measured
# frequency over the whole cycles between the first and last rising crossing
# of the window, with the samples taken as straight segments.
proc wave::fundamental {T V t0 t1} {
    lassign [window $T $V $t0 $t1] tw vw
    set edges [crossings $tw $vw [Mean $tw $vw] rise]
    set cycles [expr {[llength $edges] - 1}]
    if {$cycles < 2} {
        error "wave::fundamental: [expr {max($cycles, 0)}] whole cycles between $t0 and $t1, need 2"
    }
    set begin [lindex $edges 0]
    set end [lindex $edges end]
    set omega [expr {2.0 * acos(-1) * $cycles / ($end - $begin)}]
    lassign [window $tw $vw $begin $end] tc vc
    set real 0.0
    set imag 0.0
    foreach ta [lrange $tc 0 end-1] tb [lrange $tc 1 end] va [lrange $vc 0 end-1] vb [lrange $vc 1 end] {
        # exact integral of a straight segment times cos and sin
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set sa [expr {sin($omega * $ta)}]
        set sb [expr {sin($omega * $tb)}]
        set ca [expr {cos($omega * $ta)}]
        set cb [expr {cos($omega * $tb)}]
        set real [expr {$real + ($vb * $sb - $va * $sa) / $omega + $slope * ($cb - $ca) / ($omega * $omega)}]
        set imag [expr {$imag - ($vb * $cb - $va * $ca) / $omega + $slope * ($sb - $sa) / ($omega * $omega)}]
    }
    return [expr {2.0 * hypot($real, $imag) / ($end - $begin)}]
}

# The reference amplitude uses the last two whole cycles before tref, or one
# where the record starts too late for two.
proc wave::settle_pct {T V tref tfinal0 tfinal1} {
    set final [amplitude $T $V $tfinal0 $tfinal1]
    if {$final <= 0} {
        error "wave::settle_pct: final amplitude $final is not positive"
    }
    set period [expr {1.0 / [frequency $T $V $tfinal0 $tfinal1]}]
    set start [expr {max($tref - 3.0 * $period, [lindex $T 0])}]
    set early [Amplitude $T $V $start $tref 1 2]
    return [expr {abs($early - $final) / $final * 100.0}]
}

proc wave::worst {centre args} {
    if {![llength $args]} {
        error "wave::worst: no values"
    }
    foreach value [list $centre {*}$args] {
        if {![Finite $value]} {
            error "wave::worst: $value is not a number"
        }
    }
    set worst [lindex $args 0]
    foreach value [lrange $args 1 end] {
        if {abs($value - $centre) > abs($worst - $centre)} {
            set worst $value
        }
    }
    return $worst
}

# INTERNALS

proc wave::Finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    # NaN fails inside expr, and Inf fails the bound.
    if {[catch {expr {abs($text)}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < Inf}]
}

# Index of the last sample at or before t. A time just outside the record
# (a rounding of its last printed digit) is taken as its end.
proc wave::Locate {T t} {
    set count [llength $T]
    if {$count < 2} {
        error "wave: a record needs two samples, has $count"
    }
    set begin [lindex $T 0]
    set end [lindex $T end]
    set slack [expr {1e-9 * ($end - $begin)}]
    if {$t < $begin - $slack || $t > $end + $slack} {
        error "wave: time $t is outside the record ($begin to $end)"
    }
    set low 0
    set high [expr {$count - 1}]
    if {$t >= $end} {
        return [expr {$count - 2}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $T $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc wave::Interpolate {T V index t} {
    set t0 [lindex $T $index]
    set t1 [lindex $T $index+1]
    set v0 [lindex $V $index]
    set v1 [lindex $V $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

proc wave::Mean {T V} {
    set area 0.0
    foreach t0 [lrange $T 0 end-1] t1 [lrange $T 1 end] \
            v0 [lrange $V 0 end-1] v1 [lrange $V 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $T end] - [lindex $T 0])}]
}

# Cycles run between rising crossings of the window mean. The centre is
# taken again over the whole cycles alone, because a part cycle left at a
# window edge would move it by up to 1 % of the amplitude in 25 cycles.
proc wave::Amplitude {T V t0 t1 fewest last} {
    lassign [window $T $V $t0 $t1] tw vw
    set edges [crossings $tw $vw [Mean $tw $vw] rise]
    if {$last > 0} {
        set edges [lrange $edges end-$last end]
    }
    set cycles [expr {[llength $edges] - 1}]
    if {$cycles < $fewest} {
        error "wave::amplitude: [expr {max($cycles, 0)}] whole cycles between $t0 and $t1, need $fewest"
    }
    set centre [mean $tw $vw [lindex $edges 0] [lindex $edges end]]
    set sum 0.0
    foreach begin [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set sum [expr {$sum + [Peak $tw $vw $begin $end]}]
    }
    return [expr {$sum / $cycles - $centre}]
}

# The highest sample is refined by a parabola through it and its two
# neighbours. At 25 ps steps the bare sample reads up to 0.08 % low at
# 500 MHz.
proc wave::Peak {T V begin end} {
    set best -1
    set index [Locate $T $begin]
    set count [llength $T]
    for {} {$index < $count} {incr index} {
        set t [lindex $T $index]
        if {$t > $end} {
            break
        }
        if {$t >= $begin && ($best < 0 || [lindex $V $index] > [lindex $V $best])} {
            set best $index
        }
    }
    if {$best < 0} {
        error "wave: no sample between $begin and $end"
    }
    set top [lindex $V $best]
    if {$best < 1 || $best > $count - 2} {
        return $top
    }
    lassign [lrange $T $best-1 $best+1] x0 x1 x2
    lassign [lrange $V $best-1 $best+1] y0 y1 y2
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set curve [expr {(($y2 - $y1) / ($x2 - $x1) - $slope) / ($x2 - $x0)}]
    if {$curve >= 0} {
        return $top
    }
    set x [expr {0.5 * ($x0 + $x1 - $slope / $curve)}]
    set x [expr {min(max($x, $x0), $x2)}]
    return [expr {max($top, $y0 + $slope * ($x - $x0) + $curve * ($x - $x0) * ($x - $x1))}]
}
