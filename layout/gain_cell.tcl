# ============================================================================
# gain_cell.tcl         gain cell of the distributed amplifier, drawn
# ============================================================================
# Run from build/layout with the kit's magicrc. Every length is in um.

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Transistors as finger width, length and finger count. The RF devices are
# single fingers in the schematic (m), drawn here as one row of equal fingers.
set m1_fw       2.0     ;# M1, 25 fingers, gm 28 mS at 5.2 mA
set m1_l        0.13
set m1_nf       25
set m2_fw       6.5     ;# M2, VDSsat low enough for 100 mV margin at 1.08 V
set m2_l        0.13
set m2_nf       16
set m3_fw       5.0     ;# M3, VGS3 low enough to leave room for the booster drop
set m3_l        0.13
set m3_nf       40
set m4_fw       2.0     ;# M4, booster at 0.70 mA
set m4_l        0.13
set m4_nf       16

# Resistors as {kind w l}
set rl1         {rppd 20.0 6.33}    ;# 82 ohm at the M1 drain, damps the pi interstage
set rb2         {rppd 0.5 19.2}     ;# 10 kohm, 8 MHz with CC
set rl4         {rsil 3.0 17.2}     ;# 40 ohm at 27 C, lowest when cold
set rb4         {rppd 0.5 38.6}     ;# 20 kohm, 8 MHz with CB
set rst         {rsil 1.0 1.6}      ;# 20 ohm gate stopper

# MIM capacitors as side
set cn1_side    12.7    ;# 245 fF, first leg of the pi interstage
set cc_side     32.9    ;# 1.62 pF
set cb_side     27.1    ;# 1.1 pF

# ----------------------------------------------------------------------------
# Resistance of the gate feeds
# ----------------------------------------------------------------------------
# Maxima of the process specification, in ohm per square and ohm per cut
set rs_m1       0.135
set rs_mx       0.103   ;# metal 2 to metal 5
set rs_tm1      0.021
set r_cont      20.0    ;# poly contact
set r_via       20.0    ;# via 1 to via 4
set r_topvia    4.0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# vss runs on TopMetal1 along the bottom edge and vdd on TopMetal1 up the
# left edge. The transistors stand on the vss bus, with M3 turned over at
# the right edge (drains down) so that d, xb and xa leave on that edge. The
# capacitors lie above, and the ng3 run goes under CN1 and M2.
set ring_w      0.6     ;# substrate ring around the cell
set vss_h       2.5     ;# vss bus
set vdd_w       2.0     ;# vdd bus
set trunk_h     0.6     ;# gate trunks, metal 1 and 2
set run_h       1.0     ;# ng3 run on metal 2, and the g port
set run_gap     0.7     ;# from the ng3 run up to the M2 trunk
set trunk_gap   1.13    ;# from a trunk to the diffusion, past the gate bar
set riser_gap   0.75    ;# from an end stripe to its gate riser
set riser_w     0.6
set run_y       3.0     ;# bottom of the ng3 run and of the g trunk
set bus_h       3.0     ;# d and xb buses, metal 3 to 5
set m1_x0       2.6
set rl1_x       1.5
set cn1_gap     1.0     ;# between RL1 and CN1
set tm1_gap     1.64    ;# TopMetal1 space
set head_bar    0.65    ;# half height of the n1 bars over the RL1 head
set n1_rise     0.5     ;# and their rise over RL1, for the current beyond M1

# Share of each drain or source stripe under its own strip, and share that
# keeps the kit's metal 2 and via 1, both counted from the strip's end.
# Metal 2 and strips side by side on drain and source stripes set most of a
# device's drain to source capacitance, so each share is only what the
# current needs. Metal 1 alone carries the far end of a stripe at up to
# 0.5 mA/um, and a strip's lowest layer takes most of the current where the
# strip begins, because the vias to the layer above share it out slowly.
set own_part    {XM1 0.58 XM2 0.62 XM3 0.5  XM4 0.35}
set kit_cover   {XM1 0.72 XM2 0.8  XM3 0.55 XM4 0.4}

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

