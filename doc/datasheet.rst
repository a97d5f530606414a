flux-steer phase rotator channel
================================

flux-steer turns a bench LO into a phase-shifted differential LO for one
element's upconversion mixer. A 5-bit code sets the output phase in 32 steps
of 11.25 deg, in a low band (1.1 to 1.5 GHz), a high band (2.2 to 3.0 GHz)
and a third band an octave below the low band (0.55 to 0.75 GHz). Four channels, one per element of a four-element microwave-imaging
transmitter, share the update register `phase_update`, which applies new
codes to all of them on one strobe edge. The circuit is on SKY130, hand-written
SPICE one block a file, with a SystemVerilog register and a real-number
SystemVerilog model of the channel.

The channel is a Cartesian interpolator. An RC polyphase filter splits the
LO into I and Q, a limiter squares up each axis, and a Gilbert-style
interpolator adds the two with signed 4-bit weights. The weights are tail
currents from two current-steering DACs, so the output phase is
atan2(w_Q, w_I). The CML driver filters the sum with two band-switched poles
and limits it into the mixer's LO port.

.. code-block:: text

    lo_p/lo_n -> lo_buffer -> polyphase -(I,Q)-> iq_limiter x2 -> interpolator -> cml_driver -> out_p/out_n
                              (3 RC stages,      (one per axis)    (two quads,     (2 poles, gain,  (150 fF
                               band bank)                           dump pairs)     limiter)          per side)
                                 ^ band select                     ^ tails ^ dumps   ^ band select
    band, band_lf -> band_decode (static gates) -> sel_low, sel_lf
    iref -> bias -> every block                      dac_array x2 -> dac_steer x2 <- si[11:0], sq[11:0]
    clk, rst_n, wr_*, strobe -> phase_update (four elements) -> steer_i, steer_q

A switching mixer acts on the zero crossings of its LO, so two phases are
given for every state: the phase of the output's fundamental, found by I/Q
correlation against the input LO (the specification's figure), and the phase
of the fundamental of sign(out), which is what the mixer sees.

Ports
-----

Channel (`phase_rotator`, `spice/phase_rotator.spice`):

.. list-table::
   :header-rows: 1
   :widths: 20 8 60

   * - Port
     - Dir
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - lo_p, lo_n
     - in
     - LO from a 100 ohm differential source, AC coupled
   * - out_p, out_n
     - out
     - LO to the mixer port, 150 fF a side
   * - iref
     - in
     - 100 uA reference current into the chip
   * - band, band_lf
     - in
     - band selects 2.2 to 3.0 GHz at vdd. At 0 it selects 1.1 to 1.5 GHz
       with band_lf at 0, and 0.55 to 0.75 GHz with band_lf at vdd
   * - si0 to si11, sq0 to sq11
     - in
     - steering bits of the I and Q DACs, rail to rail, from `phase_update`

The band pins are decoded by static gates in `band_decode`, so every band
switch's gate sits at a rail. Each band switches capacitance onto the
filter's and the driver's poles, and in the third band onto the limiter
loads too, so each pole moves down an octave from the band above.

.. list-table::
   :header-rows: 1

   * - band_lf, band
     - Band (GHz)
     - Switched in
   * - 0, 0
     - 1.1 to 1.5
     - low-band twins of the filter and both driver poles
   * - either, 1
     - 2.2 to 3.0
     - none
   * - 1, 0
     - 0.55 to 0.75
     - low-band and third-band twins, limiter load capacitors

Steering bit 3g + d of an axis steers DAC group g (weights 1, 2, 4 and 8)
to destination d: 0 is the positive tail, 1 the negative tail and 2 the
dump. Exactly one bit of each group is set. Code k asks for 11.25 k deg,
with an I weight of round(15 cos) and a Q weight of round(15 sin), so the
first octant is (15,0) (15,3) (14,6) (12,8) (11,11). That rounding alone
leaves 0.35 deg RMS of phase error.

Update register (`phase_update`, `rtl/phase_update.sv`):

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 60

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - 100 MHz
   * - rst_n
     - in
     - 1
     - Reset, asserted asynchronously and released through a two-flop
       synchroniser. Pending codes clear at once. The steering loads code 0
       on the second clock edge of reset, so hold rst_n low for at least two
       edges with the clock running, and write from the fourth edge after
       release.
   * - wr_en, wr_elem, wr_code
     - in
     - 1, 2, 5
     - Write one element's pending code on a clock edge
   * - strobe
     - in
     - 1
     - The first edge that samples strobe high after a low sample copies
       every pending code to the steering of all four elements
   * - steer_i, steer_q
     - out
     - 48 each
     - Element e's steering bit b is steer_i[12e + b] and steer_q[12e + b]

Every steering bit comes straight from its own flip-flop, all of one cell
(sky130_fd_sc_hd dfxtp), so a group's current moves from one destination to
the next and never through the opposite sign.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - LO input
     - 0 dBm available from 100 ohm differential
   * - Bands
     - 1.1 to 1.5 GHz (band = 0, band_lf = 0), 2.2 to 3.0 GHz (band = 1),
       0.55 to 0.75 GHz (band = 0, band_lf = 1)
   * - Load
     - 150 fF a side
   * - Reference current
     - 100 uA
   * - Register clock
     - 100 MHz

The sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, res and
cap high), ss_cold (1.62 V, -20 C, res and cap high) and ff_cold (1.98 V,
-20 C, res and cap low).

