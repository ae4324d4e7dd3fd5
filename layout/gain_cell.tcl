# ============================================================================
# gain_cell.tcl         gain cell of the distributed amplifier, drawn
# ============================================================================
# Run from build/layout with the kit's magicrc. Every length is in um.

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Transistors as finger width, length and finger count. The RF devices are
# single fingers in the schematic (m), drawn here as one row of equal fingers.
set m1_fw       2.0     ;# M1, 27 fingers, gm 30 mS at 5.7 mA
set m1_l        0.13
set m1_nf       27
set m2_fw       6.5     ;# M2, VDSsat low enough for 100 mV margin at 1.08 V
set m2_l        0.13
set m2_nf       16
set m3_fw       5.0     ;# M3, VGS3 low enough for the M2 margin at slow
set m3_l        0.13
set m3_nf       36
set m4_fw       2.0     ;# M4, booster at 0.2 mA
set m4_l        0.13
set m4_nf       6
set rf_gates    2       ;# gate contacts on each RF finger, 1 (top) or 2 (both ends)

# Resistors as {kind w l}
set rl1         {rppd 20.0 5.77}    ;# 75 ohm at the M1 drain, damps the pi interstage
set rb2         {rppd 0.5 19.2}     ;# 10 kohm, 8 MHz with CC
set rl4         {rppd 10.0 1.54}    ;# 40 ohm, M3 gate near vdd
set rb4         {rppd 0.5 38.6}     ;# 20 kohm, 8 MHz with CB
set rst         {rsil 1.0 1.6}      ;# 20 ohm gate stopper
set rg3         {rsil 1.0 1.6}      ;# 20 ohm, damps the M3 gate

# MIM capacitors as side and the nets of their top and bottom plates, in
# the schematic's order
set cn1_side    9.7     ;# 140 fF, first leg of the pi interstage
set cc_side     32.9    ;# 1.62 pF
set cb_side     27.1    ;# 1.1 pF
set cg3_side    25.8    ;# 1 pF
set cn1_plates  {n1 vss}
set cc_plates   {ng2 n1b}
set cb_plates   {ng4 xa}
set cg3_plates  {ng3 ng3c}
set with_cg3    1       ;# 0 leaves out CG3 and RG3

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set vss_y       0.0     ;# substrate tie and vss bus
set mos_y       1.8     ;# bottom of every diffusion
set mos_gap     3.0
set n1_y        6.5     ;# lower head of RL1, on the M1 drain straps
set cn1_gap     2.0     ;# between CN1 and CC
set cap_gap     4.0     ;# between capacitors, where RB2 and RB4 stand
set strap_w     0.36    ;# metal 4 straps on drain and source bars

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format %.3fum [snap $v]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc shift {dx dy} {
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
}

# Place the last generated cell with its bounding box centred on x, y
proc centre_cell {name x y} {
    select cell $name
    lassign [box values] llx lly urx ury
    shift [expr {$x - ($llx + $urx) / 2.0}] [expr {$y - ($lly + $ury) / 2.0}]
    select clear
}

# Vias and pads from metal a up to metal b (1 to 5) at one point
proc stack {x y a b} {
    for {set k $a} {$k <= $b} {incr k} {
        square m$k $x $y 0.21
        if {$k < $b} { square via$k $x $y 0.1 }
    }
}

# Via rows along a horizontal bar, with the metals above and below
proc bar_vias {x1 x2 y a b} {
    for {set k $a} {$k <= $b} {incr k} {
        rect m$k $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        if {$k < $b} { rect via$k [expr {$x1 + 0.06}] [expr {$y - 0.1}] [expr {$x2 - 0.06}] [expr {$y + 0.1}] }
    }
}

