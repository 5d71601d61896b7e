source [file join [file dirname [info script]] helpers.tcl]

# SIGNALS

# The peak of A sin(x) + a cos(2x) about its mean is A - a for A > 4a, and
# half its peak-to-peak is A, so the test tells the two apart.
lassign [sample {expr {1.2 + 0.4 * sin($::omega * $t + 0.3) + 0.02 * cos(2 * ($::omega * $t + 0.3))}} 0 60e-9] carrierT carrierV
lassign [sample {expr {1.2 + 0.3 * sin($::omega * $t)}} 0 12e-9] sineT sineV
set pulseT {0 1e-9 1.3e-9 5e-9 5.3e-9 8e-9 8.3e-9 9e-9 9.3e-9 10e-9}
set pulseV {0 0 1.8 1.8 0 0 1.8 1.8 0 0}

# READING

test read-ngspice {reads an ngspice wrdata file} -body {
    set data [wave::read [file join $cases meas_osc.dat]]
    list [dict keys $data] [llength [dict get $data time]] [llength [dict get $data v(lr)]] \
        [lindex [dict get $data time] 0] [lindex [dict get $data v(lr)] 0]
} -result {{time v(lg) v(lr)} 608 608 0.0 1.22}

test read-ngspice-figures {carrier figures from an ngspice file} -body {
    set data [wave::read [file join $cases meas_osc.dat]]
    set time [dict get $data time]
    set tank [wave::subtract [dict get $data v(lg)] [dict get $data v(lr)]]
    list [within [wave::frequency $time $tank 2e-9 12e-9] 500e6 1e-5] \
        [within [wave::amplitude $time $tank 2e-9 12e-9] [expr {hypot(0.3, 0.02)}] 2e-3]
} -result {ok ok}

test read-synthetic {reads blank-separated rows} -body {
    set file [write_case plain.dat " time v(a)\n\n 0 1\n 1e-9  2.5 \n 2e-9 -3e-1\n"]
    wave::read $file
} -result {time {0.0 1e-9 2e-9} v(a) {1.0 2.5 -0.3}}

