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
36a7375 (22 min 9 s on 8 cores), unless its table or paragraph names
another. The whole channel runs with every analog block as transistors. The
polyphase filter, both limiters, the interpolator and both DAC unit arrays
are their extracted layouts (capacitance only), and the LO buffer, bias,
band decode, steering drivers and CML driver are schematics with estimated
route loads, which signoff prints as "on the schematic". Model figures come
from the real-number model fed by block benches of the same corner and
band, in the same run.

Each phase state is its own transient from its own operating point. The LO
comes up as a cosine under a raised-cosine ramp of two whole periods, and
two periods are measured 3.0 ns after the ramp in the low band, 1.8 ns in
the high band and 3.5 ns in the third band, at 24 steps a period. A state
whose output phase or mean moves between the two periods by more than would
keep its phase within 0.1 deg of steady state is refused. On the circuit
before the limiter's pre-amplifier, the sweep at ss_hot with 10 ns after the
ramp gave the same RMS phase errors within 0.005 deg, and the same phase of
sign(out) within 0.006 deg, in all three bands (README). That comparison has
not been repeated on the current circuit.

.. list-table:: Transistors, every corner (extracted filter, limiters, interpolator and DAC arrays)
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
     - 0.64
     - 1.00
     - 0.87
     - 1.72
     - 0.85
     - 1.08
     - 0.73
     - 0.46
   * - RMS phase error of sign(out) (deg)
     - 3.5 (project)
     - 1.09
     - 1.14
     - 1.33
     - 1.85
     - 1.27
     - 1.17
     - 1.29
     - 0.55
   * - RMS amplitude variation (dB)
     - 0.8
     - 0.09
     - 0.07
     - 0.16
     - 0.15
     - 0.09
     - 0.06
     - 0.09
     - 0.06
   * - Smallest swing (mVpp)
     - 400 at ss
     - 870
     - 819
     - 796
     - 725
     - 874
     - 821
     - 816
     - 773
   * - Settling to 2 deg (ns)
     - 20
     - 2.12
     - 1.86
     - 3.28
     - 3.16
     - 2.51
     - 2.12
     - 1.64
     - 1.26
   * - Largest excursion outside the update arc, at one point of the LO cycle (deg)
     - 11.25 (project)
     - 3.18
     - 3.61
     - 4.92
     - 6.17
     - 4.39
     - 7.86
     - 4.28
     - 2.85
   * - Lowest DAC unit node in updates (mV)
     - 170 (project)
     - 618
     - 619
     - 372
     - 372
     - 380
     - 380
     - 867
     - 870

The swing at tt and ff_cold is from the same run's sweep, where no row
holds it. The supply current of the largest state is 12.78 mA at tt and
2.6 GHz (limit 13 mA). The worst adjacent step, as mean plus 3 sigma of the
10-sample mismatch run at tt, is 1.95 deg at 1.3 GHz and 2.34 deg at 2.6 GHz
(limit 6). Both stretch limits of 2 deg are met at every corner and band,
with the least margin at ss_hot, 2.6 GHz (1.72 and 1.85 deg). The
project's excursion row is met at the settle bench's one point of the LO
cycle. At other points the excursion exceeds 11.25 deg at ss_hot and
ss_cold, 1.3 GHz (see Settling), and that stands in signoff/pending.

Third band
~~~~~~~~~~

The third band's project rows hold the specification's limits at 0.65 GHz,
in the same run. CI runs the third band's settling at tt and ss_hot only.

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
     - 0.75
     - 0.67
     - 0.80
     - 1.13
   * - RMS phase error of sign(out) (deg)
     - 3.5
     - 1.48
     - 1.46
     - 1.47
     - 1.92
   * - RMS amplitude variation (dB)
     - 0.8
     - 0.09
     - 0.15
     - 0.10
     - 0.10
   * - Smallest swing (mVpp)
     - 400 at ss
     - 893
     - 827
     - 893
     - 829
   * - Settling to 2 deg (ns)
     - 20
     - 3.37
     - 4.43
     - not in CI
     - not in CI

The third band's mismatch run and model are `make third-band`, which has
not been run on the current circuit. On the circuit before the limiter's
pre-amplifier and the drawn filter and limiters (commit c10142b) the worst
adjacent step at 0.65 GHz and tt was 1.59 deg as mean plus 3 sigma of ten
samples, and the model agreed with the transistors within 0.54 deg at every
corner (worst at ff_cold), with a worst peak to null of 37.6 dB (ss_hot).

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
     - Worst adjacent step, mean plus 3 sigma (deg)
   * - 1.3 GHz
     - 0.62 to 0.77
     - 1.03 to 1.16
     - 773
     - 1.95
   * - 2.6 GHz
     - 0.92 to 1.29
     - 0.98 to 1.39
     - 710
     - 2.34