proc label_on {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# The generator draws stripe k at x0 + k (l + 0.38) on metal 2 and the
# diffusion 0.095 below the cell's origin. Even stripes are drains and odd
# stripes sources. The drain bar (metal 3) runs over the upper quarter of
# the fingers, the source bar over the lower quarter, and the gate bars
# (metal 1 to 3) over the gate contacts at the ends.
proc mos {name fw l nf x0 gates} {
    global mos_y mos
    set p  [expr {$l + 0.38}]
    set yc [expr {$mos_y + $fw / 2.0}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_nmos $name w $fw l $l nf $nf guard 0 \
        topc 1 botc [expr {$gates > 1}] viagate 0
    select cell $name
    lassign [box values] llx lly urx ury
    shift [expr {$x0 + $nf * $p / 2.0 - ($llx + $urx) / 2.0}] \
          [expr {$yc + 0.095 + $fw / 2.0 + 0.275 - $ury}]
    select clear

    set half [expr {$fw >= 4.0 ? 0.5 : 0.2}]
    set mos($name,p)      $p
    set mos($name,x0)     $x0
    set mos($name,x1)     [expr {$x0 + $nf * $p}]
    set mos($name,drain)  [expr {$yc + $fw / 4.0}]
    set mos($name,src)    [expr {$yc - $fw / 4.0}]
    set mos($name,gate)   [expr {$yc + $fw / 2.0 + 0.22}]
    set mos($name,bottom) [expr {$yc - $fw / 2.0 - 0.22}]
    set mos($name,half)   $half
    set mos($name,nf)     $nf
    set mos($name,gates)  $gates

    foreach {key parity} {drain 0 src 1} {
        set y $mos($name,$key)
        set first [expr {$x0 + $parity * $p}]
        set last  [expr {$x0 + ($nf - (($nf + $parity) % 2)) * $p}]
        rect m3 [expr {$first - 0.15}] [expr {$y - $half}] [expr {$last + 0.15}] [expr {$y + $half}]
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set x [expr {$x0 + $k * $p}]
            rect via2 [expr {$x - 0.1}] [expr {$y - $half + 0.06}] [expr {$x + 0.1}] [expr {$y + $half - 0.06}]
        }
    }
}

# Gate bar from the first to the last gate, run out by `left` and `right`.
# With contacts at both ends, a second bar runs under the fingers and metal
# 3 risers just outside the end stripes tie it to the upper bar, so every
# finger is fed from both ends.
proc gate_bar {name left right} {
    global mos
    set p  $mos($name,p)
    set gy $mos($name,gate)
    set by $mos($name,bottom)
    set x0 $mos($name,x0)
    set x1 $mos($name,x1)
    set first [expr {$x0 + $p / 2.0 - 0.07}]
    set last  [expr {$x1 - $p / 2.0 + 0.07}]
    set bar1 [expr {$x0 + $p / 2.0 - 0.13 - $left}]
    set bar2 [expr {$x1 - $p / 2.0 + 0.13 + $right}]
    if {$mos($name,gates) > 1} {
        set bar1 [expr {min($bar1, $x0 - 0.75)}]
        set bar2 [expr {max($bar2, $x1 + 0.75)}]
    }

    rect m1 $bar1 [expr {$gy - 0.08}] $bar2 [expr {$gy + 0.46}]
    rect m2 $bar1 [expr {$gy + 0.11}] $bar2 [expr {$gy + 0.41}]
    rect m3 $bar1 [expr {$gy + 0.06}] $bar2 [expr {$gy + 0.56}]
    foreach via {via1 via2} {
        rect $via $first [expr {$gy + 0.16}] $last [expr {$gy + 0.36}]
    }

    if {$mos($name,gates) > 1} {
        set b1 [expr {$x0 - 0.75}]
        set b2 [expr {$x1 + 0.75}]
        rect m1 $b1 [expr {$by - 0.46}] $b2 [expr {$by + 0.08}]
        rect m2 $b1 [expr {$by - 0.41}] $b2 [expr {$by - 0.11}]
        rect m3 $b1 [expr {$by - 0.56}] $b2 [expr {$by - 0.06}]
        foreach via {via1 via2} {
            rect $via $first [expr {$by - 0.36}] $last [expr {$by - 0.16}]
        }
        foreach x [list [expr {$x0 - 0.6}] [expr {$x1 + 0.6}]] {
            rect m3 [expr {$x - 0.15}] [expr {$by - 0.56}] [expr {$x + 0.15}] [expr {$gy + 0.56}]
        }
    }
    return [expr {$gy + 0.31}]
}

# Metal 4 straps on every stripe of a bar, from the bar to y
proc straps {name key y} {
    global mos strap_w
    set p $mos($name,p)
    set parity [expr {$key eq "drain" ? 0 : 1}]
    set yb $mos($name,$key)
    set half $mos($name,half)
    set w [expr {$strap_w / 2.0}]
    set xs {}
    for {set k $parity} {$k <= $mos($name,nf)} {incr k 2} {
        set x [expr {$mos($name,x0) + $k * $p}]
        rect m4 [expr {$x - $w}] [expr {min($y, $yb - $half)}] [expr {$x + $w}] [expr {max($y, $yb + $half)}]
        rect via3 [expr {$x - 0.1}] [expr {$yb - $half + 0.06}] [expr {$x + 0.1}] [expr {$yb + $half - 0.06}]
        lappend xs $x
    }
    return $xs
}

# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------
# The middle of a resistor head lies this far beyond the end of the body
set head(rppd)  0.26
set head(rsil)  0.20

# A resistor standing upright with its lower head at x, y; returns the
# height of its upper head
proc resistor {name spec x y} {
    global head
    lassign $spec kind w l
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$kind $name w $w l $l guard 0 bar 0
    centre_cell $name $x [expr {$y + $head($kind) + $l / 2.0}]
    return [expr {$y + 2.0 * $head($kind) + $l}]
}

# Metal 2 to metal b over a head of width w
proc head_stack {spec x y b} {
    lassign $spec kind w l
    set half [expr {max($w / 2.0 - 0.1, 0.21)}]
    bar_vias [expr {$x - $half}] [expr {$x + $half}] $y 2 $b
}

# A MIM with the lower left corner of its bottom plate at x, y
proc mim {name side x y} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75.0 lmax 75.0
    set edge [expr {$side / 2.0 + 0.6}]
    centre_cell $name [expr {$x + $edge}] [expr {$y + $edge}]
    return [expr {$x + 2.0 * $edge}]
}

# One plate of a MIM out to a pad below the cell at x, y, down to metal
# `low`: the top plate through a TopMetal1 tab and a TopVia1, the bottom
# plate through a metal 5 tab
proc plate_tab {plates net x y_plate y low} {
    if {[lindex $plates 0] eq $net} {
        rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y_plate + 2.0}]
        square via5 $x $y 0.31
    } else {
        rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y_plate + 0.3}]
    }
    square m5 $x $y 0.41
    for {set k 4} {$k >= $low} {incr k -1} {
        square via$k $x $y 0.1
        square m$k $x $y 0.21
    }
}

# ----------------------------------------------------------------------------
# Heights and capacitor columns
# ----------------------------------------------------------------------------
load gain_cell
box 0um 0um 0um 0um

set rl1_w   [lindex $rl1 1]
set rl1_x   [expr {1.5 + $rl1_w / 2.0}]
set vdd_y   [expr {$n1_y + 2.0 * $head(rppd) + [lindex $rl1 2]}]
set ng3_y   [expr {$vdd_y + 2.0 * $head(rppd) + [lindex $rl4 2]}]
set via_y   [expr {$ng3_y + 1.2}]
set plate_y [expr {$via_y + 1.5}]

set cn1_x0  0.0
set cc_x0   [expr {$cn1_x0 + $cn1_side + 1.2 + $cn1_gap}]
set cc_x1   [expr {$cc_x0 + $cc_side + 1.2}]

# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------
# M2 stands under the right edge of CC, so ng2 reaches the top plate and
# xa the bottom plate of CB on short runs.
mos XM1 $m1_fw $m1_l $m1_nf 2.5 $rf_gates
set x [expr {max(max($mos(XM1,x1), $rl1_x + $rl1_w / 2.0) + $mos_gap, $cc_x1 - 4.0)}]
mos XM2 $m2_fw $m2_l $m2_nf $x $rf_gates
set x [expr {$mos(XM2,x1) + $mos_gap}]
mos XM3 $m3_fw $m3_l $m3_nf $x $rf_gates
set rst_x [expr {$mos(XM3,x1) + 1.6}]
mos XM4 $m4_fw $m4_l $m4_nf [expr {$rst_x + 3.0}] 1

# Gates: g runs out to the left edge, the others to their vertical
set g_y    [gate_bar XM1 [expr {$mos(XM1,x0) + 0.2}] 0.0]
set ng2_x  [expr {$mos(XM2,x0) - 1.2}]
set ng2_y  [gate_bar XM2 1.4 0.0]
set ng3s_y [gate_bar XM3 0.0 [expr {$rst_x - $mos(XM3,x1) + 0.3}]]
set ng4_x  [expr {$mos(XM4,x0) - 1.2}]
set ng4_y  [gate_bar XM4 1.4 0.0]

