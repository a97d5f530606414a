* Bias distribution from the 100 uA bench reference

.subckt bias vdd vss iref ib_buf ib_lim ib_drv nbias vcas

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
* three branches for vcas, which must recharge the switch gates quickly
xpc vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* tail diodes, one bias unit each
xdb ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdl ib_lim ib_lim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdr ib_drv ib_drv vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* DAC unit replica
xdn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Cascode gate: a steering-switch replica at 300 uA standing on 670 ohm, so an
* on switch leaves about 0.2 V across its DAC unit. The switch drivers charge
* their gates from this rail, and a large code update still pulls it down
* about 50 mV for several ns (tt), which dips the amplitude but not the phase.
xdc vcas vcas cas_foot vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xrc cas_foot vss vss sky130_fd_pr__res_high_po w=2.85 l=4.6

* Decoupling. About 0.8 pF on a tail net against 1 kohm of diode gives 1 ns,
* inside the 2 ns the DAC line may take after a code update.
xcb ib_buf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcl ib_lim vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcr ib_drv vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* vcas feeds the switch drivers' edges, so it gets 2.9 pF
xcc vcas vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

.ends bias