Results
-------

Every figure below comes from one run, `.ci/run` in a clean clone of commit
e737705 (21 min 22 s on 8 cores), unless its table names another. The whole
channel runs with every analog block as transistors. The interpolator and
both DAC unit arrays are their extracted layouts (capacitance only), and the
other blocks are schematics with estimated route loads, which signoff prints
as "on the schematic". Model figures come from the real-number model fed by
block benches of the same corner and band, in the same run.

.. list-table:: Transistors, every corner (extracted core, schematic elsewhere)
   :header-rows: 1
   :widths: 30 12 7 7 7 7 7 7 7 7

   * - Figure
     - Limit
     - tt 1.3
     - tt 2.6
     - ss_hot 1.3
     - ss_hot 2.6
     - ss_cold 1.3
     - ss_cold 2.6
     - ff_cold 1.3
     - ff_cold 2.6
   * - States within half a step
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - RMS phase error, I/Q correlation (deg)
     - 3.5
     - 1.32
     - 1.42
     - 2.13
     - 2.26
     - 1.81
     - 1.36
     - 0.84
     - 0.72
   * - RMS phase error of sign(out) (deg)
     - 3.5 (project)
     - 1.42
     - 1.57
     - 2.69
     - 2.65
     - 2.17
     - 1.70
     - 1.31
     - 0.90
   * - RMS amplitude variation (dB)
     - 0.8
     - 0.12
     - 0.08
     - 0.21
     - 0.18
     - 0.11
     - 0.08
     - 0.09
     - 0.06
   * - Smallest swing (mVpp)
     - 400 at ss
     - 857
     - 811
     - 783
     - 723
     - 862
     - 823
     - 810
     - 769
   * - Settling to 2 deg (ns)
     - 20
     - 2.22
     - 1.86
     - 3.37
     - 3.11
     - 2.46
     - 2.12
     - 1.74
     - 1.26
   * - Largest excursion outside the update arc (deg)
     - 11.25 (project)
     - **12.51**
     - 8.06
     - **15.26**
     - 4.64
     - 9.02
     - 1.64
     - 9.59
     - 7.95
   * - Lowest DAC unit node in updates (mV)
     - 170 (project)
     - 613
     - 615
     - 367
     - 370
     - 374
     - 376
     - 870
     - 870

The swing at tt and ff_cold is from the same run's sweep, where no row
holds it. The supply current of the largest state is 11.75 mA at tt and
2.6 GHz (limit 13 mA). The worst adjacent step, as mean plus 3 sigma of the
10-sample mismatch run at tt, is 2.40 deg at 1.3 GHz and 2.46 deg at 2.6 GHz
(limit 6). The stretch limit of 2 deg is missed at ss_hot for both phase
figures and at ss_cold, 1.3 GHz, for the phase of sign(out).

The excursion is missed at tt and ss_hot, 1.3 GHz, since the settle bench
takes each steering bit's routed arrival (see Settling). It stands in
signoff/pending.

.. figure:: states.png

   Phase error and amplitude over the 32 states at every corner.

Mismatch
~~~~~~~~

Ten fixed-seed mismatch samples at tt, same run:

.. list-table::
   :header-rows: 1

   * - Band
     - RMS phase error, I/Q correlation (deg)
     - RMS phase error of sign(out) (deg)
     - Smallest swing (mVpp)
   * - 1.3 GHz
     - 1.13 to 1.70
     - 1.32 to 1.65
     - 765
   * - 2.6 GHz
     - 1.33 to 1.80
     - 1.45 to 1.89
     - 719

Whole band
~~~~~~~~~~

