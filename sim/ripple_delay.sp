* ripple_delay: feedback and lane delays from the tank at a shifted vdd18
* An ideal tank at f0 = 32 fref (0.82 V differential peak at common mode 0.4 vdd, the calibrated swing) drives
* div2q, its routes, div2 and its dummy, fbbuf and its dummy, tspc8 to fb, and the four outbufs on their lane
* loads, as in spice/gielo_pll.spice.  vdd18 sits dv from the corner's supply and vbn_cml at vbn; sim/ripple.py
* runs the deck at +20 mV and -20 mV (with vbn_cml moved by its own ripple) and takes half the difference of
* the edge times as each path's delay ripple.  At 1 MHz these paths are quasi-static.
* The outbufs' AC coupling settles in about 16 ns (sim/quad_tb.sp), so the lanes are read from 18 ns; fb from 8 ns.
.include header.spice
.include cells.spice
.include routes.spice
.include lane_load.spice
.param f0=4.9e9
.param dv=0
.param vbn=0.95
.param tstop=28n
.option method=trap klu
vdd vdd18 0 {vdd+dv}
vbn vbn 0 {vbn}
bckp ck_p 0 v={0.4*vdd} + 0.41*sin(2*pi*{f0}*time)
bckn ck_n 0 v={0.4*vdd} - 0.41*sin(2*pi*{f0}*time)
xdq ck_p ck_n i_p i_n q_p q_n vbn vdd18 0 div2q
xri_p i_p ri_p 0 iq_route
xri_n i_n ri_n 0 iq_route
xrq_p q_p rq_p 0 iq_route
xrq_n q_n rq_n 0 iq_route

* feedback path on I, its dummy on Q
xd2 ri_p ri_n o_p o_n vbn vdd18 0 div2
xd2q rq_p rq_n od_p od_n vbn vdd18 0 div2
xfbb o_p o_n fbck vbn vdd18 0 fbbuf
xdfb od_p od_n fbck_dummy vbn vdd18 0 fbbuf
xts fbck fb vdd18 0 tspc8
* the PFD's kit flip-flop clock pin and wire
cfb fb 0 12f

* lane buffers on their loads
xob_i ri_p ri_n ph_i vbn vdd18 0 outbuf
xob_ib ri_n ri_p ph_ib vbn vdd18 0 outbuf
xob_q rq_p rq_n ph_q vbn vdd18 0 outbuf
xob_qb rq_n rq_p ph_qb vbn vdd18 0 outbuf
xll_i ph_i 0 lane_load
xll_ib ph_ib 0 lane_load
xll_q ph_q 0 lane_load
xll_qb ph_qb 0 lane_load

* start-up kick: the symmetric ring otherwise rests at its balanced point
ikq q_p 0 pulse(0 1m 20p 10p 10p 60p 1)
ik2i xd2.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)
ik2q xd2q.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)
* 4 ps steps: at tt the delay ripples moved under 0.006 ps against 2 ps, and KLU left them unchanged
.tran 4p {tstop} 0 4p
.save v(fb) v(xll_i.far) v(xll_ib.far) v(xll_q.far) v(xll_qb.far)
.control
set wr_singlescale
run
wrdata ripple_delay.txt v(fb) v(xll_i.far) v(xll_ib.far) v(xll_q.far) v(xll_qb.far)
.endc
.end
