Design review
=============

The plan of the channel was reviewed before any design work by reviewers who
had only the specification and the plan, and a second reading of the plan
against the specification followed. Both worked cases by hand; nothing was
simulated for them. The table keeps every fault that held for the plan, what
was done about it and where it is checked now. Figures named here are in the
results table of the README, from the run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 27

   * - #
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - 1
     - serious
     - Gate drive does not close. A 3 mA buffer through three loaded RC
       stages gives 0.27 to 0.31 V at the quad gates, so the pairs compress
       small weights and the table plus compression reaches 2.6 to 2.8 deg RMS.
     - A CML limiter per axis between the filter and the quads, DC coupled.
       It reaches about 200 to 430 mV peak at the gates rather than the
       planned 500 to 600 mV, lowest at ss_hot and 3.0 GHz. A faster limiter
       bought 8 mV there for 0.55 mA (design notes), so the drive stays, and
       the channel meets every transistor row with it.
     - sweep gate_swing_mv and phase_rms_deg at every corner; function_tt,
       function, phase_rms
   * - 2
     - serious
     - The model cannot match within 1 deg if it is fed only filter imbalance
       and DAC currents, because compression, loading and common-source
       charging reach no model input.
     - The model takes a complex weight per magnitude and sign of each axis
       at f, 3f and 5f from the axis bench, over each axis's gate drive from
       the input-chain bench, and adds the gain stage's pole and a fitted
       limiter. It agrees with the transistors within 0.79 deg. At 1.3 GHz
       it still misses up to 2.6 deg on single states, from phase that the
       gain stage adds with code (design notes).
     - model_agreement at every corner; model_phase_rms and its planted
       fault
   * - 3
     - serious
     - The dump current had nowhere to go, and any single connection either
       shorts the outputs, offsets the driver by 0.3 V or moves the output
       common mode by 70 mV with code.
     - dump_i and dump_q each feed a dummy pair whose drains split the current
       into both loads.
     - sweep cm_spread_mv at every corner
   * - 4
     - serious
     - Quadrant glitch from a DAC that decodes sign and magnitude in its own
       gates. On code 16 to 17 a magnitude bit 200 ps ahead of the sign sends
       Q briefly positive.
     - phase_update decodes into one-hot steering bits before one flip-flop
       per switch, and dac_steer holds only drivers.
     - settle glitch_deg (project row settle_glitch)
   * - 5
     - serious
     - Common-source charging current of triode switches rotates a 3-unit
       weight by 24 to 30 deg.
     - First built as saturated cascode switches. The review of the changed
       plan (#14) showed that the cascodes do not fit under the tails at
       ss_cold, so the switches now work in triode and the capacitance is
       back on the common source (#18). Its cost is measured, not estimated:
       the 32-state phase error stays under 3.5 deg at every corner and band
       edge, worst at ss_hot and 3.0 GHz.
     - axis axis_i_spread_deg and axis_q_spread_deg (stretch rows); phase_rms
   * - 6
     - moderate
     - The budget added same-shape errors as a root sum.
     - Same-shape errors add linearly in the budget.
     - phase_rms at every corner
   * - 7
     - moderate
     - CPU time of a state was not measured and could have made the full run
       76 minutes.
     - Short transients: a two-period LO ramp, 1.8 to 3.5 ns of settling and
       two measured periods at 32 steps a period (rows 30 and 36; the first
       cut had 1.6 ns and 64 steps). CPU and CI wall time are recorded in
       the README.
     - CPU time recorded with each landing
   * - 8
     - moderate
     - Wrong worst corner for the levels, since every limited amplitude is I
       times R.
     - Levels are checked at every corner, ff_cold included.
     - sweep gate_swing_mv and swing_mvpp at every corner
   * - 9
     - serious
     - A steering-bit order that differs between the register and the
       channel passes every row, because the sweep and the logic bench each
       use their own order and settle measures against whatever phase
       results.
     - Steering bits are numbered in one port table (bit 3g + d of an axis,
       group g, destination d), the sweep takes its vectors from the register
       itself, and settle counts every update whose settled phase, relative
       to code 0, is more than half a step from its code.
     - settle updates_off_target (project row settle_on_target)
   * - 10
     - serious
     - Hard-switched quads followed by a limiting driver keep only the zero
       crossings, which costs up to 9 deg RMS.
     - First a degenerated, linear driver. It kept the fundamental's phase
       but not the crossings that a switching mixer uses (#12 and the design
       notes), so the driver now filters the interpolator output with two
       band-switched poles, all linear, and limits only after them.
     - sweep phase_rms_deg and switch_phase_rms_deg at every corner; axis
       bench
   * - 11
     - serious
     - The no-glitch requirement was held by no row, and no planned update
       changed both signs by less than 180 deg.
     - settle includes the update from code 31 to code 9 (both signs change,
       112.5 deg arc through 45 deg), and the project row settle_glitch limits
       glitch_deg to one step at every corner. The I-to-Q skew of the routed
       register is not yet in the bench, because the flow is not built.
     - settle glitch_deg at every corner; routed skew pending

Review of the changed plan
--------------------------

The first channel's switching phase error and its update excursion changed
the architecture: a filtered, limiting driver, keep-alive currents on the
tails, dump gates at the quads' gate common mode, and the drawn core. The
changed plan was read against the specification by a reviewer who had no
part in it. The reviewer worked cases by hand and in small ngspice runs of
its own (ideal tail currents and gate drive, no filter or steering netlist),
and reported these faults.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 27

   * - #
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - 12
     - serious
     - The two poles miss a 5% harmonic budget at ff_cold, where the RC
       spread of 1.74 times puts them highest: 7.3 to 8.6% third harmonic at
       the limiter input, 3.0 deg switching error at 1.1 GHz and 2.5 deg at
       2.2 GHz in the reviewer's runs.
     - Held to the specification's 3.5 deg instead of the 2 deg budget. A
       third pole brought ff_cold 1.1 GHz to 1.3 deg but took ss_hot out of
       limiting (design notes), so it was not built. The stretch figure is
       missed at the low band's lower edge only.
     - switch_phase_rms at every corner, 1.3 and 2.6 GHz; whole-band table
   * - 13
     - serious
     - The last pair never limits at ss_hot: small-signal gain 1.76, 90% of
       full switching only at 0.36 V peak in, so the swing follows every
       loss ahead of it (374 mVpp at 3.0 GHz in the plan's own channel).
     - Gain stage undegenerated with a 700 ohm load, limiter pair widened to
       30 um. The smallest swing at ss_hot is in the README.
     - swing at ss_hot and ss_cold; whole-band table
   * - 14
     - serious
     - The headroom stack does not close at ss_cold once the quads' body
       effect is counted: Vgs 0.84 to 0.91 V puts the tails at 0.45 to
       0.5 V, and a cascode switch over a saturated unit needs 0.62 V.
     - The steering switches work in triode, driven from vdd, and the vcas
       rail is gone. The unit node sits just below its tail, at 0.38 V or
       more at ss_cold against 0.17 V of Vdsat (second review's runs).
     - sweep phase_rms and swing at ss_cold; dac_array weight_error
   * - 15
     - serious
     - The update excursion is not fixed by the keep-alive (24.1 deg on 31 to
       9 at 2.6 GHz), and an axis at magnitude 15 leaves its dump node
       floating at 1.08 to 1.63 V.
     - Five recorded attempts in the design notes. Triode switches with an
       edge-rate cap on each switch gate bring the 31 to 9 update to 2.6 deg
       at tt and 2.6 GHz. The floating dump node does no harm once a group
       lands on it through a triode switch (the second review's runs show no
       tail-current glitch when it does).
     - settle glitch_deg (project row settle_glitch) at every corner
   * - 16
     - moderate
     - The plan's supply items add to 12.5 mA, not the 11.7 mA it quoted.
     - The measured figure stands: idd_ma is the bench's whole vdd source,
       which also feeds the reference. The itemised budget was wrong.
     - supply_current at tt
   * - 17
     - moderate
     - Dropping every estimated wire load when the core is drawn would leave
       the routes between drawn and schematic blocks unmodelled (tails, gate
       nets, driver input), which moved ss_hot 3.0 GHz by 0.4 deg per 40 fF
       of tail.
     - The estimates on routes between blocks stay at the top level. The
       extraction holds each drawn block's own wiring up to its ports.
     - every whole-channel bench
   * - 18
     - minor
     - Keep-alive units straight on the common source add 26.6 fF a tail.
     - No cascode. With triode switches the group's units already sit on the
       tail, and the measured phase error at 2.6 GHz stays in the README's
       table.
     - phase_rms at 2.6 GHz, every corner

The second revision (triode steering switches driven from vdd, the vcas rail
removed, an edge-rate cap on each switch gate, and the figures seen on the
extracted core) was read by another reviewer who had no part in it, again
with small ngspice runs of its own on a chosen quad size and gate drive.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 27

   * - #
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - 19
     - serious
     - The edge-rate cap ran from bitb to the switch gate, so on every update
       it bootstrapped the gate past both rails: 2.25 to 2.57 V on a gate
       being released and -0.85 to -0.91 V on one being turned on, which put
       2.5 to 2.85 V across the driver's pfet and forward-biased the
       pull-down's drain junction by about 0.9 V.
     - The cap goes from the gate to vss, and the pull-down is made longer
       (L = 4 um) to keep the slow release. On the settle bench at tt this
       gave 2.6 deg at 2.6 GHz and 4.1 deg at 1.3 GHz on the 31 to 9 update,
       against 7.1 and 7.6 deg with the bitb cap.
     - settle glitch_deg and settle_ns at every corner; the planted fault
       steer_edge_cap_tenfold on settling
   * - 20
     - minor
     - A 2 um triode switch is about 0.74 to 0.94 kohm a unit, not 40 ohm, so
       a unit's node sits 66 to 94 mV below its tail. The units still keep
       0.38 V at ss_cold against 0.17 V of saturation voltage.
     - The comment in dac_steer gives the right figure.
     - dac_array weight_error; sweep phase_rms at ss_cold
   * - 21
     - minor
     - Figures over codes 0 to 7 alone cannot show the 32-state margin: the
       negative tails carry no weighted current there, and an I/Q gain
       imbalance shows at 0.32 of its 32-state size.
     - Every figure in the README and the datasheet tables is a 32-state
       figure. The 8-code runs are named as such in the design notes.
     - sweep at every corner; whole-band table

The update register's change (every active flip-flop of one cell type, and
the routed register's arrivals in the settle bench) was reviewed twice by
reviewers who had only the specification, the plan and the change, and
worked cases by hand and with small scripts of their own. The first reading
was of reset-type cells with inverters on eight outputs and one arrival a
bit. The second was of the design as built: plain cells, reset as a clocked
load, and each bit's rising and falling arrival.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 27

   * - #
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - 22
     - serious
     - Inverted bits turn on last, so a group moving onto I's t_p or Q's dump
       has no switch on for 58 to 88 ps and its units collapse. Updates such
       as 6 to 5 pass through (0, 12), 22.5 deg outside their arc.
     - The inverters are gone. The steering drivers let the old switch go
       over about 0.7 ns, which the reviewer did not have: a probe of the
       unit nodes with the routed arrivals gave 0.367 V at the lowest
       (design notes). The excursion itself is open (row 25).
     - settle unit_node_min_mv (project row settle_unit_node); settle
       glitch_deg
   * - 23
     - moderate
     - One arrival a bit cannot carry the rise and fall asymmetry of the
       flip-flops and port buffers (dfrtp 0.72 ns rising, 0.81 ns falling at
       the slow corner).
     - The flow writes each bit's rising and falling arrival, and the settle
       deck delays each edge by its own.
     - settle at every corner
   * - 24
     - moderate
     - The output delays bound each bit to 0 to 3 ns, so the flow proves
       nothing about the skew that the bench relies on, and the skew figure
       left out the derate (1.05 of the latest against 0.95 of the earliest
       edge gives about twice the bench's spread).
     - The flow prints steer_skew_ps, the latest late edge against the
       earliest early edge of one element, and the settle bench reads the
       arrivals of the same routed run. No row holds the skew itself: the
       excursion it causes is the settle bench's own figure. The bench
       applies the late arrivals without the early-late spread.
     - flow steer_skew_ps (printed); settle glitch_deg
   * - 25
     - serious
     - The excursion row fails under the routed skew. With a group's current
       split while two of its switches are on, 16 to 64 updates of each
       length from 9 to 15 steps leave the arc by more than 11.25 deg (1 to
       10 by 14.4, 1 to 11 by 19.4), and the bench tries five updates.
     - Open. Three driver changes and two register changes are in the design
       notes. The proposed fix, new bits set on the strobe edge and old bits
       cleared an edge later with long updates through a midpoint code, is an
       architecture change and is not built. The excursion over the LO
       cycle stands in signoff/pending.
     - settle glitch_deg (project row settle_glitch)
   * - 26
     - moderate
     - The synchronised reset asserts at any time and fed the load of plain
       flip-flops directly, so a reset 30 ps before an edge could load some
       bits of a group and not others, or leave one metastable.
     - The steering takes the reset through a register of its own, so its
       load sees a signal timed like any other.
     - logic bench and reset test (logic_bench, logic_reset); flow slack
   * - 27
     - moderate
     - ss_100C_1v60 is not the slowest 1.60 V library: the flip-flops are
       about 9% slower at -40 C, so the slow corner's slack and arrivals were
       not the worst over -20 to 85 C.
     - The flow's slow corner is ss_n40C_1v60. The same slow arrivals are
       applied at every analog corner, which is pessimistic at ff_cold,
       where the register is about three times faster.
     - flow_setup, flow_hold; settle at every corner
   * - 28
     - minor
     - A write in the first edges after release can be lost, and a release
       inside the synchroniser's window takes one edge more.
     - Writes are taken from the third edge after release, and the
       datasheet says to write from the fourth.
     - logic bench (reset sequences)
   * - 29
     - minor
     - With plain flip-flops the steering is undefined until the clock has
       run under reset.
     - The datasheet asks for at least two clock edges under reset. The
       settle bench holds code 0 in d_cosim until the second edge, and the
       reset test samples from the second edge of reset.
     - logic_reset

Review of the specified channel, and of the third band
------------------------------------------------------

The channel as it first met every row of the specification was run from a
clean clone, its drawn blocks were read from their scripts and GDS, and its
sweep states were read period by period. The revised plan (a settled sweep,
a third band at 0.55 to 0.75 GHz, the I/Q path drawn) was then read by one
reviewer who had only the specification and the plan. Rows 30 to 34 come
from the first reading and rows 35 to 39 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 27

   * - #
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - 30
     - serious
     - The sweep's states were measured before they settled. The generator
       DC block's tail reached I and not Q, the output mean moved 60 mV
       between the two measured periods at ss_cold, 1.3 GHz, and 10 ns of
       start-up took ss_hot, 1.3 GHz from 2.13 to 0.96 deg.
     - The LO is a cosine under a two-period raised-cosine ramp, which
       leaves no first-order tail on any slow node, and each state measures
       1.8 to 3.5 ns after the ramp. The phase script refuses a state whose
       phase or mean moves between its two periods by more than would keep
       the figure within 0.1 deg of steady state. A start at the phase that
       leaves the DC block no tail was tried first and still left a tail on
       the band twins' switch nodes (design notes).
     - script tests (settled wave, decaying offset, unequal periods in both
       orders, each bound passed at 0.9 and missed at 1.1 of itself); the
       check runs on every sweep and axis state of every run; sweeps with
       10 ns after the ramp at ss_hot in each band (README)
   * - 31
     - moderate
     - The interpolator's outer strips went to the outputs, 45.6 um2 of
       drain on each against the schematic's 27.8.
     - The second and fourth strips of each half device go to the outputs:
       31.7 um2 an output (Magic counts the shared strips 0.33 um wide where
       the schematic takes 0.29) and 46.2 to 46.4 fF of wiring, from 53.3
       to 53.6.
     - interpolator lvs and quadrature_error; every whole-channel bench
   * - 32
     - minor
     - Group 1 of the DAC array sits 5 um off its centroid, while the
       documents said every group shares it.
     - The README and the datasheet now say that groups 2, 4 and 8 and both
       keep-alive pairs share the array's centre, and that group 1 sits half
       a row pitch (5.0 um) above it with the core dummy as far below.
     - reading
   * - 33
     - minor
     - The keep-alive verticals carried 43.3 fF (k_p) and 38.5 fF (k_n), and
       k_p coupled 7 fF to b0 and b1.
     - Each keep-alive net has one short vertical over the centre column
       with the same neighbours: 14.43 and 14.41 fF, and at most 0.87 fF to
       b0 or b1.
     - dac_array pex (parasitics rc) and weight_error
   * - 34
     - moderate
     - CI took 176 CPU-minutes, which a 2-core machine would need about
       90 minutes of its 120 for, before the third band and more drawn
       blocks.
     - CI is held under 180 CPU-minutes and 30 minutes on 8 cores, and both
       are recorded in the README. The settling fault sits on a one-run row
       (settling_tt, tt, 1.3 GHz) instead of eight runs, and the DAC slip's
       two faults on one-run copies of function_tt and model_phase_rms.
     - README (time and CPU of the clean-clone run)
   * - 35
     - serious
     - A binary DAC passes through any value between its old and new code
       while its groups cross, so moving one axis at a time cannot bound the
       excursion (2 to 3 can pass Q anywhere from 0 to 14).
     - Withdrawn from this step. The settle sequence gains the major carry
       2 to 3. The excursion over the LO cycle stays in signoff/pending
       (row 45).
     - settle glitch_deg (settle_glitch)
   * - 36
     - serious
     - The CPU budget left out the third band's devices in every
       whole-channel run (about 12%), which took it over 180.
     - The state's time was measured with the third band in place (README),
       and the longer settled start was paid for by stepping the sweep at a
       32nd of a period, the settle deck at 24 ps in the high band and KLU
       (design notes). CI runs the third band's sweep at every corner and
       its settling at tt and ss_hot. Its mismatch run and model are
       `make third-band`, and its settling at ss_cold and ff_cold is in
       `make bands`.
     - README (CPU time of the clean-clone run)
   * - 37
     - serious
     - At 0.65 GHz the DC block's tail is 12% of the LO, and 1.6 ns is 3.6
       time constants of the third band's driver poles at ss_hot.
     - As row 30, with 3.5 ns after the ramp in the third band, where
       2.5 ns, five time constants of the driver poles at ss_hot, still
       left the band edges unsettled.
     - the settled check on every third-band state
   * - 38
     - moderate
     - A filter mirrored about both axes cannot give I and Q the same links,
       because each capacitor goes to the arm 90 deg behind it.
     - The drawn filter has one arm cell placed four times by pure
       translation in ring order ip, qp, in, qn, with no mirror, and each
       link runs on a track that spans the whole stack, so the link that
       wraps from qn to ip is as long as the others. Extracted, each node
       is within 0.06 fF of its three sister nodes.
     - polyphase iq_phase_error and iq_phase_error_mismatch (0.86 deg at
       ss_hot, 0.75 GHz, and 0.79 deg mean plus 3 sigma at tt, in the
       clean-clone run of the README); every whole-channel bench simulates
       the drawn filter
   * - 39
     - moderate
     - The limiter loads were not band-switched, so at 0.55 GHz the quads'
       third and fifth harmonics would rise to about 25% and 10%.
     - In the third band 120 fF joins each limiter output, which halves the
       load pole, and both driver poles double their low-band capacitance.
     - switch_phase_rms_lf at every corner; `make bands` at 0.55 GHz

Review of the I/Q path drawn and the LO drive range
---------------------------------------------------

The revision that draws the filter and the limiters and gives the limiter a
pre-amplifier and the buffer more degeneration, so that the channel holds
its rows from -6 to +6 dBm of LO, was read by one reviewer who had only the
specification, the plan and the revision. The reviewer worked cases with
decks of its own (a reduced channel with ideal tail currents, the input
chain, the filter's AC response and the limiter alone, with the extracted
netlists that signoff simulates) and ran none of the project's benches.
Five faults held.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 27

   * - #
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - 40
     - serious
     - The drawn filter lost 1.0 dB more than its schematic at 0.55 GHz
       and 4.2 dB at 3.0 GHz (ss_hot), from 34 and 32 fF to vss on every
       s1 and s2 node and the bottom plates on the twins' switch nodes. At
       ss_hot, 2.6 GHz and -6 dBm the quads then saw 122 mV, and the
       reduced channel gave 4.32 deg with 24 states on target.
     - The filter was redrawn with lighter internal nodes (20 and 21 fF,
       3.4 dB of extra loss at 3.0 GHz; the rest is the MIM bottom plates
       and the equal-length tracks), the limiter's pre-amplifier went to
       16 um at 0.4 mA with 1.5 kohm loads, and the buffer to 196 ohm.
       Everything drawn, the same case reads 3.27 deg with every state on
       target (design notes). The filter's Q/I ratio is now a row; its
       gain is printed by its bench at every band edge.
     - `make drive` (its figures are not recorded); polyphase iq_ratio
   * - 41
     - moderate
     - The revision counted 10 new MOS, but the benches simulate extracted
       netlists, where every finger is a device: 40 in each drawn limiter
       and 44 in the filter, about 30% more time in every whole-channel
       run and about 210 CPU-minutes for CI.
     - The limiter's tails are drawn as few long fingers (32 transistors a
       limiter with the wider pre-amplifier), and the channel benches skip
       the operating point's direct Newton solve, which never converges
       (11% less a sweep run, the same states). The CPU of the clean-clone
       run is recorded.
     - README (CPU time of the clean-clone run)
   * - 42
     - moderate
     - On the reduced channel the driver's offset after the LO ramp still
       moved the phase 0.047 deg a period at ss_hot, 1.3 GHz and 0 dBm with
       the drawn blocks, over the 0.038 deg bound, where the revision
       added start-up only below 0 dBm.
     - The channel without mismatch settled inside the bound there (0.87
       deg, every state accepted), but 9 of the 20 mismatch runs did not:
       the DC-coupled pre-amplifier and limiting pair multiplied offsets by
       about 14, and that DC stepped when the LO arrived and settled through
       the driver's band twins over 10 to 20 ns. The pre-amplifier now has
       capacitive degeneration (DC gain near 1), and every mismatch run
       settles with the start-up unchanged (design notes). The extra 1 ns
       stays for runs below 0 dBm.
     - the settled check on every sweep state of CI (20 mismatch runs) and
       of `make drive`
   * - 43
     - minor
     - The pre-amplifier's stated figures were wrong: gain 3.1, not about
       5; its tail node 0.29 V at ss_cold, not 0.55 V; 0.277 mA, not
       0.3 mA.
     - The pre-amplifier was resized (16 um, 0.4 mA, 1.5 kohm: gain 3.5,
       tail node 0.57 V at tt) and its comments give measured figures.
     - limiter bench gate_swing_mv; input-chain bench lim_tail_mv
   * - 44
     - minor
     - The AM-PM limit rested on the filter's 0.32 dB Q/I ratio, which no
       row held, and the block configurations left out ss_cold, where
       AM-PM is highest.
     - The filter has a Q/I ratio row of 0.5 dB and the AM-PM limit is
       derived from it (0.6 deg/dB); both configurations run ss_cold, and
       the limiter's bench drives it at the drawn filter's own level.
     - polyphase iq_ratio; iq_limiter am_pm at four corners

Review of the settle bench's timing
-----------------------------------

A later reading of the settle bench against the LO found one fault.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 27

   * - #
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - 45
     - moderate
     - The bench's register clock divides the LO, so updates land at one
       point of its cycle. Elsewhere they exceed 11.25 deg at ss_hot and
       ss_cold, 1.3 GHz.
     - None built. The documents say so.
     - signoff/pending
