* outbuf bench: one lane buffer driven as div2q drives it, loaded by its lane load.
* Input: ideal CML sines at fin, each side vdd - 0.25 V common mode and 0.45 V peak to peak (div2q's I output
* at 2.45 GHz: 0.45 V at tt, 0.51 V at ss_cold, 0.25 to 0.26 V below vdd18), DC coupled.
* vbn: an ideal ibn into a kit diode nfet 2/0.5, as the bias cell's vbn_cml (50 uA at tt).
* Load: spice/lane_load.spice (100 ohm, 150 fF of met3, four 30 fF lane inputs at the far end, node xl.far).
* Prints delay_ps (input differential rising crossing to the far end at vdd/2, mean of 4 edges), duty_pct
* (far end at vdd/2, mean of 4 cycles), 20-80 % rise/fall times at the far end, and power_mw of the buffer
* (its supply, the load's switching included; the bias diode is on its own supply).
.include header.spice
.include cells.spice
.include lane_load.spice
.param fin=2.45e9
.param vcm='vdd-0.25'
.param va=0.225
.param ibn=50u
.option method=trap
vdd vdd18 0 {vdd}
vdb vddb 0 {vdd}
ibn vddb vbn {ibn}
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
vp in_p 0 sin({vcm} {va} {fin} 0 0 0)
vn in_n 0 sin({vcm} {va} {fin} 0 0 180)
vf pf 0 {fin}
x1 in_p in_n out vbn vdd18 0 outbuf
xl out 0 lane_load
.tran {1/fin/200} {40/fin}
.control
run
let f = v(pf)[0]
let vd = v(in_p) - v(in_n)
let vh = v(vdd18)[0]/2
let t0 = 30/f - 0.1/f
* four input rising crossings and the far end's next rising and falling crossings
meas tran ti1 when vd=0 rise=1 td=$&t0
meas tran ti2 when vd=0 rise=2 td=$&t0
meas tran ti3 when vd=0 rise=3 td=$&t0
meas tran ti4 when vd=0 rise=4 td=$&t0
meas tran tr1 when v(xl.far)=$&vh rise=1 td=$&t0
meas tran tr2 when v(xl.far)=$&vh rise=2 td=$&t0
meas tran tr3 when v(xl.far)=$&vh rise=3 td=$&t0
meas tran tr4 when v(xl.far)=$&vh rise=4 td=$&t0
meas tran tr5 when v(xl.far)=$&vh rise=5 td=$&t0
meas tran tf1 when v(xl.far)=$&vh fall=1 td=tr1
meas tran tf2 when v(xl.far)=$&vh fall=1 td=tr2
meas tran tf3 when v(xl.far)=$&vh fall=1 td=tr3
meas tran tf4 when v(xl.far)=$&vh fall=1 td=tr4
let dly = ((tr1-ti1) + (tr2-ti2) + (tr3-ti3) + (tr4-ti4))/4
* the delay is below one period here; fold it into one period should the first output edge precede the input's
let delay_ps = (dly - floor(dly*f)/f)*1e12
let duty_pct = ((tf1-tr1) + (tf2-tr2) + (tf3-tr3) + (tf4-tr4))/(tr5-tr1)*100
let per_ps = (tr5-tr1)/4*1e12
meas tran tra when v(xl.far)=$&vh rise=2 td=$&t0
let v2 = 0.2*v(vdd18)[0]
let v8 = 0.8*v(vdd18)[0]
meas tran trise trig v(xl.far) val=$&v2 rise=1 td=tr1 targ v(xl.far) val=$&v8 rise=1 td=tr1
meas tran tfall trig v(xl.far) val=$&v8 fall=1 td=tr1 targ v(xl.far) val=$&v2 fall=1 td=tr1
let trise_ps = (trise - floor(trise*f)/f)*1e12
let tfall_ps = (tfall - floor(tfall*f)/f)*1e12
meas tran ivdd avg i(vdd) from=tr1 to=tr5
let power_mw = -ivdd*v(vdd18)[0]*1e3
print delay_ps duty_pct per_ps trise_ps tfall_ps power_mw
.endc
.end
