package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set bench [file join $root benches logic.tcl]
source $bench

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic-tests-[pid]]
file mkdir $scratch

set bench_log "case wake_lowest: pass, READY at CLKG edge 17, 325.0 ns
case dead_tank: FAIL, TIMEOUT at CLKG edge 50, 985.0 ns
SUMMARY cases 12 failures 1
cinola_ctrl_tb.sv:461: \$finish called at 12229895 (1ps)
"

# FAKE TOOLS

# Stand-ins for iverilog and vvp on PATH. LOGIC_FAKE picks the outcome:
# ok (every build passes but HIGH_SAMPLES 7, with two failures and one
# unknown bit), compile (iverilog stops), crash (vvp exits non-zero) or
# silent (vvp prints no summary).
set fake [file join $scratch bin]
file mkdir $fake

proc write_tool {name script} {
    set body [file join $::scratch $name.tcl]
    set channel [open $body w]
    puts $channel $script
    close $channel
    set tool [file join $::fake $name]
    set channel [open $tool w]
    puts $channel "#!/bin/sh\nexec [info nameofexecutable] $body \"\$@\""
    close $channel
    file attributes $tool -permissions 0755
}

write_tool iverilog {
    if {$env(LOGIC_FAKE) eq "compile"} {
        puts "cinola_ctrl.sv:12: syntax error"
        exit 1
    }
    set image [lindex $argv [expr {[lsearch -exact $argv -o] + 1}]]
    set build [lindex [split [lindex $argv [expr {[lsearch -exact $argv -P] + 1}]] =] 1]
    set top [lindex $argv [expr {[lsearch -exact $argv -s] + 1}]]
    set channel [open $image w]
    puts $channel "$top $build"
    close $channel
}

write_tool vvp {
    set channel [open [lindex $argv end] r]
    lassign [read $channel] top build
    close $channel
    switch -- $env(LOGIC_FAKE) {
        crash {
            puts "Segmentation fault"
            exit 139
        }
        silent {
            exit 0
        }
    }
    set count [expr {$build == 7 ? ($top eq "cinola_ctrl_tb" ? 2 : 1) : 0}]
    if {$top eq "cinola_ctrl_tb"} {
        puts "SUMMARY cases 12 failures $count"
    } else {
        puts "SUMMARY checks 30 unknown $count"
    }
}

# Runs the whole bench with PATH set to path and returns its exit status
# and output. Only the names set here are put back.
proc run_bench {mode path} {
    set saved [array get ::env]
    set ::env(PATH) $path
    set ::env(LOGIC_FAKE) $mode
    set ::env(SIGNOFF_DIR) [file join $::scratch run_$mode]
    set code [catch {exec [info nameofexecutable] $::bench 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    foreach name {PATH LOGIC_FAKE SIGNOFF_DIR} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return [list $code $output]
}

# SUMMARY

test summary-bench {the bench's summary gives its failures} -body {
    logic::summary $bench_log bench
} -result 1

test summary-reset {the reset test's summary gives its unknown bits} -body {
    logic::summary "unknown mid-sequence, at PD: EN CMPEN READY TIMEOUT CLKG = 00x00\nSUMMARY checks 30 unknown 1\n" reset
} -result 1

test summary-missing {a log without a summary fails} -body {
    logic::summary "case wake_lowest: pass\nbench stopped after 4000 cycles in case dead_tank\n" bench
} -returnCodes error -result {logic: 0 summary lines in the bench log, expected one}

test summary-garbled {a summary that does not match fails} -body {
    logic::summary "SUMMARY cases 12 failures x\n" bench
} -returnCodes error -result {logic: garbled summary in the bench log: SUMMARY cases 12 failures x}

test summary-kind {the reset test's summary does not stand for the bench's} -body {
    logic::summary "SUMMARY checks 30 unknown 0\n" bench
} -returnCodes error -match glob -result {logic: garbled summary*}

test summary-twice {two summaries fail} -body {
    logic::summary "SUMMARY cases 12 failures 0\nSUMMARY cases 12 failures 3\n" bench
} -returnCodes error -result {logic: 2 summary lines in the bench log, expected one}

test summary-empty {a run that checked nothing fails} -body {
    logic::summary "SUMMARY cases 0 failures 0\n" bench
} -returnCodes error -match glob -result {*summary of 0 checks*}

# WORST COUNT

test worst-orders {the worst count is picked in either order} -body {
    list [logic::worst {0 3 1}] [logic::worst {1 3 0}] [logic::worst {3 0}] [logic::worst {0 3}]
} -result {3 3 3 3}

test worst-empty {no counts fail} -body {
    logic::worst {}
} -returnCodes error -result {logic: no counts to take the worst of}

test worst-word {a count that is not a whole number fails} -body {
    logic::worst {0 x}
} -returnCodes error -result {logic: count x is not a whole number}

test figures-lines {two figures, each the worst build} -body {
    logic::figures {0 2 0} {1 0 0}
} -result {{failures = 2} {reset_unknown = 1}}

# WHOLE BENCH

test bench-figures {five builds, the worst printed} -body {
    run_bench ok $fake
} -result {0 {failures = 2
reset_unknown = 1}}

test bench-no-tool {a missing simulator exits non-zero} -body {
    run_bench ok [file join $scratch empty]
} -result {1 {logic: iverilog is not on PATH}}

test bench-compile {a compile error exits non-zero} -body {
    run_bench compile $fake
} -match glob -result {1 {logic: cinola_ctrl_tb_4 did not compile: cinola_ctrl.sv:12: syntax error*}}

test bench-crash {a simulator that stops exits non-zero} -body {
    run_bench crash $fake
} -match glob -result {1 {logic: cinola_ctrl_tb_4 stopped: *}}

test bench-silent {a run without a summary exits non-zero} -body {
    run_bench silent $fake
} -result {1 {logic: 0 summary lines in the bench log, expected one (HIGH_SAMPLES 4)}}

file delete -force $scratch
cleanupTests
