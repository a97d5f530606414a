# flux-steer

flux-steer is an LO-path Cartesian phase rotator channel on SKY130. It takes a
differential LO from the bench, splits it into I and Q with an RC polyphase
filter, limits each axis, and adds the two in a Gilbert-style interpolator
whose tail currents are signed 4-bit weights from two current-steering DACs.
The CML driver filters the interpolator output with two band-switched poles,
then limits it into one element's upconversion mixer. A 5-bit code gives 32
phase states 11.25 deg apart, in a low band (1.1 to 1.5 GHz) and a high band
(2.2 to 3.0 GHz). Four channels feed a four-element microwave-imaging
transmitter, and the SystemVerilog update register `phase_update` applies new
codes to all of them on one strobe edge. A real-number SystemVerilog model of
the channel, fed by block benches at each corner, gives the four-element
array pattern.

```
 lo_p/lo_n -> lo_buffer -> polyphase -(I,Q)-> iq_limiter x2 -> interpolator -> cml_driver -> out_p/out_n
 (100 ohm      (lvt pair)   (3 RC stages,     (one per axis)     (two Gilbert     (2 poles, gain,  (150 fF
  source)                   band bank)                           quads + dumps)   limiter)          per side)
                               ^ band                             ^ tails  ^ dumps   ^ band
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
it down (to 1.5 to 11% at the interpolator output over the corners, from
the axis runs of the model bench), and the limiter then keeps the filtered
crossings and sets the swing. The sweep reports both the I/Q correlation phase of the fundamental
(`phase_rms_deg`, the specification's figure) and the phase of the
fundamental of sign(out) (`switch_phase_rms_deg`, held by a project row to
the same 3.5 deg).

## Results

The datasheet (`doc/datasheet.rst`) has every table and plot. Every figure
here comes from `.ci/run` in a clean clone of commit e737705 (`make test`,
which runs `signoff run` on each configuration; report in
`build/signoff/phase_rotator/report.json`). The channel runs with every
analog block as transistors, the interpolator and both DAC unit arrays as
their extracted layouts (capacitance only) and the other blocks as
schematics with estimated route loads. signoff prints such a mix as "on the
schematic", because not every block is drawn yet.

| Figure | Limit | tt 1.3 | tt 2.6 | ss_hot 1.3 | ss_hot 2.6 | ss_cold 1.3 | ss_cold 2.6 | ff_cold 1.3 | ff_cold 2.6 |
|---|---|---|---|---|---|---|---|---|---|
| States within half a step (states) | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| RMS phase error, I/Q correlation (deg) | 3.5 (stretch 2.0) | 1.32 | 1.42 | 2.13 | 2.26 | 1.81 | 1.36 | 0.84 | 0.72 |
| RMS phase error of sign(out) (deg) | 3.5 (project, stretch 2.0) | 1.42 | 1.57 | 2.69 | 2.65 | 2.17 | 1.70 | 1.31 | 0.90 |
| RMS amplitude variation (dB) | 0.8 | 0.12 | 0.08 | 0.21 | 0.18 | 0.11 | 0.08 | 0.09 | 0.06 |
| Smallest differential swing (mVpp) | 400 at ss | 857 | 811 | 783 | 723 | 862 | 823 | 810 | 769 |
| Settling to 2 deg after an update (ns) | 20 | 2.22 | 1.86 | 3.37 | 3.11 | 2.46 | 2.12 | 1.74 | 1.26 |
| Largest excursion outside the update arc (deg) | 11.25 (project) | **12.51** | 8.06 | **15.26** | 4.64 | 9.02 | 1.64 | 9.59 | 7.95 |
| Lowest DAC unit node in updates (mV) | 170 (project) | 613 | 615 | 367 | 370 | 374 | 376 | 870 | 870 |
| Model against transistors, RMS phase (deg) | 1.0 | 0.29 | 0.04 | 0.79 | 0.12 | 0.53 | 0.07 | 0.33 | 0.11 |
| Model RMS phase error (deg) | 3.5 at tt (project) | 1.02 | 1.46 | 1.34 | 2.14 | 1.28 | 1.43 | 0.51 | 0.83 |
| Array peak to null, worst over steering (dB) | reported | 37.2 | 38.2 | 35.7 | 33.3 | 36.6 | 38.5 | 40.9 | 44.5 |

The supply current of the largest state is 11.75 mA at tt and 2.6 GHz
(limit 13). The worst adjacent step as mean plus 3 sigma of the 10-sample
mismatch run at tt is 2.46 deg (limit 6). Over the mismatch samples the RMS
phase error is 1.13 to 1.80 deg and the smallest swing 719 mVpp. The update
register's testbench and reset test find 0 failures and 0 unknown outputs,
and the routed register has 1.789 ns of setup and 0.125 ns of hold slack at
its slow and fast corners with a 5% derate, and no routing violation.

Every row of the specification is built and met. The stretch figures of
2 deg are missed at ss_hot for both phase figures and at ss_cold, 1.3 GHz,
for the phase of sign(out). The project's excursion row is missed at tt and
ss_hot, 1.3 GHz, since the settle bench takes each steering bit's rising and
falling arrival from the routed register. It stands in `signoff/pending`,
with the attempts in the design notes and the two reviews of the register
change in the design review.

`make bands` sweeps the 32 states at both edges and the centre of each band
at every corner, outside CI, and every row of the specification holds at
every point (datasheet, "Whole band"). Its weakest point is the high band's
top edge at ss_hot (2.85 deg, 549 mVpp), where the quads see only about
220 mV of gate drive.

### Crossed corners

`make crossed` ran once, outside CI, the sweep, input chain, settle and both
drawn blocks' benches at five crossings of process, supply, temperature and
passives (tests/cases/crossed_corners.toml). Every row of the specification
holds at every crossing. The project's own excursion row is missed at one:

| Crossing | RMS phase error, 1.3 / 2.6 GHz (deg) | Sign(out), 1.3 / 2.6 GHz (deg) | Smallest swing (mVpp) | Excursion at 2.6 GHz (deg) |
|---|---|---|---|---|
| ss, -20 C, 1.62 V, res and cap nominal | 1.46 / 1.34 | 1.51 / 1.50 | 747 | 7.77 |
| ss, 85 C, 1.62 V, res and cap low | 1.60 / 2.73 | 1.72 / 2.86 | 519 | 6.44 |
| ff, 85 C, 1.62 V, res and cap nominal | 1.47 / 2.02 | 1.56 / 2.16 | 691 | 3.47 |
| ff, 85 C, 1.62 V, res and cap low | 1.31 / 2.31 | 1.51 / 2.43 | 569 | 2.00 |
| ff, 85 C, 1.98 V, res and cap high | 1.61 / 1.62 | 2.10 / 1.96 | 931 | 12.88 |

The excursion at ff, 85 C, 1.98 V with high res and cap (12.9 deg against the
project's 11.25) is listed in `signoff/pending`. The interpolator's
quadrature error stays under 0.04 deg at every crossing. This run predates
the routed register's arrivals in the settle bench, and the settle bench was
not run at the crossings again.

## Layout

The interpolator and the DAC unit array are drawn by one short Magic script
each in `layout/`, with Magic's device generators and straight wires, and
each has its own configuration of kind analog (tt, ss_hot, ff_cold) with one
row on the block alone. Run: `signoff run signoff/interpolator.toml` and
`signoff run signoff/dac_array.toml` in the same `.ci/run`.

| Block | Area (um2) | Wiring (fF) | Row | Worst | Limit | Verdict |
|---|---|---|---|---|---|---|
| interpolator | 1288.6 | 143.8 | I/Q quadrature error of the drawn quads | 0.026 deg (ss_hot) | 1.0 deg | SIGNOFF PASS |
| dac_array | 2860.5 | 309.6 (with wire resistance) | weight error of each group and keep-alive output | 0.017% (ff_cold) | 1.0% | SIGNOFF PASS |

![interpolator](doc/interpolator_layout.png)
![dac_array](doc/dac_array_layout.png)

The interpolator's quads are split in halves across two rows so that every
pair shares one centroid, with the Q half the mirror image of the I half and
dummies at the row ends. The DAC array places groups 1, 2, 4 and 8 and the
two keep-alive pairs on one centroid in a 4 by 5 core, ringed by 22 dummy
units. One drawn dac_array serves both axes. The array's configuration
extracts wire resistance as well, because its DC bench would otherwise show
nothing of the wiring; the whole-channel benches extract capacitance only.

## Model, register and flow

`model/channel_model.sv` is the channel as equations: a complex weight for
each magnitude and sign of each axis at f, 3f and 5f, the input chain's I/Q
imbalance, the gain stage's pole and a tanh limiter. `scripts/model_bench.py`
is the model bench. At each corner and band it runs the input-chain bench,
the axis bench and the whole-channel sweep through signoff's header and
netlist, fits the pole and limiter, runs the model through the update
register in Icarus (`model/channel_report.sv`), and prints the model's
figures and their agreement with the transistors. The array pattern takes
four elements half a wavelength apart with the model's switching phase and
amplitude.

`tb/phase_update_tb.sv` checks the register around four channel models, and
`tb/phase_update_reset_tb.sv` counts unknown outputs after reset
(`tb/run_logic.sh`, or `make logic`). `flow/phase_update.sh build` takes the
register through OpenROAD-flow-scripts on sky130hd (`make flow`, part of
`make build`, about 2.5 min) and writes each steering bit's routed arrivals
for the settle bench, and `flow/phase_update.sh report` prints the routed
figures.

## Ports

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| lo_p, lo_n | in | LO from a 100 ohm differential source, terminated on chip |
| out_p, out_n | out | LO to the mixer port, 150 fF a side |
| iref | in | 100 uA reference current into the chip |
| band | in | 0 selects 1.1 to 1.5 GHz, 1 selects 2.2 to 3.0 GHz |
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

`make` runs the 32-state sweep at tt in both bands and prints the phase
tables. `make test` builds everything from source (the steering table is
generated from `rtl/phase_update.sv` through Icarus, and so is the settle
bench's co-simulated register, and the drawn blocks' GDS comes from their
Magic scripts), runs the script tests, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. `make bands`,
`make crossed` and `make mismatch` run the longer sweeps that CI does not,
and print their tables.

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`,
Python 3.11 with numpy and pytest (matplotlib for the datasheet plots), the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. The drawn blocks end
`SIGNOFF PASS`. The channel ends `SIGNOFF OPEN`: every row that is not met or
not built yet stands in `signoff/pending` with its reason.

A whole `.ci/run` in a clean clone of commit e737705 took 21 min 22 s on
8 cores: 14.2 min for the channel's rows, 3.8 min for its four planted
faults, about 3 min for the build (the flow took 175 s of it) beside the
script tests, and under a minute for the two drawn blocks. The run of commit
17ba671, which adds to it the review mends (a shared helper in the phase
scripts and a reflowed RTL comment) and the docs, took
20 min 30 s and gave the same figures. `make test`
gives signoff twice the cores (`SIGNOFF_JOBS`), because signoff shares its
cores among the planted faults and the settle fault's eight runs otherwise
go in two waves.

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
