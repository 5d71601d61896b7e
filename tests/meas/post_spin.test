source [file join [file dirname [info script]] helpers.tcl]

# RECORDS

# The tank runs at 470 MHz until just before the last 200 ns, then at first
# for one half of that window and second for the other, so a window of any
# other length reads another frequency. A 23 MHz common mode on both pins
# cancels only in the difference.
proc spin_record {name first second} {
    set time [grid 0 220e-9]
    set middle [expr {[lindex $time end] - 100e-9}]
    set start [expr {$middle - 103e-9}]
    set phase [phases $time "expr {\$t < $start ? 470e6 : \$t < $middle ? $first : $second}"]
    set gate {}
    set return {}
    foreach t $time x $phase {
        set common [expr {1.2 + 0.05 * sin(2 * $::pi * 23e6 * $t)}]
        lappend gate [expr {$common + 0.3 * sin($x)}]
        lappend return [expr {$common - 0.03 * cos($x)}]
    }
    return [write_wave $name {time v(lg) v(lr)} $time $gate $return]
}

# carriers by mean frequency (MHz)
set carriers [dict create]
foreach {name first second} {
    500 500e6 500e6
    497.5 497.3e6 497.7e6
    497.7 497.7e6 497.7e6
    497.35 497.35e6 497.35e6
    497.6 497.6e6 497.6e6
} {
    dict set carriers $name [spin_record carrier_$name.dat $first $second]
}

# A folder of the four records from the carriers at L and 1.01 L for the
# lowest and then the highest code.
proc spin_folder {name low0 low1 high0 high1} {
    fill_folder $name spin_low_l0.dat [dict get $::carriers $low0] \
        spin_low_l1.dat [dict get $::carriers $low1] \
        spin_high_l0.dat [dict get $::carriers $high0] \
        spin_high_l1.dat [dict get $::carriers $high1]
}

proc ratio {f0 f1} {
    expr {($f1 / $f0 - 1) / 0.01}
}

proc check {result low high worst} {
    list [dict keys $result] [within_abs [dict get $result ratio_low] $low 1e-3] \
        [within_abs [dict get $result ratio_high] $high 1e-3] [within_abs [dict get $result ratio] $worst 1e-3]
}

# FIGURES

test post-spin-figures {-0.5 and -0.46 give -0.46} -body {
    check [run_post post_spin.tcl [spin_folder figures 500 497.5 500 497.7]] -0.5 -0.46 -0.46
} -result {{ratio_low ratio_high ratio} ok ok ok}

test post-spin-codes-swapped {-0.46 and -0.5 give -0.46} -body {
    check [run_post post_spin.tcl [spin_folder codes 500 497.7 500 497.5]] -0.46 -0.5 -0.46
} -result {{ratio_low ratio_high ratio} ok ok ok}

test post-spin-outer-first {-0.53 and -0.48 give -0.53} -body {
    check [run_post post_spin.tcl [spin_folder outer 500 497.35 500 497.6]] -0.53 -0.48 -0.53
} -result {{ratio_low ratio_high ratio} ok ok ok}

test post-spin-signoff-dir {-0.48 and -0.53 from SIGNOFF_DIR give -0.53} -body {
    check [run_post_in [spin_folder inner 500 497.6 500 497.35] post_spin.tcl] -0.48 -0.53 -0.53
} -result {{ratio_low ratio_high ratio} ok ok ok}

test post-spin-steps-swapped {L and 1.01 L swapped at the lowest code give +0.5} -body {
    check [run_post post_spin.tcl [spin_folder steps 497.5 500 500 497.7]] \
        [ratio 497.5 500] -0.46 [ratio 497.5 500]
} -result {{ratio_low ratio_high ratio} ok ok ok}

# FAULTS

test post-spin-no-input {no folder and no SIGNOFF_DIR exits non-zero} -body {
    run_post_in "" post_spin.tcl
} -returnCodes error -match glob -result {*give the folder or set SIGNOFF_DIR*}

test post-spin-missing {a folder without spin_high_l1.dat exits non-zero} -body {
    set folder [spin_folder missing 500 497.5 500 497.7]
    file delete [file join $folder spin_high_l1.dat]
    run_post post_spin.tcl $folder
} -returnCodes error -match glob -result {*no file*spin_high_l1.dat*}

test post-spin-column {a record without v(lr) exits non-zero} -body {
    set folder [spin_folder column 500 497.5 500 497.7]
    write_wave column/spin_low_l1.dat {time v(lg)} {0 1e-9} {1.2 1.3}
    run_post post_spin.tcl $folder
} -returnCodes error -match glob -result {*no column v(lr)*}

test post-spin-flat {a record with no carrier exits non-zero} -body {
    set folder [spin_folder flat 500 497.5 500 497.7]
    write_wave flat/spin_high_l0.dat {time v(lg) v(lr)} {0 110e-9 220e-9} {1.2 1.2 1.2} {1.2 1.2 1.2}
    run_post post_spin.tcl $folder
} -returnCodes error -match glob -result {*rising crossings*}

finish
