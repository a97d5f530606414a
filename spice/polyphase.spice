* RC polyphase filter, three stages with low-band and third-band capacitor banks

.subckt polyphase vss in_p in_n i_p i_n q_p q_n sel_low sel_lf

* input common mode
* The 90 and 270 degree inputs of the first stage are tied to the input
* common mode, so the filter gives exact quadrature and puts its residual
* error into amplitude, which the limiters remove.
xrcm_p in_p cm vss sky130_fd_pr__res_high_po w=0.35 l=9.08
* 10 kohm, light load on the buffer
xrcm_n in_n cm vss sky130_fd_pr__res_high_po w=0.35 l=9.08

* stage 1
xr1_ip in_p s1_ip vss sky130_fd_pr__res_high_po w=1.41 l=0.96
* 500 ohm
xc1_ip s1_ip cm sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
* 145 fF, pole 2.2 GHz high band
xr1_qp cm s1_qp vss sky130_fd_pr__res_high_po w=1.41 l=0.96
xc1_qp s1_qp in_p sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xr1_in in_n s1_in vss sky130_fd_pr__res_high_po w=1.41 l=0.96
xc1_in s1_in cm sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xr1_qn cm s1_qn vss sky130_fd_pr__res_high_po w=1.41 l=0.96
xc1_qn s1_qn in_n sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36

