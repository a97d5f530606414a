# flux-steer

flux-steer is an LO-path Cartesian phase rotator channel on SKY130. It takes a
differential LO from the bench, splits it into I and Q with an RC polyphase
filter, limits each axis, and adds the two in a Gilbert-style interpolator
whose tail currents are signed 4-bit weights from two current-steering DACs.
The CML driver filters the interpolator output with two band-switched poles,
then limits it into one element's upconversion mixer. A 5-bit code gives 32
phase states 11.25 deg apart, in a low band (1.1 to 1.5 GHz), a high band
(2.2 to 3.0 GHz) and a third band an octave below the low band (0.55 to
0.75 GHz). Four channels feed a four-element microwave-imaging transmitter,
and the SystemVerilog update register `phase_update` applies new codes to all
of them on one strobe edge. A real-number SystemVerilog model of the
channel, fed by block benches at each corner, gives the four-element array
pattern.

```
 lo_p/lo_n -> lo_buffer -> polyphase -(I,Q)-> iq_limiter x2 -> interpolator -> cml_driver -> out_p/out_n
 (100 ohm      (lvt pair,   (3 RC stages,     (pre-amplifier,    (two Gilbert     (2 poles, gain,  (150 fF
  source)       degenerated) two banks)        limiting pair)    quads + dumps)   limiter)          per side)
                               ^ sel_low, sel_lf  ^ sel_lf        ^ tails  ^ dumps   ^ sel_low, sel_lf
 band, band_lf -> band_decode (static gates)
 iref -> bias -> all blocks (dump_g: dump gates)           dac_steer x2 <- steer_i, steer_q
                                                           dac_array x2 (keep-alive into the tails)
 clk, wr_*, strobe -> phase_update (SystemVerilog, four elements) ---------^

 drawn, and simulated as extracted layouts in every whole-channel bench:
 polyphase, iq_limiter, interpolator, dac_array
```

Every block is a hand-written SPICE subcircuit in `spice/`, one block a
file, with the reason for each size beside the device. `phase_rotator` is the
top level and carries an estimated wire load on each route between blocks.

## Results

Every figure in this section comes from `.ci/run` in a clean clone of commit
36a7375 (`make test`, which runs `signoff run` on each configuration; report
in `build/signoff/phase_rotator/report.json`), at 0 dBm of available LO,
unless its paragraph names another run. The channel runs with every analog
block as transistors. The polyphase filter, both limiters, the interpolator
and both DAC unit arrays are their extracted layouts (capacitance only), and
the LO buffer, bias, band decode, steering drivers and CML driver are
schematics with estimated route loads. signoff prints such a mix as "on the
schematic", because not every block is drawn. The datasheet
(`doc/datasheet.rst`) has every table and plot.

| Figure | Limit | tt 1.3 | tt 2.6 | ss_hot 1.3 | ss_hot 2.6 | ss_cold 1.3 | ss_cold 2.6 | ff_cold 1.3 | ff_cold 2.6 |
|---|---|---|---|---|---|---|---|---|---|
| States within half a step (states) | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| RMS phase error, I/Q correlation (deg) | 3.5 (stretch 2.0) | 0.64 | 1.00 | 0.87 | 1.72 | 0.85 | 1.08 | 0.73 | 0.46 |
| RMS phase error of sign(out) (deg) | 3.5 (project, stretch 2.0) | 1.09 | 1.14 | 1.33 | 1.85 | 1.27 | 1.17 | 1.29 | 0.55 |
| RMS amplitude variation (dB) | 0.8 | 0.09 | 0.07 | 0.16 | 0.15 | 0.09 | 0.06 | 0.09 | 0.06 |
| Smallest differential swing (mVpp) | 400 at ss | 870 | 819 | 796 | 725 | 874 | 821 | 816 | 773 |
| Settling to 2 deg after an update (ns) | 20 | 2.12 | 1.86 | 3.28 | 3.16 | 2.51 | 2.12 | 1.64 | 1.26 |
| Largest excursion outside the update arc, at the settle bench's one point of the LO cycle (deg) | 11.25 (project) | 3.18 | 3.61 | 4.92 | 6.17 | 4.39 | 7.86 | 4.28 | 2.85 |
| Lowest DAC unit node in updates (mV) | 170 (project) | 618 | 619 | 372 | 372 | 380 | 380 | 867 | 870 |
| Model against transistors, RMS phase (deg) | 1.0 | 0.20 | 0.14 | 0.20 | 0.03 | 0.26 | 0.20 | 0.36 | 0.22 |
| Model RMS phase error (deg) | 3.5 at tt (project) | 0.84 | 1.14 | 1.07 | 1.69 | 1.11 | 1.28 | 0.36 | 0.67 |
| Array peak to null, worst over steering (dB) | reported | 41.0 | 41.1 | 36.3 | 35.0 | 39.6 | 40.2 | 41.8 | 46.2 |

