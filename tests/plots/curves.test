source [file join [file dirname [info script]] .. meas helpers.tcl]
source [file join $root doc plots carrier.tcl]

set codes_names {acode amp_model_mv freq_model_hz}
set sweep_names {offset eta_chi df_model_hz df_ideal_hz}

# TABLES

test table-case {the model bench's table with its header} -body {
    set rows [curves::table [file join $cases plots_model_codes.dat] $codes_names]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {16 {0.0 430.0 500200000.0} {15.0 895.0 497950000.0}}

test table-swapped {a header naming the columns in another order fails} -body {
    curves::table [write_case swapped.dat "# acode freq_model_hz amp_model_mv\n0 500e6 430\n"] $codes_names
} -returnCodes error -match glob -result {*names its columns 'acode freq_model_hz amp_model_mv', not 'acode amp_model_mv freq_model_hz'}

test table-no-header {rows without a header fail} -body {
    curves::table [write_case bare.dat "0 430 500e6\n"] $codes_names
} -returnCodes error -match glob -result {*names its columns '', not*}

test table-garbled {a non-numeric field fails} -body {
    curves::table [write_case garbled.dat "# acode amp_model_mv freq_model_hz\n0 430 500e6\n1 nan 499e6\n"] $codes_names
} -returnCodes error -match glob -result {*line 3 has a non-numeric field nan}

test table-short {a short row fails} -body {
    curves::table [write_case short.dat "# acode amp_model_mv freq_model_hz\n0 430\n"] $codes_names
} -returnCodes error -match glob -result {*line 2 has 2 fields, not 3}

test table-empty {a header without rows fails} -body {
    curves::table [write_case header.dat "# acode amp_model_mv freq_model_hz\n"] $codes_names
} -returnCodes error -match glob -result {*has no rows}

test table-missing {a missing file fails} -body {
    curves::table [file join $scratch absent.dat] $codes_names
} -returnCodes error -match glob -result {*no file*absent.dat}

test write-read {a written table reads back} -body {
    set file [curves::write [file join $scratch out sub.dat] "written by a test" {a b} {{1 2.5} {3 -4e-9}}]
    curves::table $file {a b}
} -result {{1.0 2.5} {3.0 -4e-9}}

# FIGURES

test figures-lines {printed figures and meas lines} -body {
    set file [write_case run.log "let x = y\nread                =  2.834595e-01 from=  1.2e-07 to=  1.5e-07\namplitude_mv = 4.4036195000e+02\nstatus = failed\n"]
    curves::figures $file
} -result {read 0.2834595 amplitude_mv 440.36195}

test figure-absent {a figure the log does not print fails} -body {
    curves::figure {read 0.28} amplitude_mv run.log
} -returnCodes error -result {curves: run.log prints no amplitude_mv}

# WAVEFORMS

test envelope-sine {one carrier cycle per bin gives the peaks} -body {
    lassign [sample {expr {1.2 + 0.3 * sin($::omega * $t)}} 0 40e-9] T V
    set rows [curves::envelope $T $V 2e-9]
    set worst 0.0
    foreach row $rows {
        lassign $row t high low
        set worst [expr {max($worst, abs($high - 1.5), abs($low - 0.9))}]
    }
    list [llength $rows] [expr {$worst < 5e-4}] [within [lindex $rows 3 0] 7e-9 1e-9]
} -result {20 1 ok}

test envelope-half {half-cycle bins hold one side of the carrier each} -body {
    lassign [sample {expr {0.3 * sin($::omega * $t)}} 0 40e-9] T V
    set rows [curves::envelope $T $V 1e-9]
    lassign [lindex $rows 4] t high low
    lassign [lindex $rows 5] t next_high next_low
    list [llength $rows] [within_abs $high 0.3 5e-4] [within_abs $low 0 0.03] \
        [within_abs $next_high 0 0.03] [within_abs $next_low -0.3 5e-4]
} -result {40 ok ok ok ok}

test envelope-width {a bin width of zero fails} -body {
    curves::envelope {0 1} {0 1} 0
} -returnCodes error -match glob -result {*bin width 0 is not positive}

test rise-after {the first rising edge after the given time} -body {
    set T {0 1 2 3 4 5 6 7}
    set V {0 1.8 0 0 0.9 1.8 0 1.8}
    list [curves::rise $T $V 0.9 0 en] [curves::rise $T $V 0.9 1 en] [curves::rise $T $V 0.9 4.5 en]
} -result {0.5 4.0 6.5}

test rise-falling {a signal that only falls fails} -body {
    curves::rise {0 1 2} {1.8 1.8 0} 0.9 0 ready
} -returnCodes error -result {curves: ready does not rise through 0.9 after 0}

test resample-step {columns at a fixed step} -body {
    curves::resample {0 1 2 4} {{0 10 20 40} {1 1 0 0}} 1.5
} -result {{0.0 0.0 1.0} {1.5 15.0 0.5} {3.0 30.0 0.0}}

# CARRIER

# 500 MHz moving by 20 ppm/mV about 1.8 V.
proc pushed {supplies ppm} {
    lmap vdd $supplies {expr {500e6 * (1 + $ppm * 1e-3 * ($vdd - 1.8))}}
}

test pushing-known {20 ppm/mV of either sign} -body {
    set supplies {1.62 1.71 1.8 1.89 1.98}
    list [within [curves::pushing $supplies [pushed $supplies 20] 1.8] 20 1e-9] \
        [within [curves::pushing $supplies [pushed $supplies -20] 1.8] -20 1e-9]
} -result {ok ok}

test pushing-fit {scatter about the line leaves the slope} -body {
    set supplies {1.62 1.71 1.8 1.89 1.98}
    set frequencies [pushed $supplies 5]
    lset frequencies 0 [expr {[lindex $frequencies 0] + 1000}]
    lset frequencies 4 [expr {[lindex $frequencies 4] + 1000}]
    lset frequencies 2 [expr {[lindex $frequencies 2] - 2000}]
    within [curves::pushing $supplies $frequencies 1.8] 5 1e-9
} -result ok

test pushing-one-supply {points at one supply fail} -body {
    curves::pushing {1.8 1.8} {500e6 501e6} 1.8
} -returnCodes error -match glob -result {*every point is at one supply}

test pushing-lengths {unpaired lists fail} -body {
    curves::pushing {1.7 1.8 1.9} {500e6 501e6} 1.8
} -returnCodes error -match glob -result {*3 supplies but 2 frequencies}

# SPIN SWEEP

test spin-case {a model 2 % above the ideal curve reads 2 % of the peak at the peak} -body {
    set rows [curves::spin_error [curves::table [file join $cases plots_model_sweep.dat] $sweep_names]]
    list [llength [lindex $rows 0]] [within_abs [lindex $rows 4 4] -2.0 1e-3] \
        [within_abs [lindex $rows 6 4] 2.0 1e-3] [within_abs [lindex $rows 5 4] 0 1e-9]
} -result {5 ok ok ok}

test spin-flat {an ideal curve of zero fails} -body {
    curves::spin_error {{0 0 1 0} {1 0 2 0}}
} -returnCodes error -match glob -result {*ideal shift is zero everywhere}

# DETECTOR

# Readings of 0.66 times 500 mV less and more 5 %, and 0.66 times 1000 mV.
set groups [list [list {500 313.5} {500 346.5}] [list {1000 660} {1000 660}]]

test spread-rows {least, mean and most reading in amplitude terms} -body {
    lmap row [curves::spread $groups] {lmap value $row {format %.2f $value}}
} -result {{500.00 475.00 500.00 525.00 2.00} {1000.00 1000.00 1000.00 1000.00 2.00}}

test worst-sign {the worst error keeps its sign} -body {
    list [format %.3f [curves::worst_error $groups]] \
        [format %.3f [curves::worst_error [list [list {500 310} {500 340}]]]]
} -result {-5.000 -6.061}

test spread-empty {a drive without samples fails} -body {
    curves::spread [list {} [list {500 340}]]
} -returnCodes error -match glob -result {*a drive has no samples}

# EXTRACTION

set signoff_log [write_case signoff.log "row x, met: 1\nNot a sign-off. Schematic of cinola_buf; runs in build/plots/top/spec\n"]

test netlists-log {the netlists named by the signoff output} -body {
    extract::netlists $signoff_log
} -result {drawn blocks extracted, others schematic}

test netlists-extracted {a configuration whose every block is drawn} -body {
    extract::netlists [write_case det.log "row x, met: 1\nNot a sign-off. Extracted netlists; runs in build/plots/det/spec\n"]
} -result {extracted netlists}

test netlists-cut {an output cut short fails} -body {
    extract::netlists [write_case cut.log "row x, met: 1\n"]
} -returnCodes error -match glob -result {*does not end a signoff sim run}

# A wake-up record of benches/top.sp: PD released at 20.15 ns, CMPEN at
# 40 ns, EN at 60 ns, FLAG at 150 ns and READY at 271 ns after a glitch in
# power-down, and a tank of 440 mV settling from EN.
proc wake_record {name ready} {
    set T {}
    for {set k 0} {$k <= 10000} {incr k} {
        lappend T [expr {$k * 50e-12}]
    }
    set columns [lrepeat 14 {}]
    foreach t $T {
        set amplitude [expr {$t < 60e-9 ? 0.0 : 0.44 * (1 - exp(-($t - 60e-9) / 20e-9))}]
        set half [expr {0.5 * $amplitude * sin($::omega * $t)}]
        set row [list $t [expr {1.35 + $half}] [expr {1.35 - $half}] [pwl $t $ready] 0 \
            [pwl $t {59.95e-9 0 60.05e-9 1.8}] 0.5 0 0 1.0 1.8 0 \
            [pwl $t {39.95e-9 0 40.05e-9 1.8}] [pwl $t {149.95e-9 0 150.05e-9 1.8}]]
        set index 0
        foreach value $row {
            lset columns $index end+1 $value
            incr index
        }
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    set file [write_wave $name.dat {time v(lg) v(lr) v(xtb.ready) v(xtb.timeout) v(xtb.xdut.en)
        v(xtb.xdut.s) v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.xdut.detp) v(xtb.vdd) v(xtb.vss)
        v(xtb.xdut.cmpen) v(xtb.xdut.flag)} {*}$columns]
    file rename -force $file [file join $folder top.dat]
    return $folder
}

set wake_run [wake_record wake {0 0 2e-9 0 2.1e-9 1.8 8e-9 1.8 8.1e-9 0 270.95e-9 0 271.05e-9 1.8}]

test wakeup-edges {edges after the PD edge and the settled amplitude} -body {
    set out [file join $scratch wake_out]
    extract::wakeup $signoff_log $out $wake_run
    set figures [curves::figures [file join $out wakeup.gp]]
    list [within_abs [dict get $figures en_ns] 39.85 0.01] [within_abs [dict get $figures cmpen_ns] 19.85 0.01] \
        [within_abs [dict get $figures flag_ns] 129.85 0.01] [within_abs [dict get $figures ready_ns] 250.85 0.01] \
        [within [dict get $figures amp_final_mv] 440 0.005]
} -output * -match glob -result {ok ok ok ok ok}

test wakeup-tank {the tank envelope spans the amplitude on both sides} -body {
    set out [file join $scratch wake_tank]
    extract::wakeup $signoff_log $out $wake_run
    set rows [curves::table [file join $out wakeup_tank.dat] {time_ns high_v low_v}]
    lassign [lindex $rows end] time high low
    list [llength $rows] [within_abs $high 0.44 0.002] [within_abs $low -0.44 0.002]
} -output * -match glob -result {250 ok ok}

test wakeup-no-ready {a run whose READY never rises fails} -body {
    extract::wakeup $signoff_log [file join $scratch wake_none] [wake_record none {0 0 2e-9 0 2.1e-9 1.8 8e-9 1.8 8.1e-9 0}]
} -returnCodes error -match glob -result {*v(xtb.ready) does not rise through 0.9 after 2.015e-08}

test wakeup-missing {a run folder without its record fails} -body {
    extract::wakeup $signoff_log [file join $scratch wake_none] [file join $scratch absent]
} -returnCodes error -match glob -result {*no file*absent/top.dat}

test amplitude-case {the model bench's tables pass through with their corner} -body {
    set run [fill_folder model_tt model_codes.dat [file join $cases plots_model_codes.dat] \
        model_transistor.dat [file join $cases plots_model_transistor.dat]]
    set out [file join $scratch model_out]
    extract::amplitude $signoff_log $out tt=$run
    set model [curves::table [file join $out amplitude_tt.dat] {acode amp_model_mv freq_model_hz}]
    set points [curves::table [file join $out transistor_tt.dat] {acode amp_mv freq_hz}]
    list [lindex $model 0 1] [lindex $model end 1] [lmap row $points {lindex $row 0}]
} -output * -match glob -result {430.0 895.0 {0.0 7.0 15.0}}

test amplitude-no-transistors {a corner without its transistor points fails} -body {
    set run [fill_folder model_bare model_codes.dat [file join $cases plots_model_codes.dat]]
    extract::amplitude $signoff_log [file join $scratch model_out] tt=$run
} -returnCodes error -match glob -result {*no file*model_bare/model_transistor.dat}

test amplitude-short {a code table without every code fails} -body {
    set run [fill_folder model_short model_transistor.dat [file join $cases plots_model_transistor.dat]]
    set channel [open [file join $cases plots_model_codes.dat] r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 end-1]
    close $channel
    set channel [open [file join $run model_codes.dat] w]
    puts $channel [join $lines \n]
    close $channel
    extract::amplitude $signoff_log [file join $scratch model_out] tt=$run
} -returnCodes error -match glob -result {*has codes 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14, not 0 to 15}

test spin-extract {the worst model error of the sweep} -body {
    set run [fill_folder sweep model_sweep.dat [file join $cases plots_model_sweep.dat]]
    set out [file join $scratch sweep_out]
    extract::spin $signoff_log $out $run
    within_abs [dict get [curves::figures [file join $out spin_sweep.gp]] worst_pct] 2.0 1e-3
} -output * -match glob -result ok

# det_read runs: two drives of two samples, readings of 0.66 times 500 mV
# less and more 5 %, and 0.66 times 1000 mV.
proc detector_runs {name readings} {
    set runs [file join $::scratch $name]
    file delete -force $runs
    foreach {folder amplitude reading} $readings {
        file mkdir [file join $runs $folder]
        set channel [open [file join $runs $folder run.log] w]
        puts $channel "read                =  $reading from=  1.2e-07 to=  1.5e-07"
        puts $channel "amplitude_mv = $amplitude"
        close $channel
    }
    return $runs
}

set detector_readings {
    tt_drive_0.5_sample_1 500 0.3135 tt_drive_0.5_sample_2 500 0.3465
    tt_drive_1.0_sample_1 1000 0.660 tt_drive_1.0_sample_2 1000 0.660
}

test detector-extract {spread and worst error of every sample} -body {
    set out [file join $scratch det_out]
    extract::detector $signoff_log $out [detector_runs det $detector_readings] 2
    set rows [curves::table [file join $out detector.dat] {amplitude_mv least_mv mean_mv most_mv samples}]
    list [lmap value [lindex $rows 0] {format %.2f $value}] \
        [format %.3f [dict get [curves::figures [file join $out detector.gp]] worst_pct]]
} -output * -match glob -result {{500.00 475.00 500.00 525.00 2.00} -5.000}

test detector-sample-missing {a drive short of a sample fails} -body {
    extract::detector $signoff_log [file join $scratch det_out] [detector_runs det_short [lrange $detector_readings 0 end-3]] 2
} -returnCodes error -match glob -result {*drive 1.0 has 1 samples, not 2}

test detector-no-reading {a run that prints no reading fails} -body {
    set runs [detector_runs det_garbled $detector_readings]
    set channel [open [file join $runs tt_drive_1.0_sample_2 run.log] w]
    puts $channel "amplitude_mv = 1000"
    close $channel
    extract::detector $signoff_log [file join $scratch det_out] $runs 2
} -returnCodes error -match glob -result {*run.log prints no read}

test detector-no-runs {a folder without sample runs fails} -body {
    extract::detector $signoff_log [file join $scratch det_out] [detector_runs det_empty {}] 2
} -returnCodes error -match glob -result {*no mismatch samples of det_read*}

# CARRIER SWEEP

test carrier-deck {the point's temperature and supply replace the test conditions} -body {
    set text [carrier::deck 24 -40 1.62 header.spice cells.spice t.dat]
    list [string first ".temp -40\n.param vdd=1.62 vddio=3.3\n" $text] [string first ".temp 27" $text] \
        [regexp -line {^\.param code=24 } $text]
} -match glob -result {[1-9]* -1 1}

test carrier-deck-garbled {a temperature that is not a number fails} -body {
    carrier::deck 24 cold 1.8 header.spice cells.spice t.dat
} -returnCodes error -result {carrier: temperature 'cold' is not a number}

# -10 ppm/C and 2 ppm/mV about 500 MHz at 27 C and 1.8 V.
proc carrier_results {} {
    set results [dict create]
    foreach point [carrier::points] {
        lassign $point temp vdd
        dict set results $point [expr {500e6 * (1 - 10e-6 * ($temp - 27) + 2e-3 * ($vdd - 1.8))}]
    }
    return $results
}

test carrier-figures {drift against temperature and pushing against supply} -body {
    set result [carrier::figures 24 [carrier_results]]
    list [lmap row [dict get $result temp] {format "%g %.4f %.1f" {*}$row}] \
        [format "%.4f" [lindex [dict get $result vdd] 0 1]] [dict get $result lines]
} -result {{{-40 500.3350 670.0} {0 500.1350 270.0} {27 500.0000 0.0} {85 499.7100 -580.0} {125 499.5100 -980.0}} 499.8200 {{trim_code = 24} {f_nominal_mhz = 500.0000} {pushing_ppm_per_mv = 2.00} {temp_low_ppm = -980} {temp_high_ppm = 670}}}

test carrier-figures-missing {a sweep without one of its points fails} -body {
    carrier::figures 24 [dict remove [carrier_results] {85 1.8}]
} -returnCodes error -result {carrier: no carrier at 85 C and 1.8 V}

finish
