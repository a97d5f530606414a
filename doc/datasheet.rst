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
4760ba4 (28 min 43 s on 8 cores), unless its table names another. The
whole channel runs with every analog block as transistors. The interpolator
and both DAC unit arrays are their extracted layouts (capacitance only), and
the other blocks are schematics with estimated route loads, which signoff
prints as "on the schematic". Model figures come from the real-number model
fed by block benches of the same corner and band, in the same run.

Each phase state is its own transient from its own operating point. The LO
comes up as a cosine under a raised-cosine ramp of two whole periods, and
two periods are measured 2.0 ns after the ramp in the low band, 1.8 ns in
the high band and 3.5 ns in the third band, at 32 steps a period. A state
whose output phase or mean moves between the two periods by more than would
keep its phase within 0.1 deg of steady state is refused. At ss_hot the
sweep with 10 ns after the ramp gave the same RMS phase errors within
0.005 deg, and the same phase of sign(out) within 0.006 deg, in all three
bands.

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
     - 0.87
     - 1.76
     - 1.20
     - 2.54
     - 0.91
     - 1.49
     - 0.68
     - 1.10
   * - RMS phase error of sign(out) (deg)
     - 3.5 (project)
     - 1.28
     - 1.88
     - 1.61
     - 2.61
     - 1.34
     - 1.61
     - 1.25
     - 1.21
   * - RMS amplitude variation (dB)
     - 0.8
     - 0.11
     - 0.10
     - 0.17
     - 0.19
     - 0.11
     - 0.08
     - 0.09
     - 0.07
   * - Smallest swing (mVpp)
     - 400 at ss
     - 837
     - 780
     - 728
     - 637
     - 841
     - 797
     - 803
     - 757
   * - Settling to 2 deg (ns)
     - 20
     - 2.36
     - 1.83
     - 3.33
     - 3.16
     - 2.51
     - 2.15
     - 1.74
     - 1.28
   * - Largest excursion outside the update arc (deg)
     - 11.25 (project)
     - 2.37
     - 5.57
     - 3.25
     - **14.16**
     - 5.58
     - 10.02
     - 7.49
     - 2.49
   * - Lowest DAC unit node in updates (mV)
     - 170 (project)
     - 619
     - 619
     - 372
     - 373
     - 380
     - 380
     - 875
     - 875

The swing at tt and ff_cold is from the same run's sweep, where no row
holds it. The supply current of the largest state is 11.74 mA at tt and
2.6 GHz (limit 13 mA). The worst adjacent step, as mean plus 3 sigma of the
10-sample mismatch run at tt, is 1.94 deg at 1.3 GHz and 2.49 deg at 2.6 GHz
(limit 6). Both stretch limits of 2 deg are missed at ss_hot, 2.6 GHz alone.
The excursion is missed at ss_hot, 2.6 GHz (see Settling), and stands in
signoff/pending.

Third band
~~~~~~~~~~

The third band's project rows hold the specification's limits at 0.65 GHz,
in the same run except where marked.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - States within half a step
     - 32
     - 32
     - 32
     - 32
     - 32
   * - RMS phase error, I/Q correlation (deg)
     - 3.5
     - 0.86
     - 1.08
     - 0.86
     - 0.99
   * - RMS phase error of sign(out) (deg)
     - 3.5
     - 1.51
     - 1.64
     - 1.47
     - 1.74
   * - RMS amplitude variation (dB)
     - 0.8
     - 0.10
     - 0.15
     - 0.11
     - 0.10
   * - Smallest swing (mVpp)
     - 400 at ss
     - 874
     - 771
     - 873
     - 822
   * - Settling to 2 deg (ns)
     - 20
     - 3.28
     - 4.53
     - 3.76 (make bands)
     - 2.89 (make bands)

The third band's mismatch run and model are `make third-band` (commit
c10142b). At 0.65 GHz and tt the worst adjacent step is 1.59 deg as mean
plus 3 sigma of ten samples, and the model agrees with the transistors
within 0.54 deg at every corner (worst at ff_cold) with a worst peak to null
of 37.6 dB (ss_hot).

