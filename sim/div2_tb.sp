* div2 bench: the CML divide-by-two driven as in the loop (Gielo architecture, div2 row): div2q clocked by ideal
* tank sines (0.82 V differential peak, common mode 0.4 vdd18), its four outputs through spice/routes.spice's
* iq_route, div2 on I with fbbuf and tspc8 behind it, an identical dummy div2 and fbbuf on Q, and the four
* outbufs with their lane loads on the routes' far ends.  vbn: an ideal 50 uA into a kit diode nfet 2/0.5, as
* the bias cell's vbn_cml at tt.  Tank 4.2, 4.8, 5.2 and 5.7 GHz: div2q's outputs at 2.1 to 2.85 GHz, the
* range the band search visits over corners.  For each input frequency X (div2q's output, in MHz)
* it prints div2_ok_fX (1: div2's output period is two input periods to 0.5 %, over four output periods
* from 6 ns, and its single-ended swing exceeds 0.2 V), div2_ratio_, div2_swing_v_ and div2_pair_mw_ (div2 and
* its dummy, on their own supply); then div2_ok_min, 0 if any frequency failed.
.include header.spice
.include cells.spice
.include routes.spice
.include lane_load.spice
.option method=trap
.param amp=0.82
.param fin=4.9e9
Vdd vdd18 0 {vdd}
Vd2 vdd2 0 {vdd}
Vdb vddb 0 {vdd}
Ibn vddb vbn 50u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
Vckp ck_p 0 sin({0.4*vdd} {amp/2} {fin} 0 0 0)
Vckn ck_n 0 sin({0.4*vdd} {amp/2} {fin} 0 0 180)
Vf pf 0 {fin}
xdq ck_p ck_n i_p i_n q_p q_n vbn vdd18 0 div2q
xri_p i_p ri_p 0 iq_route
xri_n i_n ri_n 0 iq_route
xrq_p q_p rq_p 0 iq_route
xrq_n q_n rq_n 0 iq_route
* the dividers under test on their own supply, so that their power is measured alone
xd2 ri_p ri_n o_p o_n vbn vdd2 0 div2
xd2q rq_p rq_n od_p od_n vbn vdd2 0 div2
xfbb o_p o_n fbck vbn vdd18 0 fbbuf
xdfb od_p od_n fbck_dummy vbn vdd18 0 fbbuf
xts fbck fb vdd18 0 tspc8
xob_i ri_p ri_n ph_i vbn vdd18 0 outbuf
xob_ib ri_n ri_p ph_ib vbn vdd18 0 outbuf
xob_q rq_p rq_n ph_q vbn vdd18 0 outbuf
xob_qb rq_n rq_p ph_qb vbn vdd18 0 outbuf
xll_i ph_i 0 lane_load
xll_ib ph_ib 0 lane_load
xll_q ph_q 0 lane_load
xll_qb ph_qb 0 lane_load
* start-up kicks: a symmetric CML ring otherwise rests at its balanced point in simulation
Ikq q_p 0 pulse(0 1m 20p 10p 10p 60p 1)
Ik2 xd2.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)
Ik2q xd2q.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)
.tran 1p 10n 0 1p
.control
set okmin = 1
foreach ftank 4.2e9 4.8e9 5.2e9 5.7e9
  alterparam fin = $ftank
  reset
  run
  let fo = v(pf)[0]/2
  let vo = v(o_p) - v(o_n)
  let tw = 6e-9
  meas tran t1 when vo=0 rise=1 td=$&tw
  meas tran t2 when vo=0 rise=5 td=$&tw
  meas tran omax max v(o_p) from=$&tw to=10n
  meas tran omin min v(o_p) from=$&tw to=10n
  let ratio = fo*(t2-t1)/4
  let sw = omax - omin
  let ok = 0
  if abs(ratio - 2) < 0.01
    if sw > 0.2
      let ok = 1
    end
  end
  if ok < 0.5
    set okmin = 0
  end
  meas tran id2 avg i(vd2) from=$&tw to=10n
  let pw = -id2*v(vdd2)[0]*1e3
  let tag = floor(fo/1e6 + 0.5)
  echo "div2_ratio_f$&tag = $&ratio"
  echo "div2_swing_v_f$&tag = $&sw"
  echo "div2_pair_mw_f$&tag = $&pw"
  echo "div2_ok_f$&tag = $&ok"
end
echo "div2_ok_min = $okmin"
.endc
.end
