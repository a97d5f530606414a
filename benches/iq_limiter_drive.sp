* I/Q limiter drive: output phase and swing against the filter's output level

.param f_lo = 3.0e9
.param t_lo = {1/f_lo}
.param level = 0.07
.param t_ramp = {2*t_lo}
.param t_start = {t_ramp + ceil(2e-9/t_lo)*t_lo}
.param t_stop = {t_start + 2*t_lo}
.param v_cm = {vdd - 0.52}
.csparam t_step = {t_lo/64}
.csparam t_stop = {t_stop}

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* The filter's output: peak differential `level` at the buffer's common mode,
* from the last stage's 1 kohm, under the channel's two-period ramp. The
* drawn filter gives about 70 mV at 3.0 GHz from an LO of 0 dBm.
bin_p src_p 0 v = v_cm + level/2*(time < t_ramp ? 0.5 - 0.5*cos(3.14159265*time/t_ramp) : 1)*cos(6.28318531*f_lo*time)
bin_n src_n 0 v = v_cm - level/2*(time < t_ramp ? 0.5 - 0.5*cos(3.14159265*time/t_ramp) : 1)*cos(6.28318531*f_lo*time)
rin_p src_p in_p 1k
rin_n src_n in_n 1k

* bias unit
ibias aux ibias dc 100u
xdbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vsel sel_lf 0 0

xdut vdd 0 in_p in_n out_p out_n ibias sel_lf iq_limiter

* The quads' gates: two lvt pairs of the interpolator's size on each side, at
* their tail currents, and 8 fF of route a side
.subckt quad_load vdd g_p g_n
xa_p da_p g_p sa 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xa_n da_n g_n sa 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xb_p da_n g_p sb 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xb_n da_p g_n sb 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
rd_p vdd da_p 200
rd_n vdd da_n 200
ia sa 0 dc 0.75m
ib sb 0 dc 0.75m
cw_p g_p 0 8f
cw_n g_n 0 8f
.ends quad_load
xload aux out_p out_n quad_load

* correlation of input and output against the LO
vref_c ref_c 0 sin(0 1 {f_lo} 0 0 90)
vref_s ref_s 0 sin(0 1 {f_lo} 0 0 0)
bin_c in_c 0 v=(v(in_p)-v(in_n))*v(ref_c)
bin_s in_s 0 v=(v(in_p)-v(in_n))*v(ref_s)
bout_c out_c 0 v=(v(out_p)-v(out_n))*v(ref_c)
bout_s out_s 0 v=(v(out_p)-v(out_n))*v(ref_s)

* window edges, read back by the control block
vwin_a win_a 0 {t_start}
vwin_b win_b 0 {t_stop}

.control
set num_threads=1
save in_c in_s out_c out_s win_a win_b

* nominal level (0 dBm of LO), 1 dB more, and 6 dB less, each from its own
* operating point
foreach run 1 2 3
  if $run = 2
    alterparam level = 0.07854
    reset
  end
  if $run = 3
    alterparam level = 0.035
    reset
  end
  tran $&t_step $&t_stop 0 $&t_step
  let t_a = v(win_a)[0]
  let t_b = v(win_b)[0]
  meas tran ic integ v(in_c) from=$&t_a to=$&t_b
  meas tran is integ v(in_s) from=$&t_a to=$&t_b
  meas tran oc integ v(out_c) from=$&t_a to=$&t_b
  meas tran os integ v(out_s) from=$&t_a to=$&t_b
  let shift = 180/pi*ph((oc - j(os))/(ic - j(is)))
  let swing = 2*mag(oc - j(os))/(t_b - t_a)
  set shift_$run = "$&shift"
  set swing_$run = "$&swing"
  destroy $curplot
end

* change of the output's phase for 1 dB of input, wrapped into +-180 deg
let am_pm = $shift_2 - $shift_1
let am_pm = am_pm - 360*floor((am_pm + 180)/360)
let am_pm_deg_per_db = abs(am_pm)
let gate_swing_mv = 1000*$swing_1
let gate_swing_low_mv = 1000*$swing_3
print am_pm_deg_per_db gate_swing_mv gate_swing_low_mv
.endc

.end
