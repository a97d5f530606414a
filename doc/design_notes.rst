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

Sweep states measured before they settled
   Each state switched a sine on at t = 0 and measured two periods after
   1.6 ns. The generator DC block (20 pF, 2 ns) kept a tail of about
   A/(omega tau), which the filter passes to I and not to Q, and the output
   mean moved by up to 62 mV between the two measured periods (ss_cold,
   1.3 GHz). Starting the sine at the phase that leaves the block no tail
   removed that tail but not the next one: each band twin's switch node sits
   on 20 kohm to ground between two MIM halves, a high-pass of 6 to 12 ns,
   and the sine's start leaves a tail on it too. With the block's tail gone
   the output phase still moved 0.66 deg from one period to the next. The
   LO is now a cosine under a raised-cosine ramp of two whole periods, whose
   first-order tail is zero for every time constant, and each state
   measures its two periods 2.0 ns after the ramp in the low band and
   1.8 ns in the high band. The extra time covers the channel's own
   settling after the LO comes up, a damped swing of the driver's offset
   and the tails' operating point of about 1.5 ns at ss_hot. The third band
   first had 2.5 ns, five time constants of its driver poles at ss_hot,
   which held at 0.65 GHz but left three band-edge points at ss_cold and
   ss_hot 2 to 22% over the settling bound (`make bands`). It now has
   3.5 ns. ``iq_phase.py`` refuses a state whose phase or mean moves
   between its two periods by more than would keep the two-period figure
   within 0.1 deg of its steady state, for a residual that decays in 2 ns
   or less, and the model bench checks its axis runs the same way. The
   all-dumped axis run is left out, because its output carries about
   0.04 mV of fundamental and its phase wandered past the bound at ss_hot,
   0.65 GHz (`make third-band`). Sweeps at ss_hot with 10 ns after the ramp
   gave the same RMS phase errors within 0.005 deg and the same phase of
   sign(out) within 0.006 deg at 0.65, 1.3 and 2.6 GHz (README).

Decisions taken on unsettled figures
   Every sweep, axis and input-chain figure before the settled start carried
   the start-up error above, largest at ss_hot and ss_cold in the low band
   (2.13 against 1.20 deg RMS at ss_hot, 1.3 GHz, in the clean-clone runs of
   e737705 and 4760ba4). These decisions rest on such figures:

   - The LO buffer's degeneration was chosen on input-chain I/Q errors of
     1.1 to 3.3 deg, measured after 1.5 ns while the DC block's tail reached
     I alone. Part of that error was the tail. The degeneration stays, since
     it costs only 14% of swing, but the comparison was not run again.
   - The third driver pole was dropped for the swing it cost at ss_hot
     (401 mVpp at 1.5 GHz). Swing is a level that the start-up error hardly
     moves, so the decision holds, but its gain at ff_cold (2.4 to 1.3 deg
     of switching phase at 1.1 GHz) was measured on unsettled states and was
     not run again.
   - The faster limiter and the wider quads were judged on phase changes of
     0.14 to 0.45 deg at ss_hot, 3.0 GHz, smaller than the start-up error
     there. The limiter stays out for its 0.55 mA. The quads' comparison was
     not run again.
   - The excursion attempts, the unit-node probe and the settle figures come
     from the settle bench, whose first update lands 45 ns after the LO
     starts, and still hold.
   - The stretch rows were missed at ss_hot in both bands and at ss_cold,
     1.3 GHz. Settled, the stretch is met at every corner in the low band
     and missed at ss_hot, 2.6 GHz (clean-clone run of 4760ba4).

