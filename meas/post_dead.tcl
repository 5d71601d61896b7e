source [file join [file dirname [info script]] wave.tcl]

# Wake-up of a tank that never starts, from dead.dat: PD falls at 20 ns (its edge
# centre 20.15 ns). An output that never rises reads the run's length after release.
if {[llength $argv] == 1} {
    set file [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set file [file join $env(SIGNOFF_DIR) dead.dat]
} else {
    error "post_dead: give the record or set SIGNOFF_DIR"
}
set release 20.15e-9

set data [wave::read $file]
set time [wave::column $data time]
set outputs [dict create ready_ns [wave::column $data v(xtb.ready)] timeout_ns [wave::column $data v(xtb.timeout)]]
set supply [wave::subtract [wave::column $data v(xtb.vdd)] [wave::column $data v(xtb.vss)]]
set stop [lindex $time end]
set vdd [wave::mean $time $supply [expr {$stop - 100e-9}] $stop]

dict for {name signal} $outputs {
    set rise $stop
    foreach crossing [wave::crossings $time $signal [expr {$vdd / 2}] rise] {
        if {$crossing > $release} {
            set rise $crossing
            break
        }
    }
    puts [format "%s = %.2f" $name [expr {1e9 * ($rise - $release)}]]
}
