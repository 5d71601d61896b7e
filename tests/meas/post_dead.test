source [file join [file dirname [info script]] helpers.tcl]

# RECORD

# A dead tank: TIMEOUT rises at 1000.40 ns and READY never does, on a supply of
# 1.78 V, so timeout_ns = 980.25 and ready_ns is the run's 1.2 us less 20.15 ns.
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

# FIGURES

test post-dead-timeout {TIMEOUT at its edge, READY never, as the run's length} -body {
    set result [run_post post_dead.tcl [dead_record dead.dat $never $timeout]]
    list [dict keys $result] [within_abs [dict get $result ready_ns] 1179.85 0.01] \
        [within_abs [dict get $result timeout_ns] 980.25 0.01]
} -result {{ready_ns timeout_ns} ok ok}

test post-dead-ready {a READY from a stale hold node reads its own edge, and TIMEOUT never} -body {
    set result [run_post_in [fill_folder dead dead.dat [dead_record stale.dat {250.25e-9 0 250.55e-9 1.78} $never]] post_dead.tcl]
    list [within_abs [dict get $result ready_ns] 230.25 0.01] [within_abs [dict get $result timeout_ns] 1179.85 0.01]
} -result {ok ok}

test post-dead-before-release {a READY pulse while PD is still high does not count} -body {
    set result [run_post post_dead.tcl [dead_record pulse.dat {4.85e-9 0 5.15e-9 1.78 6.85e-9 1.78 7.15e-9 0} $timeout]]
    within_abs [dict get $result ready_ns] 1179.85 0.01
} -result ok

# FAULTS

test post-dead-no-input {no record and no SIGNOFF_DIR exits non-zero} -body {
    run_post_in "" post_dead.tcl
} -returnCodes error -match glob -result {*give the record or set SIGNOFF_DIR*}

test post-dead-missing {a missing record exits non-zero} -body {
    run_post post_dead.tcl [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no file*absent.dat*}

test post-dead-column {a record without v(xtb.timeout) exits non-zero} -body {
    run_post post_dead.tcl [write_wave nocolumn.dat {time v(xtb.ready) v(xtb.vdd) v(xtb.vss)} {0 1e-9} {0 0} {1.8 1.8} {0 0}]
} -returnCodes error -match glob -result {*no column v(xtb.timeout)*}

test post-dead-garbled {a short row exits non-zero} -body {
    run_post post_dead.tcl [write_case garbled.dat " [join $names {  }]\n 0 0 0 1.8 0\n 1e-9 0 0 1.8\n"]
} -returnCodes error -match glob -result {*line 3 has 4 fields, not 5*}

finish
