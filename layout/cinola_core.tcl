drc off
undo disable
crashbackups stop

# SIZES
set bias_a_length 55.0       ;# RXA, 50 kohm: XA settles in 80 ns after power-on
set bias_a_legs 12
set bias_b_length 11.0       ;# RXB, 10 kohm: XB follows LR's step at EN in 80 ns
set bias_b_legs 4
set tank_side 11.12          ;# tank unit, 0.256 pF
set clr_side 27.76           ;# CLR unit, 1.56 pF, 4 x 4
set ca_side 7.96             ;# trim unit, LG side, 133 fF: 63 codes span 9 to 11 nH at every corner
set cb_side 19.77            ;# trim unit, LR side, six times the LG side
set tank_rows {ABDBABFBABDBAB DABDABDBADABDA}
set bits {4 16 5A 16 5B 16 3 8 2 4 1 2 0 1}

# FLOORPLAN
set tank_pitch_x 14.15
set tank_pitch_y 23.92
set channel 12.4
set unit_width [expr {$cb_side + 1.87}]
set row_height [expr {$cb_side + 15.18}]
set bank_y 112.0
set lg_spine {-22.0 -2.0}
set s_bus {-16.0 -11.0}
set units_x -48.9
set lr_spine [list [expr {$units_x + 16 * $unit_width + 0.5}] [expr {$units_x + 16 * $unit_width + 20.5}]]
set bank_x -78.9

proc um {value} {format %.3f [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc place {name kind params x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name \
        {*}[dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 400.0}]]um [um [expr {$y - ($y2 - $y1) / 400.0}]]um
    select clear
}

# Legs of the bank's serpentines: Magic extracts less than nx times l, by 2.7 um
# at 12 legs and by a measured amount at 4.
proc leg {length legs} {
    set short [dict get {12 2.7 4 3.79} $legs]
    format %.2f [expr {($length + $short) / $legs}]
}