`make bands` sweeps all 32 states at every corner at both edges and the
centre of each band. It ran once outside CI, on the working tree between
commits d8c8c80 and f4a7a24. The circuits, layouts and sweep deck are the
same in both commits and in the run above. Every row of the
specification holds at every point.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.1 GHz
     - 1.3 GHz
     - 1.5 GHz
     - 2.2 GHz
     - 2.6 GHz
     - 3.0 GHz
   * - tt
     - 1.13 / 1.56
     - 1.32 / 1.42
     - 1.32 / 2.15
     - 0.84 / 0.98
     - 1.42 / 1.57
     - 1.93 / 2.13
   * - ss_hot
     - 1.61 / 2.26
     - 2.13 / 2.69
     - 2.24 / 1.97
     - 1.74 / 2.11
     - 2.26 / 2.65
     - 2.85 / 2.61
   * - ss_cold
     - 1.28 / 1.82
     - 1.81 / 2.17
     - 1.60 / 1.88
     - 0.89 / 1.08
     - 1.36 / 1.70
     - 1.73 / 1.82
   * - ff_cold
     - 1.27 / 1.83
     - 0.84 / 1.31
     - 0.64 / 1.14
     - 0.49 / 0.73
     - 0.72 / 0.90
     - 1.28 / 1.44

Each cell is the RMS phase error by I/Q correlation and of sign(out), in
degrees. The smallest swing is 549 mVpp (ss_hot, 3.0 GHz) and the supply
current of the largest state 10.67 to 12.33 mA over the table.

.. figure:: bands.png

   RMS phase error over each band (solid: output, dashed: sign of output).

Settling
~~~~~~~~

The settle bench steps element 0 through codes 0, 16, 9, 7, 31 and 9 with
the register itself in the loop (Icarus through d_cosim), and delays each
rising and falling edge of its 24 steering bits by that edge's
clock-to-output arrival in the routed register at the slow corner. The same
arrivals, spread over 0.21 ns, are used at every analog corner. Every update
holds within 2 deg of its final phase after at most 3.37 ns (ss_hot,
1.3 GHz), and every settled phase is within half a step of its code.

The 31 to 9 update leaves its arc by up to 15.3 deg. The excursion follows
the order in which the two axes move: in runs of an earlier register with
100 ps added to one set of bits it was 1.6 deg with I late and 30.5 deg with
Q late (ss_hot, 2.6 GHz). The
design notes record the five attempts so far. The DAC unit nodes never fall
below 0.367 V during the updates, so no group is ever left without a switch.

.. figure:: settling.png

   Output phase through the update sequence, and each update's approach to
   its final phase (tt, 2.6 GHz).

Supply current
~~~~~~~~~~~~~~

11.75 mA at tt, 1.8 V and 2.6 GHz in the largest state, and 10.68 to
12.32 mA over the four corners at 1.3 and 2.6 GHz in the same run. The figure is the bench's whole vdd
source, reference included.

Channel model
-------------

`model/channel_model.sv` is a real-number model of one channel. Each
steering word picks a complex weight per axis at f, 3f and 5f. The Q weight
is turned by the input chain's I/Q imbalance, the two add on top of what the
channel gives with every group dumped, the gain stage's pole filters the
sum, and a tanh limiter gives the output. The phase is that of the limiter
output's fundamental, and the switching phase that of the fundamental of the
sign of its input. The model bench (`scripts/model_bench.py`) runs the
input-chain bench, the axis bench (each magnitude that a code uses, both
signs, both axes, at f, 3f and 5f) and the whole-channel sweep at one corner
and band, fits the pole and limiter to the axis runs, and runs the model
through the update register in Icarus.

.. list-table:: Model against transistors, same run
   :header-rows: 1
   :widths: 30 10 7 7 7 7 7 7 7 7

   * - Figure
     - Limit
     - tt 1.3
     - tt 2.6
     - ss_hot 1.3
     - ss_hot 2.6
     - ss_cold 1.3
     - ss_cold 2.6
     - ff_cold 1.3
     - ff_cold 2.6
   * - Model RMS phase error (deg)
     - 3.5 at tt (project)
     - 1.02
     - 1.46
     - 1.34
     - 2.14
     - 1.28
     - 1.43
     - 0.51
     - 0.83
   * - Agreement with the transistors (deg)
     - 1.0
     - 0.29
     - 0.04
     - 0.79
     - 0.12
     - 0.53
     - 0.07
     - 0.33
     - 0.11
   * - Agreement, sign(out) (deg)
     -
     - 0.18
     - 0.01
     - 1.02
     - 0.28
     - 0.66
     - 0.12
     - 0.41
     - 0.21
   * - Largest single-state difference (deg)
     -
     - 1.96
     - 0.75
     - 2.57
     - 1.05
     - 2.23
     - 0.91
     - 1.38
     - 0.68
   * - Array peak to null, worst over steering (dB)
     - reported
     - 37.2
     - 38.2
     - 35.7
     - 33.3
     - 36.6
     - 38.5
     - 40.9
     - 44.5

