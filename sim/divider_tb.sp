* divider bench (signoff/div2q.toml, row iq_error): the drawn div2q alone, extracted, with the loads it drives.
* Replaces the first cut's schematic-only div2q deck (its schematic figures: `signoff sim ... divider --schematic`): the tank
* (0.82 V differential peak, common mode 0.4 vdd18) at 4.2, 4.9 and 5.7 GHz through the coil's impedance; each output through spice/routes.spice's iq_route (the wire outside the
* block) to div2 (I) or its identical dummy (Q), each div2 output on 15 fF (fbbuf's input), and two outbuf inputs
* of 15 fF on the far end of every wire.  vbn: an ideal 50 uA into a kit diode nfet 2/0.5 (the bias cell's
* vbn_cml).  A signoff deck: no include lines; signoff adds the corner's models, {vdd}, the extracted div2q, and
* div2 and iq_route from [spice] include.
* For each input it checks that div2q divides (output period two input periods to 0.5 %, each output swinging
* at least 0.15 V) and measures the four I/Q spacings (I rise -> next Q crossing -> I fall -> next Q crossing ->
* I rise), each the mean of 8 output cycles after 20 cycles of settling, against a quarter output period.
* Prints per input (_0, _1, _2 for 4.2, 4.9, 5.7 GHz): fout_ghz_, ratio_, swing_i_v_, swing_q_v_, divides_, and
* iq_error_ps_at_<MHz> (worst of the four spacings' deviations); then iq_error_ps, the worst over the three inputs, only if div2q divided at all
* three (an input at which it does not divide prints no figure, so the row fails).
.option method=trap
.param amp=0.82
.param fin=4.9e9

Vdd vdd18 0 {vdd}
* the loads on their own supply, so that div2q's current is measured alone
Vdd2 vdd2 0 {vdd}
Vdb vddb 0 {vdd}
Ibn vddb vbn 50u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
.csparam amp={amp}
* tank: the coil's pi model (spice/coil.spice, from the configuration's spice include) tuned to fin by ctank,
* common mode 0.4 vdd (vdd_vco/2) through 5 kOhm a side, driven by a differential sine current of iamp.  The
* control block tunes ctank and sets iamp for a differential peak of amp from .ac runs at fin, so that div2q's
* kickback on its clock meets the tank's impedance (design review CR-8)
.param ctank=0.5p
.param iamp=1.5m
xcoil ck_p ck_n 0 coil
ctk ck_p ck_n {ctank}
rcmp ck_p cm 5k
rcmn ck_n cm 5k
vcm cm 0 {0.4*vdd}
idrv ck_n ck_p dc 0 ac 1 sin(0 {iamp} {fin} 0 0 0)
Vfin pfin 0 {fin}

Xdut ck_p ck_n i_p i_n q_p q_n vbn vdd18 0 div2q
* the equal wires outside the block
xri_p i_p ri_p 0 iq_route
xri_n i_n ri_n 0 iq_route
xrq_p q_p rq_p 0 iq_route
xrq_n q_n rq_n 0 iq_route
* I drives the real div2 (its output into fbbuf, 15 fF a wire); Q drives an identical dummy
Xd2i ri_p ri_n oi_p oi_n vbn vdd2 0 div2
Xd2q rq_p rq_n oq_p oq_n vbn vdd2 0 div2
Cfip oi_p 0 15f
Cfin oi_n 0 15f
Cfqp oq_p 0 15f
Cfqn oq_n 0 15f
* two outbuf inputs (15 fF each) on the far end of every wire
Cip ri_p 0 30f
Cin ri_n 0 30f
Cqp rq_p 0 30f
Cqn rq_n 0 30f
* start-up kick: the symmetric ring otherwise rests at its balanced point in simulation
Ikq q_p 0 pulse(0 1m 20p 10p 10p 60p 1)
Ik2i xd2i.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)
Ik2q xd2q.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)

.tran 1p 16n 0 1p

