source [file join [file dirname [info script]] helpers.tcl]
source [file join $root benches freq.tcl]

set bench [file join $root benches freq.tcl]

# FAKE SIMULATOR

# A stand-in for ngspice on PATH. It reads the trim code, the conditions and
# the record's name from the deck and writes the last 220 ns of a carrier at
# 520 MHz / sqrt(1 + 0.0047 code), 0.4 % higher at the corner's conditions, or
# for an .ac deck prints a small-signal resonance 1.2 % above that carrier.
# FREQ_FAKE picks a fault: error, silent (no record), slow, fast, highstop (no
# start from code 40 up) or nostart (no start from code 17 up).
set fake [file join $scratch bin]
file mkdir $fake
write_case fake_ngspice.tcl {
    set deck [lindex $argv end]
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    regexp {\.param code=(\d+)} $text -> code
    regexp {wrdata (\S+)} $text -> record
    set mode [expr {[info exists env(FREQ_FAKE)] ? $env(FREQ_FAKE) : "ok"}]
    set base [dict get {ok 520e6 error 520e6 silent 520e6 slow 480e6 fast 580e6 highstop 520e6 nostart 520e6} $mode]
    set frequency [expr {$base / sqrt(1 + 0.0047 * $code)}]
    if {![regexp {(?n)^\.temp 27$} $text]} {
        set frequency [expr {1.004 * $frequency}]
    }
    if {$mode eq "error" && $code == 31} {
        puts "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07"
        exit 0
    }
    if {[regexp {(?n)^ac lin} $text]} {
        puts [format "resonance_hz = %.9e" [expr {1.012 * $frequency}]]
        exit 0
    }
    if {$mode eq "silent"} {
        exit 0
    }
    set amplitude 0.25
    if {($mode eq "highstop" && $code >= 40) || ($mode eq "nostart" && $code >= 17)} {
        set amplitude 1e-6
    }
    set channel [open $record w]
    puts $channel " time  v(lg)  v(lr)"
    for {set t 380e-9} {$t <= 600e-9} {set t [expr {$t + 40e-12}]} {
        puts $channel [format " %.12e %.12e 1.2" $t [expr {1.2 + $amplitude * sin(2 * acos(-1) * $frequency * $t)}]]
    }
    close $channel
    puts "No. of Data Rows : 5500"
}
set channel [open [file join $fake ngspice] w]
puts $channel "#!/bin/sh\nexec [info nameofexecutable] [file join $scratch fake_ngspice.tcl] \"\$@\""
close $channel
file attributes [file join $fake ngspice] -permissions 0755

set names {PATH FREQ_FAKE SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR}

proc run_bench {mode} {
    set folder [file join $::scratch run_$mode]
    file delete -force $folder
    file mkdir $folder [file join $folder init]
    write_case run_$mode/init/.spiceinit "set num_threads=1\n"
    set saved [array get ::env]
    set ::env(PATH) $::fake:$::env(PATH)
    set ::env(FREQ_FAKE) $mode
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [write_case header_$mode.spice "* header\n"]
    set ::env(SIGNOFF_NETLIST) [write_case cells_$mode.spice "* cells\n"]
    set ::env(SPICE_USERINIT_DIR) [file join $folder init]
    set code [catch {exec [info nameofexecutable] $::bench 2>@1} output]
    restore $saved
    return [list $code $output]
}

# Only the names a test sets are put back.
proc restore {saved} {
    foreach name $::names {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

proc figures {output} {
    set result {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "bad line: $line"
        }
        dict set result $name $value
    }
    return $result
}

# DECK

test deck-test {test conditions follow the header} -body {
    set text [freq::deck 17 test /h/header.spice /h/cells.spice /h/trim_17.dat]
    list [regexp {(?n)^\.include "/h/header.spice"\n\.temp 27\n\.param vdd=1.8 vddio=3.3\n\.include "/h/cells.spice"$} $text] \
        [regexp {(?n)^\.param code=17 acode=0 en0=0$} $text] \
        [regexp {(?n)^wrdata /h/trim_17.dat v\(lg\) v\(lr\)$} $text] \
        [regexp {(?n)^tran 25p 600n 0 25p$} $text] [string match {* Cinola freq:*} $text]
} -result {1 1 1 1 1}

test deck-corner {the corner's own supply and temperature stand} -body {
    set text [freq::deck 40 corner /h/header.spice /h/cells.spice /h/corner.dat 2000n]
    list [regexp {\.temp|vdd=1\.8} $text] [regexp {(?n)^tran 25p 2000n 0 25p$} $text] \
        [regexp {(?n)^\.end$} $text] [regexp {@} $text]
} -result {0 1 1 0}

test deck-code {a trim code outside the bank fails} -body {
    freq::deck 64 test h c r
} -returnCodes error -match glob -result {*trim code 64 is not an integer from 0 to 63}

test deck-ac {the small-signal deck holds EN high and prints the resonance} -body {
    set text [freq::deck 17 test /h/header.spice /h/cells.spice /h/ac_17.dat {} ac]
    list [regexp {(?n)^\.param code=17 acode=0 en0=1$} $text] [regexp {(?n)^ac lin 301 350e6 650e6$} $text] \
        [regexp {(?n)^echo "resonance_hz = \$&resonance"$} $text] [regexp {tran} $text] [regexp {(?n)^\.temp 27$} $text]
} -result {1 1 1 0 1}

test deck-analysis {an unknown analysis fails} -body {
    freq::deck 3 test h c r {} noise
} -returnCodes error -match glob -result {*analysis must be tran or ac, not noise}

test deck-conditions {unknown conditions fail} -body {
    freq::deck 3 hot h c r
} -returnCodes error -match glob -result {*conditions must be test or corner, not hot}

# LOG AND RECORD

test errors-found {lines that void a run are found} -body {
    freq::errors "Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nError: no such vector v(lg)\nwarning: x\nerror = 0.1\n"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1e-9} {Error: no such vector v(lg)}}

