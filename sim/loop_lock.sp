* loop_lock: the whole loop on transistors (spice/gielo_pll.spice), started in lock
* The pump is enabled and biased from the operating point, because its UP source's gate filter (RF, CF) takes
* about 1.4 us to settle after en rises. Until the first counted edge every reference edge is placed the settled
* offset before its feedback edge in the probe run (reference and pump off), so the pump stays at its lock offset
* through the pre-roll (sim/loop.py writes vpre). hold is left low, since it would tie vctrl to vmid.
.include header.spice
.include cells.spice
.include coil.spice
.include routes.spice
.include lane_load.spice
.include gielo_pll.spice
.param fref=153.125e6
.param tref1=1
.param cpen=1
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
* reference, periodic from the first counted edge, pre-roll edges in vpre
vref refclk rpre pulse(0 {vdd} {tref1-15p} 30p 30p {0.5/fref-30p} {1/fref})
vpre rpre 0 0
vb3 b3 0 {band3*vdd}
vb2 b2 0 {band2*vdd}
vb1 b1 0 {band1*vdd}
vb0 b0 0 {band0*vdd}
vt1 t1 0 {tail1*vdd}
vt0 t0 0 {tail0*vdd}
von on 0 {vdd}
vcpen cpen 0 {cpen*vdd}
voff off 0 0
xtop vdd18 0 refclk ph_i ph_q ph_ib ph_qb perr amp_ok fb b3 b2 b1 b0 t1 t0 on off on on cpen off gielo_core
.ic v(xtop.vctrl)={vc} v(xtop.xlf.nz)={vz}
+ v(xtop.i_p)={vdd} v(xtop.i_n)={vdd-0.4} v(xtop.o_p)={vdd} v(xtop.o_n)={vdd-0.4}
+ v(xtop.od_p)={vdd} v(xtop.od_n)={vdd-0.4} v(xtop.up)=0 v(xtop.dn)=0
.ic v(xtop.tank_p)={tcm+0.025} v(xtop.tank_n)={tcm-0.025}
* PFD latches as between pulses. fb is high at the operating point, which left DN's latch armed, and with the
* pump on from there DN ran from 0.15 ns to the first reference edge (265 fC, vctrl 160 mV down at tt).
.ic v(xtop.xpfd.ua)=0 v(xtop.xpfd.ub)={vdd} v(xtop.xpfd.uc)=0 v(xtop.xpfd.db)=0 v(xtop.xpfd.dc)={vdd}
* only what the bench reads
.save v(refclk) v(fb) v(xtop.vctrl) i(vdd)
+ i(v.xtop.vpw_bias) i(v.xtop.vpw_ldo) i(v.xtop.vpw_pfd) i(v.xtop.vpw_cp) i(v.xtop.vpw_pkdet)
+ i(v.xtop.vpw_div2q) i(v.xtop.vpw_div2) i(v.xtop.vpw_fbbuf) i(v.xtop.vpw_tspc8)
+ i(v.xtop.vpw_outbuf_i) i(v.xtop.vpw_outbuf_ib) i(v.xtop.vpw_outbuf_q) i(v.xtop.vpw_outbuf_qb)
+ @m.xtop.xcp.xmps.msky130_fd_pr__pfet_01v8[id] @m.xtop.xcp.xmns.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xcp.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xtop.xcp.xmnsw1.msky130_fd_pr__nfet_01v8[id]
.tran 4p {tstop} 0 4p
.control
run
wrdata lock_wave.txt v(refclk) v(fb) v(xtop.vctrl) i(vdd)
* the pump's UP source and DN sink, and its two switches to vctrl
wrdata lock_pump.txt @m.xtop.xcp.xmps.msky130_fd_pr__pfet_01v8[id] @m.xtop.xcp.xmns.msky130_fd_pr__nfet_01v8[id] @m.xtop.xcp.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xtop.xcp.xmnsw1.msky130_fd_pr__nfet_01v8[id]
* supply current of each block over the power window
foreach block bias ldo pfd cp pkdet div2q div2 fbbuf tspc8 outbuf_i outbuf_ib outbuf_q outbuf_qb
meas tran ipw_$block avg i(v.xtop.vpw_$block) from=$&tpw to=$&tstop
end
.endc
.end
