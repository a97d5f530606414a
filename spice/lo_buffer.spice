* LO input buffer

.subckt lo_buffer vdd vss in_p in_n out_p out_n ibias

* input termination, 7 x 347 ohm per side
xrt_p1 in_p vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_p2 in_p vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_p3 in_p vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_p4 in_p vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_p5 in_p vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_p6 in_p vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_p7 in_p vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_n1 in_n vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_n2 in_n vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_n3 in_n vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_n4 in_n vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_n5 in_n vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_n6 in_n vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3
xrt_n7 in_n vb vss sky130_fd_pr__res_high_po w=1.41 l=0.3

* gate bias replica
* vb sits one replica Vgs plus the tail's Vds above ground, and 0.45 V
* below vdd so that it follows the load drop and the output common mode.
xrtop vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=3.55
* 4.5 kohm, 0.45 V at 100 uA
xmrep vb vb rep vss sky130_fd_pr__nfet_01v8_lvt w=2.46 l=0.15 nf=1 ad=0.7134 as=0.7134 pd=5.5 ps=5.5
* 1/13 of a pair side, same current density
xmrept rep ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* one bias unit, 100 uA

* input pair
xm1 out_n in_p tail_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 1.3 mA, wide for a low Vgs at ss_cold
xm2 out_p in_n tail_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* split tail and degeneration
* The pair is degenerated so that it does not square the LO. A third
* harmonic at the filter input reaches I and Q with different shapes, and
* the limiters, which act on its zero crossings, turn that into I/Q phase
* error. More degeneration holds the top of the LO drive range and costs
* gain at its bottom.
xmt_p tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=26 ad=15.08 as=16.24 pd=111.5 ps=120.1
* 13 bias units, 1.3 mA per side
xmt_n tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=26 ad=15.08 as=16.24 pd=111.5 ps=120.1
xrd1 tail_p tail_n vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xrd2 tail_p tail_n vss sky130_fd_pr__res_high_po w=1.41 l=0.5
* 2 x 393 ohm, 196 ohm. Less degeneration lost the top of the LO range (the
* first cut's 131 ohm gave up to 10 deg of I/Q error at +6 dBm with the
* limiter's pre-amplifier); more lost its bottom (262 ohm left the quads
* 150 mV at ss_hot, 2.6 GHz and -6 dBm with the drawn filter).

* loads, 2 x 800 ohm per side
xrl_p1 vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xrl_p2 vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xrl_n1 vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xrl_n2 vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=2.27

.ends lo_buffer
