* I/Q limiter, one axis: pre-amplifier and limiting pair

.subckt iq_limiter vdd vss in_p in_n out_p out_n ibias sel_lf

* pre-amplifier
* Small gates keep the filter's load light. Its gain lets the limiting pair
* switch the quads from an LO 6 dB below nominal.
xp1 pre_n in_p ps_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 0.2 mA a side, gain about 3.5 at the LO; 4 um fingers, two to a quarter
* of the cross-quad, so each quarter shares its drain
xp2 pre_p in_n ps_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Split tails with capacitive degeneration. The chain is DC coupled, so at
* DC the two stages would multiply the buffer's and their own offsets by
* about 14 (190 mV at the gates in one mismatch sample), and that DC moves
* when the LO arrives and limits, which the driver's band twins then
* settle for over 10 ns. The resistor holds the DC gain near 1, and the
* capacitors short it from about 100 MHz up.
xpt_p ps_p ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2 bias units a side, one 16 um finger each
xpt_n ps_n ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdeg ps_p ps_n vss sky130_fd_pr__res_high_po w=0.69 l=2.3
* 1.6 kohm
xcdeg_p ps_p ps_n sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* two 0.5 pF halves, one each way round, so both sources carry the same
* bottom plate
xcdeg_n ps_n ps_p sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* pre-amplifier loads
xrp_p vdd pre_p vss sky130_fd_pr__res_high_po w=0.69 l=2.07
* 1.5 kohm, 0.3 V drop, so the limiting pair's gates sit where its load
* outputs do; the pole is near 2.7 GHz on the pair's gates
xrp_n vdd pre_n vss sky130_fd_pr__res_high_po w=0.69 l=2.07

* limiting pair
xm1 out_n pre_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* gm/Id about 13 at 0.5 mA; half the width costs 15% of gate drive at -6 dBm
xm2 out_p pre_n tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* Miller neutralization
* Each gate also drives the same-phase output through about the pair's Cgd,
* which takes most of the Miller load off the pre-amplifier.
xcn_p pre_p out_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
* 7 fF
xcn_n pre_n out_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* tail
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* 10 bias units, 1 mA, in four 20 um fingers (2% above 20 fingers of 4 um)

* loads
xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=1.40
* 600 ohm, 0.3 V common-mode drop at 0.5 mA
xrl_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=1.40

* Third-band load pole. The loads and the quads' gates put a pole near
* 2.2 GHz, which leaves edges at 0.55 GHz sharp enough to switch the quads
* harder than in the low band. Doubling the node's capacitance halves the
* pole, so the quads see the low band's edges an octave down.
xcl_p out_p xl_p sky130_fd_pr__cap_mim_m3_1 w=7.56 l=7.56
* 120 fF, about the node's own capacitance
xcl_n out_n xl_n sky130_fd_pr__cap_mim_m3_1 w=7.56 l=7.56
xml_p xl_p sel_lf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Narrow, because its junctions load the limiter output in the other bands.
* About 160 ohm on, against 2 kohm of the cap at 0.65 GHz.
xml_n xl_n sel_lf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx_p xl_p vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 20 kohm, holds the off switch's drain at ground
xrx_n xl_n vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

.ends iq_limiter
