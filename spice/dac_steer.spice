* Steering switches of one DAC axis: each bit group to t_p, t_n or dump

* One register bit to one switch gate. The second inverter runs from vcas,
* so an on switch sits at vcas and works as a saturated cascode. Its pull-up
* has only vcas (about 0.95 V) of drive, so it is an lvt device sized to the
* group. The pull-down is a long device, so a group's new switch crosses
* half way about 35 ps before its old one (tt, group 8). Break before make
* would starve the group's unit node and drop the current for a nanosecond
* or more.
.subckt steer_driver vdd vss vcas bit gate weight=1
* first inverter, scaled to the second stage's gates
xn1 bitb bit vss vss sky130_fd_pr__nfet_01v8 w={0.5*weight} l=0.15 ad={0.145*weight} as={0.145*weight} pd={weight+0.58} ps={weight+0.58}
xp1 bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w={weight} l=0.15 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* about 190 ps up and 160 ps down (10 to 90%) at tt, group 8
xn2 gate bitb vss vss sky130_fd_pr__nfet_01v8 w={0.42*weight} l=1 ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xp2 gate bitb vcas vcas sky130_fd_pr__pfet_01v8_lvt w={2*weight} l=0.35 ad={0.58*weight} as={0.58*weight} pd={4*weight+0.58} ps={4*weight+0.58}
.ends steer_driver

.subckt dac_steer vdd vss vcas b0 b1 b2 b3
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 t_p t_n dump

* Switch width follows the group weight at 4 um per 100 uA unit. That keeps
* the overdrive near 0.2 V, so the switch stays saturated with 0.25 V
* across it at ss_cold. The drains face the pairs' common source, so even
* finger counts share them.

* group 1
xd0 vdd vss vcas s0 g0 steer_driver weight=1
xd1 vdd vss vcas s1 g1 steer_driver weight=1
xd2 vdd vss vcas s2 g2 steer_driver weight=1
xs0 t_p g0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs1 t_n g1 b0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs2 dump g2 b0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* group 2
xd3 vdd vss vcas s3 g3 steer_driver weight=2
xd4 vdd vss vcas s4 g4 steer_driver weight=2
xd5 vdd vss vcas s5 g5 steer_driver weight=2
xs3 t_p g3 b1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs4 t_n g4 b1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs5 dump g5 b1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* group 4
xd6 vdd vss vcas s6 g6 steer_driver weight=4
xd7 vdd vss vcas s7 g7 steer_driver weight=4
xd8 vdd vss vcas s8 g8 steer_driver weight=4
xs6 t_p g6 b2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xs7 t_n g7 b2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xs8 dump g8 b2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* group 8
xd9 vdd vss vcas s9 g9 steer_driver weight=8
xd10 vdd vss vcas s10 g10 steer_driver weight=8
xd11 vdd vss vcas s11 g11 steer_driver weight=8
xs9 t_p g9 b3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xs10 t_n g10 b3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xs11 dump g11 b3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

.ends dac_steer