# Cuts that Magic puts in a via area of one side, as its cifout rules do:
# vias 1 to 4 of 0.19 at 0.22 (0.29 in arrays of 4 by 4 and more),
# TopVia1 of 0.42 at 0.42 with a border of 0.1
proc cuts {level w h} {
    if {$level == 5} {
        set size 0.42; set sep 0.42; set border 0.1
    } else {
        set size 0.19; set sep 0.22; set border 0.005
        if {$w > 1.42 && $h > 1.42} { set sep 0.29 }
    }
    set nx [expr {int(($w - 2.0 * $border + $sep) / ($size + $sep) + 1e-6)}]
    set ny [expr {int(($h - 2.0 * $border + $sep) / ($size + $sep) + 1e-6)}]
    return [expr {max($nx, 0) * max($ny, 0)}]
}

# Metals a to b over a rectangle with via arrays between them; returns the
# cut count of each level. TopVia1 keeps 0.32 inside TopMetal1.
proc via_block {x1 y1 x2 y2 a b} {
    set counts {}
    for {set k $a} {$k <= $b} {incr k} { rect m$k $x1 $y1 $x2 $y2 }
    for {set k $a} {$k < $b} {incr k} {
        set in [expr {$k == 5 ? 0.32 : 0.06}]
        set vx1 [expr {$x1 + $in}]; set vy1 [expr {$y1 + $in}]
        set vx2 [expr {$x2 - $in}]; set vy2 [expr {$y2 - $in}]
        rect via$k $vx1 $vy1 $vx2 $vy2
        lappend counts [cuts $k [expr {$vx2 - $vx1}] [expr {$vy2 - $vy1}]]
    }
    return $counts
}

