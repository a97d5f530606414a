* Sweep: the 32 phase states, each a short transient from its own operating point

.param f_lo_ghz = 1.3
.param code = 0
.func bit(mask, index) {floor(mask/pow(2, index)) - 2*floor(mask/pow(2, index + 1))}

.include spice/phase_rotator.spice
.include benches/fixture.inc
.include build/steer_table.inc

* a little over 1.5 ns of start-up, then two whole periods at 64 steps a period
.csparam t_step = {1/(64*f_lo_ghz*1e9)}
.csparam t_stop = {1.6e-9 + 2/(f_lo_ghz*1e9)}

* steering bits of the code under test, straight from the register's table
vsi0 si0 0 {vdd*bit(steer_i0, code)}
vsi1 si1 0 {vdd*bit(steer_i1, code)}
vsi2 si2 0 {vdd*bit(steer_i2, code)}
vsi3 si3 0 {vdd*bit(steer_i3, code)}
vsi4 si4 0 {vdd*bit(steer_i4, code)}
vsi5 si5 0 {vdd*bit(steer_i5, code)}
vsi6 si6 0 {vdd*bit(steer_i6, code)}
vsi7 si7 0 {vdd*bit(steer_i7, code)}
vsi8 si8 0 {vdd*bit(steer_i8, code)}
vsi9 si9 0 {vdd*bit(steer_i9, code)}
vsi10 si10 0 {vdd*bit(steer_i10, code)}
vsi11 si11 0 {vdd*bit(steer_i11, code)}
vsq0 sq0 0 {vdd*bit(steer_q0, code)}
vsq1 sq1 0 {vdd*bit(steer_q1, code)}
vsq2 sq2 0 {vdd*bit(steer_q2, code)}
vsq3 sq3 0 {vdd*bit(steer_q3, code)}
vsq4 sq4 0 {vdd*bit(steer_q4, code)}
vsq5 sq5 0 {vdd*bit(steer_q5, code)}
vsq6 sq6 0 {vdd*bit(steer_q6, code)}
vsq7 sq7 0 {vdd*bit(steer_q7, code)}
vsq8 sq8 0 {vdd*bit(steer_q8, code)}
vsq9 sq9 0 {vdd*bit(steer_q9, code)}
vsq10 sq10 0 {vdd*bit(steer_q10, code)}
vsq11 sq11 0 {vdd*bit(steer_q11, code)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach state 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $state
  reset
  save v(src_p) v(src_n) v(out_p) v(out_n) v(xdut.gi_p) v(xdut.gi_n) v(xdut.gq_p) v(xdut.gq_n) v(xdut.mid_p) v(xdut.mid_n) i(vdd)
  tran $&t_step $&t_stop 0 $&t_step
  let lo = v(src_p) - v(src_n)
  let out = v(out_p) - v(out_n)
  let gate_i = v(xdut.gi_p) - v(xdut.gi_n)
  let gate_q = v(xdut.gq_p) - v(xdut.gq_n)
  let cm = (v(xdut.mid_p) + v(xdut.mid_n))/2
  let idd = i(vdd)
  wrdata state_{$state}.txt lo out gate_i gate_q cm idd
  destroy all
end
.endc

.end
