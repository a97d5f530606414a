* Steering switches of one DAC axis: each bit group to t_p, t_n or dump

* One register bit to one switch gate. The switch is driven rail to rail
* and works in triode, so the group's unit node sits just below its tail
* and the units keep their headroom. The pull-down is a long weak device, so a
* group's new switch is well on before its old one lets go (make before
* break). Break before make would starve the group's unit node and drop the
* current for a nanosecond or more.
.subckt steer_driver vdd vss bit gate weight=1
* first inverter, scaled to the second stage's gates
xn1 bitb bit vss vss sky130_fd_pr__nfet_01v8 w={weight} l=0.15 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
xp1 bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w={2*weight} l=0.15 ad={0.58*weight} as={0.58*weight} pd={4*weight+0.58} ps={4*weight+0.58}
* second inverter
xn2 gate bitb vss vss sky130_fd_pr__nfet_01v8 w={0.42*weight} l=4 ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xp2 gate bitb vdd vdd sky130_fd_pr__pfet_01v8 w={2*weight} l=0.15 ad={0.58*weight} as={0.58*weight} pd={4*weight+0.58} ps={4*weight+0.58}
* Edge-rate cap. With the weak pull-down it stretches the old switch's
* release (about 0.7 ns for group 8, by hand), so a group's current moves
* over a smooth crossover. Sharp crossovers left the 31 to 9 update 20 to
* 25 deg outside its arc at tt. It goes to vss, because a cap from bitb
* drove the gate about 0.8 V past both rails.
xce gate vss sky130_fd_pr__cap_mim_m3_1 w={3.4*sqrt(weight)} l={3.4*sqrt(weight)}
.ends steer_driver

.subckt dac_steer vdd vss b0 b1 b2 b3
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 t_p t_n dump

* Switch width follows the group weight at 2 um per 100 uA unit, about
* 0.9 kohm a unit in triode with its source at the tail, so a unit's node
* sits up to 0.1 V below its tail. Its channel sits on the pairs' common
* source, so it is kept no wider than that. The drains face the common
* source, so even finger counts share them.

* group 1
xd0 vdd vss s0 g0 steer_driver weight=1
xd1 vdd vss s1 g1 steer_driver weight=1
xd2 vdd vss s2 g2 steer_driver weight=1
xs0 t_p g0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs1 t_n g1 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs2 dump g2 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* group 2
xd3 vdd vss s3 g3 steer_driver weight=2
xd4 vdd vss s4 g4 steer_driver weight=2
xd5 vdd vss s5 g5 steer_driver weight=2
xs3 t_p g3 b1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs4 t_n g4 b1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs5 dump g5 b1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* group 4
xd6 vdd vss s6 g6 steer_driver weight=4
xd7 vdd vss s7 g7 steer_driver weight=4
xd8 vdd vss s8 g8 steer_driver weight=4
xs6 t_p g6 b2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs7 t_n g7 b2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs8 dump g8 b2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* group 8
xd9 vdd vss s9 g9 steer_driver weight=8
xd10 vdd vss s10 g10 steer_driver weight=8
xd11 vdd vss s11 g11 steer_driver weight=8
xs9 t_p g9 b3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xs10 t_n g10 b3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xs11 dump g11 b3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

.ends dac_steer
