# SETUP
drc off
undo disable
box 0 0 0 0
load cinola_det

# RULES AND SIZES
set bus_space 0.4
array set bus_width {VDD 1.0 VSS 1.0}
set default_width 0.5
set ports {VDD VSS VTHN VTHP IBLEED IREP ITHR DETP DETN DETT EN}
set columns [concat GATE $ports {DRAIN ENB}]
set unit_side 12
set unit_gap 3.0

proc um {value} {format %.3f [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

# Kit via procedures paint the cut and both metals around the box.
proc via {kind x y {width 0} {height 0}} {
    set minimum [dict get {via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    set width [expr {max($width, $minimum) / 2.0}]
    set height [expr {max($height, $minimum) / 2.0}]
    box [um [expr {$x - $width}]]um [um [expr {$y - $height}]]um \
        [um [expr {$x + $width}]]um [um [expr {$y + $height}]]um
    sky130::${kind}_draw
}

proc stripe_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Contacts on a vertical piece of a generator's li guard ring or terminal.
proc li_contact {x y1 y2} {
    box [um [expr {$x - 0.085}]]um [um $y1]um [um [expr {$x + 0.085}]]um [um $y2]um
    sky130::mcon_draw
}

proc gencell_at {kind name params x y} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    magic::gencell sky130::sky130_fd_pr__$kind $name \
        {*}[dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
}

proc width_of {net} {
    global bus_width default_width
    if {[info exists bus_width($net)]} {return $bus_width($net)}
    return $default_width
}

# Stacks the buses of a channel upwards from y, which it advances.
# GATE keeps wider spaces to its neighbours, which load the divider.
proc channel {nets y_name} {
    upvar $y_name y
    global bus_space
    set tracks {}
    foreach net $nets {
        set width [width_of $net]
        if {$net eq "GATE"} {set y [expr {$y + 1.2}]}
        dict set tracks $net [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + $bus_space}]
        if {$net eq "GATE"} {set y [expr {$y + 1.2}]}
    }
    return $tracks
}

# DEVICE GEOMETRY
# Offsets of the kit's FET with its guard ring, from the placement point at
# the centre of the ring's lower left corner. At L = 0.15 the generator
# contacts alternate fingers at the bottom and top; every finger has both
# contacts at nf = 1 and at L = 0.35.
proc fet_shape {kind w l nf} {
    set pitch [expr {$l < 0.2 ? $l + 0.33 : $l + 0.29}]
    set p_type [string match pfet* $kind]
    set bottom [expr {$p_type ? 0.83 : 0.785}]
    set right [expr {0.715 + $nf * $pitch}]
    return [dict create pitch $pitch bottom $bottom top [expr {$bottom + $w}] \
        right $right ring_x [expr {$right + 0.425}] ring_y [expr {2 * $bottom + $w}] \
        gate_gap [expr {$p_type ? 0.205 : 0.16}] p_type $p_type]
}

proc device_width {device} {
    lassign $device name kind w l nf
    if {$kind eq "res"} {return 4.14}
    return [expr {[dict get [fet_shape $kind $w $l $nf] ring_x] + 0.085}]
}

proc device_height {device} {
    lassign $device name kind w l nf
    if {$kind eq "res"} {return 28.8}
    return [expr {[dict get [fet_shape $kind $w $l $nf] ring_y] + 0.085}]
}

# Draws one FET at x y with its gate straps and returns its terminals as
# {side net x y}; bottom terminals drop to the channel below, top ones rise.
proc fet {device x y} {
    lassign $device name kind w l nf gate drain source body
    gencell_at $kind $name [list w $w l $l nf $nf guard 1] $x $y
    set s [fet_shape $kind $w $l $nf]
    dict with s {}
    set y0 [expr {$y + $bottom}]
    set y1 [expr {$y + $top}]
    set terminals {}

    # source and drain stripes
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + 0.57 + $k * $pitch}]
        if {$k % 2 == 0} {
            stripe_via $xs [expr {$y0 + 0.25}]
            lappend terminals bottom $source $xs [expr {$y0 + 0.25}]
        } else {
            stripe_via $xs [expr {$y1 - 0.25}]
            lappend terminals top $drain $xs [expr {$y1 - 0.25}]
        }
    }

    # gate straps joined past the last stripe
    set x_first [expr {$x + 0.57 + $pitch / 2.0 - 0.16}]
    set x_gate [expr {$x + $right + 0.3}]
    set y_top_strap [expr {$y1 + $gate_gap}]
    rect m1 $x_first [expr {$y + 0.395}] [expr {$x_gate + 0.16}] [expr {$y + 0.625}]
    rect m1 $x_first $y_top_strap [expr {$x_gate + 0.16}] [expr {$y_top_strap + 0.23}]
    stripe_via $x_gate [expr {$y + 0.44}]
    stripe_via $x_gate [expr {$y_top_strap + 0.17}]
    rect m2 [expr {$x_gate - 0.13}] [expr {$y + 0.44}] [expr {$x_gate + 0.13}] [expr {$y_top_strap + 0.17}]
    lappend terminals bottom $gate $x_gate [expr {$y + 0.44}]

    # guard ring to the body net
    li_contact $x $y0 $y1
    stripe_via $x [expr {$y0 + 0.25}]
    lappend terminals bottom $body $x [expr {$y0 + 0.25}]
    return $terminals
}

