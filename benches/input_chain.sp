* input chain: lo_buffer, polyphase and two iq_limiters

.param lo_dbm = 0
.param f_lo = {f_lo_ghz*1e9}
.param t_lo = {1/f_lo}
.param band_high = {f_lo_ghz > 2 ? 1 : 0}
.param band_third = {f_lo_ghz < 0.9 ? 1 : 0}
.param startup_ns = {f_lo_ghz < 0.9 ? 3.5 : (f_lo_ghz > 2 ? 1.8 : 3.0)}
.param t_start = {2*t_lo + ceil(startup_ns*1e-9/t_lo)*t_lo}
.param t_stop = {t_start + 2*t_lo}

* supplies, the chain alone on vdd
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vband band 0 {vdd*band_high}
vband_lf band_lf 0 {vdd*band_third}

* LO, lo_dbm available from 100 ohm, through the generator DC block, as a
* cosine under a two-period raised-cosine ramp, as in the channel's fixture
.param t_ramp = {2*t_lo}
.param lo_decades = {lo_dbm/20}
.param lo_peak = {0.4472*pwr(10, lo_decades)}
blo_p src_p 0 v = lo_peak*(time < t_ramp ? 0.5 - 0.5*cos(3.14159265*time/t_ramp) : 1)*cos(6.28318531*f_lo*time)
blo_n src_n 0 v = -lo_peak*(time < t_ramp ? 0.5 - 0.5*cos(3.14159265*time/t_ramp) : 1)*cos(6.28318531*f_lo*time)
rsrc_p src_p blk_p 50
rsrc_n src_n blk_n 50
cblk_p blk_p lo_p 20p
cblk_n blk_n lo_n 20p

* correlation references, 90 deg ahead of the source and in phase with it,
* unconnected to the chain
vref_c ref_c 0 sin(0 1 {f_lo} 0 0 180)
vref_s ref_s 0 sin(0 1 {f_lo} 0 0 90)

* bias block stand-in, one 100 uA diode per ibias net
ibuf aux ib_buf dc 100u
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
ilim aux ib_lim dc 100u
xdlim ib_lim ib_lim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* chain
xbuf vdd 0 lo_p lo_n buf_p buf_n ib_buf lo_buffer
xdec vdd 0 band band_lf sel_low sel_lf band_decode
xppf 0 buf_p buf_n i_p i_n q_p q_n sel_low sel_lf polyphase
xlim_i vdd 0 i_p i_n gi_p gi_n ib_lim sel_lf iq_limiter
xlim_q vdd 0 q_p q_n gq_p gq_n ib_lim sel_lf iq_limiter

* interpolator gate load per axis: two lvt pairs and 10 fF of wire per side
.subckt quad_load vdd g_p g_n
xa_p da_p g_p sa 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xa_n da_n g_n sa 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xb_p da_p g_n sb 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xb_n da_n g_p sb 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
rd_p vdd da_p 200
rd_n vdd da_n 200
ia sa 0 dc 0.75m
ib sb 0 dc 0.75m
cw_p g_p 0 10f
cw_n g_n 0 10f
.ends quad_load
xload_i aux gi_p gi_n quad_load
xload_q aux gq_p gq_n quad_load

* correlation products and differential probes
bpi_c pi_c 0 v=(v(i_p)-v(i_n))*v(ref_c)
bpi_s pi_s 0 v=(v(i_p)-v(i_n))*v(ref_s)
bpq_c pq_c 0 v=(v(q_p)-v(q_n))*v(ref_c)
bpq_s pq_s 0 v=(v(q_p)-v(q_n))*v(ref_s)
bgi_c gi_c 0 v=(v(gi_p)-v(gi_n))*v(ref_c)
bgi_s gi_s 0 v=(v(gi_p)-v(gi_n))*v(ref_s)
bgq_c gq_c 0 v=(v(gq_p)-v(gq_n))*v(ref_c)
bgq_s gq_s 0 v=(v(gq_p)-v(gq_n))*v(ref_s)
bdi di 0 v=v(i_p)-v(i_n)
bdq dq 0 v=v(q_p)-v(q_n)
bdgi dgi 0 v=v(gi_p)-v(gi_n)
bdgq dgq 0 v=v(gq_p)-v(gq_n)
bdb db 0 v=v(buf_p)-v(buf_n)
bcb cb 0 v=(v(buf_p)+v(buf_n))/2
bcg cg 0 v=(v(gi_p)+v(gi_n)+v(gq_p)+v(gq_n))/4

