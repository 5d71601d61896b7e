# SETUP
drc off
undo disable
box 0 0 0 0
load cinola_bias

# RULES AND SIZES
set pitch(0.5) 1.4
set pitch(0.15) 1.1
set pitch(2) 2.9
set bus_space 0.4
# Supply and buffer tail buses carry several mA, so they are wide.
array set bus_width {VSS 3.0 IBUF 3.0 BD 2.0 BM 3.0 ITAIL 1.5}
set default_width 0.5
set ports {VDD VSS IREF EN ACODE0 ACODE1 ACODE2 ACODE3 ITAIL IBUF IBLEED IREP ITHR}
set columns [concat $ports {TD0 TDA0 TDA1 TDA2 TDA3 BD}]
set device [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set device guard 0
dict set device botc 0

proc um {value} {format %.3f [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# Kit via procedures paint the cut and both metals around the box.
proc via {kind x y {width 0} {height 0}} {
    set minimum [dict get {via1 0.26 via2 0.28 via3 0.32} $kind]
    set width [expr {max($width, $minimum) / 2.0}]
    set height [expr {max($height, $minimum) / 2.0}]
    box [um [expr {$x - $width}]]um [um [expr {$y - $height}]]um \
        [um [expr {$x + $width}]]um [um [expr {$y + $height}]]um
    sky130::${kind}_draw
}

# On a contact stripe the metal1 enclosure runs along the stripe, which keeps
# the two vias of one finger apart.
proc stripe_via {x y} {
    box [um [expr {$x - 0.13}]]um [um [expr {$y - 0.13}]]um [um [expr {$x + 0.13}]]um [um [expr {$y + 0.13}]]um
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

proc width_of {net} {
    global bus_width default_width
    if {[info exists bus_width($net)]} {return $bus_width($net)}
    return $default_width
}

# Stacks the buses of a channel upwards from y, which it advances.
proc channel {nets y_name} {
    upvar $y_name y
    global bus_space
    set tracks {}
    foreach net $nets {
        set width [width_of $net]
        dict set tracks $net [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + $bus_space}]
    }
    return $tracks
}

# FINGER LISTS
# A finger is {gate drain source w l}. A dummy has every terminal on VSS.
proc finger {leg} {
    switch -glob $leg {
        MD      {return {IREF IREF VSS 2 0.5}}
        MT0     {return {IREF TD0 VSS 2 0.5}}
        MTA*    {return [list IREF TDA[string index $leg end] VSS 2 0.5]}
        MB      {return {IREF BD VSS 2 0.5}}
        MRIREP  {return {IREF IREP VSS 2 2}}
        MRITHR  {return {IREF ITHR VSS 2 2}}
        MRIBLEED {return {IREF IBLEED VSS 2 2}}
        DUMMY   {return {VSS VSS VSS 2 0.5}}
    }
}

# Half of every mirror leg is interleaved evenly, then placed in point-symmetric
# pairs around the diode, which sits at the centre of the middle row. Spare slots
# are dummies.
set half {MT0 40 MTA0 3 MTA1 6 MTA2 12 MTA3 24 MB 190}
set total 0
foreach {leg count} $half {incr total $count; set placed($leg) 0}
set sequence {}
for {set k 1} {$k <= $total} {incr k} {
    set best ""
    foreach {leg count} $half {
        set lag [expr {$count * $k / double($total) - $placed($leg)}]
        if {$best eq "" || $lag > $best_lag} {set best $leg; set best_lag $lag}
    }
    incr placed($best)
    lappend sequence $best
}
set mirror_rows 5
set row_length 112
set slots [expr {$mirror_rows * $row_length}]
set centre [expr {$slots / 2}]
while {[llength $sequence] < $centre} {lappend sequence DUMMY}

set slot($centre) MD
for {set k 1} {$k <= $centre} {incr k} {
    set slot([expr {$centre - $k}]) [lindex $sequence [expr {$k - 1}]]
    set slot([expr {$centre + $k}]) [lindex $sequence [expr {$k - 1}]]
}
set slot([expr {$slots - 1}]) DUMMY

set rows {}
for {set row 0} {$row < $mirror_rows} {incr row} {
    set fingers [lrepeat 2 [finger DUMMY]]
    for {set s 0} {$s < $row_length} {incr s} {
        lappend fingers [finger $slot([expr {$row * $row_length + $s}])]
    }
    lappend rows [concat $fingers [lrepeat 2 [finger DUMMY]]]
}

# The detector's bleed, replica and threshold legs have a row of long fingers of
# their own, so that their ratios are set by finger count. The row is mirrored
# about its bleed finger, with replica and threshold alternating outwards.
set long_dummy {VSS VSS VSS 2 2}
set side {}
for {set k 0} {$k < 3} {incr k} {lappend side [finger MRIREP] [finger MRITHR]}
lappend rows [concat [lrepeat 2 $long_dummy] [lreverse $side] [list [finger MRIBLEED]] $side [lrepeat 2 $long_dummy]]

# Every leg has a stacked pair of enable switches, the upper one gated by EN.
set switch_dummy {VSS VSS VSS 5 0.15}
set fingers [lrepeat 2 $switch_dummy]
set legs {EN TM0 TD0 8 EN ITAIL TM0 8}
for {set bit 0} {$bit < 4} {incr bit} {
    set n [expr {1 << $bit}]
    lappend legs ACODE$bit TMA$bit TDA$bit $n EN ITAIL TMA$bit $n
}
lappend legs EN BM BD 36 EN IBUF BM 36
foreach {gate drain source count} $legs {
    set fingers [concat $fingers [lrepeat $count [list $gate $drain $source 5 0.15]]]
}
set rows [linsert $rows 0 [concat $fingers [lrepeat 2 $switch_dummy]]]

# ROWS
# Nets that leave a channel, and every port, rise on a metal4 column at the left edge.
# Each row has a channel of source and drain buses below a substrate tap,
# the fingers, and a channel of gate buses above. Every terminal drops to its
# bus on a metal2 stub.
set x 0.0
foreach net $columns {
    set width [expr {[info exists bus_width($net)] ? $bus_width($net) : 0.6}]
    set column($net) [expr {$x + $width / 2.0}]
    set column_width($net) $width
    set x [expr {$x + $width + 0.5}]
}
set x_start [expr {$x + 1.0}]
set buses {}
set y 0.0

# The generator's finger with botc 0: diffusion 0.29 um either side of the gate,
# contact stripes 0.23 um wide centred 0.145 um from it, poly 0.13 um below the
# diffusion and the gate contact 0.275 um above it.
foreach fingers $rows {
    set bottom_nets {}
    set top_nets {}
    set tallest 0
    foreach f $fingers {
        lassign $f gate drain source w l
        lappend bottom_nets $drain $source
        if {$gate ne "VSS"} {lappend top_nets $gate}
        set tallest [expr {max($tallest, $w)}]
    }
    set bottom [channel [lsort -unique $bottom_nets] y]

    # substrate tap under the row, fingers above it
    set y_tap [expr {$y + 0.3}]
    set y_diff [expr {$y_tap + 0.685}]
    set x $x_start
    set stubs {}
    foreach f $fingers {
        lassign $f gate drain source w l
        dict set device w $w
        dict set device l $l
        box [um $x]um [um [expr {$y_diff - 0.13}]]um [um $x]um [um [expr {$y_diff - 0.13}]]um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 M[incr devices] {*}$device
        set x_gate [expr {$x + $l / 2.0 + 0.29}]
        set offset [expr {$l / 2.0 + 0.145}]
        set y_pad [expr {$y_diff + $w + 0.275}]
        if {$gate eq "VSS"} {
            rect m1 [expr {$x_gate - $offset - 0.115}] $y_diff [expr {$x_gate + $offset + 0.115}] [expr {$y_pad + 0.115}]
            lappend stubs bottom VSS [expr {$x_gate + $offset}] [expr {$y_diff + 0.2}]
        } else {
            lappend stubs bottom $drain [expr {$x_gate - $offset}] [expr {$y_diff + 0.2}]
            lappend stubs bottom $source [expr {$x_gate + $offset}] [expr {$y_diff + 0.2}]
            lappend stubs top $gate $x_gate $y_pad
        }
        set x [expr {$x + $pitch($l)}]
    }
    set x_end [expr {$x - $pitch($l) + $l + 0.58}]
    set tap_box [list [expr {$x_start - 0.3}] [expr {$y_tap - 0.085}] [expr {$x_end + 0.3}] [expr {$y_tap + 0.085}]]
    box {*}[lmap v $tap_box {format %sum [um $v]}]
    sky130::subconn_draw
    sky130::mcon_draw

    set y [expr {$y_diff + $tallest + 0.44 + 0.8}]
    set top [channel [lsort -unique $top_nets] y]
    set y [expr {$y + 0.8}]

    # stubs to the buses
    foreach {side net x_stub y_stub} $stubs {
        set y_bus [dict get [set $side] $net]
        if {$side eq "top"} {via via1 $x_stub $y_stub} else {stripe_via $x_stub $y_stub}
        rect m2 [expr {$x_stub - 0.13}] [expr {min($y_stub, $y_bus)}] [expr {$x_stub + 0.13}] [expr {max($y_stub, $y_bus)}]
        via via2 $x_stub $y_bus
        if {$net eq "VSS"} {via via1 $x_stub $y_tap}
        dict lappend reach $side,$net,$y_bus $x_stub
    }
    foreach side {bottom top} {
        dict for {net y_bus} [set $side] {
            set xs [dict get $reach $side,$net,$y_bus]
            lappend buses $net $y_bus [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }
}
set y_top $y

# GATE CAPACITOR
# A 2 by 2 MIM array from the mirror's gate (IREF) to VSS above the rows. The kit's
# array joins each column of units only, so the top plates are tied by a bar above
# it and the bottom plates by a bar below it. Both nets drop on metal4 to straps
# that reach their columns above the column tops.
set gate_side 30.0
set y_iref_strap [expr {$y_top + 2.0}]
set y_vss_strap [expr {$y_top + 4.5}]
set x_cap [expr {$x_start + $gate_side + 3.665}]
set y_cap [expr {$y_top + 6.5 + 3.7 + $gate_side}]
box [um $x_cap]um [um $y_cap]um [um $x_cap]um [um $y_cap]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CG \
    {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $gate_side l $gate_side nx 2 ny 2]]
set low [expr {$y_cap - $gate_side - 2.2}]
set high [expr {$y_cap + $gate_side + 1.0}]
set top_columns [list [expr {$x_cap - $gate_side - 2.665}] [expr {$x_cap - 3.055}] \
    [expr {$x_cap + 0.395}] [expr {$x_cap + $gate_side + 0.005}]]
set strips [list [expr {$x_cap - 1.72}] [expr {$x_cap - 1.2}] \
    [expr {$x_cap + $gate_side + 1.34}] [expr {$x_cap + $gate_side + 1.86}]]
foreach {x1 x2} $top_columns {rect m4 $x1 $high $x2 [expr {$high + 1.5}]}
foreach {x1 x2} $strips {rect m4 $x1 $low $x2 [expr {$low - 1.5}]}
set x_right [expr {$x_cap + $gate_side + 3.36}]
rect m4 [lindex $top_columns 0] [expr {$high + 0.5}] [expr {$x_right + 1.0}] [expr {$high + 1.5}]
rect m4 [lindex $top_columns 0] [expr {$low - 0.5}] [lindex $strips end] [expr {$low - 1.5}]
rect m4 $x_right [expr {$high + 1.5}] [expr {$x_right + 1.0}] [expr {$y_iref_strap - 0.5}]
set x_vss_drop [expr {$x_cap - $gate_side / 2.0}]
rect m4 [expr {$x_vss_drop - 0.5}] [expr {$low - 1.0}] [expr {$x_vss_drop + 0.5}] [expr {$y_vss_strap - 0.5}]
rect m4 [expr {$column(IREF) - $column_width(IREF) / 2.0}] [expr {$y_iref_strap - 0.5}] \
    [expr {$x_right + 1.0}] [expr {$y_iref_strap + 0.5}]
rect m4 [expr {$column(VSS) - $column_width(VSS) / 2.0}] [expr {$y_vss_strap - 0.5}] \
    [expr {$x_vss_drop + 0.5}] [expr {$y_vss_strap + 0.5}]
lappend column_reach(IREF) $y_iref_strap
lappend column_reach(VSS) $y_vss_strap

# BUSES AND COLUMNS
foreach {net y_bus x_min x_max} $buses {
    set half_width [expr {[width_of $net] / 2.0}]
    if {[info exists column($net)]} {
        set x_min [expr {$column($net) - $column_width($net) / 2.0}]
        lappend column_reach($net) $y_bus
        via via3 $column($net) $y_bus [expr {$column_width($net) - 0.1}] [expr {2 * $half_width - 0.1}]
    }
    rect m3 [expr {$x_min - 0.2}] [expr {$y_bus - $half_width}] [expr {$x_max + 0.2}] [expr {$y_bus + $half_width}]
}
foreach net $columns {
    set half_width [expr {$column_width($net) / 2.0}]
    if {[info exists column_reach($net)]} {
        set y_low [expr {[tcl::mathfunc::min {*}$column_reach($net)] - 1.0}]
        set y_high [expr {[tcl::mathfunc::max {*}$column_reach($net)] + 1.0}]
    } else {
        set y_low 0
        set y_high $y_top
    }
    rect m4 [expr {$column($net) - $half_width}] $y_low [expr {$column($net) + $half_width}] $y_high
}

# PORTS
set index 0
foreach net $ports {
    set y_label [expr {[info exists column_reach($net)] ? [lindex $column_reach($net) 0] : $y_top / 2.0}]
    box [um [expr {$column($net) - 0.15}]]um [um [expr {$y_label - 0.15}]]um \
        [um [expr {$column($net) + 0.15}]]um [um [expr {$y_label + 0.15}]]um
    label $net c metal4
    port make [incr index]
}

select top cell
gds write cinola_bias
quit -noprompt
