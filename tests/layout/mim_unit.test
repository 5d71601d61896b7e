package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout netlist.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-unit-[pid]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# ONE UNIT THROUGH THE MERGE
# One 12 um cap_mim_m3_1 drawn by the kit's generator, extracted and merged as
# the drawn blocks are.
proc build_unit {} {
    global scratch magicrc root
    file delete -force $scratch
    foreach folder {layout cells merged} {
        file mkdir [file join $scratch $folder]
    }
    set channel [open [file join $scratch layout draw.tcl] w]
    puts $channel {
        drc off
        crashbackups stop
        load mimunit
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CU {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 12 l 12}]
        gds write mimunit
        quit -noprompt
    }
    close $channel
    exec sh -c "cd [file join $scratch layout] && magic -dnull -noconsole -rcfile $magicrc draw.tcl < /dev/null > draw.log 2>&1"
    set channel [open [file join $scratch cells mimunit.spice] w]
    puts $channel ".subckt mimunit TOP BOTTOM\n.ends"
    close $channel
    exec sh -c "cd [file join $scratch merged] && CELL=mimunit magic -dnull -noconsole -rcfile $magicrc [file join $root layout merge.tcl] < /dev/null > merge.log 2>&1"
}

proc plate_capacitance {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set plates {}
    foreach line $lines {
        if {[regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> top bottom]} {
            set plates [lsort [list $top $bottom]]
        }
    }
    if {$plates eq ""} {
        error "no MIM in $file"
    }
    set total 0.0
    foreach line $lines {
        if {[regexp {^C\S+ (\S+) (\S+) (\S+)} $line -> a b value] && [lsort [list $a $b]] eq $plates} {
            set total [expr {$total + [netlist::number $value]}]
        }
    }
    return $total
}

test mim-unit-merged {the merged unit keeps only the edge fringe between its plates} -body {
    build_unit
    set magic [plate_capacitance [file join $scratch merged mimunit.magic.spice]]
    set merged [plate_capacitance [file join $scratch merged mimunit.spice]]
    set removed [expr {$magic - $merged}]
    list [expr {abs($removed - 144 * 84.03e-18) < 0.01e-15}] [expr {$merged >= 0 && $merged < 0.15 * $magic}] \
        [format %.1f [expr {$magic * 1e15}]]
} -result {1 1 13.4}

file delete -force $scratch
cleanupTests