.control
let errs = vector(3)
let oks = vector(3)
let fouts = vector(3)
let ratios = vector(3)
let swis = vector(3)
let swqs = vector(3)
let k = 0
let cts = vector(3)
let tsws = vector(3)
foreach f 4.2e9 4.9e9 5.7e9
  * tune the tank to f with div2q's input on it, then set the drive for a peak of amp; values cross the
  * analyses' plots as variables
  let w = 2*pi*$f
  let ct0 = 1/(w*w*2e-9)
  set ctv = "$&ct0"
  alterparam fin = $f
  alterparam ctank = $ctv
  reset
  ac lin 1 $f $f
  let yt = 1/(v(ck_p) - v(ck_n))
  let ct1 = $ctv - imag(yt)/(2*pi*$f)
  set ctv = "$&ct1"
  alterparam ctank = $ctv
  reset
  ac lin 1 $f $f
  let ia = amp/mag(v(ck_p) - v(ck_n))
  set iav = "$&ia"
  alterparam iamp = $iav
  reset
  run
  let cts[k] = $ctv*1e12
  let fv = v(pfin)[0]
  let vi = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  * output period over 8 cycles after 20 of settling
  meas tran ta when vi=0 rise=20
  meas tran tb when vi=0 rise=28
  let tout = (tb - ta)/8
  let ratio = fv*tout
  meas tran imax max v(i_p) from=ta to=tb
  meas tran imin min v(i_p) from=ta to=tb
  meas tran qmax max v(q_p) from=ta to=tb
  meas tran qmin min v(q_p) from=ta to=tb
  let swi = imax - imin
  let vck = v(ck_p) - v(ck_n)
  meas tran tkmax max vck from=ta to=tb
  let tsws[k] = tkmax
  let swq = qmax - qmin
  * the four spacings, each summed over the 8 cycles
  let s1 = 0
  let s2 = 0
  let s3 = 0
  let s4 = 0
  let order_ok = 1
  let n = 20
  while n < 28
    meas tran t0 when vi=0 rise=$&n
    meas tran t1 when vq=0 cross=1 td=$&t0
    meas tran t2 when vi=0 fall=1 td=$&t0
    meas tran t3 when vq=0 cross=1 td=$&t2
    meas tran t4 when vi=0 rise=1 td=$&t2
    if t1 >= t2
      let order_ok = 0
    end
    if t3 >= t4
      let order_ok = 0
    end
    let s1 = s1 + (t1 - t0)
    let s2 = s2 + (t2 - t1)
    let s3 = s3 + (t3 - t2)
    let s4 = s4 + (t4 - t3)
    let n = n + 1
  end
  let q4 = tout/4
  let e1 = abs(s1/8 - q4)
  let e2 = abs(s2/8 - q4)
  let e3 = abs(s3/8 - q4)
  let e4 = abs(s4/8 - q4)
  let e12 = e1
  if e2 > e12
    let e12 = e2
  end
  if e3 > e12
    let e12 = e3
  end
  if e4 > e12
    let e12 = e4
  end
  let errs[k] = e12*1e12
  let fout_ghz = 1/tout/1e9
  let ok = 0
  if abs(ratio - 2) < 0.01
    if swi > 0.15
      if swq > 0.15
        if order_ok > 0.5
          let ok = 1
        end
      end
    end
  end
  let oks[k] = ok
  let fouts[k] = fout_ghz
  let ratios[k] = ratio
  let swis[k] = swi
  let swqs[k] = swq
  let fmhz = fv/1e6
  echo "divider at $&fmhz MHz: the four spacings summed over 8 cycles $&s1 $&s2 $&s3 $&s4 s, a quarter period $&q4 s"
  let k = k + 1
end
foreach j 0 1 2
  let fo = fouts[$j]
  let ra = ratios[$j]
  let si = swis[$j]
  let sq = swqs[$j]
  let ok = oks[$j]
  let ctp = cts[$j]
  let tks = tsws[$j]
  echo "tank_c_pf_$j = $&ctp"
  echo "tank_swing_v_$j = $&tks"
  echo "fout_ghz_$j = $&fo"
  echo "ratio_$j = $&ra"
  echo "swing_i_v_$j = $&si"
  echo "swing_q_v_$j = $&sq"
  echo "divides_$j = $&ok"
end
let e0 = errs[0]
let e1 = errs[1]
let e2 = errs[2]
echo "iq_error_ps_at_4200 = $&e0"
echo "iq_error_ps_at_4900 = $&e1"
echo "iq_error_ps_at_5700 = $&e2"
let allok = oks[0]*oks[1]*oks[2]
echo "divides_all = $&allok"
if allok > 0.5
  let worst = e0
  if e1 > worst
    let worst = e1
  end
  if e2 > worst
    let worst = e2
  end
  echo "iq_error_ps = $&worst"
end
.endc
.end
