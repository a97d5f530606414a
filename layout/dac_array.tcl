# DAC unit array of dac_array.spice, drawn with the kit's nfet generator

drc off
set pitch_x 4.16
set pitch_y 10.01

# Placement, top row first (8, 4, 2, 1: groups b3 to b0; P, N: keep-alive
# pairs on k_p and k_n; X: the schematic's dummy). Every group and both
# keep-alive pairs are point-symmetric about the array centre, so linear
# gradients cancel. Group 1 has one unit and can only sit half a row off the
# centre, paired with the dummy. A ring of dummy units surrounds the array.
set rows {
    "8 P 2 N 8"
    "8 4 1 4 8"
    "8 4 X 4 8"
    "8 N 2 P 8"
}
array set net {1 b0 2 b1 4 b2 8 b3 P k_p N k_n}

# m2 output tracks of each unit row, relative to the row centre. The group
# tracks mirror about the array centre so that every group is wired
# symmetrically. The keep-alive tracks swap slots between the two rows
# instead, so k_p and k_n each take the slot next to b1 once.
array set tracks {
    4 {b3 1.5 b1 0.5 k_n -0.5 k_p -1.5}
    3 {b3 1.5 b2 0.5 b0 -0.5}
    2 {b3 -1.5 b2 -0.5 b0 0.5}
    1 {b3 -1.5 b1 -0.5 k_p 0.5 k_n 1.5}
}
set edge_nets {nbias b3 b2 b1 b0}

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Unit: one nfet_01v8 in its own guard ring. The generator's w is per finger,
# so 8 um gives the schematic's w = 16 with nf = 2.
load dac_array_unit -silent
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 8
dict set p l 1
dict set p nf 2
# Ring contacts on the sides only: with all four the corner cuts collide
foreach side {viagl viagr} {dict set p $side 100}
sky130::sky130_fd_pr__nfet_01v8_draw $p

# Sources strapped to the ring sides, and both gate pads of each side joined.
# The numbers follow the generator's drawing: source m1 at 1.175 to 1.405 um
# from the centre, ring m1 out to 1.975 um, gate pads from 4.16 to 4.39 um.
foreach sign {1 -1} {
    rect metal1 [expr {$sign * 1.175}] -4 [expr {$sign * 1.975}] 4
    rect metal1 -1.125 [expr {$sign * 4.14}] 1.125 [expr {$sign * 4.5}]
}

# 7 by 6 grid, the outer ring all dummies
load dac_array -silent
set columns 7
set unit_rows 6
for {set r 0} {$r < $unit_rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell dac_array_unit child 0 0

        set role X
        if {$r >= 1 && $r <= 4 && $c >= 1 && $c <= 5} {
            set role [lindex [lindex $rows [expr {4 - $r}]] [expr {$c - 1}]]
        }
        if {$role eq "X"} {
            # gate and drain to the ring
            foreach sign {1 -1} {
                rect metal1 [expr {$x - 0.115}] [expr {$y + $sign * 4}] [expr {$x + 0.115}] [expr {$y + $sign * 4.14}]
                rect metal1 [expr {$x - 1.125}] [expr {$y + $sign * 4.14}] [expr {$x + 1.125}] [expr {$y + $sign * 4.9}]
            }
        } else {
            # drain to its row track, both gate straps to nbias
            set slot [dict get $tracks($r) $net($role)]
            rect via1 [expr {$x - 0.13}] [expr {$y + $slot - 0.25}] [expr {$x + 0.13}] [expr {$y + $slot + 0.25}]
            foreach sign {1 -1} {
                rect via1 [expr {$x - 0.9}] [expr {$y + $sign * 4.19}] [expr {$x + 0.9}] [expr {$y + $sign * 4.45}]
            }
        }

        # vss from the strapped sources up to m3
        if {$c < $columns - 1} {
            set xb [expr {$x + $pitch_x / 2}]
            foreach sign {1 -1} {
                set y0 [expr {$y + $sign * 2.6}]
                set y1 [expr {$y + $sign * 3.8}]
                rect metal2 [expr {$xb - 0.7}] $y0 [expr {$xb + 0.7}] $y1
                rect via1 [expr {$xb - 0.6}] [expr {$y0 + $sign * 0.05}] [expr {$xb + 0.6}] [expr {$y1 - $sign * 0.05}]
                rect via2 [expr {$xb - 0.6}] [expr {$y0 + $sign * 0.05}] [expr {$xb + 0.6}] [expr {$y1 - $sign * 0.05}]
            }
        }
    }
}