CI runs no mismatch in the third band. `make third-band` runs it, and its
last run is on the earlier circuit (above).

Whole band
~~~~~~~~~~

`make bands` sweeps all 32 states at every corner at both edges and the
centre of each of the three bands, outside CI. The table is its run on the
circuit before the limiter's pre-amplifier, the buffer's 196 ohm
degeneration and the drawn filter and limiters, and it has not been run on
the current circuit. Its low- and high-band points ran on commit 0d947b6 and
its third-band points on commit c10142b, which gave the third band 3.5 ns
after the LO ramp, because with 2.5 ns three of them were refused as
unsettled. On that circuit every row of the specification, and every
third-band row, held at every point.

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
degrees. The weakest point was the high band's top edge at ss_hot (3.03 and
3.06 deg, 463 mVpp), where the quads saw 186 mV of gate drive. In the
third band the weakest was the phase of sign(out) at 0.55 GHz and ff_cold
(2.16 deg), and the smallest swing 637 mVpp (ss_hot, 0.75 GHz). The supply
current of the largest state was 10.66 to 12.30 mA over the table.

The same target runs the settle bench in the third band at the two corners
that CI leaves out. On the earlier circuit it gave 3.76 ns at ss_cold and
2.89 ns at ff_cold, and at ff_cold the 31 to 9 update left its arc by
11.9 deg, over the project's 11.25, which no row holds in the third band.

.. figure:: bands.png

   RMS phase error over the three bands (solid: output, dashed: sign of
   output), from `make bands` on the earlier circuit.

Settling
~~~~~~~~

The settle bench steps element 0 through codes 0, 16, 9, 7, 31, 9, 2 and 3
with the register itself in the loop (Icarus through d_cosim), and delays
each rising and falling edge of its 24 steering bits by that edge's
clock-to-output arrival in the routed register at the slow corner. The same
arrivals, spread over 0.21 ns, are used at every analog corner. Every update
holds within 2 deg of its final phase after at most 3.28 ns in the
low and high bands (ss_hot, 1.3 GHz) and 4.43 ns in the third band
(ss_hot), and every settled phase is within half a step of its code.

At the bench's point of the LO cycle the 31 to 9 update leaves its arc by up
to 7.86 deg (ss_cold, 2.6 GHz), and the major carry 2 to 3 (Q from 6 to 8,
every group of Q moving) by at most 4.92 deg (ss_hot, 1.3 GHz). In the third
band the worst is 5.60 deg (2 to 3 at ss_hot). These excursions are for one
point of the LO cycle, because the settle bench's register clock divides the
LO exactly (13 periods at 1.3 GHz, 26 at 2.6 GHz). In use the LO and the
register clock are unrelated. At other points the same updates leave their
arcs by more, and with the steering bits arriving together they exceed the
project's 11.25 deg at ss_hot and ss_cold, 1.3 GHz (settle-bench runs
outside CI with the sequence started 1/8, 1/4 and 3/8 of an LO period later,
whose decks are not kept). No bench moves the updates over the LO cycle yet,
so the project's excursion row is met as measured and the excursion over the
LO cycle stands in signoff/pending. A binary DAC passes through any value
between its old and new code while its groups cross, so no order of the
groups bounds the excursion, and the design notes record the attempts so
far. The DAC unit nodes never fall below 371.5 mV during the updates, so no
group is ever left without a switch.

.. figure:: settling.png

   Output phase through the update sequence, and each update's approach to
   its final phase (tt, 2.6 GHz).

Supply current
~~~~~~~~~~~~~~

