* div2q bench: the quadrature CML divide-by-two clocked by ideal tank sines, with its real loads:
* a div2 on I and an identical dummy div2 on Q, two outbuf inputs (15 fF a wire each) and 20 fF of route
* on every output wire.  vbn from an ideal 50 uA into a kit diode nfet 2/0.5 (the bias cell's vbn_cml).
* Prints fout_ghz, iq_error_ps (I-to-Q rising-edge delay minus T/4, mean of 8 cycles), the swing and
* common mode of I and Q, div2q's supply current and power, and the load each ck pin puts on the tank (ck_load_ff).
.include header.spice
.include cells.spice
.option method=trap
.param amp=0.82
.param fin=4.9e9
.param tstop=16n
.param tstep=1p

Vdd vdd18 0 {vdd}
* the two div2 loads on their own supply, so that div2q's current is measured alone
Vdd2 vdd2 0 {vdd}
Vss vss 0 0
Ibn 0 vbn 50u
XMbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
* tank: common mode 0.4 vdd (vdd_vco/2), differential peak amp
Vckp ck_p 0 sin({0.4*vdd} {amp/2} {fin} 0 0 0)
Vckn ck_n 0 sin({0.4*vdd} {amp/2} {fin} 0 0 180)
Vfin pfin 0 {fin}
Vamp pamp 0 {amp}
Vdv pvdd 0 {vdd}

Xdut ck_p ck_n i_p i_n q_p q_n vbn vdd18 vss div2q
* I drives the real div2 (its output into fbbuf, 15 fF a wire); Q drives an identical dummy
Xd2i i_p i_n oi_p oi_n vbn vdd2 vss div2
Xd2q q_p q_n oq_p oq_n vbn vdd2 vss div2
Cfip oi_p 0 15f
Cfin oi_n 0 15f
Cfqp oq_p 0 15f
Cfqn oq_n 0 15f
* two outbuf inputs (15 fF each) and 20 fF of route on every wire
Cip i_p 0 50f
Cin i_n 0 50f
Cqp q_p 0 50f
Cqn q_n 0 50f
* start-up kick: the symmetric ring otherwise rests at its balanced point in simulation
Ikq q_p 0 pulse(0 1m 20p 10p 10p 60p 1)
Ik2i xd2i.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)
Ik2q xd2q.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)

.tran {tstep} {tstop} 0 {tstep}

.control
run
let f = v(pfin)[0]
let a = v(pamp)[0]
let vdd_v = v(pvdd)[0]
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
* output period from I over 8 cycles late in the run
meas tran ti1 when vi=0 rise=20
meas tran ti2 when vi=0 rise=28
let tout = (ti2 - ti1)/8
let fout_ghz = 1/tout/1e9
let ratio = f*tout
* the real div2 on I must divide again
let vo = v(oi_p) - v(oi_n)
meas tran to1 when vo=0 rise=10
meas tran to2 when vo=0 rise=14
let fdiv2_ghz = 4/(to2 - to1)/1e9
* I-to-Q delay: first Q rising edge after each I rising edge, mean over the same 8 cycles
meas tran tq1 when vq=0 rise=1 td=$&ti1
meas tran tq2 when vq=0 rise=1 td=$&ti2
meas tran tqa when vq=0 rise=20
meas tran tqb when vq=0 rise=28
let dly = ((tq1 - ti1) + (tq2 - ti2))/2
let iq_error_ps = (dly - tout/4)*1e12
let iq_error_b_ps = ((tqb - tqa)/8 - tout)*1e12
* swing of each side and common mode
meas tran imax max v(i_p) from=ti1 to=ti2
meas tran imin min v(i_p) from=ti1 to=ti2
meas tran qmax max v(q_p) from=ti1 to=ti2
meas tran qmin min v(q_p) from=ti1 to=ti2
let swing_i_v = imax - imin
let swing_q_v = qmax - qmin
let cm_below_vdd_v = vdd_v - (imax + imin)/2
* div2q supply (its clock bias divider included; vbn is the bench's)
meas tran iavg avg vdd#branch from=ti1 to=ti2
let supply_ma = -iavg*1e3
let power_mw = supply_ma*vdd_v
meas tran i2avg avg vdd2#branch from=ti1 to=ti2
let div2_pair_mw = -i2avg*1e3*vdd_v
* tank load of a ck pin: the quadrature part of its current at fin, over 16 input cycles
let icq = -vckp#branch*cos(2*pi*f*time)
let icp = -vckp#branch*sin(2*pi*f*time)
let tw = 16/f
meas tran qint integ icq from=ti1 to=$&ti1+$&tw
meas tran pint integ icp from=ti1 to=$&ti1+$&tw
let ck_load_ff = 2*qint/tw/(2*pi*f*a/2)*1e15
let ck_load_r_kohm = (a/2)/(2*pint/tw)/1e3
print fout_ghz fdiv2_ghz ratio iq_error_ps iq_error_b_ps swing_i_v swing_q_v cm_below_vdd_v supply_ma power_mw div2_pair_mw ck_load_ff ck_load_r_kohm
.endc
.end
