# ============================================================================
# bias_mirror.tcl       bias DAC, gate biases and half step, drawn
# ============================================================================
# Run from build/layout with the kit's magicrc. Every length is in um.

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
set unit_w      2.0     ;# DAC unit, one 2u/4u finger at 2 uA
set unit_l      4.0
set unit_rows   4
set unit_cols   20
set sw_w        1.0     ;# DAC switches, a finger a unit
set sw_l        0.13
set msb_nf      18
set copy_w      4.0     ;# MPD, MO1, MO2 and MO4 fingers
set copy_l      1.0
set half_w      10.0    ;# MPH and MPHO fingers
set half_l      1.0
set mph_nf      25
set mpho_nf     {59 42 43}
set sink_nf     {24 23}         ;# MSK rows
set sink_sw_nf  47
set mv1         {2.0 0.13 2}    ;# gate-bias diodes, w l devices
set mv2         {6.5 0.13 4}
set mv4         {2.0 0.13 1}
set sense_wl    2.0     ;# MPB, MNDT and MNCP, 2u/2u
set logic_w     1.0     ;# test-mode switches and half-step logic
set logic_wn    0.5
set gate_sw_w    2.0     ;# MTH and MTHP fingers, four each
set logic_l     0.13
set cap_side    26.0
set res_w       0.5
set rt_l        24.0
set rb_l        90.0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set dac_x0      6.0
set dac_y0      0.0
set dac_dy      4.6
set dac_dx      9.8     ;# pitch of the two-unit instances
set dac_shift   2.45    ;# offset from row to row, keeps drain verticals apart
set sink_y      [list -4.6 -9.2]
set row_b       19.5
set nwell_y     [list 23.2 86.1]
set nwell_x     [list -1.0 135.0]
set row_c       26.5
set small_gap   2.6
set logic_x     70.0
set logic_gap   4.0
set logic_shift 2.25    ;# PMOS against NMOS, puts their verticals apart
set copy_y0     32.7
set copy_dy     6.2
set copy_xc     67.5
set row_h       [list 66.7 78.9]
set ntap_c      [list 29.6 35.8 42.0 48.2 54.4 60.6 72.8 85.0]
set ptap_y      [list -11.5 -6.9 -2.3 2.3 6.9 11.5 16.1 21.9]
set diode_x     137.0
set diode_dx    2.0
set res_x       [list 148.5 151.5 154.5]
set cap_y       101.7
set cap_x       [list 16.0 48.0 80.0 112.0]
set trunk_lo    -13.0
set trunk_hi    86.6
set trunk_pitch 1.1
set power_nets  {vdd vss}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format %.3fum [snap $v]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc unpaint {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set terms {}
set m3shapes {}

# Metal 3 is recorded with its net, so that jogs can keep clear of it
proc m3rect {net x1 y1 x2 y2} {
    global m3shapes
    rect m3 $x1 $y1 $x2 $y2
    lappend m3shapes [list $net $x1 $y1 $x2 $y2]
}

proc m3_free {net x1 y1 x2 y2} {
    global m3shapes
    foreach shape $m3shapes {
        lassign $shape snet sx1 sy1 sx2 sy2
        if {$snet eq $net} continue
        if {$x1 < $sx2 + 0.22 && $x2 > $sx1 - 0.22 && $y1 < $sy2 + 0.22 && $y2 > $sy1 - 0.22} { return 0 }
    }
    return 1
}

# A terminal is a spot on metal 3 (or on metal 5 for the MIM plates) from
# which a metal 4 vertical runs to its net's metal 5 trunk. x1 to x2 is
# the range where the vertical may start.
proc term {net layer x1 x2 y} {
    global terms
    lappend terms [list $net $layer [snap $x1] [snap $x2] [snap $y]]
}

proc shift {dx dy} {
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
}

# Via landing, upright to meet the minimum metal area of 0.144 um2
proc landing {layer net x y} {
    set x1 [expr {$x - 0.13}]
    set x2 [expr {$x + 0.13}]
    set y1 [expr {$y - 0.28}]
    set y2 [expr {$y + 0.28}]
    if {$layer eq "m3"} { m3rect $net $x1 $y1 $x2 $y2 } else { rect $layer $x1 $y1 $x2 $y2 }
}

# Metal 3 pad on one diffusion stripe
proc stripe_pad {net x y} {
    landing m2 $net $x $y
    landing m3 $net $x $y
    square via2 $x $y 0.1
    term $net m3 $x $x $y
}

# Metal 1 to metal 3 stack
proc stack13 {net x y} {
    square m1 $x $y 0.18
    square via1 $x $y 0.1
    landing m2 $net $x $y
    square via2 $x $y 0.1
    landing m3 $net $x $y
}

# Place a generated MOS with stripe 0 at x0 and its origin at y. The
# generator draws stripes x0 + k (l + 0.38) on metal 2, the diffusion
# centred 0.095 below the origin and the gate contacts on top.
proc place_mos {name type w l nf x0 y} {
    set p [expr {$l + 0.38}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0
    select cell $name
    lassign [box values] llx lly urx ury
    shift [expr {$x0 + $nf * $p / 2.0 - ($llx + $urx) / 2.0}] \
          [expr {$y + $w / 2.0 + 0.275 - $ury}]
    select clear
}

proc stripe_x {x0 l k} { return [expr {$x0 + $k * ($l + 0.38)}] }

# Gate contacts joined on metal 1, with a stack left of stripe 0. The bar
# ends over the last gate, which sits left of the stripe at x_end.
proc gate_bar {net w l x0 y x_end} {
    set p  [expr {$l + 0.38}]
    set gy [expr {$y - 0.095 + $w / 2.0 + 0.22}]
    set half [expr {max($l / 2.0 - 0.02, 0.13)}]
    set right [expr {$x_end - $p / 2.0 + $half}]
    set pad [expr {$x0 - 0.55}]
    rect m1 $pad [expr {$gy - 0.08}] $right [expr {$gy + 0.08}]
    stack13 $net $pad $gy
    term $net m3 $pad $pad $gy
}

# A source on the net of source_tie (net and y) runs down on metal 1 to the
# tap strip at that y instead of taking a track.
set source_tie {}

# Drain (even stripes) and source (odd stripes) joined on metal 3 tracks
proc sd_tracks {w l x0 y nf drain source} {
    global source_tie
    set yc [expr {$y - 0.095}]
    set tracks [list $drain 0 [expr {$yc + $w / 4.0}]]
    if {[llength $source_tie] && $source eq [lindex $source_tie 0]} {
        for {set k 1} {$k <= $nf} {incr k 2} {
            set x [stripe_x $x0 $l $k]
            rect m1 [expr {$x - 0.15}] [lindex $source_tie 1] [expr {$x + 0.15}] $yc
            if {$w < 0.9} { landing m2 $source $x $yc }
        }
    } else {
        lappend tracks $source 1 [expr {$yc - $w / 4.0}]
    }
    if {$w < 0.9} {
        foreach {net parity ty} $tracks { stripe_pad $net [stripe_x $x0 $l $parity] $yc }
        return
    }
    set th [expr {$w >= 2.0 ? 0.2 : 0.1}]
    foreach {net parity ty} $tracks {
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} { lappend xs [stripe_x $x0 $l $k] }
        set first [lindex $xs 0]
        set last  [lindex $xs end]
        set end [expr {max($last + 0.15, $first + 0.6)}]
        m3rect $net [expr {$first - 0.15}] [expr {$ty - $th}] $end [expr {$ty + $th}]
        foreach x $xs { square via2 $x $ty 0.1 }
        term $net m3 $first $last $ty
    }
}

# One MOS with its own tracks; returns the x of its last stripe
proc mos {name type w l nf x0 y drain gate source} {
    place_mos $name $type $w $l $nf $x0 $y
    sd_tracks $w $l $x0 $y $nf $drain $source
    set x_end [stripe_x $x0 $l $nf]
    gate_bar $gate $w $l $x0 $y $x_end
    return $x_end
}

# Devices left to right from x; each starts gap (PMOS 0.4 um more) after the last stripe
proc mos_row {x y devices {gap 1.6}} {
    foreach device $devices {
        lassign $device name type w l nf drain gate source
        set x [expr {[mos $name $type $w $l $nf $x $y $drain $gate $source] + $gap}]
        if {[string match *pmos $type]} { set x [expr {$x + 0.4}] }
    }
    return $x
}

# Substrate and well ties on metal 1, with a stack every 20 um
proc tap_strip {kind net x1 x2 y} {
    if {$kind eq "ptap"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 20.0}]} {
        stack13 $net $x $y
        term $net m3 $x $x $y
    }
}