# via1 with both metals 0.05 um past its ends
proc via1 {x1 y1 x2 y2} {
    rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

proc stripe_via {x y1 y2} {
    via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Multi-finger FET: source strap low, drain strap high, gate straps on both
# rows of poly heads, tied by metal3 at the centre. At L = 0.15 the generator
# contacts each finger at one end only, alternating top and bottom.
proc fet_route {x y nf w pitch head s_end d_end {alternate 1}} {
    set half [expr {$w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            stripe_via $xs [expr {$y - $half + 0.3}] [expr {$y - 0.4}]
        } else {
            stripe_via $xs [expr {$y + 0.4}] [expr {$y + $half - 0.3}]
        }
    }
    rect m2 $s_end [expr {$y - $half + 0.2}] [expr {$x + $nf / 2.0 * $pitch + 0.2}] [expr {$y - 0.3}]
    rect m2 [expr {$x - $nf / 2.0 * $pitch - 0.2}] [expr {$y + 0.3}] $d_end [expr {$y + $half - 0.2}]
    foreach side {-1 1} {
        set inner [expr {$y + $side * ($half + $head)}]
        set outer [expr {$inner + $side * 0.26}]
        set first [expr {$side < 0 || !$alternate ? 0 : 1}]
        set step [expr {$alternate ? 2 : 1}]
        for {set j $first} {$j < $nf} {incr j $step} {
            set xg [expr {$x + ($j - $nf / 2.0 + 0.5) * $pitch}]
            rect m1 [expr {$xg - 0.18}] [expr {min($inner, $outer)}] [expr {$xg + 0.18}] [expr {max($inner, $outer)}]
            rect via1 [expr {$xg - 0.13}] [expr {min($inner, $outer)}] [expr {$xg + 0.13}] [expr {max($inner, $outer)}]
        }
        set x1 [expr {$x - ($nf / 2.0 - 0.5) * $pitch - 0.2}]
        set x2 [expr {$x + ($nf / 2.0 - 0.5) * $pitch + 0.2}]
        set y1 [expr {$inner - $side * 0.07}]
        set y2 [expr {$y + $side * ($half + $head + 0.66)}]
        rect m2 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    }
    set gate_y1 [expr {$y - $half - $head - 0.4}]
    set gate_y2 [expr {$y + $half + $head + 0.4}]
    set reach [expr {min(2.0, ($nf / 2.0 - 0.5) * $pitch)}]
    rect via2 [expr {$x - $reach}] [expr {$gate_y1 - 0.14}] [expr {$x + $reach}] [expr {$gate_y1 + 0.14}]
    rect via2 [expr {$x - $reach}] [expr {$gate_y2 - 0.14}] [expr {$x + $reach}] [expr {$gate_y2 + 0.14}]
    rect m3 [expr {$x - $reach - 0.1}] [expr {$gate_y1 - 0.2}] [expr {$x + $reach + 0.1}] [expr {$gate_y2 + 0.2}]
    return [list $gate_y1 $gate_y2]
}

# one-finger inverter, nfet below pfet
proc inverter {name wn wp x y pitch} {
    place ${name}N nfet_01v8 [list w $wn l 0.15 nf 1 viagl 100] $x $y
    set yp [expr {$y + $pitch}]
    place ${name}P pfet_01v8_hvt [list w $wp l 0.15 nf 1 viagl 100] $x $yp
    set hn [expr {$wn / 2.0}]
    set hp [expr {$wp / 2.0}]
    rect m1 [expr {$x - 0.145}] [expr {$y + $hn + 0.16}] [expr {$x + 0.145}] [expr {$yp - $hp - 0.16}]
    stripe_via [expr {$x + 0.22}] [expr {$y - $hn + 0.05}] [expr {$y + $hn - 0.05}]
    stripe_via [expr {$x + 0.22}] [expr {$yp - $hp + 0.05}] [expr {$yp + $hp - 0.05}]
    rect m2 [expr {$x + 0.09}] [expr {$y - $hn}] [expr {$x + 0.59}] [expr {$yp + $hp}]
    rect m1 [expr {$x - 0.145}] [expr {$yp + $hp + 0.205}] [expr {$x + 0.145}] [expr {$yp + $hp + 0.55}]
    return [list [expr {$y - $hn - 0.16}] $yp]
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
}

# serpentine terminal, metal1 and via1
proc res_pad {x y} {
    rect m1 [expr {$x - 0.175}] $y [expr {$x + 0.175}] [expr {$y + 2.0}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.1}] [expr {$x + 0.085}] [expr {$y + 0.8}]
    stripe_via $x [expr {$y + 1.2}] [expr {$y + 1.95}]
    rect m2 [expr {$x - 0.35}] [expr {$y + 1.1}] [expr {$x + 0.35}] [expr {$y + 2.05}]
}

# TRIM UNIT
# LG-side MIM, 5 V switch of eight 10 um fingers, LR-side MIM
load cinola_trim_unit
box 0 0 0 0
set sw_x 3.6
place SW nfet_g5v0d10v5 {w 10 l 0.5 nf 8 viagb 100} $sw_x 6.6
place CA cap_mim_m3_1 [list w $ca_side l $ca_side] 12.4 8.6
place CB cap_mim_m3_1 [list w $cb_side l $cb_side] [expr {($cb_side + 1.86) / 2.0}] [expr {14.2 + $cb_side / 2.0 + 0.2}]
for {set i 0} {$i <= 8} {incr i} {
    set xs [expr {$sw_x + ($i - 4) * 0.79}]
    if {$i % 2} {stripe_via $xs 2.7 4.5} else {stripe_via $xs 8.1 9.9}
}
set gate_half [expr {1.415 + 2 * 0.79}]
rect m1 [expr {$sw_x - $gate_half}] 1.21 [expr {$sw_x + $gate_half}] 1.44
rect m1 0 0.45 $unit_width 0.8
rect m2 0.25 2.6 15.6 4.6
rect m2 0.25 8.0 15.6 10.0
rect m3 14.3 2.6 15.615 5.3
rect via2 14.4 2.7 15.5 4.5
rect m4 1.5 11.2 4.5 14.8
rect m3 1.5 11.2 4.5 13.0
rect via3 1.6 11.4 2.8 12.8
rect via2 3.2 11.4 4.4 12.8
rect m2 3.2 9.0 4.4 12.9
rect m4 9.6 11.3 15.2 13.7
rect via4 9.8 12.0 15.0 13.5
rect m5 9.5 5.6 15.3 13.8

# TOP
load cinola_core
box 0 0 0 0

# TANK ARRAY
# C1 (A: LG over S), C2 (B: S over LR) and CF (F: LG over LR) in four rows,
# point-symmetric about the centre, one dummy (S over S) at each row end.
# Channels between rows alternate. A P channel carries LR on metal3 and metal4
# in its middle and LG on metal5 along both edges; each LG plate rises there
# through via4 next to its own row, and the LR rails stay clear of the metal5
# to keep LG-LR wiring capacitance low. A Q channel carries S on metal3 and metal4.
set tank_half_w [expr {($tank_side + 1.86) / 2.0}]
set tank_half_h [expr {$tank_side / 2.0 + 0.2}]
set cap_centre [expr {-$tank_half_w + 0.2 + $tank_side / 2.0}]
set pattern [list [lindex $tank_rows 0] [lindex $tank_rows 1] \
    [string reverse [lindex $tank_rows 1]] [string reverse [lindex $tank_rows 0]]]
set columns [expr {[string length [lindex $tank_rows 0]] + 2}]
set tank_right [expr {$columns * $tank_pitch_x}]
set count 0
for {set row 0} {$row < 4} {incr row} {
    set yc [expr {$row * $tank_pitch_y + $channel + $tank_half_h}]
    set y_below [expr {$row * $tank_pitch_y}]
    set y_above [expr {($row + 1) * $tank_pitch_y}]
    if {$row % 2} {
        set p_base $y_above; set q_base $y_below; set zone [list 0.15 1.85]
    } else {
        set p_base $y_below; set q_base $y_above; set zone [list [expr {$channel - 1.85}] [expr {$channel - 0.15}]]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set kind D
        if {$column > 0 && $column < $columns - 1} {
            set kind [string index [lindex $pattern $row] [expr {$column - 1}]]
        }
        set xc [expr {$column * $tank_pitch_x + $tank_half_w}]
        place CT[incr count] cap_mim_m3_1 [list w $tank_side l $tank_side] $xc $yc
        set x1 [expr {$xc + $cap_centre - 2.5}]
        set x2 [expr {$xc + $cap_centre + 2.5}]
        if {$kind in {A F}} {
            set y1 [expr {$p_base + [lindex $zone 0]}]
            set y2 [expr {$p_base + [lindex $zone 1]}]
            rect m4 $x1 [expr {min($yc, $y1)}] $x2 [expr {max($yc, $y2)}]
            rect via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        } else {
            set y_top [expr {$q_base + $channel / 2.0}]
            rect m4 $x1 [expr {min($yc, $y_top)}] $x2 [expr {max($yc, $y_top)}]
        }
        set y_bottom [expr {($kind in {B F} ? $p_base : $q_base) + $channel / 2.0}]
        set edge [expr {$y_bottom < $yc ? $yc - $tank_half_h + 0.1 : $yc + $tank_half_h - 0.1}]
        rect m3 $x1 [expr {min($edge, $y_bottom)}] $x2 [expr {max($edge, $y_bottom)}]
    }
}
for {set k 0} {$k <= 4} {incr k} {
    set base [expr {$k * $tank_pitch_y}]
    if {$k % 2} {
        set y1 [expr {$base + 1.2}]
        set y2 [expr {$base + $channel - 1.2}]
        rect m3 [lindex $s_bus 0] $y1 $tank_right $y2
        rect m4 [lindex $s_bus 0] $y1 $tank_right $y2
        rect via3 0 [expr {$y1 + 0.3}] $tank_right [expr {$y2 - 0.3}]
    } else {
        set y1 [expr {$base + 3.3}]
        set y2 [expr {$base + $channel - 3.3}]
        rect m3 0 $y1 [lindex $lr_spine 1] $y2
        rect m4 0 $y1 [lindex $lr_spine 1] $y2
        rect via3 0 [expr {$y1 + 0.3}] $tank_right [expr {$y2 - 0.3}]
        rect via4 [expr {[lindex $lr_spine 0] + 0.3}] $y1 [expr {[lindex $lr_spine 1] - 0.3}] $y2
        rect m5 [lindex $lg_spine 0] $base $tank_right [expr {$base + 3.0}]
        rect m5 [lindex $lg_spine 0] [expr {$base + $channel - 3.0}] $tank_right [expr {$base + $channel}]
    }
}
set s_top [expr {3 * $tank_pitch_y + $channel - 1.2}]

# TRIM BANK
# one row a bit: inverter, bias resistors, unit cells
set res_term [expr {($bias_a_legs - 1) * 0.415}]
set row 0
set gate_rows {}
foreach {bit units} $bits {
    set y0 [expr {$bank_y + $row * $row_height}]
    set last [expr {$units_x + ($units - 1) * $unit_width}]
    for {set k 0} {$k < $units} {incr k} {
        box [um [expr {$units_x + $k * $unit_width}]]um [um $y0]um [um [expr {$units_x + $k * $unit_width}]]um [um $y0]um
        getcell cinola_trim_unit child 0 0 parent ll
    }

    # rails along the row
    rect m1 [expr {$bank_x - 5.0}] [expr {$y0 + 0.45}] [expr {$last + $unit_width}] [expr {$y0 + 0.8}]
    via1 [expr {$bank_x - 4.6}] [expr {$y0 + 0.495}] [expr {$bank_x - 3.4}] [expr {$y0 + 0.755}]
    rect m3 $bank_x [expr {$y0 + 14.2}] [lindex $lr_spine 1] [expr {$y0 + $cb_side + 14.6}]
    rect m4 [lindex $lr_spine 0] [expr {$y0 + 15.0}] [lindex $lr_spine 1] [expr {$y0 + $cb_side + 13.57}]
    rect via3 [expr {[lindex $lr_spine 0] + 0.2}] [expr {$y0 + 15.2}] [expr {[lindex $lr_spine 0] + 3.0}] [expr {$y0 + $cb_side + 13.37}]
    rect via4 [expr {[lindex $lr_spine 0] + 3.6}] [expr {$y0 + 15.0}] [expr {[lindex $lr_spine 1] - 0.3}] [expr {$y0 + $cb_side + 13.57}]
    rect m5 $units_x [expr {$y0 + 5.6}] [expr {max($last + 13.0, [lindex $lg_spine 1])}] [expr {$y0 + 13.8}]
    rect m1 [expr {$bank_x + 2.055}] [expr {$y0 + 1.21}] [expr {$last + $sw_x + $gate_half}] [expr {$y0 + 1.44}]
    rect m2 [expr {$bank_x + 26.4}] [expr {$y0 + 2.6}] [expr {$last + 15.6}] [expr {$y0 + 4.6}]
    rect m2 [expr {$bank_x + 27.6}] [expr {$y0 + 8.0}] [expr {$last + 15.6}] [expr {$y0 + 10.0}]

    # inverter: FTRIM in, FB out
    lassign [inverter MI$bit 0.5 1.0 [expr {$bank_x + 2.2}] [expr {$y0 + 3.0}] 4.0] gate_y yp
    rect m1 [expr {$bank_x + 2.055}] [expr {$y0 + 1.21}] [expr {$bank_x + 2.345}] $gate_y
    rect m1 [expr {$bank_x - 5.0}] [expr {$y0 + 2.85}] [expr {$bank_x + 2.095}] [expr {$y0 + 3.15}]
    via1 [expr {$bank_x - 4.6}] [expr {$y0 + 2.87}] [expr {$bank_x - 3.4}] [expr {$y0 + 3.13}]
    rect m1 [expr {$bank_x - 2.5}] [expr {$yp - 0.15}] [expr {$bank_x + 2.095}] [expr {$yp + 0.15}]
    via1 [expr {$bank_x - 2.1}] [expr {$yp - 0.13}] [expr {$bank_x - 0.9}] [expr {$yp + 0.13}]
    rect m2 [expr {$bank_x + 2.09}] [expr {$y0 + 4.85}] [expr {$bank_x + 2.79}] [expr {$y0 + 5.75}]
    rect via2 [expr {$bank_x + 2.2}] [expr {$y0 + 4.95}] [expr {$bank_x + 2.68}] [expr {$y0 + 5.65}]
    rect m3 [expr {$bank_x + 2.0}] [expr {$y0 + 4.9}] [expr {$bank_x + 22.0 - $res_term + 0.4}] [expr {$y0 + 5.7}]
    if {$bit ne "5B"} {
        box [um [expr {$bank_x + 2.8}]]um [um [expr {$y0 + 1.21}]]um [um [expr {$bank_x + 3.2}]]um [um [expr {$y0 + 1.44}]]um
        label FTRIM[string index $bit 0] c metal1
        port make [expr {7 + [string index $bit 0]}]
    }
    lappend gate_rows $bit $y0

    # bias resistors RXB and RXA
    foreach {name xc length legs} [list RXB 10.0 $bias_b_length $bias_b_legs RXA 22.0 $bias_a_length $bias_a_legs] {
        set bias_leg [leg $length $legs]
        set res_half_h [expr {$bias_leg / 2.0 + 0.775}]
        set res_term [expr {($legs - 1) * 0.415}]
        set xr [expr {$bank_x + $xc}]
        set yr [expr {$y0 + 4.2 + $res_half_h}]
        place $name$bit res_high_po_0p35 [list l $bias_leg nx $legs snake 1 viagb 100] $xr $yr
        set y_pad [expr {$yr - $res_half_h + 0.9}]
        res_pad [expr {$xr - $res_term}] $y_pad
        res_pad [expr {$xr + $res_term}] $y_pad
        rect m2 [expr {$xr - 0.4}] [expr {$y0 + 0.4}] [expr {$xr + 0.4}] [expr {$yr - $res_half_h + 0.55}]
        via1 [expr {$xr - 0.2}] [expr {$y0 + 0.495}] [expr {$xr + 0.2}] [expr {$y0 + 0.755}]
        via1 [expr {$xr - 0.2}] [expr {$yr - $res_half_h + 0.08}] [expr {$xr + 0.2}] [expr {$yr - $res_half_h + 0.34}]
        set x_fb [expr {$xr - $res_term}]
        rect via2 [expr {$x_fb - 0.2}] [expr {$y0 + 4.95}] [expr {$x_fb + 0.2}] [expr {$y0 + 5.65}]
        rect m2 [expr {$x_fb - 0.35}] [expr {$y0 + 4.85}] [expr {$x_fb + 0.35}] [expr {$y_pad + 2.05}]
    }
    set x_xa [expr {$bank_x + 22.0 + ($bias_a_legs - 1) * 0.415}]
    rect m2 [expr {$x_xa - 0.35}] [expr {$y0 + 2.6}] [expr {$x_xa + 0.35}] [expr {$y0 + 7.2}]
    set x_xb [expr {$bank_x + 10.0 + ($bias_b_legs - 1) * 0.415}]
    rect m2 [expr {$x_xb - 0.35}] [expr {$y0 + 6.0}] [expr {$x_xb + 0.35}] [expr {$y0 + 10.0}]
    rect via2 [expr {$x_xb - 0.25}] [expr {$y0 + 8.2}] [expr {$x_xb + 0.25}] [expr {$y0 + 9.8}]
    rect m3 [expr {$x_xb - 0.35}] [expr {$y0 + 8.0}] [expr {$bank_x + 28.8}] [expr {$y0 + 10.0}]
    rect via2 [expr {$bank_x + 27.8}] [expr {$y0 + 8.2}] [expr {$bank_x + 28.6}] [expr {$y0 + 9.8}]

    # switch terminals labelled for the stress probes
    foreach {net x y1 y2} [list XA$bit $x_xa 2.6 7.2 XB$bit $x_xb 6.0 10.0] {
        box [um [expr {$x - 0.35}]]um [um [expr {$y0 + $y1}]]um [um [expr {$x + 0.35}]]um [um [expr {$y0 + $y2}]]um
        label $net c metal2
    }
    incr row
}
set bank_top [expr {$bank_y + $row * $row_height}]

# both FTRIM5 rows
set y5a [dict get $gate_rows 5A]
set y5b [dict get $gate_rows 5B]
rect m2 [expr {$bank_x + 3.4}] [expr {$y5a + 1.1}] [expr {$bank_x + 3.9}] [expr {$y5b + 1.55}]
foreach y [list $y5a $y5b] {
    via1 [expr {$bank_x + 3.52}] [expr {$y + 1.195}] [expr {$bank_x + 3.78}] [expr {$y + 1.455}]
}

# supply columns of the bank
rect m2 [expr {$bank_x - 5.0}] -51.0 [expr {$bank_x - 3.0}] $bank_top
rect m2 [expr {$bank_x - 2.5}] -48.0 [expr {$bank_x - 0.5}] $bank_top

# SPINES
rect m5 [lindex $lg_spine 0] 0 [lindex $lg_spine 1] $bank_top
rect m5 [lindex $lr_spine 0] -54.2 [lindex $lr_spine 1] $bank_top
rect m4 [lindex $s_bus 0] 11.0 [lindex $s_bus 1] $s_top

# M1
# four rows of 40 fingers, guard rings on S
set m1_x -33.0
set m1_half_w [expr {20 * 0.48 + 0.78}]
set m1_pitch 7.3
set m1_y0 15.0
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$m1_y0 + $k * $m1_pitch}]
    place M1_$k nfet_01v8 {w 5 l 0.15 nf 40 viagl 100 viagr 100} $m1_x $y
    fet_route $m1_x $y 40 5.0 0.48 0.16 [expr {$m1_x - 14.5}] [expr {$m1_x + 14.0}]
    via1 [expr {$m1_x - $m1_half_w + 0.08}] [expr {$y - 2.2}] [expr {$m1_x - $m1_half_w + 0.34}] [expr {$y - 0.4}]
    rect via2 [expr {$m1_x - 14.3}] [expr {$y - 2.2}] [expr {$m1_x - 12.7}] [expr {$y - 0.4}]
    rect via2 [expr {$m1_x + 12.2}] [expr {$y + 0.4}] [expr {$m1_x + 13.8}] [expr {$y + 2.2}]
}
set m1_y1 [expr {$m1_y0 + 3 * $m1_pitch}]

