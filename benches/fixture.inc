* Channel fixture shared by the whole-channel benches

.param f_lo = {f_lo_ghz*1e9}
.param t_lo = {1/f_lo}
.param band_high = {f_lo_ghz > 2 ? 1 : 0}

* supply
vdd vdd 0 {vdd}

* LO: 0 dBm available from a 100 ohm differential source (0.894 V peak emf)
vlo_p src_p 0 sin(0 0.4472 {f_lo} 0 0 0)
vlo_n src_n 0 sin(0 -0.4472 {f_lo} 0 0 0)
rsrc_p src_p blk_p 50
rsrc_n src_n blk_n 50

* Generator DC block. The OP charges it to the input bias, so the
* transient starts with no slow tail.
cblk_p blk_p lo_p 20p
cblk_n blk_n lo_n 20p

* reference current with 1 Mohm output resistance
iref vdd iref dc 100u
rref vdd iref 1meg

* band select, 0 is the low band
vband band 0 {vdd*band_high}

* mixer LO port
cmix_p out_p 0 150f
cmix_n out_n 0 150f

xdut vdd 0 lo_p lo_n out_p out_n iref band
+ si0 si1 si2 si3 si4 si5 si6 si7 si8 si9 si10 si11
+ sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11
+ phase_rotator
