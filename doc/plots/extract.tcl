source [file join [file dirname [info script]] curves.tcl]

namespace eval extract {
    variable codes 16          ;# amplitude codes 0 to 15
    variable release 20.15e-9  ;# PD edge centre in benches/top.sp
}

# What signoff said of the netlists in the last line of its output, for the
# figure's title.
proc extract::netlists {log} {
    set text [curves::text $log]
    if {![regexp {(?n)^Not a sign-off\. (.*); runs in } $text -> words]} {
        error "extract: $log does not end a signoff sim run"
    }
    if {[string match "Extracted netlists*" $words]} {
        return "extracted netlists"
    }
    if {[string match "Schematic of *" $words]} {
        return "drawn blocks extracted, others schematic"
    }
    return [string tolower $words 0 0]
}

proc extract::labels {file title values} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel "# $title"
    foreach {name value} $values {
        if {[string is double -strict $value]} {
            puts $channel "$name = $value"
        } else {
            puts $channel "$name = \"[string map {\" '} $value]\""
        }
    }
    close $channel
    return $file
}

# WAKE-UP

# Edges are taken at half the settled supply after the PD edge, as in meas/post_top.tcl.
proc extract::wakeup {log out run} {
    variable release
    set data [wave::read [file join $run top.dat]]
    set time [wave::column $data time]
    set tank [wave::subtract [wave::column $data v(lg)] [wave::column $data v(lr)]]
    set supply [wave::subtract [wave::column $data v(xtb.vdd)] [wave::column $data v(xtb.vss)]]
    set stop [lindex $time end]
    if {$stop < $release + 300e-9} {
        error "extract: $run/top.dat ends at [format %.0f [expr {1e9 * $stop}]] ns, too soon for a wake-up"
    }
    set vdd [wave::mean $time $supply [expr {$stop - 100e-9}] $stop]
    set final [wave::amplitude $time $tank [expr {$stop - 200e-9}] $stop]

    set names {v(xtb.xdut.en) v(xtb.xdut.cmpen) v(xtb.xdut.flag) v(xtb.ready)}
    set logic [lmap name $names {wave::column $data $name}]
    set edges {}
    foreach name $names signal $logic {
        set edge [curves::rise $time $signal [expr {$vdd / 2}] $release $name]
        lappend edges [expr {1e9 * ($edge - $release)}]
    }
    lassign $edges enable compare flag ready

    # tank in bins of one carrier cycle
    set nanoseconds [lmap t $time {expr {$t * 1e9}}]
    set envelope [curves::envelope $nanoseconds $tank 2.0]
    set levels [curves::resample $nanoseconds $logic 0.5]

    set title "written by doc/plots/extract.tcl from $run"
    curves::write [file join $out wakeup_tank.dat] $title {time_ns high_v low_v} $envelope
    curves::write [file join $out wakeup_logic.dat] $title {time_ns en_v cmpen_v flag_v ready_v} $levels
    extract::labels [file join $out wakeup.gp] $title [list release_ns [expr {$release * 1e9}] \
        en_ns $enable cmpen_ns $compare flag_ns $flag ready_ns $ready \
        amp_final_mv [expr {1e3 * $final}] netlists [netlists $log]]
    foreach name {en_ns cmpen_ns flag_ns ready_ns} value [list $enable $compare $flag $ready] {
        puts [format "%s = %.2f" $name $value]
    }
    puts [format "amp_final_mv = %.2f" [expr {1e3 * $final}]]
}

# MODEL