# deep n-well and its tap ring on VDD
set dx1 [expr {$m1_x - $m1_half_w - 1.6}]
set dy1 [expr {$m1_y0 - 3.495 - 1.6}]
set dx2 [expr {$m1_x + $m1_half_w + 1.6}]
set dy2 [expr {$m1_y1 + 3.495 + 1.6}]
rect dnwell $dx1 $dy1 $dx2 $dy2
ring nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}] 1.43
ring nsd [expr {$dx1 - 0.22}] [expr {$dy1 - 0.22}] [expr {$dx2 + 0.22}] [expr {$dy2 + 0.22}] 0.9
ring li [expr {$dx1 - 0.2}] [expr {$dy1 - 0.2}] [expr {$dx2 + 0.2}] [expr {$dy2 + 0.2}] 0.76
ring nsc [expr {$dx1 - 0.1}] [expr {$dy1 - 0.1}] [expr {$dx2 + 0.1}] [expr {$dy2 + 0.1}] 0.17
ring mcon [expr {$dx1 + 0.39}] [expr {$dy1 + 0.39}] [expr {$dx2 - 0.39}] [expr {$dy2 - 0.39}] 0.17
ring m1 [expr {$dx1 + 0.3}] [expr {$dy1 + 0.3}] [expr {$dx2 - 0.3}] [expr {$dy2 - 0.3}] 0.4
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$m1_y0 + $k * $m1_pitch}]
    via1 [expr {$dx2 - 0.63}] [expr {$y + 0.4}] [expr {$dx2 - 0.37}] [expr {$y + 2.2}]
}

