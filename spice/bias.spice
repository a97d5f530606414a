* Bias distribution from the 100 uA bench reference

.subckt bias vdd vss iref ib_buf ib_lim ib_drv nbias dump_g

* The bias unit is an nfet_01v8 of W = 8 um and L = 0.5 um at 100 uA. Every
* tail in the channel is a whole number of these units on one of the ib nets.

* reference
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcopy pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pmos mirror, one 100 uA branch a bias net
* W = 16 um at L = 0.5 um leaves 0.5 V across each branch at 1.62 V
xpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpb ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpl ib_lim pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpr ib_drv pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpn nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* tail diodes, one bias unit each
xdb ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdl ib_lim ib_lim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdr ib_drv ib_drv vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* DAC unit replica
xdn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Dump gate bias: the limiter load's drop, five load units in series at a
* fifth of a limiter side's current, so dump_g follows the quads' gate
* common mode over resistor corners and supply.
xgcm dump_g iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrg1 vdd g1 vss sky130_fd_pr__res_high_po w=1.41 l=1.40
xrg2 g1 g2 vss sky130_fd_pr__res_high_po w=1.41 l=1.40
xrg3 g2 g3 vss sky130_fd_pr__res_high_po w=1.41 l=1.40
xrg4 g3 g4 vss sky130_fd_pr__res_high_po w=1.41 l=1.40
xrg5 g4 dump_g vss sky130_fd_pr__res_high_po w=1.41 l=1.40
* holds dump_g against the dump devices' gate-drain charge
xcg dump_g vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Decoupling. About 0.8 pF on a tail net against 1 kohm of diode gives 1 ns,
* inside the 2 ns the DAC line may take after a code update.
xcb ib_buf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcl ib_lim vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcr ib_drv vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias
