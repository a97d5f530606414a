# Interpolator: two Gilbert quads and two dump pairs in two rows, loads above and below
#
# Every schematic device is split into two halves, one in each row, placed
# point-symmetric about the centre of its own quad or dump pair (ABBA across
# the rows), so each pair shares one centroid. The Q half of the cell is the
# mirror image of the I half, so I and Q gates and tails get identical wiring.
# The bottom row is the top row flipped with out_p and out_n (and each quad's
# two tails) exchanged, so the two outputs get identical wiring too. The dump
# pairs sit between the quads to keep the I and Q gates apart, and dummies
# tied to vss close the rows.
#
#   top     X  ia+ ia- ib- ib+  di+ di- dq- dq+  qb+ qb- qa- qa+  X
#   bottom  X  ib+ ib- ia- ia+  di- di+ dq+ dq-  qa+ qa- qb- qb+  X
#
# In each half device the second and fourth of the five diffusion strips go to
# the output and the other three, both end strips among them, to the tail. The
# outputs then see only diffusion shared between fingers, as the schematic's
# ad assumes. Output strips carry m1 on the half of the finger away from the
# gate channel and tail strips on the half next to it, so the output tracks
# never cross a tail strip. m1 carries the device strips and gate bars, m2 the
# row tracks and the gate channel between the rows, m3 the vertical links, m4
# the tail crossovers and vdd.

# sizes
set finger_w 4.0             ;# um, every finger
set fingers 4                ;# per half device, so two halves give nf = 8
set gate_l 0.15
set load_l 2.24              ;# res_high_po body
set load_w 5p73              ;# res_high_po width, as its generator names it

# generator geometry at these sizes
set finger_pitch 0.48
set unit_w [expr {$fingers * $finger_pitch + 0.29}]
set pitch [expr {$unit_w + 0.6}]
set half_h [expr {$finger_w / 2.0}]

# placement, by column, top row only; the bottom row follows by symmetry
set columns {dummy ia_p ia_n ib_n ib_p di_p di_n dq_n dq_p qb_p qb_n qa_n qa_p dummy}
set ncol [llength $columns]
set half_w [expr {($ncol - 1) / 2.0 * $pitch + $unit_w / 2.0}]

# vertical plan (um, top row; the bottom row is its mirror in y)
set row_y [expr {$half_h + 1.68}]
set bar_y [expr {$half_h + 0.38}]          ;# gate bar via, from the row centre
set out_outer [expr {$half_h - 0.4}]
set out_inner [expr {$half_h - 1.4}]
set out_w 0.5
set tail_y [expr {0.8 - $half_h}]
set gate_p 0.75                            ;# gate channel tracks
set gate_n -0.75
set jog 0.4                                ;# tail crossover height
set ring_y [expr {$row_y + $half_h + 1.4}]
set ring_x [expr {$half_w + 1.2}]
set load_pad [expr {$load_l / 2 + 1.0}]     ;# terminal centre, from the resistor centre
set load_y [expr {$ring_y + $load_pad + 2.3}]

# nets of each device: drain gate tail
array set device {
    ia_p {out_p i_p ti_p}  ia_n {out_n i_n ti_p}  ib_p {out_n i_p ti_n}  ib_n {out_p i_n ti_n}
    qa_p {out_p q_p tq_p}  qa_n {out_n q_n tq_p}  qb_p {out_n q_p tq_n}  qb_n {out_p q_n tq_n}
    di_p {out_p dump_g dump_i}  di_n {out_n dump_g dump_i}
    dq_p {out_p dump_g dump_q}  dq_n {out_n dump_g dump_q}
}
array set partner {
    ia_p ib_p  ib_p ia_p  ia_n ib_n  ib_n ia_n  qa_p qb_p  qb_p qa_p  qa_n qb_n  qb_n qa_n
    di_p di_n  di_n di_p  dq_p dq_n  dq_n dq_p  dummy dummy
}

proc column_x {col} {
    global ncol pitch
    return [expr {($col - ($ncol - 1) / 2.0) * $pitch}]
}

