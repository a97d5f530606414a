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
 (100 ohm      (lvt pair)   (3 RC stages,     (one per axis,     (two Gilbert     (2 poles, gain,  (150 fF
  source)                   two banks)         load bank)        quads + dumps)   limiter)          per side)
                               ^ sel_low, sel_lf  ^ sel_lf        ^ tails  ^ dumps   ^ sel_low, sel_lf
 band, band_lf -> band_decode (static gates)
 iref -> bias -> all blocks (dump_g: dump gates)           dac_steer x2 <- steer_i, steer_q
                                                           dac_array x2 (keep-alive into the tails)
 clk, wr_*, strobe -> phase_update (SystemVerilog, four elements) ---------^
```

Every block is a hand-written SPICE subcircuit in `spice/`, one block a
file, with the reason for each size beside the device. `phase_rotator` is the
top level and carries an estimated wire load on each route between blocks.
The interpolator and the DAC unit array are drawn (`layout/`), and every
whole-channel bench simulates their extracted netlists.

A switching mixer acts on the zero crossings of its LO, so the phase that
counts is that of the fundamental of sign(out), and the LO's third and fifth
harmonics matter as much as its fundamental. The quads switch hard, so
their output current carries about 20% of third harmonic that turns against
the fundamental with code. The two poles ahead of the driver's limiter take
it down, and the limiter then keeps the filtered crossings and sets the
swing. The sweep reports both the I/Q correlation phase of the fundamental
(`phase_rms_deg`, the specification's figure) and the phase of the
fundamental of sign(out) (`switch_phase_rms_deg`, held by a project row to
the same 3.5 deg).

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
node, and two periods are measured 2.0 ns after the ramp (1.8 ns in the high
band, 3.5 ns in the third band). `scripts/iq_phase.py` refuses a state whose
output phase or mean moves between the two periods by more than would keep
the figure within 0.1 deg of its steady state, for a residual that decays
in 2 ns or less (0.038 deg of phase at 1.3 GHz, and about 0.0055 of the
amplitude for the mean). Run with 10 ns after the ramp at ss_hot, the sweep
gave the same figures within 0.005 deg (I/Q correlation) and 0.006 deg
(sign(out)) in all three bands:

| ss_hot, GHz | Phase RMS, CI (deg) | 10 ns (deg) | Sign(out) RMS, CI (deg) | 10 ns (deg) |
|---|---|---|---|---|
| 0.65 | 1.083 | 1.081 | 1.641 | 1.647 |
| 1.3 | 1.204 | 1.200 | 1.610 | 1.607 |
| 2.6 | 2.538 | 2.533 | 2.613 | 2.609 |

The 10 ns runs are `signoff sim` of the sweep with `startup_ns=10` on the
working tree between commits d5ad837 and bf8b7aa, whose circuits and decks
are those of the CI run below (KLU aside, which gives the same states to
ten digits).

## Results

The datasheet (`doc/datasheet.rst`) has every table and plot. Every figure
here comes from `.ci/run` in a clean clone of commit 4760ba4 (`make test`,
which runs `signoff run` on each configuration; report in
`build/signoff/phase_rotator/report.json`), unless its paragraph names
another run. The channel runs with every analog block as transistors, the
interpolator and both DAC unit arrays as their extracted layouts
(capacitance only) and the other blocks as schematics with estimated route
loads. signoff prints such a mix as "on the schematic", because not every
block is drawn yet.

| Figure | Limit | tt 1.3 | tt 2.6 | ss_hot 1.3 | ss_hot 2.6 | ss_cold 1.3 | ss_cold 2.6 | ff_cold 1.3 | ff_cold 2.6 |
|---|---|---|---|---|---|---|---|---|---|
| States within half a step (states) | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| RMS phase error, I/Q correlation (deg) | 3.5 (stretch 2.0) | 0.87 | 1.76 | 1.20 | 2.54 | 0.91 | 1.49 | 0.68 | 1.10 |
| RMS phase error of sign(out) (deg) | 3.5 (project, stretch 2.0) | 1.28 | 1.88 | 1.61 | 2.61 | 1.34 | 1.61 | 1.25 | 1.21 |
| RMS amplitude variation (dB) | 0.8 | 0.11 | 0.10 | 0.17 | 0.19 | 0.11 | 0.08 | 0.09 | 0.07 |
| Smallest differential swing (mVpp) | 400 at ss | 837 | 780 | 728 | 637 | 841 | 797 | 803 | 757 |
| Settling to 2 deg after an update (ns) | 20 | 2.36 | 1.83 | 3.33 | 3.16 | 2.51 | 2.15 | 1.74 | 1.28 |
| Largest excursion outside the update arc (deg) | 11.25 (project) | 2.37 | 5.57 | 3.25 | **14.16** | 5.58 | 10.02 | 7.49 | 2.49 |
| Lowest DAC unit node in updates (mV) | 170 (project) | 619 | 619 | 372 | 373 | 380 | 380 | 875 | 875 |
| Model against transistors, RMS phase (deg) | 1.0 | 0.12 | 0.04 | 0.06 | 0.09 | 0.21 | 0.05 | 0.15 | 0.01 |
| Model RMS phase error (deg) | 3.5 at tt (project) | 0.99 | 1.71 | 1.26 | 2.45 | 1.12 | 1.54 | 0.53 | 1.11 |
| Array peak to null, worst over steering (dB) | reported | 38.5 | 36.8 | 37.0 | 32.4 | 38.1 | 37.6 | 41.6 | 42.3 |

The third band's project rows hold the specification's limits at its
centre, 0.65 GHz:

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| States within half a step | 32 | 32 | 32 | 32 | 32 |
| RMS phase error, I/Q correlation (deg) | 3.5 | 0.86 | 1.08 | 0.86 | 0.99 |
| RMS phase error of sign(out) (deg) | 3.5 | 1.51 | 1.64 | 1.47 | 1.74 |
| RMS amplitude variation (dB) | 0.8 | 0.10 | 0.15 | 0.11 | 0.10 |
| Smallest differential swing (mVpp) | 400 at ss | 874 | 771 | 873 | 822 |
| Settling to 2 deg after an update (ns) | 20 | 3.28 | 4.53 | 3.76 | 2.89 |

CI runs the third band's settling at tt and ss_hot; the figures at ss_cold
and ff_cold come from `make bands` (commit 0d947b6, whose settle deck is
that of the CI run).

The supply current of the largest state is 11.74 mA at tt and 2.6 GHz
(limit 13), and 10.67 to 12.29 mA over every corner and band. The worst
adjacent step as mean plus 3 sigma of the 10-sample mismatch run at tt is
1.94 deg at 1.3 GHz and 2.49 deg at 2.6 GHz (limit 6). Over the mismatch
samples the RMS phase error is 0.81 to 0.98 deg at 1.3 GHz and 1.65 to
1.86 deg at 2.6 GHz, the phase of sign(out) 1.14 to 1.93 deg, and the
smallest swing 652 mVpp. The update register's testbench and reset test
find 0 failures and 0 unknown outputs, and the routed register has
1.789 ns of setup and 0.125 ns of hold slack at its slow and fast corners
with a 5% derate, and no routing violation.

Every row of the specification is built and met. Both stretch figures of
2 deg are missed at ss_hot, 2.6 GHz alone (2.54 and 2.61 deg). The
project's excursion row is missed at ss_hot, 2.6 GHz (14.16 deg on the
31 to 9 update). It stands in `signoff/pending`, with the attempts in the
design notes and the reviews in the design review. The major carry 2 to 3,
new in the settle sequence, leaves its arc by 7.20 deg at most (ss_cold,
2.6 GHz).

The third band costs the high band some margin. Its switches are off there,
and their junctions load the filter's arms and the limiter outputs: at
ss_hot, 2.6 GHz the RMS phase error is 2.54 deg with the third band in place
and 2.18 deg without it, and the smallest swing 637 against 728 mVpp
(exploratory `signoff sim` runs of the sweep on the working tree, design
notes).

`make bands` sweeps the 32 states at both edges and the centre of each of
the three bands at every corner, outside CI, and every row of the
specification and of the third band holds at every point (datasheet, "Whole
band", which names the commits its points ran on). Its weakest point is the
high band's top edge at ss_hot (3.03 deg, 463 mVpp), where the quads see
186 mV of gate drive. In the third band the weakest is the phase of
sign(out) at 0.55 GHz and ff_cold (2.16 deg). The same target runs the
third band's settling at ss_cold and ff_cold (3.76 and 2.89 ns). At ff_cold
the 31 to 9 update leaves its arc there by 11.9 deg, over the project's
11.25, which no row holds in the third band.

`make third-band` runs the third band's mismatch run and the model at every
corner, outside CI (commit c10142b). At tt and 0.65 GHz the worst adjacent
step is 1.59 deg as mean plus 3 sigma of ten samples (the specification's
limit is 6), the RMS phase error 0.80 to 0.98 deg over the samples, and the
smallest swing 782 mVpp. The model agrees with the transistors within
0.54 deg at every corner (worst at ff_cold), with a worst peak to null of
37.6 dB.

### Crossed corners

`make crossed` ran the sweep (0.65, 1.3 and 2.6 GHz), the input chain,
the settle bench (2.6 GHz) and both drawn blocks' benches once, outside CI,
at five crossings of process, supply, temperature and passives
(tests/cases/crossed_corners.toml), on commit 0d947b6. Its circuits and
decks are those of the CI run above, except that the third band then
measured 2.5 ns after the LO ramp rather than 3.5 ns (every state of the
run passed the settled check). Every row of the specification and every
project row holds at every crossing:

| Crossing | RMS phase error, 0.65 / 1.3 / 2.6 GHz (deg) | Sign(out), 0.65 / 1.3 / 2.6 GHz (deg) | Smallest swing (mVpp) | Settling, excursion at 2.6 GHz (ns, deg) |
|---|---|---|---|---|
| ss, -20 C, 1.62 V, res and cap nominal | 0.96 / 0.90 / 1.64 | 1.54 / 1.28 / 1.77 | 720 | 1.95, 7.64 |
| ss, 85 C, 1.62 V, res and cap low | 1.55 / 1.83 / 3.14 | 1.95 / 2.09 / 3.26 | 447 | 2.53, 8.85 |
| ff, 85 C, 1.62 V, res and cap nominal | 1.03 / 1.18 / 2.37 | 1.62 / 1.56 / 2.48 | 633 | 2.51, 6.38 |
| ff, 85 C, 1.62 V, res and cap low | 1.22 / 1.50 / 2.69 | 1.70 / 1.77 / 2.79 | 510 | 2.27, 4.28 |
| ff, 85 C, 1.98 V, res and cap high | 0.78 / 0.90 / 1.89 | 1.43 / 1.38 / 2.03 | 877 | 2.05, 2.91 |

The weakest crossing is ss at 85 C with low res and cap, where the high
band keeps 0.36 deg of margin on the phase error, 0.24 deg on the phase of
sign(out) and 47 mV on the swing.
The excursion that stood in `signoff/pending` at ff, 85 C, 1.98 V with high
res and cap (12.9 deg, before the routed arrivals and the settled sweep)
is now 2.91 deg, with the routed arrivals. The interpolator's quadrature
error stays under 0.04 deg at every crossing, and the DAC array's weight
error, with only capacitance extracted in this configuration, stays at
rounding level.

## Layout

The interpolator and the DAC unit array are drawn by one short Magic script
each in `layout/`, with Magic's device generators and straight wires, and
each has its own configuration of kind analog (tt, ss_hot, ff_cold) with one
row on the block alone. Run: `signoff run signoff/interpolator.toml` and
`signoff run signoff/dac_array.toml` in the same `.ci/run`.

| Block | Area (um2) | Wiring (fF) | Row | Worst | Limit | Verdict |
|---|---|---|---|---|---|---|
| interpolator | 1288.6 | 141.0 | I/Q quadrature error of the drawn quads | 0.026 deg (ss_hot) | 1.0 deg | SIGNOFF PASS |
| dac_array | 2579.5 | 273.4 (with wire resistance) | weight error of each group and keep-alive output | 0.018% (ff_cold) | 1.0% | SIGNOFF PASS |

![interpolator](doc/interpolator_layout.png)
![dac_array](doc/dac_array_layout.png)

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
phase and amplitude. In the third band (`make third-band`, commit c10142b)
the model agrees with the transistors within 0.54 deg and gives a worst
peak to null of 37.6 dB.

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
| lo_p, lo_n | in | LO from a 100 ohm differential source, terminated on chip |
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
configuration in `signoff/`, and prints `signoff/pending`. `make bands`,
`make third-band`, `make crossed` and `make mismatch` run the longer sweeps
that CI does not, and print their tables.

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`,
Python 3.11 with numpy and pytest (matplotlib for the datasheet plots), the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.
The drawn blocks end `SIGNOFF PASS`. The channel ends `SIGNOFF OPEN`: every
row that is not met or not built yet stands in `signoff/pending` with its
reason.

