* tspc8 bench: ideal CMOS clock at fck, fb loaded by a kit flip-flop clock pin (~2 fF) plus 10 fF of wire.
* Prints fout_mhz (the fb frequency), div_ratio (fck / fout, must be 8) and the cell's power.
.include header.spice
.include cells.spice
.param fck=1.45e9
.param tr=40p
.option method=trap
vdd vdd18 0 {vdd}
vck ck 0 pulse(0 {vdd} {0.25/fck} {tr} {tr} {0.5/fck-tr} {1/fck})
x1 ck fb vdd18 0 tspc8
cl fb 0 12f
.tran {1/fck/50} {96/fck}
* fb period over four cycles after start-up
.meas tran t1 when v(fb)={vdd/2} rise=4
.meas tran t2 when v(fb)={vdd/2} rise=8
.meas tran fout_mhz param='4/(t2-t1)*1e-6'
.meas tran fck_mhz param='fck*1e-6'
.meas tran div_ratio param='fck*(t2-t1)/4'
.meas tran ivdd avg i(vdd) from={32/fck} to={96/fck}
.meas tran power_mw param='-ivdd*vdd*1e3'
.meas tran vfb avg v(fb) from={32/fck} to={96/fck}
.meas tran fb_duty_pct param='vfb/vdd*100'
.end