proc label_on {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

# Resistance of a run over parallel layers, each {layer width}
proc run_r {length layers} {
    global rs_m1 rs_mx rs_tm1
    set g 0.0
    foreach {layer width} $layers {
        set rs [expr {$layer == 1 ? $rs_m1 : ($layer == 6 ? $rs_tm1 : $rs_mx)}]
        set g [expr {$g + $width / ($length * $rs)}]
    }
    return [expr {1.0 / $g}]
}

proc par {a b} { return [expr {$a * $b / ($a + $b)}] }

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# The generator draws stripe k at x0 + k (l + 0.38) on metal 1 and 2, over
# the diffusion from yd to yd + fw. Even stripes are drains. Each stripe
# gets a strip on the metals in `layers` over the part of it nearer its bus,
# with vias along, and the strip runs on to its bus (to y `up` or `down`,
# drains up when dir is 1). Drain and source strips run side by side only
# over the middle of the fingers, and each widens to 0.78 past the ends of
# the others. The gate bars lie over the gate contacts; with contacts at both
# ends, risers outside the end stripes join both bars to a trunk on the
# source side, so the gate net reaches both ends of the bars. These bars are
# metal 1 only, because metal 2 under the crossing strips would add more
# capacitance than its lower resistance is worth.
proc mos {name fw l nf x0 yd gates dir layers down up} {
    global mos trunk_h own_part kit_cover riser_gap riser_w
    set p  [expr {$l + 0.38}]
    set x1 [expr {$x0 + $nf * $p}]
    set yt [expr {$yd + $fw}]
    set cover [expr {round(100.0 * [dict get $kit_cover $name])}]
    if {$dir > 0} { set drain_cover -$cover; set source_cover +$cover } \
    else { set drain_cover +$cover; set source_cover -$cover }
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_nmos $name w $fw l $l nf $nf guard 0 \
        topc 1 botc [expr {$gates > 1}] viagate 0 viadrn $drain_cover viasrc $source_cover
    select cell $name
    lassign [box values] llx lly urx ury
    shift [expr {$x0 + $nf * $p / 2.0 - ($llx + $urx) / 2.0}] [expr {$yt + 0.37 - $ury}]
    select clear

    # Strips. The kit's metal 2 stops 0.13 inside the diffusion at the
    # strip's end, so a patch carries it on to the end of the stripe and
    # lets the strip's vias reach that far.
    set part [expr {[dict get $own_part $name] * ($fw - 0.06)}]
    set kit_m2 [expr {0.13 + [dict get $kit_cover $name] * ($fw - 0.06)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $p}]
        set way [expr {$k % 2 ? -$dir : $dir}]
        if {$way > 0} {
            set n1 [expr {$yt - 0.03 - $part}]
            set n2 [expr {max($n1, $yd + 0.03 + $part + 0.24)}]
            set w1 $n2; set w2 $up
            set v1 [expr {max($n1 + 0.05, $yt - $kit_m2 + 0.05)}]; set v2 [expr {$yt - 0.08}]
            rect m2 [expr {$x - 0.1}] [expr {$yt - 0.2}] [expr {$x + 0.1}] [expr {$yt - 0.03}]
        } else {
            set n2 [expr {$yd + 0.03 + $part}]
            set n1 [expr {min($n2, $yt - 0.03 - $part - 0.24)}]
            set w1 $down; set w2 $n1
            set v1 [expr {$yd + 0.08}]; set v2 [expr {min($n2 - 0.05, $yd + $kit_m2 - 0.05)}]
            rect m2 [expr {$x - 0.1}] [expr {$yd + 0.03}] [expr {$x + 0.1}] [expr {$yd + 0.2}]
        }
        foreach m $layers {
            rect m$m [expr {$x - 0.15}] $n1 [expr {$x + 0.15}] $n2
            rect m$m [expr {$x - 0.39}] $w1 [expr {$x + 0.39}] $w2
            rect via[expr {$m - 1}] [expr {$x - 0.1}] $v1 [expr {$x + 0.1}] $v2
        }
    }

    # Gate bars over the contact rows, and risers and trunk
    set reach [expr {$riser_gap + $riser_w}]
    set xa [expr {$x0 - $reach}]
    set xb [expr {$gates > 1 ? $x1 + $reach : $x1 + 0.3}]
    set gy [expr {$yt + 0.22}]
    set by [expr {$yd - 0.22}]
    rect m1 $xa [expr {$gy - 0.08}] $xb [expr {$gy + 0.46}]
    if {$gates == 1} {
        rect m2 $xa [expr {$gy + 0.11}] $xb [expr {$gy + 0.61}]
        rect via1 [expr {$xa + 0.06}] [expr {$gy + 0.16}] [expr {$xb - 0.06}] [expr {$gy + 0.41}]
    }
    set mos($name,gy) $gy
    if {$gates > 1} {
        rect m1 $xa [expr {$by - 0.46}] $xb [expr {$by + 0.08}]
        if {$dir > 0} {
            set t2 [expr {$by - 0.91}]; set t1 [expr {$t2 - $trunk_h}]
            set r1 $t1; set r2 [expr {$gy + 0.61}]
        } else {
            set t1 [expr {$gy + 0.91}]; set t2 [expr {$t1 + $trunk_h}]
            set r1 [expr {$by - 0.61}]; set r2 $t2
        }
        foreach m {m1 m2} {
            rect $m $xa $t1 $xb $t2
            rect $m $xa $r1 [expr {$x0 - $riser_gap}] $r2
            rect $m [expr {$x1 + $riser_gap}] $r1 $xb $r2
        }
        rect via1 [expr {$xa + 0.06}] [expr {$t1 + 0.06}] [expr {$xb - 0.06}] [expr {$t2 - 0.06}]
        rect via1 [expr {$xa + 0.06}] [expr {$r1 + 0.06}] [expr {$x0 - $riser_gap - 0.06}] [expr {$r2 - 0.06}]
        rect via1 [expr {$x1 + $riser_gap + 0.06}] [expr {$r1 + 0.06}] [expr {$xb - 0.06}] [expr {$r2 - 0.06}]
        set mos($name,t1) $t1
        set mos($name,t2) $t2
        set mos($name,by) $by
    }
    set mos($name,x0) $x0
    set mos($name,x1) $x1
    set mos($name,xa) $xa
    set mos($name,xb) $xb
    set mos($name,nf) $nf
}

# Gate feed of an RF device entered at its left riser at height y, with
# `common` ohms before that point. The left riser up to the farther bar is in
# parallel with the way round through the trunk and the right riser; the two
# bars, fed from both ends, count as R/12 each and in parallel; then the
# poly contacts of both ends.
proc gate_feed {name y common} {
    global mos r_cont trunk_h
    set far [expr {abs($y - $mos($name,by)) > abs($y - $mos($name,gy)) ? $mos($name,by) : $mos($name,gy)}]
    set tc [expr {($mos($name,t1) + $mos($name,t2)) / 2.0}]
    set riser {1 0.6 2 0.6}
    set left [run_r [expr {max(abs($far - $y), 0.1)}] $riser]
    set right [expr {[run_r [expr {max(abs($tc - $y), 0.1)}] $riser] \
        + [run_r [expr {$mos($name,xb) - $mos($name,xa)}] [list 1 $trunk_h 2 $trunk_h]] \
        + [run_r [expr {abs($far - $tc)}] $riser]}]
    set bar [run_r [expr {$mos($name,xb) - $mos($name,xa)}] {1 0.54}]
    return [expr {$common + [par $left $right] + [par $bar $bar] / 12.0 \
        + $r_cont / (2.0 * $mos($name,nf))}]
}

# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------
# The middle of a resistor head lies this far beyond the end of the body
set head(rppd)  0.26
set head(rsil)  0.20

# A resistor standing upright with its lower head at x, y, or lying with
# its left head there; returns the height or x of its other head
proc resistor {name spec x y {lying 0}} {
    global head
    lassign $spec kind w l
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$kind $name w $w l $l guard 0 bar 0
    set mid [expr {$head($kind) + $l / 2.0}]
    if {$lying} {
        select cell $name
        rotate 90
        centre_cell $name [expr {$x + $mid}] $y
        return [expr {$x + 2.0 * $mid}]
    }
    centre_cell $name $x [expr {$y + $mid}]
    return [expr {$y + 2.0 * $mid}]
}

# Bars on metal 3 to b over a head of a resistor of width w at x, y, from
# `half` below it to `half` + `rise` above, joined to the head's own metal 2
# by a row of via 2
proc head_bars {w x y b half {rise 0.0}} {
    set x1 [expr {$x - $w / 2.0 + 0.05}]
    set x2 [expr {$x + $w / 2.0 - 0.05}]
    rect via2 [expr {$x1 + 0.05}] [expr {$y - 0.1}] [expr {$x2 - 0.05}] [expr {$y + 0.1}]
    return [via_block $x1 [expr {$y - $half}] $x2 [expr {$y + $half + $rise}] 3 $b]
}

# TopVia1 over a rectangle, with its metal 5 and TopMetal1 0.32 around it;
# returns the cut count
proc topvia {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect via5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    return [cuts 5 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# A head of a narrow resistor up to TopMetal1, with a pad of half side `pad`
proc head_tm1 {x y pad} {
    square m2 $x $y 0.21
    square via2 $x $y 0.1
    foreach m {3 4} { rect m$m [expr {$x - 0.21}] [expr {$y - 0.31}] [expr {$x + 0.21}] [expr {$y + 0.31}] }
    square via3 $x $y 0.1
    square via4 $x $y 0.1
    square m5 $x $y 0.31
    square via5 $x $y 0.31
    square m6 $x $y $pad
}

# A MIM with the lower left corner of its bottom plate at x, y; the plate
# is side + 1.2 wide, its TopMetal1 0.8 inside
proc mim {name side x y} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75.0 lmax 75.0
    set edge [expr {$side / 2.0 + 0.6}]
    centre_cell $name [expr {$x + $edge}] [expr {$y + $edge}]
    return [expr {$x + 2.0 * $edge}]
}

# Substrate ring, p+ with a contact row under metal 1. Magic grows its pSD
# by 0.03, so it is drawn that much inside the cell's edge.
proc ring {x1 y1 x2 y2 w} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect m1 [expr {$a + 0.09}] [expr {$b + 0.09}] [expr {$c - 0.09}] [expr {$d - 0.09}]
    }
}

# ----------------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------------
load gain_cell
box 0um 0um 0um 0um

