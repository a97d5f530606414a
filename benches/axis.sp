* Axis: one DAC axis at a time, each magnitude that a code uses, of both signs, the other axis dumped

.param f_lo_ghz = 1.3
.param lo_dbm = 0
.param axis_q = 0
.param negative = 0
.param magnitude = 15
.func bit(mask, index) {floor(mask/pow(2, index)) - 2*floor(mask/pow(2, index + 1))}

.include spice/phase_rotator.spice
.include benches/fixture.inc

* the LO's ramp, the channel's settling (fixture), two periods at 24 steps a period
.csparam t_step = {t_lo/24}
.csparam t_stop = {startup_ns*1e-9 + t_ramp + 2*t_lo}

* Steering of the axis under test. A group whose magnitude bit is set goes
* to t_p, or to t_n for a negative weight, and every other group is dumped.
vsi0 si0 0 {vdd*(1 - axis_q)*bit(magnitude, 0)*(1 - negative)}
vsi1 si1 0 {vdd*(1 - axis_q)*bit(magnitude, 0)*negative}
vsi2 si2 0 {vdd*(1 - (1 - axis_q)*bit(magnitude, 0))}
vsi3 si3 0 {vdd*(1 - axis_q)*bit(magnitude, 1)*(1 - negative)}
vsi4 si4 0 {vdd*(1 - axis_q)*bit(magnitude, 1)*negative}
vsi5 si5 0 {vdd*(1 - (1 - axis_q)*bit(magnitude, 1))}
vsi6 si6 0 {vdd*(1 - axis_q)*bit(magnitude, 2)*(1 - negative)}
vsi7 si7 0 {vdd*(1 - axis_q)*bit(magnitude, 2)*negative}
vsi8 si8 0 {vdd*(1 - (1 - axis_q)*bit(magnitude, 2))}
vsi9 si9 0 {vdd*(1 - axis_q)*bit(magnitude, 3)*(1 - negative)}
vsi10 si10 0 {vdd*(1 - axis_q)*bit(magnitude, 3)*negative}
vsi11 si11 0 {vdd*(1 - (1 - axis_q)*bit(magnitude, 3))}
vsq0 sq0 0 {vdd*axis_q*bit(magnitude, 0)*(1 - negative)}
vsq1 sq1 0 {vdd*axis_q*bit(magnitude, 0)*negative}
vsq2 sq2 0 {vdd*(1 - axis_q*bit(magnitude, 0))}
vsq3 sq3 0 {vdd*axis_q*bit(magnitude, 1)*(1 - negative)}
vsq4 sq4 0 {vdd*axis_q*bit(magnitude, 1)*negative}
vsq5 sq5 0 {vdd*(1 - axis_q*bit(magnitude, 1))}
vsq6 sq6 0 {vdd*axis_q*bit(magnitude, 2)*(1 - negative)}
vsq7 sq7 0 {vdd*axis_q*bit(magnitude, 2)*negative}
vsq8 sq8 0 {vdd*(1 - axis_q*bit(magnitude, 2))}
vsq9 sq9 0 {vdd*axis_q*bit(magnitude, 3)*(1 - negative)}
vsq10 sq10 0 {vdd*axis_q*bit(magnitude, 3)*negative}
vsq11 sq11 0 {vdd*(1 - axis_q*bit(magnitude, 3))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every group of both axes dumped first, then one axis at a time
foreach axis 0 1
  foreach sign 0 1
    foreach level 00 03 06 08 11 12 14 15
      let repeat_zero = ($level eq 0) * ($axis + $sign gt 0)
      if repeat_zero = 0
        alterparam axis_q = $axis
        alterparam negative = $sign
        alterparam magnitude = $level
        reset
        save v(src_p) v(src_n) v(out_p) v(out_n) v(xdut.gi_p) v(xdut.gi_n) v(xdut.gq_p) v(xdut.gq_n) v(xdut.mid_p) v(xdut.mid_n) v(xdut.xdrv.a_p) v(xdut.xdrv.a_n) i(vdd)
        tran $&t_step $&t_stop 0 $&t_step
        let lo = v(src_p) - v(src_n)
        let out = v(out_p) - v(out_n)
        let gate_i = v(xdut.gi_p) - v(xdut.gi_n)
        let gate_q = v(xdut.gq_p) - v(xdut.gq_n)
        let mid = v(xdut.mid_p) - v(xdut.mid_n)
        let gain = v(xdut.xdrv.a_p) - v(xdut.xdrv.a_n)
        let cm = (v(xdut.mid_p) + v(xdut.mid_n))/2
        let idd = i(vdd)
        wrdata axis_{$axis}_{$sign}_{$level}.txt lo out gate_i gate_q mid gain cm idd
        destroy all
      end
    end
  end
end
.endc

.end