12.78 mA at tt, 1.8 V and 2.6 GHz in the largest state, and 11.69 to
13.43 mA over the four corners in the three bands in the same run, the most
at ff_cold and 1.98 V, where the specification sets no limit. The figure is
the bench's whole vdd source, reference included.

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
     - 0.84
     - 1.14
     - 1.07
     - 1.69
     - 1.11
     - 1.28
     - 0.36
     - 0.67
   * - Agreement with the transistors (deg)
     - 1.0
     - 0.20
     - 0.14
     - 0.20
     - 0.03
     - 0.26
     - 0.20
     - 0.36
     - 0.22
   * - Agreement, sign(out) (deg)
     - 
     - 0.02
     - 0.06
     - 0.14
     - 0.12
     - 0.21
     - 0.22
     - 0.28
     - 0.14
   * - Largest single-state difference (deg)
     - 
     - 0.85
     - 0.69
     - 0.59
     - 0.42
     - 0.76
     - 0.61
     - 1.07
     - 0.74
   * - Array peak to null, worst over steering (dB)
     - reported
     - 41.0
     - 41.1
     - 36.3
     - 35.0
     - 39.6
     - 40.2
     - 41.8
     - 46.2

The model holds the RMS figure within 0.36 deg everywhere (ff_cold,
1.3 GHz) and every single state within 1.07 deg. In the third band
`make third-band` has not been run on the current circuit (see Third band).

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

   The same in the third band (model, tt, 0.65 GHz, `make third-band` on
   the earlier circuit).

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
     - 0.1245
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

Four blocks are drawn, each by one short Magic script, and put back into
every whole-channel bench as extracted netlists: the polyphase filter, the
limiter (one cell placed twice), the interpolator and the DAC unit array
(one cell for both axes). Each has its own configuration of kind analog with
rows on the block alone, and all four ended SIGNOFF PASS in the same run,
with zero DRC errors and an LVS match.

The polyphase filter is one arm cell placed four times by pure translation,
top to bottom in ring order ip, qp, in, qn, with no mirror, so I and Q take
the same routes. Each link runs on an m3 track between vss shields that
spans the whole stack, so the link that wraps from qn back to ip is as long
as the others. The drawn filter loses about 3.4 dB more than its schematic
at 3.0 GHz, from the MIM bottom plates on the band twins' switch nodes and
the equal-length tracks, and the limiters' pre-amplifier makes that up. The
limiter's two pairs are cross-quads that share one row in each half, and
the half that carries in_p, pre_p and out_p is the mirror image of the n
half. Its tails are a few long fingers, because every extracted finger is a
transistor in each whole-channel run.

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

.. list-table:: Same run
   :header-rows: 1

   * - Block
     - Area (um2)
     - Row
     - Worst
     - Limit
   * - polyphase
     - 28330.1
     - I/Q phase error, worst of the six band edges
     - 0.86 deg (ss_hot)
     - 1.0 deg
   * - polyphase
     - 
     - The same, mean plus 3 sigma of 10 mismatch samples at tt
     - 0.79 deg
     - 1.0 deg
   * - polyphase
     - 
     - Q against I amplitude, worst of the six band edges
     - 0.28 dB (ss_hot)
     - 0.5 dB
   * - iq_limiter
     - 1829.2
     - AM-PM at the filter's nominal level, 3.0 GHz
     - 0.21 deg/dB (ss_cold)
     - 0.6 deg/dB
   * - interpolator
     - 1288.6
     - I/Q quadrature error of the drawn quads
     - 0.026 deg (ss_hot)
     - 1.0 deg
   * - interpolator
     - 
     - I/Q gain error (stretch)
     - 0.0036 dB (ss_hot)
     - 0.1 dB
   * - dac_array
     - 2579.5
     - Weight error of each group and keep-alive output
     - 0.018% (ff_cold)
     - 1.0%

.. figure:: polyphase_layout.png

   Polyphase filter.

.. figure:: iq_limiter_layout.png

   Limiter, one axis.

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
     - 8.39 deg
   * - Edge-rate cap a hundred times its value
     - settling_tt (a copy of settling at tt, 1.3 GHz)
     - 30 ns
   * - Strobe applied on its level, not its rising edge
     - logic_bench
     - 10750 failures
   * - DAC array output miswired
     - lvs of dac_array
     - no match

Open items
----------

One row stands in signoff/pending:

- The update excursion over the LO cycle (settle_glitch_lo_phase, see
  Settling). The register change that the design notes name as the
  candidate (new bits set on the strobe edge, the old ones cleared an edge
  later) is not built.

The row is the project's own and names no check of signoff, so the
channel's configuration still ends SIGNOFF PASS.

The plots of the states, the settling, the model's agreement and the array
pattern at 2.6 GHz are made by the plot functions of
`scripts/datasheet_plots.py` from the CI run's output folder. The plots of the three bands and of the third band's
array pattern come from `make bands` and `make third-band` on the earlier
circuit, and the layout plots from `layout/plot.py` on the built GDS.
