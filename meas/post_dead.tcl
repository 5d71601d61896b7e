source [file join [file dirname [info script]] wave.tcl]

# Wake-ups of a tank that never starts, one record for each stale hold level
# (dead_1.dat, dead_2.dat and so on): PD falls at 20 ns (its edge centre
# 20.15 ns). An output that never rises reads the run's length after release.
# READY is taken at its earliest over the records and TIMEOUT at its latest.
proc records {folder} {
    set found [dict create]
    foreach file [glob -nocomplain -directory $folder dead_*.dat] {
        if {[regexp {^dead_([1-9][0-9]*)\.dat$} [file tail $file] -> index]} {
            dict set found $index $file
        }
    }
    if {![dict size $found]} {
        error "post_dead: no records dead_N.dat in $folder"
    }
    set last [tcl::mathfunc::max {*}[dict keys $found]]
    set files {}
    for {set index 1} {$index <= $last} {incr index} {
        if {![dict exists $found $index]} {
            error "post_dead: records run to dead_$last.dat but dead_$index.dat is missing"
        }
        lappend files [dict get $found $index]
    }
    return $files
}

# Time from release to the first rise of each output, or to the end of the run.
proc rises {file release} {
    set data [wave::read $file]
    set time [wave::column $data time]
    set outputs [lmap name {v(xtb.ready) v(xtb.timeout)} {wave::column $data $name}]
    set supply [wave::subtract [wave::column $data v(xtb.vdd)] [wave::column $data v(xtb.vss)]]
    set stop [lindex $time end]
    set vdd [wave::mean $time $supply [expr {$stop - 100e-9}] $stop]
    set result {}
    foreach signal $outputs {
        set rise $stop
        foreach crossing [wave::crossings $time $signal [expr {$vdd / 2}] rise] {
            if {$crossing > $release} {
                set rise $crossing
                break
            }
        }
        lappend result [expr {1e9 * ($rise - $release)}]
    }
    return $result
}

if {[llength $argv]} {
    set files $argv
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set files [records $env(SIGNOFF_DIR)]
} else {
    error "post_dead: give the records or set SIGNOFF_DIR"
}
set release 20.15e-9

set ready {}
set timeout {}
foreach file $files {
    lassign [rises $file $release] ready_ns timeout_ns
    lappend ready $ready_ns
    lappend timeout $timeout_ns
}

puts [format "ready_ns = %.2f" [tcl::mathfunc::min {*}$ready]]
puts [format "timeout_ns = %.2f" [tcl::mathfunc::max {*}$timeout]]
