* quad bench (signoff/gielo.toml, row quadrature; Gielo design review DR-8 and LR-4; Gielo architecture,
* Verification): the drawn div2q (extracted) with div2 on I and its identical dummy on Q, the equal routes, and
* the four lane buffers, each on its lane load.  A signoff deck: no model or cell lines; signoff adds the corner's
* models (with the sample's mismatch in the sample runs, none in the corner's own run), {vdd}, the extracted
* div2q and the schematics of div2 and outbuf; the two .include lines below are the top level's own wires and
* loads (signoff writes them into the deck).
* Tank: 0.82 V differential peak at common mode 0.4 vdd18 (the VCO's calibrated swing on vdd_vco/2) through the
* coil's impedance, at 4.8 GHz and then, phase-continuous from 18.5 ns, at 5.0 GHz: the ends of the output range in
* one run.  The lane buffers' AC coupling (C1 into the self-biased I1) starts from the operating point of a balanced
* input, and under mismatch settles from there with a time constant of about 3 ns (ss_cold, one sample, a design
* run of 30 ns at 5.0 GHz: the I-to-Ib spacing -15.1 ps from T/2 at 3 ns, -3.4 at 9 ns, -1.82 at 15 ns, -1.58 at
* 24 ns, -1.57 at 27 ns); so the 4.8 GHz window starts at 16 ns, and the 5.0 GHz window 4 ns after the step (the
* settled state hardly moves with frequency).
* vbn: an ideal 1 mA into 20 kit diode nfets 2/0.5, i.e. the bias cell's vbn_cml (one 2/0.5 diode at 50 uA)
* with its mismatch shrunk 4.5 times: the shared bias moves all four buffers and both latches together, so its
* mismatch moves no spacing and stays out of the buffers' own delay sigma (as in the outbuf deck).
* Measured at the far end of each lane load, at vdd/2, over four output cycles in each window:
*   spacing_error_ps   worst over both inputs of |spacing - T/4| for the four rising-edge spacings I->Q->Ib->Qb->I
*                      (T the output period, each spacing the mean of four cycles): the row quadrature
*   iq_skew_ps         worst over both inputs of the I-to-Q spacing's deviation from T/4 (mean of I->Q and
*                      Ib->Qb): read at the corner's own run, mismatch off (DR-8's test)
*   delay_i_ps, delay_ib_ps, delay_q_ps, delay_qb_ps
*                      each buffer's delay at 5.0 GHz, from its differential input crossing at the route's far end
*                      to its lane load's far end at vdd/2 (mean of four edges): their sigma over the samples is
*                      each buffer's delay sigma (DR-8's test)
* An input at which the chain does not divide (output period not two input periods to 0.5 %) or the rising
* edges do not come in the order I, Q, Ib, Qb prints no spacing_error_ps, so the row fails.
.option method=trap
.param f1=4.8e9
.param f2=5.0e9
.param tsw=18.5n
.include $ROOT/spice/routes.spice
.include $ROOT/spice/lane_load.spice

Vdd vdd18 0 {vdd}
Vdb vddb 0 {vdd}
Ibn vddb vbn 1m
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=20 m=20
* the tank: the coil's pi model tuned to 4.9 GHz by ctank, common mode 0.4 vdd through 5 kOhm a side, driven by
* a differential sine current of i1 then i2; the control block tunes ctank and sets i1 and i2 for a differential
* peak of amp at each input from .ac runs, so that div2q's kickback on its clock meets the tank's impedance
* (design review CR-8)
.include $ROOT/spice/coil.spice
.param amp=0.82
.csparam amp={amp}
.param ctank=0.5p
.param i1=1.5m
.param i2=1.5m
xcoil ck_p ck_n 0 coil
ctk ck_p ck_n {ctank}
rcmp ck_p cm 5k
rcmn ck_n cm 5k
vcm cm 0 {0.4*vdd}
iac ck_n ck_p dc 0 ac 1
Bdrv ck_n ck_p I = (time < {tsw} ? {i1} : {i2})*sin(2*pi*(time < {tsw} ? {f1}*time : {f1*tsw} + {f2}*(time - {tsw})))
Vf1 pf1 0 {f1}
Vf2 pf2 0 {f2}

