* Degenerated CML driver into the mixer LO port

.subckt cml_driver vdd vss in_p in_n out_p out_n ibias

* loads
* 250 ohm: with 1.2 mA a side, 0.6 V peak differential headroom into 150 fF, pole near 3.8 GHz
xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=3.12
xrl_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=3.12

* pair
* W = 20 um gives 1/gm near 140 ohm at 1.2 mA
xm_p out_n in_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm_n out_p in_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Degeneration between split tails keeps the stage linear up to the
* interpolator's 0.45 V peak, because a limiting stage here would turn the
* interpolator's harmonics into phase error. It carries no DC.
* 140 ohm: 70 ohm a side plus 1/gm sets a gain near 1.2
xrdeg src_p src_n vss sky130_fd_pr__res_high_po w=5.73 l=1.18

* tails
* 12 bias units, 1.2 mA a side
xt_p src_p ibias vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
xt_n src_n ibias vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5

.ends cml_driver
