# Polyphase filter: one arm cell of three RC stages, stacked four times in ring order
#
#          straps  ch0        stage 1                ch1       stage 2                ch2      stage 3
#   ip     | | |  |:|:|:|  CLb Cb C1 Ca CLa(R1)  |:|:|:|  C2(R2) CLb Cb Ca CLa  |:|:|:|  C3(R3) ..  -> i_p
#   qp     | | |  |:|:|:|  (the same cell, moved down one row)                              -> q_p
#   in     | | |  |:|:|:|                                                                    -> i_n
#   qn     | | |  |:|:|:|                                                                    -> q_n
#                 cm resistors
#
# CL and C are the lf and low twins (b on the input side, a on the output
# side), and each stage resistor lies in the lane above the cap it follows.
#
# The arms are pure translations of one cell, so every arm has the same wiring
# whatever its phase. Each channel holds one m3 track per arm in the same ring
# order, each between vss shields and running the whole height of the stack,
# so the link that wraps from qn back to ip is as long as the others. An arm
# reaches its own node (in the lane above the caps) and the node of the arm
# before it (at mid-height of the caps) by m4 stubs that cross the whole
# channel, with a via only at the track they belong to.
#
# Every stage keeps the caps on its input side (b-caps, and the bottom plate
# of C_k) apart from those on its output side (a-caps, top of C_k), so that
# each node is joined through the m4 top plates themselves with short
# bridges instead of buses along the row. Stage 1 puts C1 between the two
# sides and R1 at its output end, so the stage-long lane is the input's.
# Stages 2 and 3 put C_k and R_k at the input end, and the line from R_k to
# the a-caps runs just over the b-caps, whose top plates take much of its
# field. Each switch sits below its a-cap and reaches the b-plate on m3; the
# 20 kohm bleeds stand in the gaps between caps, each tied to the plate on its
# left. A rail closes every row at the bottom (vss tap and both selects), and
# one more rail over the top row gives it the same neighbours as the others.

# sizes by stage
set resistor_l {0.96 2.05 3.13}
set cap_size [dict create \
    lf_b {16.84 12.70 10.11}  lf_a {16.84 12.70 10.11} \
    low_b {11.89 8.96 7.13}   low_a {11.89 8.96 7.13} \
    main {8.36 6.29 5.00}]
set cap_order {lf_b lf_a low_b low_a main}
set stage_order [list {lf_b low_b main low_a lf_a} {main lf_b low_b low_a lf_a} {main lf_b low_b low_a lf_a}]
# switches: w per finger and fingers, so the schematic's w is their product
set low_switch {{4 4} {4.5 2} {3 2}}
set lf_switch {{4 1} {2 1} {1.5 1}}
set outputs {i_p q_p i_n q_n}

# Channel lines, left to right: shield, track, shield, ... shield. Track
# capacitance is mostly sidewall to the shields, so the gap is wide; the
# wrapping link runs up to 37 um more of its track than the others, which at
# 0.5 um adds 3.5 ohm.
set shield_w 0.3
set track_w 0.5
set line_gap 2.0

# m3 that is not a cap's own plate keeps cap_clear from the cap (the rule is
# 1.34 um). A gap between caps holds a bleed and its tie to the left plate,
# or, after C_k, the tab that takes the input-side line off its bottom plate.
set cap_clear 1.4
set cap_gap 1.95
set plate_gap 1.9

# vertical plan of a row (um from its bottom)
set rail_y 0.3
set sel_y [dict create sel_lf 1.05 sel_low 1.75]
set bleed_foot 1.1                          ;# resistor poly 0.48 above the tap
set lane_w 0.3                              ;# m4 lanes, stubs and bridges
set b_y {14.0 16.5 16.5}                    ;# input-side line, below C1's m4 in stage 1
set a_y 20.0                                ;# output-side bridges

proc snap5 {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap5 [expr {min($x0, $x1)}]]um [snap5 [expr {min($y0, $y1)}]]um \
        [snap5 [expr {max($x0, $x1)}]]um [snap5 [expr {max($y0, $y1)}]]um
    paint $layer
}

proc patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# horizontal m4 line of lane_w
proc hline {x0 x1 y} {
    global lane_w
    rect m4 $x0 [expr {$y - $lane_w / 2}] $x1 [expr {$y + $lane_w / 2}]
}

