source [file join [file dirname [info script]] wave.tcl]

# Tank amplitude at the lowest and highest codes from osc_low.dat and osc_high.dat,
# named on the command line or found in SIGNOFF_DIR.
if {[llength $argv] == 2} {
    lassign $argv low high
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set low [file join $env(SIGNOFF_DIR) osc_low.dat]
    set high [file join $env(SIGNOFF_DIR) osc_high.dat]
} else {
    error "post_osc: give the two records or set SIGNOFF_DIR"
}

proc tank {file} {
    set data [wave::read $file]
    set time [wave::column $data time]
    set tank [wave::subtract [wave::column $data v(lg)] [wave::column $data v(lr)]]
    set stop [lindex $time end]
    set start [expr {$stop - 100e-9}]
    list [wave::amplitude $time $tank $start $stop] [wave::frequency $time $tank $start $stop]
}

lassign [tank $low] amp_low freq_low
lassign [tank $high] amp_high freq_high
puts [format "amp_low_mv = %.3f" [expr {1e3 * $amp_low}]]
puts [format "amp_high_mv = %.3f" [expr {1e3 * $amp_high}]]
puts [format "amp_ratio = %.4f" [expr {$amp_high / $amp_low}]]
puts [format "freq_low_mhz = %.4f" [expr {1e-6 * $freq_low}]]
puts [format "freq_high_mhz = %.4f" [expr {1e-6 * $freq_high}]]
