source [file join [file dirname [info script]] .. meas wave.tcl]
source [file join [file dirname [info script]] .. meas trim.tcl]

namespace eval freq {
    variable target 500.0e6

    # The slowest node that moves the carrier is the buffer's input coupling (60 ns), so
    # the carrier has settled by 400 ns. A 1.5 us run at ss_cold read the same carrier
    # within 6 ppm from 0.4 us to its end.
    variable stop 600n       ;# transient length
    variable window 200e-9   ;# carrier taken over the end of the run
    variable lowest 0
    variable highest 63
    variable started 0.02    ;# least tank amplitude (V) that counts as oscillating
    variable ratio_guess 0.985  ;# carrier over small-signal resonance, first guess

    # small-signal resonances already found, by code
    variable resonances [dict create]
}

# DECK TEMPLATE

# The circuit is that of benches/osc.sp at ACODE = 0. Test conditions follow the
# header, because a later .temp or .param replaces the corner's own. EN rises at
# 5 ns (en0 = 0) for the carrier, or is held high from DC (en0 = 1) for the
# small-signal resonance, which is found whether or not the tank starts.
set freq::template {* Cinola freq: @TITLE@ at trim code @CODE@, lowest amplitude code
.include "@HEADER@"
@CONDITIONS@
.include "@NETLIST@"
.include benches/fixture.spice
.include benches/osc_fixture.spice
.include spice/coil.spice
@POINT@
.option num_threads=1
.param code=@CODE@ acode=0 en0=@EN0@

* SUPPLY AND COIL
VSUP BVDD 0 {vdd}
VIO VDDIO 0 {vddio}
XBRD BVDD VDD VSS cinola_board
XCOIL LG LR cinola_coil
XPLG LG VDDIO cinola_pad
XPLR LR VDDIO cinola_pad
IAC LR LG dc 0 ac 1

* DUT
XOSC VDD VSS LG LR cinola_osc code={code} acode={acode} en0={en0}

.control
@ANALYSIS@
.endc
.end
}

set freq::analyses {
    tran {carrier 0 {set wr_singlescale
set wr_vecnames
set numdgt = 12
save v(lg) v(lr)
tran 25p @STOP@ 0 25p
wrdata @RECORD@ v(lg) v(lr)}}
    ac {{small-signal resonance} 1 {save v(lg) v(lr)
ac lin 301 350e6 650e6
let admittance = imag(1 / (v(lg) - v(lr)))
meas ac resonance when admittance = 0 cross = 1
echo "resonance_hz = $&resonance"}}
}

proc freq::deck {code conditions header netlist record {length {}} {analysis tran}} {
    variable template
    variable analyses
    variable stop
    if {$length eq ""} {
        set length $stop
    }
    switch -- $conditions {
        test {set lines ".temp 27\n.param vdd=1.8 vddio=3.3"}
        corner {set lines ""}
        default {error "freq::deck: conditions must be test or corner, not $conditions"}
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "freq::deck: trim code $code is not an integer from 0 to 63"
    }
    if {![dict exists $analyses $analysis]} {
        error "freq::deck: analysis must be tran or ac, not $analysis"
    }
    lassign [dict get $analyses $analysis] title en0 control
    set text [string map [list @ANALYSIS@ $control @TITLE@ $title @EN0@ $en0] $template]
    return [string map [list @CODE@ $code @CONDITIONS@ $lines @HEADER@ $header \
        @NETLIST@ $netlist @RECORD@ $record @STOP@ $length @POINT@ [point]] $text]
}

# A row's own coil and wiring (its at = {...}) reach a command bench only in
# the header and the environment, and the coil model would set them again, so
# they are repeated after it.
proc freq::point {} {
    global env
    set lines {}
    foreach name {lcoil rcoil rloop} {
        set key SIGNOFF_[string toupper $name]
        if {[info exists env($key)]} {
            if {![regexp {^[0-9.eE+-]+[a-zA-Z]*$} $env($key)]} {
                error "freq: $key is '$env($key)', not a value"
            }
            lappend lines ".param $name=$env($key)"
        }
    }
    return [join $lines \n]
}

# RESULTS

# The same log lines that void a plain deck's run under signoff.
proc freq::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# A tank that has not started still rings from the enable kick or the
# solver's noise, so a carrier needs an amplitude as well as crossings.
proc freq::carrier {record} {
    variable window
    variable started
    set data [wave::read $record]
    set time [wave::column $data time]
    set tank [wave::subtract [wave::column $data v(lg)] [wave::column $data v(lr)]]
    set end [lindex $time end]
    set amplitude [wave::amplitude $time $tank [expr {$end - $window}] $end]
    if {$amplitude < $started} {
        error [format "the tank did not start (%.3g V over the last %.0f ns)" $amplitude [expr {1e9 * $window}]]
    }
    return [wave::frequency $time $tank [expr {$end - $window}] $end]
}

proc freq::deviation_pct {frequency} {
    variable target
    return [expr {($frequency / $target - 1.0) * 100.0}]
}