# via stack from metal `from` up to metal `to`, cuts 0.08 um inside the metal
proc stack {x y from to {w 0.4} {h 0.4}} {
    for {set level $from} {$level <= $to} {incr level} {
        patch m$level $x $y $w $h
        if {$level > $from} { patch via[expr {$level - 1}] $x $y [expr {$w - 0.08}] [expr {$h - 0.08}] }
    }
}

proc label_at {name layer x y} {
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    label $name c $layer
}

# bounding box (um) of one layer of the edit cell inside a search box
proc layer_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select area $layer
    set scale [cif scale out]
    set found [lmap v [select bbox] { expr {$v * $scale} }]
    select clear
    return $found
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

# resistor as the generator draws it, vertical: returns its half length and
# the offset of its contact heads from the centre
proc resistor {cell width l} {
    draw_device $cell res_high_po_$width [list l $l guard 0]
    lassign [layer_box xpolycontact -5 0 5 30] x0 y0 x1 y1
    return [list $y1 [expr {($y0 + $y1) / 2}]]
}

# Switch under its a-cap, turned so that its strips run along x. Odd strips
# go up an m2 column right of centre to the a-plate, even strips up a column
# left of centre to the wire from the b-plate. The generator alternates the
# gate contacts between the ends, so a bar on each end takes them down to the
# select rail.
proc draw_switch {cell x wire_y w nf sel_y} {
    set y [expr {$wire_y - 0.7 - $nf * 0.24}]
    place_cell $cell 90 $x $y
    foreach side {-1 1} {
        set xb [expr {$x + $side * ($w / 2.0 + 0.36)}]
        rect m1 [expr {$xb - 0.2}] [expr {$sel_y - 0.2}] [expr {$xb + 0.2}] [expr {$y + ($nf - 1) * 0.24 + 0.2}]
        stack $xb $sel_y 1 2
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set side [expr {$j % 2 ? 1 : -1}]
        stack [expr {$x + $side * $w / 4.0}] [expr {$y + ($j - $nf / 2.0) * 0.48}] 1 2 0.34 0.34
    }
    foreach side {-1 1} first {0 1} {
        set xc [expr {$x + $side * $w / 4.0}]
        rect m2 [expr {$xc - 0.2}] [expr {$y + ($first - $nf / 2.0) * 0.48 - 0.17}] [expr {$xc + 0.2}] $wire_y
        stack $xc $wire_y 2 3
    }
}

drc off

# devices

