* Settle: element 0 stepped through codes 0, 16, 9, 7, 31, 9 by phase_update in d_cosim

.param f_lo_ghz = 1.3

.include spice/phase_rotator.spice
.include benches/fixture.inc

* update register clock, 100 MHz, first rising edge at 5 ns
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
aclk [clk] [clk_d] clock_adc
.model clock_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Reset, writes and strobes of tb/settle_sequence.sv. The updates land on the
* clock edges at 45, 75, 105, 135 and 165 ns. Icarus can run once in a
* process, so this deck holds a single analysis.
acosim [clk_d] [strobe_d sq11_d sq10_d sq9_d sq8_d sq7_d sq6_d sq5_d sq4_d
+ sq3_d sq2_d sq1_d sq0_d si11_d si10_d si9_d si8_d si7_d si6_d si5_d si4_d
+ si3_d si2_d si1_d si0_d] sequence
.model sequence d_cosim simulation="ivlng" sim_args=["$ROOT/build/settle_sequence.vvp"] delay=10p

* steering bits
asteer [strobe_d si1_d si2_d si4_d si5_d si7_d si8_d si10_d si11_d sq0_d
+ sq1_d sq3_d sq4_d sq6_d sq7_d sq9_d sq10_d]
+ [strobe si1 si2 si4 si5 si7 si8 si10 si11 sq0 sq1 sq3 sq4 sq6 sq7 sq9 sq10] steer_dac
.model steer_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* The bits that are high at code 0 arrive inverted.
ainv_si0 si0_d si0_h steer_invert
ainv_si3 si3_d si3_h steer_invert
ainv_si6 si6_d si6_h steer_invert
ainv_si9 si9_d si9_h steer_invert
ainv_sq2 sq2_d sq2_h steer_invert
ainv_sq5 sq5_d sq5_h steer_invert
ainv_sq8 sq8_d sq8_h steer_invert
ainv_sq11 sq11_d sq11_h steer_invert
.model steer_invert d_inverter(rise_delay=1p fall_delay=1p)
asteer_inv [si0_h si3_h si6_h si9_h sq2_h sq5_h sq8_h sq11_h]
+ [si0 si3 si6 si9 sq2 sq5 sq8 sq11] steer_dac

.tran {t_lo/32} 196n 0 {t_lo/32}

.control
set num_threads=1
save v(src_p) v(src_n) v(out_p) v(out_n) v(clk) v(strobe)
run
let lo = v(src_p) - v(src_n)
let out = v(out_p) - v(out_n)
let clk = v(clk)
let strobe = v(strobe)
set wr_singlescale
set wr_vecnames
wrdata settle.txt lo out clk strobe
.endc

.end
