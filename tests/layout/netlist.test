package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout netlist.tcl]

proc value {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return [netlist::number [lindex $line 3]]
        }
    }
    error "no $name"
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-19 ? "ok" : "$value, not $expected"}
}

# MIM PLATE OVERLAP

# One 12 um unit from LG to S: 144 um2 at 84.03 aF/um2 is 12.1 fF off the 13.4 fF
# that Magic gives, and 1.3 fF of edge fringe stays.
test mim-one-unit {the overlap under one unit is taken off its plate pair} -body {
    set lines [netlist::drop_mim_overlap {
        {X1 LG S sky130_fd_pr__cap_mim_m3_1 l=12 w=12}
        {C1 LG S 13.4f}
        {C2 LG VSS 2.5f}
    }]
    list [near [value $lines C1] 1.2997e-15] [near [value $lines C2] 2.5e-15]
} -result {ok ok}

test mim-reversed {a capacitor written with its nets the other way round is found} -body {
    set lines [netlist::drop_mim_overlap {
        {X1 LG S sky130_fd_pr__cap_mim_m3_1 l=12 w=12}
        {C1 S LG 0.0134p $ comment}
    }]
    list [near [value $lines C1] 1.2997e-15] [string match {*$ comment} [lindex $lines 1]]
} -result {ok 1}

test mim-sum {units on one pair add, and unequal units on two pairs stay apart} -body {
    set lines [netlist::drop_mim_overlap {
        {X1 LR XB0 sky130_fd_pr__cap_mim_m3_1 l=15.43 w=15.43}
        {X2 XA0 LG sky130_fd_pr__cap_mim_m3_1 l=6.27 w=6.27}
        {X3 LR XB0 sky130_fd_pr__cap_mim_m3_1 l=15.43 w=15.43}
        {C1 XB0 LR 45f}
        {C2 LG XA0 4f}
    }]
    list [near [value $lines C1] [expr {45e-15 - 2 * 15.43 * 15.43 * 84.03e-18}]] \
        [near [value $lines C2] [expr {4e-15 - 6.27 * 6.27 * 84.03e-18}]]
} -result {ok ok}

test mim-dummy {a dummy with both plates on one net needs no capacitor} -body {
    netlist::drop_mim_overlap {
        {X1 S S sky130_fd_pr__cap_mim_m3_1 l=12 w=12}
        {C1 S VSS 3f}
    }
} -result {{X1 S S sky130_fd_pr__cap_mim_m3_1 l=12 w=12} {C1 S VSS 3f}}

# FAULTS

test mim-short {a plate pair with less capacitance than its overlap fails} -body {
    netlist::drop_mim_overlap {
        {X1 LG S sky130_fd_pr__cap_mim_m3_1 l=12 w=12}
        {C1 LG S 6f}
    }
} -returnCodes error -match glob -result {*C1 between LG and S*less than*}

test mim-missing {a plate pair with no capacitor fails} -body {
    netlist::drop_mim_overlap {
        {X1 LG S sky130_fd_pr__cap_mim_m3_1 l=12 w=12}
        {C1 LG VSS 6f}
    }
} -returnCodes error -match glob -result {*no capacitance between the MIM plates LG S*}

test mim-no-size {a MIM without its width fails} -body {
    netlist::drop_mim_overlap {
        {X1 LG S sky130_fd_pr__cap_mim_m3_1 l=12}
        {C1 LG S 13.4f}
    }
} -returnCodes error -match glob -result {*no w or l*}

test mim-garbled {a garbled value fails} -body {
    netlist::drop_mim_overlap {
        {X1 LG S sky130_fd_pr__cap_mim_m3_1 l=12 w=1x2}
        {C1 LG S 13.4f}
    }
} -returnCodes error -match glob -result {*'1x2' is not a number*}

cleanupTests
