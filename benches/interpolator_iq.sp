* Interpolator I/Q: output phase with the I quad alone, then the Q quad alone

.param f_lo = 1.3e9
.param t_lo = {1/f_lo}
.param t_start = {ceil(1.5e-9/t_lo)*t_lo}
.param t_stop = {t_start + 2*t_lo}
.param v_cm = {vdd - 0.3}
.param q_only = 0
.csparam t_step = {t_lo/256}
.csparam t_stop = {t_stop}

vdd vdd 0 {vdd}

* limiter outputs: 0.4 V peak differential per axis from 600 ohm a side, Q 90 deg behind I
vi_p si_p 0 sin({v_cm} 0.2 {f_lo} 0 0 0)
vi_n si_n 0 sin({v_cm} -0.2 {f_lo} 0 0 0)
vq_p sq_p 0 sin({v_cm} 0.2 {f_lo} 0 0 -90)
vq_n sq_n 0 sin({v_cm} -0.2 {f_lo} 0 0 -90)
ri_p si_p i_p 600
ri_n si_n i_n 600
rq_p sq_p q_p 600
rq_n sq_n q_n 600
vdump_g dump_g 0 {v_cm}

* tails: full scale on one axis, the other at its floor with the rest dumped
iti_p ti_p 0 {q_only ? 0.2e-3 : 1.7e-3}
iti_n ti_n 0 0.2e-3
itq_p tq_p 0 {q_only ? 1.7e-3 : 0.2e-3}
itq_n tq_n 0 0.2e-3
idump_i dump_i 0 {q_only ? 1.5e-3 : 0}
idump_q dump_q 0 {q_only ? 0 : 1.5e-3}

xdut vdd 0 i_p i_n q_p q_n out_p out_n ti_p ti_n tq_p tq_n dump_i dump_q dump_g interpolator

cout_p out_p 0 60f
cout_n out_n 0 60f

* correlation against cos and sin at the LO
vref_c ref_c 0 sin(0 1 {f_lo} 0 0 90)
vref_s ref_s 0 sin(0 1 {f_lo} 0 0 0)
bout_c out_c 0 v=(v(out_p)-v(out_n))*v(ref_c)
bout_s out_s 0 v=(v(out_p)-v(out_n))*v(ref_s)

* window edges, read back by the control block
vwin_a win_a 0 {t_start}
vwin_b win_b 0 {t_stop}

.control
set num_threads=1
save out_c out_s win_a win_b

* I only
tran $&t_step $&t_stop 0 $&t_step
let t_a = v(win_a)[0]
let t_b = v(win_b)[0]
meas tran i_c integ v(out_c) from=$&t_a to=$&t_b
meas tran i_s integ v(out_s) from=$&t_a to=$&t_b
let z_i = i_c - j(i_s)
let ph_i = ph(z_i)
let mag_i = mag(z_i)
set ph_i = "$&ph_i"
set mag_i = "$&mag_i"

* Q only, from its own operating point
alterparam q_only = 1
reset
tran $&t_step $&t_stop 0 $&t_step
let t_a = v(win_a)[0]
let t_b = v(win_b)[0]
meas tran q_c integ v(out_c) from=$&t_a to=$&t_b
meas tran q_s integ v(out_s) from=$&t_a to=$&t_b
let z_q = q_c - j(q_s)

* Q must lag I by 90 deg; wrap the error into +-180 deg before taking its size
let error = 180/pi*(ph(z_q) - $ph_i) + 90
let error = error - 360*floor((error + 180)/360)
let quadrature_error_deg = abs(error)
let iq_gain_error_db = abs(20*log10(mag(z_q)/$mag_i))
print quadrature_error_deg iq_gain_error_db
.endc

.end