set run_y2  [expr {$run_y + $run_h}]
set m1_yd   [expr {$run_y2 + $trunk_gap}]
set m2_yd   [expr {$run_y2 + $run_gap + $trunk_h + $trunk_gap}]
set m4_yd   [expr {$run_y2 + 0.6}]
set d_y1    $run_y
set d_y2    [expr {$run_y + $bus_h}]
set m3_yd   [expr {$d_y2 + 0.4}]
set n1_y    [expr {$m1_yd + $m1_fw + 1.5}]
set vdd1_y  [expr {$n1_y + 2.0 * $head(rppd) + [lindex $rl1 2]}]
set rl4_y   [expr {$vdd1_y + 0.7 + [lindex $rl4 1] / 2.0 + 0.3}]
set xa_y1   [expr {$m2_yd + $m2_fw + 0.95}]
set xa_y2   [expr {$xa_y1 + 3.0}]
set cc_y    [expr {$rl4_y + [lindex $rl4 1] / 2.0 + 0.32 + $tm1_gap - 0.8}]
set xb_y1   [expr {$m3_yd + $m3_fw + $trunk_gap + $trunk_h + 0.4}]
set xb_y2   [expr {$xb_y1 + $bus_h}]
set tab_y   [expr {$xb_y2 + 2.5}]
set cb_y    [expr {max($xa_y2 - 0.5, $xb_y2 + 1.45)}]

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
# Risers reach this far beyond the end stripes of a transistor
set reach   [expr {$riser_gap + $riser_w}]
set rl1_w   [lindex $rl1 1]
set rl1_xc  [expr {$rl1_x + $rl1_w / 2.0}]
set rl4_x   [expr {$rl1_x + 0.3}]
set cn1_x0  [expr {$rl1_x + $rl1_w + $cn1_gap}]
set cn1_x1  [expr {$cn1_x0 + $cn1_side + 1.2}]
set ng2_x1  [expr {$cn1_x1 - 0.8 + $tm1_gap + 0.2}]
set ng2_x2  [expr {$ng2_x1 + 1.8}]
set p       [expr {$m2_l + 0.38}]
set m2_x0   [expr {$ng2_x2 + 0.3 + $reach}]
set m2_x1   [expr {$m2_x0 + $m2_nf * $p}]
set ng4_x   [expr {$m2_x1 + $reach + 0.95}]
set m4_x0   [expr {$ng4_x + 1.4}]
set m4_x1   [expr {$m4_x0 + $m4_nf * $p}]
set rise_x  [expr {$m4_x1 + 1.2}]
set rst_x   [expr {$rise_x + 1.4}]
set m3_x0   [expr {$rst_x + 0.5 + 0.5 + $reach}]
set m3_x1   [expr {$m3_x0 + $m3_nf * $p}]
# CC keeps 3 um from the vdd bus, which faces both of its plates
set cc_x0   [expr {$vdd_w + 3.0}]
set cc_x1   [expr {$cc_x0 + $cc_side + 1.2}]
set cb_x0   [expr {$cc_x1 + 2.5}]
set cb_x1   [expr {$cb_x0 + $cb_side + 1.2}]
set rb4_x   [expr {$cb_x0 + 1.7}]
set width   [snap [expr {max($m3_x1 + $reach + 0.3 + $ring_w, $cb_x1 + 2.0,
                             $rb4_x + 2.0 * $head(rppd) + [lindex $rb4 2] + 1.5)}]]

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
set ng3_bar [expr {$m4_yd + $m4_fw + 1.1}]
mos XM1 $m1_fw $m1_l $m1_nf $m1_x0 $m1_yd 2 1 {3 4} 0.3 [expr {$n1_y - $head_bar + 0.3}]
mos XM2 $m2_fw $m2_l $m2_nf $m2_x0 $m2_yd 2 1 {3 4} 0.3 [expr {$xa_y1 + 0.3}]
mos XM4 $m4_fw $m4_l $m4_nf $m4_x0 $m4_yd 1 1 {3} 0.3 [expr {$ng3_bar + 0.3}]
mos XM3 $m3_fw $m3_l $m3_nf $m3_x0 $m3_yd 2 -1 {3} [expr {$d_y2 - 0.3}] [expr {$xb_y1 + 0.3}]

# ----------------------------------------------------------------------------
# vss bus and substrate ring
# ----------------------------------------------------------------------------
rect m6 0 0 $width $vss_h
foreach {x1 x2} [list [expr {$m1_x0 - 1.1}] [expr {$mos(XM1,x1) + 1.1}] $cn1_x0 $cn1_x1 \
        [expr {$m2_x0 - 0.5}] [expr {$m2_x1 + 0.5}] [expr {$m4_x0 - 0.5}] [expr {$m4_x1 + 0.5}]] {
    via_block $x1 0.3 $x2 $vss_h 3 6
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 1.2} {set x [expr {$x + 4.0}]} {
        via_block $x 0.1 [expr {$x + 1.0}] 0.9 1 3
    }
}

# ----------------------------------------------------------------------------
# RL1 from the M1 drains up to vdd, RL4 lying above it from vdd to ng3
# ----------------------------------------------------------------------------
resistor XRL1 $rl1 $rl1_xc $n1_y
head_bars $rl1_w $rl1_xc $n1_y 4 $head_bar $n1_rise
foreach m {3 4} { rect m$m 0 [expr {$n1_y - $head_bar}] [expr {$rl1_x + 0.5}] [expr {$n1_y + $head_bar}] }
head_bars $rl1_w $rl1_xc $vdd1_y 5 0.4
topvia [expr {$rl1_x + 0.37}] [expr {$vdd1_y - 0.4}] [expr {$rl1_x + $rl1_w - 0.37}] [expr {$vdd1_y + 0.4}]
rect m6 0 [expr {$vdd1_y - 1.0}] [expr {$rl1_x + $rl1_w - 0.05}] [expr {$vdd1_y + 1.0}]