The model holds the RMS figure within 0.8 deg everywhere, but at 1.3 GHz it
misses up to 2.6 deg on single states and reads low. A sweep at tt and
1.3 GHz with the interpolator output and the gain stage's output saved, run
by hand on the working tree of commit 32f4650, showed the gain stage adding about 1 deg of phase that moves with the code
(0.95 deg RMS at its input, 1.24 deg at its output), which a pole and a
memoryless limiter cannot give. The model leaves it out.

.. figure:: model_agreement.png

   Per-state phase error of the model and the transistors at tt.

The array pattern takes four elements half a wavelength apart. For each
steering angle from -60 to 60 deg each element gets the code nearest to
-180 n sin(angle) deg, and radiates with the model's switching phase and
amplitude for that code. The ratio is the pattern's peak against its deepest
null over -90 to 90 deg (capped at 100 dB where equal codes give exact
nulls), and its worst over steering angle is printed.

.. figure:: array_pattern.png

   Array factor for five steering angles, and peak to deepest null over
   steering angle (model, tt, 2.6 GHz).

Update register
---------------

The register's testbench (`tb/phase_update_tb.sv`) runs the register with a
channel model on each element: every code on every element, held and
repeated strobes, writes without a strobe, resets in use, and two
fixed-seed random sequences of 3000 cycles (seeds 1 and 2). It checks
one-hot steering, the weights and signs that the model expects, that all four
elements change on one strobe edge and never before it, and that every bit of
an element changes at the applying edge and nowhere else. The reset test
(`tb/phase_update_reset_tb.sv`) counts output bits that are x or z from the
second edge of reset on, with the data inputs x and known.

`flow/phase_update.sh` takes the register through the stock OpenROAD flow
on sky130hd at 100 MHz, with the slow (ss_n40C_1v60) and fast (ff_n40C_1v95)
libraries and a 5% derate, and times the routed database with parasitics
extracted from it.

.. list-table:: Same run
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Testbench failures
     - 0
     - 0
   * - Outputs unknown after reset
     - 0
     - 0
   * - Worst setup slack (ns)
     - 0 or more
     - 1.789
   * - Worst hold slack (ns)
     - 0 or more
     - 0.125
   * - Routing violations
     - 0
     - 0
   * - Derate applied (%)
     - 5 or more
     - 5
   * - Steering spread of one element, late against early edge (ps)
     - reported
     - 402

Layout
------

The interpolator and the DAC unit array are drawn in common centroid with
dummies and put back into every whole-channel bench as extracted netlists.
Each has its own configuration with one row on the block alone, and both
ended SIGNOFF PASS in the same run.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Row
     - Worst
     - Limit
   * - interpolator
     - 1288.6
     - I/Q quadrature error of the drawn quads
     - 0.026 deg
     - 1.0 deg
   * - dac_array
     - 2860.5
     - weight error of each group and keep-alive output
     - 0.017%
     - 1.0%

.. figure:: interpolator_layout.png

   Interpolator.

.. figure:: dac_array_layout.png

   DAC unit array.

Planted faults
--------------

Each is a slip a designer could make, planted in a copy of the project by
signoff, and each was caught in the same run.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure with the fault
   * - DAC groups 4 and 8 swapped on the I axis
     - function_tt
     - 20 states
   * - The same swap
     - model_phase_rms (the model)
     - 8.26 to 8.43 deg
   * - Edge-rate cap a hundred times its value
     - settling
     - 27.6 to 31.0 ns
   * - Strobe applied on its level, not its rising edge
     - logic_bench
     - 10750 failures
   * - DAC array output miswired
     - lvs of dac_array
     - no match

Open items
----------

These stand in signoff/pending:

- The excursion of the 31 to 9 update (project row settle_glitch), up to
  15.3 deg against 11.25 with the routed arrivals. The second review found
  that updates of 9 to 15 steps leave their arc under any split of the group
  currents. The fix it proposes, setting the new bits on the strobe edge and
  clearing the old ones an edge later with long updates through a midpoint
  code, changes the architecture and costs settling time, and is not built.
- The same excursion at the crossed corner ff, 85 C, 1.98 V with high res
  and cap (12.9 deg at 2.6 GHz, `make crossed`, before the routed arrivals
  entered the bench).

The plots are made by `scripts/datasheet_plots.py` from the run's own output
folders and the output of `make bands`, and the layout plots by
`layout/plot.py` from the built GDS.
