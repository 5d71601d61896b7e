package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root doc tables datasheet.tcl]

set header row,where,value,unit,netlist

test summary-known {least, tt and greatest over the corners} -body {
    summarise [list $header amp,tt,427.25,mV,schematic amp,ss_cold,437.2,mV,schematic amp,ff_hot,378.3,mV,schematic]
} -result {{amp mV 378.3 427.25 437.2}}

test summary-either-order {the same figures in the other order} -body {
    summarise [list $header amp,ff_hot,378.3,mV,schematic amp,ss_cold,437.2,mV,schematic amp,tt,427.25,mV,schematic]
} -result {{amp mV 378.3 427.25 437.2}}

test summary-samples {tt samples give their mean as typical} -body {
    summarise [list $header {err,tt sample 1,2.0,%,schematic} {err,tt sample 2,6.0,%,schematic}]
} -result {{err % 2.0 4.0 6.0}}

test summary-statistic {a quoted place with a comma, its two ends averaged as typical} -body {
    summarise [list $header {set,"tt, 3sigma of 16 samples",-3.5,%,schematic} {set,"tt, 3sigma of 16 samples",4.5,%,schematic}]
} -result {{set % -3.5 0.5 4.5}}

test summary-open-quote {a place whose quote is not closed fails} -body {
    summarise [list $header {set,"tt, 3sigma of 16 samples,-3.5,%,schematic}]
} -returnCodes error -match glob -result {line 2 is not*}

test summary-no-tt {a row judged at one other corner has no typical} -body {
    summarise [list $header {range,ff_hot iref=15u,80.2,mV,schematic}]
} -result {{range mV 80.2 {} 80.2}}

test summary-garbled {a value that is not a number fails} -body {
    summarise [list $header amp,tt,lots,mV,schematic]
} -returnCodes error -match glob -result {line 2 is not*}

test summary-header {a missing header fails} -body {
    summarise [list amp,tt,1,mV,schematic]
} -returnCodes error -match glob -result {*do not start with the header*}

test summary-empty {no values fail} -body {
    summarise [list $header]
} -returnCodes error -result {no values}

test label-kinds {model, RTL, routed and extracted rows} -body {
    list [netlist_label model_spin schematic] [netlist_label logic_bench configured] \
        [netlist_label flow_slack_slow configured] [netlist_label wake_time schematic]
} -result {model RTL routed extracted}

test label-unknown {an unknown netlist fails} -body {
    netlist_label wake_time layout
} -returnCodes error -match glob -result {*unknown netlist 'layout'*}

test sources-mixed {a row from two kinds of run fails} -body {
    sources [list $header amp,tt,1,mV,schematic amp,ss_cold,1,mV,configured]
} -returnCodes error -match glob -result {*comes from both extracted and RTL*}

test sources-quoted {a quoted place keeps the netlist in its own column} -body {
    sources [list $header {set,"tt, 3sigma of 16 samples",1,%,schematic}]
} -result {set extracted}

test sources-known {each row gets its label} -body {
    sources [list $header amp,tt,1,mV,schematic logic_bench,tt,0,,configured]
} -result {amp extracted logic_bench RTL}

cleanupTests
