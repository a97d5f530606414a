# flux-steer

flux-steer is an LO-path Cartesian phase rotator channel on SKY130. It takes a
differential LO from the bench, splits it into I and Q with an RC polyphase
filter, limits each axis, and adds the two in a Gilbert-style interpolator
whose tail currents are signed 4-bit weights from two current-steering DACs.
A degenerated CML driver hands the result to one element's upconversion
mixer. A 5-bit code gives 32 phase states 11.25 deg apart, in a low band
(1.1 to 1.5 GHz) and a high band (2.2 to 3.0 GHz). Four channels feed a
four-element microwave-imaging transmitter, and the SystemVerilog update
register `phase_update` applies new codes to all of them on one strobe edge.

```
 lo_p/lo_n -> lo_buffer -> polyphase -(I,Q)-> iq_limiter x2 -> interpolator -> cml_driver -> out_p/out_n
 (100 ohm      (lvt pair)   (3 RC stages,     (one per axis)     (two Gilbert     (150 fF per side)
  source)                   band bank)                           quads + dumps)
                               ^ band                             ^ tails  ^ dumps
 iref -> bias -> all blocks                                 dac_steer x2 <- steer_i, steer_q
                                                            dac_array x2
 clk, wr_*, strobe -> phase_update (SystemVerilog, four elements) ----------^
```

Every block is a hand-written SPICE subcircuit in `spice/`, one block a
file, with the reason for each size beside the device. `phase_rotator` is the
top level and carries an estimated wire load on each net between blocks.

## Results

All figures are on the schematic (no layout is drawn yet), from the whole
channel with every analog block as transistors. Run: `signoff run
signoff/phase_rotator.toml` (part of `make test`), whose report is
`build/signoff/phase_rotator/report.json`. Mismatch figures use 10 fixed-seed
samples at tt.

| Figure | Limit | tt 1.3 | tt 2.6 | ss_hot 1.3 | ss_hot 2.6 | ss_cold 1.3 | ss_cold 2.6 | ff_cold 1.3 | ff_cold 2.6 |
|---|---|---|---|---|---|---|---|---|---|
| States within half a step (states) | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| RMS phase error (deg) | 3.5 (stretch 2.0) | 0.82 | 1.31 | 0.94 | 1.73 | 1.08 | 1.44 | 0.66 | 1.07 |
| RMS amplitude variation (dB) | 0.8 | 0.32 | 0.29 | 0.30 | 0.25 | 0.37 | 0.32 | 0.32 | 0.31 |
| Smallest differential swing (mVpp) | 400 at ss | 503 | 444 | 561 | 450 | 574 | 505 | 429 | 398 |
| Worst adjacent step, no mismatch (deg) | | 1.55 | 1.96 | 1.65 | 2.38 | 1.84 | 2.21 | 1.38 | 1.86 |
| Supply current, largest state (mA) | 13 at tt | 10.10 | 10.10 | 9.57 | 9.56 | 9.25 | 9.25 | 10.55 | 10.55 |
| Settling to 2 deg after an update (ns) | 20 | 1.21 | 0.85 | 1.31 | 1.02 | 1.26 | 0.97 | 1.16 | 0.78 |
| Largest excursion outside the update arc (deg) | 11.25 (project) | 5.15 | 18.42 | 4.58 | 12.86 | 4.74 | 17.33 | 4.17 | 18.40 |
| Smallest quad gate drive (mV peak) | review | 404 | 308 | 389 | 289 | 439 | 339 | 375 | 301 |
| Interpolator common mode over codes (mV) | review | 0.39 | 0.27 | 0.41 | 0.38 | 0.30 | 0.22 | 0.39 | 0.25 |

The worst adjacent step deviation as mean plus 3 sigma of the mismatch run is
2.38 deg (limit 6) at tt and 2.6 GHz, the larger of the two bands. Every
settled phase after an update is within half a step of its code at every
corner. The swing at ff_cold and 2.6 GHz (398 mVpp) is not held by the
specification, which names the slow corner.

The excursion outside the update arc misses the project's own limit of one
step at 2.6 GHz, on the update from code 31 to code 9. It stays within the
quadrant the phase starts in, so it is not a quadrant glitch, and it is listed
in `signoff/pending` with its cause.

One state transient takes about 1.6 s of CPU on one core at tt and 1.3 GHz on
the schematic, operating point and netlist reload included (ngspice on the
sweep deck of the run above: 3.0 s for the first state with the model load,
19.2 s for eleven). A whole `.ci/run` in a clean clone took 10 min 43 s
on 8 cores (65 CPU-minutes), of which the sign-off run is almost all.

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
bench's co-simulated register), runs the script tests, runs `signoff run` on
each configuration in `signoff/`, and prints `signoff/pending`.

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3
with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command of this machine. Only a last line of `SIGNOFF PASS` from
`signoff` is signed off. The channel now ends `SIGNOFF OPEN`: every row that
is not met or not built yet stands in `signoff/pending` with its reason.

| Folder | Content |
|---|---|
| spice/ | one block a file, and the top level |
| benches/ | sweep, settle and axis decks, the channel fixture, the input-chain block bench |
| scripts/ | phase measurement (`iq_phase.py`) and the steering-table generator |
| rtl/, tb/ | `phase_update` and its Icarus benches |
| signoff/ | limits copied from the specification, the configuration, pending rows |
| tests/ | script tests and planted faults |
| doc/ | design review and design notes |