proc tap_column {net x y1 y2} {
    rect psd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect psc [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
    for {set y [expr {$y1 + 1.0}]} {$y < $y2 - 0.5} {set y [expr {$y + 10.0}]} {
        stack13 $net $x $y
        term $net m3 $x $x $y
    }
}

# ----------------------------------------------------------------------------
# DAC array: unit assignment
# ----------------------------------------------------------------------------
# Each pair of cells mirrored through the array centre takes one entry,
# so every leg has its centroid at the centre. MD0 shares the innermost
# pair with a dummy, and the odd units of MN0 and MNB share one pair.
# The outermost pairs left over are dummies.
# Legs by drain: sb MB, ibias MN0, s3 to s0 MD3 to MD0, gh MNH, pb MNB.
set pair_counts {
    {sb 9} {ibias 12} {s3 4} {gh 4} {s2 2} {pb 2} {ibias/pb 1}
}

proc interleave {counts} {
    set ranked {}
    foreach entry $counts {
        lassign $entry net count
        for {set k 0} {$k < $count} {incr k} {
            lappend ranked [list [expr {($k + 0.5) / $count}] $net]
        }
    }
    set nets {}
    foreach entry [lsort -real -index 0 $ranked] { lappend nets [lindex $entry 1] }
    return $nets
}

set pair_nets [concat [list s0/vss s1] [interleave $pair_counts]]
set spare [expr {$unit_rows * $unit_cols / 2 - [llength $pair_nets]}]
if {$spare < 0} { error "DAC array holds [expr {$unit_rows * $unit_cols / 2}] pairs, legs need [llength $pair_nets]" }
lappend pair_nets {*}[lrepeat $spare vss]

set cells {}
for {set r 0} {$r < $unit_rows / 2} {incr r} {
    for {set c 0} {$c < $unit_cols} {incr c} {
        set dx [expr {($c - ($unit_cols - 1) / 2.0) * $dac_dx / 2.0}]
        set dy [expr {($r - ($unit_rows - 1) / 2.0) * $dac_dy}]
        lappend cells [list [expr {hypot($dx, $dy)}] $r $c]
    }
}
set k 0
foreach cell [lsort -real -index 0 $cells] {
    lassign $cell dist r c
    set nets [split [lindex $pair_nets $k] /]
    set unit($r,$c) [lindex $nets 0]
    set unit([expr {$unit_rows - 1 - $r}],[expr {$unit_cols - 1 - $c}]) [lindex $nets end]
    incr k
}

# ----------------------------------------------------------------------------
# DAC array: drawing
# ----------------------------------------------------------------------------
# Two units share a source stripe in each instance, and every row ends in a
# dummy instance. The unit gates of a row share one metal 1 bar. Each dummy
# has its own gate contact on vss, cut 0.2 um clear of the bar, so that
# LVS can drop it.
load bias_mirror
box 0um 0um 0um 0um

# Contact rising from one gate's metal 1, joined to a net on metal 3. Every
# piece of a bar that an inner dummy cuts off gets its own.
proc gate_stack {net x gy} {
    rect m1 [expr {$x - 0.18}] [expr {$gy - 0.08}] [expr {$x + 0.18}] [expr {$gy + 0.36}]
    set y [expr {$gy + 0.18}]
    square via1 $x $y 0.1
    landing m2 $net $x $y
    square via2 $x $y 0.1
    landing m3 $net $x $y
    term $net m3 $x $x $y
}

set insts  [expr {$unit_cols / 2 + 2}]
for {set r 0} {$r < $unit_rows} {incr r} {
    set y  [expr {$dac_y0 + $r * $dac_dy}]
    set yc [expr {$y - 0.095}]
    set gy [expr {$yc + $unit_w / 2.0 + 0.22}]
    set row_x0 [expr {$dac_x0 + $r * $dac_shift}]
    set dummy_gates {}
    set segment_gates {}
    set open 0
    for {set i 0} {$i < $insts} {incr i} {
        set x0 [expr {$row_x0 + $i * $dac_dx}]
        place_mos XU${r}_$i sg13_lv_nmos $unit_w $unit_l 2 $x0 $y
        square via2 [stripe_x $x0 $unit_l 1] [expr {$yc - 0.5}] 0.1
        foreach k {0 2} {
            set x [stripe_x $x0 $unit_l $k]
            set gate [expr {($x + [stripe_x $x0 $unit_l 1]) / 2.0}]
            if {$i == 0 || $i == $insts - 1} {
                set net vss
            } else {
                set net $unit($r,[expr {2 * ($i - 1) + $k / 2}])
            }
            if {$net eq "vss"} {
                square via2 $x [expr {$yc - 0.5}] 0.1
                lappend dummy_gates $gate
                set open 0
            } else {
                stripe_pad $net $x [expr {$yc + 0.5}]
                if {![info exists first_gate]} { set first_gate $gate }
                if {!$open} { lappend segment_gates $gate }
                set open 1
                set last_gate $gate
            }
        }
    }
    set last [stripe_x [expr {$row_x0 + ($insts - 1) * $dac_dx}] $unit_l 2]
    m3rect vss [expr {$row_x0 - 0.15}] [expr {$yc - 0.7}] [expr {$last + 0.15}] [expr {$yc - 0.3}]
    term vss m3 $row_x0 $last [expr {$yc - 0.5}]

    set half [expr {$unit_l / 2.0 - 0.02}]
    rect m1 [expr {$first_gate - $half}] [expr {$gy - 0.08}] [expr {$last_gate + $half}] [expr {$gy + 0.08}]
    foreach gate $dummy_gates {
        unpaint m1 [expr {$gate - $half - 0.22}] [expr {$gy - 0.1}] [expr {$gate + $half + 0.22}] [expr {$gy + 0.1}]
        gate_stack vss $gate $gy
    }
    foreach gate $segment_gates { gate_stack ibias $gate $gy }
    unset first_gate last_gate
}

# ----------------------------------------------------------------------------
# Half-step sink
# ----------------------------------------------------------------------------
foreach nf $sink_nf y $sink_y name {MSKA MSKB} {
    mos $name sg13_lv_nmos $unit_w $unit_l $nf $dac_x0 $y sk ibias vss
}

# ----------------------------------------------------------------------------
# DAC switches, sense diodes and test-mode NMOS
# ----------------------------------------------------------------------------
# The small devices here and in the rows above stand well apart, and the
# sources on vss drop to the tap strip below. Both leave room for the
# verticals of the DAC legs.
set source_tie [list vss [lindex $ptap_y end-1]]
mos_row 4.0 $row_b [list \
    [list MSB  sg13_lv_nmos $sw_w $sw_l $msb_nf dac vdd sb] \
    [list MW3  sg13_lv_nmos $sw_w $sw_l 8  dac code3 s3] \
    [list MW2  sg13_lv_nmos $sw_w $sw_l 4  dac code2 s2] \
    [list MW1  sg13_lv_nmos $sw_w $sw_l 2  dac code1 s1] \
    [list MW0  sg13_lv_nmos $sw_w $sw_l 1  dac code0 s0] \
    [list MNDT sg13_lv_nmos $sense_wl $sense_wl 1 nb_det nb_det vss] \
    [list MNCP sg13_lv_nmos $sense_wl $sense_wl 1 nb_cmp nb_cmp vss] \
    [list MT2  sg13_lv_nmos $logic_w  $logic_l 1 vb2 test_en vb2r] \
    [list MT4  sg13_lv_nmos $logic_w  $logic_l 1 vb4 test_en vb4r] \
    [list MZ2  sg13_lv_nmos $logic_wn $logic_l 1 vb2r en_b vss] \
    [list MZ4  sg13_lv_nmos $logic_wn $logic_l 1 vb4r en_b vss] \
    [list MIN  sg13_lv_nmos $logic_wn $logic_l 1 en_b test_en vss] \
] $small_gap

# ----------------------------------------------------------------------------
# Sense mirror and test-mode PMOS
# ----------------------------------------------------------------------------
mos_row 2.0 $row_c [list \
    [list MPB  sg13_lv_pmos $sense_wl $sense_wl 1 pb pb vdd] \
    [list MPB1 sg13_lv_pmos $sense_wl $sense_wl 1 nb_det pb vdd] \
    [list MPB2 sg13_lv_pmos $sense_wl $sense_wl 1 nb_cmp pb vdd] \
    [list MT2P sg13_lv_pmos $logic_w $logic_l 1 vb2r en_b vb2] \
    [list MT4P sg13_lv_pmos $logic_w $logic_l 1 vb4r en_b vb4] \
    [list MIP  sg13_lv_pmos $logic_w $logic_l 1 en_b test_en vdd] \
] [expr {$small_gap - 0.4}]

# ----------------------------------------------------------------------------
# Half-step switches and their logic
# ----------------------------------------------------------------------------
set x [mos_row $logic_x $row_b [list \
    [list MHSN sg13_lv_nmos $logic_wn $logic_l 1 hs_b half_sink vss] \
    [list MSAN sg13_lv_nmos $logic_wn $logic_l 1 src_off test_en srcn] \
    [list MSBN sg13_lv_nmos $logic_wn $logic_l 1 srcn hs_b vss] \
    [list MSIN sg13_lv_nmos $logic_wn $logic_l 1 src_on src_off vss] \
    [list MKAN sg13_lv_nmos $logic_wn $logic_l 1 snk_on en_b vss] \
    [list MKBN sg13_lv_nmos $logic_wn $logic_l 1 snk_on hs_b vss] \
    [list MTH  sg13_lv_nmos $gate_sw_w $logic_l 4 gh src_on ghs] \
] $logic_gap]
mos MSKW sg13_lv_nmos $sw_w $sw_l $sink_sw_nf [expr {$x + 1.0}] $row_b ihalf snk_on sk
set source_tie {}
mos_row [expr {$logic_x + $logic_shift}] $row_c [list \
    [list MHSP sg13_lv_pmos $logic_w $logic_l 1 hs_b half_sink vdd] \
    [list MSAP sg13_lv_pmos $logic_w $logic_l 1 src_off test_en vdd] \
    [list MSBP sg13_lv_pmos $logic_w $logic_l 1 src_off hs_b vdd] \
    [list MSIP sg13_lv_pmos $logic_w $logic_l 1 src_on src_off vdd] \
    [list MKAP sg13_lv_pmos $logic_w $logic_l 1 snkp en_b vdd] \
    [list MKBP sg13_lv_pmos $logic_w $logic_l 1 snk_on hs_b snkp] \
    [list MUH  sg13_lv_pmos $logic_w $logic_l 1 ghs src_on vdd] \
    [list MTHP sg13_lv_pmos $gate_sw_w $logic_l 4 ghs src_off gh] \
] [expr {$logic_gap - 0.4}]

# ----------------------------------------------------------------------------
# PMOS copy array: stripe plan
# ----------------------------------------------------------------------------
# Stripes sit on a grid of half a finger pitch about the array centre. Each
# entry of copy_rows is a row, given as segments of diffusion (first stripe
# and the nets of its stripes). A drain stripe (d) carries the two fingers
# beside it, and each pair of drain stripes mirrored through the centre
# goes to one copy. Odd finger counts need single fingers, which only a
# diffusion end gives, so the centre row is broken four times, each break
# one gate wide. Its two single fingers go to MPD (the middle one) and MO2.
set copy_p      [expr {$copy_l + 0.38}]
set copy_counts {dac 13 vb1 104 vb2 325 vb4 8}
set copy_pairs  {{vb2 81} {vb1 26} {dac 3} {vb4 2}}
set copy_centre 2
set outer_d     46
set half_d      20

proc stripes {head count tail} {
    set nets $head
    for {set k 0} {$k < $count} {incr k} { lappend nets d vdd }
    return [concat $nets $tail]
}

set outer [stripes {vdd vdd} $outer_d vdd]
set left  [stripes {vdd vdd} $half_d {}]
set right [stripes {vdd} $half_d vdd]
set outer_row [list [list [expr {1 - [llength $outer]}] $outer]]
set copy_rows [list $outer_row $outer_row [list \
    [list [expr {-7 - 2 * [llength $left]}] $left] \
    {-1 {dac vdd}} \
    {3  {vb2 vdd}} \
    [list 9 $right] \
] $outer_row $outer_row]

proc copy_x {u} {
    global copy_xc copy_p
    return [expr {$copy_xc + $u * $copy_p / 2.0}]
}

set entries {}
set r 0
foreach row $copy_rows {
    foreach segment $row {
        lassign $segment start nets
        foreach net $nets {
            set plan($r,$start) $net
            if {$net eq "d" && ($r < $copy_centre || ($r == $copy_centre && $start < 0))} {
                set dy [expr {($r - $copy_centre) * $copy_dy}]
                lappend entries [list [expr {hypot([copy_x $start] - $copy_xc, $dy)}] $r $start]
            }
            incr start 2
        }
    }
    incr r
}
set pair_nets [interleave $copy_pairs]
if {[llength $pair_nets] != [llength $entries]} {
    error "copy array has [llength $entries] stripe pairs, copies need [llength $pair_nets]"
}
foreach entry [lsort -real -index 0 $entries] net $pair_nets {
    lassign $entry dist r u
    set plan($r,$u) $net
    set plan([expr {2 * $copy_centre - $r}],[expr {-$u}]) $net
}

# Finger counts and centroids, from the stripes on each side of a gate
foreach {net count} $copy_counts { set fingers($net) {} }
set r 0
foreach row $copy_rows {
    foreach segment $row {
        lassign $segment start nets
        for {set u $start} {$u < $start + 2 * ([llength $nets] - 1)} {incr u 2} {
            set pair [list $plan($r,$u) $plan($r,[expr {$u + 2}])]
            set owner [lsearch -all -inline -not $pair vdd]
            if {[llength $owner] > 1} { error "copy finger at row $r, $u lies between two drains" }
            if {[llength $owner] == 1} { lappend fingers($owner) [list [expr {$u + 1}] $r] }
        }
    }
    incr r
}
foreach {net count} $copy_counts {
    if {[llength $fingers($net)] != $count} {
        error "copy on $net has [llength $fingers($net)] fingers, not $count"
    }
    set sx 0.0
    set sy 0.0
    foreach finger $fingers($net) {
        lassign $finger u r
        set sx [expr {$sx + [copy_x $u] - $copy_xc}]
        set sy [expr {$sy + ($r - $copy_centre) * $copy_dy}]
    }
    puts [format "bias_mirror: copy on %s, %d fingers, centroid %+.3f %+.3f um" \
        $net $count [expr {$sx / $count}] [expr {$sy / $count}]]
}

# ----------------------------------------------------------------------------
# PMOS copy array: drawing
# ----------------------------------------------------------------------------
# Every segment is one generated device. The drains and vdd are joined on
# metal 3 tracks along each row, and the gates on one metal 1 bar. The
# dummy at each row end has its gate tied to the outer vdd stripe.
set copy_track {vdd -1.5 vb2 -0.7 vb1 0.0 dac 0.7 vb4 1.4}
set r 0
foreach row $copy_rows {
    set y  [expr {$copy_y0 + $r * $copy_dy}]
    set yc [expr {$y - 0.095}]
    set gy [expr {$yc + $copy_w / 2.0 + 0.22}]
    set copy_yc($r) $yc
    foreach net [dict keys $copy_track] { set span($net) {} }
    set gates {}
    set dummies {}
    foreach segment $row {
        lassign $segment start nets
        set nf [expr {[llength $nets] - 1}]
        place_mos XC${r}_$start sg13_lv_pmos $copy_w $copy_l $nf [copy_x $start] $y
        for {set u $start} {$u <= $start + 2 * $nf} {incr u 2} {
            set net $plan($r,$u)
            set x [copy_x $u]
            square via2 $x [expr {$yc + [dict get $copy_track $net]}] 0.1
            lappend span($net) $x
            if {$u == $start} continue
            set gate [expr {$x - $copy_p / 2.0}]
            if {$net eq "vdd" && $plan($r,[expr {$u - 2}]) eq "vdd"} {
                lappend dummies $gate
            } else {
                lappend gates $gate
            }
        }
    }

    dict for {net offset} $copy_track {
        if {![llength $span($net)]} continue
        set xs [lsort -real $span($net)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        set ty [expr {$yc + $offset}]
        set th [expr {$net eq "vdd" ? 0.3 : 0.2}]
        set end [expr {max($x2 + 0.15, $x1 + 0.6)}]
        m3rect $net [expr {$x1 - 0.15}] [expr {$ty - $th}] $end [expr {$ty + $th}]
        set track_end($r,$net) $end
        if {$net eq "vdd"} {
            set third [expr {($x2 - $x1) / 3.0}]
            foreach k {0 1 2} {
                term vdd m3 [expr {$x1 + $k * $third}] [expr {$x1 + ($k + 1) * $third}] $ty
            }
        } else {
            term $net m3 $x1 $x2 $ty
        }
    }

    set half [expr {$copy_l / 2.0 - 0.02}]
    rect m1 [expr {[lindex $gates 0] - $half}] [expr {$gy - 0.08}] [expr {[lindex $gates end] + $half}] [expr {$gy + 0.08}]
    set middle [lindex $gates 0]
    foreach gate $gates {
        if {abs($gate - $copy_xc) < abs($middle - $copy_xc)} { set middle $gate }
    }
    gate_stack dac $middle $gy
    foreach gate $dummies {
        set side [expr {$gate < $copy_xc ? -1 : 1}]
        set xo [expr {$gate + $side * $copy_p / 2.0}]
        rect m1 [expr {$xo - 0.15}] [expr {$yc + $copy_w / 2.0 - 0.3}] [expr {$xo + 0.15}] [expr {$gy + 0.08}]
        rect m1 [expr {min($xo, $gate)}] [expr {$gy - 0.08}] [expr {max($xo, $gate)}] [expr {$gy + 0.08}]
    }
    incr r
}

# ----------------------------------------------------------------------------
# Gate-bias diodes, beside the copy rows that feed them
# ----------------------------------------------------------------------------
# Separate devices in a row, with shared tracks and gate bar. A diode drawn
# with its drain track level with a copy row's track has that track carried
# over to it on metal 3.
proc diode {name w l count x y net} {
    global diode_dx
    set p  [expr {$l + 0.38}]
    set yc [expr {$y - 0.095}]
    for {set k 0} {$k < $count} {incr k} {
        place_mos ${name}_$k sg13_lv_nmos $w $l 1 [expr {$x + $k * $diode_dx}] $y
    }
    set last [expr {$x + ($count - 1) * $diode_dx}]
    set th [expr {$w >= 2.0 ? 0.2 : 0.1}]
    foreach {stripe_net offset ty} [list $net 0 [expr {$yc + $w / 4.0}] vss $p [expr {$yc - $w / 4.0}]] {
        set end [expr {max($last + 0.15, $x + 0.6) + $offset}]
        m3rect $stripe_net [expr {$x + $offset - 0.15}] [expr {$ty - $th}] $end [expr {$ty + $th}]
        for {set k 0} {$k < $count} {incr k} { square via2 [expr {$x + $k * $diode_dx + $offset}] $ty 0.1 }
        term $stripe_net m3 [expr {$x + $offset}] [expr {$last + $offset}] $ty
    }
    gate_bar $net $w $l $x $y [expr {$last + $p}]
}

proc diode_beside {name w l count row net} {
    global copy_yc copy_track track_end diode_x
    set ty [expr {$copy_yc($row) + [dict get $copy_track $net]}]
    set y  [expr {$ty - $w / 4.0 + 0.095}]
    diode $name $w $l $count $diode_x $y $net
    m3rect $net [expr {$track_end($row,$net) - 0.2}] [expr {$ty - 0.2}] [expr {$diode_x + 0.15}] [expr {$ty + 0.2}]
}

diode_beside MV2 {*}$mv2 2 vb2
diode_beside MV1 {*}$mv1 3 vb1
diode MV4 {*}$mv4 $diode_x [expr {$copy_y0 + 4 * $copy_dy}] vb4

# ----------------------------------------------------------------------------
# Half-step source
# ----------------------------------------------------------------------------
lassign $row_h y3 y4
lassign $mpho_nf nf_a nf_b nf_c
set x [expr {[mos MPH sg13_lv_pmos $half_w $half_l $mph_nf 2.0 $y3 gh gh vdd] + 2.0}]
mos MPHOA sg13_lv_pmos $half_w $half_l $nf_a $x $y3 ihalf ghs vdd
set x [expr {[mos MPHOB sg13_lv_pmos $half_w $half_l $nf_b 2.0 $y4 ihalf ghs vdd] + 2.0}]
mos MPHOC sg13_lv_pmos $half_w $half_l $nf_c $x $y4 ihalf ghs vdd

# ----------------------------------------------------------------------------
# Well and substrate ties
# ----------------------------------------------------------------------------
lassign $nwell_x nx1 nx2
lassign $nwell_y ny1 ny2
rect nwell $nx1 $ny1 $nx2 $ny2
foreach y $ntap_c { tap_strip ntap vdd [expr {$nx1 + 0.8}] [expr {$nx2 - 0.8}] $y }
foreach y $ptap_y { tap_strip ptap vss 1.0 [expr {$nx2 - 1.0}] $y }
tap_column vss [expr {$diode_x + 8.0}] 38.0 60.0

# ----------------------------------------------------------------------------
# vcm divider, vertical rppd bars
# ----------------------------------------------------------------------------
proc rppd {name l x y top bottom} {
    global res_w
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd $name w $res_w l $l guard 0 bar 0
    select cell $name
    lassign [box values] llx lly urx ury
    shift [expr {$x - ($llx + $urx) / 2.0}] [expr {$y - ($lly + $ury) / 2.0}]
    select clear
    foreach {net end} [list $top 1 $bottom -1] {
        set ye [expr {$y + $end * ($l / 2.0 + 0.28)}]
        landing m2 $net $x $ye
        square via2 $x $ye 0.1
        landing m3 $net $x $ye
        term $net m3 $x $x $ye
    }
}

lassign $res_x xb1 xb2 xt
rppd RB1 $rb_l $xb1 47.0 vcm rm
rppd RB2 $rb_l $xb2 47.0 vss rm
rppd RT  $rt_l $xt  80.0 vcm vdd

# ----------------------------------------------------------------------------
# MIM capacitors, top plate out through a TopMetal1 tab
# ----------------------------------------------------------------------------
proc mim {name x y top} {
    global cap_side
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $name w $cap_side l $cap_side
    select cell $name
    lassign [box values] llx lly urx ury
    shift [expr {$x - ($llx + $urx) / 2.0}] [expr {$y - ($lly + $ury) / 2.0}]
    select clear
    set edge [expr {$cap_side / 2.0}]
    rect m6 [expr {$x + $edge - 0.5}] [expr {$y - 1.0}] [expr {$x + $edge + 2.7}] [expr {$y + 1.0}]
    rect m5 [expr {$x + $edge + 1.2}] [expr {$y - 2.5}] [expr {$x + $edge + 2.5}] [expr {$y + 1.0}]
    square via5 [expr {$x + $edge + 1.85}] $y 0.31
    square via4 [expr {$x + $edge + 1.85}] [expr {$y - 2.0}] 0.1
    term $top m5 [expr {$x + $edge + 1.85}] [expr {$x + $edge + 1.85}] [expr {$y - 2.0}]
    term vss m5 [expr {$x - $edge + 1.0}] [expr {$x + $edge - 1.0}] [expr {$y - $edge + 0.3}]
}

foreach name {CV1 CV2 CV3 CCM} net {vb1 vb2 vb4 vcm} x $cap_x {
    mim $name $x $cap_y $net
}

# ----------------------------------------------------------------------------
# Wiring: metal 4 verticals to one metal 5 trunk a net
# ----------------------------------------------------------------------------
# Trunks sit on their own rows of a 1.1 um grid, as near the mean height
# of their terminals as a free row allows. Verticals take the first free
# x in their terminal's range; a fixed one that finds its place taken
# stops the script.
foreach t $terms { lappend net_terms([lindex $t 0]) $t }
set trunks {}
set verts {}

proc width_of {net} {
    global power_nets
    if {[lsearch $power_nets $net] >= 0} { return {0.3 0.4} }
    return {0.13 0.2}
}

proc trunk_free {y half x1 x2} {
    global trunks
    foreach t $trunks {
        lassign $t net ty thalf tx1 tx2
        if {abs($y - $ty) < $half + $thalf + 0.25 && $x1 < $tx2 + 1.0 && $x2 > $tx1 - 1.0} { return 0 }
    }
    return 1
}

proc vert_free {net x hw y1 y2} {
    global verts
    foreach v $verts {
        lassign $v vnet vx vhw vy1 vy2
        if {$vnet eq $net && abs($x - $vx) < 0.001} continue
        if {abs($x - $vx) < $hw + $vhw + 0.25 && $y1 < $vy2 + 0.65 && $y2 > $vy1 - 0.65} {
            set ::blocker $v
            return 0
        }
    }
    return 1
}

foreach net [lsort [array names net_terms]] {
    lassign [width_of $net] hw half
    set sum 0.0
    set x1 1e9
    set x2 -1e9
    foreach t $net_terms($net) {
        set sum [expr {$sum + [lindex $t 4]}]
        set x1 [expr {min($x1, [lindex $t 2])}]
        set x2 [expr {max($x2, [lindex $t 3])}]
    }
    set want [expr {min(max($sum / [llength $net_terms($net)], $trunk_lo), $trunk_hi)}]
    set slots {}
    for {set y $trunk_lo} {$y <= $trunk_hi} {set y [expr {$y + $trunk_pitch}]} {
        lappend slots [list [expr {abs($y - $want)}] [snap $y]]
    }
    set found ""
    foreach slot [lsort -real -index 0 $slots] {
        if {[trunk_free [lindex $slot 1] $half $x1 $x2]} { set found [lindex $slot 1]; break }
    }
    if {$found eq ""} { error "no trunk row for $net" }
    lappend trunks [list $net $found $half $x1 $x2]
    set trunk_y($net) $found
}

proc place_vert {t x {from ""}} {
    global trunk_y verts
    lassign $t net layer x1 x2 y
    lassign [width_of $net] hw half
    if {$x1 == $x2} { set hw 0.13 }
    set ty $trunk_y($net)
    set y1 [expr {min($y, $ty)}]
    set y2 [expr {max($y, $ty, $y1 + 0.2)}]
    if {![vert_free $net $x $hw $y1 $y2]} { return 0 }
    if {$from ne ""} {
        set jx1 [expr {min($x, $from) - 0.15}]
        set jx2 [expr {max($x, $from) + 0.15}]
        if {![m3_free $net $jx1 [expr {$y - 0.1}] $jx2 [expr {$y + 0.1}]]} { return 0 }
        m3rect $net $jx1 [expr {$y - 0.1}] $jx2 [expr {$y + 0.1}]
    }
    lappend verts [list $net $x $hw $y1 $y2]
    rect m4 [expr {$x - $hw}] [expr {$y1 - 0.2}] [expr {$x + $hw}] [expr {$y2 + 0.2}]
    if {$layer eq "m3"} { square via3 $x $y 0.1 } else { square via4 $x $y 0.1 }
    square via4 $x $ty 0.1
    lappend ::trunk_x($net) $x
    return 1
}

# Fixed terminals go first. A vertical that cannot start inside its range
# starts up to 4 um beside it, joined by a metal 3 jog.
set fixed {}
set flexible {}
foreach t $terms {
    if {[lindex $t 2] == [lindex $t 3]} { lappend fixed $t } else { lappend flexible $t }
}
foreach t [concat $fixed $flexible] {
    lassign $t net layer x1 x2 y
    set mid [expr {($x1 + $x2) / 2.0}]
    set cands {}
    for {set x $x1} {$x <= $x2 + 0.001} {set x [expr {$x + 0.2}]} {
        lappend cands [list [expr {abs($x - $mid)}] [snap $x] ""]
    }
    lappend cands [list [expr {abs($x2 - $mid)}] $x2 ""]
    if {$layer eq "m3"} {
        for {set d 0.5} {$d <= 4.0} {set d [expr {$d + 0.1}]} {
            lappend cands [list [expr {100 + $d}] [snap [expr {$x1 - $d}]] $x1]
            lappend cands [list [expr {100 + $d}] [snap [expr {$x2 + $d}]] $x2]
        }
    }
    set done 0
    foreach cand [lsort -real -index 0 $cands] {
        if {[place_vert $t [lindex $cand 1] [lindex $cand 2]]} { set done 1; break }
    }
    if {!$done} { error "no room for a vertical of $net at $x1 $y, trunk $trunk_y($net), last blocker $::blocker" }
}

foreach net [array names trunk_x] {
    lassign [width_of $net] hw half
    set xs [lsort -real $trunk_x($net)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {max([lindex $xs end] + 0.3, $x1 + 1.0)}]
    set y $trunk_y($net)
    rect m5 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    set trunk_left($net) $x1
}

# ----------------------------------------------------------------------------
# Ports, on the trunks in the top cell
# ----------------------------------------------------------------------------
set ports {vdd vss ibias code0 code1 code2 code3 test_en vb1 vb2 vb4 vb2r vb4r
           ihalf vcm nb_det nb_cmp half_sink}
set index 1
foreach net $ports {
    set x $trunk_left($net)
    set y $trunk_y($net)
    box [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.1}]]
    label $net c metal5
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "bias_mirror: [llength $terms] terminals, [llength $verts] verticals, bbox [box values]"
gds write bias_mirror.gds
quit -noprompt
