source [file join [file dirname [info script]] .. meas helpers.tcl]
source [file join $root benches model.tcl]

# BIAS WEIGHTS

test bias-lowest {lowest code is the base leg alone} -body {
    model::bias 0
} -result 1.0

test bias-highest {every leg adds 90 fingers to 80} -body {
    model::bias 15
} -result 2.125

test bias-bit-order {bit 0 is the 6-finger leg, bit 3 the 48-finger one} -body {
    list [model::bias 1] [model::bias 8]
} -result {1.075 1.6}

test bias-range {a code outside 0 to 15 fails} -body {
    model::bias 16
} -returnCodes error -match glob -result {*not an integer from 0 to 15*}

# COIL AND STEADY STATE

test coil-read {series resistance and inductance as the transistor run printed them} -body {
    lassign [model::coil "Circuit: x\ncoil_ohm = 1.5443\ncoil_h = 9e-09\nNo. of Data Rows : 5\n"] resistance inductance
    list [format %.4f $resistance] [format %.3e $inductance]
} -result {1.5443 9.000e-09}

test coil-garbled {a run that printed no coil fails} -body {
    model::coil "coil_ohm = 1.2\ncoil_h = nan\n"
} -returnCodes error -match glob -result {*printed no coil_ohm and coil_h*}

test coil-negative {a coil of negative resistance fails} -body {
    model::coil "coil_ohm = -1.2\ncoil_h = 1e-8\n"
} -returnCodes error -match glob -result {*is not a coil*}

# At resonance of an ideal tank the core must cancel the coil's admittance.
test steady-cancels-coil {the steady admittance is minus the coil's} -body {
    set omega [expr {2 * $pi * 500e6}]
    lassign [model::steady $omega 1.0 10e-9] conductance capacitance
    set denominator [expr {1.0 + ($omega * 10e-9) ** 2}]
    list [expr {abs($conductance + 1.0 / $denominator) < 1e-12}] \
        [expr {abs($capacitance * $omega - $omega * 10e-9 / $denominator) < 1e-12}]
} -result {1 1}

test third-order-sign {a conductance that rises with the swing gives a positive term} -body {
    list [model::third_order -3e-3 -1e-3 0.5] [model::third_order -1e-3 -3e-3 0.5]
} -result {0.008 -0.008}

test third-order-zero {no amplitude, no fit} -body {
    model::third_order -3e-3 -1e-3 0
} -returnCodes error -match glob -result {*no amplitude*}

# SMALL-SIGNAL RECORD

# Impedance of a known core (-3 mS, 9 pF) in parallel with the bench coil.
proc admittance_record {name conductance capacitance} {
    set lines [list "frequency zr zi"]
    for {set f 480e6} {$f <= 520e6} {set f [expr {$f + 1e6}]} {
        set omega [expr {2 * acos(-1) * $f}]
        set coil [expr {1.297 ** 2 + ($omega * 10e-9) ** 2}]
        set real [expr {$conductance + 1.297 / $coil}]
        set imag [expr {$omega * $capacitance - $omega * 10e-9 / $coil}]
        set magnitude [expr {$real ** 2 + $imag ** 2}]
        lappend lines [format "%.12e %.12e %.12e" $f [expr {$real / $magnitude}] [expr {-$imag / $magnitude}]]
    }
    return [write_case $name [join $lines \n]\n]
}

test small-signal-known {the coil is taken off the measured impedance} -body {
    lassign [model::small_signal [admittance_record ac_known.dat -3e-3 9e-12] 500.5e6 1.297 10e-9] conductance capacitance
    list [format %.4f [expr {1e3 * $conductance}]] [format %.4f [expr {1e12 * $capacitance}]]
} -result {-3.0000 9.0000}

test small-signal-outside {a carrier outside the sweep fails} -body {
    model::small_signal [admittance_record ac_outside.dat -3e-3 9e-12] 530e6 1.297 10e-9
} -returnCodes error -match glob -result {*outside the .ac sweep*}

test small-signal-garbled {a word in place of a number fails} -body {
    model::small_signal [write_case ac_garbled.dat "frequency zr zi\n4.9e8 1.0 nan-ish\n5.0e8 1.0 2.0\n"] 4.95e8 1.297 10e-9
} -returnCodes error -match glob -result {*is not a number*}

test small-signal-missing {no record fails} -body {
    model::small_signal [file join $scratch none.dat] 5e8 1.297 10e-9
} -returnCodes error -match glob -result {*no record*}

# SPIN SWEEP ERROR

proc sweep_of {factor} {
    set offsets {}
    set frequencies {}
    foreach x {-5 -1 0 1 5} {
        set eta [expr {-0.5 * $model::peak * $x / (1 + $x * $x)}]
        lappend offsets $x
        lappend frequencies [expr {500e6 - $factor * 0.5 * 500e6 * $eta}]
    }
    return [list $offsets $frequencies]
}

test sweep-exact {a shift of exactly -(1/2) f eta chi' has no error} -body {
    lassign [sweep_of 1.0] offsets frequencies
    format %.6f [lindex [model::sweep_error $offsets $frequencies 500e6] 0]
} -result 0.000000

test sweep-double {twice the shift reads 100 %} -body {
    lassign [sweep_of 2.0] offsets frequencies
    format %.3f [lindex [model::sweep_error $offsets $frequencies 500e6] 0]
} -result 100.000

test sweep-sign {a shift of the wrong sign reads 200 %} -body {
    lassign [sweep_of -1.0] offsets frequencies
    format %.3f [lindex [model::sweep_error $offsets $frequencies 500e6] 0]
} -result 200.000

test sweep-worst-either-side {the worst point counts on either side of the line} -body {
    set offsets {-1 1}
    set ideal [expr {0.5 * 500e6 * 0.5 * $model::peak * 0.5}]
    set low [model::sweep_error $offsets [list [expr {500e6 - 1.03 * $ideal}] [expr {500e6 + 1.01 * $ideal}]] 500e6]
    set high [model::sweep_error $offsets [list [expr {500e6 - 1.01 * $ideal}] [expr {500e6 + 1.03 * $ideal}]] 500e6]
    list [format %.3f [lindex $low 0]] [format %.3f [lindex $high 0]]
} -result {3.000 3.000}

cleanupTests
