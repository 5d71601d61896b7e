source [file join [file dirname [info script]] helpers.tcl]

# RECORDS

# A dead tank: TIMEOUT rises at 1000.40 ns and READY never does, on a supply of
# 1.78 V, so timeout_ns = 980.25 and ready_ns is the run's 1.2 us less 20.15 ns.
# The other records place TIMEOUT 10 ns earlier and READY at 250.40 or
# 230.40 ns, as from stale levels that arm the count.
set time [grid 0 1.2e-6]
set names {time v(xtb.ready) v(xtb.timeout) v(xtb.vdd) v(xtb.vss)}

proc dead_record {name ready timeout} {
    set columns [list $::time]
    foreach shape [list $ready $timeout] {
        lappend columns [lmap t $::time {pwl $t $shape}]
    }
    lappend columns [lrepeat [llength $::time] 1.79] [lrepeat [llength $::time] 0.01]
    write_wave $name $::names {*}$columns
}

set never {0 0 1e-6 0}
set timeout {1000.25e-9 0 1000.55e-9 1.78}
set timeout_early {990.25e-9 0 990.55e-9 1.78}
set ready_late {250.25e-9 0 250.55e-9 1.78}
set ready_early {230.25e-9 0 230.55e-9 1.78}

set dead [dead_record dead.dat $never $timeout]
set dead_early [dead_record early.dat $never $timeout_early]
set stale_late [dead_record late.dat $ready_late $never]
set stale_early [dead_record stale.dat $ready_early $never]

# FIGURES

test post-dead-timeout {TIMEOUT at its edge, READY never, as the run's length} -body {
    set result [run_post post_dead.tcl $dead]
    list [dict keys $result] [within_abs [dict get $result ready_ns] 1179.85 0.01] \
        [within_abs [dict get $result timeout_ns] 980.25 0.01]
} -result {{ready_ns timeout_ns} ok ok}

test post-dead-ready {a READY from a stale hold node reads its own edge, and TIMEOUT never} -body {
    set result [run_post_in [fill_folder dead dead_1.dat $stale_late] post_dead.tcl]
    list [within_abs [dict get $result ready_ns] 230.25 0.01] [within_abs [dict get $result timeout_ns] 1179.85 0.01]
} -result {ok ok}

test post-dead-before-release {a READY pulse while PD is still high does not count} -body {
    set result [run_post post_dead.tcl [dead_record pulse.dat {4.85e-9 0 5.15e-9 1.78 6.85e-9 1.78 7.15e-9 0} $timeout]]
    within_abs [dict get $result ready_ns] 1179.85 0.01
} -result ok

# WORST OVER LEVELS

test post-dead-ready-first {the earlier READY is taken, whichever record comes first} -body {
    lmap order [list [list $stale_early $stale_late] [list $stale_late $stale_early]] {
        within_abs [dict get [run_post post_dead.tcl {*}$order] ready_ns] 210.25 0.01
    }
} -result {ok ok}

test post-dead-timeout-last {the later TIMEOUT is taken, whichever record comes first} -body {
    lmap order [list [list $dead $dead_early] [list $dead_early $dead]] {
        within_abs [dict get [run_post post_dead.tcl {*}$order] timeout_ns] 980.25 0.01
    }
} -result {ok ok}

test post-dead-folder {in the run folder a stale READY in either record fails the pair} -body {
    lmap pair [list [list $dead $stale_early] [list $stale_early $dead]] {
        set folder [fill_folder dead dead_1.dat [lindex $pair 0] dead_2.dat [lindex $pair 1]]
        set result [run_post_in $folder post_dead.tcl]
        list [within_abs [dict get $result ready_ns] 210.25 0.01] [within_abs [dict get $result timeout_ns] 1179.85 0.01]
    }
} -result {{ok ok} {ok ok}}

test post-dead-folder-order {records past dead_9.dat are read by number, and every one counts} -body {
    set records {}
    for {set index 1} {$index <= 11} {incr index} {
        lappend records dead_$index.dat [expr {$index == 10 ? $stale_early : $dead_early}]
    }
    set result [run_post_in [fill_folder dead {*}$records] post_dead.tcl]
    list [within_abs [dict get $result ready_ns] 210.25 0.01] [within_abs [dict get $result timeout_ns] 1179.85 0.01]
} -result {ok ok}

# FAULTS

test post-dead-no-input {no record and no SIGNOFF_DIR exits non-zero} -body {
    run_post_in "" post_dead.tcl
} -returnCodes error -match glob -result {*give the records or set SIGNOFF_DIR*}

test post-dead-empty-folder {a run folder without records exits non-zero} -body {
    run_post_in [fill_folder dead dead.dat $dead] post_dead.tcl
} -returnCodes error -match glob -result {*no records dead_N.dat in*}

test post-dead-gap {a run folder with a record missing exits non-zero} -body {
    run_post_in [fill_folder dead dead_1.dat $dead dead_3.dat $dead] post_dead.tcl
} -returnCodes error -match glob -result {*records run to dead_3.dat but dead_2.dat is missing*}

test post-dead-missing {a missing record exits non-zero} -body {
    run_post post_dead.tcl $dead [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no file*absent.dat*}

test post-dead-column {a record without v(xtb.timeout) exits non-zero} -body {
    run_post post_dead.tcl [write_wave nocolumn.dat {time v(xtb.ready) v(xtb.vdd) v(xtb.vss)} {0 1e-9} {0 0} {1.8 1.8} {0 0}]
} -returnCodes error -match glob -result {*no column v(xtb.timeout)*}

test post-dead-garbled {a short row in the second record exits non-zero} -body {
    run_post post_dead.tcl $dead [write_case garbled.dat " [join $names {  }]\n 0 0 0 1.8 0\n 1e-9 0 0 1.8\n"]
} -returnCodes error -match glob -result {*line 3 has 4 fields, not 5*}

finish
