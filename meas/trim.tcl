namespace eval trim {}

# The end codes are measured first to prove that frequency falls as the
# code rises, so a bank wired backwards fails instead of trimming to an end.
proc trim::search {command lo hi target} {
    foreach {name value} [list lo $lo hi $hi] {
        if {![string is integer -strict $value]} {
            error "trim::search: $name code $value is not an integer"
        }
    }
    if {$hi <= $lo} {
        error "trim::search: code range $lo to $hi is empty"
    }
    if {![string is double -strict $target] || [catch {expr {$target > 0 && $target < Inf}} valid] || !$valid} {
        error "trim::search: target $target is not a positive frequency"
    }

    # end codes
    set fastest [Measure $command $lo]
    set slowest [Measure $command $hi]
    set calls 2
    if {$fastest <= $slowest} {
        error "trim::search: frequency does not fall from code $lo ($fastest Hz) to code $hi ($slowest Hz)"
    }
    if {$target >= $fastest} {
        return [Result $lo $fastest $calls $lo $hi [expr {$target == $fastest}]]
    }
    if {$target <= $slowest} {
        return [Result $hi $slowest $calls $lo $hi [expr {$target == $slowest}]]
    }

    # bisection
    set above $lo
    set fabove $fastest
    set below $hi
    set fbelow $slowest
    while {$below - $above > 1} {
        set middle [expr {($above + $below) / 2}]
        set frequency [Measure $command $middle]
        incr calls
        if {$frequency > $fabove || $frequency < $fbelow} {
            error "trim::search: frequency is not monotonic, code $middle gives $frequency Hz, outside codes $above ($fabove Hz) and $below ($fbelow Hz)"
        }
        if {$frequency >= $target} {
            set above $middle
            set fabove $frequency
        } else {
            set below $middle
            set fbelow $frequency
        }
    }

    # nearer neighbour
    if {$fabove - $target <= $target - $fbelow} {
        return [Result $above $fabove $calls $lo $hi 1]
    }
    return [Result $below $fbelow $calls $lo $hi 1]
}

proc trim::Measure {command code} {
    if {[catch {uplevel #0 [linsert $command end $code]} frequency]} {
        error "trim::search: code $code failed: $frequency" $::errorInfo
    }
    if {![string is double -strict $frequency]
            || [catch {expr {$frequency > 0 && $frequency < Inf}} valid] || !$valid} {
        error "trim::search: code $code gave $frequency, not a positive frequency"
    }
    return $frequency
}

proc trim::Result {code frequency calls lo hi inside} {
    return [dict create code $code freq $frequency calls $calls \
        at_end [expr {$code == $lo || $code == $hi}] in_range $inside]
}
