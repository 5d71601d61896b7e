source [file join [file dirname [info script]] helpers.tcl]

# RECORDS

# The tank gives 0.3 Hz/rtHz and the carrier moves 1 kHz/uA. The tail carries
# 0.4 nA/rtHz thermal and 3 nA/rtHz flicker, the flicker split between a MOSFET and
# a resistor, so fn_hz = hypot(0.3, 0.4) = 0.5 and fn_flicker_hz = 3. Input-referred
# lines and per-device totals must not be counted.
proc carrier_record {name fn_tank dfdi} {
    write_case $name "fn_tank_hz = $fn_tank\ndfdi_hz_per_a = $dfdi\n"
}

proc tail_record {name lines} {
    write_case $name [join $lines \n]\n
}

set tail_lines {
    "inoise_spectrum = 4.0e-12"
    "onoise.m.xtbias.xmd.msky130_fd_pr__nfet_01v8 = 8.1e-18"
    "onoise.m.xtbias.xmd.msky130_fd_pr__nfet_01v8.1overf = 5.0e-18"
    "onoise.m.xtbias.xmd.msky130_fd_pr__nfet_01v8.id = 1.2e-19"
    "onoise.m.xtbias.xf2.msky130_fd_pr__nfet_01v8.rs = 4.0e-20"
    "onoise_r.xtref.rs = 4.0e-18"
    "onoise_r.xtref.rs_1overf = 4.0e-18"
    "inoise.m.xtbias.xmd.msky130_fd_pr__nfet_01v8.1overf = 7.0e-10"
    "onoise_spectrum = 9.16e-18"
}

proc check {result fn fn_flicker fn_bias thermal flicker} {
    list [dict keys $result] \
        [within [dict get $result fn_hz] $fn 1e-4] \
        [within [dict get $result fn_flicker_hz] $fn_flicker 1e-4] \
        [within [dict get $result fn_bias_hz] $fn_bias 1e-4] \
        [within [dict get $result tail_thermal_na] $thermal 1e-4] \
        [within [dict get $result tail_flicker_na] $flicker 1e-4]
}

set names {fn_hz fn_flicker_hz fn_bias_hz tail_thermal_na tail_flicker_na}

# FIGURES

test post-noise-sum {tank and bias powers add, flicker apart} -body {
    set result [run_post post_noise.tcl [carrier_record carrier.txt 0.3 1e9] [tail_record tail.txt $tail_lines]]
    check $result 0.5 3.0 0.4 0.4 3.0
} -result [list $names ok ok ok ok ok]

test post-noise-bias-large {a bias share above the tank's still adds in power} -body {
    set result [run_post post_noise.tcl [carrier_record carrier.txt 0.1 3e9] [tail_record tail.txt $tail_lines]]
    check $result [expr {hypot(0.1, 1.2)}] 9.0 1.2 0.4 3.0
} -result [list $names ok ok ok ok ok]

test post-noise-folder {the two records are found in SIGNOFF_DIR} -body {
    set folder [fill_folder noise noise_carrier.txt [carrier_record c.txt 0.3 1e9] tail_noise.txt [tail_record t.txt $tail_lines]]
    check [run_post_in $folder post_noise.tcl] 0.5 3.0 0.4 0.4 3.0
} -result [list $names ok ok ok ok ok]

# FAULTS

test post-noise-no-input {no records and no SIGNOFF_DIR exits non-zero} -body {
    run_post_in "" post_noise.tcl
} -returnCodes error -match glob -result {*give the two records or set SIGNOFF_DIR*}

test post-noise-missing {a missing record exits non-zero} -body {
    run_post post_noise.tcl [carrier_record carrier.txt 0.3 1e9] [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no file*absent.txt*}

test post-noise-garbled {a line without a number exits non-zero} -body {
    run_post post_noise.tcl [write_case carrier.txt "fn_tank_hz = 0.3\ndfdi_hz_per_a = nan(ind)\n"] [tail_record tail.txt $tail_lines]
} -returnCodes error -match glob -result {*line 2 of*not a name and a number*}

test post-noise-no-sensitivity {a carrier record without df/dI exits non-zero} -body {
    run_post post_noise.tcl [write_case carrier.txt "fn_tank_hz = 0.3\n"] [tail_record tail.txt $tail_lines]
} -returnCodes error -match glob -result {*no dfdi_hz_per_a in*}

test post-noise-negative {a negative df/dI exits non-zero} -body {
    run_post post_noise.tcl [carrier_record carrier.txt 0.3 -1e9] [tail_record tail.txt $tail_lines]
} -returnCodes error -match glob -result {*must be positive*}

test post-noise-no-total {a tail record without its total exits non-zero} -body {
    run_post post_noise.tcl [carrier_record carrier.txt 0.3 1e9] [tail_record tail.txt [lrange $tail_lines 0 end-1]]
} -returnCodes error -match glob -result {*no onoise_spectrum in*}

test post-noise-no-flicker {a tail record with no flicker source exits non-zero} -body {
    run_post post_noise.tcl [carrier_record carrier.txt 0.3 1e9] [tail_record tail.txt {"onoise_spectrum = 1.6e-19"}]
} -returnCodes error -match glob -result {*no flicker source in*}

test post-noise-flicker-over-total {flicker above the total exits non-zero} -body {
    run_post post_noise.tcl [carrier_record carrier.txt 0.3 1e9] [tail_record tail.txt [lreplace $tail_lines end end "onoise_spectrum = 8.0e-18"]]
} -returnCodes error -match glob -result {*exceeds the total*}

test post-noise-empty {an empty tail record exits non-zero} -body {
    run_post post_noise.tcl [carrier_record carrier.txt 0.3 1e9] [write_case tail.txt ""]
} -returnCodes error -match glob -result {*no onoise_spectrum in*}

finish