.. figure:: states.png

   Phase error and amplitude over the 32 states at every corner.

Mismatch
~~~~~~~~

Ten fixed-seed mismatch samples at tt, same run (the third band's from
`make third-band` on commit c10142b):

.. list-table::
   :header-rows: 1

   * - Band
     - RMS phase error, I/Q correlation (deg)
     - RMS phase error of sign(out) (deg)
     - Smallest swing (mVpp)
     - Worst adjacent step, mean plus 3 sigma (deg)
   * - 1.3 GHz
     - 0.81 to 0.98
     - 1.14 to 1.30
     - 735
     - 1.94
   * - 2.6 GHz
     - 1.65 to 1.86
     - 1.73 to 1.93
     - 652
     - 2.49
   * - 0.65 GHz
     - 0.80 to 0.98
     - 1.38 to 1.50
     - 782
     - 1.59

Whole band
~~~~~~~~~~

`make bands` sweeps all 32 states at every corner at both edges and the
centre of each of the three bands, outside CI. Its low- and high-band points
ran on commit 0d947b6, whose circuits and decks are those of commit
4760ba4 below 0.9 GHz and above. Its third-band points ran again on commit
c10142b, which gave the third band 3.5 ns after the LO ramp, because with
2.5 ns three of them were refused as unsettled. Every row of the
specification, and every third-band row, holds at every point.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.55 GHz
     - 0.65 GHz
     - 0.75 GHz
     - 1.1 GHz
     - 1.3 GHz
     - 1.5 GHz
     - 2.2 GHz
     - 2.6 GHz
     - 3.0 GHz
   * - tt
     - 0.95 / 1.57
     - 0.86 / 1.51
     - 0.87 / 1.50
     - 0.76 / 1.22
     - 0.87 / 1.28
     - 1.03 / 1.42
     - 1.17 / 1.30
     - 1.76 / 1.88
     - 2.25 / 2.38
   * - ss_hot
     - 0.97 / 1.58
     - 1.08 / 1.64
     - 1.30 / 1.72
     - 1.02 / 1.45
     - 1.20 / 1.61
     - 1.41 / 1.72
     - 2.00 / 2.13
     - 2.54 / 2.61
     - 3.03 / 3.06
   * - ss_cold
     - 1.05 / 1.54
     - 0.86 / 1.47
     - 0.78 / 1.47
     - 0.89 / 1.27
     - 0.91 / 1.34
     - 0.98 / 1.42
     - 1.04 / 1.17
     - 1.49 / 1.61
     - 1.91 / 1.98
   * - ff_cold
     - 1.36 / 2.16
     - 0.99 / 1.74
     - 0.82 / 1.56
     - 0.93 / 1.56
     - 0.68 / 1.25
     - 0.75 / 1.20
     - 0.48 / 0.65
     - 1.10 / 1.21
     - 1.67 / 1.78

Each cell is the RMS phase error by I/Q correlation and of sign(out), in
degrees. The weakest point is the high band's top edge at ss_hot (3.03 and
3.06 deg, 463 mVpp), where the quads see 186 mV of gate drive. In the
third band the weakest is the phase of sign(out) at 0.55 GHz and ff_cold
(2.16 deg), and the smallest swing 637 mVpp (ss_hot, 0.75 GHz). The supply
current of the largest state is 10.66 to 12.30 mA over the table.

The same target runs the settle bench in the third band at the two corners
that CI leaves out: 3.76 ns at ss_cold and 2.89 ns at ff_cold. At ff_cold
the 31 to 9 update leaves its arc by 11.9 deg, over the project's 11.25,
which no row holds in the third band.

.. figure:: bands.png

   RMS phase error over the three bands (solid: output, dashed: sign of
   output).

Settling
~~~~~~~~

The settle bench steps element 0 through codes 0, 16, 9, 7, 31, 9, 2 and 3
with the register itself in the loop (Icarus through d_cosim), and delays
each rising and falling edge of its 24 steering bits by that edge's
clock-to-output arrival in the routed register at the slow corner. The same
arrivals, spread over 0.21 ns, are used at every analog corner. Every update
holds within 2 deg of its final phase after at most 3.33 ns in the low and
high bands (ss_hot, 1.3 GHz) and 4.53 ns in the third band (ss_hot), and
every settled phase is within half a step of its code.