# S to the tank's S bus, drains to the VDD track, gate column up to G
rect m3 [expr {$m1_x - 14.5}] [expr {$m1_y0 - 3.0}] [expr {$m1_x - 12.5}] [expr {$m1_y1 + 3.0}]
rect via3 [expr {$m1_x - 14.3}] [expr {$m1_y0 - 2.8}] [expr {$m1_x - 12.7}] [expr {$m1_y1 + 2.8}]
rect m4 [expr {$m1_x - 14.5}] [expr {$m1_y0 - 3.0}] [lindex $s_bus 1] [expr {$m1_y1 + 3.0}]
rect m3 [expr {$m1_x + 12.0}] -48.0 [expr {$m1_x + 14.0}] [expr {$m1_y1 + 3.0}]
rect m3 [expr {$m1_x - 2.1}] [expr {$m1_y0 - 4.0}] [expr {$m1_x + 2.1}] [expr {$m1_y1 + 10.0}]

# STIFF LEG AND ENABLE
set tracks {VDD -48.0 -46.0 VSS -51.0 -49.0 LR -53.0 -52.0 EN -55.0 -54.0 ENB -57.0 -56.0}
proc track {net} {
    global tracks
    set i [lsearch $tracks $net]
    return [list [lindex $tracks [expr {$i + 1}]] [lindex $tracks [expr {$i + 2}]]]
}
proc drop {net x y {width 0.5}} {
    lassign [track $net] y1 y2
    rect m2 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y
    rect via2 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}
