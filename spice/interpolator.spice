* Cartesian interpolator: two Gilbert quads summed into shared loads

.subckt interpolator vdd vss i_p i_n q_p q_n out_p out_n
+ ti_p ti_n tq_p tq_n dump_i dump_q dump_g

* loads
* 200 ohm: 1.5 mA mean per side drops 0.3 V, and the pole with about 120 fF sits above 6 GHz
xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrl_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* Every quad device: W = 32 um keeps the common source near 0.48 V at ss_cold
* and 1.62 V, enough for a saturated cascode switch and a unit below it.

* I quad, positive tail
xia_p out_p i_p ti_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xia_n out_n i_n ti_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* I quad, negative tail, drains crossed
xib_p out_n i_p ti_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xib_n out_p i_n ti_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Q quad, positive tail
xqa_p out_p q_p tq_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xqa_n out_n q_n tq_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Q quad, negative tail, drains crossed
xqb_p out_n q_p tq_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xqb_n out_p q_n tq_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Dump pairs. They split the dumped current equally into both loads, so
* load current and output common mode do not move with code. Their gates
* sit at the quads' gate common mode (dump_g), which holds each dump node
* with the tails and keeps the devices out of triode.
xdi_p out_p dump_g dump_i vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xdi_n out_n dump_g dump_i vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xdq_p out_p dump_g dump_q vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xdq_n out_n dump_g dump_q vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends interpolator
