* Phase rotator channel, top level

.include spice/bias.spice
.include spice/band_decode.spice
.include spice/lo_buffer.spice
.include spice/polyphase.spice
.include spice/iq_limiter.spice
.include spice/interpolator.spice
.include spice/dac_array.spice
.include spice/dac_steer.spice
.include spice/cml_driver.spice

.subckt phase_rotator vdd vss lo_p lo_n out_p out_n iref band band_lf
+ si0 si1 si2 si3 si4 si5 si6 si7 si8 si9 si10 si11
+ sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11

xbias vdd vss iref ib_buf ib_lim ib_drv nbias dump_g bias
xdec vdd vss band band_lf sel_low sel_lf band_decode

* LO path
xbuf vdd vss lo_p lo_n buf_p buf_n ib_buf lo_buffer
xppf vss buf_p buf_n pi_p pi_n pq_p pq_n sel_low sel_lf polyphase
xlim_i vdd vss pi_p pi_n gi_p gi_n ib_lim sel_lf iq_limiter
xlim_q vdd vss pq_p pq_n gq_p gq_n ib_lim sel_lf iq_limiter
xint vdd vss gi_p gi_n gq_p gq_n mid_p mid_n ti_p ti_n tq_p tq_n dump_i dump_q dump_g interpolator
xdrv vdd vss mid_p mid_n out_p out_n ib_drv sel_low sel_lf cml_driver

* weights
xarr_i vss nbias bi0 bi1 bi2 bi3 ti_p ti_n dac_array
xarr_q vss nbias bq0 bq1 bq2 bq3 tq_p tq_n dac_array
xsteer_i vdd vss bi0 bi1 bi2 bi3
+ si0 si1 si2 si3 si4 si5 si6 si7 si8 si9 si10 si11 ti_p ti_n dump_i dac_steer
xsteer_q vdd vss bq0 bq1 bq2 bq3
+ sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11 tq_p tq_n dump_q dac_steer

* Estimated wire loads, 2 fF per 10 um of route between blocks. A drawn
* block's extraction holds only its own wiring up to its ports, so these
* stay until the top level is drawn.

* LO input pads to buffer, 50 um
cw_lo_p lo_p vss 10f
cw_lo_n lo_n vss 10f
* buffer to PPF, 20 um
cw_buf_p buf_p vss 4f
cw_buf_n buf_n vss 4f
* PPF to limiters, 30 um
cw_pi_p pi_p vss 6f
cw_pi_n pi_n vss 6f
cw_pq_p pq_p vss 6f
cw_pq_n pq_n vss 6f
* limiters to quad gates, 40 um
cw_gi_p gi_p vss 8f
cw_gi_n gi_n vss 8f
cw_gq_p gq_p vss 8f
cw_gq_n gq_n vss 8f
* tails and dumps, 15 um beside the quads
cw_ti_p ti_p vss 3f
cw_ti_n ti_n vss 3f
cw_tq_p tq_p vss 3f
cw_tq_n tq_n vss 3f
cw_dump_i dump_i vss 3f
cw_dump_q dump_q vss 3f
* unit array to switches, 30 um
cw_bi0 bi0 vss 6f
cw_bi1 bi1 vss 6f
cw_bi2 bi2 vss 6f
cw_bi3 bi3 vss 6f
cw_bq0 bq0 vss 6f
cw_bq1 bq1 vss 6f
cw_bq2 bq2 vss 6f
cw_bq3 bq3 vss 6f
* interpolator to driver, 30 um
cw_mid_p mid_p vss 6f
cw_mid_n mid_n vss 6f
* driver to output pads, 50 um
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
* bias lines, 100 um
cw_ib_buf ib_buf vss 20f
cw_ib_lim ib_lim vss 20f
cw_ib_drv ib_drv vss 20f
cw_nbias nbias vss 20f

.ends phase_rotator
