# I/Q limiter: both pairs in one row along the axis, tails over it, loads on the right
#
#                  cdeg_p over the top edge
#                rx_p along the top edge
#           +-- tap ring ----------------------------------------------+
#           | xmt/2                                                    |
#           | xpt_p                                                    |
#           |         P1  L2  L3  P4  X  rp_p  rl_p    cl_p            |
#      in_p |->                            cn_p  -> out_p              |
#   rdeg - -|- - - - - - - - - - - - - - - - - - - - - - switch - - - -|
#      in_n |->                            cn_n  -> out_n              |
#           |         P1' L2' L3' P4' X  rp_n  rl_n    cl_n            |
#           | xpt_n                                                    |
#           | xmt/2                                                    |
#           +----------------------------------------------------------+
#                rx_n along the bottom edge
#                  cdeg_n under the bottom edge
#
# The bottom half is the top half mirrored about the axis, with every p net
# exchanged for its n net. Both cross-quads share one row in each half, the
# pre-amplifier's units at the ends and the limiting pair's in the middle, so
# each pre net joins a pre-amplifier drain to the gate beside it in one half
# and crosses the axis once, between the limiting pair's gate heads, to the
# same pair in the other half. The out nets cross at X, right of the row, the
# inputs on two risers at the left, and the two source nodes on two lines
# outside the ring at the left, beside the degeneration resistor. These
# crossings are the only places where the halves are not mirror images.
#
# Pre-amplifier units are two 4 um fingers, S D S, gate heads at the far end
# and the drain led out at the axis end. Limiting units are two 6 um fingers
# on one drain, gate heads at the axis end. The tails are long fingers along
# x over each row, gated from ibias on the left. The near unit's sources go to
# this half's tail finger, which is this half's source node, and on up on m4
# to the top plate of this half's degeneration cap. The far unit belongs to
# the other source node and goes up on m3 to the same cap's bottom plate. The
# out ports sit on the m4 straps between the neutralising and third-band caps.

# plan (um): x from the ring's left side; y for the top half
set head_y 0.95              ;# limiting gate heads, pre links
set pre_origin 3.38          ;# pre-amplifier unit, diffusion 1.225 to 5.225
set lim_origin 4.07          ;# limiting unit, diffusion 1.225 to 7.225
set pre_head_y 5.5
set pre_bar_y 5.95           ;# pre-amplifier sources, over the heads
set lim_bar_y 7.45           ;# limiting sources, past the far end
set other_y 1.8              ;# m2 drain track of the other half's out net
set own_y 2.75               ;# m3 drain track of this half's out net
set near_y 5.5               ;# input to the unit at this end of the row
set far_y 6.8                ;# input to the unit at the far end
set riser_y 7.7              ;# far unit's source, m2 to m3
set pre_x {3.78 8.98}
set lim_x {5.66 7.10}
set mid_x 6.38
set ibias_x 0.6
set in_x {0.95 2.45}         ;# in_p, in_n risers
set out_x {10.51 11.41}      ;# out_p, out_n links across the axis
set vdd_x 16.76              ;# vdd across the axis
set vdd_y 6.5                ;# vdd along both loads' far ends
set tail_x 25.06             ;# tail across the axis

# tails (um): fingers along x, heads at x = 0.9
set ptail_at {9.205 9.44}    ;# source node strip 9.045, vss 9.835
set tail_at {11.205 11.185}  ;# vss 10.395 and 11.975, tail 11.185
set ring_x 25.66
set ring_y 12.9
set bleed_y 13.95

# loads (um); caps by the centre of their top plate
set rp_at {12.66 3.72}
set rl_at {15.11 5.4}
set cn_at {15.11 1.7}
set cl_at {21.31 5.13}
set switch_x 20.66
set cap_offset 0.73          ;# the generator puts the cap this far left of the origin

# Degeneration (um): cap by the centre of its top plate, which starts at
# cdeg_edge, past the bleed, because no poly, li or m1 edge may lie under a
# MIM. Source lines and resistor left of the ring.
set cdeg_edge 14.6
set cdeg_at [list 4.0 [expr {$cdeg_edge + 7.8}]]
set line_x {-1.5 -3.7}       ;# inner, outer
set rdeg_x -2.6
set rdeg_head 2.15

