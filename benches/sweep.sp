* Sweep: the 32 phase states, each a short transient from its own operating point

.param f_lo_ghz = 1.3
.param lo_dbm = 0

.include spice/phase_rotator.spice
.include benches/fixture.inc
.include build/steer_table.inc

* the LO's ramp, the channel's settling (fixture), two periods at 24 steps a period
.csparam t_step = {t_lo/24}
.csparam t_stop = {startup_ns*1e-9 + t_ramp + 2*t_lo}

* Steering bits, set for each code from the register's table. Each state
* changes only these sources and takes a new operating point, so the circuit
* is not parsed again for every state.
vsi0 si0 0 0
vsi1 si1 0 0
vsi2 si2 0 0
vsi3 si3 0 0
vsi4 si4 0 0
vsi5 si5 0 0
vsi6 si6 0 0
vsi7 si7 0 0
vsi8 si8 0 0
vsi9 si9 0 0
vsi10 si10 0 0
vsi11 si11 0 0
vsq0 sq0 0 0
vsq1 sq1 0 0
vsq2 sq2 0 0
vsq3 sq3 0 0
vsq4 sq4 0 0
vsq5 sq5 0 0
vsq6 sq6 0 0
vsq7 sq7 0 0
vsq8 sq8 0 0
vsq9 sq9 0 0
vsq10 sq10 0 0
vsq11 sq11 0 0
.csparam vdd_level = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach state 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
    let level = vdd_level*(floor(steer_$bit/2^$state) - 2*floor(steer_$bit/2^($state + 1)))
    alter vs$bit dc = level
  end
  save v(src_p) v(src_n) v(out_p) v(out_n) v(xdut.gi_p) v(xdut.gi_n) v(xdut.gq_p) v(xdut.gq_n) v(xdut.mid_p) v(xdut.mid_n) i(vdd)
  tran $&t_step $&t_stop 0 $&t_step
  let lo = v(src_p) - v(src_n)
  let out = v(out_p) - v(out_n)
  let gate_i = v(xdut.gi_p) - v(xdut.gi_n)
  let gate_q = v(xdut.gq_p) - v(xdut.gq_n)
  let cm = (v(xdut.mid_p) + v(xdut.mid_n))/2
  let idd = i(vdd)
  wrdata state_{$state}.txt lo out gate_i gate_q cm idd
  destroy $curplot
end
.endc

.end