# The generator always adds a column of vias to the bottom plate on the right
# of a MIM. It is erased, since every plate here is reached on m3 and the
# column would widen every gap between caps by about 1 um. cap_centre keeps where
# the generator put the cap relative to the cell origin.
foreach name $cap_order {
    for {set s 0} {$s < 3} {incr s} {
        set side [lindex [dict get $cap_size $name] $s]
        set cell polyphase_cap_${s}_$name
        draw_device $cell cap_mim_m3_1 [list w $side l $side]
        lassign [layer_box mimcap -30 -30 30 30] x0 y0 x1 y1
        box values [snap5 [expr {$x1 + 0.2}]]um -30um 30um 30um
        erase
        set cap_centre($cell) [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }
}

for {set s 0} {$s < 3} {incr s} {
    set stage_r($s) [resistor polyphase_r$s 1p41 [lindex $resistor_l $s]]
}
lassign [resistor polyphase_bleed 0p35 19.1] bleed_half bleed_head
lassign [resistor polyphase_rcm 0p35 9.08] rcm_half rcm_head

for {set s 0} {$s < 3} {incr s} {
    foreach twin {low lf} {
        lassign [lindex [set ${twin}_switch] $s] w nf
        draw_device polyphase_${twin}_switch$s nfet_01v8 [list w $w nf $nf guard 0]
    }
}

# x plan, shared by the arm and the top cell
set strap_x [dict create vss 0.55 sel_lf 1.35 sel_low 2.15]
set x 2.8
for {set c 0} {$c < 3} {incr c} {
    set chan_left($c) $x
    for {set i 0} {$i < 9} {incr i} {
        set w [expr {$i % 2 ? $track_w : $shield_w}]
        set line_x($c,$i) [expr {$x + $w / 2}]
        set line_w($c,$i) $w
        set x [expr {$x + $w + $line_gap}]
    }
    set x [expr {$x - $line_gap + $cap_clear}]
    set stage_left($c) $x
    foreach name [lindex $stage_order $c] {
        set side [lindex [dict get $cap_size $name] $c]
        set cap_x($c,$name) [expr {$x + $side / 2}]
        set cap_left($c,$name) $x
        set cap_right($c,$name) [expr {$x + $side}]
        set x [expr {$x + $side + ($name eq "main" ? $plate_gap : $cap_gap)}]
    }
    set x [expr {$cap_right($c,lf_a) + $cap_clear}]
}
set arm_right [expr {$cap_right(2,lf_a) + 1.8}]
proc track_x {c arm} { global line_x; return $line_x($c,[expr {2 * $arm + 1}]) }

# y plan: the bleed's top head sets the cap tops, the lane keeps its m3 clear
# of the caps, and the lane resistor keeps 0.48 um from the next row's tap.
# Magic couples edges up to 8 um apart, and a coupling between rows would be
# missing in the top or the bottom arm. So the row is also tall enough that
# the plates and ties at its top stay 8 um from the stage 1 lf wire of the row
# above (m3), and the lane from the m4 of the stage 1 lf caps above.
set bleed_tie [expr {$bleed_foot + $bleed_half + $bleed_head}]
set cap_top [expr {ceil($bleed_tie * 20) / 20.0}]
set lane_y [expr {$cap_top + $cap_clear + 0.3}]
set over_y [expr {$cap_top + 0.4}]
for {set s 0} {$s < 3} {incr s} {
    foreach twin {low lf} {
        set wire_y($s,$twin) [expr {$cap_top - [lindex [dict get $cap_size ${twin}_a] $s] - 1.55}]
    }
}
set halo 8.05
set row_h [expr {max($lane_y + 1.41 / 2 + 0.48, \
    $cap_top + 0.2 + $halo - ($wire_y(0,lf) - 0.2), \
    $lane_y + $lane_w / 2 + $halo - ($cap_top - 16.84 + 0.195))}]
set row_h [expr {ceil($row_h * 20) / 20.0}]

# stage resistors: R1 over its last cap, R2 and R3 over C_k at the input end
for {set s 0} {$s < 3} {incr s} {
    lassign $stage_r($s) half head
    if {$s == 0} {
        set r_out($s) [expr {$cap_right($s,lf_a) - 2.4}]
        set r_in($s) [expr {$r_out($s) - 2 * $head}]
    } else {
        set r_in($s) [expr {$stage_left($s) + 0.5}]
        set r_out($s) [expr {$r_in($s) + 2 * $head}]
    }
}

# rail
load polyphase_rail
foreach {layer w inset} {psd 0.6 0 psc 0.17 0.2 li 0.33 0.1 mcon 0.17 0.2 m1 0.4 0} {
    rect $layer $inset [expr {$rail_y - $w / 2}] [expr {$arm_right - $inset}] [expr {$rail_y + $w / 2}]
}
dict for {net y} $sel_y { rect m2 0 [expr {$y - 0.2}] $arm_right [expr {$y + 0.2}] }

# arm
load polyphase_arm
place_cell polyphase_rail 0 0 0
for {set s 0} {$s < 3} {incr s} {

    # caps
    foreach name $cap_order {
        set cell polyphase_cap_${s}_$name
        set side [lindex [dict get $cap_size $name] $s]
        lassign $cap_centre($cell) dx dy
        place_cell $cell 0 [expr {$cap_x($s,$name) - $dx}] [expr {$cap_top - $side / 2 - $dy}]
        set bottom($name) [expr {$cap_top - $side}]
    }

    # stage resistor in the lane
    lassign $stage_r($s) half head
    place_cell polyphase_r$s 90 [expr {$r_in($s) + $head}] $lane_y
    stack $r_in($s) $lane_y 1 4 0.8 0.6
    stack $r_out($s) $lane_y 1 4 0.8 0.6

    # Input side: one line from the channel through the b-caps' top plates,
    # onto the bottom plate of C_k by a tab. In stages 2 and 3, where C_k
    # comes first, a second tab takes it off again, so the plate itself
    # carries the line past C_k.
    set yb [lindex $b_y $s]
    set main_left $cap_left($s,main)
    set main_right $cap_right($s,main)
    set tab_top [expr {$bottom(main) - 0.1}]
    hline [expr {$chan_left($s) - 0.2}] [expr {$main_left - 0.12}] $yb
    stack [expr {$main_left - 0.32}] $yb 3 4
    rect m3 [expr {$main_left - 0.52}] [expr {$yb - 0.2}] [expr {$main_left + 0.4}] $tab_top
    if {$s > 0} {
        hline [expr {$main_right + 0.12}] $cap_x($s,low_b) $yb
        stack [expr {$main_right + 0.32}] $yb 3 4
        rect m3 [expr {$main_right - 0.4}] [expr {$yb - 0.2}] [expr {$main_right + 0.52}] $tab_top
    }

    # Output side: bridges between top plates, and risers from the lane. In
    # stages 2 and 3 the line from R_k to the a-caps drops to just over the
    # b-caps, whose top plates (C_k's other node) then take much of its field
    # instead of the substrate.
    if {$s == 0} {
        hline [expr {$cap_right($s,main) - 1.0}] [expr {$cap_left($s,lf_a) + 1.0}] $a_y
        set risers [list $r_out($s) $lane_y]
    } else {
        hline [expr {$cap_right($s,low_a) - 1.0}] [expr {$cap_left($s,lf_a) + 1.0}] $a_y
        set to_main [expr {min($r_out($s), $cap_right($s,main) - 0.8)}]
        set to_low [expr {$cap_left($s,low_a) + 1.0}]
        rect m4 [expr {$r_out($s) - 0.3}] [expr {$over_y - $lane_w / 2}] [expr {$r_out($s) + 0.3}] $lane_y
        hline [expr {min($to_main, $r_out($s)) - 0.5}] [expr {$to_low + 0.5}] $over_y
        set risers [list $to_main $over_y $to_low $over_y]
        if {$s == 1} { lappend risers [expr {$cap_right($s,lf_a) - 0.7}] $lane_y }
    }
    foreach {xr yr} $risers {
        rect m4 [expr {$xr - 0.5}] [expr {$cap_top - 0.5}] [expr {$xr + 0.5}] [expr {$yr + $lane_w / 2}]
    }

    # bleeds, each in the gap right of its cap and tied to that cap's plate
    foreach name {lf_b lf_a low_b low_a} {
        set xb [expr {$cap_right($s,$name) + 0.4}]
        place_cell polyphase_bleed 0 $xb [expr {$bleed_foot + $bleed_half}]
        stack $xb $bleed_tie 1 3
        rect m3 [expr {$cap_right($s,$name) - 0.1}] [expr {$bleed_tie - 0.2}] [expr {$xb + 0.2}] [expr {$bleed_tie + 0.2}]
        rect m1 [expr {$xb - 0.15}] $rail_y [expr {$xb + 0.15}] [expr {$bleed_foot + $bleed_half - $bleed_head}]
    }

    # Twins: switch under the a-cap, b-plate wired over to it. The lf wire
    # spans the low twin, and this way it lands on the input side of the
    # stage, where a fF costs less loss than on the output side.
    foreach twin {low lf} sel {sel_low sel_lf} {
        lassign [lindex [set ${twin}_switch] $s] w nf
        set xs $cap_x($s,${twin}_a)
        set yw $wire_y($s,$twin)
        draw_switch polyphase_${twin}_switch$s $xs $yw $w $nf [dict get $sel_y $sel]
        set xa [expr {$xs + $w / 4.0}]
        rect m3 [expr {$xa - 0.2}] [expr {$yw - 0.2}] [expr {$xa + 0.2}] [expr {$bottom(${twin}_a) - 0.1}]
        set xv [expr {$cap_right($s,${twin}_b) - 0.45}]
        rect m3 [expr {$xv - 0.2}] [expr {$yw - 0.2}] [expr {$xv + 0.2}] [expr {$bottom(${twin}_b) - 0.1}]
        rect m3 [expr {$xv - 0.2}] [expr {$yw - 0.2}] [expr {$xs - $w / 4.0 + 0.2}] [expr {$yw + 0.2}]
    }
}

# lane: the input from ch0 over stage 1 to R1, and the stubs from each
# stage's output across the next channel to the next resistor
hline [expr {$chan_left(0) - 0.2}] [expr {$r_in(0) + 0.3}] $lane_y
hline $r_out(0) [expr {$r_in(1) + 0.4}] $lane_y
hline [expr {$cap_right(1,lf_a) - 1.2}] [expr {$r_in(2) + 0.4}] $lane_y
hline [expr {$cap_right(2,lf_a) - 1.0}] $arm_right $a_y

# top cell: arms from ip at the top down to qn, and one more rail above
load polyphase
box values 0 0 0 0
foreach arm {0 1 2 3} {
    set arm_y($arm) [expr {(3 - $arm) * $row_h}]
    place_cell polyphase_arm 0 0 $arm_y($arm)
}
place_cell polyphase_rail 0 0 [expr {4 * $row_h}]
set top [expr {4 * $row_h + 0.6}]

# Channels, those of the input reaching down to the cm resistors. Every
# track spans the same height, from the lowest stub it takes to the highest.
# Each arm's own stub lands on its track, and its stub through the caps on
# the track of the arm before.
set input_bottom -3.0
for {set c 0} {$c < 3} {incr c} {
    set line_bottom [expr {$c == 0 ? $input_bottom : 0}]
    set track_bottom [expr {$c == 0 ? $input_bottom : [lindex $b_y $c] - 0.35}]
    set track_top [expr {3 * $row_h + $lane_y + 0.35}]
    for {set i 0} {$i < 9} {incr i} {
        set x $line_x($c,$i)
        set half [expr {$line_w($c,$i) / 2}]
        if {$i % 2 == 0} {
            rect m3 [expr {$x - $half}] $line_bottom [expr {$x + $half}] $top
            for {set r 0} {$r <= 4} {incr r} { stack $x [expr {$r * $row_h + $rail_y}] 1 3 }
        } else {
            rect m3 [expr {$x - $half}] $track_bottom [expr {$x + $half}] $track_top
        }
    }
    foreach arm {0 1 2 3} {
        set before [expr {($arm + 3) % 4}]
        stack [track_x $c $arm] [expr {$arm_y($arm) + $lane_y}] 3 4 $track_w 0.6
        stack [track_x $c $before] [expr {$arm_y($arm) + [lindex $b_y $c]}] 3 4 $track_w 0.6
    }
}

# straps: vss and both selects joined over every rail
foreach {net x} $strap_x {
    rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$top + 3.0}]
    for {set r 0} {$r <= 4} {incr r} {
        if {$net eq "vss"} {
            stack $x [expr {$r * $row_h + $rail_y}] 1 3
        } else {
            stack $x [expr {$r * $row_h + [dict get $sel_y $net]}] 2 3
        }
    }
    label_at $net metal3 $x [expr {$top + 2.7}]
}

