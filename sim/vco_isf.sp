* vco_isf: the transistor VCO's impulse sensitivity function and its supply pushing, for the noise budget
* (model/budget.py).  The VCO with its coil and the tank's real loads (div2q with its routes and divider loads,
* pkdet), as in sim/vco_slice.sp, but on an ideal vdd_vco (the regulator's noise is counted on its own) and
* with vbv from the bias cell.  Three runs of this deck, same time grid:
*   clean:  qkick = 0, dvdd = 0: the reference waveform, and the cycle's bias points;
*   kicked: nk small charge kicks of qkick into tank_p, dtk apart (a non-integer number of periods, so that
*           their phases spread over the cycle); each kick's lasting phase shift against the clean run is
*           Gamma(x)/q_max at its phase x (Hajimiri-Lee);
*   supply: no kicks, vdd_vco steps by dvdd at tsup: the frequency change against the clean run over the same
*           windows is the pushing at offsets above the bias filters' corners (the varactor gates and vbv follow
*           the tank's common mode through their MIMs at once, so a DC sweep would give the wrong figure).
* 4 ps steps at most (about 50 a cycle), with the kick's own breakpoints: at 2 ps the jitter moved 0.001 ps.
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
.param vddv=1.44
.param qkick=0
.param tk0=15n
.param dtk=2.2n
.param nk=24
.param dvdd=0
.param tsup=20n
.param tstop=70n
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
* the pump's reference input, idle here as in the slice
xcp off vdd18 off vdd18 off off vmid icp_ref vcp vdd18 0 cp
cvcp vcp 0 1p
* ideal regulated supply, with the optional step; vimeas measures the core's current
vsup vdd_vco_in 0 pwl(0 {vddv} {tsup} {vddv} {tsup+100p} {vddv+dvdd})
vimeas vdd_vco_in vdd_vco 0
xvco tank_p tank_n vctrl b3 b2 b1 b0 t1 t0 vbv0 vbv1 vbv2 on vdd_vco 0 vco
xcoil tank_p tank_n 0 coil
xpk tank_p tank_n on vref_pk amp_ok vdd18 0 pkdet
xdq tank_p tank_n i_p i_n q_p q_n vbn_cml vdd18 0 div2q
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
* start-up: a 10 fC differential kick, as in the slice
istart tank_p tank_n pulse(0 100u 10p 10p 10p 100p 1)
* the ISF kicks: charge qkick into tank_p, 3 ps rise, 2 ps flat, 3 ps fall (5 ps of full current), nk of them;
* with qkick = 0 the source still sets the same breakpoints, so all three runs share the kicks' time points
ikick 0 tank_p pulse(0 {qkick/5p} {tk0} 3p 3p 2p {dtk} {nk})
.ic v(i_p)={vdd} v(i_n)={vdd-0.4} v(o_p)={vdd} v(o_n)={vdd-0.4} v(od_p)={vdd} v(od_n)={vdd-0.4}
.save v(tank_p) v(tank_n) i(vimeas)
.tran 4p {tstop} 0 4p
.control
run
* the script appends the core's internal gates (an AC-coupled core) to this line and to .save
wrdata isf_wave.txt v(tank_p) v(tank_n) i(vimeas)
.endc
.end
