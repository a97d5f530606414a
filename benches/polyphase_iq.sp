* Polyphase filter I/Q: phase and amplitude of Q against I at the edges of the three bands

.param v_cm = {vdd - 0.5}

* Each arm of the LO buffer drives the filter from 400 ohm at the buffer's
* output common mode; the limiters' pre-amplifier gates and their route load
* each output with about 20 fF.
vsrc_p src_p 0 dc {v_cm} ac 0.5
vsrc_n src_n 0 dc {v_cm} ac 0.5 180
rsrc_p src_p in_p 400
rsrc_n src_n in_n 400
cload_ip i_p 0 20f
cload_in i_n 0 20f
cload_qp q_p 0 20f
cload_qn q_n 0 20f

* band select, set for each band below
vsel_low sel_low 0 0
vsel_lf sel_lf 0 0
.csparam vdd_level = {vdd}

xdut 0 in_p in_n i_p i_n q_p q_n sel_low sel_lf polyphase

.control
set num_threads=1
let worst = vector(6)
let worst_ratio = vector(6)
let index = 0

* both edges of the third, low and high bands
foreach edge 0.55 0.75 1.1 1.5 2.2 3.0
  let f_edge = $edge*1e9
  let level_low = vdd_level*(f_edge lt 2e9)
  let level_lf = vdd_level*(f_edge lt 0.9e9)
  alter vsel_low dc = level_low
  alter vsel_lf dc = level_lf
  ac lin 1 $&f_edge $&f_edge

  * Q must lead I by 90 deg; wrap the error into +-180 deg
  let ratio = (v(q_p) - v(q_n))/(v(i_p) - v(i_n))
  let error_deg = 180/pi*ph(ratio) - 90
  let error_deg = error_deg - 360*floor((error_deg + 180)/360)
  let gain_db = 20*log10(mag(ratio))
  let through_db = 20*log10(mag(v(i_p) - v(i_n)))
  echo "edge $edge GHz: I/Q error $&error_deg deg, Q/I $&gain_db dB, I/in $&through_db dB"
  let worst[index] = abs(error_deg)
  let worst_ratio[index] = abs(gain_db)
  let index = index + 1
  destroy $curplot
end

let iq_error_deg = vecmax(worst)
let iq_ratio_db = vecmax(worst_ratio)
print iq_error_deg iq_ratio_db
.endc

.end
