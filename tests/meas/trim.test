source [file join [file dirname [info script]] helpers.tcl]

# FAKE BANKS

set called {}

proc frequency_of {code} {
    return [expr {520e6 / sqrt(1 + 0.0047 * $code)}]
}

proc bank {code} {
    lappend ::called $code
    return [frequency_of $code]
}

proc scaled_bank {scale code} {
    return [expr {$scale * [bank $code]}]
}

proc rising_bank {code} {
    return [expr {456e6 * sqrt(1 + 0.0047 * $code)}]
}

# Codes from 32 up lose 12 steps, as a large bit with too little
# capacitance would, so code 39 reads above code 31.
proc kinked_bank {code} {
    set steps [expr {$code >= 32 ? $code - 12 : $code}]
    return [expr {520e6 / sqrt(1 + 0.0047 * $steps)}]
}

proc failing_bank {code} {
    if {$code == 31} {
        error "ngspice: timestep too small"
    }
    return [bank $code]
}

proc garbled_bank {code} {
    if {$code == 63} {
        return nan
    }
    return [bank $code]
}

proc text_bank {code} {
    return "freq_mhz = 500"
}

proc negative_bank {code} {
    return -5e8
}

proc closest {target} {
    set best 0
    for {set code 1} {$code <= 63} {incr code} {
        if {abs([frequency_of $code] - $target) < abs([frequency_of $best] - $target)} {
            set best $code
        }
    }
    return $best
}

proc search {target} {
    set ::called {}
    return [trim::search bank 0 63 $target]
}

# SEARCHES

test search-middle {500 MHz lies between codes 17 and 18} -body {
    set result [search 500e6]
    list [dict get $result code] [within [dict get $result freq] [bank 17] 1e-12] \
        [dict get $result calls] [dict get $result at_end] [dict get $result in_range]
} -result {17 ok 8 0 1}

test search-sweep {every target in range finds the closest code} -body {
    set wrong {}
    set low [bank 63]
    set high [bank 0]
    for {set step 0} {$step <= 400} {incr step} {
        set target [expr {$low + ($high - $low) * $step / 400.0}]
        set result [search $target]
        set expected [closest $target]
        if {[dict get $result code] != $expected || [dict get $result calls] > 8
                || [llength $::called] != [llength [lsort -unique $::called]]} {
            lappend wrong [format %.6g $target] [dict get $result code] $expected
        }
    }
    set wrong
} -result {}

test search-calls {calls are counted and no code is measured twice} -body {
    set result [search 480e6]
    list [dict get $result calls] [llength $::called] [llength [lsort -unique $::called]]
} -result {8 8 8}

test search-lowest {a target at the lowest code's frequency} -body {
    set result [search [bank 0]]
    list [dict get $result code] [dict get $result at_end] [dict get $result in_range] [dict get $result calls]
} -result {0 1 1 2}

test search-highest {a target at the highest code's frequency} -body {
    set result [search [bank 63]]
    list [dict get $result code] [dict get $result at_end] [dict get $result in_range]
} -result {63 1 1}

test search-next-to-ends {targets one code in from each end} -body {
    list [dict get [search [bank 1]] code] [dict get [search [bank 1]] at_end] \
        [dict get [search [bank 62]] code] [dict get [search [bank 62]] at_end]
} -result {1 0 62 0}

test search-near-end {the nearest code can be an end code inside the range} -body {
    set result [search [expr {[bank 0] - 0.1 * ([bank 0] - [bank 1])}]]
    list [dict get $result code] [dict get $result at_end] [dict get $result in_range]
} -result {0 1 1}

test search-above {a target above the range} -body {
    set result [search 600e6]
    list [dict get $result code] [dict get $result at_end] [dict get $result in_range] [dict get $result calls]
} -result {0 1 0 2}

test search-below {a target below the range} -body {
    set result [search 400e6]
    list [dict get $result code] [within [dict get $result freq] [bank 63] 1e-12] \
        [dict get $result at_end] [dict get $result in_range]
} -result {63 ok 1 0}

test search-subrange {a range that does not start at zero} -body {
    set ::called {}
    set result [trim::search bank 8 40 500e6]
    list [dict get $result code] [dict get $result calls]
} -result {17 7}

test search-prefix {a command prefix gets the code as its last word} -body {
    dict get [trim::search {scaled_bank 1.01} 0 63 [expr {1.01 * [bank 40]}]] code
} -result 40

# FAILURES

test search-rising {a bank whose frequency rises fails} -body {
    trim::search rising_bank 0 63 500e6
} -returnCodes error -match glob -result {*frequency does not fall from code 0*}

test search-kinked {a bank that is not monotonic fails} -body {
    trim::search kinked_bank 0 63 484e6
} -returnCodes error -match glob -result {*not monotonic, code 39 *}

test search-error {a command that fails stops the search} -body {
    trim::search failing_bank 0 63 500e6
} -returnCodes error -result {trim::search: code 31 failed: ngspice: timestep too small}

test search-nan {a NaN frequency fails} -body {
    trim::search garbled_bank 0 63 500e6
} -returnCodes error -match glob -result {*code 63 gave nan, not a positive frequency}

test search-text {a reply that is not a number fails} -body {
    trim::search text_bank 0 63 500e6
} -returnCodes error -match glob -result {*code 0 gave freq_mhz = 500, not*}

test search-negative {a negative frequency fails} -body {
    trim::search negative_bank 0 63 500e6
} -returnCodes error -match glob -result {*gave -5e8, not a positive frequency}

test search-range {an empty code range fails} -body {
    trim::search bank 63 0 500e6
} -returnCodes error -match glob -result {*range 63 to 0 is empty}

test search-code {a code that is not an integer fails} -body {
    trim::search bank 0 6.5 500e6
} -returnCodes error -match glob -result {*hi code 6.5 is not an integer}

test search-target {a target that is not a frequency fails} -body {
    trim::search bank 0 63 fast
} -returnCodes error -match glob -result {*target fast is not a positive frequency}

finish