Sweep at 32 steps a period
   The longer start-up took every sweep state from about 260 to 420 steps at
   1.3 GHz and from 395 to 590 at 2.6 GHz, which CI's CPU budget cannot
   carry over 40 sweep and model runs. The sweep and axis decks now step at
   a 32nd of a period, as the settle deck already did. At ss_hot the
   32-state figures moved by at most 0.01 deg for the I/Q correlation
   phase, 0.02 deg for the phase of sign(out), 3 mV of swing and 0.16
   points of harmonic (1.3 and 2.6 GHz, 1.6 ns after the ramp, with the
   first cut of the third band's switches below), and each
   state's phase moved by the same 0.38 to 0.45 deg, which the RMS figure
   removes with the mean. Each state also sets the steering sources with
   ``alter`` rather than re-parsing the circuit, which gives the same
   waveforms to the last digit and saves about 5%, and every channel bench
   solves with KLU, which gives the same states to ten digits and saves
   12%. The settle deck steps 24 ps in the high band too, a 16th of a
   period. Against a 32nd at 2.6 GHz the settling times moved by at most
   0.024 ns, the unit nodes by 0.1 mV and the excursions by up to 1.1 deg
   (tt, ss_hot and ff_cold). The longest excursion, at ss_hot, read 14.16
   against 14.02 deg.

Corners and the drawn core
--------------------------

Figures in this section come from short exploratory transients of the whole
channel (signoff sim of the sweep deck on codes 0 to 7 only, one octant) or
of the settle bench, on the schematic unless marked extracted. The 32-state
figures of the finished channel are in the README with their runs.

The quads make the third harmonic
   The mixer acts on the zero crossings of the LO, so the phase that counts
   is that of the fundamental of sign(out). With the first driver it was 5 to
   10 deg RMS while the I/Q correlation phase stayed under 1.1 deg. The quad
   gates carry only 1.6% of third harmonic (400 mV peak at tt and 1.3 GHz),
   because the limiter load and the quads' gate capacitance already form a
   pole near 2.6 GHz, but the interpolator output carries 18 to 23%. The
   quads must switch hard for the output to follow the tail current, so the
   harmonic is made there and cannot be removed at the limiter loads. We put
   two band-switched poles after the interpolator (its own 200 ohm loads and
   the driver's gain-stage load) and a limiting pair behind them. At tt and
   1.3 GHz the switching phase error went from 7.6 to 0.9 deg.

A degenerated gain stage could not reach the limiter
   The first cut of the new driver had 200 ohm of degeneration in the gain
   stage and a 20 um limiter pair. The limiter then barely limited, and the
   swing was 389 mVpp at tt, 1.3 GHz and 252 mVpp at ss_hot, 2.6 GHz. We
   removed the degeneration, raised the gain-stage load to 700 ohm and
   widened both pairs (16 and 30 um), which gives 742 mVpp at ss_hot,
   2.6 GHz. The poles ahead of the gain stage keep its input small enough
   that its own compression does not matter.

Third pole not taken
   A passive third pole between the gain stage and the limiter (400 ohm with
   40 fF plus 100 fF band-switched) cut the switching phase error at ff_cold
   and 1.1 GHz from 2.4 to 1.3 deg, but it took the limiter out of limiting at
   ss_hot: 401 mVpp at 1.5 GHz and an I/Q correlation error of 2.9 deg. It
   was removed. The low band's lower edge at ff_cold is the weakest point of
   the filter and is shown in the whole-band table.

Faster limiter not taken
   At ss_hot and 3.0 GHz the quads see only 220 to 240 mV of gate drive. A
   limiter at 1.3 mA into 460 ohm raised it by 8 mV for 0.55 mA more supply,
   and quads of 24 or 40 um moved the phase error there by +0.45 and -0.14 deg
   at the cost of the low band. None of these was kept.

Cascode steering switches starved the units
   The cascode switches held their unit node near 0.19 V at tt, so the units
   (Vdsat about 0.2 V) were at the edge of triode and delivered about 85 uA
   instead of 100. Once the quads' body effect is counted the tails sit at
   0.45 to 0.5 V at ss_cold, and a cascode plus a saturated unit no longer
   fit under them. The switches are now driven rail to rail from vdd and work
   in triode, so the unit node sits just below its tail and the units keep
   about 0.2 V of margin at ss_cold. The vcas rail and its replica are gone. The cost is the units' and
   the array's capacitance on the quads' common source, which shows at the
   high band's top edge at ss_hot.

Update excursion, attempts
   The project row settle_glitch holds the phase outside the arc from old to
   new code to one step (11.25 deg). The worst update is 31 to 9, where both
   axes change sign. Each attempt below was run on the settle bench at tt.

   1. Keep-alive units on both tails of each axis and the dump gates at the
      quads' gate common mode, with the first (linear) driver: 24.1 deg at
      2.6 GHz, against 18.4 before.
   2. The limiting driver turns any dip of the interpolator's amplitude into a
      full jump of the crossings: 108 deg at 2.6 GHz with cascode switches.
      A neutralising cap from bit on each switch gate, which removed a 0.3 V
      wrong-way kick of the gate, gave 113 deg.
   3. A stronger pull-up and weaker pull-down in the steering driver, so that
      the old and new switch gates cross near 0.7 V: 103 deg. Probing showed
      the group's unit node dropping to 0.03 to 0.06 V during the crossover,
      so the units fell out of saturation and the tail currents dipped and
      bumped, which the quads pass as a differential pulse of up to 70 mV at
      the interpolator output. Raising vcas by 0.1 to 0.2 V did not help (97
      to 105 deg). Raising it to the rail, which puts the switches in triode,
      gave 10.7 deg at 2.6 GHz and 35 deg at 1.3 GHz.
   4. Triode switches driven from vdd, 2 um per unit: 25.0 deg at 2.6 GHz and
      19.7 deg at 1.3 GHz (4 um per unit: 36.6 and 14.5 deg).
   5. An edge-rate cap from bitb to each switch gate, which holds the gate
      back at the start of its edge and stretches the crossover: 6.6 and
      10.9 deg at 2.4 um per root of the weight, 7.1 and 7.6 deg at 3.4 um,
      with settling at 1.9 to 2.4 ns. The second review showed that this cap
      drives the gate about 0.8 V past both rails.
   6. The same cap to vss, with the driver's pull-down lengthened from 2 to
      4 um so that the old switch still lets go slowly: 2.6 deg at 2.6 GHz
      and 4.1 deg at 1.3 GHz, settling in 1.8 to 2.2 ns. This is the design.
      The same cap to vss with the 2 um pull-down gave 7.1 and 17.9 deg, and
      a larger cap with it 10.6 and 15.6 deg.

A settling slip the bench can see
   The channel's phase is immune to slow common disturbances by design:
   every bias line feeds both axes, so a slow node moves both weights
   together and only the amplitude follows it. A steering pull-down ten
   times longer (20 um) gave a settling time of 6.0 ns with the cascode
   switches and 4.5 ns with triode ones (tt, 2.6 GHz), well inside 20 ns. The planted fault is therefore the edge-rate cap drawn
   ten times too wide and long, a hundred times its value. The settle script
   now gives an update that never holds within 2 deg before the next one the
   whole interval as its settling time (a lower bound), where it used to stop
   with an error, so that such a slip reads as a miss of the row and not as
   a bench that cannot run.

Crossed corners
   `make crossed` ran the sweep (1.3 and 2.6 GHz), the input-chain bench, the
   settle bench (2.6 GHz) and both drawn blocks' benches once at five
   crossings: ss at -20 C and 1.62 V with nominal passives, ss at 85 C and
   1.62 V with low res and cap, ff at 85 C and 1.62 V with nominal and with
   low passives, and ff at 85 C and 1.98 V with high res and cap. No block
   stopped working and every row of the specification held (README). The
   project's excursion row is missed at the last crossing, 12.9 deg on the
   31 to 9 update at 2.6 GHz, where fast devices at 1.98 V shorten the
   steering crossover again. It is listed rather than mended, because a
   slower crossover moves every other corner, and the locked corners stay
   under 9 deg.

Third band
----------

The third band switches a second twin onto each of the filter's six
capacitor positions, as large as the whole low-band capacitance there, a
twin onto each driver pole that doubles its low-band capacitance, and
120 fF onto each limiter output, which halves the limiter's load pole. Every
pole that shapes the LO then sits an octave below its low-band place, and
the quads see the low band's edges.

Third-band switches loaded the high band
   The first cut sized every third-band switch at twice the low-band twin's
   width, for the same on resistance against twice the capacitance. Off,
   in the high band, their junctions hang on the filter's arms, the limiter
   outputs and the driver's poles. At ss_hot and 2.6 GHz the RMS phase
   error went from 2.18 deg without the third band to 3.16 deg, the
   smallest swing from 728 to 525 mVpp and the gate drive from 246 to
   176 mV (exploratory sweeps at 32 steps a period, 1.6 ns after the
   ramp). Switches of the low twins' width gave 2.81 deg, and of those the
   filter's matter most: halving them gave 2.63 deg, while leaving out the
   limiter's capacitors gave 2.71 and the driver's twins changed nothing.
   The filter's switches matter most for the high band, so they are the
   ones made small, at a price in the third band's quadrature that this
   note first missed: a lossy coupling capacitor has no exact null of the
   negative sequence, even with every arm the same. The drawn filter's own
   bench reads 0.86 deg of I/Q error at ss_hot and 0.75 GHz (0.69 deg on
   the schematic), against 0.07 deg or less in the other bands. The
   filter's third-band switches are now a quarter of the low twin's
   width (170 ohm on, a fifth of the twin's impedance at 0.65 GHz), the
   limiter's are 4 um, and the driver's equal the low twins'. That gives
   2.53 deg and 637 mVpp at ss_hot, 2.6 GHz, and costs the third band
   0.07 deg of phase error at ss_hot against half-width filter switches.
   The limiter's capacitors stay, as the plan asks for the third band's
   harmonics, although no run left them out in the third band.

Band decode
   The band pins are decoded once, in ``band_decode``, by an inverter and a
   two-input NOR, and every band switch's gate is driven from a rail. The
   filter and the driver used to invert ``band`` themselves.

I/Q path drawn and the LO drive range
-------------------------------------

Figures in this section come from `signoff sim` runs of the sweep (32
states) and of the input-chain bench on the working tree between commits
270ba14 and 6d22dc0, at the corner, band and LO level named. "Schematic"
means the filter and the limiters as schematics; "drawn" means their
extracted layouts, beside the interpolator and DAC arrays, which are drawn
in every run here.

A linear limiter hid the buffer's harmonic
   Every figure before this step was taken at 0 dBm of available LO power.
   At -6 dBm the chain as built left the quads 122 mV of gate drive at
   ss_hot and 2.6 GHz and gave 3.98 deg RMS with 8 states off target
   (3.29 deg at ff_cold), because its single limiting pair has a gain of
   about 2.3 there and passes the LO level straight on. A pre-amplifier
   ahead of the pair (8 um at 0.3 mA, 2 kohm) brought 350 to 650 mV to
   the gates, but the input chain's I/Q error then grew with the LO: 0.4
   to 2.1 deg at 0 dBm and up to 10.6 deg at +6 dBm (ss_cold, 0.55 GHz).
   The buffer's third harmonic reaches I and Q through the filter with
   different phases, and a limiter that limits acts on zero crossings,
   which that harmonic moves differently on each axis. The near-linear
   first limiter kept the fundamental's phase, which is why no earlier run
   showed it. The buffer's degeneration sets the balance between the two
   ends of the range, more of it keeping the buffer linear at +6 dBm and
   less of it giving gain at -6 dBm.

LO drive range, attempts
   The target is every row of the specification and every third-band row
   at every corner from -6 to +6 dBm.

   1. Pre-amplifier of 8 um at 0.3 mA with the buffer at 393, 196 and
      262 ohm, filter and limiters schematic. 262 ohm balanced the two
      ends: 2.68 deg at -6 dBm (ss_hot, 2.6 GHz) and 2.42 deg at +6 dBm
      (ss_cold, 0.65 GHz), every state on target in all 36 runs of the
      drive grid.
   2. The same with both blocks drawn (first cuts): 4.24 deg and 24 states
      on target at ss_hot, 2.6 GHz, -6 dBm, with 103 mV at the gates. The
      drawn filter lost 4.1 dB more than its schematic at 3.0 GHz and the
      drawn limiter 23% of its output (next two notes). With both redrawn
      it was 3.88 deg and 28 states at 262 ohm and 3.59 deg at 196 ohm.
   3. Pre-amplifier of 16 um at 0.4 mA with 1.5 kohm loads (gain 3.5
      against 3.1, and 0.57 V on its tail node at tt) and the buffer at
      196 ohm, everything drawn: 3.27 deg at ss_hot, 2.6 GHz, -6 dBm, with
      169 mV at the gates, and 2.74 deg (3.16 deg for sign(out)) at ff_cold,
      0.65 GHz, +6 dBm. This is the design, with the pre-amplifier's split
      tails below. `make drive` runs the whole grid, whose figures are not
      recorded in these documents.

The drawn filter's internal nodes
   The first drawing ran each link on a full-height m3 track between vss
   shields 0.6 um away and each stage's output node on an m4 bus along
   its row. Extracted, every s1 and s2 node carried 33 and 32 fF to vss,
   against 145 and 83 fF of coupling capacitance in the high band, and the
   filter lost 4.1 dB more than its schematic at 3.0 GHz (AC bench, tt).
   The second drawing joins each node through the caps' own top plates,
   keeps the tracks at 0.5 um with 2 um to the shields and cuts them to the
   span they need, which brought s1 and s2 to 20 and 21 fF and the extra
   loss to 3.4 dB. The rest is not wiring. The MIM bottom plates on the
   twins' switch nodes (2 to 11 fF each) load every node through the off
   twins in the high band, and the equal-length tracks cost about 8 fF a
   node, so the schematic, which has neither, overstates the high band's
   filter output by about 3 dB. The pre-amplifier pays for it.

The drawn limiter: fingers are devices
   Magic extracts every finger as its own transistor, and every
   whole-channel transient evaluates each of them. The first drawing of the
   limiter followed the schematic's 20 and 6 tail fingers, 40 transistors
   a limiter, and made the channel's transient analysis 20% slower at tt
   and 1.3 GHz. The
   tails are now four 20 um and two 16 um fingers, which moves their
   current 2% against the bias unit's 4 um fingers. The first drawing also
   lost 23% of the limiter's output at 3.0 GHz (288 against 373 mV at
   ss_hot, limiter bench), mostly from the pre-amplifier's outer drain
   strips and 8.5 fF of wiring on its outputs. Shared drains (2 um
   fingers) and a row order that keeps the pre nets short bring the loss
   to 13 to 19%, all of it wiring.

Start-up below 0 dBm
   With a weak LO the driver's output offset after the LO ramp decays with
   about 1 ns and moved the phase 0.05 deg a period 2.0 ns after the ramp
   (ss_hot, 1.3 GHz, -6 dBm, first pre-amplifier, buffer at 393 ohm,
   schematic blocks), over the settled bound of 0.038 deg. With 3 and with
   10 ns the 32-state figure was the same, 1.32 deg. A run below
   0 dBm now waits 1.0 ns more; CI runs at 0 dBm and is unchanged. The
   review of the change found the same decay at 0 dBm on a reduced channel
   (0.047 deg with the drawn blocks); the channel itself gives 0.87 deg at
   ss_hot, 1.3 GHz, 0 dBm with every state inside the bound.

The pre-amplifier's DC gain moved the output when the LO arrived
   The first CI-like run of the design above (signoff run of the channel's
   configuration alone, commit 6d22dc0) refused 9 of the 20 mismatch runs
   of the adjacent-step row as unsettled: at 2.6 GHz a state's phase still
   moved up to 0.064 deg a period 1.8 ns after the ramp, against a bound
   of 0.019 deg, and 0.044 deg at 1.3 GHz against 0.038. In the worst
   sample the I gates sat 189 mV apart at the operating point and 131 mV
   once the LO limited. The chain is DC coupled, and the pre-amplifier
   and the limiting pair multiplied the buffer's offset (which reaches I
   through the filter's resistors and not Q) and their own by about 14.
   When the LO arrives and the stages limit, that DC steps, the step
   reaches the driver's input, and the driver's band twins, whose switch
   nodes sit on 20 kohm behind 0.56 and 0.9 pF, take it back over 10 to
   20 ns. A 10 ns start-up showed the drift going on (0.12 deg over
   11 ns). Smaller decoupling on the bias lines changed nothing, and a
   lower bleed on the driver's twins made it worse. The pre-amplifier now
   has split tails with 1.6 kohm between its sources and 1 pF across it,
   which holds its DC gain near 1 and leaves its gain at the LO within a
   few percent. All 20 mismatch runs then settle (`signoff sim` of the
   sweep at tt with the limiter as schematic, working tree between 6d22dc0
   and the commit that draws the change).

A second harmonic beat into the low band's periods
   With the degenerated pre-amplifier, the state at ss_hot and 1.3 GHz was
   refused again (0.043 deg a period at 2.0 ns, 0.039 at 2.4 ns). Its
   drift against start-up time swings with the LO's own period, between
   +0.039 and -0.031 deg from 1.6 to 2.5 ns and within 0.015 deg from
   2.9 ns: a second harmonic of the output that decays over about 1 ns
   beats into the two measured periods. Steps of a 32nd and a 48th of a
   period gave the same curve, so it is not numerical, and changing the
   degeneration's resistor or capacitors by a factor of two, or leaving
   out the neutralising capacitors, moved it by less than 0.01 deg. The
   low band now measures 3.0 ns after the ramp; the high band and the
   third band settled at their old start-up in every run of `make drive`
   and of the 20 mismatch runs.

The operating point never converged directly
   Each sweep state's operating point took 268 Newton iterations, 0.7 s of
   a 3 s state: the direct solve never converges on the channel (not in
   400 iterations either), and dynamic gmin stepping then does in about
   170. Skipping the direct solve (`noopiter`) gives the same states to
   the last digit and takes 11% off a sweep run (ss_hot, 1.3 GHz). With
   every node set from a solved state the direct solve converges in 7
   iterations, but the states differ, so that is not used.

Sweep at 24 steps a period
   With both blocks drawn the channel's configuration alone took 174
   CPU-minutes (signoff run at 16 jobs, commit 6d22dc0), which left no room
   under CI's 180 for the build and the drawn blocks. The sweep and axis
   decks now step at a 24th of a period, about 11% less CPU a sweep run.
   Against a 32nd, at every corner in all three bands, the RMS phase error
   moved by at most 0.04 deg, the phase of sign(out) by 0.06 deg, the
   amplitude by 0.002 dB and the smallest swing by 6 mV (ff_cold, 1.3 GHz
   and ss_hot, 2.6 GHz the largest). The pre-amplifier's pair went from
   2 um to 4 um fingers, which takes 16 extracted transistors out of every
   whole-channel run.

Update register and its routed timing
-------------------------------------

Set-type flip-flops left the code-0 bits late
   The first flow run of `phase_update` held the bits that are high at code 0
   (the I t_p bits and the Q dump bits) in set-type cells, which the routed
   register put 0.32 to 0.39 ns behind the other bits at the slow corner.
   With those arrivals in the settle bench the 31 to 9 update left its arc by
   20.1 deg at ss_hot and 2.6 GHz, against 6.8 deg with every bit on time.
   Every active flip-flop is now the same plain cell. The steering takes the
   reset as a load of the code-0 steering on a clock edge, through a register
   of its own so that an asynchronous reset never reaches a load input (the
   second review of the change). The first try, reset-type cells holding each
   bit against its code-0 value with an inverter on eight outputs, gave a
   spread of 97 ps but 21.1 deg.

The excursion follows the order in which the axes move (open)
   Runs of the settle bench at ss_hot and 2.6 GHz with 100 ps on one set of
   bits and none on the rest gave: no skew 7.1 deg, I late 1.6, Q late 30.5,
   dump bits late 1.8, dump bits early 18.4, group 8 late 17.0. On 31 to 9,
   I moving first takes the vector past (-3, -3). With each bit's rising and
   falling arrival from the routed register (spread 0.21 ns, slow corner)
   the design of that time gave 1.6 to 15.3 deg over the eight corner and
   band runs, over 11.25 at ss_hot and tt, 1.3 GHz. Three changes to the
   steering driver were tried with an earlier set of arrivals, each over the
   four corners: a pull-up of half the width gave 11.2 deg at worst, a
   quarter width 32.7 deg (ss_cold, 1.3 GHz), the edge-rate cap doubled 13.4
   deg, and half the pull-up with 1.5 times the cap 12.5 deg. None holds
   once the arrivals move by tens of picoseconds, so the driver stays as it
   was. The current circuit meets the row at the settle bench's one point of
   the LO cycle (7.86 deg at worst, clean-clone run of 36a7375), and the
   excursion over the LO cycle stands in `signoff/pending`. The second
   review worked all 960 updates under 180 deg and found that updates of 9
   to 15 steps leave the arc under any split of the group currents, so a
   register that sets the new bits on the strobe edge and clears the old
   ones an edge later, with long updates through a midpoint code, is the
   candidate. It changes the architecture and costs settling time, and is
   not built.

Unit nodes through the updates
   Both reviews of the register change asked whether a group is ever left
   with no switch on while its bits arrive apart. A probe of the eight unit
   nodes in the settle bench (ss_hot and tt, 1.3 GHz, routed arrivals)
   showed the lowest at 0.367 V against a median of 0.41 V, so the slow
   release of the old switch covers the skew. The settle bench now prints
   that lowest node, and a project row holds it above the units' 0.17 V
   saturation voltage.

Channel model
-------------

Phase of the summed fundamental
   The first model took the channel's phase from the fundamental of the
   weighted sum at the interpolator output. At tt and 2.6 GHz it agreed with
   the transistors on the RMS figure to 0.09 deg but differed by up to 0.9 deg
   on single states, and its switching phase followed the transistors'
   fundamental better than its own fundamental did. The driver's limiter
   squares the output up, so its fundamental moves with the harmonics of its
   input. The model now filters the sum with the gain stage's pole, limits it
   with a tanh fitted to the axis runs and takes the limiter output's
   fundamental (0.65 deg at worst on single states there).

Weights over each run's own gate drive
   The first model bench divided each axis run's weight by that run's own
   gate drive and put the input chain's I/Q imbalance back as a constant.
   The gate drive moves with the axis's own tail current (the quads load
   the limiter), by -1.05 to +0.57 deg over the codes at tt and 1.3 GHz, and
   that division took the movement out of the weights. The weights are now
   referred to the gate drives of the input-chain bench, so each keeps its
   own pull. It made little difference to the figures (0.78 to 0.79 deg of
   agreement at ss_hot, 1.3 GHz).

Gain stage phase at 1.3 GHz
   At 1.3 GHz the model reads low (1.34 against 2.13 deg at ss_hot) and
   misses up to 2.6 deg on single states. A sweep at tt and 1.3 GHz with the
   interpolator output and the gain stage's output saved showed 0.95 deg
   RMS at the gain stage's input and 1.24 deg at its output, with the stage
   adding up to 1.1 deg on single states (codes 7 to 10 and 23 to 26). A
   pole and a memoryless limiter cannot give that, and neither could a tanh
   ahead of the pole in a numpy trial (1.01 deg against 1.32). The agreement
   row still holds at every corner, so the model stays as it is.

   With the sweep settled, the model agrees within 0.21 deg RMS and
   0.97 deg on single states at every corner (clean-clone CI run of
   bf8b7aa), so most of what the probe showed was the start-up error of
   the unsettled sweep. The probe was not run again.