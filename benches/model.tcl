source [file join [file dirname [info script]] .. meas wave.tcl]
source [file join [file dirname [info script]] freq.tcl]

namespace eval model {
    variable trim 32            ;# osc.sp's code before its trim search
    variable fitted {0 15}      ;# amplitude codes the fit takes
    variable judged 7           ;# amplitude code the fit never sees
    variable stop 600e-9        ;# transistor transient
    variable window 200e-9      ;# settled carrier at the end of a run
    variable model_stop 400e-9
    variable model_window 200e-9

    # Bias mirror: base of 80 fingers, binary legs of 6, 12, 24 and 48.
    variable base_fingers 80
    variable leg_fingers {6 12 24 48}

    # Spin sample: chi_disp(x, peak) of spice/coil.spice, 41 points over five
    # linewidths each side. The largest eta chi' is peak / 4, at x = 1.
    variable peak 0.02
    variable points 41
    variable span 5.0
}

# BIAS AND COIL

proc model::bias {code} {
    variable base_fingers
    variable leg_fingers
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "model: amplitude code $code is not an integer from 0 to 15"
    }
    set fingers $base_fingers
    foreach bit {0 1 2 3} leg $leg_fingers {
        if {($code >> $bit) & 1} {
            incr fingers $leg
        }
    }
    return [expr {double($fingers) / $base_fingers}]
}

# Series resistance and inductance of the bench coil, as the transistor run
# printed them at its corner (the loop wiring follows the corner's sheets).
proc model::coil {text} {
    if {![regexp -line {^coil_ohm = ([-+0-9.eE]+)$} $text -> resistance] || ![string is double -strict $resistance]
            || ![regexp -line {^coil_h = ([-+0-9.eE]+)$} $text -> inductance] || ![string is double -strict $inductance]} {
        error "model: the transistor run printed no coil_ohm and coil_h"
    }
    if {$resistance <= 0 || $inductance <= 0} {
        error "model: coil of $resistance ohm and $inductance H is not a coil"
    }
    return [list $resistance $inductance]
}

# Admittance that the core must show for the coil to hold a steady carrier.
proc model::steady {omega resistance inductance} {
    set denominator [expr {$resistance ** 2 + ($omega * $inductance) ** 2}]
    return [list [expr {-$resistance / $denominator}] [expr {$inductance / $denominator}]]
}

# FIT

# Third-order terms that take the small-signal admittance to the settled one.
proc model::third_order {small settled amplitude} {
    if {$amplitude <= 0} {
        error "model: no amplitude to fit"
    }
    return [expr {($settled - $small) / ($amplitude * $amplitude)}]
}

# TRANSISTOR RUNS

proc model::transistor_deck {header netlist folder} {
    variable trim
    variable fitted
    variable judged
    variable stop
    set lines [list "* Cinola model: extracted core and bias at amplitude codes [concat $fitted $judged]" \
        ".include \"$header\"" ".include \"$netlist\"" \
        ".include benches/fixture.spice" ".include benches/osc_fixture.spice" ".include spice/coil.spice" \
        ".option num_threads=1" ".param code=$trim acode=0 en0=0" \
        "VSUP BVDD 0 {vdd}" "VIO VDDIO 0 {vddio}" "XBRD BVDD VDD VSS cinola_board" "XCOIL LG LR cinola_coil" \
        "XPLG LG VDDIO cinola_pad" "XPLR LR VDDIO cinola_pad" "IAC LR LG dc 0 ac 1" \
        "XOSC VDD VSS LG LR cinola_osc code={code} acode={acode} en0={en0}" \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt = 12" "save v(lg) v(lr)" \
        "let coil_ohm = @r.xcoil.r1\[resistance\]" "let coil_h = @l.xcoil.l1\[inductance\]" \
        "echo \"coil_ohm = \$&coil_ohm\"" "echo \"coil_h = \$&coil_h\""]
    foreach code [concat $fitted $judged] {
        lappend lines "alterparam acode = $code" "alterparam en0 = 0" "reset" \
            "tran 25p [format %g $stop] 0 25p" "wrdata [file join $folder transistor_$code.dat] v(lg) v(lr)"
    }
    # small-signal admittance with EN high from DC at the fitted codes
    foreach code $fitted {
        lappend lines "alterparam acode = $code" "alterparam en0 = 1" "reset" \
            "ac lin 161 460e6 540e6" "let zr = real(v(lg) - v(lr))" "let zi = imag(v(lg) - v(lr))" \
            "wrdata [file join $folder admittance_$code.dat] zr zi"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc model::run_deck {name text} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    set channel [open $log r]
    set found [freq::errors [read $channel]]
    close $channel
    if {$failed || [llength $found]} {
        error "model: $name failed: [expr {[llength $found] ? [lindex $found 0] : $message}]; see $log"
    }
}

# Settled carrier and amplitude of the tank voltage LG - LR.
proc model::carrier {record stop window} {
    set data [wave::read $record]
    set time [wave::column $data time]
    set tank [wave::subtract [wave::column $data v(lg)] [wave::column $data v(lr)]]
    set from [expr {$stop - $window}]
    return [list [wave::frequency $time $tank $from $stop] [wave::fundamental $time $tank $from $stop]]
}

# Columns of an .ac record by name; wave::read takes only time records.
proc model::read_columns {path names} {
    if {![file isfile $path]} {
        error "model: no record $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "model: no column $name in $path"
        }
        lappend columns $index
    }
    set result [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "model: line '$line' of $path does not match its header"
        }
        foreach index $columns position [lsearch -all $names *] {
            set value [lindex $line $index]
            if {![string is double -strict $value]} {
                error "model: '$value' in $path is not a number"
            }
            lset result $position [concat [lindex $result $position] $value]
        }
    }
    if {[llength [lindex $result 0]] < 2} {
        error "model: $path holds fewer than two points"
    }
    return $result
}