The third band's project rows hold the specification's limits at its
centre, 0.65 GHz. CI runs its settling at tt and ss_hot only.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| States within half a step | 32 | 32 | 32 | 32 | 32 |
| RMS phase error, I/Q correlation (deg) | 3.5 | 0.75 | 0.67 | 0.80 | 1.13 |
| RMS phase error of sign(out) (deg) | 3.5 | 1.48 | 1.46 | 1.47 | 1.92 |
| RMS amplitude variation (dB) | 0.8 | 0.09 | 0.15 | 0.10 | 0.10 |
| Smallest differential swing (mVpp) | 400 at ss | 893 | 827 | 893 | 829 |
| Settling to 2 deg after an update (ns) | 20 | 3.37 | 4.43 | not in CI | not in CI |

The supply current of the largest state is 12.78 mA at tt and 2.6 GHz (limit
13), and 11.69 to 13.43 mA over every corner and band, the most at ff_cold
and 1.98 V, where the specification sets no limit. The worst adjacent step
as mean plus 3 sigma of the 10-sample mismatch run at tt is 1.95 deg at 1.3
GHz and 2.34 deg at 2.6 GHz (limit 6). Over the mismatch samples the RMS
phase error is 0.62 to 0.77 deg at 1.3 GHz and 0.92 to 1.29 deg at 2.6 GHz,
the phase of sign(out) 0.98 to 1.39 deg, and the smallest swing 710 mVpp.
The update register's testbench and reset test find 0 failures and 0 unknown
outputs, and the routed register has 1.789 ns of setup and 0.1245 ns of hold
slack at its slow and fast corners with a 5% derate, and no routing
violation.

Every row of the specification is built and met, and so is every project
row as its bench measures it. Both stretch rows of 2 deg are met at every
corner and band, with the least margin at ss_hot, 2.6 GHz (1.72 deg by I/Q
correlation and 1.85 deg for sign(out)).

The excursion row holds at one point of the LO cycle alone. The settle
bench's 100 MHz register clock divides the LO exactly (13 periods at 1.3
GHz, 26 at 2.6 GHz), so every update lands at the same point of the LO
cycle. In use the LO and the register clock are unrelated, and at other
points of the cycle the same updates leave their arcs by more. In
settle-bench runs outside CI with the sequence started 1/8, 1/4 and 3/8 of
an LO period later and the steering bits arriving together (decks not kept),
they exceeded the project's 11.25 deg at ss_hot and ss_cold, 1.3 GHz. No
bench moves the updates over the LO cycle yet, and that is the one row of
`signoff/pending`. At the bench's own point the worst excursion is 7.86 deg
(31 to 9 at ss_cold, 2.6 GHz), and the major carry 2 to 3 leaves its arc by
at most 4.92 deg (ss_hot, 1.3 GHz). In the third band, where no row holds
the excursion, the worst is 5.60 deg (2 to 3 at ss_hot).

## How it works