# ----------------------------------------------------------------------------
# Substrate tie and vss bus
# ----------------------------------------------------------------------------
proc vss_bus {x1 x2} {
    global vss_y
    rect psd $x1 [expr {$vss_y - 0.4}] $x2 [expr {$vss_y + 0.4}]
    rect psc [expr {$x1 + 0.15}] [expr {$vss_y - 0.15}] [expr {$x2 - 0.15}] [expr {$vss_y + 0.15}]
    bar_vias [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $vss_y 1 3
    rect m3 [expr {$x1 + 0.1}] [expr {$vss_y - 0.4}] [expr {$x2 - 0.1}] [expr {$vss_y + 0.4}]
}

foreach name {XM1 XM2 XM4} {
    foreach x [straps $name src [expr {$vss_y - 0.3}]] {
        rect via3 [expr {$x - 0.1}] [expr {$vss_y - 0.2}] [expr {$x + 0.1}] [expr {$vss_y + 0.2}]
    }
}

# ----------------------------------------------------------------------------
# RL1 from the M1 drain up to vdd, RL4 from vdd up to ng3
# ----------------------------------------------------------------------------
resistor XRL1 $rl1 $rl1_x $n1_y
head_stack $rl1 $rl1_x $n1_y 4
head_stack $rl1 $rl1_x $vdd_y 5
set n1_straps [straps XM1 drain $n1_y]

set rl4_x [expr {$mos(XM4,x1) + 2.0 + [lindex $rl4 1] / 2.0}]
resistor XRL4 $rl4 $rl4_x $vdd_y
head_stack $rl4 $rl4_x $vdd_y 5
head_stack $rl4 $rl4_x $ng3_y 4

set vdd_x2 [expr {$rl4_x + [lindex $rl4 1] / 2.0}]
rect m5 [expr {$rl1_x - $rl1_w / 2.0}] [expr {$vdd_y - 0.5}] $vdd_x2 [expr {$vdd_y + 0.5}]

# ----------------------------------------------------------------------------
# RST between ng3 and the M3 gate
# ----------------------------------------------------------------------------
set rst_top [resistor XRST $rst $rst_x $ng3s_y]
square via2 $rst_x $ng3s_y 0.1
stack $rst_x $rst_top 2 4

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# CN1: n1 on a TopMetal1 run down to the RL1 head over a drain strap, vss
# down the left edge to the bus
set cn1_x1 [mim XCN1 $cn1_side $cn1_x0 $plate_y]
set p2 [expr {2.0 * $mos(XM1,p)}]
set centre [expr {($cn1_x0 + $cn1_x1) / 2.0}]
set n1_x [expr {$mos(XM1,x0) + $p2 * round(($centre - $mos(XM1,x0)) / $p2)}]
plate_tab $cn1_plates n1 $n1_x $plate_y $n1_y 4
set cn1_vss_x 0.5
plate_tab $cn1_plates vss $cn1_vss_x $plate_y $via_y 4
rect m4 [expr {$cn1_vss_x - 0.21}] [expr {$vss_y - 0.3}] [expr {$cn1_vss_x + 0.21}] $via_y
square via3 $cn1_vss_x $vss_y 0.1

# CC: n1b on a short metal 5 tab, ng2 down to the M2 gate bar
mim XCC $cc_side $cc_x0 $plate_y
set n1b_x [expr {$cc_x0 + 2.0}]
rect m5 [expr {$n1b_x - 0.41}] [expr {$plate_y - 0.6}] [expr {$n1b_x + 0.41}] [expr {$plate_y + 0.3}]
plate_tab $cc_plates ng2 $ng2_x $plate_y $via_y 3
rect m3 [expr {$ng2_x - 0.21}] $ng2_y [expr {$ng2_x + 0.21}] $via_y

# CB: xa from the drain straps of M2 on a metal 5 jog, ng4 to the M4 gate
set cb_x0 [expr {max($cc_x1 + $cap_gap, $ng4_x + 6.0 - $cb_side - 1.2)}]
set cb_x1 [mim XCB $cb_side $cb_x0 $plate_y]
set xa_x  [expr {$cb_x0 + 1.5}]
plate_tab $cb_plates xa $xa_x $plate_y $via_y 5
set xs [straps XM2 drain [expr {$via_y + 0.2}]]
rect m5 [expr {[lindex $xs 0] - 0.3}] [expr {$via_y - 0.4}] [expr {$xa_x + 0.41}] [expr {$via_y + 0.4}]
foreach x $xs { square via4 $x $via_y 0.1 }
plate_tab $cb_plates ng4 $ng4_x $plate_y $via_y 3
rect m3 [expr {$ng4_x - 0.21}] $ng4_y [expr {$ng4_x + 0.21}] $via_y

# ng3: drain straps of M4, RST, upper head of RL4, and CG3 when drawn
set ng3_x2 $rl4_x
if {$with_cg3} {
    set cg3_x0 [expr {$cb_x1 + $cap_gap}]
    set rg3_x  [expr {max($rl4_x + [lindex $rl4 1] / 2.0 + 3.0, $cg3_x0 + 4.0)}]
    set cg3_x1 [mim XCG3 $cg3_side $cg3_x0 $plate_y]
    set ng3_x  [expr {$cg3_x0 + 2.0}]
    plate_tab $cg3_plates ng3 $ng3_x $plate_y $via_y 4
    rect m4 [expr {$ng3_x - 0.21}] $ng3_y [expr {$ng3_x + 0.21}] $via_y
    set ng3_x2 [expr {max($ng3_x2, $ng3_x)}]

    # RG3 from the CG3 bottom plate to the vss bus
    set rg3_y [expr {$ng3_y - 1.0 - [lindex $rg3 2] - 2.0 * $head(rsil)}]
    set rg3_top [resistor XRG3 $rg3 $rg3_x $rg3_y]
    plate_tab $cg3_plates ng3c $rg3_x $plate_y $via_y 4
    rect m4 [expr {$rg3_x - 0.21}] $rg3_top [expr {$rg3_x + 0.21}] $via_y
    stack $rg3_x $rg3_top 2 4
    stack $rg3_x $rg3_y 2 4
    rect m4 [expr {$rg3_x - 0.21}] [expr {$vss_y - 0.3}] [expr {$rg3_x + 0.21}] $rg3_y
    square via3 $rg3_x $vss_y 0.1
    set right_edge $cg3_x1
} else {
    set right_edge $cb_x1
}
straps XM4 drain $ng3_y
rect m4 [expr {$rst_x - 0.21}] [expr {$ng3_y - 0.3}] [expr {$ng3_x2 + 0.21}] [expr {$ng3_y + 0.3}]
rect m4 [expr {$rst_x - 0.21}] $rst_top [expr {$rst_x + 0.21}] $ng3_y

# RB2 and RB4 beside their capacitors. The lower heads are ng2 and ng4,
# which are top plates, so they are bridged on TopMetal1.
foreach {name spec x_cap net} [list XRB2 $rb2 $cc_x1 vb2 XRB4 $rb4 $cb_x1 vb4] {
    set x [expr {$x_cap + 1.5}]
    set y [expr {$plate_y + 2.0}]
    set top [resistor $name $spec $x $y]
    stack $x $y 2 5
    square m5 $x $y 0.41
    square via5 $x $y 0.31
    rect m6 [expr {$x_cap - 3.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    stack $x $top 2 3
    set res_top($net) $top
}

vss_bus 0.0 [expr {max($right_edge, $mos(XM4,x1) + 1.0) - 0.5}]

# ----------------------------------------------------------------------------
# Labels: ports in the schematic's order, then inner nets
# ----------------------------------------------------------------------------
set ports [list \
    vdd  metal5 $rl1_x $vdd_y \
    vss  metal3 1.0 $vss_y \
    g    metal3 [expr {$mos(XM1,x0) - 0.3}] $g_y \
    n1   metal3 [expr {$mos(XM1,x0)}] $mos(XM1,drain) \
    n1b  metal5 $n1b_x [expr {$plate_y - 0.3}] \
    xa   metal5 $xa_x $via_y \
    xb   metal3 [expr {$mos(XM3,x0) + $mos(XM3,p)}] $mos(XM3,src) \
    d    metal3 [expr {$mos(XM3,x0)}] $mos(XM3,drain) \
    vb2  metal3 [expr {$cc_x1 + 1.5}] $res_top(vb2) \
    vb4  metal3 [expr {$cb_x1 + 1.5}] $res_top(vb4) \
]
set index 1
foreach {net layer x y} $ports {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}
label_on ng2 metal3 $ng2_x [expr {($ng2_y + $via_y) / 2.0}]
label_on ng3 metal4 [expr {($rst_x + $ng3_x2) / 2.0}] $ng3_y
label_on ng4 metal3 $ng4_x [expr {($ng4_y + $via_y) / 2.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "gain_cell: bbox [box values]"
gds write gain_cell.gds
quit -noprompt