# Neighbouring guard rings stand 0.27 um apart, which keeps their contacts
# legal. The gaps are filled with tap and m1 to make one ring mesh.
set width [expr {($columns - 1) * $pitch_x}]
set height [expr {($unit_rows - 1) * $pitch_y}]
for {set c 0} {$c < $columns - 1} {incr c} {
    set xb [expr {($c + 0.5) * $pitch_x}]
    rect psd [expr {$xb - 0.135}] -4.87 [expr {$xb + 0.135}] [expr {$height + 4.87}]
    rect metal1 [expr {$xb - 0.335}] -4.9 [expr {$xb + 0.335}] [expr {$height + 4.9}]
}
for {set r -1} {$r < $unit_rows} {incr r} {
    set yb [expr {($r + 0.5) * $pitch_y}]
    if {$r >= 0 && $r < $unit_rows - 1} {
        rect psd -1.945 [expr {$yb - 0.135}] [expr {$width + 1.945}] [expr {$yb + 0.135}]
    }
    rect metal1 -1.975 [expr {$yb - 0.335}] [expr {$width + 1.975}] [expr {$yb + 0.335}]
}

# vss straps over the column boundaries, joined by buses above and below
set bottom [expr {-4.9 - 2.0}]
set top [expr {($unit_rows - 1) * $pitch_y + 4.9 + 2.0}]
for {set c 0} {$c < $columns - 1} {incr c} {
    set xb [expr {($c + 0.5) * $pitch_x}]
    rect metal3 [expr {$xb - 1.2}] $bottom [expr {$xb + 1.2}] $top
}
set left [expr {0.5 * $pitch_x - 1.2}]
set right [expr {($columns - 1.5) * $pitch_x + 1.2}]
rect metal3 $left $bottom $right [expr {$bottom + 1.6}]
rect metal3 $left [expr {$top - 1.6}] $right $top

# m3 verticals outside the array on both sides, fed by the m2 row tracks
set middle [expr {($columns - 1) * $pitch_x / 2}]
set low [expr {$pitch_y - 4.5}]
set high [expr {4 * $pitch_y + 4.5}]
set n 0
foreach name $edge_nets {
    set edge($name) [expr {15.5 + $n * 1.1}]
    foreach sign {1 -1} {
        set xv [expr {$middle + $sign * $edge($name)}]
        rect metal3 [expr {$xv - 0.3}] $low [expr {$xv + 0.3}] $high
    }
    incr n
}

# Keep-alive verticals run over the centre column, one each side of its
# drain strip, 0.32 um from each other and from the vss straps. Their tracks
# run only from the keep-alive unit to the vertical. With the slot swap above,
# both verticals are 28.4 um long and see the same neighbours.
array set keep_x [list k_p [expr {$middle - 0.36}] k_n [expr {$middle + 0.36}]]
array set keep_role {k_p P k_n N}

# m2 row tracks
for {set r 1} {$r <= 4} {incr r} {
    set y [expr {$r * $pitch_y}]
    set row_tracks [concat $tracks($r) nbias 4.32 nbias -4.32]
    foreach {name slot} $row_tracks {
        set half [expr {$name eq "nbias" ? 0.18 : 0.3}]
        if {[info exists keep_x($name)]} {
            set column [expr {[lsearch [lindex $rows [expr {4 - $r}]] $keep_role($name)] + 1}]
            set xu [expr {$column * $pitch_x}]
            set xv $keep_x($name)
            set yc [expr {$y + $slot}]
            rect metal2 [expr {min($xu - 0.3, $xv - 0.2)}] [expr {$yc - $half}] [expr {max($xu + 0.3, $xv + 0.2)}] [expr {$yc + $half}]
            rect via2 [expr {$xv - 0.14}] [expr {$yc - 0.14}] [expr {$xv + 0.14}] [expr {$yc + 0.14}]
            lappend keep_y($name) $yc
            continue
        }
        set reach $edge($name)
        rect metal2 [expr {$middle - $reach - 0.3}] [expr {$y + $slot - $half}] [expr {$middle + $reach + 0.3}] [expr {$y + $slot + $half}]
        foreach sign {1 -1} {
            set xv [expr {$middle + $sign * $reach}]
            rect via2 [expr {$xv - 0.3}] [expr {$y + $slot - $half}] [expr {$xv + 0.3}] [expr {$y + $slot + $half}]
        }
    }
}

# keep-alive verticals
foreach name {k_p k_n} {
    set xv $keep_x($name)
    set keep_top($name) [expr {[tcl::mathfunc::max {*}$keep_y($name)] + 0.2}]
    rect metal3 [expr {$xv - 0.2}] [expr {[tcl::mathfunc::min {*}$keep_y($name)] - 0.2}] [expr {$xv + 0.2}] $keep_top($name)
}

# ports, staggered on the left verticals, keep-alive at the top of their
# verticals, and vss mid-way along the lower bus
proc port {name x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    label $name c metal3
}
foreach name {k_p k_n} {
    set xv $keep_x($name)
    port $name [expr {$xv - 0.2}] [expr {$keep_top($name) - 0.6}] [expr {$xv + 0.2}] $keep_top($name)
}
set n 0
foreach name $edge_nets {
    set xv [expr {$middle - $edge($name)}]
    set y1 [expr {$high - ($n % 2) * 1.2}]
    port $name [expr {$xv - 0.3}] [expr {$y1 - 0.6}] [expr {$xv + 0.3}] $y1
    incr n
}
port vss [expr {$middle - 0.5}] $bottom [expr {$middle + 0.5}] [expr {$bottom + 1.6}]

gds write build/gds/dac_array.gds
quit -noprompt