# Core admittance at a frequency: the measured impedance across the coil less the coil.
proc model::small_signal {record frequency resistance inductance} {
    lassign [read_columns $record {frequency zr zi}] axis real imag
    set conductance {}
    set capacitance {}
    foreach f $axis zr $real zi $imag {
        set omega [expr {2 * acos(-1) * $f}]
        set magnitude [expr {$zr * $zr + $zi * $zi}]
        set coil [expr {$resistance ** 2 + ($omega * $inductance) ** 2}]
        lappend conductance [expr {$zr / $magnitude - $resistance / $coil}]
        lappend capacitance [expr {(-$zi / $magnitude + $omega * $inductance / $coil) / $omega}]
    }
    if {$frequency < [lindex $axis 0] || $frequency > [lindex $axis end]} {
        error "model: carrier $frequency Hz lies outside the .ac sweep"
    }
    return [list [wave::at $axis $conductance $frequency] [wave::at $axis $capacitance $frequency]]
}

# MODEL RUNS

proc model::model_deck {osdi parameters runs folder resistance inductance} {
    variable model_stop
    set lines [list "* Cinola model: Verilog-A core and the bench coil" \
        ".option num_threads=1" ".param eta=0 start=0.1" ".model core cinola_core $parameters" \
        "NCORE LG 0 core bias={bias}" ".param bias=1" \
        [format "LCOIL LG NCOIL {%.6g * (1 + eta)}" $inductance] [format "RCOIL NCOIL 0 %.6g" $resistance] \
        ".ic v(lg)={start}" ".control" "pre_osdi $osdi" "set wr_singlescale" "set wr_vecnames" \
        "set numdgt = 12" "save v(lg)"]
    foreach run $runs {
        lassign $run name bias eta start
        lappend lines "alterparam bias = $bias" "alterparam eta = $eta" "alterparam start = $start" "reset" \
            "tran 5p [format %g $model_stop] 0 5p uic" "wrdata [file join $folder $name.dat] v(lg)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc model::model_carrier {record} {
    variable model_stop
    variable model_window
    set data [wave::read $record]
    set time [wave::column $data time]
    set tank [wave::column $data v(lg)]
    set from [expr {$model_stop - $model_window}]
    return [list [wave::frequency $time $tank $from $model_stop] [wave::fundamental $time $tank $from $model_stop]]
}

proc model::sweep_error {offsets frequencies reference} {
    variable peak
    set worst 0.0
    set largest 0.0
    set rows {}
    foreach x $offsets f $frequencies {
        set eta [expr {-0.5 * $peak * $x / (1 + $x * $x)}]
        set ideal [expr {-0.5 * $reference * $eta}]
        set shift [expr {$f - $reference}]
        set worst [expr {max($worst, abs($shift - $ideal))}]
        set largest [expr {max($largest, abs($ideal))}]
        lappend rows [list $x $eta $shift $ideal]
    }
    if {$largest <= 0} {
        error "model: the spin sweep has no shift"
    }
    return [list [expr {100.0 * $worst / $largest}] $rows]
}

proc model::write_table {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# MAIN

proc model::main {} {
    global env
    variable fitted
    variable judged
    variable stop
    variable window
    variable points
    variable span
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR} {
        if {![info exists env($name)]} {
            error "model: $name is not set; run the bench through signoff"
        }
    }
    set root [pwd]
    set osdi [file join $root build model cinola_core.osdi]
    if {![file isfile $osdi]} {
        error "model: no $osdi; run make model"
    }
    set folder $env(SIGNOFF_DIR)
    file copy -force [file join $env(SPICE_USERINIT_DIR) .spiceinit] [file join $folder .spiceinit]

    # transistors
    run_deck transistor [transistor_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $folder]
    set channel [open [file join $folder transistor.log] r]
    lassign [coil [read $channel]] resistance inductance
    close $channel
    set measured {}
    foreach code [concat $fitted $judged] {
        dict set measured $code [carrier [file join $folder transistor_$code.dat] $stop $window]
    }

    # fit
    lassign $fitted low high
    lassign [dict get $measured $low] f_low a_low
    lassign [dict get $measured $high] f_high a_high
    lassign [small_signal [file join $folder admittance_$low.dat] $f_low $resistance $inductance] g_small c_small
    lassign [small_signal [file join $folder admittance_$high.dat] $f_high $resistance $inductance] g_small_high c_small_high
    lassign [steady [expr {2 * acos(-1) * $f_low}] $resistance $inductance] g_low c_low
    lassign [steady [expr {2 * acos(-1) * $f_high}] $resistance $inductance] g_high c_high
    if {$g_small >= $g_low || $g_small_high >= $g_high} {
        error "model: the small-signal conductance is not below the settled one, so the core would not start"
    }
    set fit [dict create bias_low [bias $low] bias_high [bias $high] f_carrier $f_low \
        g_small_low $g_small g_small_high $g_small_high c_small_low $c_small c_small_high $c_small_high \
        g_3_low [third_order $g_small $g_low $a_low] g_3_high [third_order $g_small_high $g_high $a_high] \
        c_3_low [third_order $c_small $c_low $a_low] c_3_high [third_order $c_small_high $c_high $a_high]]
    foreach term {g_3 c_3} {
        if {[dict get $fit ${term}_low] * [dict get $fit ${term}_high] <= 0} {
            error "model: $term changes sign between the fitted codes, so it cannot follow a power of the bias"
        }
    }
    set parameters {}
    dict for {name value} $fit {
        lappend parameters [format %s=%.8g $name $value]
    }
    set parameters [join $parameters]

    # model: every code, then the spin sweep at the lowest code
    set runs {}
    for {set code 0} {$code <= 15} {incr code} {
        set guess [expr {$a_low + ($a_high - $a_low) * ([bias $code] - [bias $low]) / ([bias $high] - [bias $low])}]
        lappend runs [list code_$code [bias $code] 0 $guess]
    }
    set offsets {}
    for {set index 0} {$index < $points} {incr index} {
        set x [expr {-$span + 2.0 * $span * $index / ($points - 1)}]
        lappend offsets $x
        lappend runs [list sweep_$index [bias $low] [expr {-0.5 * $::model::peak * $x / (1 + $x * $x)}] $a_low]
    }
    run_deck model [model_deck $osdi $parameters $runs $folder $resistance $inductance]

    set codes {}
    for {set code 0} {$code <= 15} {incr code} {
        lassign [model_carrier [file join $folder code_$code.dat]] frequency amplitude
        lappend codes [list $code [format %.2f [expr {1e3 * $amplitude}]] [format %.1f $frequency]]
    }
    write_table [file join $folder model_codes.dat] "acode amp_model_mv freq_model_hz" $codes
    set rows {}
    foreach code [concat $fitted $judged] {
        lassign [dict get $measured $code] frequency amplitude
        lappend rows [list $code [format %.2f [expr {1e3 * $amplitude}]] [format %.1f $frequency]]
    }
    write_table [file join $folder model_transistor.dat] "acode amp_mv freq_hz" [lsort -integer -index 0 $rows]

    set frequencies {}
    for {set index 0} {$index < $points} {incr index} {
        lappend frequencies [lindex [model_carrier [file join $folder sweep_$index.dat]] 0]
    }
    set reference [lindex [lindex $codes $low] 2]
    lassign [sweep_error $offsets $frequencies $reference] sweep_err sweep_rows
    write_table [file join $folder model_sweep.dat] "offset eta_chi df_model_hz df_ideal_hz" $sweep_rows

    # judged code
    lassign [dict get $measured $judged] f_transistor a_transistor
    lassign [lindex $codes $judged] -> a_model f_model
    set freq_err [expr {100.0 * abs($f_model / $f_transistor - 1.0)}]

    puts [format "freq_err_pct = %.4f" $freq_err]
    puts [format "sweep_err_pct = %.3f" $sweep_err]
    puts [format "f_transistor_mhz = %.4f" [expr {1e-6 * $f_transistor}]]
    puts [format "f_model_mhz = %.4f" [expr {1e-6 * $f_model}]]
    puts [format "amp_transistor_mv = %.1f" [expr {1e3 * $a_transistor}]]
    puts [format "amp_model_mv = %.1f" $a_model]
    foreach {name scale unit} {g_small_low 1e3 ms g_small_high 1e3 ms g_3_low 1e3 ms_per_v2 g_3_high 1e3 ms_per_v2
        c_small_low 1e12 pf c_small_high 1e12 pf c_3_low 1e12 pf_per_v2 c_3_high 1e12 pf_per_v2} {
        puts [format "%s_%s = %.4f" $name $unit [expr {$scale * [dict get $fit $name]}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr $message
        exit 1
    }
}
