set root [file normalize [file join [file dirname [info script]] ..]]
set stage [file join orfs logs sky130hd cinola_ctrl base]
set results [file join orfs results sky130hd cinola_ctrl base]
set number {-?[0-9]+(\.[0-9]+)?}

# REPORTS
proc report_text {file} {
    if {![file exists $file]} {
        error "no report $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc report_value {file label pattern} {
    set found [regexp -all -inline -line "^$label (\\S+)\$" [report_text $file]]
    if {[llength $found] != 2} {
        error "$file has [expr {[llength $found] / 2}] lines '$label', not one"
    }
    set value [lindex $found 1]
    if {![regexp "^$pattern\$" $value]} {
        error "$file: cannot read '$label $value'"
    }
    return $value
}

proc corner_slack {file} {
    set setup [report_value $file "worst slack max" $::number]
    set hold [report_value $file "worst slack min" $::number]
    return [format %.3f [expr {min($setup, $hold)}]]
}

# The router prints a count after every pass, and the last one stands. The
# antenna and connection checks do not depend on the corner.
proc route_violations {run} {
    set file [file join $run $::stage 5_2_route.log]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} [report_text $file]]
    if {![llength $counts]} {
        error "$file gives no count of routing violations"
    }
    set timing [file join $run timing_slow.log]
    set antenna [report_value $timing "antenna nets" {[0-9]+}]
    set unrouted [report_value $timing "unrouted nets" {[0-9]+}]
    return [expr {[lindex $counts end] + $antenna + $unrouted}]
}

# FLOW
proc run_flow {run} {
    global env root
    set work [file join $run orfs]
    file mkdir $work
    cd $work
    set make [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow ctrl_config.mk] WORK_HOME=$work NUM_CORES=1]

    set log [file join $run flow.log]
    if {[catch {exec {*}$make [file join $run $::stage 6_report.log] >& $log}]} {
        set tail [lrange [split [string trim [report_text $log]] \n] end-19 end]
        error "the flow failed, see $log\n[join $tail \n]"
    }

    set settings {}
    foreach line [split [exec {*}$make -s print-SDC_FILE print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1] \n] {
        if {[regexp {^(\w+): (.+)$} $line -> name value]} {
            dict set settings $name $value
        }
    }

    set env(CTRL_RESULTS) [file join $run $::results]
    set env(CTRL_SDC) [dict get $settings SDC_FILE]
    foreach corner {slow fast} {
        set env(CTRL_LIB) [dict get $settings [string toupper $corner]_LIB_FILES]
        set log [file join $run timing_$corner.log]
        if {[catch {exec openroad -threads 1 -no_splash -exit [file join $root flow ctrl_timing.tcl] >& $log}]} {
            error "timing at the $corner corner failed, see $log"
        }
    }
}

# FIGURES
if {[llength $argv] == 2 && [lindex $argv 0] eq "-report"} {
    set run [file normalize [lindex $argv 1]]
} elseif {![llength $argv]} {
    set run [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
    set run [file normalize $run]
} else {
    puts stderr "usage: ctrl_flow.tcl \[-report RUN\]"
    exit 2
}

if {[catch {
    if {![llength $argv]} {
        run_flow $run
    }
    set figures [list \
        slack_slow_ns [corner_slack [file join $run timing_slow.log]] \
        slack_fast_ns [corner_slack [file join $run timing_fast.log]] \
        route_violations [route_violations $run]]
} message]} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

foreach {name value} $figures {
    puts "$name = $value"
}