# R1 is four legs of the kit's serpentine, both ends at the bottom. Magic
# extracts about 3.8 um less than the legs' sum, and some leg lengths extract
# shorter still; legs of 28.45 um extract as 110.03 um.
proc resistor {device x y} {
    lassign $device name kind length legs end_a end_b body
    gencell_at res_high_po_0p35 $name [list l [expr {($length + 3.8) / $legs}] nx $legs snake 1] $x $y
    set terminals {}
    foreach {offset net} [list 0.74 $end_a 3.23 $end_b 0 $body] {
        set xs [expr {$x + $offset}]
        li_contact $xs [expr {$y + 0.7}] [expr {$y + 2.6}]
        stripe_via $xs [expr {$y + 1.0}]
        lappend terminals bottom $net $xs [expr {$y + 1.0}]
    }
    return $terminals
}

# DEVICES
# A device is {name kind w l nf gate drain source body}, a resistor
# {name res length legs end end body}. The followers M1, M5 and M7 are each
# split in two and placed crosswise in two rows, so the three share one
# centroid; each half sits in a p-well of its own, tied to its source.
set follower {nfet_01v8_lvt 2 0.35}
set halves {
    M1 6 GATE DRAIN DETP
    M5 11 VTHN VDD DETN
    M7 11 VTHP VDD DETT
}
foreach {name nf gate drain source} $halves {
    set half($name) [list {*}$follower $nf $gate $drain $source $source]
}
set rows [list \
    switches {
        {M3 nfet_01v8 1 0.15 1 EN DETP IBLEED VSS}
        {M4 nfet_01v8 1 0.15 1 ENB DETP VSS VSS}
        {M6 nfet_01v8 2 0.15 2 EN DETN IREP VSS}
        {M8 nfet_01v8 2 0.15 2 EN DETT ITHR VSS}
        {M12 nfet_01v8 1 0.15 1 EN ENB VSS VSS}
        {MHN nfet_01v8 5 0.15 1 ENB GATE VTHN VSS}
        {R1 res 110 4 VTHN GATE VSS}
    } \
    followers_a [list [list M1_A {*}$half(M1)] [list M5_A {*}$half(M5)] [list M7_A {*}$half(M7)]] \
    followers_b [list [list M7_B {*}$half(M7)] [list M5_B {*}$half(M5)] [list M1_B {*}$half(M1)]] \
    loads {
        {M2 pfet_01v8_hvt 2 0.15 5 ENB DRAIN VDD VDD}
        {MH pfet_01v8 5 0.15 2 EN GATE VTHN VDD}
        {M11 pfet_01v8_hvt 2 0.15 1 EN ENB VDD VDD}
    }]

# COLUMNS
# Every net that leaves a channel rises on a metal4 column at the left edge.
# GATE takes the column nearest the divider, which lies further left.
set x 0.0
foreach net $columns {
    set width [expr {[info exists bus_width($net)] ? 1.5 : 0.6}]
    set column($net) [expr {$x + $width / 2.0}]
    set column_width($net) $width
    set x [expr {$x + $width + ($net eq "GATE" ? 3.0 : 0.5)}]
}
set x_start [expr {$x + 1.5}]

