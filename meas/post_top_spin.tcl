source [file join [file dirname [info script]] wave.tcl]

# Whole-circuit spin response: carrier frequency at the PLL input after READY for
# L (top_spin_l0.dat) and 1.01 L (top_spin_l1.dat), in SIGNOFF_DIR or the folder given.
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    error "post_top_spin: give the folder or set SIGNOFF_DIR"
}
set step 0.01
set release 20.15e-9

proc carrier {file} {
    set data [wave::read $file]
    set time [wave::column $data time]
    set supply [wave::subtract [wave::column $data v(xtb.vdd)] [wave::column $data v(xtb.vss)]]
    set stop [lindex $time end]
    set vdd [wave::mean $time $supply [expr {$stop - 100e-9}] $stop]
    set ready {}
    foreach crossing [wave::crossings $time [wave::column $data v(xtb.ready)] [expr {$vdd / 2}] rise] {
        if {$crossing > $::release} {
            set ready $crossing
            break
        }
    }
    if {$ready eq {}} {
        error "post_top_spin: READY did not rise after release in $file"
    }
    set start [expr {$stop - 300e-9}]
    if {$ready > $start} {
        error "post_top_spin: READY at [format %.0f [expr {1e9 * $ready}]] ns leaves no settled window in $file"
    }
    set pll [wave::column $data v(xtb.xpllp.n2)]
    list [wave::frequency $time $pll $start $stop] $ready
}

lassign [carrier [file join $folder top_spin_l0.dat]] f0 ready0
lassign [carrier [file join $folder top_spin_l1.dat]] f1 ready1
puts [format "f0_mhz = %.5f" [expr {1e-6 * $f0}]]
puts [format "f1_mhz = %.5f" [expr {1e-6 * $f1}]]
puts [format "ready_ns = %.2f" [expr {1e9 * ($ready0 - $release)}]]
puts [format "ratio = %.5f" [expr {($f1 / $f0 - 1) / $step}]]