* stage 1 low-band twins
xct1_ip_a s1_ip x1_ip sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
* 2 x 290 fF in series, pole 1.1 GHz low band
xct1_ip_b cm y1_ip sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xms1_ip x1_ip sel_low y1_ip vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* about 42 ohm on at ss_cold, 1.62 V
xrx1_ip x1_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 20 kohm, holds the switch channel at ground
xry1_ip y1_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xct1_qp_a s1_qp x1_qp sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xct1_qp_b in_p y1_qp sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xms1_qp x1_qp sel_low y1_qp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrx1_qp x1_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xry1_qp y1_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xct1_in_a s1_in x1_in sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xct1_in_b cm y1_in sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xms1_in x1_in sel_low y1_in vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrx1_in x1_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xry1_in y1_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xct1_qn_a s1_qn x1_qn sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xct1_qn_b in_n y1_qn sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xms1_qn x1_qn sel_low y1_qn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrx1_qn x1_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xry1_qn y1_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* stage 1 third-band twins
xcl1_ip_a s1_ip u1_ip sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84
* 2 x 580 fF in series, pole 0.55 GHz third band
xcl1_ip_b cm v1_ip sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84
xml1_ip u1_ip sel_lf v1_ip vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A quarter of the low twin's width, because its junctions load the arm in
* the high band. 170 ohm on is a fifth of the twin's impedance at 0.65 GHz.
* A lossy coupling cap has no exact null of the negative sequence, so this
* costs quadrature at the band's top edge: 0.86 deg at ss_hot, 0.75 GHz,
* drawn (the filter's own bench), against none with ideal switches.
xru1_ip u1_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv1_ip v1_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl1_qp_a s1_qp u1_qp sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84
xcl1_qp_b in_p v1_qp sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84
xml1_qp u1_qp sel_lf v1_qp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xru1_qp u1_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv1_qp v1_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl1_in_a s1_in u1_in sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84
xcl1_in_b cm v1_in sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84
xml1_in u1_in sel_lf v1_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xru1_in u1_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv1_in v1_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl1_qn_a s1_qn u1_qn sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84
xcl1_qn_b in_n v1_qn sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84
xml1_qn u1_qn sel_lf v1_qn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xru1_qn u1_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv1_qn v1_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* stage 2
xr2_ip s1_ip s2_ip vss sky130_fd_pr__res_high_po w=1.41 l=2.05
* 750 ohm, higher than stage 1 to ease its load
xc2_ip s2_ip s1_qn sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29
* 83 fF, pole 2.57 GHz
xr2_qp s1_qp s2_qp vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xc2_qp s2_qp s1_ip sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29
xr2_in s1_in s2_in vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xc2_in s2_in s1_qp sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29
xr2_qn s1_qn s2_qn vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xc2_qn s2_qn s1_in sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29

* stage 2 low-band twins
xct2_ip_a s2_ip x2_ip sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96
* 2 x 166 fF, pole 1.28 GHz
xct2_ip_b s1_qn y2_ip sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96
xms2_ip x2_ip sel_low y2_ip vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
* on resistance scaled with the twin
xrx2_ip x2_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 20 kohm, holds the switch channel at ground
xry2_ip y2_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xct2_qp_a s2_qp x2_qp sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96
xct2_qp_b s1_ip y2_qp sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96
xms2_qp x2_qp sel_low y2_qp vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xrx2_qp x2_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xry2_qp y2_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xct2_in_a s2_in x2_in sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96
xct2_in_b s1_qp y2_in sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96
xms2_in x2_in sel_low y2_in vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xrx2_in x2_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xry2_in y2_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xct2_qn_a s2_qn x2_qn sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96
xct2_qn_b s1_in y2_qn sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96
xms2_qn x2_qn sel_low y2_qn vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xrx2_qn x2_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xry2_qn y2_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* stage 2 third-band twins
xcl2_ip_a s2_ip u2_ip sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70
* 2 x 332 fF, pole 0.64 GHz
xcl2_ip_b s1_qn v2_ip sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70
xml2_ip u2_ip sel_lf v2_ip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a quarter of the low twin's width
xru2_ip u2_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv2_ip v2_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl2_qp_a s2_qp u2_qp sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70
xcl2_qp_b s1_ip v2_qp sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70
xml2_qp u2_qp sel_lf v2_qp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xru2_qp u2_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv2_qp v2_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl2_in_a s2_in u2_in sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70
xcl2_in_b s1_qp v2_in sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70
xml2_in u2_in sel_lf v2_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xru2_in u2_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv2_in v2_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl2_qn_a s2_qn u2_qn sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70
xcl2_qn_b s1_in v2_qn sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70
xml2_qn u2_qn sel_lf v2_qn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xru2_qn u2_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv2_qn v2_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* stage 3
xr3_ip s2_ip i_p vss sky130_fd_pr__res_high_po w=1.41 l=3.13
* 1 kohm
xc3_ip i_p s2_qn sky130_fd_pr__cap_mim_m3_1 w=5.00 l=5.00
* 53 fF, pole 3.0 GHz
xr3_qp s2_qp q_p vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xc3_qp q_p s2_ip sky130_fd_pr__cap_mim_m3_1 w=5.00 l=5.00
xr3_in s2_in i_n vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xc3_in i_n s2_qp sky130_fd_pr__cap_mim_m3_1 w=5.00 l=5.00
xr3_qn s2_qn q_n vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xc3_qn q_n s2_in sky130_fd_pr__cap_mim_m3_1 w=5.00 l=5.00

* stage 3 low-band twins
xct3_ip_a i_p x3_ip sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
* 2 x 106 fF, pole 1.5 GHz
xct3_ip_b s2_qn y3_ip sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xms3_ip x3_ip sel_low y3_ip vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* on resistance scaled with the twin
xrx3_ip x3_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 20 kohm, holds the switch channel at ground
xry3_ip y3_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xct3_qp_a q_p x3_qp sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xct3_qp_b s2_ip y3_qp sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xms3_qp x3_qp sel_low y3_qp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xrx3_qp x3_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xry3_qp y3_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xct3_in_a i_n x3_in sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xct3_in_b s2_qp y3_in sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xms3_in x3_in sel_low y3_in vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xrx3_in x3_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xry3_in y3_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xct3_qn_a q_n x3_qn sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xct3_qn_b s2_in y3_qn sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xms3_qn x3_qn sel_low y3_qn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xrx3_qn x3_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xry3_qn y3_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* stage 3 third-band twins
xcl3_ip_a i_p u3_ip sky130_fd_pr__cap_mim_m3_1 w=10.11 l=10.11
* 2 x 212 fF, pole 0.75 GHz
xcl3_ip_b s2_qn v3_ip sky130_fd_pr__cap_mim_m3_1 w=10.11 l=10.11
xml3_ip u3_ip sel_lf v3_ip vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* a quarter of the low twin's width
xru3_ip u3_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv3_ip v3_ip vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl3_qp_a q_p u3_qp sky130_fd_pr__cap_mim_m3_1 w=10.11 l=10.11
xcl3_qp_b s2_ip v3_qp sky130_fd_pr__cap_mim_m3_1 w=10.11 l=10.11
xml3_qp u3_qp sel_lf v3_qp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru3_qp u3_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv3_qp v3_qp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl3_in_a i_n u3_in sky130_fd_pr__cap_mim_m3_1 w=10.11 l=10.11
xcl3_in_b s2_qp v3_in sky130_fd_pr__cap_mim_m3_1 w=10.11 l=10.11
xml3_in u3_in sel_lf v3_in vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru3_in u3_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv3_in v3_in vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl3_qn_a q_n u3_qn sky130_fd_pr__cap_mim_m3_1 w=10.11 l=10.11
xcl3_qn_b s2_in v3_qn sky130_fd_pr__cap_mim_m3_1 w=10.11 l=10.11
xml3_qn u3_qn sel_lf v3_qn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru3_qn u3_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrv3_qn v3_qn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

.ends polyphase