test read-missing {a missing file fails} -body {
    wave::read [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no file*}

test read-empty {an empty file fails} -body {
    wave::read [write_case empty.dat ""]
} -returnCodes error -match glob -result {*is empty}

test read-blank {a file of blank lines fails} -body {
    wave::read [write_case blank.dat "\n  \n\n"]
} -returnCodes error -match glob -result {*is empty}

test read-header-only {a header without rows fails} -body {
    wave::read [write_case header.dat " time v(lg) v(lr)\n"]
} -returnCodes error -match glob -result {*no data}

test read-no-header {rows without a header fail} -body {
    wave::read [write_case bare.dat " 0 1.2\n 1e-9 1.3\n"]
} -returnCodes error -match glob -result {*no header*}

test read-not-time {a first column other than time fails} -body {
    wave::read [write_case ac.dat " frequency v(b)\n 1e6 1\n 1e7 0.9\n"]
} -returnCodes error -match glob -result {*column frequency, not time}

test read-repeated {a repeated column fails} -body {
    wave::read [write_case multi.dat " time v(lg) time v(lr)\n 0 1 0 2\n"]
} -returnCodes error -match glob -result {*column time twice*}

test read-width-short {a short row fails} -body {
    wave::read [write_case short.dat " time v(a) v(b)\n 0 1 2\n 1e-9 1\n"]
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

test read-width-long {a long row fails} -body {
    wave::read [write_case long.dat " time v(a)\n 0 1\n 1e-9 1 2\n"]
} -returnCodes error -match glob -result {*line 3 has 3 fields, not 2}

test read-garbled {a non-numeric field fails} -body {
    wave::read [write_case garbled.dat " time v(a)\n 0 1\n 1e-9 1.2x\n"]
} -returnCodes error -match glob -result {*line 3 has a non-numeric field 1.2x}

test read-nan {a NaN field fails} -body {
    wave::read [write_case nan.dat " time v(a)\n 0 1\n 1e-9 nan\n"]
} -returnCodes error -match glob -result {*non-numeric field nan}

test read-inf {an infinite field fails} -body {
    wave::read [write_case inf.dat " time v(a)\n 0 1\n 1e-9 1e400\n"]
} -returnCodes error -match glob -result {*non-numeric field 1e400}

test read-time-back {time that goes back fails} -body {
    wave::read [write_case back.dat " time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n"]
} -returnCodes error -match glob -result {*line 4 has time 1e-9 after 2e-9}

test read-time-repeat {a repeated time fails} -body {
    wave::read [write_case repeat.dat " time v(a)\n 0 1\n 1e-9 1\n 1e-9 2\n"]
} -returnCodes error -match glob -result {*line 4 repeats time 1e-9*}

test column-missing {an absent column fails and lists the others} -body {
    wave::column {time {0 1} v(a) {1 2}} v(b)
} -returnCodes error -result {wave::column: no column v(b) (have time, v(a))}

test subtract {differences sample by sample} -body {
    wave::subtract {1.5 2 3} {0.5 3 1}
} -result {1.0 -1 2}

test subtract-length {unequal lengths fail} -body {
    wave::subtract {1 2 3} {1 2}
} -returnCodes error -match glob -result {*differ}

# WINDOWS

test at {interpolates between samples} -body {
    list [wave::at {0 1 3} {0 2 6} 2] [wave::at {0 1 3} {0 2 6} 0] [wave::at {0 1 3} {0 2 6} 3]
} -result {4.0 0.0 6.0}

test window {adds interpolated ends} -body {
    wave::window {0 1 2 3} {0 10 20 30} 0.5 2.5
} -result {{0.5 1 2 2.5} {5.0 10 20 25.0}}

test window-outside {a window beyond the record fails} -body {
    wave::window {0 1 2 3} {0 10 20 30} 1 4
} -returnCodes error -match glob -result {*time 4 is outside the record*}

test window-empty {a reversed window fails} -body {
    wave::window {0 1 2 3} {0 10 20 30} 2 1
} -returnCodes error -match glob -result {*empty window*}

# A plain average of these samples is 3.2, the time-weighted mean is 5.
test mean-weighted {weights samples by time} -body {
    wave::mean {0 1 2 3 10} {0 1 2 3 10} 0 10
} -result 5.0

test mean-window {averages over the window alone} -body {
    wave::mean {0 1 2 3 10} {0 1 2 3 10} 0.5 2.5
} -result 1.5

# CROSSINGS

test cross-rise {first rising edge} -body {
    within_abs [wave::cross $pulseT $pulseV 0.9 rise 1] 1.15e-9 1e-18
} -result ok

test cross-fall {first falling edge} -body {
    within_abs [wave::cross $pulseT $pulseV 0.9 fall 1] 5.15e-9 1e-18
} -result ok

test cross-second {second edges} -body {
    list [within_abs [wave::cross $pulseT $pulseV 0.45 rise 2] 8.075e-9 1e-18] \
        [within_abs [wave::cross $pulseT $pulseV 0.45 fall 2] 9.225e-9 1e-18]
} -result {ok ok}

test cross-sine {sine crossings of its mean} -body {
    list [within_abs [wave::cross $sineT $sineV 1.2 rise 3] 6e-9 1e-13] \
        [within_abs [wave::cross $sineT $sineV 1.2 fall 2] 3e-9 1e-13]
} -result {ok ok}

test cross-none {a crossing beyond the last fails} -body {
    wave::cross $pulseT $pulseV 0.9 rise 3
} -returnCodes error -match glob -result {*2 rise crossings of 0.9, no crossing 3}

test cross-level {a level never reached fails} -body {
    wave::cross $pulseT $pulseV 2.0 fall 1
} -returnCodes error -match glob -result {*0 fall crossings*}

test cross-edge {an unknown edge fails} -body {
    wave::cross $pulseT $pulseV 0.9 up 1
} -returnCodes error -match glob -result {*edge must be rise or fall*}

test cross-count {a crossing number below 1 fails} -body {
    wave::cross $pulseT $pulseV 0.9 rise 0
} -returnCodes error -match glob -result {*positive integer*}

# CARRIER FIGURES

test frequency {uneven steps, offset and second harmonic} -body {
    within [wave::frequency $carrierT $carrierV 3.1e-9 53.7e-9] 500e6 1e-5
} -result ok

test frequency-short {two crossings fail} -body {
    wave::frequency $sineT $sineV 0.5e-9 4.5e-9
} -returnCodes error -match glob -result {*2 rising crossings*need 3}

test frequency-flat {a flat signal fails} -body {
    wave::frequency {0 1e-9 2e-9 3e-9} {1 1 1 1} 0 3e-9
} -returnCodes error -match glob -result {*0 rising crossings*}

test amplitude {peak about the mean, not half of peak-to-peak} -body {
    within [wave::amplitude $carrierT $carrierV 3.1e-9 53.7e-9] 0.38 2e-3
} -result ok

test amplitude-short-window {a part cycle at the ends does not bias it} -body {
    within [wave::amplitude $carrierT $carrierV 10.9e-9 16.3e-9] 0.38 2e-3
} -result ok

test amplitude-short {one whole cycle fails} -body {
    wave::amplitude $sineT $sineV 0.5e-9 4.5e-9
} -returnCodes error -match glob -result {*1 whole cycles*need 2}

# The carrier's own component: 0.4 V, where its peak about the mean is 0.38 V
# and a square wave of 1 V peak-to-peak gives 2/pi.
lassign [sample {expr {sin($::omega * $t) >= 0 ? 1.0 : 0.0}} 0 60e-9] squareT squareV

test fundamental {the carrier alone, not the second harmonic} -body {
    within [wave::fundamental $carrierT $carrierV 3.1e-9 53.7e-9] 0.4 1e-3
} -result ok

test fundamental-square {a square wave's carrier is 2/pi of its swing} -body {
    within [wave::fundamental $squareT $squareV 3.1e-9 53.7e-9] [expr {2 / acos(-1)}] 2e-3
} -result ok

test fundamental-short {one whole cycle fails} -body {
    wave::fundamental $sineT $sineV 0.5e-9 4.5e-9
} -returnCodes error -match glob -result {*1 whole cycles*need 2}

# Envelopes E(t) peak a quarter period after each rising crossing at 2k ns.
proc envelope_mean {envelope peaks} {
    set sum 0.0
    foreach t $peaks {
        set sum [expr {$sum + [apply [list t $envelope] $t]}]
    }
    return [expr {$sum / [llength $peaks]}]
}

proc settle_expected {envelope tref final0 final1} {
    set last [expr {2e-9 * floor($tref / 2e-9)}]
    set early [envelope_mean $envelope [list [expr {$last - 3.5e-9}] [expr {$last - 1.5e-9}]]]
    set peaks {}
    for {set k [expr {int(ceil($final0 / 2e-9))}]} {2e-9 * ($k + 1) <= $final1} {incr k} {
        lappend peaks [expr {2e-9 * $k + 0.5e-9}]
    }
    set final [envelope_mean $envelope $peaks]
    return [expr {abs($early - $final) / $final * 100}]
}

set decay {expr {0.5 + 0.1 * exp(-$t / 50e-9)}}
set growth {expr {0.5 * (1 - exp(-$t / 50e-9))}}
lassign [sample [list expr "1.2 + \[[list apply [list t $decay]] \$t\] * sin(\$::omega * \$t)"] 0 341e-9] decayT decayV
lassign [sample [list expr "1.2 + \[[list apply [list t $growth]] \$t\] * sin(\$::omega * \$t)"] 0 341e-9] growthT growthV

test settle-decay {a decaying carrier} -body {
    set expected [settle_expected $decay 20.3e-9 300e-9 340e-9]
    list [expr {$expected > 10}] [within [wave::settle_pct $decayT $decayV 20.3e-9 300e-9 340e-9] $expected 1e-2]
} -result {1 ok}

test settle-growth {a growing carrier} -body {
    set expected [settle_expected $growth 40.3e-9 300e-9 340e-9]
    list [expr {$expected > 40}] [within [wave::settle_pct $growthT $growthV 40.3e-9 300e-9 340e-9] $expected 1e-2]
} -result {1 ok}

test settle-one-cycle {one cycle before tref is enough} -body {
    set expected [envelope_mean $decay 0.5e-9]
    set final [envelope_mean $decay {300.5e-9 302.5e-9 304.5e-9 306.5e-9}]
    set pct [expr {abs($expected - $final) / $final * 100}]
    within [wave::settle_pct $decayT $decayV 2.3e-9 300e-9 308e-9] $pct 1e-2
} -result ok

test settle-short {a final window of one cycle fails} -body {
    wave::settle_pct $decayT $decayV 20.3e-9 300e-9 303e-9
} -returnCodes error -match glob -result {*whole cycles*}

# WORST

test worst-inner-first {the outer value wins when it comes second} -body {
    wave::worst -0.5 -0.49 -0.52
} -result -0.52

test worst-low-high {-0.48 against -0.51} -body {
    wave::worst -0.5 -0.48 -0.51
} -result -0.48

test worst-high-low {-0.51 against -0.48} -body {
    wave::worst -0.5 -0.51 -0.48
} -result -0.48

test worst-sides {one value on each side} -body {
    list [wave::worst -0.5 -0.53 -0.48] [wave::worst -0.5 -0.48 -0.53]
} -result {-0.53 -0.53}

test worst-many {several values} -body {
    wave::worst -0.5 -0.499 -0.47 -0.52 -0.505
} -result -0.47

test worst-none {no values fails} -body {
    wave::worst -0.5
} -returnCodes error -match glob -result {*no values}

test worst-garbled {a non-number fails} -body {
    wave::worst -0.5 -0.48 x
} -returnCodes error -match glob -result {*x is not a number}

finish
