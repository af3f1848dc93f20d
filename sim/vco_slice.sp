* vco_slice: the transistor VCO with its coil and the tank's real loads (div2q and pkdet inputs), on its own LDO
* and bias, at one band, tail code and control voltage.  Figures: freq_ghz (from 10 periods of the differential
* tank voltage once settled: ta, tb), swing_v (vpk, peak of v(tank_p) - v(tank_n)), ivco_ma (iavg, the LDO's
* output current).  A point that does not oscillate has no ta, tb: the script records it as dead.
* The script sets the .param lines; vctrl is forced by a source, the pump and filter are absent.  The run
* length tstop: 20 ns for the loop's fit; 10 ns for the blocks' sweep and the presets, which then read about
* 6 MHz high (the varactor gates' bias settles slowly after start-up: docs/failures.md).
.include header.spice
.include cells.spice
.include coil.spice
.include routes.spice
.param band3=1
.param band2=0
.param band1=0
.param band0=0
.param tail1=0
.param tail0=1
.param vctrl=0.65
.param tstop=20n
.csparam tstop={tstop}
.option method=trap klu
vdd vdd18 0 {vdd}
vctl vctrl 0 {vctrl}
vb3 b3 0 {band3*vdd}
vb2 b2 0 {band2*vdd}
vb1 b1 0 {band1*vdd}
vb0 b0 0 {band0*vdd}
vt1 t1 0 {tail1*vdd}
vt0 t0 0 {tail0*vdd}
von on 0 {vdd}
voff off 0 0
xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
* the pump's reference input, idle here: the pump cell itself with en and hold low
xcp off vdd18 off vdd18 off off vmid icp_ref vcp vdd18 0 cp
cvcp vcp 0 1p
xldo on vref_ldo vdd18 vdd_vco_in 0 ldo
vimeas vdd_vco_in vdd_vco 0
xvco tank_p tank_n vctrl b3 b2 b1 b0 t1 t0 vbv0 vbv1 vbv2 on vdd_vco 0 vco
xcoil tank_p tank_n 0 coil
xpk tank_p tank_n on vref_pk amp_ok vdd18 0 pkdet
xdq tank_p tank_n i_p i_n q_p q_n vbn_cml vdd18 0 div2q
* div2q's loads: each wire's route, then a div2 (or its dummy) and two outbuf inputs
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
* start-up: a 10 fC differential kick, so the operating point keeps the tank's own common mode
ikick tank_p tank_n pulse(0 100u 10p 10p 10p 100p 1)
.ic v(i_p)={vdd} v(i_n)={vdd-0.4} v(o_p)={vdd} v(o_n)={vdd-0.4} v(od_p)={vdd} v(od_n)={vdd-0.4}
.tran 4p {tstop} 0 4p
.control
run
let vd = v(tank_p) - v(tank_n)
let t1 = tstop - 3.5e-9
let t2 = tstop - 2e-9
meas tran ta when vd=0 rise=1 td=$&t1
meas tran tb when vd=0 rise=11 td=$&t1
meas tran vpk max vd from=$&t2 to=$&tstop
meas tran iavg avg i(vimeas) from=$&t2 to=$&tstop
.endc
.end