proc snap5 {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap5 [expr {min($x0, $x1)}]]um [snap5 [expr {min($y0, $y1)}]]um \
        [snap5 [expr {max($x0, $x1)}]]um [snap5 [expr {max($y0, $y1)}]]um
    paint $layer
}

proc patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via stack from metal `from` up to metal `to`, cuts 0.08 um inside the metal
proc stack {x y from to {w 0.4} {h 0.4}} {
    for {set level $from} {$level <= $to} {incr level} {
        if {$level >= 3} {
            patch m$level $x $y [expr {max($w, 0.5)}] [expr {max($h, 0.5)}]
        } else {
            patch m$level $x $y $w $h
        }
        if {$level > $from} { patch via[expr {$level - 1}] $x $y [expr {$w - 0.08}] [expr {$h - 0.08}] }
    }
}

# via1 on a device strip, which is only 0.23 um wide
proc strip_via {x y} {
    patch m1 $x $y 0.32 0.32
    patch via1 $x $y 0.26 0.26
    patch m2 $x $y 0.4 0.4
}

# the same, carried on to m3
proc strip_stack {x y} {
    strip_via $x $y
    patch via2 $x $y 0.32 0.32
    patch m3 $x $y 0.5 0.5
}

proc label_at {name layer x y} {
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    label $name c $layer
}

proc place_cell {cell orient x y} {
    getcell $cell $orient child 0 0 parent [snap5 $x]um [snap5 $y]um
}

proc draw_device {cell kind params} {
    load $cell
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $params { dict set p $key $value }
    sky130::sky130_fd_pr__${kind}_draw $p
}

