* ripple_osc: the VCO slice at its lock point with a sine ripple on vdd18, vctrl held
* The slice of sim/vco_slice.sp (LDO, VCO, coil, div2q with its routes, div2 and its dummy, pkdet).  sim/ripple.py
* writes stim.spice (vctrl, band and tail as constants) and taps.spice (each bias tap at its DC value from
* vco_sweep.bias_op, plus the ripple that the tap carries at fm, from sim/ripple_bias.sp).  The taps are sources
* for the reason given in sim/vco_slice.sp: a bias cell started from an operating point knocks its filtered taps
* for about 30 us.
* The ripple is a sine of arip amplitude (20 mV: 40 mV peak to peak, the stricter reading of 20 mV of ripple).
* The tank's phase is read as zero crossings fitted against a straight line, which averages the per-cycle
* interpolation error.  trap at 8 ps steps: the tank runs 23 MHz slow against 2 ps, but the 1 MHz phasor that the
* bench reads agrees with 2 ps within 1.5 % (4 ps read it 5 % high).
.include header.spice
.include cells.spice
.include coil.spice
.include routes.spice
.param tstop=1.6u
.param arip=20m
.param fm=1e6
.option method=trap klu
vdd vdd18 0 sin({vdd} {arip} {fm} 0 0 0)
von on 0 {vdd}
voff off 0 0
.include stim.spice
.include taps.spice
xldo on vref_ldo vdd18 vdd_vco 0 ldo
xvco tank_p tank_n vctrl b3 b2 b1 b0 t1 t0 vbv0 vbv1 vbv2 on vdd_vco 0 vco
xcoil tank_p tank_n 0 coil
xpk tank_p tank_n on vref_pk amp_ok vdd18 0 pkdet
xdq tank_p tank_n i_p i_n q_p q_n vbn_cml vdd18 0 div2q

* div2q's loads
xri_p i_p ri_p 0 iq_route
xri_n i_n ri_n 0 iq_route
xrq_p q_p rq_p 0 iq_route
xrq_n q_n rq_n 0 iq_route
xd2 ri_p ri_n o_p o_n vbn_cml vdd18 0 div2
xd2q rq_p rq_n od_p od_n vbn_cml vdd18 0 div2
cl1 ri_p 0 30f
cl2 ri_n 0 30f
cl3 rq_p 0 30f
cl4 rq_n 0 30f

* start-up kick
ikick tank_p tank_n pulse(0 100u 10p 10p 10p 100p 1)
.ic v(i_p)={vdd} v(i_n)={vdd-0.4} v(o_p)={vdd} v(o_n)={vdd-0.4} v(od_p)={vdd} v(od_n)={vdd-0.4}
.tran 8p {tstop} 0 8p
.save v(tank_p) v(tank_n) v(vdd_vco)
.control
set wr_singlescale
run
let vd = v(tank_p) - v(tank_n)
let vv = v(vdd_vco)
wrdata ripple_osc.txt vd vv
.endc
.end
