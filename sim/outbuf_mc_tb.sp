* outbuf_mc_tb: one lane buffer under mismatch, for its delay sigma (row outbuf_sigma; Gielo design review, LR-4;
* Gielo architecture, outbuf row).  A signoff deck: it has no include lines, since signoff adds the corner's
* models with the sample's mismatch, its temperature, {vdd}, the seed and the cells' netlists.  Run it with
* `signoff sim CONFIG outbuf_mc --corner ss_cold` (30 samples a corner; about 3 s a run).
* Input: ideal CML sines at 2.45 GHz shaped like div2q's I output (0.45 V peak to peak a side, common mode
* 0.25 V below vdd18, DC coupled).  vbn: an ideal 1 mA into 20 kit diode nfets 2/0.5, i.e. the bias cell's
* vbn_cml (a 2/0.5 diode at 50 uA at tt) with its mismatch shrunk 4.5 times: the shared bias moves all four
* buffers together, so its mismatch moves no spacing and stays out of this row.  Load: the lane load, written
* here as in spice/lane_load.spice (a run folder holds only this deck).
* Prints delay_ps: input differential rising crossing to the far end of the load at vdd/2, mean of four
* rising edges (the delay is below one period).
.param fin=2.45e9
.option method=trap
vdd vdd18 0 {vdd}
vdb vddb 0 {vdd}
ibn vddb vbn 1m
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=20 m=20
vp in_p 0 sin({vdd-0.25} 0.225 {fin} 0 0 0)
vn in_n 0 sin({vdd-0.25} 0.225 {fin} 0 0 180)
x1 in_p in_n out vbn vdd18 0 outbuf
* lane load: 1 mm of met3 as three sections of 33.3 ohm and 50 fF, then four 30 fF lane inputs at far
r1 out w1 33.3
c1 w1 0 50f
r2 w1 w2 33.3
c2 w2 0 50f
r3 w2 far 33.4
c3 far 0 50f
cl far 0 120f
.tran {1/fin/200} {40/fin}
.control
run
let vd = v(in_p) - v(in_n)
let vh = v(vdd18)[0]/2
let t0 = 29.9/2.45e9
meas tran ti1 when vd=0 rise=1 td=$&t0
meas tran ti2 when vd=0 rise=2 td=$&t0
meas tran ti3 when vd=0 rise=3 td=$&t0
meas tran ti4 when vd=0 rise=4 td=$&t0
meas tran to1 when v(far)=$&vh rise=1 td=ti1
meas tran to2 when v(far)=$&vh rise=1 td=ti2
meas tran to3 when v(far)=$&vh rise=1 td=ti3
meas tran to4 when v(far)=$&vh rise=1 td=ti4
let delay_ps = ((to1-ti1) + (to2-ti2) + (to3-ti3) + (to4-ti4))/4*1e12
print delay_ps
.endc
.end