# wires of width w from centre to centre, ends squared off by half the width
proc hwire {layer x0 x1 y {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y0 y1 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

drc off

# devices

draw_device iq_limiter_input nfet_01v8_lvt {w 4 l 0.15 nf 1 guard 0 botc 0 viagate 0 viadrn +10 viasrc -50}
draw_device iq_limiter_finger nfet_01v8_lvt {w 6 l 0.15 nf 1 guard 0 topc 0 viadrn +50 viasrc -50}
draw_device iq_limiter_sw nfet_01v8 {w 4 l 0.15 nf 1 guard 0 botc 0}
draw_device iq_limiter_ptail nfet_01v8 {w 16 l 0.5 nf 1 guard 0 botc 0}
draw_device iq_limiter_tail nfet_01v8 {w 20 l 0.5 nf 2 guard 0 botc 0}
draw_device iq_limiter_rp res_high_po_0p69 {l 2.07 guard 0}
draw_device iq_limiter_rl res_high_po_1p41 {l 1.40 guard 0}
draw_device iq_limiter_bleed res_high_po_0p35 {l 19.1 guard 0}
draw_device iq_limiter_rdeg res_high_po_0p69 {l 2.3 guard 0}

# Two fingers on one drain. At l = 0.15 the generator alternates the gate
# contacts of a two-finger device between its ends, so each unit is two
# single fingers instead, their heads joined across the drain's end.
load iq_limiter_pair
place_cell iq_limiter_finger h -0.22 0
place_cell iq_limiter_finger 0 0.22 0
rect poly -0.06 -3.285 0.06 -2.955
rect li -0.06 -3.205 0.06 -3.035
rect m1 -0.08 -3.235 0.08 -3.005

# Pre-amplifier unit, S D S. The heads carry no metal of their own: one
# contact over the drain leaves room for the source strips to pass them on m1.
load iq_limiter_input_unit
foreach x {-0.22 0.22} orient {h 0} {
    place_cell iq_limiter_input $orient $x 0
}
rect poly -0.06 1.955 0.06 2.285
rect li -0.22 2.035 0.22 2.205
patch mcon 0 2.12 0.17 0.17
patch m1 0 2.12 0.29 0.23

# third-band switches along x on a shared vss strip, heads joined on the left
load iq_limiter_switch
place_cell iq_limiter_sw 270 0 0.22
place_cell iq_limiter_sw 270v 0 -0.22
rect poly -2.285 -0.06 -1.955 0.06
rect li -2.205 -0.06 -2.035 0.06
rect m1 -2.235 -0.08 -2.005 0.08

# The generator adds a column of vias to the bottom plate on the right of a
# MIM. It is erased: both plates here are reached on m3 and m4 directly.
# Magic takes m4 over the top plate for wiring to the bottom plate, though
# the plate shields it, so the top plate keeps only its left-hand contacts.
# The degeneration caps keep every contact: their m4 only adds to the cap
# between the two source nodes.
foreach {cell side keep} {iq_limiter_cn 1.7 -0.9 iq_limiter_cl 7.56 -3.5 iq_limiter_cdeg 15.6 {}} {
    draw_device $cell cap_mim_m3_1 [list w $side l $side]
    box values [snap5 [expr {$side / 2 - 0.53}]]um -10um 10um 10um
    erase
    if {$keep ne ""} {
        box values ${keep}um -10um 10um 10um
        erase m4
        erase via3
    }
}

# one half: s = 1 for the top (p nets), -1 for the bottom (n nets)
proc half {s in out} {
    global head_y pre_origin lim_origin pre_head_y pre_bar_y lim_bar_y other_y own_y near_y far_y \
        riser_y pre_x lim_x mid_x ibias_x in_x out_x vdd_x vdd_y tail_x ptail_at tail_at ring_x ring_y \
        bleed_y rp_at rl_at cn_at cl_at switch_x cap_offset cdeg_at cdeg_edge
    set orient [expr {$s > 0 ? "0" : "v"}]
    set along [expr {$s > 0 ? "270" : "270v"}]
    lassign $pre_x near far
    lassign $lim_x left right

    # units: the near pre-amplifier drives the left limiting gate with the
    # other half's pre net, the far one the right gate with this half's
    foreach x [list $near $far] {
        place_cell iq_limiter_input_unit $orient $x [expr {$s * $pre_origin}]
    }
    foreach x [list $left $right] {
        place_cell iq_limiter_pair $orient $x [expr {$s * $lim_origin}]
    }

    # pre links along the heads; this half's goes on to its load
    foreach from [list $near $right] to [list $left [lindex $rp_at 0]] unit [list $near $far] {
        rect m1 [expr {$unit - 0.115}] [expr {$s * ($head_y - 0.115)}] [expr {$unit + 0.115}] [expr {$s * 1.45}]
        rect m1 [expr {$from - 0.115}] [expr {$s * ($head_y - 0.115)}] $to [expr {$s * ($head_y + 0.115)}]
    }

    # Pre-amplifier sources: m1 past the heads to a bar, a riser on the right.
    # The riser's via sits above the bar to clear the input's via on the head.
    foreach x [list $near $far] {
        foreach side {-0.44 0.44} {
            rect m1 [expr {$x + $side - 0.115}] [expr {$s * 4.1}] [expr {$x + $side + 0.115}] [expr {$s * ($pre_bar_y + 0.115)}]
        }
        rect m1 [expr {$x - 0.555}] [expr {$s * ($pre_bar_y - 0.115)}] [expr {$x + 0.555}] [expr {$s * ($pre_bar_y + 0.115)}]
        strip_via [expr {$x + 0.44}] [expr {$s * ($pre_bar_y + 0.25)}]
    }

    # near unit: up to this half's tail finger, and on m4 to the cap's top plate
    set x [expr {$near + 0.44}]
    set drain_y [expr {[lindex $ptail_at 1] - 0.395}]
    vwire m2 $x [expr {$s * ($pre_bar_y + 0.25)}] [expr {$s * $drain_y}]
    strip_via $x [expr {$s * $drain_y}]
    stack $x [expr {$s * $drain_y}] 2 4
    vwire m4 $x [expr {$s * $drain_y}] [expr {$s * ($cdeg_edge + 0.5)}] 0.3

    # far unit: past the tails on m3 to the bottom plate
    set x [expr {$far + 0.44}]
    vwire m2 $x [expr {$s * ($pre_bar_y + 0.25)}] [expr {$s * $riser_y}]
    stack $x [expr {$s * $riser_y}] 2 3
    vwire m3 $x [expr {$s * $riser_y}] [expr {$s * ($cdeg_edge - 0.1)}] 0.3

    # degeneration cap: top plate on this half's source node
    lassign $cdeg_at x y
    place_cell iq_limiter_cdeg $orient [expr {$x + $cap_offset}] [expr {$s * $y}]

    # limiting sources: m1 past the far end to a bar, one riser to tail
    foreach x [list [expr {$left - 0.44}] [expr {$left + 0.44}] [expr {$right - 0.44}] [expr {$right + 0.44}]] {
        rect m1 [expr {$x - 0.115}] [expr {$s * 7.0}] [expr {$x + 0.115}] [expr {$s * ($lim_bar_y + 0.115)}]
    }
    rect m1 [expr {$left - 0.555}] [expr {$s * ($lim_bar_y - 0.115)}] [expr {$right + 0.555}] [expr {$s * ($lim_bar_y + 0.115)}]
    strip_via $mid_x [expr {$s * ($lim_bar_y + 0.15)}]
    vwire m2 $mid_x [expr {$s * ($lim_bar_y + 0.15)}] [expr {$s * [lindex $tail_at 1]}]
    strip_via $mid_x [expr {$s * [lindex $tail_at 1]}]

    # out tracks: the left unit's drain to this half's loads, the right
    # unit's to the other half's link
    lassign $out_x own_link other_link
    if {$s < 0} { lassign $out_x other_link own_link }
    strip_stack $left [expr {$s * $own_y}]
    strip_via $right [expr {$s * $other_y}]
    hwire m3 $left [expr {[lindex $cn_at 0] + 0.45}] [expr {$s * $own_y}] 0.3
    hwire m2 $right [lindex $out_x 1] [expr {$s * $other_y}] 0.3
    stack $other_link [expr {$s * $other_y}] 2 3

    # Inputs from m4 risers, to the near unit on m2 and the far one on m4,
    # each on the head contact over the unit's drain. Both wires start
    # at the outer riser, so in_n's run on past its own riser and the two
    # inputs carry the same metal.
    lassign $in_x in_near in_far
    if {$s < 0} { lassign $in_x in_far in_near }
    set outer [lindex $in_x 0]
    strip_via $near [expr {$s * $pre_head_y}]
    vwire m2 $near [expr {$s * $pre_head_y}] [expr {$s * $near_y}]
    hwire m2 $outer $near [expr {$s * $near_y}]
    stack $in_near [expr {$s * $near_y}] 2 4
    strip_stack $far [expr {$s * $pre_head_y}]
    vwire m3 $far [expr {$s * $pre_head_y}] [expr {$s * $far_y}] 0.3
    stack $far [expr {$s * $far_y}] 3 4
    hwire m4 $outer $far [expr {$s * $far_y}] 0.3

    # tails: gates on ibias at the left, vss strips to the ring on the right
    place_cell iq_limiter_ptail $along [lindex $ptail_at 0] [expr {$s * [lindex $ptail_at 1]}]
    place_cell iq_limiter_tail $along [lindex $tail_at 0] [expr {$s * [lindex $tail_at 1]}]
    foreach y [list [lindex $ptail_at 1] [expr {[lindex $tail_at 1] - 0.395}] [expr {[lindex $tail_at 1] + 0.395}]] {
        rect m1 $ibias_x [expr {$s * ($y - 0.115)}] 1.1 [expr {$s * ($y + 0.115)}]
    }
    set vss_pt [expr {[lindex $ptail_at 1] + 0.395}]
    set vss_lo [expr {[lindex $tail_at 1] - 0.79}]
    set vss_hi [expr {[lindex $tail_at 1] + 0.79}]
    hwire m1 17.0 18.15 [expr {$s * $vss_pt}] 0.23
    rect m1 17.85 [expr {$s * $vss_pt}] 18.15 [expr {$s * $vss_lo}]
    foreach y [list $vss_lo $vss_hi] { hwire m1 21.0 $ring_x [expr {$s * $y}] 0.23 }
    hwire m1 21.0 $tail_x [expr {$s * [lindex $tail_at 1]}] 0.23
    strip_via $tail_x [expr {$s * [lindex $tail_at 1]}]

    # pre load, and its stack to the neutralising cap's top plate
    lassign $rp_at x y
    place_cell iq_limiter_rp 0 $x [expr {$s * $y}]
    stack $x [expr {$s * 1.75}] 1 4
    rect m4 [expr {$x - 0.25}] [expr {$s * 1.55}] [expr {[lindex $cn_at 0] - 0.4}] [expr {$s * 1.95}]

    # neutralising cap: bottom plate on the out track, which goes on up to m4
    # for the third-band cap's top plate
    lassign $cn_at x y
    place_cell iq_limiter_cn $orient [expr {$x + $cap_offset}] [expr {$s * $y}]
    stack [expr {$x + 0.45}] [expr {$s * ($own_y + 0.2)}] 3 4
    rect m4 [expr {$x + 0.2}] [expr {$s * $own_y}] [expr {[lindex $cl_at 0] - 3.4}] [expr {$s * ($own_y + 0.4)}]

    # output load
    lassign $rl_at x y
    place_cell iq_limiter_rl 0 $x [expr {$s * $y}]
    stack $x [expr {$s * ($own_y + 0.15)}] 1 3

    # vdd joins both loads' far ends
    rect m1 [lindex $rp_at 0] [expr {$s * ($vdd_y - 0.115)}] [expr {$vdd_x + 0.2}] [expr {$s * ($vdd_y + 0.115)}]
    strip_via $vdd_x [expr {$s * $vdd_y}]

    # Third-band cap, its bottom plate on the switch's drain strip. The port
    # stays on the strap to the top plate, because a strap on to the edge
    # would add about 1.2 fF.
    lassign $cl_at x y
    place_cell iq_limiter_cl $orient [expr {$x + $cap_offset}] [expr {$s * $y}]
    label_at $out metal4 [expr {$x - 3.9}] [expr {$s * ($own_y + 0.2)}]
    set xd [expr {$switch_x + 1.0}]
    patch m1 $xd [expr {$s * 0.44}] 0.32 0.32
    patch via1 $xd [expr {$s * 0.44}] 0.26 0.26
    patch m2 $xd [expr {$s * 0.44}] 0.4 0.4
    patch via2 $xd [expr {$s * 0.44}] 0.32 0.32
    rect m3 [expr {$xd - 0.2}] [expr {$s * 0.24}] [expr {$xd + 0.2}] [expr {$s * ($y - 3.7)}]

    # bleed along the edge: vss end on the ring, xl end down to the plate
    set bleed_x [expr {$ring_x / 2.0}]
    place_cell iq_limiter_bleed 90 $bleed_x [expr {$s * $bleed_y}]
    rect m1 [expr {$bleed_x - 11.15}] [expr {$s * $ring_y}] [expr {$bleed_x - 10.75}] [expr {$s * ($bleed_y + 0.125)}]
    set tie [expr {$bleed_x + 10.85}]
    stack $tie [expr {$s * $bleed_y}] 1 3
    rect m3 [expr {$tie - 0.2}] [expr {$s * 8.0}] [expr {$tie + 0.2}] [expr {$s * $bleed_y}]

    # label the input on its riser
    label_at $in metal4 $in_near [expr {$s * 0.3}]
}

load iq_limiter
box values 0 0 0 0
half 1 in_p out_p
half -1 in_n out_n

# Pre crossing: pre_n runs straight down between the limiting heads on m2,
# pre_p steps across it on m3 along the axis. The via2 and m3 pad on
# pre_n's upper head match pre_p's, which keeps the two within 0.1 fF.
lassign $lim_x left right
foreach x [list $left $right] y [list $head_y -$head_y] {
    strip_via $x $y
}
patch via2 $left $head_y 0.28 0.28
patch m3 $left $head_y 0.5 0.5
hwire m2 $left $mid_x $head_y
vwire m2 $mid_x $head_y -$head_y
hwire m2 $mid_x $right -$head_y
foreach x [list $left $right] y [list -$head_y $head_y] {
    strip_via $x $y
    patch via2 $x $y 0.28 0.28
    vwire m3 $x $y 0 0.36
}
hwire m3 $left $right 0 0.3

# out links across the axis
lassign $out_x link_p link_n
vwire m3 $link_p -$other_y $own_y 0.3
vwire m3 $link_n -$own_y $other_y 0.3

# in risers across the axis
lassign $in_x in_p_x in_n_x
vwire m4 $in_p_x -$far_y $near_y 0.3
vwire m4 $in_n_x -$near_y $far_y 0.3

# Source nodes across the axis, each from the bottom plate of one cap to the
# top plate of the other. The m3 line steps up to m4 1.65 um short of the
# other cap, because unrelated m3 must keep 1.34 um from a MIM. The lines
# swap sides at the axis, so that each node runs half its length on the
# inner line, next to ibias and the ring, and ps_n hops over ps_p on m4
# above the resistor.
lassign $line_x inner outer
set plate_y [expr {$cdeg_edge - 0.1}]
set step_y [expr {$cdeg_edge - 1.65}]
foreach y [list $step_y -$step_y] {
    stack $inner $y 3 4
    vwire m4 $inner $y [expr {$y > 0 ? $cdeg_edge + 0.5 : -$cdeg_edge - 0.5}] 0.3
}
vwire m3 $inner $step_y 0 0.3
hwire m3 $inner $outer 0 0.3
vwire m3 $outer 0 -$plate_y 0.3
vwire m3 $outer $plate_y 0.75 0.3
hwire m3 $outer $rdeg_x 0.75 0.3
hwire m3 $rdeg_x $inner -0.75 0.3
vwire m3 $inner -0.75 -$step_y 0.3
stack $rdeg_x 0.75 3 4
stack $rdeg_x -0.75 3 4
vwire m4 $rdeg_x 0.75 -0.75 0.3
place_cell iq_limiter_rdeg 0 $rdeg_x 0
foreach y [list $rdeg_head -$rdeg_head] {
    stack $rdeg_x $y 1 3
    hwire m3 $rdeg_x $inner $y 0.3
}

# tail across the axis, ibias down the left
vwire m2 $tail_x -[lindex $tail_at 1] [lindex $tail_at 1]
vwire m1 $ibias_x -[expr {[lindex $tail_at 1] + 0.6}] [expr {[lindex $tail_at 1] + 0.6}] 0.26
label_at ibias metal1 $ibias_x 0

# vdd across the axis, clear of the out links and the pre loads
vwire m2 $vdd_x -$vdd_y $vdd_y 0.4
label_at vdd metal2 $vdd_x 0

# switch: sel_lf on the heads, vss strip to the ring
place_cell iq_limiter_switch 0 $switch_x 0
hwire m1 [expr {$switch_x + 1.8}] $ring_x 0 0.23
rect m1 [expr {$switch_x - 2.235}] -0.15 [expr {$switch_x - 2.005}] 0.15
label_at sel_lf metal1 [expr {$switch_x - 2.12}] 0

# substrate tap ring
foreach {layer w} {psd 0.6 psc 0.17 li 0.33 mcon 0.17 m1 0.4} {
    set h [expr {$w / 2}]
    rect $layer -$h [expr {-$ring_y - $h}] [expr {$ring_x + $h}] [expr {-$ring_y + $h}]
    rect $layer -$h [expr {$ring_y - $h}] [expr {$ring_x + $h}] [expr {$ring_y + $h}]
    rect $layer -$h [expr {-$ring_y - $h}] $h [expr {$ring_y + $h}]
    rect $layer [expr {$ring_x - $h}] [expr {-$ring_y - $h}] [expr {$ring_x + $h}] [expr {$ring_y + $h}]
}
label_at vss metal1 0 6.0

gds write build/gds/iq_limiter.gds
quit -noprompt
