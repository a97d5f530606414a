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
codes to all of them on one strobe edge.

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
harmonics matter as much as its fundamental. The quads switch hard, so the
interpolator output carries about 20% of third harmonic that turns against
the fundamental with code. The two poles ahead of the driver's limiter take
it down, and the limiter then keeps the filtered crossings and sets the
swing. The sweep reports both the I/Q correlation phase of the fundamental
(`phase_rms_deg`, the specification's figure) and the phase of the
fundamental of sign(out) (`switch_phase_rms_deg`, held by a project row to
the same 3.5 deg).

## Results

Every figure below comes from the whole channel with every analog block as
transistors, the interpolator and both DAC unit arrays as their extracted
layouts (capacitance only) and the other blocks as schematics with estimated
route loads. signoff prints such a mix as "on the schematic", because not
every block is drawn yet. Run: `signoff run signoff/phase_rotator.toml`, part
of `make test` (`.ci/run` in a clean clone of commit cf71653, whose figures
equal those of the earlier runs of commits a9d5142, 6966db5 and 9b0b1a3),
report in
`build/signoff/phase_rotator/report.json`.

| Figure | Limit | tt 1.3 | tt 2.6 | ss_hot 1.3 | ss_hot 2.6 | ss_cold 1.3 | ss_cold 2.6 | ff_cold 1.3 | ff_cold 2.6 |
|---|---|---|---|---|---|---|---|---|---|
| States within half a step (states) | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| RMS phase error, I/Q correlation (deg) | 3.5 (stretch 2.0) | 1.32 | 1.42 | 2.13 | 2.26 | 1.81 | 1.36 | 0.84 | 0.72 |
| RMS phase error of sign(out) (deg) | 3.5 (project, stretch 2.0) | 1.42 | 1.57 | 2.69 | 2.65 | 2.17 | 1.70 | 1.31 | 0.90 |
| RMS amplitude variation (dB) | 0.8 | 0.12 | 0.08 | 0.21 | 0.18 | 0.11 | 0.08 | 0.09 | 0.06 |
| Smallest differential swing (mVpp) | 400 at ss | 857 | 811 | 783 | 723 | 862 | 823 | 810 | 769 |
| Worst adjacent step, no mismatch (deg) | | 1.86 | 1.94 | 2.70 | 2.51 | 2.43 | 2.06 | 1.31 | 1.48 |
| Supply current, largest state (mA) | 13 at tt | 11.77 | 11.75 | 11.11 | 11.09 | 10.71 | 10.68 | 12.32 | 12.30 |
| Settling to 2 deg after an update (ns) | 20 | 2.22 | 1.83 | 3.33 | 3.08 | 2.32 | 2.10 | 1.74 | 1.23 |
| Largest excursion outside the update arc (deg) | 11.25 (project) | 4.08 | 2.55 | 8.91 | 6.85 | 6.60 | 7.97 | 3.56 | 3.39 |
| Updates settled off target (updates) | 0 (project) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The worst adjacent step as mean plus 3 sigma of the 10-sample mismatch run
is 2.46 deg (limit 6), at tt and 2.6 GHz. Every binding row that is built is
met. The stretch figures of 2 deg are missed at the slow corners: the I/Q
correlation phase at ss_hot (2.13 and 2.26 deg) and the phase of sign(out)
at ss_hot (2.69 and 2.65 deg) and at ss_cold, 1.3 GHz (2.17 deg). The axis
bench (the phase of each magnitude of one axis against full scale, which
the model will take) read 7.0 to 9.4 deg at tt in the run of commit a9d5142,
which still held its stretch rows. Those rows are no longer in the sign-off
run, which saves CI time, and the bench is run by hand until the model takes
it.

The mismatch samples at tt give these extremes over the 10 samples (same
run; `make mismatch` gives the same):

| Band | RMS phase error, I/Q correlation (deg) | RMS phase error of sign(out) (deg) | Smallest swing (mVpp) |
|---|---|---|---|
| 1.3 GHz | 1.13 to 1.70 | 1.32 to 1.65 | 765 |
| 2.6 GHz | 1.33 to 1.80 | 1.45 to 1.89 | 719 |

### Whole band

`make bands` sweeps all 32 states at every corner at both edges and the
centre of each band. Every row of the specification holds at every point,
against the limits in the results table above. The table is from that run
on commit 543cfef, whose steering driver differs from the present one only
in its edge-rate cap and pull-down, which do not act in the static states of
the sweep.

| corner | GHz | states | phase deg | switch deg | ampl dB | step deg | swing mVpp | idd mA |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 1.1 | 32 | 1.27 | 1.83 | 0.10 | 2.01 | 836 | 12.33 |
| ff_cold | 1.3 | 32 | 0.84 | 1.31 | 0.09 | 1.31 | 810 | 12.32 |
| ff_cold | 1.5 | 32 | 0.64 | 1.14 | 0.10 | 1.35 | 774 | 12.31 |
| ff_cold | 2.2 | 32 | 0.49 | 0.73 | 0.07 | 1.41 | 801 | 12.31 |
| ff_cold | 2.6 | 32 | 0.72 | 0.89 | 0.06 | 1.48 | 769 | 12.30 |
| ff_cold | 3.0 | 32 | 1.28 | 1.44 | 0.08 | 1.85 | 721 | 12.29 |
| ss_cold | 1.1 | 32 | 1.28 | 1.82 | 0.10 | 1.60 | 931 | 10.73 |
| ss_cold | 1.3 | 32 | 1.81 | 2.16 | 0.11 | 2.43 | 862 | 10.71 |
| ss_cold | 1.5 | 32 | 1.60 | 1.88 | 0.22 | 2.38 | 768 | 10.69 |
| ss_cold | 2.2 | 32 | 0.89 | 1.08 | 0.04 | 1.54 | 888 | 10.70 |
| ss_cold | 2.6 | 32 | 1.36 | 1.70 | 0.08 | 2.06 | 823 | 10.68 |
| ss_cold | 3.0 | 32 | 1.73 | 1.82 | 0.13 | 2.25 | 727 | 10.67 |
| ss_hot | 1.1 | 32 | 1.61 | 2.26 | 0.19 | 1.68 | 908 | 11.13 |
| ss_hot | 1.3 | 32 | 2.13 | 2.69 | 0.21 | 2.70 | 783 | 11.11 |
| ss_hot | 1.5 | 32 | 2.24 | 1.97 | 0.32 | 2.84 | 638 | 11.10 |
| ss_hot | 2.2 | 32 | 1.74 | 2.11 | 0.11 | 2.07 | 874 | 11.10 |
| ss_hot | 2.6 | 32 | 2.26 | 2.65 | 0.18 | 2.51 | 723 | 11.09 |
| ss_hot | 3.0 | 32 | 2.85 | 2.62 | 0.25 | 3.12 | 549 | 11.08 |
| tt | 1.1 | 32 | 1.13 | 1.56 | 0.10 | 1.65 | 921 | 11.79 |
| tt | 1.3 | 32 | 1.32 | 1.42 | 0.12 | 1.86 | 857 | 11.77 |
| tt | 1.5 | 32 | 1.32 | 2.15 | 0.17 | 2.09 | 778 | 11.76 |
| tt | 2.2 | 32 | 0.84 | 0.98 | 0.05 | 1.44 | 878 | 11.77 |
| tt | 2.6 | 32 | 1.41 | 1.57 | 0.08 | 1.94 | 811 | 11.75 |
| tt | 3.0 | 32 | 1.93 | 2.13 | 0.13 | 2.16 | 715 | 11.74 |

The weakest points are the high band's top edge at ss_hot (2.85 deg I/Q
correlation, 549 mVpp), where the quads see only about 220 mV of gate drive
and the steered units' capacitance sits on the quads' common source, and the
low band at ss_hot for the phase of sign(out).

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
quadrature error stays under 0.04 deg at every crossing.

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