* window edges, read back by the control block
vwin_a win_a 0 {t_start}
vwin_b win_b 0 {t_stop}

.tran {t_lo/64} {t_stop} 0 {t_lo/64}

.control
set num_threads=1
save i_p i_n q_p q_n gi_p gi_n gq_p gq_n buf_p buf_n di dq dgi dgq db cb cg lo_p lo_n pi_c pi_s pq_c pq_s gi_c gi_s gq_c gq_s
+ xbuf.tail_p xbuf.tail_n xlim_i.tail xlim_q.tail win_a win_b vdd#branch
run

* I/Q correlation over two whole periods after start-up
let t_a = v(win_a)[0]
let t_b = v(win_b)[0]
meas tran pic integ v(pi_c) from=$&t_a to=$&t_b
meas tran pis integ v(pi_s) from=$&t_a to=$&t_b
meas tran pqc integ v(pq_c) from=$&t_a to=$&t_b
meas tran pqs integ v(pq_s) from=$&t_a to=$&t_b
meas tran gic integ v(gi_c) from=$&t_a to=$&t_b
meas tran gis integ v(gi_s) from=$&t_a to=$&t_b
meas tran gqc integ v(gq_c) from=$&t_a to=$&t_b
meas tran gqs integ v(gq_s) from=$&t_a to=$&t_b

* levels, current and tail voltages
meas tran ppf_i_pp pp v(di) from=$&t_a to=$&t_b
meas tran ppf_q_pp pp v(dq) from=$&t_a to=$&t_b
meas tran gate_i_pp pp v(dgi) from=$&t_a to=$&t_b
meas tran gate_q_pp pp v(dgq) from=$&t_a to=$&t_b
meas tran idd avg i(vdd) from=$&t_a to=$&t_b
meas tran buf_tail_p min v(xbuf.tail_p) from=$&t_a to=$&t_b
meas tran buf_tail_n min v(xbuf.tail_n) from=$&t_a to=$&t_b
meas tran lim_i_tail min v(xlim_i.tail) from=$&t_a to=$&t_b
meas tran lim_q_tail min v(xlim_q.tail) from=$&t_a to=$&t_b
meas tran buf_pp pp v(db) from=$&t_a to=$&t_b
meas tran buf_cm avg v(cb) from=$&t_a to=$&t_b
meas tran gate_cm avg v(cg) from=$&t_a to=$&t_b

* figures
let zi = pic - j(pis)
let zq = pqc - j(pqs)
let zgi = gic - j(gis)
let zgq = gqc - j(gqs)
let iq_error_deg = 180/pi*ph(zgq/zgi) - 90
let ppf_error_deg = 180/pi*ph(zq/zi) - 90
let iq_ratio_db = 20*log10(mag(zq)/mag(zi))
let ppf_swing_mv = 500*min(ppf_i_pp, ppf_q_pp)
let gate_swing_mv = 500*min(gate_i_pp, gate_q_pp)
let idd_ma = -1000*idd
let buf_tail_mv = 1000*min(buf_tail_p, buf_tail_n)
let lim_tail_mv = 1000*min(lim_i_tail, lim_q_tail)
let buf_swing_mv = 500*buf_pp
let buf_cm_mv = 1000*buf_cm
let gate_cm_mv = 1000*gate_cm
print iq_error_deg ppf_error_deg iq_ratio_db ppf_swing_mv gate_swing_mv idd_ma
print buf_swing_mv buf_tail_mv lim_tail_mv buf_cm_mv gate_cm_mv
.endc

.end