# MIM ARRAYS
# The kit's 2 by 2 array joins each column of units only, so the top plates
# are tied by a bar above the array and the bottom plates by a bar below it.
proc mim_array {name side x y top_net bottom_net} {
    gencell_at cap_mim_m3_1 $name [list w $side l $side nx 2 ny 2] $x $y
    set low [expr {$y - $side - 2.2}]
    set high [expr {$y + $side + 1.0}]
    set top_columns [list [expr {$x - $side - 2.665}] [expr {$x - 3.055}] \
        [expr {$x + 0.395}] [expr {$x + $side + 0.005}]]
    set strips [list [expr {$x - 1.72}] [expr {$x - 1.2}] \
        [expr {$x + $side + 1.34}] [expr {$x + $side + 1.86}]]
    foreach {x1 x2} $top_columns {rect m4 $x1 $high $x2 [expr {$high + 1.5}]}
    foreach {x1 x2} $strips {rect m4 $x1 $low $x2 [expr {$low - 1.5}]}
    set x_right [expr {$x + $side + 3.36}]
    rect m4 [lindex $top_columns 0] [expr {$high + 0.5}] [expr {$x_right + 1.0}] [expr {$high + 1.5}]
    rect m4 [lindex $top_columns 0] [expr {$low - 0.5}] [lindex $strips end] [expr {$low - 1.5}]
    rect m4 $x_right [expr {$high + 1.5}] [expr {$x_right + 1.0}] [expr {$low - 0.5}]
    return [list bottom $top_net [expr {$x_right + 0.5}] $low \
        bottom $bottom_net [expr {$x - $side / 2.0}] [expr {$low - 1.0}]]
}

# ROWS
# Each row has a channel of buses below it for sources, bodies and gates, and
# one above it for drains. Terminals drop to their bus on metal2 stubs.
set y 0.0
set buses {}
set device_spacing 1.0
set pocket_margin 0.6
foreach {row devices} $rows {
    set follower_row [string match followers* $row]
    set spacing [expr {$follower_row ? 2.5 : $device_spacing}]
    if {$row eq "loads" || $row eq "followers_a"} {set y [expr {$y + 5.0}]}

    # placement along the row
    set x $x_start
    set placed {}
    set tallest 0
    foreach device $devices {
        lappend placed $device $x
        set x [expr {$x + [device_width $device] + $spacing + 0.085}]
        set tallest [expr {max($tallest, [device_height $device])}]
    }
    set x_end $x

    # bottom channel nets, known before the row is drawn
    set bottom_nets {}
    foreach {device x_device} $placed {
        lassign $device name kind
        switch $kind {
            res {lappend bottom_nets {*}[lrange $device 4 6]}
            default {lappend bottom_nets {*}[lrange $device 5 5] {*}[lrange $device 7 8]}
        }
    }
    if {$row eq "followers_a"} {lappend bottom_nets VDD}
    set bottom [channel [lsort -unique $bottom_nets] y]
    set y [expr {$y + 1.2}]
    if {$follower_row} {set y [expr {$y + 3.0}]}
    set y_row $y

    # devices
    set terminals {}
    foreach {device x_device} $placed {
        switch [lindex $device 1] {
            res {lappend terminals {*}[resistor $device $x_device $y_row]}
            default {lappend terminals {*}[fet $device $x_device $y_row]}
        }
        if {$follower_row} {
            lappend pockets [list [expr {$x_device - 0.085 - $pocket_margin}] \
                [expr {$y_row - 0.085 - $pocket_margin}] \
                [expr {$x_device + [device_width $device] + $pocket_margin}] \
                [expr {$y_row + [device_height $device] + $pocket_margin}]]
        }
    }
    if {$row eq "loads"} {
        rect nwell [expr {$x_start - 0.4}] [expr {$y_row - 0.4}] \
            [expr {$x_end - $spacing + 0.4}] [expr {$y_row + $tallest + 0.4}]
    }
    if {$row eq "followers_a"} {set deep_bottom [expr {$y_row - 0.085 - $pocket_margin - 2.0}]}
    if {$row eq "followers_b"} {
        set deep_top [expr {$y_row + $tallest + $pocket_margin + 2.0}]
        set deep_right [expr {$x_end - $spacing + $pocket_margin + 2.0}]
    }
    set y [expr {$y_row + $tallest + 1.2}]
    if {$follower_row} {set y [expr {$y + 3.0}]}

    # top channel
    set top_nets {}
    foreach {side net x_term y_term} $terminals {
        if {$side eq "top"} {lappend top_nets $net}
    }
    set top [channel [lsort -unique $top_nets] y]
    set y [expr {$y + 1.0}]

    # deep n-well, its ring tap dropping to VDD below the first follower row
    if {$row eq "followers_b"} {
        set deep_left [expr {$x_start - 0.085 - $pocket_margin - 2.0}]
        box [um $deep_left]um [um $deep_bottom]um [um $deep_right]um [um $deep_top]um
        sky130::deep_nwell_draw
        rect nwell $deep_left $deep_bottom $deep_right $deep_top
        foreach pocket $pockets {
            box {*}[lmap v $pocket {format %sum [um $v]}]
            erase nwell
        }
        set x_ring [expr {$deep_left - 0.03}]
        li_contact $x_ring [expr {$deep_bottom + 1.0}] [expr {$deep_bottom + 3.0}]
        stripe_via $x_ring [expr {$deep_bottom + 1.5}]
        set ring_stub [list bottom VDD $x_ring [expr {$deep_bottom + 1.5}] $first_channel]
    }
    if {$row eq "followers_a"} {set first_channel $bottom}

    # stubs to the buses
    set stubs [list]
    foreach {side net x_term y_term} $terminals {
        lappend stubs $side $net $x_term $y_term [set $side]
    }
    if {$row eq "followers_b"} {lappend stubs {*}$ring_stub}
    foreach {side net x_term y_term tracks} $stubs {
        set y_bus [dict get $tracks $net]
        rect m2 [expr {$x_term - 0.13}] $y_term [expr {$x_term + 0.13}] $y_bus
        via via2 $x_term $y_bus
        dict lappend reach $y_bus,$net $x_term
    }
    lappend buses {*}$bottom {*}$top
}
set y_rows $y