proc rise {x y1 y2} {
    rect m2 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect via2 [expr {$x - 0.2}] [expr {$y2 - 0.9}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}

# enable inverter
lassign [inverter ME 1.0 2.0 4.0 -32.0 9.0] gate_y yp
rect m1 3.855 [expr {$gate_y - 1.5}] 4.145 $gate_y
rect m1 2.6 [expr {$gate_y - 1.5}] 4.145 [expr {$gate_y - 1.2}]
via1 2.7 [expr {$gate_y - 1.48}] 3.1 [expr {$gate_y - 1.22}]
drop EN 2.9 [expr {$gate_y - 1.2}]
drop ENB 4.34 -32.0
rect m1 1.0 -32.15 3.895 -31.85
via1 1.8 -32.13 2.2 -31.87
drop VSS 2.0 -31.87
rect m1 -0.2 [expr {$yp - 0.15}] 3.895 [expr {$yp + 0.15}]
via1 0.0 [expr {$yp - 0.13}] 0.4 [expr {$yp + 0.13}]
drop VDD 0.2 [expr {$yp + 0.13}]

# stiff leg: MPS, RST (ST to LR), RSB (LR to SB), MNS
set yc -24.0
place MPS pfet_01v8_hvt {w 5 l 0.15 nf 30 viagl 100} 20.0 $yc
lassign [fet_route 20.0 $yc 30 5.0 0.48 0.205 10.5 30.0] gate_y1 gate_y2
via1 [expr {20.0 - 15 * 0.48 - 0.69}] [expr {$yc - 2.2}] [expr {20.0 - 15 * 0.48 - 0.43}] [expr {$yc - 0.4}]
drop VDD 10.75 [expr {$yc - 0.3}]
drop ENB 21.0 $gate_y1
rise 29.75 [expr {$yc + 0.3}] -2.4
rect m3 29.4 -3.4 36.3 -2.4

foreach {name l x} {RST 10.5 36.0 RSB 33.8 48.0} {
    place $name res_high_po_5p73 [list l $l viagl 100] $x $yc
    set half [expr {$l / 2.0}]
    via1 [expr {$x - 1.5}] [expr {$yc + $half + 0.35}] [expr {$x + 1.5}] [expr {$yc + $half + 1.65}]
    rise $x [expr {$yc + $half + 0.25}] -2.4
    via1 [expr {$x - 1.5}] [expr {$yc - $half - 1.65}] [expr {$x + 1.5}] [expr {$yc - $half - 0.35}]
    drop LR $x [expr {$yc - $half - 0.25}]
    via1 [expr {$x - 3.51}] [expr {$yc - $half - 2.55}] [expr {$x - 3.25}] [expr {$yc - $half - 1.75}]
    drop VSS [expr {$x - 3.38}] [expr {$yc - $half - 1.75}] 0.3
}
rect m3 47.6 -3.4 67.0 -2.4

place MNS nfet_01v8 {w 5 l 0.15 nf 8 viagl 100} 62.0 $yc
lassign [fet_route 62.0 $yc 8 5.0 0.48 0.16 57.5 67.0] gate_y1 gate_y2
via1 [expr {62.0 - 4 * 0.48 - 0.70}] [expr {$yc - 2.2}] [expr {62.0 - 4 * 0.48 - 0.44}] [expr {$yc - 0.4}]
drop VSS 57.75 [expr {$yc - 0.3}]
drop EN 62.5 $gate_y1
rise 66.75 [expr {$yc + 0.3}] -2.4

# RT and RB
# Legs chosen so that Magic extracts 1077 um and 3230 um; its length of a
# serpentine is not nx times l.
foreach {name l legs xl net} {RT 25.62 42 70.0 VDD RB 25.55 126 110.0 VSS} {
    set half_w [expr {($legs - 1) * 0.415 + 0.95}]
    set half_h [expr {$l / 2.0 + 0.775}]
    set xr [expr {$xl + $half_w}]
    place $name res_high_po_0p35 [list l $l nx $legs snake 1 viagb 100] $xr $yc
    set y_pad [expr {$yc - $half_h + 0.9}]
    set term [expr {($legs - 1) * 0.415}]
    res_pad [expr {$xr - $term}] $y_pad
    res_pad [expr {$xr + $term}] $y_pad
    drop LR [expr {$xr - $term}] [expr {$y_pad + 1.1}]
    drop $net [expr {$xr + $term}] [expr {$y_pad + 1.1}]
    via1 [expr {$xr - 0.2}] [expr {$yc - $half_h + 0.08}] [expr {$xr + 0.2}] [expr {$yc - $half_h + 0.34}]
    drop VSS $xr [expr {$yc - $half_h + 0.34}]
}

# CLR
# 4 x 4 units right of the LR spine. The generator joins the top plates (LR)
# and the bottom plates (VDD) in metal4 columns; both are taken off beyond the
# array's edges, since via4 may not sit on the plate contacts.
set clr_x1 [expr {[lindex $lr_spine 1] + 2.0}]
set clr_y1 -40.0
place CLR cap_mim_m3_1 [list w $clr_side l $clr_side nx 4 ny 4] [expr {$clr_x1 + 61.04}] [expr {$clr_y1 + 58.72}]
set clr_x2 [expr {$clr_x1 + 122.08}]
set clr_y2 [expr {$clr_y1 + 117.44}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$clr_x1 + $k * 30.82}]
    rect m4 [expr {$x + 0.395}] $clr_y2 [expr {$x + 27.765}] [expr {$clr_y2 + 2.4}]
    rect via4 [expr {$x + 0.6}] [expr {$clr_y2 + 0.6}] [expr {$x + 27.5}] [expr {$clr_y2 + 2.1}]
    rect m4 [expr {$x + 29.1}] [expr {$clr_y1 - 3.0}] [expr {$x + 29.62}] $clr_y1
}
rect m5 [lindex $lr_spine 0] [expr {$clr_y2 + 0.3}] $clr_x2 [expr {$clr_y2 + 2.4}]
rect m4 $clr_x1 [expr {$clr_y1 - 3.0}] $clr_x2 [expr {$clr_y1 - 1.2}]
rect m3 $clr_x1 [expr {$clr_y1 - 3.0}] $clr_x2 [expr {$clr_y1 - 1.2}]
rect via3 [expr {$clr_x1 + 0.2}] [expr {$clr_y1 - 2.8}] [expr {$clr_x2 - 0.2}] [expr {$clr_y1 - 1.4}]
rect m3 $clr_x1 -48.0 [expr {$clr_x1 + 4.0}] [expr {$clr_y1 - 1.2}]

