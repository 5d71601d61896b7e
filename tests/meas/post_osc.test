source [file join [file dirname [info script]] helpers.tcl]

# RECORDS

# Over the last 100 ns the tank is A (sin + k cos) with A and the frequency
# both moving linearly, so a window of any other length reads another value.
# Before that window it runs at 470 MHz and 0.5 V. A 23 MHz common mode on both
# pins cancels only in the difference.
proc tank_record {name amplitude k frequency} {
    set time [grid 0 140e-9]
    set middle [expr {[lindex $time end] - 50e-9}]
    set start [expr {$middle - 53e-9}]
    set phase [phases $time "expr {\$t < $start ? 470e6 : $frequency * (1 + 0.002 * (\$t - $middle) / 50e-9)}"]
    set gate {}
    set return {}
    foreach t $time x $phase {
        set envelope [expr {$t < $start ? 0.5 : $amplitude * (1 + 0.02 * ($t - $middle) / 50e-9)}]
        set common [expr {1.2 + 0.05 * sin(2 * $::pi * 23e6 * $t)}]
        lappend gate [expr {$common + $envelope * sin($x)}]
        lappend return [expr {$common - $k * $envelope * cos($x)}]
    }
    return [write_wave $name {time v(lg) v(lr)} $time $gate $return]
}

set low [tank_record low.dat 0.25 0.1 498.7e6]
set high [tank_record high.dat 1.05 0.06 502.3e6]
set amp_low [expr {1e3 * 0.25 * hypot(1, 0.1)}]
set amp_high [expr {1e3 * 1.05 * hypot(1, 0.06)}]

proc check {result amp_low amp_high freq_low freq_high} {
    list [dict keys $result] \
        [within [dict get $result amp_low_mv] $amp_low 2e-3] \
        [within [dict get $result amp_high_mv] $amp_high 2e-3] \
        [within [dict get $result amp_ratio] [expr {$amp_high / $amp_low}] 3e-3] \
        [within [dict get $result freq_low_mhz] $freq_low 2e-4] \
        [within [dict get $result freq_high_mhz] $freq_high 2e-4]
}

# FIGURES

test post-osc-figures {amplitudes, their ratio and frequencies over the last 100 ns} -body {
    check [run_post post_osc.tcl $low $high] $amp_low $amp_high 498.7 502.3
} -result {{amp_low_mv amp_high_mv amp_ratio freq_low_mhz freq_high_mhz} ok ok ok ok ok}

test post-osc-swapped {swapped records invert the ratio} -body {
    set result [run_post post_osc.tcl $high $low]
    list [check $result $amp_high $amp_low 502.3 498.7] [expr {[dict get $result amp_ratio] < 0.25}]
} -result {{{amp_low_mv amp_high_mv amp_ratio freq_low_mhz freq_high_mhz} ok ok ok ok ok} 1}

test post-osc-signoff-dir {finds osc_low.dat and osc_high.dat in SIGNOFF_DIR} -body {
    check [run_post_in [fill_folder run osc_low.dat $low osc_high.dat $high] post_osc.tcl] \
        $amp_low $amp_high 498.7 502.3
} -result {{amp_low_mv amp_high_mv amp_ratio freq_low_mhz freq_high_mhz} ok ok ok ok ok}

# FAULTS

test post-osc-no-input {no records and no SIGNOFF_DIR exits non-zero} -body {
    run_post_in "" post_osc.tcl
} -returnCodes error -match glob -result {*give the two records or set SIGNOFF_DIR*}

test post-osc-missing {a missing record exits non-zero} -body {
    run_post post_osc.tcl $low [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no file*absent.dat*}

test post-osc-missing-dir {a folder without osc_high.dat exits non-zero} -body {
    run_post_in [fill_folder half osc_low.dat $low] post_osc.tcl
} -returnCodes error -match glob -result {*no file*osc_high.dat*}

test post-osc-column {a record without v(lr) exits non-zero} -body {
    run_post post_osc.tcl [write_wave lg.dat {time v(lg)} {0 1e-9} {1.2 1.3}] $high
} -returnCodes error -match glob -result {*no column v(lr)*}

test post-osc-short {a record shorter than the window exits non-zero} -body {
    lassign [sample {expr {1.2 + 0.3 * sin($::omega * $t)}} 0 60e-9] time gate
    set return [lrepeat [llength $time] 1.2]
    run_post post_osc.tcl $low [write_wave short.dat {time v(lg) v(lr)} $time $gate $return]
} -returnCodes error -match glob -result {*outside the record*}

test post-osc-garbled {a non-numeric field exits non-zero} -body {
    run_post post_osc.tcl [write_case garbled.dat " time v(lg) v(lr)\n 0 1.2 1.2\n 1e-9 1.3 nan\n"] $high
} -returnCodes error -match glob -result {*non-numeric field nan*}

finish