# Each argument is CORNER=FOLDER, the model bench's run folder at that corner.
proc extract::amplitude {log out args} {
    variable codes
    if {![llength $args]} {
        error "extract: amplitude needs CORNER=FOLDER"
    }
    set corners {}
    foreach pair $args {
        if {![regexp {^(\w+)=(.+)$} $pair -> corner run]} {
            error "extract: '$pair' is not CORNER=FOLDER"
        }
        set model [curves::table [file join $run model_codes.dat] {acode amp_model_mv freq_model_hz}]
        set steps [lmap row $model {expr {int([lindex $row 0])}}]
        if {$steps ne [Range $codes]} {
            error "extract: $run/model_codes.dat has codes [join $steps { }], not 0 to [expr {$codes - 1}]"
        }
        set points [curves::table [file join $run model_transistor.dat] {acode amp_mv freq_hz}]
        foreach row $points {
            set code [lindex $row 0]
            if {$code != round($code) || $code < 0 || $code >= $codes} {
                error "extract: $run/model_transistor.dat has code $code"
            }
        }
        set title "written by doc/plots/extract.tcl from $run"
        curves::write [file join $out amplitude_$corner.dat] $title {acode amp_model_mv freq_model_hz} $model
        curves::write [file join $out transistor_$corner.dat] $title {acode amp_mv freq_hz} $points
        lappend corners $corner
        puts [format "amp_low_mv_%s = %.1f" $corner [lindex $model 0 1]]
        puts [format "amp_high_mv_%s = %.1f" $corner [lindex $model end 1]]
    }
    extract::labels [file join $out amplitude.gp] "written by doc/plots/extract.tcl" [list \
        corners [join $corners] netlists [netlists $log]]
}

proc extract::spin {log out run} {
    set rows [curves::table [file join $run model_sweep.dat] {offset eta_chi df_model_hz df_ideal_hz}]
    if {[llength $rows] < 3} {
        error "extract: $run/model_sweep.dat has [llength $rows] rows, need 3"
    }
    set rows [curves::spin_error [lsort -real -index 0 $rows]]
    set worst 0.0
    foreach row $rows {
        set worst [expr {max($worst, abs([lindex $row 4]))}]
    }
    set title "written by doc/plots/extract.tcl from $run"
    curves::write [file join $out spin_sweep.dat] $title {offset eta_chi df_model_hz df_ideal_hz error_pct} $rows
    extract::labels [file join $out spin_sweep.gp] $title [list worst_pct $worst netlists [netlists $log]]
    puts [format "sweep_err_pct = %.3f" $worst]
}

# DETECTOR

# The det_read runs of one signoff sim: folders tt_drive_D_sample_N, each with
# its log. Every drive must have the same number of samples.
proc extract::detector {log out runs samples} {
    set groups [dict create]
    foreach run [glob -nocomplain -type d -directory $runs *_drive_*_sample_*] {
        if {![regexp {_drive_([0-9.]+)_sample_(\d+)$} $run -> drive sample]} {
            continue
        }
        set figures [curves::figures [file join $run run.log]]
        set amplitude [curves::figure $figures amplitude_mv $run/run.log]
        set reading [expr {1e3 * [curves::figure $figures read $run/run.log]}]
        dict lappend groups $drive [list $amplitude $reading]
    }
    if {![dict size $groups]} {
        error "extract: no mismatch samples of det_read in $runs"
    }
    dict for {drive group} $groups {
        if {[llength $group] != $samples} {
            error "extract: drive $drive has [llength $group] samples, not $samples"
        }
    }
    set rows [curves::spread [dict values $groups]]
    set worst [curves::worst_error [dict values $groups]]
    set title "written by doc/plots/extract.tcl from $runs"
    curves::write [file join $out detector.dat] $title {amplitude_mv least_mv mean_mv most_mv samples} $rows
    extract::labels [file join $out detector.gp] $title [list samples $samples \
        worst_pct $worst netlists [netlists $log]]
    puts [format "drives = %d" [dict size $groups]]
    puts [format "worst_error_pct = %.2f" $worst]
}

proc extract::Range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

proc extract::main {arguments} {
    set usage "usage: extract.tcl wakeup LOG OUT RUN | amplitude LOG OUT CORNER=RUN ... | spin LOG OUT RUN | detector LOG OUT RUNS SAMPLES"
    if {[llength $arguments] < 3} {
        error $usage
    }
    lassign $arguments kind log out
    set rest [lrange $arguments 3 end]
    set counts {wakeup 1 spin 1 detector 2}
    if {[dict exists $counts $kind] && [llength $rest] != [dict get $counts $kind]} {
        error $usage
    }
    switch -- $kind {
        wakeup - spin - detector - amplitude {$kind $log $out {*}$rest}
        default {error $usage}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {extract::main $argv} message]} {
        puts stderr "extract: [string map {{extract: } {}} $message]"
        exit 1
    }
}