# tracks
foreach {net y1 y2} $tracks {
    set x1 [dict get {VDD -92.0 VSS -94.5 LR 35.0 EN 2.5 ENB 3.9} $net]
    set x2 [dict get [list VDD [expr {[lindex $lr_spine 1] + 5.6}] VSS 216.0 LR [expr {[lindex $lr_spine 0] + 8.0}] EN 63.0 ENB 22.0] $net]
    rect m3 $x1 $y1 $x2 $y2
}
rect via2 [expr {$bank_x - 4.6}] -50.9 [expr {$bank_x - 3.4}] -49.1
rect via2 [expr {$bank_x - 2.1}] -47.9 [expr {$bank_x - 0.9}] -46.1
rect m4 [lindex $lr_spine 0] -54.2 [lindex $lr_spine 1] -52.0
rect via3 [expr {[lindex $lr_spine 0] + 0.2}] -52.9 [expr {[lindex $lr_spine 0] + 3.0}] -52.1
rect via4 [expr {[lindex $lr_spine 0] + 3.6}] -54.0 [expr {[lindex $lr_spine 1] - 0.3}] -52.2

# PORTS
foreach {net layer x1 y1 x2 y2} [list \
    VDD metal3 -80.0 -48.0 -78.0 -46.0 \
    VSS metal3 -80.0 -51.0 -78.0 -49.0 \
    LG metal5 [lindex $lg_spine 0] [expr {$bank_y - 3.0}] [lindex $lg_spine 1] [expr {$bank_y - 1.0}] \
    LR metal5 [lindex $lr_spine 0] [expr {$bank_y - 3.0}] [lindex $lr_spine 1] [expr {$bank_y - 1.0}] \
    S metal4 [lindex $s_bus 0] 42.0 [lindex $s_bus 1] 44.0 \
    EN metal3 3.0 -55.0 5.0 -54.0 \
    G metal3 [expr {$m1_x - 2.1}] [expr {$m1_y1 + 8.0}] [expr {$m1_x + 2.1}] [expr {$m1_y1 + 10.0}]] {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make [dict get {VDD 1 VSS 2 LG 3 LR 4 S 5 EN 6 G 13} $net]
}