set rl4_half [expr {[lindex $rl4 1] / 2.0 - 0.1}]
set rl4_x2  [resistor XRL4 $rl4 $rl4_x $rl4_y 1]
rect via2 [expr {$rl4_x - 0.1}] [expr {$rl4_y - $rl4_half + 0.1}] [expr {$rl4_x + 0.1}] [expr {$rl4_y + $rl4_half - 0.1}]
via_block [expr {$rl4_x - 0.35}] [expr {$rl4_y - $rl4_half}] [expr {$rl4_x + 0.35}] [expr {$rl4_y + $rl4_half}] 3 5
topvia [expr {$rl4_x - 0.35}] [expr {$rl4_y - $rl4_half}] [expr {$rl4_x + 0.35}] [expr {$rl4_y + $rl4_half}]
rect m6 0 [expr {$rl4_y - $rl4_half - 0.32}] [expr {$rl4_x + 0.67}] [expr {$rl4_y + $rl4_half + 0.32}]

# ----------------------------------------------------------------------------
# ng3 run from RL4 under CN1 and M2 to M4 and RST
# ----------------------------------------------------------------------------
set run_x   [expr {($cn1_x0 + $cn1_x1) / 2.0}]
rect m2 [expr {$rl4_x2 - 0.15}] [expr {$rl4_y - $rl4_half}] [expr {$rl4_x2 + 0.6}] [expr {$rl4_y + $rl4_half}]
rect m2 [expr {$rl4_x2 - 0.15}] [expr {$rl4_y - 0.5}] [expr {$run_x + 0.5}] [expr {$rl4_y + 0.5}]
rect m2 [expr {$run_x - 0.5}] $run_y [expr {$run_x + 0.5}] [expr {$rl4_y + 0.5}]
rect m2 [expr {$run_x - 0.5}] $run_y [expr {$rise_x + 0.3}] $run_y2
rect m2 [expr {$rise_x - 0.5}] $run_y [expr {$rise_x + 0.5}] $ng3_bar
via_block [expr {$rise_x - 0.5}] [expr {$ng3_bar - 0.9}] [expr {$rise_x + 0.5}] [expr {$ng3_bar + 0.6}] 2 3

# M4 drains and RST
set rst_top [resistor XRST $rst $rst_x [expr {$ng3_bar + 0.3}]]
rect m3 [expr {$m4_x0 - 0.39}] $ng3_bar [expr {$rise_x + 0.5}] [expr {$ng3_bar + 1.2}]
rect m3 [expr {$m4_x0 - 0.39}] $ng3_bar [expr {$rst_x + 0.4}] [expr {$ng3_bar + 0.6}]
square via2 $rst_x [expr {$ng3_bar + 0.3}] 0.1

# RST to the left riser of M3
foreach m {m1 m2} {
    rect $m [expr {$rst_x - 0.4}] [expr {$rst_top - 0.25}] [expr {$m3_x0 - $riser_gap}] [expr {$rst_top + 0.25}]
}

# ----------------------------------------------------------------------------
# M3 drain and source buses to the right edge
# ----------------------------------------------------------------------------
via_block [expr {$m3_x0 - 0.39}] $d_y1 $width $d_y2 3 5
via_block [expr {$m3_x0 - 0.39}] $xb_y1 $width $xb_y2 3 5

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# CN1 beside RL1: n1 on TopMetal1 to the RL1 head, vss down to the bus
set cn1_y   [expr {$run_y2 + 0.5}]
mim XCN1 $cn1_side $cn1_x0 $cn1_y
rect m5 $cn1_x0 0.3 $cn1_x1 [expr {$cn1_y + 0.5}]
rect m6 [expr {$rl1_x + $rl1_w - 2.0}] [expr {$n1_y - 0.82}] [expr {$cn1_x0 + 2.0}] [expr {$n1_y + 0.82}]
via_block [expr {$rl1_x + $rl1_w - 1.7}] [expr {$n1_y - 0.65}] [expr {$rl1_x + $rl1_w - 0.05}] [expr {$n1_y + 0.65}] 4 6

