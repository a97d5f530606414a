# Crossed corners, run once outside CI by `make crossed`: process, supply,
# temperature and passives crossed beyond the four locked corners. It holds no
# rows of the channel; its figures are read against the specification by hand and
# recorded in doc/design_notes.rst.

kind = "models"
kit = "sky130"

[models]
no_liberty = "the channel's rows judge transistor benches, not Liberty timing"

[library]
cells = ["bias", "band_decode", "lo_buffer", "polyphase", "iq_limiter", "interpolator", "dac_array", "dac_steer", "cml_driver"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "interpolator"
layout = "build/gds/interpolator.gds"

[[cell]]
name = "dac_array"
layout = "build/gds/dac_array.gds"

[[cell]]
name = "polyphase"
layout = "build/gds/polyphase.gds"

[[cell]]
name = "iq_limiter"
layout = "build/gds/iq_limiter.gds"

[spice]
init = ["set num_threads=1"]
# KLU solves the channel about 12% faster than SPARSE, to the same digits.
# The operating point's direct Newton solve never converges on the channel
# and dynamic gmin stepping always does, so noopiter skips the first 100
# iterations: the same states to the last digit, 11% less CPU a sweep run.
options = "klu noopiter"

[[corner]]
name = "ss_cold_rcnom"
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "ss_hot_rclow"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_hot_lv_rclow"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_rchigh"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[bench]]
name = "sweep"
deck = "benches/sweep.sp"
post = "python3 scripts/iq_phase.py sweep $SIGNOFF_DIR --f-ghz $SIGNOFF_F_LO_GHZ"

[[bench]]
name = "settle"
deck = "benches/settle.sp"
post = "python3 scripts/iq_phase.py settle $SIGNOFF_DIR/settle.txt --f-ghz $SIGNOFF_F_LO_GHZ --codes 0,16,9,7,31,9,2,3"

[[bench]]
name = "input_chain"
deck = "benches/input_chain.sp"

[[bench]]
name = "interpolator_iq"
deck = "benches/interpolator_iq.sp"

[[bench]]
name = "dac_array_dc"
deck = "benches/dac_array_dc.sp"

[[bench]]
name = "polyphase_iq"
deck = "benches/polyphase_iq.sp"

[[bench]]
name = "iq_limiter_drive"
deck = "benches/iq_limiter_drive.sp"

# The drawn blocks' own rows, as in their analog configurations
[[spec]]
name = "weight_error"
figure = "dac_array_dc.weight_error_pct"
max = 1.0
unit = "%"
about = "Largest error of a group or keep-alive current against its weight in mean units, outputs at 0.5 V"
reason = "the array has no supply pin and the bench holds its outputs at 0.5 V, so the corners bear on it through process and temperature alone"

[[spec]]
name = "quadrature_error"
figure = "interpolator_iq.quadrature_error_deg"
max = 1.0
unit = "deg"
about = "Phase of the Q-only output against the I-only output, less 90 deg, absolute"

[[spec]]
name = "iq_phase_error"
figure = "polyphase_iq.iq_error_deg"
max = 1.0
unit = "deg"
about = "I/Q phase error of the filter, less 90 deg, absolute, worst of the six band edges"

[[spec]]
name = "am_pm"
figure = "iq_limiter_drive.am_pm_deg_per_db"
max = 0.6
unit = "deg/dB"
about = "Change of the limiter output's phase for 1 dB more input, at the filter's nominal level and 3.0 GHz"

[[spec]]
name = "iq_ratio"
figure = "polyphase_iq.iq_ratio_db"
max = 0.5
unit = "dB"
about = "Amplitude of Q against I in the filter, absolute, worst of the six band edges"