# LOOP AND GATE RESISTANCE
# Capacitance-only extraction misses both, so they are taken from the drawn
# geometry as sums of squares and cuts, each weighted by the kit's own sheet or
# cut parameter (rm2 to rm5, rp1, rcp1, rcl1, rcvia to rcvia4), which every
# corner's rescap file sets. The MIM plate contact is a via3 cut. The
# expressions go to build/layout/cinola_core_wiring.spice for the benches; the
# figures printed here are their values at the kit's typical, high and low sheets.
array set kit_typical {rm2 0.125 rm3 0.047 rm4 0.047 rm5 0.0285 rp1 48.2 rcp1 145.28 rcl1 9.3 rcvia 4.5 rcvia2 3.41 rcvia3 3.41 rcvia4 0.38}
array set kit_high {rm2 0.139 rm3 0.0533 rm4 0.0533 rm5 0.03361 rp1 53.52 rcp1 213.88 rcl1 18.61 rcvia 11.85 rcvia2 6.623 rcvia3 6.623 rcvia4 0.7377}
array set kit_low {rm2 0.111 rm3 0.0407 rm4 0.0407 rm5 0.02339 rp1 44 rcp1 61.28 rcl1 3.91 rcvia 2.75 rcvia2 1.373 rcvia3 1.373 rcvia4 0.1224}

# A resistance is a dict of kit parameter to its weight (squares, or 1 / cuts).
proc ohm {parameter weight} {dict create $parameter $weight}
proc sum {args} {
    set total [dict create]
    foreach term $args {
        dict for {parameter weight} $term {
            dict set total $parameter [expr {([dict exists $total $parameter] ? [dict get $total $parameter] : 0.0) + $weight}]
        }
    }
    return $total
}
proc scaled {term factor} {
    set result [dict create]
    dict for {parameter weight} $term {
        dict set result $parameter [expr {$weight * $factor}]
    }
    return $result
}
proc value {term sheets} {
    upvar $sheets kit
    set total 0.0
    dict for {parameter weight} $term {
        set total [expr {$total + $weight * $kit($parameter)}]
    }
    return $total
}
proc expression {term} {
    set parts {}
    foreach parameter [lsort [dict keys $term]] {
        lappend parts [format "%.6g*%s" [dict get $term $parameter] $parameter]
    }
    return "([join $parts { + }])"
}

# cuts that Magic draws in a contact area: border, size and space of each kind
proc cuts {kind width height} {
    lassign [dict get {via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}
        via4 {0.19 0.8 0.8} mimcc {0.06 0.2 0.2}} $kind] border size space
    set nx [expr {int(($width - 2 * $border + $space) / ($size + $space))}]
    set ny [expr {int(($height - 2 * $border + $space) / ($size + $space))}]
    return [expr {max($nx, 1) * max($ny, 1)}]
}
proc cut {kind width height} {
    set parameter [dict get {via1 rcvia via2 rcvia2 via3 rcvia3 via4 rcvia4 mimcc rcvia3} $kind]
    ohm $parameter [expr {1.0 / [cuts $kind $width $height]}]
}
proc plate {side} {
    expr {2.0 * $side * $side + 0.19 * 4 * $side}
}

# Branch currents follow the capacitances: CF, C1 in series with C2, and the
# bank's units that are on. Parallel branches add as sum (C_k / C)^2 R_k.
set unit [plate $tank_side]
set c_f [expr {[regexp -all F [join $tank_rows {}]] * 2 * $unit}]
set f_units [expr {round($c_f / $unit)}]
set c_12 [expr {18 * $unit * 22 * $unit / (40 * $unit)}]
set c_trim [expr {[plate $ca_side] * [plate $cb_side] / ([plate $ca_side] + [plate $cb_side])}]

# Both spines from the pins to their taps: each stretch carries the share of
# the taps beyond it.
proc ladder {pin taps width} {
    set loss [dict create]
    set left 1.0
    set here $pin
    foreach {y share} $taps {
        set loss [sum $loss [ohm rm5 [expr {2 * abs($y - $here) / $width * $left * $left}]]]
        set left [expr {$left - $share}]
        set here $y
    }
    return $loss
}
set pin_y [expr {$bank_y - 2.0}]
set spine_width [expr {[lindex $lg_spine 1] - [lindex $lg_spine 0]}]

# array: LR on metal3 and metal4 in the middle of each P channel, each row's LG
# plates on the one 3 um metal5 strip beside it; loads spread along a rail fed
# from the far end lose as R / 3
set lr_width [expr {$channel - 6.6}]
set r_lr [sum [ohm rm3 [expr {$tank_right / $lr_width / 2.0}]] [ohm rm4 [expr {$tank_right / $lr_width / 2.0}]]]
set r_lr [scaled $r_lr 0.5]
set r_strip [ohm rm5 [expr {$tank_right / 3.0}]]
set taps {}
set r_rails [dict create]
foreach {k share rows} {4 0.25 1 2 0.5 2 0 0.25 1} {
    lappend taps [expr {$k * $tank_pitch_y + $channel / 2.0}] $share
    set row_share [expr {$share / $rows}]
    set r_rails [sum $r_rails [scaled $r_lr [expr {$share * $share / 3.0}]] \
        [scaled $r_strip [expr {$rows * $row_share * $row_share / 3.0}]]]
}
# each rail's stretch from the array's end to the LR spine carries its whole
# share, on metal3 and metal4 in parallel
set feed [expr {([lindex $lr_spine 0] - $tank_right) / $lr_width / 4.0}]
foreach share {0.25 0.5 0.25} {
    set r_rails [sum $r_rails [ohm rm3 [expr {$feed * $share * $share}]] [ohm rm4 [expr {$feed * $share * $share}]]]
}
set r_array [sum $r_rails [ladder $pin_y $taps $spine_width]]
set stub [expr {$channel / 2.0 + $tank_half_h}]
set r_unit [sum [cut via4 4.6 1.3] [cut mimcc [expr {$tank_side - 0.39}] [expr {$tank_side - 0.39}]] \
    [ohm rm4 [expr {2 * $stub / 5.0}]]]