Xdq ck_p ck_n i_p i_n q_p q_n vbn vdd18 0 div2q
* equal routes on all four wires (the top level's)
xri_p i_p ri_p 0 iq_route
xri_n i_n ri_n 0 iq_route
xrq_p q_p rq_p 0 iq_route
xrq_n q_n rq_n 0 iq_route
* the feedback divider on I, its identical dummy on Q; each of their outputs on 15 fF (fbbuf's input)
Xd2 ri_p ri_n o_p o_n vbn vdd18 0 div2
Xd2q rq_p rq_n od_p od_n vbn vdd18 0 div2
Cop o_p 0 15f
Con o_n 0 15f
Cdp od_p 0 15f
Cdn od_n 0 15f
* the four lane buffers as in the top level, each on its lane load
Xob_i ri_p ri_n ph_i vbn vdd18 0 outbuf
Xob_ib ri_n ri_p ph_ib vbn vdd18 0 outbuf
Xob_q rq_p rq_n ph_q vbn vdd18 0 outbuf
Xob_qb rq_n rq_p ph_qb vbn vdd18 0 outbuf
Xll_i ph_i 0 lane_load
Xll_ib ph_ib 0 lane_load
Xll_q ph_q 0 lane_load
Xll_qb ph_qb 0 lane_load
* start-up kick: the symmetric ring otherwise rests at its balanced point in simulation
Ikq q_p 0 pulse(0 1m 20p 10p 10p 60p 1)
Ik2i xd2.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)
Ik2q xd2q.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)

* 2 ps, 200 steps an output cycle: at 1 ps the worst spacing moved 0.001 ps and iq_skew 0.003 ps (ss_cold, 30 samples)
.tran 2p 25.5n 0 2p

.control
* tune the tank to 4.9 GHz with div2q's input on it, then the drive at each input; values cross the analyses'
* plots as variables
let ct0 = 1/((2*pi*4.9e9)^2*2e-9)
set ctv = "$&ct0"
alterparam ctank = $ctv
reset
ac lin 1 4.9e9 4.9e9
let yt = 1/(v(ck_p) - v(ck_n))
let ct1 = $ctv - imag(yt)/(2*pi*4.9e9)
set ctv = "$&ct1"
alterparam ctank = $ctv
reset
ac lin 1 4.8e9 4.8e9
let ia = amp/mag(v(ck_p) - v(ck_n))
set iav1 = "$&ia"
ac lin 1 5.0e9 5.0e9
let ia = amp/mag(v(ck_p) - v(ck_n))
set iav2 = "$&ia"
alterparam i1 = $iav1
alterparam i2 = $iav2
reset
run
let vh = v(vdd18)[0]/2
let vi = v(ri_p) - v(ri_n)
let vq = v(rq_p) - v(rq_n)
let fins = vector(2)
let fins[0] = v(pf1)[0]
let fins[1] = v(pf2)[0]
let tws = vector(2)
let tws[0] = 16e-9
let tws[1] = 22.5e-9
let errs = vector(2)
let skews = vector(2)
let oks = vector(2)
let tks = vector(2)
let k = 0
while k < 2
  let fv = fins[k]
  let t0 = tws[k]
  let t1w = t0 + 8/fv
  let vck = v(ck_p) - v(ck_n)
  meas tran tkmax max vck from=$&t0 to=$&t1w
  let tks[k] = tkmax
  * output period over four cycles at the I lane
  meas tran ta when v(xll_i.far)=$&vh rise=1 td=$&t0
  meas tran tb when v(xll_i.far)=$&vh rise=5 td=$&t0
  let tout = (tb - ta)/4
  let ratio = fv*tout
  * the four spacings I -> Q -> Ib -> Qb -> I, each summed over four cycles
  let s1 = 0
  let s2 = 0
  let s3 = 0
  let s4 = 0
  let order_ok = 1
  let n = 1
  while n < 5
    meas tran c0 when v(xll_i.far)=$&vh rise=$&n td=$&t0
    meas tran c1 when v(xll_q.far)=$&vh rise=1 td=$&c0
    meas tran c2 when v(xll_ib.far)=$&vh rise=1 td=$&c0
    meas tran c3 when v(xll_qb.far)=$&vh rise=1 td=$&c0
    meas tran c4 when v(xll_i.far)=$&vh rise=1 td=$&c3
    if c1 >= c2
      let order_ok = 0
    end
    if c2 >= c3
      let order_ok = 0
    end
    let s1 = s1 + (c1 - c0)
    let s2 = s2 + (c2 - c1)
    let s3 = s3 + (c3 - c2)
    let s4 = s4 + (c4 - c3)
    let n = n + 1
  end
  let q4 = tout/4
  let e1 = abs(s1/4 - q4)
  let e2 = abs(s2/4 - q4)
  let e3 = abs(s3/4 - q4)
  let e4 = abs(s4/4 - q4)
  let e = e1
  if e2 > e
    let e = e2
  end
  if e3 > e
    let e = e3
  end
  if e4 > e
    let e = e4
  end
  let errs[k] = e*1e12
  let skews[k] = abs((s1 + s3)/8 - q4)*1e12
  let ok = 0
  if abs(ratio - 2) < 0.01
    if order_ok > 0.5
      let ok = 1
    end
  end
  let oks[k] = ok
  let fmhz = fv/1e6
  echo "quad at $&fmhz MHz: output period $&tout s, the four spacings summed over 4 cycles $&s1 $&s2 $&s3 $&s4 s"
  echo "quad at $&fmhz MHz: divides $&ok (ratio $&ratio, rising edges in order $&order_ok)"
  let k = k + 1
