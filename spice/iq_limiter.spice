* I/Q limiter, one axis

.subckt iq_limiter vdd vss in_p in_n out_p out_n ibias

* limiting pair
xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* gm/Id about 13 at 0.5 mA, 16 fF input
xm2 out_p in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* Miller neutralization
* Each input also drives the same-phase output through about the pair's
* Cgd, which takes most of the Miller load off the polyphase filter.
xcn_p in_p out_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
* 7 fF
xcn_n in_n out_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* tail
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* 10 bias units, 1 mA

* loads
xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=1.40
* 600 ohm, 0.3 V common-mode drop at 0.5 mA
xrl_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=1.40

.ends iq_limiter
