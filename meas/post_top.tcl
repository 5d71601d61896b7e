source [file join [file dirname [info script]] wave.tcl]

# Wake-up figures from top.dat. PD falls at 20 ns (its edge centre 20.15 ns) unless
# -release gives the edge centre in ns.
set release 20.15e-9
if {[lindex $argv 0] eq "-release"} {
    set value [lindex $argv 1]
    if {![string is double -strict $value] || $value <= 0} {
        error "post_top: -release takes a time in ns, not '$value'"
    }
    set release [expr {$value * 1e-9}]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] == 1} {
    set file [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set file [file join $env(SIGNOFF_DIR) top.dat]
} else {
    error "post_top: give the record or set SIGNOFF_DIR"
}

# first crossing after PD release, so that nothing seen in power-down counts
proc after_release {time signal level} {
    foreach crossing [wave::crossings $time $signal $level rise] {
        if {$crossing > $::release} {
            return $crossing
        }
    }
    error "no rising edge after release"
}

set data [wave::read $file]
set time [wave::column $data time]
set tank [wave::subtract [wave::column $data v(lg)] [wave::column $data v(lr)]]
set supply [wave::subtract [wave::column $data v(xtb.vdd)] [wave::column $data v(xtb.vss)]]
set stop [lindex $time end]
set vdd [wave::mean $time $supply [expr {$stop - 100e-9}] $stop]
set final0 [expr {$stop - 200e-9}]
set final [wave::amplitude $time $tank $final0 $stop]

# ENABLE AND LR RECOVERY
set lr [wave::column $data v(lr)]
set enable [after_release $time [wave::column $data v(xtb.xdut.en)] [expr {$vdd / 2}]]
set lr_100 [wave::mean $time $lr [expr {$enable + 95e-9}] [expr {$enable + 105e-9}]]
set lr_final [wave::mean $time $lr $final0 $stop]
set source_low [tcl::mathfunc::min {*}[lindex [wave::window $time [wave::column $data v(xtb.xdut.s)] $enable [expr {$enable + 300e-9}]] 1]]
puts [format "en_ns = %.2f" [expr {1e9 * ($enable - $release)}]]
puts [format "lr_dev_mv = %.2f" [expr {1e3 * abs($lr_100 - $lr_final)}]]
puts [format "s_low_v = %.4f" $source_low]
puts [format "amp_final_mv = %.2f" [expr {1e3 * $final}]]
puts [format "vdd_ripple_mv = %.2f" [expr {1e3 * [wave::amplitude $time $supply $final0 $stop]}]]

# READY
set ready [wave::column $data v(xtb.ready)]
if {[catch {after_release $time $ready [expr {$vdd / 2}]} t_ready]} {
    # READY never rose: the figures say so and fail their rows
    puts stderr "post_top: READY did not rise by [format %.0f [expr {1e9 * $stop}]] ns"
    puts [format "ready_ns = %.1f" [expr {1e9 * ($stop - $release)}]]
    puts "settle_pct = 100"
    puts "pll_mv = 0"
    puts "drift_ppm = 1000000"
    puts "carrier_pct = 100"
    exit 0
}
puts [format "ready_ns = %.2f" [expr {1e9 * ($t_ready - $release)}]]
puts [format "settle_pct = %.3f" [wave::settle_pct $time $tank $t_ready $final0 $stop]]

# CARRIER AT THE PLL INPUTS
# The buffer limits, so a pin's waveform is not a sine; its carrier is the
# Fourier component at the oscillation frequency.
set pins {}
foreach pin {v(xtb.xpllp.n2) v(xtb.xplln.n2)} {
    lappend pins [wave::fundamental $time [wave::column $data $pin] [expr {$t_ready + 20e-9}] $stop]
}
puts [format "pll_mv = %.2f" [expr {1e3 * [tcl::mathfunc::min {*}$pins]}]]

# CARRIER DRIFT AFTER READY
# The carrier over 100 ns from READY + 100 ns against the last 200 ns of the run.
if {$stop - 200e-9 < $t_ready + 200e-9} {
    error "post_top: the run ends [format %.0f [expr {1e9 * ($stop - $t_ready)}]] ns after READY, too soon for the drift windows"
}
set early [wave::frequency $time $tank [expr {$t_ready + 100e-9}] [expr {$t_ready + 200e-9}]]
set late [wave::frequency $time $tank [expr {$stop - 200e-9}] $stop]
puts [format "drift_ppm = %.3f" [expr {1e6 * abs($early - $late) / $late}]]
puts [format "carrier_pct = %.4f" [expr {100.0 * ($late / 500e6 - 1.0)}]]