# DIVIDER
# C1 (10 units, LG) and CD (3 units, LR) share one centroid in a 5 by 3 core:
# C1 fills the outer core rows, CD the middle of the centre row. A ring of
# dummies closes the array; each dummy has its plates shorted and tied to VSS.
set core {
    C1 C1 C1 C1 C1
    D  CD CD CD D
    C1 C1 C1 C1 C1
}
set pitch_x [expr {$unit_side + 1.86 + $unit_gap}]
set pitch_y [expr {$unit_side + 0.4 + $unit_gap}]
set array_right [expr {$column(GATE) - $column_width(GATE) / 2.0 - 4.0}]
set array_left [expr {$array_right - 7 * $pitch_x + $unit_gap}]
set array_bottom 4.0
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        if {$r == 0 || $r == 4 || $c == 0 || $c == 6} {
            set role D
        } else {
            set role [lindex $core [expr {($r - 1) * 5 + $c - 1}]]
        }
        set ux [expr {$array_left + $c * $pitch_x}]
        set uy [expr {$array_bottom + $r * $pitch_y}]
        set unit($c,$r) [list $ux $uy $role]
        gencell_at cap_mim_m3_1 U${c}_$r [list w $unit_side l $unit_side] $ux $uy
        if {$role eq "D"} {
            rect m4 [expr {$ux + 11.9}] [expr {$uy + 5.0}] [expr {$ux + 13.5}] [expr {$uy + 7.0}]
        }
        via via4 [expr {$ux + 6.0}] [expr {$uy + 6.2}] 1.2 1.2
    }
}

# Metal3 next to a MIM plate must keep 1.34 um from it, so the bottom plates
# are joined through the kit's metal4 strips, which reach into the row gaps.
proc strip {c r direction} {
    global unit unit_gap
    lassign $unit($c,$r) ux uy
    if {$direction eq "down"} {
        rect m4 [expr {$ux + 13.36}] [expr {$uy + 0.06}] [expr {$ux + 13.84}] [expr {$uy - $unit_gap / 2.0 - 0.5}]
    } else {
        rect m4 [expr {$ux + 13.36}] [expr {$uy + 12.34}] [expr {$ux + 13.84}] [expr {$uy + 12.4 + $unit_gap / 2.0 + 0.5}]
    }
}
proc gap_y {r} {
    global array_bottom pitch_y unit_gap
    expr {$array_bottom + $r * $pitch_y - $unit_gap / 2.0}
}