The 31 to 9 update leaves its arc by up to 14.16 deg (ss_hot, 2.6 GHz), and
by at most 10.02 deg at the other corners and bands. The major carry 2 to 3
(Q from 6 to 8, every group of Q moving) leaves it by at most 7.20 deg
(ss_cold, 2.6 GHz). A binary DAC passes through any value between its old
and new code while its groups cross, so no order of the groups bounds the
excursion, and the design notes record the five attempts so far. The DAC
unit nodes never fall below 0.372 V during the updates, so no group is ever
left without a switch.

.. figure:: settling.png

   Output phase through the update sequence, and each update's approach to
   its final phase (tt, 2.6 GHz).

Supply current
~~~~~~~~~~~~~~

11.74 mA at tt, 1.8 V and 2.6 GHz in the largest state, and 10.67 to
12.29 mA over the four corners in the three bands in the same run. The
figure is the bench's whole vdd source, reference included.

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
     - 0.99
     - 1.71
     - 1.26
     - 2.45
     - 1.12
     - 1.54
     - 0.53
     - 1.11
   * - Agreement with the transistors (deg)
     - 1.0
     - 0.12
     - 0.04
     - 0.06
     - 0.09
     - 0.21
     - 0.05
     - 0.15
     - 0.01
   * - Agreement, sign(out) (deg)
     - 
     - 0.01
     - 0.02
     - 0.11
     - 0.05
     - 0.14
     - 0.11
     - 0.36
     - 0.19
   * - Largest single-state difference (deg)
     - 
     - 0.75
     - 0.47
     - 0.49
     - 0.21
     - 0.66
     - 0.50
     - 0.97
     - 0.60
   * - Array peak to null, worst over steering (dB)
     - reported
     - 38.5
     - 36.8
     - 37.0
     - 32.4
     - 38.1
     - 37.6
     - 41.6
     - 42.3

The model holds the RMS figure within 0.21 deg everywhere and every single
state within 0.97 deg. Before the sweep started settled it missed single
states at 1.3 GHz by up to 2.6 deg and read low, and a probe showed the
gain stage adding about 1 deg of phase that moved with the code. With the
states settled that gap is gone (design notes). In the third band the model
agrees within 0.54 deg (`make third-band`, commit c10142b).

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

.. figure:: array_pattern_third_band.png

   The same in the third band (model, tt, 0.65 GHz, `make third-band`).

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

The interpolator's quads are split in halves across two rows, so every
pair shares one centroid, with the Q half the mirror image of the I half.
The outputs take the inner diffusion strips of each half device, which
share a finger on each side, so each output carries 31.7 um2 of drain
(Magic counts the shared strips 0.33 um wide, the schematic 0.29 um). In
the DAC array, groups 2, 4 and 8 and both keep-alive pairs share the
array's centre. Group 1 has a single unit, which sits half a row pitch
(5.0 um) above the centre with the core's dummy as far below it. The two
keep-alive nets have matched verticals over the centre column (14.4 fF
each, and under 0.9 fF to b0 or b1).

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
     - 2579.5
     - weight error of each group and keep-alive output
     - 0.018%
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
     - function_tt_low (a copy of function_tt at 1.3 GHz)
     - 20 states
   * - The same swap
     - model_phase_rms_low (the model, at 1.3 GHz)
     - 8.35 deg
   * - Edge-rate cap a hundred times its value
     - settling_tt (a copy of settling at tt, 1.3 GHz)
     - 27.6 ns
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
  14.16 deg against 11.25 at ss_hot, 2.6 GHz, with the routed arrivals. A
  binary DAC passes through any value between its old and new code while
  its groups cross, whatever their order. Segmenting the upper bits into
  equal units and then sequencing the axes changes the DAC and the register,
  and is not built.

The plots are made by `scripts/datasheet_plots.py` from the run's own output
folders and the outputs of `make bands` and `make third-band`, and the
layout plots by `layout/plot.py` from the built GDS.
