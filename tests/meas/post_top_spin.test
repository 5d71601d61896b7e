source [file join [file dirname [info script]] helpers.tcl]

# RECORDS

# The supply is 1.78 V (vdd - vss) with a 5 mV ripple. The PLL pins run at
# 480 MHz until just before the last 300 ns, then at first for one half of that
# window and second for the other, so a window of any other length reads
# another frequency. READY follows the pairs of time and value in ready.
set time [grid 0 360e-9]
set stop [lindex $time end]
set names {time v(xtb.ready) v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.vdd) v(xtb.vss)}

# READY from its crossing time, and a runt that never crosses half the supply
proc edge {crossing} {
    list [expr {$crossing - 0.15e-9}] 0 [expr {$crossing + 0.15e-9}] 1.78
}
set runt {40e-9 0 40.1e-9 0.8 41e-9 0.8 41.1e-9 0}

proc pll_record {name ready first second {names {}}} {
    set middle [expr {$::stop - 150e-9}]
    set start [expr {$middle - 153e-9}]
    set phase [phases $::time "expr {\$t < $start ? 480e6 : \$t < $middle ? $first : $second}"]
    set columns [dict create]
    foreach t $::time x $phase {
        set ripple [expr {sin($::omega * $t + 1.1)}]
        dict lappend columns v(xtb.ready) [pwl $t $ready]
        dict lappend columns v(xtb.xpllp.n2) [expr {0.9 + 0.45 * sin($x)}]
        dict lappend columns v(xtb.xplln.n2) [expr {0.9 - 0.4 * sin($x)}]
        dict lappend columns v(xtb.vdd) [expr {1.79 + 0.003 * $ripple}]
        dict lappend columns v(xtb.vss) [expr {0.01 - 0.002 * $ripple}]
    }
    if {![llength $names]} {
        set names $::names
    }
    set values [list $::time]
    foreach column [lrange $names 1 end] {
        lappend values [dict get $columns $column]
    }
    write_wave $name $names {*}$values
}

set l0 [pll_record l0.dat [edge 45.40e-9] 500e6 500e6]
set l1 [pll_record l1.dat [edge 50.40e-9] 497.3e6 497.7e6]
set late [pll_record late.dat [edge 75.40e-9] 497.5e6 497.5e6]
set never [pll_record never.dat $runt 500e6 500e6]

proc check {result f0 f1 ready} {
    list [dict keys $result] [within [dict get $result f0_mhz] $f0 1e-5] \
        [within [dict get $result f1_mhz] $f1 1e-5] [within_abs [dict get $result ready_ns] $ready 0.01] \
        [within_abs [dict get $result ratio] [expr {($f1 / $f0 - 1) / 0.01}] 1e-3]
}

# FIGURES

test post-top-spin-figures {L and 1.01 L at 500 and 497.5 MHz give -0.5} -body {
    check [run_post post_top_spin.tcl [fill_folder figures top_spin_l0.dat $l0 top_spin_l1.dat $l1]] \
        500 497.5 25.25
} -result {{f0_mhz f1_mhz ready_ns ratio} ok ok ok ok}

test post-top-spin-signoff-dir {swapped records from SIGNOFF_DIR give +0.5 and the other READY} -body {
    check [run_post_in [fill_folder swapped top_spin_l0.dat $l1 top_spin_l1.dat $l0] post_top_spin.tcl] \
        497.5 500 30.25
} -result {{f0_mhz f1_mhz ready_ns ratio} ok ok ok ok}

# FAULTS

test post-top-spin-late-l1 {READY after the window starts at 1.01 L exits non-zero} -body {
    run_post post_top_spin.tcl [fill_folder late1 top_spin_l0.dat $l0 top_spin_l1.dat $late]
} -returnCodes error -match glob -result {*READY at 75 ns leaves no settled window*top_spin_l1.dat*}

test post-top-spin-never-l0 {READY never crossing half the supply at L exits non-zero} -body {
    run_post post_top_spin.tcl [fill_folder never0 top_spin_l0.dat $never top_spin_l1.dat $l1]
} -returnCodes error -match glob -result {*READY did not rise after release*}

test post-top-spin-no-input {no folder and no SIGNOFF_DIR exits non-zero} -body {
    run_post_in "" post_top_spin.tcl
} -returnCodes error -match glob -result {*give the folder or set SIGNOFF_DIR*}

test post-top-spin-missing {a folder without top_spin_l0.dat exits non-zero} -body {
    run_post post_top_spin.tcl [fill_folder missing top_spin_l1.dat $l1]
} -returnCodes error -match glob -result {*no file*top_spin_l0.dat*}

test post-top-spin-column {a record without v(xtb.xpllp.n2) exits non-zero} -body {
    set folder [fill_folder column top_spin_l1.dat $l1]
    pll_record column/top_spin_l0.dat [edge 45.40e-9] 500e6 500e6 [lreplace $names 2 2]
    run_post post_top_spin.tcl $folder
} -returnCodes error -match glob -result {*no column v(xtb.xpllp.n2)*}

# READY SEEN BEFORE RELEASE

# A READY pulse while PD is still asserted must not stand in for a READY that never comes.
test post-top-spin-ready-before-release {a READY pulse before release is not READY} -body {
    set folder [fill_folder pulse top_spin_l1.dat $l1]
    pll_record pulse/top_spin_l0.dat {4.85e-9 0 5.15e-9 1.78 6.85e-9 1.78 7.15e-9 0} 500e6 500e6
    run_post post_top_spin.tcl $folder
} -returnCodes error -match glob -result {*}

finish