# LG: row 1 below, row 3 above, joined in the gap right of column 5
set x_lg [expr {[lindex $unit(6,1) 0] - 1.5}]
set y_lg [expr {$array_bottom - 2.0}]
for {set c 1} {$c <= 5} {incr c} {
    strip $c 1 down
    strip $c 3 up
}
foreach r {1 4} {
    rect m4 [expr {[lindex $unit(1,1) 0] + 13.36}] [expr {[gap_y $r] - 0.5}] \
        [expr {$x_lg + 0.5}] [expr {[gap_y $r] + 0.5}]
}
rect m4 [expr {$x_lg - 0.5}] [expr {$y_lg - 0.5}] [expr {$x_lg + 0.5}] [expr {[gap_y 4] + 0.5}]

# LR: the centre row, out to the left edge
set x_lr [expr {$array_left - 1.0}]
set y_lr [gap_y 2]
foreach c {2 3 4} {strip $c 2 down}
rect m4 $x_lr [expr {$y_lr - 0.5}] [expr {[lindex $unit(4,2) 0] + 13.84}] [expr {$y_lr + 0.5}]

# Top plates are tied on metal5 between unit centres.
proc plate_link {c1 r1 c2 r2} {
    global unit
    rect m5 [expr {[lindex $unit($c1,$r1) 0] + 5.2}] [expr {[lindex $unit($c1,$r1) 1] + 5.4}] \
        [expr {[lindex $unit($c2,$r2) 0] + 6.8}] [expr {[lindex $unit($c2,$r2) 1] + 7.0}]
}

# Dummies: rows 0 and 4 and the outer columns, with a break in column 6 for
# GATE, and row 0 out to the VSS column. Floating dummies would also leave the
# operating point singular.
foreach link {{0 0 6 0} {0 4 6 4} {0 0 0 4} {6 0 6 2} {6 3 6 4} {0 2 1 2} {5 2 6 2}} {
    plate_link {*}$link
}
set y_dummies [expr {[lindex $unit(0,0) 1] + 6.2}]
rect m5 [lindex $unit(6,0) 0] [expr {$y_dummies - 0.8}] [expr {$column(VSS) + 0.8}] [expr {$y_dummies + 0.8}]
via via4 $column(VSS) $y_dummies 1.2 1.2
lappend column_reach(VSS) $y_dummies

# GATE: the top plates, out through the gap above the centre row
foreach link {{1 1 5 1} {2 2 4 2} {1 3 5 3}} {
    plate_link {*}$link
}
lassign $unit(3,1) ux uy
rect m5 [expr {$ux + 5.2}] [expr {$uy + 5.4}] [expr {$ux + 6.8}] [expr {$uy + 2 * $pitch_y + 7.0}]
set y_gate [gap_y 3]
rect m5 [expr {$ux + 5.2}] [expr {$y_gate - 0.8}] [expr {$column(GATE) + 0.8}] [expr {$y_gate + 0.8}]
via via4 $column(GATE) $y_gate 1.2 1.2
lappend column_reach(GATE) $y_gate

# HOLDING CAPACITORS
# C2 and C3 sit above the divider. Their buses run right to the columns on
# metal2, below the metal3 buses of the rows, which may share their height.
proc via_stack {x y height} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via2 $x $y 0.4 $height
    via via3 $x $y 0.4 $height
}
# Their stacked vias sit on the columns, so the channel moves up until no
# bus of the rows passes there.
proc clashes {tracks buses} {
    dict for {net y_bus} $tracks {
        foreach {other y_other} $buses {
            set reach [expr {([width_of $net] + [width_of $other]) / 2.0 + 0.6}]
            if {abs($y_bus - $y_other) < $reach} {return 1}
        }
    }
    return 0
}
set y_start [expr {$array_bottom + 5 * $pitch_y - $unit_gap + 2.0}]
while 1 {
    set y $y_start
    set tracks [channel {VSS DETP VTHN} y]
    if {![clashes $tracks $buses]} break
    set y_start [expr {$y_start + 0.1}]
}
set y_caps [expr {$y + 5.6}]
set x [expr {$array_left + 1.0}]
foreach {name side top_net} {C2 20.5 DETP C3 16 VTHN} {
    set x [expr {$x + $side + 3.6}]
    foreach {side_name net x_term y_term} [mim_array $name $side $x [expr {$y_caps + $side + 2.2}] $top_net VSS] {
        set y_bus [dict get $tracks $net]
        rect m4 [expr {$x_term - 0.5}] $y_term [expr {$x_term + 0.5}] $y_bus
        via_stack $x_term $y_bus [expr {[width_of $net] - 0.1}]
        lappend cap_reach($net) $x_term
    }
    set x [expr {$x + $side + 8.0}]
}
dict for {net y_bus} $tracks {
    set half_width [expr {[width_of $net] / 2.0}]
    rect m2 [expr {[tcl::mathfunc::min {*}$cap_reach($net)] - 0.3}] [expr {$y_bus - $half_width}] \
        [expr {$column($net) + 0.3}] [expr {$y_bus + $half_width}]
    via_stack $column($net) $y_bus [expr {2 * $half_width - 0.1}]
    lappend column_reach($net) $y_bus
}

