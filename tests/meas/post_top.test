source [file join [file dirname [info script]] helpers.tcl]

# RECORD

# A wake-up with every figure placed. The supply is 1.78 V (vdd - vss) with a
# 5 mV ripple, so both edges below cross at their centres.
#   EN rises at 22.15 ns, so en_ns = 2.00.
#   The tank is A (sin + 0.12 cos) with A at 0.92 of its final 0.3 V from 90
#   to 102 ns, so settle_pct = 8 at READY (100.40 ns). From 112 ns on, A
#   creeps up by 2 % per 100 ns and reaches its final value at the middle of
#   the last 200 ns, so a shorter final window reads high.
#   LR sits 15 mV low at EN + 100 ns on a 0.5 mV/ns slope, so a window
#   centred 2 ns away reads 1 mV off, and recovers by 132 ns.
#   S dips to 0.5 V at 60 ns and to 0.35 V at 250 ns. It sits at 0.2 V only
#   before EN and at 0.25 V only after EN + 300 ns.
#   The PLL pins reach 0.42 V and 0.38 V at 116 ns, half that before 110 ns.
#   The READY runt of the failing wake-up climbs only to 0.7 V.
#   The carrier holds 500 MHz throughout, so drift_ppm = 0.
set time [grid 0 640e-9]
set stop [lindex $time end]
set creep [expr {1 + 0.02 * (112e-9 - ($stop - 100e-9)) / 100e-9}]
set shape [list 22.15e-9 0 90e-9 0.92 102e-9 0.92 112e-9 $creep $stop 1.02]
set columns [dict create]
foreach t $time {
    set x [expr {$::omega * $t}]
    set envelope [expr {0.3 * [pwl $t $shape]}]
    set pins [pwl $t {22.15e-9 0 110e-9 0.5 116e-9 1}]
    set ripple [expr {sin($x + 1.1)}]
    dict lappend columns lg [expr {1.2 + $envelope * sin($x)}]
    dict lappend columns lr [expr {1.2 + [pwl $t {110e-9 -0.021075 128e-9 -0.012075 132e-9 0}] - 0.12 * $envelope * cos($x)}]
    dict lappend columns ready [pwl $t {100.25e-9 0 100.55e-9 1.78}]
    dict lappend columns runt [pwl $t {99.9e-9 0 100e-9 0.7 101e-9 0.7 101.1e-9 0}]
    dict lappend columns timeout 0
    dict lappend columns en [pwl $t {22e-9 0 22.3e-9 1.78}]
    dict lappend columns s [pwl $t {21.5e-9 0.2 22e-9 1 55e-9 1 60e-9 0.5 65e-9 1 245e-9 1 248e-9 0.35 252e-9 0.35 255e-9 1 327e-9 1 329e-9 0.25}]
    dict lappend columns pllp [expr {0.9 + 0.42 * $pins * sin($x + 0.4)}]
    dict lappend columns plln [expr {0.9 - 0.38 * $pins * sin($x + 0.4)}]
    dict lappend columns detp [pwl $t {30e-9 1.6 120e-9 0.95}]
    dict lappend columns vdd [expr {1.79 + 0.003 * $ripple}]
    dict lappend columns vss [expr {0.01 - 0.002 * $ripple}]
}

set names {time v(lg) v(lr) v(xtb.ready) v(xtb.timeout) v(xtb.xdut.en) v(xtb.xdut.s)
    v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.xdut.detp) v(xtb.vdd) v(xtb.vss)}

proc top_record {name names ready} {
    set values [list $::time]
    foreach key [list lg lr $ready timeout en s pllp plln detp vdd vss] {
        lappend values [dict get $::columns $key]
    }
    write_wave $name $names {*}$values
}

set record [top_record top.dat $names ready]

proc check {result} {
    list [dict keys $result] [within_abs [dict get $result en_ns] 2.00 0.01] \
        [within_abs [dict get $result lr_dev_mv] 15.00 0.05] [within_abs [dict get $result s_low_v] 0.35 1e-4] \
        [within [dict get $result amp_final_mv] [expr {300 * hypot(1, 0.12)}] 2e-3] \
        [within [dict get $result vdd_ripple_mv] 5.00 2e-3] [within_abs [dict get $result ready_ns] 80.25 0.01] \
        [within_abs [dict get $result settle_pct] 8.00 0.05] [within [dict get $result pll_mv] 380 1e-3] \
        [within_abs [dict get $result drift_ppm] 0 0.5] [within_abs [dict get $result carrier_pct] 0 1e-4]
}

set keys {en_ns lr_dev_mv s_low_v amp_final_mv vdd_ripple_mv ready_ns settle_pct pll_mv drift_ppm carrier_pct}

# FIGURES

test post-top-figures {wake-up figures from placed edges and envelopes} -body {
    check [run_post post_top.tcl $record]
} -result [list $keys ok ok ok ok ok ok ok ok ok ok]

