* CML driver into the mixer LO port: band-switched filter, gain stage, limiter

.subckt cml_driver vdd vss in_p in_n out_p out_n ibias sel_low sel_lf

* The quads switch hard, so the interpolator output carries about 20% of
* third harmonic that turns against the fundamental with code, and a
* switching mixer acts on the zero crossings. Two band-switched poles near
* the LO (the interpolator load and the gain-stage load) take it down before
* the limiter, which then keeps the filtered crossings and sets the swing.
* Everything ahead of the limiter stays linear, so the poles filter the
* interpolator's harmonics and not harmonics of their own making.

* input pole on the interpolator's 200 ohm loads
xcf_p in_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 200 fF, pole near 2 GHz with the node's own capacitance
xcf_n in_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p in_p xs_p sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
* 560 fF more in the low band, pole near 1 GHz
xcs_n in_n xs_n sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xms_p xs_p sel_low vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* about 20 ohm on at ss_cold, against 300 ohm of the cap at 1.3 GHz
xms_n xs_n sel_low vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrs_p xs_p vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 20 kohm, holds the off switch's drain at ground
xrs_n xs_n vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcl_p in_p xl_p sky130_fd_pr__cap_mim_m3_1 w=21.0 l=21.0
* 900 fF more in the third band, the node's whole low-band capacitance
xcl_n in_n xl_n sky130_fd_pr__cap_mim_m3_1 w=21.0 l=21.0
xml_p xl_p sel_lf vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* as the low-band switch, about 20 ohm against 270 ohm of the cap at 0.65 GHz
xml_n xl_n sel_lf vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrl_p xl_p vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrl_n xl_n vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* gain stage
* W = 16 um at 0.6 mA a side, undegenerated for gain
xa_p a_n in_p sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xa_n a_p in_n sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 12 bias units, 1.2 mA
xta sa ibias vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
* 700 ohm, 0.42 V drop, about 3 times gain ahead of the second pole
xra_p vdd a_p vss sky130_fd_pr__res_high_po w=2.85 l=4.86
xra_n vdd a_n vss sky130_fd_pr__res_high_po w=2.85 l=4.86

* gain-stage load pole
xcaf_p a_p vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
* 45 fF, pole near 2 GHz with the limiter's gates
xcaf_n a_n vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xcas_p a_p xa_p sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
* 165 fF more in the low band
xcas_n a_n xa_n sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xmas_p xa_p sel_low vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmas_n xa_n sel_low vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xras_p xa_p vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xras_n xa_n vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcal_p a_p xal_p sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
* 280 fF more in the third band
xcal_n a_n xal_n sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xmal_p xal_p sel_lf vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmal_n xal_n sel_lf vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xral_p xal_p vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xral_n xal_n vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* limiter
* W = 30 um, because a 20 um pair did not limit at ss_hot
xb_p out_n a_p tb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xb_n out_p a_n tb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* 20 bias units, 2 mA
xtb tb ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
* 250 ohm: 1 Vpp differential when switched, pole near 4 GHz with 150 fF
xrb_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=3.12
xrb_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=3.12

.ends cml_driver
