* fbbuf bench: ideal CML sines at fin (each side vdd - 0.28 V common mode, 0.36 V peak to peak, DC coupled: the
* least that div2 gives, at ff_hot and 2.85 GHz in; 0.64 V at ss_cold),
* fbbuf driving tspc8's clock input (tspc8 on its own supply, so power_mw is fbbuf's alone), at 1.45 GHz, the
* top of the feedback path's range (Gielo architecture, fbbuf row).  vbn: an ideal ibn into a kit diode nfet
* 2/0.5, as the bias cell's vbn_cml (50 uA at tt); the diode is on its own supply.
* Prints duty_pct and delay_ps at out, rise/fall times (20-80 %), power_mw.
.include header.spice
.include cells.spice
.param fin=1.45e9
.param ibn=50u
.param vcm='vdd-0.28'
.param va=0.18
.option method=trap
vdd vdd18 0 {vdd}
vdd2 vdd2 0 {vdd}
vdb vddb 0 {vdd}
ibn vddb vbn {ibn}
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
vp in_p 0 sin({vcm} {va} {fin} 0 0 0)
vn in_n 0 sin({vcm} {va} {fin} 0 0 180)
x1 in_p in_n out vbn vdd18 0 fbbuf
* the real load: tspc8's first stage clock pins
x2 out fb vdd2 0 tspc8
.tran {1/fin/200} {48/fin}
* delay: input differential rising crossing at 20/fin to the next rising output crossing at vdd/2
* (the first-cut delay is below one period)
.meas tran tin when v(in_p)=v(in_n) rise=1 td={20/fin-0.1/fin}
.meas tran tout when v(out)={vdd/2} rise=1 td={20/fin-0.1/fin}
.meas tran delay_ps param='(tout-tin)*1e12'
.meas tran tout_f when v(out)={vdd/2} fall=1 td={20/fin-0.1/fin}
.meas tran duty_pct param='((tout_f-tout)*fin-floor((tout_f-tout)*fin))*100'
.meas tran trise trig v(out) val={0.2*vdd} rise=1 td={18/fin} targ v(out) val={0.8*vdd} rise=1 td={18/fin}
.meas tran tfall trig v(out) val={0.8*vdd} fall=1 td={18/fin} targ v(out) val={0.2*vdd} fall=1 td={18/fin}
* a window start inside an edge gives a negative span: fold it back by one period
.meas tran trise_ps param='(trise*fin-floor(trise*fin))/fin*1e12'
.meas tran tfall_ps param='(tfall*fin-floor(tfall*fin))/fin*1e12'
* the divider behind it: fb at fin/8
.meas tran tf1 when v(fb)={vdd/2} rise=2
.meas tran tf2 when v(fb)={vdd/2} rise=4
.meas tran fb_mhz param='2/(tf2-tf1)*1e-6'
.meas tran ivdd avg i(vdd) from={16/fin} to={24/fin}
.meas tran power_mw param='-ivdd*vdd*1e3'
.end
