* Settle: element 0 stepped through codes 0, 16, 9, 7, 31, 9, 2, 3 by phase_update in d_cosim

.param f_lo_ghz = 1.3
.param lo_dbm = 0

.include spice/phase_rotator.spice
.include benches/fixture.inc
.include build/flow/routed_skew.inc

* update register clock, 100 MHz, first rising edge at 5 ns
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
aclk [clk] [clk_d] clock_adc
.model clock_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Reset, writes and strobes of tb/settle_sequence.sv. The updates land on the
* clock edges at 45, 75, 105, 135, 165, 195 and 225 ns. Icarus can run once
* in a process, so this deck holds a single analysis.
acosim [clk_d] [strobe_d sq11_d sq10_d sq9_d sq8_d sq7_d sq6_d sq5_d sq4_d
+ sq3_d sq2_d sq1_d sq0_d si11_d si10_d si9_d si8_d si7_d si6_d si5_d si4_d
+ si3_d si2_d si1_d si0_d] sequence
.model sequence d_cosim simulation="ivlng" sim_args=["$ROOT/build/settle_sequence.vvp"] delay=10p

* Each steering bit's rising and falling edges are delayed by their
* clock-to-output arrivals in the routed register, after the earliest edge.
* XSPICE gates take 1 ps at least, so every edge gets 1 ps on top.
adelay_si1 si1_d si1_r delay_si1
.model delay_si1 d_buffer(rise_delay={1p + rise_si1} fall_delay={1p + fall_si1})
adelay_si2 si2_d si2_r delay_si2
.model delay_si2 d_buffer(rise_delay={1p + rise_si2} fall_delay={1p + fall_si2})
adelay_si4 si4_d si4_r delay_si4
.model delay_si4 d_buffer(rise_delay={1p + rise_si4} fall_delay={1p + fall_si4})
adelay_si5 si5_d si5_r delay_si5
.model delay_si5 d_buffer(rise_delay={1p + rise_si5} fall_delay={1p + fall_si5})
adelay_si7 si7_d si7_r delay_si7
.model delay_si7 d_buffer(rise_delay={1p + rise_si7} fall_delay={1p + fall_si7})
adelay_si8 si8_d si8_r delay_si8
.model delay_si8 d_buffer(rise_delay={1p + rise_si8} fall_delay={1p + fall_si8})
adelay_si10 si10_d si10_r delay_si10
.model delay_si10 d_buffer(rise_delay={1p + rise_si10} fall_delay={1p + fall_si10})
adelay_si11 si11_d si11_r delay_si11
.model delay_si11 d_buffer(rise_delay={1p + rise_si11} fall_delay={1p + fall_si11})
adelay_sq0 sq0_d sq0_r delay_sq0
.model delay_sq0 d_buffer(rise_delay={1p + rise_sq0} fall_delay={1p + fall_sq0})
adelay_sq1 sq1_d sq1_r delay_sq1
.model delay_sq1 d_buffer(rise_delay={1p + rise_sq1} fall_delay={1p + fall_sq1})
adelay_sq3 sq3_d sq3_r delay_sq3
.model delay_sq3 d_buffer(rise_delay={1p + rise_sq3} fall_delay={1p + fall_sq3})
adelay_sq4 sq4_d sq4_r delay_sq4
.model delay_sq4 d_buffer(rise_delay={1p + rise_sq4} fall_delay={1p + fall_sq4})
adelay_sq6 sq6_d sq6_r delay_sq6
.model delay_sq6 d_buffer(rise_delay={1p + rise_sq6} fall_delay={1p + fall_sq6})
adelay_sq7 sq7_d sq7_r delay_sq7
.model delay_sq7 d_buffer(rise_delay={1p + rise_sq7} fall_delay={1p + fall_sq7})
adelay_sq9 sq9_d sq9_r delay_sq9
.model delay_sq9 d_buffer(rise_delay={1p + rise_sq9} fall_delay={1p + fall_sq9})
adelay_sq10 sq10_d sq10_r delay_sq10
.model delay_sq10 d_buffer(rise_delay={1p + rise_sq10} fall_delay={1p + fall_sq10})