A switching mixer acts on the zero crossings of its LO, so the phase that
counts is that of the fundamental of sign(out), and the LO's third and fifth
harmonics matter as much as its fundamental. The quads switch hard, so their
output current carries about 20% of third harmonic that turns against the
fundamental with code. The two poles ahead of the driver's limiter take it
down, and the limiter then keeps the filtered crossings and sets the swing.
The sweep reports both the I/Q correlation phase of the fundamental
(`phase_rms_deg`, the specification's figure) and the phase of the
fundamental of sign(out) (`switch_phase_rms_deg`, held by a project row to
the same 3.5 deg).

Each limiter is a pre-amplifier (16 um lvt pair at 0.4 mA, 1.5 kohm loads,
gain about 3.5) ahead of a limiting pair (1 mA into 600 ohm), so that the
quads are switched from an LO 6 dB below nominal. The pre-amplifier has
split tails with 1.6 kohm and 1 pF between them, which keeps its DC gain
near 1. The chain is DC coupled, and at DC the two stages would multiply
offsets by about 14 and step them when the LO arrives. A limiter acts on
zero crossings, and the buffer's third harmonic reaches I and Q through the
filter with different phases, so the buffer is degenerated by 196 ohm to
stay linear at the top of its drive range. The input chain is sized for -6
to +6 dBm of available LO. CI runs at 0 dBm, and `make drive` sweeps -6, 0
and +6 dBm at every corner and band centre. Its grid is not recorded in
these documents, and the design notes keep the runs at the two ends of the
range that set the pre-amplifier and the degeneration.

The band pins go through static gates (`band_decode`), so every band
switch's gate sits at a rail. The low band switches a twin onto each of the
filter's six capacitor positions and onto both driver poles. The third band
adds a second twin at each of those, as large as the whole low-band
capacitance there, and 120 fF on each limiter output, so every pole that
shapes the LO moves down an octave and the quads see the low band's edges.

| band_lf, band | Band (GHz) | Switched in |
|---|---|---|
| 0, 0 | 1.1 to 1.5 | low-band twins |
| either, 1 | 2.2 to 3.0 | none |
| 1, 0 | 0.55 to 0.75 | low-band and third-band twins, limiter load capacitors |

Each sweep state is its own transient from its own operating point. The LO
comes up as a cosine under a raised-cosine ramp of two whole periods, which
leaves no first-order tail on the generator DC block or on any other slow
node. Two periods are measured at 24 steps a period, 3.0 ns after the ramp
in the low band, 1.8 ns in the high band and 3.5 ns in the third band, and
1 ns later below 0 dBm. `scripts/iq_phase.py` refuses a state whose output
phase or mean moves between the two periods by more than would keep the
figure within 0.1 deg of its steady state, for a residual that decays in
2 ns or less (0.038 deg of phase at 1.3 GHz, and about 0.0055 of the
amplitude for the mean). On the circuit before the limiter's pre-amplifier,
sweeps at ss_hot with 10 ns after the ramp gave the same figures within
0.005 deg (I/Q correlation) and 0.006 deg (sign(out)) in all three bands
(`signoff sim` of the sweep with `startup_ns=10` on the working tree between
commits d5ad837 and bf8b7aa, against the clean-clone CI run of 4760ba4).
That comparison has not been repeated on the current circuit.

## Whole band, third band and crossed corners

The figures of this section come from make targets that CI leaves out,
run on an earlier circuit, before the limiter's pre-amplifier, the buffer's
196 ohm degeneration and the drawn filter and limiters. None of these
targets has been run on the current circuit, so the figures describe that
earlier circuit.

`make bands` sweeps the 32 states at both edges and the centre of each of
the three bands at every corner. On the earlier circuit (commits 0d947b6
and c10142b) every row of the specification and of the third band held at
every point. Its weakest point was the high band's top edge at ss_hot
(3.03 deg, 463 mVpp). In the third band the weakest was the phase of
sign(out) at 0.55 GHz and ff_cold (2.16 deg). The same target runs the
third band's settling at ss_cold and ff_cold, where it gave 3.76 and
2.89 ns, and at ff_cold the 31 to 9 update left its arc there by 11.9 deg,
over the project's 11.25, which no row holds in the third band.

`make third-band` runs the third band's mismatch run and the model at every
corner. On the earlier circuit (commit c10142b) the worst adjacent step at
tt and 0.65 GHz was 1.59 deg as mean plus 3 sigma of ten samples, and the
model agreed with the transistors within 0.54 deg at every corner, with a
worst peak to null of 37.6 dB.

`make crossed` runs the sweep (0.65, 1.3 and 2.6 GHz), the input chain,
the settle bench (2.6 GHz) and the drawn blocks' benches once at five
crossings of process, supply, temperature and passives
(tests/cases/crossed_corners.toml). The table is its run on commit 0d947b6,
on the earlier circuit with the interpolator and DAC arrays drawn and the
third band measured 2.5 ns after the LO ramp. It has not been run on the
current circuit. Every row of the specification and every project row held
at every crossing:

| Crossing | RMS phase error, 0.65 / 1.3 / 2.6 GHz (deg) | Sign(out), 0.65 / 1.3 / 2.6 GHz (deg) | Smallest swing (mVpp) | Settling, excursion at 2.6 GHz (ns, deg) |
|---|---|---|---|---|
| ss, -20 C, 1.62 V, res and cap nominal | 0.96 / 0.90 / 1.64 | 1.54 / 1.28 / 1.77 | 720 | 1.95, 7.64 |
| ss, 85 C, 1.62 V, res and cap low | 1.55 / 1.83 / 3.14 | 1.95 / 2.09 / 3.26 | 447 | 2.53, 8.85 |
| ff, 85 C, 1.62 V, res and cap nominal | 1.03 / 1.18 / 2.37 | 1.62 / 1.56 / 2.48 | 633 | 2.51, 6.38 |
| ff, 85 C, 1.62 V, res and cap low | 1.22 / 1.50 / 2.69 | 1.70 / 1.77 / 2.79 | 510 | 2.27, 4.28 |
| ff, 85 C, 1.98 V, res and cap high | 0.78 / 0.90 / 1.89 | 1.43 / 1.38 / 2.03 | 877 | 2.05, 2.91 |

The weakest crossing was ss at 85 C with low res and cap, where the high
band kept 0.36 deg of margin on the phase error, 0.24 deg on the phase of
sign(out) and 47 mV on the swing.

## Layout

Four blocks are drawn, each by one short Magic script in `layout/` with
Magic's device generators and straight wires. Each has its own
configuration of kind analog with rows on the block alone, and every
whole-channel bench simulates its extracted netlist. In the same CI run:

| Block | Corners | Area (um2) | Wiring (fF) | Row | Worst | Limit |
|---|---|---|---|---|---|---|
| polyphase | tt, ss_hot, ss_cold, ff_cold | 28330.1 | 1624.9 | I/Q phase error, worst of the six band edges | 0.86 deg (ss_hot) | 1.0 deg |
| | | | | the same, mean plus 3 sigma of 10 mismatch samples at tt | 0.79 deg | 1.0 deg |
| | | | | Q against I amplitude, worst of the six band edges | 0.28 dB (ss_hot) | 0.5 dB |
| iq_limiter | tt, ss_hot, ss_cold, ff_cold | 1829.2 | 147.8 | AM-PM at the filter's nominal level, 3.0 GHz | 0.21 deg/dB (ss_cold) | 0.6 deg/dB |
| interpolator | tt, ss_hot, ff_cold | 1288.6 | 141.0 | I/Q quadrature error of the drawn quads | 0.026 deg (ss_hot) | 1.0 deg |
| | | | | I/Q gain error (stretch) | 0.0036 dB (ss_hot) | 0.1 dB |
| dac_array | tt, ss_hot, ff_cold | 2579.5 | 273.4 (with wire resistance) | weight error of each group and keep-alive output | 0.018% (ff_cold) | 1.0% |

All four end `SIGNOFF PASS`, with zero DRC errors and an LVS match. The
DAC array's planted miswire is caught by its LVS.

![polyphase](doc/polyphase_layout.png)
![iq_limiter](doc/iq_limiter_layout.png)
![interpolator](doc/interpolator_layout.png)
![dac_array](doc/dac_array_layout.png)

The polyphase filter is one arm cell placed four times by pure translation,
top to bottom in ring order ip, qp, in, qn, with no mirror, so I and Q take
the same routes. Before each stage a channel holds one m3 track per arm in
ring order, each between vss shields and running the whole height of the
stack, so the link that wraps from qn back to ip is as long as the others.
The drawn filter loses about 3.4 dB more than its schematic at 3.0 GHz, from
the MIM bottom plates on the band twins' switch nodes and the equal-length
tracks (design notes), and the limiters' pre-amplifier makes that up.

The limiter is one cell placed twice, for I and Q. Its two pairs are
cross-quads that share one row in each half, and the half that carries
in_p, pre_p and out_p is the mirror image of the n half. Its tails are a
few long fingers, because every extracted finger is a transistor in each
whole-channel run.

The interpolator's quads are split in halves across two rows so that every
pair shares one centroid, with the Q half the mirror image of the I half and
dummies at the row ends. The outputs take the inner diffusion strips of each
half device (31.7 um2 of drain an output, where Magic counts the shared
strips 0.33 um wide against the schematic's 0.29 um). The DAC array is a
4 by 5 core ringed by 22 dummy units. Groups 2, 4 and 8 and the two
keep-alive pairs share the array's centre. Group 1 is a single unit and sits
half a row pitch (5.0 um) above it, with the core's dummy as far below. The
keep-alive nets run on matched verticals over the centre column (14.4 fF
each). One drawn dac_array serves both axes. The array's configuration
extracts wire resistance as well, because its DC bench would otherwise show
nothing of the wiring; the whole-channel benches extract capacitance only.

## Model, register and flow

`model/channel_model.sv` is the channel as equations: a complex weight for
each magnitude and sign of each axis at f, 3f and 5f, the input chain's I/Q
imbalance, the gain stage's pole and a tanh limiter. `scripts/model_bench.py`
is the model bench. At each corner and band it runs the input-chain bench,
the axis bench and the whole-channel sweep side by side through signoff's
header and netlist, fits the pole and limiter, runs the model through the
update register in Icarus (`model/channel_report.sv`), and prints the
model's figures and their agreement with the transistors. The array pattern
takes four elements half a wavelength apart with the model's switching
phase and amplitude.

`tb/phase_update_tb.sv` checks the register around four channel models, and
`tb/phase_update_reset_tb.sv` counts unknown outputs after reset
(`tb/run_logic.sh`, or `make logic`). `flow/phase_update.sh build` takes the
register through OpenROAD-flow-scripts on sky130hd (`make flow`, part of
`make build`, about 3 min) and writes each steering bit's routed arrivals
for the settle bench, and `flow/phase_update.sh report` prints the routed
figures.

## Ports

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| lo_p, lo_n | in | LO from a 100 ohm differential source, terminated on chip; 0 dBm available in every sign-off run |
| out_p, out_n | out | LO to the mixer port, 150 fF a side |
| iref | in | 100 uA reference current into the chip |
| band | in | 1 selects 2.2 to 3.0 GHz; 0 selects the band that band_lf names |
| band_lf | in | with band at 0: 0 selects 1.1 to 1.5 GHz, 1 selects 0.55 to 0.75 GHz |
| si0 to si11, sq0 to sq11 | in | steering bits of the I and Q DACs, from `phase_update` |

`phase_update` takes clk (100 MHz), rst_n, wr_en, wr_elem, wr_code and
strobe, and gives steer_i and steer_q, 12 bits per element and axis. Hold
rst_n low for at least two clock edges with the clock running, and write from
the fourth edge after its release (datasheet).

Steering bit 3g + d of an axis steers DAC group g (weights 1, 2, 4 and 8 for
g = 0 to 3) to destination d: 0 is the positive tail, 1 the negative tail and
2 the dump. Exactly one bit of each group is set. In `phase_update`, element
e's bit of the same number is `steer_i[12*e + 3*g + d]`.

Code k asks for 11.25 k deg. The I weight is round(15 cos) and the Q weight
round(15 sin), so the first octant is (15,0) (15,3) (14,6) (12,8) (11,11).

## Running it

`make` runs the 32-state sweep at tt in the three bands and prints the phase
tables. `make test` builds everything from source (the steering table is
generated from `rtl/phase_update.sv` through Icarus, and so is the settle
bench's co-simulated register, and the drawn blocks' GDS comes from their
Magic scripts), runs the script tests, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. `make drive`,
`make bands`, `make third-band`, `make crossed` and `make mismatch` run the
longer sweeps that CI does not, and print their tables.

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`,
Python 3.11 with numpy and pytest (matplotlib for the datasheet plots), the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.
In the run above every configuration ends `SIGNOFF PASS`, the channel's
included. The row of `signoff/pending` is the project's own, under a key
that names no check of signoff, so it does not change that verdict. It
stays open until a bench moves the updates over the LO cycle.

A whole `.ci/run` in a clean clone of commit 36a7375 took 22 min 9 s on
8 cores and 142.3 CPU-minutes (8453 s of user and 86 s of system time of
`.ci/run` and its children). About 3 min went to the install, the build
(the flow took 164 s of it) and the script tests beside it, 16.7 min to the
channel's rows with the four drawn blocks' configurations beside them, and
2.5 min to the channel's four planted faults. On 2 cores the same CPU time
needs at least 71 minutes. The run of commit 1143777, which adds only the
documents, took 20 min 45 s and 137.4 CPU-minutes (8162 s user, 83 s system)
and gave the same figures. CI runs the third band's sweep at every corner
and its settling at tt and ss_hot, and leaves its mismatch run, its model
and its settling at ss_cold and ff_cold to `make third-band` and
`make bands`.

| Folder | Content |
|---|---|
| spice/ | one block a file, and the top level |
| layout/ | one drawing script per drawn block, and the plot script of the PNGs |
| benches/ | sweep, settle and axis decks, the channel fixture, block benches |
| scripts/ | phase measurement (`iq_phase.py`), the model bench, the whole-band table, the steering-table generator and the datasheet plots |
| model/ | real-number model of the channel, and its run through the register |
| rtl/, tb/ | `phase_update`, its testbench, reset test and the settle sequence |
| flow/ | OpenROAD configuration, constraints and the flow script |
| signoff/ | limits copied from the specification, the configurations, pending rows |
| tests/ | script tests, the crossed-corner configuration (cases/) and planted faults |
| doc/ | datasheet and its plots, design review, design notes |