# CC above RL4: n1b to the left edge, ng2 down its right side to M2
mim XCC $cc_side $cc_x0 $cc_y
rect m5 0 [expr {$cc_y + 6.0}] [expr {$cc_x0 + 1.0}] [expr {$cc_y + 8.0}]
set ng2_y2  [expr {$mos(XM2,gy) + 0.61}]
set ng2_y1  [expr {$ng2_y2 - 6.0}]
rect m6 $ng2_x1 $ng2_y1 $ng2_x2 [expr {$cc_y + 3.0}]
rect m6 [expr {$cc_x1 - 2.0}] [expr {$cc_y + 0.8}] $ng2_x2 [expr {$cc_y + 3.0}]
set ng2_cuts [via_block $ng2_x1 $ng2_y1 $ng2_x2 $ng2_y2 2 6]
foreach m {m1 m2} { rect $m [expr {$ng2_x2 - 0.3}] $ng2_y1 [expr {$m2_x0 - $riser_gap}] $ng2_y2 }
rect via1 [expr {$ng2_x2 - 0.24}] [expr {$ng2_y1 + 0.06}] [expr {$m2_x0 - $riser_gap - 0.06}] [expr {$ng2_y2 - 0.06}]

# CB over M2: its bottom plate takes the M2 drains and runs on to the right
# edge as xa, its top plate feeds the M4 gate down its left side
set bar_x1  [expr {$m2_x0 - 0.39}]
set bar_x2  [expr {$m2_x1 + 0.39}]
via_block $bar_x1 $xa_y1 $bar_x2 $xa_y2 3 5
mim XCB $cb_side $cb_x0 $cb_y
rect m5 [expr {$cb_x1 - 1.0}] $tab_y $width [expr {$tab_y + 6.2}]

# The bar's metal 5 rises into the plate, and up the plate's left side where
# the plate starts right of the bar's left end, so that the 6 mA does not
# cross into the plate through a short edge.
rect m5 $bar_x1 $xa_y1 $bar_x2 [expr {$cb_y + 0.5}]
if {$cb_x0 > $bar_x1} { rect m5 $bar_x1 $xa_y1 [expr {$cb_x0 + 0.5}] [expr {min($cb_y + 2.0, $cc_y - 0.6)}] }
set ng4_y   [expr {$xa_y1 + 0.6}]
rect m6 [expr {$ng4_x - 0.82}] [expr {$ng4_y - 0.82}] [expr {$ng4_x + 0.82}] [expr {$cb_y + 2.0}]
via_block [expr {$ng4_x - 0.65}] [expr {$ng4_y - 0.65}] [expr {$ng4_x + 0.65}] [expr {$ng4_y + 0.65}] 1 6
foreach m {m1 m2} { rect $m [expr {$ng4_x - 0.3}] $mos(XM4,gy) [expr {$ng4_x + 0.3}] $ng4_y }
rect m1 [expr {$ng4_x - 0.3}] [expr {$mos(XM4,gy) - 0.08}] $mos(XM4,xa) [expr {$mos(XM4,gy) + 0.46}]
rect m2 [expr {$ng4_x - 0.3}] [expr {$mos(XM4,gy) + 0.11}] $mos(XM4,xa) [expr {$mos(XM4,gy) + 0.61}]

# RB2 between CC and CB and RB4 lying above CB, bridged on TopMetal1 to
# their plates
set rb2_x   [expr {$cc_x1 + 0.7}]
set rb2_y   [expr {$cc_y + 1.5}]
set rb2_top [resistor XRB2 $rb2 $rb2_x $rb2_y]
head_tm1 $rb2_x $rb2_y 0.82
rect m6 [expr {$cc_x1 - 2.0}] [expr {$rb2_y - 0.82}] [expr {$rb2_x + 0.63}] [expr {$rb2_y + 0.82}]
set rb4_y   [expr {$cb_y + $cb_side + 1.2 + 1.2}]
set rb4_end [resistor XRB4 $rb4 $rb4_x $rb4_y 1]
head_tm1 $rb4_x $rb4_y 0.82
rect m6 [expr {$rb4_x - 0.82}] [expr {$cb_y + $cb_side}] [expr {$rb4_x + 0.82}] $rb4_y