* The bits that are high at code 0 arrive inverted.
ainv_si0 si0_d si0_r invert_si0
.model invert_si0 d_inverter(rise_delay={1p + rise_si0} fall_delay={1p + fall_si0})
ainv_si3 si3_d si3_r invert_si3
.model invert_si3 d_inverter(rise_delay={1p + rise_si3} fall_delay={1p + fall_si3})
ainv_si6 si6_d si6_r invert_si6
.model invert_si6 d_inverter(rise_delay={1p + rise_si6} fall_delay={1p + fall_si6})
ainv_si9 si9_d si9_r invert_si9
.model invert_si9 d_inverter(rise_delay={1p + rise_si9} fall_delay={1p + fall_si9})
ainv_sq2 sq2_d sq2_r invert_sq2
.model invert_sq2 d_inverter(rise_delay={1p + rise_sq2} fall_delay={1p + fall_sq2})
ainv_sq5 sq5_d sq5_r invert_sq5
.model invert_sq5 d_inverter(rise_delay={1p + rise_sq5} fall_delay={1p + fall_sq5})
ainv_sq8 sq8_d sq8_r invert_sq8
.model invert_sq8 d_inverter(rise_delay={1p + rise_sq8} fall_delay={1p + fall_sq8})
ainv_sq11 sq11_d sq11_r invert_sq11
.model invert_sq11 d_inverter(rise_delay={1p + rise_sq11} fall_delay={1p + fall_sq11})

* steering bits
asteer [strobe_d si0_r si1_r si2_r si3_r si4_r si5_r si6_r si7_r si8_r si9_r
+ si10_r si11_r sq0_r sq1_r sq2_r sq3_r sq4_r sq5_r sq6_r sq7_r sq8_r sq9_r
+ sq10_r sq11_r]
+ [strobe si0 si1 si2 si3 si4 si5 si6 si7 si8 si9 si10 si11 sq0 sq1 sq2 sq3
+ sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11] steer_dac
.model steer_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* 24 ps steps in the low and high bands (a 32nd and a 16th of a period), and
* a 32nd of a period in the third band
.param settle_step = {f_lo_ghz > 2 ? t_lo/16 : t_lo/32}
.tran {settle_step} 256n 0 {settle_step}

.control
set num_threads=1
save v(src_p) v(src_n) v(out_p) v(out_n) v(clk) v(strobe)
+ v(xdut.bi0) v(xdut.bi1) v(xdut.bi2) v(xdut.bi3) v(xdut.bq0) v(xdut.bq1) v(xdut.bq2) v(xdut.bq3)
run

* Lowest unit node of any DAC group from just before the first update. A
* group left with no switch on pulls its node toward ground.
meas tran low_i0 min v(xdut.bi0) from=40n to=256n
meas tran low_i1 min v(xdut.bi1) from=40n to=256n
meas tran low_i2 min v(xdut.bi2) from=40n to=256n
meas tran low_i3 min v(xdut.bi3) from=40n to=256n
meas tran low_q0 min v(xdut.bq0) from=40n to=256n
meas tran low_q1 min v(xdut.bq1) from=40n to=256n
meas tran low_q2 min v(xdut.bq2) from=40n to=256n
meas tran low_q3 min v(xdut.bq3) from=40n to=256n
compose lows values low_i0 low_i1 low_i2 low_i3 low_q0 low_q1 low_q2 low_q3
let unit_node_min_mv = 1000*vecmin(lows)
print unit_node_min_mv

let lo = v(src_p) - v(src_n)
let out = v(out_p) - v(out_n)
let clk = v(clk)
let strobe = v(strobe)
set wr_singlescale
set wr_vecnames
wrdata settle.txt lo out clk strobe
.endc

.end
