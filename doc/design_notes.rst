Design notes
============

Each entry is a failure met while building the first cut of the channel, with
its cause and the fix that went in. Figures come from the runs named in each
entry, all on the schematic.

Input chain
-----------

LO buffer harmonics became I/Q phase error
   The first buffer pair was undegenerated and squared the LO. Its third
   harmonic passes the polyphase filter with a different shape on I and Q,
   and the limiters turned that into 1.1 to 3.3 deg of I/Q phase error while
   the filter alone stayed under 0.55 deg (input-chain block bench, all four
   corners). We added 131 ohm of degeneration between the split tails, which
   brings the error to 0.56 deg at most for 14% less swing.

Limiter pair too narrow to switch
   At W = 12 um the limiter pair sat at 0.2 V overdrive, so 184 mV in gave
   331 mV out. Widening the pair loads the filter instead, so we settled on
   W = 24 um with 7 fF neutralising capacitors from each input to the
   same-phase output, which take most of the Miller load off the filter.

Buffer tail headroom
   With a 6.5 kohm bias resistor the buffer tail had 0.20 V at ss_hot and
   0.23 V at ss_cold. A 4.5 kohm resistor and a wider pair (lower Vgs) give
   0.26 V at both.

Limiter load against the gate common mode
   A 680 ohm load gave more swing but put the limiter output at 1.27 V at
   ss_cold, 50 mV below the 1.32 V that the interpolator's headroom needs.
   The load went back to 600 ohm (1.31 V).

Limiter output below the planned gate drive (open)
   One pair of about 1 mA gives a gain near 3, so it amplifies rather than
   limits: the quad gates see 290 to 500 mV peak differential (sweep,
   gate_swing_mv, every corner) against the planned 500 to 600 mV. The
   channel still meets every transistor row, but the quads are not fully
   switched. A second gain stage or bleed loads are the candidates for the
   next pass.

Weights
-------

Quad common source too low at ss_cold
   With W = 20 um quad devices the common source sat at 0.44 V at ss_cold
   and 1.62 V (0.75 mA a device, gate at vdd - 0.3 V), too low for a
   saturated cascode switch over a unit with 0.2 V of Vdsat. The quads went
   to W = 32 um (0.47 V), and the steering switches to 4 um per 100 uA unit
   so that their overdrive stays near 0.2 V.

Slow cascode switch gates collapsed the weights after an update
   The switch drivers pulled up from vcas (about 0.95 V) through an
   ordinary pfet, whose threshold is close to vcas. A group's new switch then
   took 3 ns to turn on while the old one turned off in 100 ps, so the
   group's unit node fell to ground and the output amplitude collapsed for
   about 2 ns. On the 31 to 9 update the phase swung through 168 deg
   (settle, tt, 1.3 GHz: glitch_deg 95.6). The fix has three parts. The
   pull-up is an lvt pfet sized to the group. The pull-down has L = 1 um, so
   a new switch is on before the old one lets go (make before break). The
   vcas rail is a 300 uA replica with 2.9 pF. The same run then gave
   glitch_deg 5.2 and settle_ns 1.2.

Output swing at ss_hot, 2.6 GHz
   With 200 ohm of driver degeneration the smallest state gave 397.6 mVpp
   at ss_hot and 2.6 GHz against the 400 mVpp of the specification. We cut
   the degeneration to 140 ohm (gain near 1.2), which gives 449.5 mVpp there
   and still keeps the driver linear over the interpolator's peak.

Phase excursion on a two-sign update at 2.6 GHz (open)
   The update from code 31 to code 9 swings the phase 13 to 18 deg outside
   its arc at 2.6 GHz (settle, every corner) and 5 deg at most at 1.3 GHz.
   A back-end testbench with ideal gate drive (tt, 2.6 GHz, the same step)
   reproduces it and shows where it comes from. The period-averaged tail
   currents through the switches move monotonically inside the arc, but each
   quad passes a differential DC pulse of 0.4 to 0.6 mA for about 0.3 ns to
   the loads, which is the charge of the switch edges and of the tail nodes
   drawn through whichever quad device is on at that instant. The pulse lasts
   less than one LO period, and a phase correlated over one period sees it as
   an excursion. The weights never pass through another quadrant, so this is
   not a quadrant glitch, but it misses the project's limit of one step.
   Making both driver edges three times slower made it worse (66 deg at tt,
   2.6 GHz), so the fix is left for the corner pass: less charge on the tail
   nodes (dummy switches or smaller switches) rather than slower edges.

Dump pairs load the output with a code-dependent conductance (open)
   The same testbench shows the dump pairs passing about 0.2 mA of LO
   fundamental into the loads. At 0.5 V across them they are near triode,
   so their output conductance follows the dumped current, which changes
   with code. That moves the output pole with code, and it is a candidate
   contributor to the phase error left in the sweep.

Phase of small weights (open)
   The axis bench shows a weight of 1 rotated by 12.6 deg against full scale
   and 15% high in gain at tt and 1.3 GHz, falling steadily to zero at 15.
   That is a fixed error vector of about a quarter of a unit, in quadrature,
   on top of every weight, as the pairs' common-source charging current or
   an on/off imbalance of the quads' gate-drain capacitance would give. The
   32-state sweep absorbs most of it (phase_rms_deg 0.8 at the same corner),
   so it is recorded here and in the stretch rows axis_spread_i and
   axis_spread_q until the cause is separated.

Benches
-------

Sweep file names
   ngspice read ``state_$state.txt`` as the variable ``state.txt``. The deck
   now writes ``state_{$state}.txt``.

Measurement window
   A transient of exactly 1.5 ns plus two periods left the window a few
   femtoseconds short of the 1.5 ns start-up, which the phase script
   rightly refused. The transient now runs 1.6 ns plus two periods.