# A code at either end of the bank leaves no trim range on that side.
proc freq::check_code {result} {
    variable lowest
    variable highest
    variable target
    set code [dict get $result code]
    if {$code == $lowest || $code == $highest} {
        set side [expr {$code == $lowest ? "fastest" : "slowest"}]
        error [format "freq: trim code %d is the bank's %s end (%.4f MHz at 27 C, 1.8 V), so the bank cannot reach %.1f MHz with margin" \
            $code $side [expr {1e-6 * [dict get $result freq]}] [expr {1e-6 * $target}]]
    }
    return $code
}

proc freq::figures {result corner_frequency} {
    return [list \
        [format "dev_pct = %.4f" [deviation_pct $corner_frequency]] \
        [format "trim_dev_pct = %.4f" [deviation_pct [dict get $result freq]]] \
        [format "trim_code = %d" [dict get $result code]] \
        [format "f_trim_mhz = %.4f" [expr {1e-6 * [dict get $result freq]}]] \
        [format "f_corner_mhz = %.4f" [expr {1e-6 * $corner_frequency}]] \
        [format "calls = %d" [expr {[dict get $result calls] + 1}]] \
        [format "carrier_ratio = %.5f" [dict get $result ratio]]]
}

# SIMULATION

proc freq::run {name code conditions length analysis} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set record [file join $folder $name.dat]
    file delete -force $record
    set channel [open $deck w]
    puts -nonewline $channel [deck $code $conditions $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $record $length $analysis]
    close $channel

    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    set text ""
    if {[file isfile $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    set found [errors $text]
    if {$failed || [llength $found]} {
        set reason [expr {[llength $found] ? [lindex $found 0] : $message}]
        error "freq: $name (trim code $code) failed: $reason; see $log"
    }
    return [list $text $record $log]
}

proc freq::simulate {name code conditions {length {}}} {
    lassign [run $name $code $conditions $length tran] text record log
    if {[catch {carrier $record} frequency]} {
        error "freq: $name (trim code $code) gave no frequency: $frequency; see $log"
    }
    return $frequency
}

proc freq::trial {code} {
    return [simulate trim_$code $code test]
}

proc freq::resonance {code} {
    variable resonances
    if {![dict exists $resonances $code]} {
        lassign [run ac_$code $code test {} ac] text record log
        if {![regexp -line {^resonance_hz = (\S+)$} $text -> frequency]
                || ![string is double -strict $frequency] || $frequency <= 0} {
            error "freq: ac_$code (trim code $code) gave no resonance; see $log"
        }
        dict set resonances $code $frequency
    }
    return [dict get $resonances $code]
}

proc freq::scaled {ratio code} {
    return [expr {$ratio * [resonance $code]}]
}

# The search runs on the small-signal resonance, which every code has, scaled
# by a first guess of the large-signal offset. One carrier at the code found
# gives the offset itself, the search is repeated with it, and the carriers of
# the code found and of its neighbour across the target decide. Only codes a
# trim can end on must start.
proc freq::search {lowest highest target} {
    variable ratio_guess
    set coarse [trim::search [list freq::scaled $ratio_guess] $lowest $highest $target]
    set first [dict get $coarse code]
    set carriers [dict create $first [trial $first]]
    set ratio [expr {[dict get $carriers $first] / [resonance $first]}]
    set fine [trim::search [list freq::scaled $ratio] $lowest $highest $target]
    set code [dict get $fine code]
    if {![dict exists $carriers $code]} {
        dict set carriers $code [trial $code]
    }
    set side [expr {[dict get $carriers $code] > $target ? 1 : -1}]
    set neighbour [expr {$code + $side}]
    if {$neighbour >= $lowest && $neighbour <= $highest && ![dict exists $carriers $neighbour]} {
        dict set carriers $neighbour [trial $neighbour]
    }
    set best {}
    dict for {candidate frequency} $carriers {
        if {$best eq "" || abs($frequency - $target) < abs([dict get $carriers $best] - $target)} {
            set best $candidate
        }
    }
    set calls [expr {[dict size $freq::resonances] + [dict size $carriers]}]
    return [dict create code $best freq [dict get $carriers $best] calls $calls \
        at_end [expr {$best == $lowest || $best == $highest}] ratio $ratio]
}

proc freq::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR} {
        if {![info exists env($name)]} {
            error "freq: $name is not set; run the bench through signoff"
        }
    }
    cd $env(SIGNOFF_DIR)

    # The plain decks' start-up file sets one thread, hsa behaviour and the source path.
    file copy -force [file join $env(SPICE_USERINIT_DIR) .spiceinit] [file join $env(SIGNOFF_DIR) .spiceinit]

    # trim at test conditions
    variable lowest
    variable highest
    variable target
    set result [search $lowest $highest $target]
    set code [check_code $result]

    # corner supply and temperature
    set corner_frequency [simulate corner $code corner]
    puts [join [figures $result $corner_frequency] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch freq::main message]} {
        puts stderr $message
        exit 1
    }
}
