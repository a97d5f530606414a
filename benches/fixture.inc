* Channel fixture shared by the whole-channel benches

.param f_lo = {f_lo_ghz*1e9}
.param t_lo = {1/f_lo}
.param band_high = {f_lo_ghz > 2 ? 1 : 0}
.param band_third = {f_lo_ghz < 0.9 ? 1 : 0}

* supply
vdd vdd 0 {vdd}

* LO: lo_dbm available from a 100 ohm differential source (0.894 V peak emf at 0 dBm)
* through a generator DC block (20 pF, 2 ns with the source and the 50 ohm
* termination). A sine switched on at t = 0 leaves a tail of about
* A/(omega tau) on the block and on every other slow node of the filter (the
* band twins' switch nodes take 6 to 12 ns), and the tails reach I and not Q.
* The LO is a cosine under a raised-cosine ramp of two whole periods, whose
* first-order tail is zero for every time constant, so each state starts
* from an operating point with no LO and is in steady state after the ramp.
* lo_dbm sets the available power, 0 dBm unless a run gives another.
.param t_ramp = {2*t_lo}
.param lo_decades = {lo_dbm/20}
.param lo_peak = {0.4472*pwr(10, lo_decades)}
blo_p src_p 0 v = lo_peak*(time < t_ramp ? 0.5 - 0.5*cos(3.14159265*time/t_ramp) : 1)*cos(6.28318531*f_lo*time)
blo_n src_n 0 v = -lo_peak*(time < t_ramp ? 0.5 - 0.5*cos(3.14159265*time/t_ramp) : 1)*cos(6.28318531*f_lo*time)
rsrc_p src_p blk_p 50
rsrc_n src_n blk_n 50
cblk_p blk_p lo_p 20p
cblk_n blk_n lo_n 20p

* Start-up of a sweep or axis state after the ramp. The driver's offset and
* the tails take about 1.5 ns to settle at ss_hot (1.8 ns is given in the high
* band). In the low band a second harmonic of the output that decays with
* about 1 ns after the ramp (since the limiter's pre-amplifier was
* degenerated) beats into the measured periods: at ss_hot, 1.3 GHz the
* phase moved up to 0.04 deg a period 1.6 to 2.5 ns after the ramp and
* under 0.015 deg from 2.9 ns, so 3.0 ns. In the third band the driver
* poles take 0.5 ns each, and 2.5 ns left the band edges unsettled at
* ss_hot, so 3.5 ns.
* An LO below 0 dBm leaves the driver's offset a swing of about 1 ns that
* still moved the phase 0.05 deg a period 2 ns after the ramp (ss_hot,
* 1.3 GHz, -6 dBm), so such a run waits 1 ns more.
.param startup_ns = {(f_lo_ghz < 0.9 ? 3.5 : (f_lo_ghz > 2 ? 1.8 : 3.0)) + (lo_dbm < 0 ? 1.0 : 0)}

* reference current with 1 Mohm output resistance
iref vdd iref dc 100u
rref vdd iref 1meg

* band select: band = 1 is the high band, else band_lf = 1 the third band
vband band 0 {vdd*band_high}
vband_lf band_lf 0 {vdd*band_third}

* mixer LO port
cmix_p out_p 0 150f
cmix_n out_n 0 150f

xdut vdd 0 lo_p lo_n out_p out_n iref band band_lf
+ si0 si1 si2 si3 si4 si5 si6 si7 si8 si9 si10 si11
+ sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11
+ phase_rotator