# A second full record costs a second or so, so the swapped pins are read
# through SIGNOFF_DIR.
test post-top-signoff-dir {top.dat from SIGNOFF_DIR, with pll_mv from the smaller pin in either order} -body {
    set swapped [top_record swapped.dat [lreplace $names 7 8 v(xtb.xplln.n2) v(xtb.xpllp.n2)] ready]
    check [run_post_in [fill_folder run top.dat $swapped] post_top.tcl]
} -result [list $keys ok ok ok ok ok ok ok ok ok ok]

test post-top-never-ready {a READY that never crosses half the supply fails its rows} -body {
    set result [run_post post_top.tcl [top_record never.dat $names runt]]
    list [dict keys $result] [within_abs [dict get $result en_ns] 2.00 0.01] \
        [dict get $result ready_ns] [dict get $result settle_pct] [dict get $result pll_mv] \
        [dict get $result drift_ppm] [dict get $result carrier_pct] [string match {*READY did not rise*} $post_stderr]
} -result [list $keys ok [format %.1f [expr {1e9 * $stop - 20.15}]] 100 0 1000000 100 1]

# RELEASE TIME

test post-top-release {-release moves the reference of en_ns and ready_ns} -body {
    set result [run_post post_top.tcl -release 10.15 $record]
    list [within_abs [dict get $result en_ns] 12.00 0.01] [within_abs [dict get $result ready_ns] 90.25 0.01]
} -result {ok ok}

test post-top-release-garbled {a -release that is no time exits non-zero} -body {
    run_post post_top.tcl -release soon $record
} -returnCodes error -match glob -result {*-release takes a time in ns*}

# CARRIER DRIFT

# The tank moves to 500.1 MHz (+200 ppm) or 499.9 MHz (-200 ppm) at 380 ns, between
# the early window (200 to 300 ns) and the late one (440 to 640 ns).
proc stepped_tank {ppm} {
    set lg {}
    set lr {}
    foreach t $::time {
        set x [expr {$::omega * ($t + $ppm * 1e-6 * max(0.0, $t - 380e-9))}]
        set envelope [expr {0.3 * [pwl $t $::shape]}]
        lappend lg [expr {1.2 + $envelope * sin($x)}]
        lappend lr [expr {1.2 + [pwl $t {110e-9 -0.021075 128e-9 -0.012075 132e-9 0}] - 0.12 * $envelope * cos($x)}]
    }
    list $lg $lr
}

foreach {name ppm} {up 200 down -200} {
    test post-top-drift-$name "a carrier step of $ppm ppm after READY reads 200 ppm, and the settled carrier its sign" -body {
        set saved $columns
        lassign [stepped_tank $ppm] lg lr
        dict set columns lg $lg
        dict set columns lr $lr
        set result [run_post post_top.tcl [top_record drift_$name.dat $names ready]]
        set columns $saved
        list [within [dict get $result drift_ppm] 200 0.02] [within_abs [dict get $result carrier_pct] [expr {$ppm * 1e-4}] 2e-5]
    } -result {ok ok}
}

test post-top-drift-short {a run that ends too soon after READY for both windows exits non-zero} -body {
    set last [expr {[llength [lmap t $time {if {$t > 480e-9} continue; set t}]] - 1}]
    set short [list [lrange $time 0 $last]]
    foreach key {lg lr ready timeout en s pllp plln detp vdd vss} {
        lappend short [lrange [dict get $columns $key] 0 $last]
    }
    run_post post_top.tcl [write_wave short.dat $names {*}$short]
} -returnCodes error -match glob -result {*too soon for the drift windows*}

# FAULTS

test post-top-no-input {no record and no SIGNOFF_DIR exits non-zero} -body {
    run_post_in "" post_top.tcl
} -returnCodes error -match glob -result {*give the record or set SIGNOFF_DIR*}

test post-top-missing {a missing record exits non-zero} -body {
    run_post post_top.tcl [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no file*absent.dat*}

test post-top-column {a record without v(xtb.vss) exits non-zero} -body {
    set short [lrange $names 0 end-1]
    run_post post_top.tcl [write_wave column.dat $short {0 1e-9} {*}[lrepeat 10 {1 1}]]
} -returnCodes error -match glob -result {*no column v(xtb.vss)*}

test post-top-garbled {a short row exits non-zero} -body {
    run_post post_top.tcl [write_case garbled.dat " [join $names {  }]\n [lrepeat 12 0]\n [lrepeat 11 1e-9]\n"]
} -returnCodes error -match glob -result {*line 3 has 11 fields, not 12*}

# READY SEEN BEFORE RELEASE

# A READY pulse while PD is still asserted must not count as the wake-up.
test post-top-ready-before-release {a READY pulse before release is not READY} -body {
    dict set columns pulse [lmap t $time {pwl $t {4.85e-9 0 5.15e-9 1.78 6.85e-9 1.78 7.15e-9 0 100.25e-9 0 100.55e-9 1.78}}]
    check [run_post post_top.tcl [top_record pulse.dat $names pulse]]
} -result [list $keys ok ok ok ok ok ok ok ok ok ok]

finish
