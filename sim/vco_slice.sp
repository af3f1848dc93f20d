* vco_slice: the transistor VCO with its coil and the tank's real loads (div2q with its routes, div2 and its
* dummy, the outbuf inputs, and pkdet), on its own LDO.  sim/vco_sweep.py writes two files
* beside this deck and reads the waveform it leaves (vco_slice.txt: time, v(tank_p) - v(tank_n), the LDO's
* output current, amp_ok):
*   bias.spice  either the bias cell itself with the idle pump on its outputs (the operating-point run, which
*               gives the bias outputs' DC values), or those DC values as sources (every transient).  In lock
*               the filtered taps (vbv0..2, vref_ldo, vref_pk behind 8 MOhm and 3 pF) sit at their DC values;
*               a transient from an operating point knocks them through the varactor MIMs and they take about
*               30 us to come back (Gielo design review, LR-1), so a bench on the bias cell reads a drifting
*               oscillator.  Sources at the DC values give the settled state at once; no DC current flows
*               into a varactor gate, so those values are the bias cell's own.
*   stim.spice  vctrl, the tail bits and the band bits as sources, constant or piecewise-linear: one level a
*               point, or a staircase of levels (one run a tuning curve), or the tail stepped 0..3 as the
*               sequencer steps it; and a 1 fC differential kick at each later level.
* The start is a 10 fC differential current kick on the tank, so the operating point keeps the tank's own
* common mode (a .ic on the tank forces it elsewhere and the oscillator then drifts for tens of ns).
* trap, 4 ps steps: 50 a cycle at 5 GHz (Gielo architecture, Verification).
.include header.spice
.include override.spice
.include cells.spice
.include coil.spice
.include routes.spice
.param tstop=20n
.option method=trap klu
vdd vdd18 0 {vdd}
von on 0 {vdd}
voff off 0 0
.include stim.spice
.include bias.spice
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
* keep only what the sweep reads: with every node kept, a staircase run at 4 ps steps held about 3 GB, and ten
* such runs side by side (two a corner) ran the machine out of memory once div2q was extracted
.save v(tank_p) v(tank_n) i(vimeas) v(amp_ok)
.control
set wr_singlescale
run
let vd = v(tank_p) - v(tank_n)
let iv = i(vimeas)
let ok = v(amp_ok)
wrdata vco_slice.txt vd iv ok
.endc
.end
