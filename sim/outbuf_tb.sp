* outbuf bench: ideal CML sines at fin (each side vdd - 0.2 V common mode, 0.4 V peak to peak, DC coupled),
* outbuf driving lane_load (100 ohm, 150 fF of met3, four 30 fF lane inputs at the far end, node xl.far).
* Prints delay_ps (input differential crossing to the far end at vdd/2), duty_pct and 20-80 % rise/fall
* times at the far end, power_mw of the buffer (its supply, the load's switching included).
.include header.spice
.include cells.spice
.include lane_load.spice
.param fin=2.5e9
.param vcm='vdd-0.2'
.param va=0.2
.option method=trap
vdd vdd18 0 {vdd}
vp in_p 0 sin({vcm} {va} {fin} 0 0 0)
vn in_n 0 sin({vcm} {va} {fin} 0 0 180)
x1 in_p in_n out vdd18 0 outbuf
xl out 0 lane_load
.tran {1/fin/200} {200/fin}
* delay: input rising crossing at 192/fin to the next rising far-end crossing (below one period here)
.meas tran tin when v(in_p)=v(in_n) rise=1 td={192/fin-0.1/fin}
.meas tran tout when v(xl.far)={vdd/2} rise=1 td={192/fin-0.1/fin}
.meas tran delay_ps param='(tout-tin)*1e12'
* duty from the high time of one cycle at the far end
.meas tran tfar_f when v(xl.far)={vdd/2} fall=1 td={192/fin-0.1/fin}
.meas tran duty_pct param='((tfar_f-tout)*fin-floor((tfar_f-tout)*fin))*100'
.meas tran vfar avg v(xl.far) from={192/fin} to={200/fin}
.meas tran duty_avg_pct param='vfar/vdd*100'
.meas tran trise trig v(xl.far) val={0.2*vdd} rise=1 td={192/fin} targ v(xl.far) val={0.8*vdd} rise=1 td={192/fin}
.meas tran tfall trig v(xl.far) val={0.8*vdd} fall=1 td={192/fin} targ v(xl.far) val={0.2*vdd} fall=1 td={192/fin}
* a window start inside an edge gives a negative span: fold it back by one period
.meas tran trise_ps param='(trise*fin-floor(trise*fin))/fin*1e12'
.meas tran tfall_ps param='(tfall*fin-floor(tfall*fin))/fin*1e12'
.meas tran ivdd avg i(vdd) from={192/fin} to={200/fin}
.meas tran power_mw param='-ivdd*vdd*1e3'
.end
