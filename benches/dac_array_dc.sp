* DAC unit array: current weight of every output against the mean unit

* bias, 100 uA into one diode of the unit's size
iref 0 nbias dc 100u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* every output held at 0.5 V
vb0 b0 0 0.5
vb1 b1 0 0.5
vb2 b2 0 0.5
vb3 b3 0 0.5
vkp k_p 0 0.5
vkn k_n 0 0.5

xdut 0 nbias b0 b1 b2 b3 k_p k_n dac_array

.control
set num_threads=1
op

* The reference is the mean unit, the sum of all 19 unit currents over 19.
* Group 1 alone as the reference would hide its own error.
let i_b0 = -i(vb0)
let i_b1 = -i(vb1)
let i_b2 = -i(vb2)
let i_b3 = -i(vb3)
let i_kp = -i(vkp)
let i_kn = -i(vkn)
let unit = (i_b0 + i_b1 + i_b2 + i_b3 + i_kp + i_kn) / 19
let e_b0 = 100 * abs(i_b0 / unit - 1)
let e_b1 = 100 * abs(i_b1 / (2 * unit) - 1)
let e_b2 = 100 * abs(i_b2 / (4 * unit) - 1)
let e_b3 = 100 * abs(i_b3 / (8 * unit) - 1)
let e_kp = 100 * abs(i_kp / (2 * unit) - 1)
let e_kn = 100 * abs(i_kn / (2 * unit) - 1)
let unit_ua = 1e6 * unit
print unit_ua e_b0 e_b1 e_b2 e_b3 e_kp e_kn

let weight_error_pct = 0
foreach name e_b0 e_b1 e_b2 e_b3 e_kp e_kn
  if $name > weight_error_pct
    let weight_error_pct = $name
  end
end
print weight_error_pct
.endc

.end