# COMPENSATION CAPACITOR
# CCOMP sits above the rows beside the GATE column, whose high-impedance node
# then gains only a short metal5 tap. Its bottom plate reaches ENB on metal4
# over the ends of the other columns.
set comp_side 3.65
set x_comp [expr {$column(GATE) + $column_width(GATE) / 2.0 + 1.2}]
set x_plate [expr {$x_comp + $comp_side / 2.0 + 0.2}]
set y_tap [expr {$y_rows + $comp_side / 2.0 + 0.2}]
gencell_at cap_mim_m3_1 CCOMP [list w $comp_side l $comp_side] $x_comp $y_rows
via via4 $x_plate $y_tap 1.2 1.2
rect m5 [expr {$column(GATE) - 0.8}] [expr {$y_tap - 0.8}] [expr {$x_plate + 0.8}] [expr {$y_tap + 0.8}]
via via4 $column(GATE) $y_tap 1.2 1.2
rect m4 [expr {$x_comp + $comp_side + 1.36}] [expr {$y_tap - 0.5}] [expr {$column(ENB) + 0.3}] [expr {$y_tap + 0.5}]
lappend column_reach(GATE) $y_tap
lappend column_reach(ENB) $y_tap

# BUSES AND COLUMNS
foreach {net y_bus} $buses {
    set half_width [expr {[width_of $net] / 2.0}]
    set x_min [expr {$column($net) - $column_width($net) / 2.0}]
    set x_max [tcl::mathfunc::max $column($net) {*}[dict get $reach $y_bus,$net]]
    lappend column_reach($net) $y_bus
    via via3 $column($net) $y_bus [expr {$column_width($net) - 0.1}] [expr {2 * $half_width - 0.1}]
    rect m3 [expr {$x_min - 0.2}] [expr {$y_bus - $half_width}] [expr {$x_max + 0.2}] [expr {$y_bus + $half_width}]
}
foreach net $columns {
    set half_width [expr {$column_width($net) / 2.0}]
    set y_low [expr {[tcl::mathfunc::min {*}$column_reach($net)] - 1.0}]
    set y_high [expr {[tcl::mathfunc::max {*}$column_reach($net)] + 1.0}]
    rect m4 [expr {$column($net) - $half_width}] $y_low [expr {$column($net) + $half_width}] $y_high
}

# PORTS
set index 0
foreach net $ports {
    set y_label [lindex $column_reach($net) 0]
    box [um [expr {$column($net) - 0.15}]]um [um [expr {$y_label - 0.15}]]um \
        [um [expr {$column($net) + 0.15}]]um [um [expr {$y_label + 0.15}]]um
    label $net c metal4
    port make [incr index]
}
foreach net {GATE DRAIN ENB} {
    set y_label [lindex $column_reach($net) 0]
    box [um [expr {$column($net) - 0.15}]]um [um [expr {$y_label - 0.15}]]um \
        [um [expr {$column($net) + 0.15}]]um [um [expr {$y_label + 0.15}]]um
    label $net c metal4
}
foreach {net x_label y_label} [list LG $x_lg $y_lg LR [expr {$x_lr + 0.5}] $y_lr] {
    box [um [expr {$x_label - 0.15}]]um [um [expr {$y_label - 0.15}]]um \
        [um [expr {$x_label + 0.15}]]um [um [expr {$y_label + 0.15}]]um
    label $net c metal4
    port make [incr index]
}

select top cell
gds write cinola_det
quit -noprompt