## Ports

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| lo_p, lo_n | in | LO from a 100 ohm differential source, terminated on chip |
| out_p, out_n | out | LO to the mixer port, 150 fF a side |
| iref | in | 100 uA reference current into the chip |
| band | in | 0 selects 1.1 to 1.5 GHz, 1 selects 2.2 to 3.0 GHz |
| si0 to si11, sq0 to sq11 | in | steering bits of the I and Q DACs, from `phase_update` |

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
Netgen and KLayout, Python 3.11 with numpy and pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. The drawn blocks end
`SIGNOFF PASS`. The channel ends `SIGNOFF OPEN`: every row that is not met or
not built yet stands in `signoff/pending` with its reason.

A whole `.ci/run` in a clean clone of commit cf71653 took 22 min 56 s on
8 cores: 17.5 min for the channel's rows, 4.4 min for its two planted
faults, and about 1 min for the build, the script tests and the two drawn
blocks. It gave the same figures as the runs named above. `make test` gives
signoff twice the cores (`SIGNOFF_JOBS`), because signoff shares its cores
among the planted faults and the settle fault's eight runs otherwise go in
two waves (31 min 25 s for commit 6966db5, before that change).

| Folder | Content |
|---|---|
| spice/ | one block a file, and the top level |
| layout/ | one drawing script per drawn block, and the plot script of the PNGs |
| benches/ | sweep, settle and axis decks, the channel fixture, block benches |
| scripts/ | phase measurement (`iq_phase.py`), the whole-band table and the steering-table generator |
| rtl/, tb/ | `phase_update` and its Icarus benches |
| signoff/ | limits copied from the specification, the configurations, pending rows |
| tests/ | script tests, the crossed-corner configuration (cases/) and planted faults |
| doc/ | design review, design notes, layout plots |
