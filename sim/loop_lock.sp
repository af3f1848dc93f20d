* loop_lock: the whole loop on transistors (spice/gielo_pll.spice), started in lock.  vctrl and the filter's
* inner node start at the lock voltage, the tank gets a small differential kick about its own common mode and
* the dividers one state.  The pump stays off (cp_en low) for a pre-roll while the oscillator, LDO and dividers
* settle; the reference runs all along, its edges placed the settled offset before the feedback edges that a
* probe run of this deck (reference and pump off) found.  cp_en rises half a reference period before the first
* counted edge; ten reference cycles follow.  All four phases drive their lane loads.
.include header.spice
.include cells.spice
.include coil.spice
.include routes.spice
.include lane_load.spice
.include gielo_pll.spice
.param fref=153.125e6
.param tref1=1
.param ten=1
.param vc=0.65
.param vz=0.65
.param band3=1
.param band2=0
.param band1=0
.param band0=0
.param tail1=0
.param tail0=1
.param tstop=80n
* start of the power window: the fifth counted reference edge
.param tpw=0
.csparam tpw={tpw}
.csparam tstop={tstop}
* the tank's own common mode at the operating point (from an op of this deck without the tank's .ic)
.param tcm=0.75
.option method=trap klu
vdd vdd18 0 {vdd}
vref refclk 0 pulse(0 {vdd} {tref1-15p} 30p 30p {0.5/fref-30p} {1/fref})
vb3 b3 0 {band3*vdd}
vb2 b2 0 {band2*vdd}
vb1 b1 0 {band1*vdd}
vb0 b0 0 {band0*vdd}
vt1 t1 0 {tail1*vdd}
vt0 t0 0 {tail0*vdd}
von on 0 {vdd}
vcpen cpen 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
voff off 0 0
xtop vdd18 0 refclk ph_i ph_q ph_ib ph_qb perr amp_ok fb b3 b2 b1 b0 t1 t0 on off on on cpen off gielo_core
.ic v(xtop.vctrl)={vc} v(xtop.xlf.nz)={vz}
+ v(xtop.i_p)={vdd} v(xtop.i_n)={vdd-0.4} v(xtop.o_p)={vdd} v(xtop.o_n)={vdd-0.4}
+ v(xtop.od_p)={vdd} v(xtop.od_n)={vdd-0.4} v(xtop.up)=0 v(xtop.dn)=0
.ic v(xtop.tank_p)={tcm+0.025} v(xtop.tank_n)={tcm-0.025}
* only what the bench reads
.save v(refclk) v(fb) v(xtop.vctrl) i(vdd)
+ i(v.xtop.vpw_bias) i(v.xtop.vpw_ldo) i(v.xtop.vpw_pfd) i(v.xtop.vpw_cp) i(v.xtop.vpw_pkdet)
+ i(v.xtop.vpw_div2q) i(v.xtop.vpw_div2) i(v.xtop.vpw_fbbuf) i(v.xtop.vpw_tspc8)
+ i(v.xtop.vpw_outbuf_i) i(v.xtop.vpw_outbuf_ib) i(v.xtop.vpw_outbuf_q) i(v.xtop.vpw_outbuf_qb)
.tran 4p {tstop} 0 4p
.control
run
wrdata lock_wave.txt v(refclk) v(fb) v(xtop.vctrl) i(vdd)
* supply current of each block over the power window
foreach block bias ldo pfd cp pkdet div2q div2 fbbuf tspc8 outbuf_i outbuf_ib outbuf_q outbuf_qb
meas tran ipw_$block avg i(v.xtop.vpw_$block) from=$&tpw to=$&tstop
end
.endc
.end
