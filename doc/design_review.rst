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
       The first cut reaches 290 to 500 mV peak at the gates rather than the
       planned 500 to 600 mV, and the channel meets every transistor row with
       it. Raising the drive is left for the corner pass.
     - sweep gate_swing_mv and phase_rms_deg at every corner; function_tt,
       function, phase_rms
   * - 2
     - serious
     - The model cannot match within 1 deg if it is fed only filter imbalance
       and DAC currents, because compression, loading and common-source
       charging reach no model input.
     - The model takes a complex weight per magnitude and sign of each axis
       from the axis bench. The axis bench is built and writes those weights;
       the model is not built yet.
     - axis bench (axis_weights.csv); model_agreement is pending
   * - 3
     - serious
     - The dump current had nowhere to go, and any single connection either
       shorts the outputs, offsets the driver by 0.3 V or moves the output
       common mode by 70 mV with code.
     - dump_i and dump_q each feed a dummy pair whose drains split the current
       into both loads.
     - sweep cm_spread_mv, under 0.5 mV at every corner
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
     - Saturated cascode switches beside the pairs. The axis bench still
       shows a weight of 1 rotated by 12.6 deg and a weight of 3 by 9.6 deg
       at tt and 1.3 GHz, which the 32-state sweep absorbs (phase_rms_deg
       0.8 there). Its cause is not yet separated.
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
     - Short transients (1.6 ns plus two periods, 64 steps a period). A state
       takes about 1.6 s on one core at tt on the schematic.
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
     - The driver is degenerated and linear up to the interpolator's peak
       output, and its swing is set by gain, so the output keeps the
       fundamental's phase. The axis bench runs through the driver.
     - sweep phase_rms_deg at every corner; axis bench
   * - 11
     - serious
     - The no-glitch requirement was held by no row, and no planned update
       changed both signs by less than 180 deg.
     - settle includes the update from code 31 to code 9 (both signs change,
       112.5 deg arc through 45 deg), and the project row settle_glitch limits
       glitch_deg to one step at every corner. The I-to-Q skew of the routed
       register is not yet in the bench, because the flow is not built.
     - settle glitch_deg at every corner; routed skew pending
