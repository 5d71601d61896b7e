# SETUP
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
namespace import netlist::number
set cell $env(CELL)
crashbackups stop
drc off

# The cell is flattened first: extracted through its subcells, a deep n-well
# block hands its substrate parasitics to the isolated p-well's net.
gds read ../layout/$cell.gds
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat

# EXTRACT
extract do local
extract no resistance
extract all

# NETLIST
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $cell.magic.spice

# MERGE
# Fingers with the same gate, bulk, length, finger width and pair of diffusion
# nets become one device of the summed width with nf fingers, so the model bins
# on the finger width and mismatch sees the whole area. Magic gives a shared
# diffusion's area to one finger of the pair, so the areas and perimeters are
# summed net by net.
set file [open $cell.magic.spice]
set lines {}
foreach line [split [read $file] \n] {
    if {[string index $line 0] eq "+"} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $file

proc add {name net value} {
    upvar $name sums
    if {[dict exists $sums $net]} {
        set value [expr {[dict get $sums $net] + $value}]
    }
    dict set sums $net $value
}

# MIM PLATES
set lines [netlist::drop_mim_overlap $lines]

set groups [dict create]
set order {}
set kept {}
foreach line $lines {
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$} $line -> drain gate source bulk model rest]} {
        lappend kept $line
        continue
    }
    set values [dict create]
    foreach pair $rest {
        lassign [split $pair =] name value
        dict set values [string tolower $name] [number $value]
    }
    foreach name {ad pd as ps w l} {
        if {![dict exists $values $name]} {
            error "merge: no $name in '$line'"
        }
    }
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk $ends [dict get $values l] [dict get $values w]]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create count 0 area {} perimeter {}]
    }
    dict with groups $key {
        incr count
        add area $drain [dict get $values ad]
        add area $source [dict get $values as]
        add perimeter $drain [dict get $values pd]
        add perimeter $source [dict get $values ps]
    }
}

# ports in the schematic's order
set file [open ../cells/$cell.spice]
set schematic [read $file]
close $file
if {![regexp -line "^\\.subckt $cell (.*)$" $schematic -> ports]} {
    error "merge: no subcircuit $cell in build/cells/$cell.spice"
}

# A merged device whose four nets are all named in the schematic takes the
# schematic's instance name, so benches can probe it as on the schematic.
set names [dict create]
set schematic_lines {}
foreach line [split $schematic \n] {
    if {[string index $line 0] eq "+"} {
        lset schematic_lines end "[lindex $schematic_lines end] [string range $line 1 end]"
    } else {
        lappend schematic_lines $line
    }
}
foreach line $schematic_lines {
    if {[regexp -nocase {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) } $line -> name drain gate source bulk model]} {
        set key [list [string tolower $model] [string toupper $gate] [string toupper $bulk] [lsort [string toupper [list $drain $source]]]]
        dict lappend names $key $name
    }
}
# A name is given once; a device drawn in two groups keeps it on the first only.
set used {}
proc device_name {model gate bulk ends default} {
    set key [list [string tolower $model] [string toupper $gate] [string toupper $bulk] [lsort [string toupper $ends]]]
    if {[dict exists $::names $key] && [llength [dict get $::names $key]] == 1} {
        set name [lindex [dict get $::names $key] 0]
        if {$name ni $::used} {
            lappend ::used $name
            return $name
        }
    }
    return $default
}

set file [open $cell.spice w]
set index 0
foreach line $kept {
    if {[regexp {^\.subckt } $line]} {
        puts $file ".subckt $cell $ports"
        foreach key $order {
            lassign $key model gate bulk ends length width
            lassign $ends drain source
            set group [dict get $groups $key]
            set count [dict get $group count]
            set area [dict get $group area]
            set perimeter [dict get $group perimeter]
            if {$drain eq $source} {
                set ad [expr {[dict get $area $drain] / 2.0}]
                set as $ad
                set pd [expr {[dict get $perimeter $drain] / 2.0}]
                set ps $pd
            } else {
                set ad [dict get $area $drain]
                set as [dict get $area $source]
                set pd [dict get $perimeter $drain]
                set ps [dict get $perimeter $source]
            }
            set name [device_name $model $gate $bulk $ends XF[incr index]]
            puts $file [format "%s %s %s %s %s %s ad=%g pd=%g as=%g ps=%g w=%g l=%s nf=%d" \
                $name $drain $gate $source $bulk $model $ad $pd $as $ps \
                [expr {$width * $count}] $length $count]
        }
        continue
    }
    if {[regexp {^\.ends} $line]} {
        puts $file ".ends $cell"
        continue
    }
    puts $file $line
}
close $file
quit -noprompt