set height  [snap [expr {max($cc_y + $cc_side + 1.2, $rb2_top, $rb4_y) + 1.0 + $ring_w}]]
rect m2 [expr {$rb2_x - 0.2}] [expr {$rb2_top - 0.2}] [expr {$rb2_x + 0.2}] $height
rect m2 [expr {$rb4_end - 0.2}] [expr {$rb4_y - 0.2}] $width [expr {$rb4_y + 0.2}]

# ----------------------------------------------------------------------------
# vdd bus, ring and trunks out to their ports
# ----------------------------------------------------------------------------
rect m6 0 [expr {$vdd1_y - 1.0}] $vdd_w $height
ring 0.03 0.03 [expr {$width - 0.03}] [expr {$height - 0.03}] $ring_w
rect m2 0 $run_y $mos(XM1,xa) $run_y2
rect m1 [expr {$ring_w + 0.3}] $run_y $mos(XM1,xa) $run_y2

# ----------------------------------------------------------------------------
# Gate feed resistance
# ----------------------------------------------------------------------------
proc via_r {counts} {
    global r_via r_topvia
    set r 0.0
    set level 2
    foreach n $counts {
        set r [expr {$r + ($level == 5 ? $r_topvia : $r_via) / $n}]
        incr level
    }
    return $r
}

set tc [expr {($mos(XM1,t1) + $mos(XM1,t2)) / 2.0}]
set feed(g) [gate_feed XM1 $tc [run_r [expr {$mos(XM1,xa) - 0.1}] [list 2 $run_h]]]
set ng2_yc [expr {($ng2_y1 + $ng2_y2) / 2.0}]
set feed(ng2) [gate_feed XM2 $ng2_yc [expr {[run_r [expr {$cc_y + 2.0 - $ng2_yc}] [list 6 [expr {$ng2_x2 - $ng2_x1}]]] \
    + [via_r $ng2_cuts] + [run_r [expr {$m2_x0 - $riser_gap - $ng2_x2}] [list 1 [expr {$ng2_y2 - $ng2_y1}] 2 [expr {$ng2_y2 - $ng2_y1}]]]}]]
set feed(ng3s) [gate_feed XM3 $rst_top [run_r [expr {$m3_x0 - $riser_gap - $rst_x}] {1 0.5 2 0.5}]]

proc sig4 {v} { return [format %.*f [expr {max(3 - int(floor(log10($v))), 0)}] $v] }
set out [open gain_cell_gate_feed.txt w]
foreach net {g ng2 ng3s} {
    puts $out "$net [sig4 $feed($net)]"
    puts "gain_cell: gate feed $net [sig4 $feed($net)] ohm"
}
close $out

# ----------------------------------------------------------------------------
# Labels: ports in the schematic's order, then inner nets
# ----------------------------------------------------------------------------
set ports [list \
    vdd  metal6 0.1 [expr {$vdd1_y - 0.8}] \
    vss  metal6 0.1 [expr {$vss_h / 2.0}] \
    g    metal2 0.1 [expr {$run_y + 0.5}] \
    n1   metal4 0.1 $n1_y \
    n1b  metal5 0.1 [expr {$cc_y + 7.0}] \
    xa   metal5 [expr {$width - 0.1}] [expr {$tab_y + 3.1}] \
    xb   metal4 [expr {$width - 0.1}] [expr {($xb_y1 + $xb_y2) / 2.0}] \
    d    metal4 [expr {$width - 0.1}] [expr {($d_y1 + $d_y2) / 2.0}] \
    vb2  metal2 $rb2_x [expr {$height - 0.1}] \
    vb4  metal2 [expr {$width - 0.1}] $rb4_y \
]
set index 1
foreach {net layer x y} $ports {
    label_on $net $layer $x $y
    port make $index
    incr index
}
label_on vdd metal6 [expr {$vdd_w / 2.0}] [expr {$height - 0.1}]
port make 1
label_on vss metal6 [expr {$width - 0.1}] [expr {$vss_h / 2.0}]
port make 2
label_on ng2 metal6 [expr {($ng2_x1 + $ng2_x2) / 2.0}] [expr {$cc_y + 2.0}]
label_on ng3 metal2 $run_x $rl4_y
label_on ng3s metal2 [expr {$rst_x + 0.2}] $rst_top
label_on ng4 metal2 $ng4_x [expr {$ng4_y - 1.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "gain_cell: bbox [box values]"
gds write gain_cell.gds
quit -noprompt