# bank: per unit the LG via4, both plate contacts and the XA and XB via stacks;
# per row the metal3 LR band to its spine and the metal5 LG strip from its spine
set r_cell [sum [cut via4 5.2 1.5] [cut mimcc [expr {$ca_side - 0.39}] [expr {$ca_side - 0.39}]] \
    [cut mimcc [expr {$cb_side - 0.39}] [expr {$cb_side - 0.39}]] [cut via3 1.2 1.4] \
    [cut via2 1.2 1.4] [cut via2 1.1 1.8]]
set band_height [expr {$cb_side + 0.4}]
set rows {}
set row 0
foreach {bit units} $bits {
    set span [expr {$units * $unit_width}]
    set band [ohm rm3 [expr {([lindex $lr_spine 0] - $units_x - $span + $span / 3.0) / $band_height}]]
    set strip [ohm rm5 [expr {abs($units_x + $span / 2.0 - [lindex $lg_spine 1]) / 8.2}]]
    lappend rows [string index $bit 0] $units [sum $band $strip [scaled $r_cell [expr {1.0 / $units}]]] \
        [expr {$bank_y + $row * $row_height + 15.0}]
    incr row
}

# rloop at one trim code: only the rows of the bits that are on carry current.
# With every unit of C_trim, the bank's share is code C_trim / C_sum, so
# rloop = (C_A / C_sum)^2 R_A + (C_trim / C_sum)^2 (sum_r (n_r b_r)^2 R_r
#   + sum_k L_k (sum_{j >= k} n_j b_j)^2)
# with C_A = CF + C1 C2 / (C1 + C2), n_r the units of row r, b_r its bit of the
# code and L_k the spine stretch to the k-th row from the pin.
set c_a [expr {$c_f + $c_12}]
set r_a [sum $r_array [scaled $r_unit [expr {pow($c_f / $c_a, 2) / $f_units}]] \
    [scaled $r_unit [expr {pow($c_12 / $c_a, 2) * (1.0 / 18 + 1.0 / 22)}]]]
set stretches {}
set here $pin_y
foreach {bit units r y} [lsort -stride 4 -index 3 -real $rows] {
    lappend stretches [list $bit $units $r [ohm rm5 [expr {2 * abs($y - $here) / $spine_width}]]]
    set here $y
}

proc loop_at {code} {
    global c_a c_trim r_a stretches
    set c_sum [expr {$c_a + $code * $c_trim}]
    set loop [scaled $r_a [expr {pow($c_a / $c_sum, 2)}]]
    set beyond 0
    foreach row [lreverse $stretches] {
        lassign $row bit units r stretch
        if {($code >> $bit) & 1} {
            set loop [sum $loop [scaled $r [expr {pow($units * $c_trim / $c_sum, 2)}]]]
            incr beyond $units
        }
        set loop [sum $loop [scaled $stretch [expr {pow($beyond * $c_trim / $c_sum, 2)}]]]
    }
    return $loop
}

# the same in SPICE, of the deck's trim code
proc loop_expression {} {
    global c_a c_trim r_a stretches
    set sum "([format %.6g $c_a] + c * [format %.6g $c_trim])"
    set parts [list "[expression $r_a] * ([format %.6g $c_a] / $sum)**2"]
    set beyond {}
    foreach row [lreverse $stretches] {
        lassign $row bit units r stretch
        set on "codebit(c, $bit)"
        lappend parts "[expression $r] * ($units * $on * [format %.6g $c_trim] / $sum)**2"
        lappend beyond "$units * $on"
        lappend parts "[expression $stretch] * (([join $beyond { + }]) * [format %.6g $c_trim] / $sum)**2"
    }
    return "{[join $parts { + }]}"
}

# gate: 160 poly fingers of 5 um, each contacted at one end (R_sq W / 3 L) through
# one licon, mcon and via1 on its head; eight metal2 straps fed at their centres
# through via2 (R / 12); the metal3 column from G carries one eighth more at each strap
set r_finger [sum [ohm rp1 [expr {5.0 / 0.15 / 3.0}]] [ohm rcp1 1.0] [ohm rcl1 1.0] [ohm rcvia 1.0]]
set strap_length [expr {39 * 0.48 + 0.4}]
set r_strap [sum [ohm rm2 [expr {$strap_length / 0.73 / 12.0}]] [cut via2 4.0 0.28]]
set taps {}
for {set k 3} {$k >= 0} {incr k -1} {
    set y [expr {$m1_y0 + $k * $m1_pitch}]
    lappend taps [expr {$y + 3.07}] [expr {$y - 3.07}]
}
set r_column [dict create]
set above [expr {$m1_y1 + 9.0}]
set fed 8
foreach y $taps {
    set r_column [sum $r_column [ohm rm3 [expr {($above - $y) / 4.2 * pow($fed / 8.0, 2)}]]]
    set above $y
    incr fed -1
}
set rgate [sum [scaled $r_finger [expr {1.0 / 160}]] [scaled $r_strap [expr {1.0 / 8}]] $r_column]

set channel [open cinola_core_wiring.spice w]
puts $channel "* Tank loop and M1 gate wiring of cinola_core, written by layout/cinola_core.tcl"
puts $channel "* from the drawn geometry in the kit's sheet and cut parameters; the loop's"
puts $channel "* share of each branch follows the trim code c, and codebit() is the fixture's."
puts $channel ".func wiring_loop(c) [loop_expression]"
puts $channel ".param rgate={[expression $rgate]}"
close $channel
foreach {corner sheets} {typical kit_typical high kit_high low kit_low} {
    set values {}
    foreach code {0 16 32 48 63} {
        lappend values [format "%d: %.3f" $code [value [loop_at $code] $sheets]]
    }
    puts [format "rloop_%s_ohm at codes %s" $corner [join $values {, }]]
    puts [format "rgate_%s_ohm = %.3f" $corner [value $rgate $sheets]]
}

gds write cinola_core
quit -noprompt
