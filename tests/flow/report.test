package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow-tests-[pid]]

# RUN FOLDERS

proc write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc timing_log {setup hold {antenna 0} {unrouted 0}} {
    return [join [list \
        "min_delay/hold group CLK" \
        "" \
        "flag_sync\$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)    0.56    0.71    0.15 (MET)" \
        "" \
        "worst slack max $setup" \
        "worst slack min $hold" \
        "\[INFO ANT-0002\] Found $antenna net violations." \
        "antenna nets $antenna" \
        "unrouted nets $unrouted" ""] \n]
}

proc route_log {args} {
    set text "\[INFO DRT-0195\] Start 0th optimization iteration.\n"
    foreach count $args {
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    return $text
}

# A run folder as the flow leaves it; an empty text leaves that file out.
proc run_folder {slow fast route} {
    file delete -force $::scratch
    file mkdir $::scratch
    foreach {name text} [list timing_slow.log $slow timing_fast.log $fast \
            orfs/logs/sky130hd/cinola_ctrl/base/5_2_route.log $route] {
        if {$text ne ""} {
            write_file [file join $::scratch $name] $text
        }
    }
    return $::scratch
}

proc figures {run} {
    exec tclsh [file join $::root flow ctrl_flow.tcl] -report $run
}

# FIGURES

test flow-known {a clean run gives its figures} -body {
    figures [run_folder [timing_log 2.978 0.628] [timing_log 3.526 0.151] [route_log 2 0]]
} -result "slack_slow_ns = 0.628\nslack_fast_ns = 0.151\nroute_violations = 0"

test flow-worst-hold {the smaller slack stands when hold is worse} -body {
    figures [run_folder [timing_log 4.0 0.25] [timing_log 1.5 0.5] [route_log 0]]
} -match glob -result "slack_slow_ns = 0.250\nslack_fast_ns = 0.500\n*"

test flow-worst-setup {the smaller slack stands when setup is worse} -body {
    figures [run_folder [timing_log 0.25 4.0] [timing_log 0.5 1.5] [route_log 0]]
} -match glob -result "slack_slow_ns = 0.250\nslack_fast_ns = 0.500\n*"

test flow-negative {a violated path gives a negative slack} -body {
    figures [run_folder [timing_log 3.0 -0.042] [timing_log -1.2 0.2] [route_log 0]]
} -match glob -result "slack_slow_ns = -0.042\nslack_fast_ns = -1.200\n*"

test flow-violations {routing, antenna and unrouted counts add up} -body {
    figures [run_folder [timing_log 3.0 0.6 1 2] [timing_log 3.0 0.2 1 2] [route_log 7 3]]
} -match glob -result "*\nroute_violations = 6"

# FAULTS

test flow-no-timing {a missing timing report exits non-zero} -body {
    figures [run_folder [timing_log 3.0 0.6] "" [route_log 0]]
} -returnCodes error -match glob -result {*no report*timing_fast.log*}

test flow-no-route {a missing router log exits non-zero} -body {
    figures [run_folder [timing_log 3.0 0.6] [timing_log 3.0 0.2] ""]
} -returnCodes error -match glob -result {*no report*5_2_route.log*}

test flow-no-hold {a timing report without its hold line exits non-zero} -body {
    figures [run_folder [timing_log 3.0 0.6] "worst slack max 3.0\nantenna nets 0\nunrouted nets 0\n" [route_log 0]]
} -returnCodes error -match glob -result {*has 0 lines 'worst slack min', not one*}

test flow-garbled-slack {a slack that is no number exits non-zero} -body {
    figures [run_folder [timing_log INF 0.6] [timing_log 3.0 0.2] [route_log 0]]
} -returnCodes error -match glob -result {*cannot read 'worst slack max INF'*}

test flow-twice {a slack reported twice exits non-zero} -body {
    figures [run_folder [timing_log 3.0 0.6][timing_log 3.0 0.1] [timing_log 3.0 0.2] [route_log 0]]
} -returnCodes error -match glob -result {*has 2 lines 'worst slack max', not one*}

test flow-no-count {a router log without a count exits non-zero} -body {
    figures [run_folder [timing_log 3.0 0.6] [timing_log 3.0 0.2] "\[INFO DRT-0195\] Start 0th optimization iteration.\n"]
} -returnCodes error -match glob -result {*gives no count of routing violations*}

test flow-usage {an unknown argument exits non-zero} -body {
    exec tclsh [file join $root flow ctrl_flow.tcl] -route
} -returnCodes error -match glob -result {*usage*}

file delete -force $scratch
cleanupTests