end
* each buffer's delay at 5.0 GHz (the second window): input crossing at the route's far end to the lane load's
* far end
let d_i = 0
let d_ib = 0
let d_q = 0
let d_qb = 0
let n = 1
while n < 5
  meas tran a0 when vi=0 rise=$&n td=$&t0
  meas tran a1 when v(xll_i.far)=$&vh rise=1 td=$&a0
  let d_i = d_i + (a1 - a0)
  meas tran b0 when vi=0 fall=$&n td=$&t0
  meas tran b1 when v(xll_ib.far)=$&vh rise=1 td=$&b0
  let d_ib = d_ib + (b1 - b0)
  meas tran g0 when vq=0 rise=$&n td=$&t0
  meas tran g1 when v(xll_q.far)=$&vh rise=1 td=$&g0
  let d_q = d_q + (g1 - g0)
  meas tran h0 when vq=0 fall=$&n td=$&t0
  meas tran h1 when v(xll_qb.far)=$&vh rise=1 td=$&h0
  let d_qb = d_qb + (h1 - h0)
  let n = n + 1
end
let delay_i_ps = d_i/4*1e12
let delay_ib_ps = d_ib/4*1e12
let delay_q_ps = d_q/4*1e12
let delay_qb_ps = d_qb/4*1e12
let e0 = errs[0]
let e1 = errs[1]
let k0 = skews[0]
let k1 = skews[1]
let ok0 = oks[0]
let ok1 = oks[1]
let tk0 = tks[0]
let tk1 = tks[1]
echo "tank_swing_v_at_4800 = $&tk0"
echo "tank_swing_v_at_5000 = $&tk1"
echo "divides_4800 = $&ok0"
echo "divides_5000 = $&ok1"
echo "spacing_error_ps_at_4800 = $&e0"
echo "spacing_error_ps_at_5000 = $&e1"
echo "iq_skew_ps_at_4800 = $&k0"
echo "iq_skew_ps_at_5000 = $&k1"
echo "delay_i_ps = $&delay_i_ps"
echo "delay_ib_ps = $&delay_ib_ps"
echo "delay_q_ps = $&delay_q_ps"
echo "delay_qb_ps = $&delay_qb_ps"
if ok0*ok1 > 0.5
  let worst = e0
  if e1 > worst
    let worst = e1
  end
  let wskew = k0
  if k1 > wskew
    let wskew = k1
  end
  echo "spacing_error_ps = $&worst"
  echo "iq_skew_ps = $&wskew"
end
.endc
.end