proc snap5 {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap5 [expr {min($x0, $x1)}]]um [snap5 [expr {min($y0, $y1)}]]um \
        [snap5 [expr {max($x0, $x1)}]]um [snap5 [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from m1 (1) up to m4 (4) at one point
proc stack {x y from to} {
    set cut {0 0 via1 0.26 via2 0.28 via3 0.32}
    foreach level {1 2 3 4} metal {m1 m2 m3 m4} {
        if {$level >= $from && $level <= $to} { square $metal $x $y 0.4 }
        if {$level > $from && $level <= $to} { square [lindex $cut [expr {2 * $level - 2}]] $x $y [lindex $cut [expr {2 * $level - 1}]] }
    }
}

proc label_at {name layer x y} {
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    label $name c $layer
}

drc off

# unit: half of one schematic device
load interpolator_unit
box values 0 0 0 0
set p [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
dict set p w $finger_w
dict set p l $gate_l
dict set p nf $fingers
dict set p guard 0
dict set p viadrn +50
dict set p viasrc -50
sky130::sky130_fd_pr__nfet_01v8_lvt_draw $p

# load resistor
load interpolator_load
box values 0 0 0 0
set p [sky130::sky130_fd_pr__res_high_po_${load_w}_defaults]
dict set p l $load_l
dict set p guard 0
sky130::sky130_fd_pr__res_high_po_${load_w}_draw $p

load interpolator
box values 0 0 0 0

# rows
for {set col 0} {$col < $ncol} {incr col} {
    set x [column_x $col]
    set name [lindex $columns $col]
    foreach side {1 -1} {
        set y [expr {$side * $row_y}]
        if {$side > 0} { set dev $name } else { set dev $partner($name) }
        if {$x < 0} { set orient [expr {$side > 0 ? "0" : "v"}] } else { set orient [expr {$side > 0 ? "h" : "180"}] }
        getcell interpolator_unit $orient child 0 0 parent [snap5 $x]um [snap5 $y]um

        # dummies: one sheet of m1 ties gate, source and drain to the ring
        if {$dev eq "dummy"} {
            rect m1 [expr {$x - $unit_w / 2}] [expr {$y - $half_h - 0.6}] [expr {$x + $unit_w / 2}] [expr {$y + $half_h + 0.6}]
            set edge [expr {$x < 0 ? -$ring_x : $ring_x}]
            rect m1 $x [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
            continue
        }
        lassign $device($dev) drain gate tail

        # gate bars on both ends (the generator alternates finger contacts) and the spine
        foreach end {1 -1} {
            set yb [expr {$y + $end * ($half_h + 0.16)}]
            set yt [expr {$y + $end * ($half_h + 0.6)}]
            rect m1 [expr {$x - $unit_w / 2 + 0.2}] $yb [expr {$x + $unit_w / 2 - 0.2}] $yt
            stack $x [expr {$y + $end * $bar_y}] 1 3
        }

        # odd strips to the output, even strips to the tail
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set xs [expr {$x + ($strip - $fingers / 2.0) * $finger_pitch}]
            if {$strip % 2 == 0} {
                set yv [expr {$y + $side * $tail_y}]
            } elseif {($drain eq "out_p") == ($side > 0)} {
                set yv [expr {$y + $side * $out_outer}]
            } else {
                set yv [expr {$y + $side * $out_inner}]
            }
            rect m1 [expr {$xs - 0.16}] [expr {$yv - 0.16}] [expr {$xs + 0.16}] [expr {$yv + 0.16}]
            square via1 $xs $yv 0.26
        }
    }
    if {$name ne "dummy"} {
        rect m3 [expr {$x - 0.2}] [expr {-$row_y - $bar_y}] [expr {$x + 0.2}] [expr {$row_y + $bar_y}]
    }
}

# output tracks, both rows, out to the links past the dummies
foreach y [list $out_outer $out_inner] {
    foreach side {1 -1} {
        set yc [expr {$side * ($row_y + $y)}]
        rect m2 [expr {-$half_w - 2.25}] [expr {$yc - $out_w / 2}] [expr {$half_w + 2.25}] [expr {$yc + $out_w / 2}]
    }
}
foreach sx {-1 1} {
    foreach reach {0.75 1.95} top [list $out_outer $out_inner] bottom [list $out_inner $out_outer] {
        set xl [expr {$sx * ($half_w + $reach)}]
        set yt [expr {$row_y + $top}]
        set yb [expr {-$row_y - $bottom}]
        rect m3 [expr {$xl - 0.2}] $yb [expr {$xl + 0.2}] $yt
        stack $xl $yt 2 3
        stack $xl $yb 2 3
    }
}

# Tail tracks: each pair of columns that shares a tail, both rows. They run
# 0.1 um past the units to enclose the vias on the end strips.
set tail_reach [expr {$unit_w / 2 + 0.1}]
foreach {first side} {1 1 1 -1 3 1 3 -1 5 1 5 -1 7 1 7 -1 9 1 9 -1 11 1 11 -1} {
    set y [expr {$side * ($row_y + $tail_y)}]
    rect m2 [expr {[column_x $first] - $tail_reach}] [expr {$y - 0.3}] [expr {[column_x [expr {$first + 1}]] + $tail_reach}] [expr {$y + 0.3}]
}

# dump tails run straight between the rows
set tail_top [expr {$row_y + $tail_y}]
foreach net {dump_i dump_q} x [list [expr {-$pitch}] $pitch] {
    rect m3 [expr {$x - 0.2}] -$tail_top [expr {$x + 0.2}] $tail_top
    stack $x $tail_top 2 3
    stack $x -$tail_top 2 3
    label_at $net metal3 $x [expr {-$tail_top / 2}]
}

# quad tails cross over on m4 between the rows: each leaves its top-row
# pair and lands on its bottom-row pair one column pair over
foreach net {ti_p ti_n tq_p tq_n} from {-5 -3 5 3} to {-3 -5 3 5} shift {-0.4 0.4 0.4 -0.4} level {1 -1 1 -1} {
    set xf [expr {$from * $pitch + $shift}]
    set xt [expr {$to * $pitch + $shift}]
    set yj [expr {$level * $jog}]
    rect m3 [expr {$xf - 0.2}] [expr {min($yj, $tail_top)}] [expr {$xf + 0.2}] [expr {max($yj, $tail_top)}]
    rect m3 [expr {$xt - 0.2}] [expr {min($yj, -$tail_top)}] [expr {$xt + 0.2}] [expr {max($yj, -$tail_top)}]
    rect m4 [expr {min($xf, $xt) - 0.2}] [expr {$yj - 0.2}] [expr {max($xf, $xt) + 0.2}] [expr {$yj + 0.2}]
    stack $xf $tail_top 2 3
    stack $xf $yj 3 4
    stack $xt $yj 3 4
    stack $xt -$tail_top 2 3
    label_at $net metal3 $xf [expr {$tail_top - 1.0}]
}

# gate channel between the rows
foreach net {i_p i_n q_p q_n} y [list $gate_p $gate_n $gate_p $gate_n] x0 {1 1 9 9} x1 {4 4 12 12} {
    rect m2 [expr {[column_x $x0] - 0.2}] [expr {$y - 0.2}] [expr {[column_x $x1] + 0.2}] [expr {$y + 0.2}]
    label_at $net metal2 [expr {([column_x $x0] + [column_x $x1]) / 2}] $y
}
rect m2 [expr {[column_x 5] - 0.2}] -0.2 [expr {[column_x 8] + 0.2}] 0.2
label_at dump_g metal2 0 0
foreach col {1 2 3 4 5 6 7 8 9 10 11 12} {
    set net [lindex $device([lindex $columns $col]) 1]
    set y [expr {$net eq "dump_g" ? 0 : ([string match *_p $net] ? $gate_p : $gate_n)}]
    stack [column_x $col] $y 2 3
}

# loads: out_p above, out_n below, vdd joined along the axis
getcell interpolator_load 0 child 0 0 parent 0um [snap5 $load_y]um
getcell interpolator_load v child 0 0 parent 0um [snap5 -$load_y]um
foreach side {1 -1} {
    set out_pad [expr {$side * ($load_y - $load_pad)}]
    set vdd_pad [expr {$side * ($load_y + $load_pad)}]
    rect m2 -0.4 [expr {$out_pad + 0.4 * $side}] 0.4 [expr {$side * ($row_y + $out_outer)}]
    rect via1 -0.3 [expr {$out_pad - 0.3}] 0.3 [expr {$out_pad + 0.3}]
    foreach {layer size} {via1 0.6 m2 0.8 via2 0.6 m3 0.8 via3 0.6} {
        square $layer 0 $vdd_pad $size
    }
}
rect m4 -0.4 [expr {-$load_y - $load_pad - 0.4}] 0.4 [expr {$load_y + $load_pad + 0.4}]
label_at vdd metal4 0 $load_y
label_at out_p metal2 0 [expr {$ring_y + 0.9}]
label_at out_n metal2 0 [expr {-$ring_y - 0.9}]

# substrate tap ring around the transistors
foreach {layer w} {psd 0.6 psc 0.17 li 0.33 mcon 0.17 m1 0.4} {
    set h [expr {$w / 2}]
    rect $layer [expr {-$ring_x - $h}] [expr {-$ring_y - $h}] [expr {$ring_x + $h}] [expr {-$ring_y + $h}]
    rect $layer [expr {-$ring_x - $h}] [expr {$ring_y - $h}] [expr {$ring_x + $h}] [expr {$ring_y + $h}]
    rect $layer [expr {-$ring_x - $h}] [expr {-$ring_y - $h}] [expr {-$ring_x + $h}] [expr {$ring_y + $h}]
    rect $layer [expr {$ring_x - $h}] [expr {-$ring_y - $h}] [expr {$ring_x + $h}] [expr {$ring_y + $h}]
}
label_at vss metal1 [expr {-$ring_x + 0.6}] $row_y

gds write build/gds/interpolator.gds
quit -noprompt