A whole `.ci/run` in a clean clone of commit 4760ba4 took 28 min 43 s on
8 cores and 173.5 CPU-minutes (10306 s of user and 105 s of system time of
`.ci/run` and its children): 4 min for the build (the flow took 231 s of it)
beside the script tests, 21.1 min for the channel's rows with the two drawn
blocks beside them, and 3.6 min for the channel's four planted faults. A
2-core machine would need about 90 minutes for it. The run of commit
bf8b7aa, before the model bench and the configurations ran side by side,
took 29 min 48 s and 172.5 CPU-minutes, and gave the same figures in the
low and high bands. The run of commit ca8209b, which adds only the docs to
4760ba4, took 26 min 55 s and 172.6 CPU-minutes (10252 s user, 102 s
system), and the run of commit 5b39da5, which moves the sweep's start-up
into the fixture, took 26 min 57 s and 168.6 CPU-minutes (10019 s user,
96 s system). Both gave the same figures to the last digit. `make test` gives signoff twice the cores
(`SIGNOFF_JOBS`), because signoff shares its cores among the planted faults,
whose runs otherwise queue behind each other.

One sweep state takes about 1.7 s of analysis at 1.3 GHz, 2.4 s at 2.6 GHz
and 2.6 s at 0.65 GHz at tt with the third band in place, and each ngspice
run about 6 s more to read the kit's models (ngspice's rusage of a
two-state run on an idle machine). CI therefore runs the third band's
sweep at every corner and its settling at tt and ss_hot, and leaves its
mismatch run, its model and its settling at the other two corners to
`make third-band` and `make bands`.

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
