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
}

# DECK TEMPLATE

# The circuit is that of benches/osc.sp at ACODE = 0. Test conditions follow the
# header, because a later .temp or .param replaces the corner's own.
set freq::template {* Cinola freq: carrier at trim code @CODE@, lowest amplitude code
.include "@HEADER@"
@CONDITIONS@
.include "@NETLIST@"
.include benches/fixture.spice
.include benches/osc_fixture.spice
.include spice/coil.spice
.option num_threads=1
.param code=@CODE@ acode=0 en0=0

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
set wr_singlescale
set wr_vecnames
set numdgt = 12
save v(lg) v(lr)
tran 25p @STOP@ 0 25p
wrdata @RECORD@ v(lg) v(lr)
.endc
.end
}

proc freq::deck {code conditions header netlist record {length {}}} {
    variable template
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
    return [string map [list @CODE@ $code @CONDITIONS@ $lines @HEADER@ $header \
        @NETLIST@ $netlist @RECORD@ $record @STOP@ $length] $template]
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

proc freq::carrier {record} {
    variable window
    set data [wave::read $record]
    set time [wave::column $data time]
    set tank [wave::subtract [wave::column $data v(lg)] [wave::column $data v(lr)]]
    set end [lindex $time end]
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
        [format "trim_code = %d" [dict get $result code]] \
        [format "f_trim_mhz = %.4f" [expr {1e-6 * [dict get $result freq]}]] \
        [format "f_corner_mhz = %.4f" [expr {1e-6 * $corner_frequency}]] \
        [format "calls = %d" [expr {[dict get $result calls] + 1}]]]
}

# SIMULATION

proc freq::simulate {name code conditions {length {}}} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set record [file join $folder $name.dat]
    file delete -force $record
    set channel [open $deck w]
    puts -nonewline $channel [deck $code $conditions $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $record $length]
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
    if {[catch {carrier $record} frequency]} {
        error "freq: $name (trim code $code) gave no frequency: $frequency; see $log"
    }
    return $frequency
}

proc freq::trial {code} {
    return [simulate trim_$code $code test]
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
    set result [trim::search freq::trial $lowest $highest $target]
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