test errors-clean {a clean log has none} -body {
    freq::errors "Note: Simulation executed from .control section\nWarning: vdd ignored\n"
} -result {}

test carrier-window {the frequency is taken over the last 200 ns} -body {
    set time {}
    set gate {}
    set lr {}
    lassign [sample {expr {1.2 + 0.3 * sin(2 * $::pi * ($t < 350e-9 ? 480e6 : 497e6) * $t)}} 0 600e-9] time gate
    foreach t $time {
        lappend lr 1.2
    }
    within [freq::carrier [write_wave carrier.dat {time v(lg) v(lr)} $time $gate $lr]] 497e6 2e-5
} -result ok

test carrier-short {a record with no carrier fails} -body {
    freq::carrier [write_wave flat.dat {time v(lg) v(lr)} {0 300e-9 600e-9} {1.2 1.2 1.2} {1.2 1.2 1.2}]
} -returnCodes error -match glob -result {*whole cycles*}

test carrier-not-started {a ringing tank of 10 mV does not count as started} -body {
    set time {}
    set gate {}
    set lr {}
    lassign [sample {expr {1.2 + 0.01 * sin(2 * $::pi * 497e6 * $t)}} 0 600e-9] time gate
    foreach t $time {
        lappend lr 1.2
    }
    freq::carrier [write_wave ringing.dat {time v(lg) v(lr)} $time $gate $lr]
} -returnCodes error -match glob -result {*the tank did not start (0.01 V*}

# FIGURES

test deviation {deviation from 500.0 MHz in percent} -body {
    list [within [freq::deviation_pct 505e6] 1.0 1e-12] [within [freq::deviation_pct 491.25e6] -1.75 1e-12]
} -result {ok ok}

test code-middle {a code inside the bank passes} -body {
    freq::check_code {code 17 freq 500.1e6 calls 8 at_end 0 in_range 1}
} -result 17

test code-ends {a code at either end of the bank fails} -body {
    list [catch {freq::check_code {code 0 freq 498e6 calls 2 at_end 1 in_range 0}} low] $low \
        [catch {freq::check_code {code 63 freq 503e6 calls 2 at_end 1 in_range 0}} high] $high
} -match glob -result {1 {*code 0 is the bank's fastest end (498.0000 MHz*} 1 {*code 63 is the bank's slowest end (503.0000 MHz*}}

test figures-lines {figures in the row's units, the corner run counted} -body {
    freq::figures {code 17 freq 499.0e6 calls 8 at_end 0 ratio 0.98765} 502.5e6
} -result {{dev_pct = 0.5000} {trim_dev_pct = -0.2000} {trim_code = 17} {f_trim_mhz = 499.0000} {f_corner_mhz = 502.5000} {calls = 9} {carrier_ratio = 0.98765}}

# WHOLE BENCH

test bench-figures {a trim search and a corner run with a fake simulator} -body {
    lassign [run_bench ok] code output
    set result [figures $output]
    list $code [dict keys $result] [dict get $result trim_code] [dict get $result calls] \
        [within [dict get $result f_corner_mhz] [expr {1.004e-6 * 520e6 / sqrt(1 + 0.0047 * 17)}] 2e-5] \
        [within [dict get $result carrier_ratio] [expr {1 / 1.012}] 2e-5] \
        [file exists [file join $scratch run_ok .spiceinit]] [file exists [file join $scratch run_ok corner.sp]]
} -result {0 {dev_pct trim_dev_pct trim_code f_trim_mhz f_corner_mhz calls carrier_ratio} 17 13 ok ok 1 1}

# The search measures carriers only next to the code it ends on.
test bench-high-codes-dead {codes far above the trim that do not start leave the search alone} -body {
    lassign [run_bench highstop] code output
    set result [figures $output]
    list $code [dict get $result trim_code] [within [dict get $result trim_dev_pct] [expr {100 * (520.0 / sqrt(1 + 0.0047 * 17) / 500.0 - 1)}] 1e-3]
} -result {0 17 ok}

test bench-no-start {a trim code at which the tank does not start fails} -body {
    run_bench nostart
} -match glob -result {1 {*trim_17 (trim code 17) gave no frequency: the tank did not start*}}

test bench-error {a failed run exits non-zero} -body {
    run_bench error
} -match glob -result {1 {*ac_31 (trim code 31) failed: doAnalyses: TRAN:  Timestep too small*}}

test bench-silent {a run without a record exits non-zero} -body {
    run_bench silent
} -match glob -result {1 {*trim_16 (trim code 16) gave no frequency: wave::read: no file*}}

test bench-slow {a bank too slow for the target ends at code 0} -body {
    run_bench slow
} -match glob -result {1 {freq: trim code 0 is the bank's fastest end*}}

test bench-fast {a bank too fast for the target ends at code 63} -body {
    run_bench fast
} -match glob -result {1 {freq: trim code 63 is the bank's slowest end*}}

test bench-unset {outside signoff the bench stops} -body {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec [info nameofexecutable] $bench 2>@1} output]
    restore $saved
    list $code $output
} -match glob -result {1 {freq: SIGNOFF_DIR is not set*}}

finish
