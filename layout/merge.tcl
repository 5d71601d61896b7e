# SETUP
set cell $env(CELL)
crashbackups stop
drc off

gds read ../layout/$cell.gds
load $cell
select top cell
expand

# EXTRACT
extract do local
extract no resistance
extract all

# NETLIST
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $cell.magic.spice

# Magic writes equal parallel fingers as M copies, which ngspice gives one
# mismatch draw and whose junction areas, already the node's share, it would
# multiply again. Write one device of the summed width with nf fingers
# instead, so the model still bins on the finger width.
set file [open $cell.magic.spice]
set lines [split [read $file] \n]
close $file
set file [open $cell.spice w]
foreach line $lines {
    if {[regexp {^(X.* w=)([0-9.]+)( .*) M=([0-9]+)$} $line -> head width tail copies]} {
        set line "$head[expr {$width * $copies}]$tail nf=$copies"
    }
    puts $file $line
}
close $file
quit -noprompt
