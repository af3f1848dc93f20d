* ldo: DC output at 0 and 3 mA, dropout, loop gain (return ratio from the closed loop), output noise, start-up, quiescent
.include header.spice
.include cells.spice
.option method=trap
* vref from the bias cell's bandgap: 0.74 V at tt (0.70 to 0.76 V over corners), whatever vdd18
.param vref0=0.74
vdd vdd18 0 {vdd}
vr vref 0 dc {vref0} ac 1
ven en 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
x1 en vref vdd18 vout 0 ldo
* VCO load: 3 mA DC sink (falling to zero below 0.2 V so that a dead supply takes no current) and 3 pF
.param iload=3m
bload vout 0 i = {iload}*tanh(max(v(vout),0)/0.2)
cvco vout 0 3p
.control
op
let vout_3ma = v(vout)
let vdd_v = v(vdd18)
let vout_over_vref = vout_3ma/v(vref)
let headroom_3ma = vdd_v - vout_3ma
let iq_ua = (-i(vdd) - 3m)*1e6
let iq_power_mw = iq_ua*vdd_v*1e-3
print vout_3ma vout_over_vref headroom_3ma iq_ua iq_power_mw
* loop gain at 3 mA: fb = T/(1+T) vref, so T = r/(1-r) with r = v(x1.fb)/v(vref)
ac dec 40 1k 1g
let r = v(x1.fb)/v(vref)
let tl = r/(1-r)
let tmag = abs(tl)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
meas ac dc_loop_gain_db find tdb at=1k
let phase_margin_deg = 180 + ph_ugf
print phase_margin_deg
* output noise at 3 mA (default solver)
noise v(vout) vr dec 1 1meg 1meg
setplot noise1
let noise_1meg_nv = onoise_spectrum*1e9
print noise_1meg_nv
* dropout: the supply that leaves vout 1 % below its value, at 3 mA (vref held at its nominal value)
let vtop = op1.vdd_v
dc vdd 1.3 $&vtop 0.002
meas dc vdd_drop when v(vout)=0.99*op1.vout_3ma rise=1
let dropout_v = vdd_drop - 0.99*op1.vout_3ma
print dropout_v
* start-up from en at 3 mA
tran 1n 2u 0 1n
meas tran vout_end find v(vout) at=2u
meas tran vout_1p5 find v(vout) at=1.51u
meas tran t_in_1pct when v(vout)=0.99*op1.vout_3ma rise=1
let start_err_pct = 100*(vout_1p5 - op1.vout_3ma)/op1.vout_3ma
let t_start_1pct_us = (t_in_1pct - 10n)*1e6
meas tran vout_max max v(vout) from=10n to=2u
let overshoot_pct = 100*(vout_max - op1.vout_3ma)/op1.vout_3ma
print start_err_pct t_start_1pct_us overshoot_pct
* no load
alterparam iload=0
reset
op
let vout_0ma = v(vout)
let iq0_ua = -i(vdd)*1e6
let load_reg_mv = (vout_0ma - op1.vout_3ma)*1e3
print vout_0ma iq0_ua load_reg_mv
* off
alter ven dc=0
op
let vout_off = v(vout)
let idd_off_ua = -i(vdd)*1e6
print vout_off idd_off_ua
.endc
.end