# Input common mode: xrcm_p from track in_p and xrcm_n from track in_n, both
# running right under the channel. Their far ends are joined on m2, which
# comes back along the bottom to both cm tracks.
set lane_p -0.8
set lane_n -1.8
set lane_cm -2.8
foreach arm {0 2} y [list $lane_p $lane_n] {
    set x [track_x 0 $arm]
    place_cell polyphase_rcm 90 [expr {$x + $rcm_head}] $y
    stack $x $y 1 3
    set far($arm) [expr {$x + 2 * $rcm_head}]
    stack $far($arm) $y 1 2
}
rect m2 [expr {$far(0) - 0.2}] [expr {$lane_p - 0.2}] [expr {$far(2) + 0.2}] [expr {$lane_p + 0.2}]
rect m2 [expr {$far(2) - 0.2}] [expr {$lane_cm - 0.2}] [expr {$far(2) + 0.2}] [expr {$lane_p + 0.2}]
rect m2 [expr {[track_x 0 1] - 0.2}] [expr {$lane_cm - 0.2}] [expr {$far(2) + 0.2}] [expr {$lane_cm + 0.2}]
foreach arm {1 3} { stack [track_x 0 $arm] $lane_cm 2 3 }

# ports
label_at in_p metal3 [track_x 0 0] [expr {$lane_p + 0.5}]
label_at in_n metal3 [track_x 0 2] [expr {$lane_n + 0.5}]
foreach arm {0 1 2 3} net $outputs {
    set y [expr {$arm_y($arm) + $a_y}]
    hline [expr {$arm_right - 0.6}] $arm_right $y
    label_at $net metal4 [expr {$arm_right - 0.3}] $y
}

gds write build/gds/polyphase.gds
quit -noprompt
