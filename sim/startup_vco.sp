* startup_vco: finding LR-1.  Bias, LDO and the VCO (coil, 35 fF a tank node for the div2q and pkdet inputs) on
* the bias cell's vbv, in the sequencer's order (Gielo architecture, Logic).  The sequencer enables the bias with
* bias_fast at reset release and the LDO at 1.01 us; by vco_en at 1.5 us every reference and vdd_vco sits within
* 0.1 to 0.9 % of its DC value (sim/startup.sp), bias_fast still high.  So this deck starts at vco_en from the
* operating point with bias, bias_fast and LDO on and the VCO off (t = 0 here is 1.5 us after reset release):
* vco_en at 1 ns with tail code 0, one tail code up every 24 ref/2 cycles (320 ns) up to code ncode, bias_fast
* falling 20 ns after the last code's 320 ns, the first search window 1 us later.  Band 1000 throughout; vctrl
* held at vmid (the pump's hold, ideal here).
* Prints freq_window_ghz, the frequency over the first 20 periods of the first search window, freq_settled_ghz,
* the same codes from the deck's operating point with everything enabled and bias_fast high (so vbv sits at its
* DC value), read from 125 ns, and startup_vco_freq_err_mhz = |difference|.  Both runs use the same time step
* (tmax 12.5 ps, 16 steps a cycle: run time), so the step's own frequency error cancels in the difference.
* Run: python3 sim/run_deck.py sim/startup_vco.sp --corner tt --cells bias,ldo,vco --dir build/dev/startup_vco/tt
.include header.spice
.include cells.spice
.include coil.spice
.param en0=0
.param ncode=1
.param tvco=1n
.param tstep=320n
.param tff={tvco + (ncode+1)*tstep + 20n}
.param twin={tff + 1u}
.param tstop={twin + 5n}
.csparam tstop={tstop}
.csparam twin={twin}
.param tmax=12.5p
.csparam tmax={tmax}
.param band3=1
.option method=trap klu
vdd vdd18 0 {vdd}
ven en 0 {vdd}
vfast fast 0 pwl(0 {vdd} {tff} {vdd} {tff+0.5n} {en0*vdd})
vlen len 0 {vdd}
vven ven_vco 0 pwl(0 {en0*vdd} {tvco} {en0*vdd} {tvco+0.5n} {vdd})
* tail code: code k from tvco + k tstep, up to ncode (the bits follow the count; at en0=1 the final code)
vt0 t0 0 pwl(0 {en0*vdd*(ncode-2*floor(ncode/2))} {tvco+tstep} {en0*vdd*(ncode-2*floor(ncode/2))}
+ {tvco+tstep+0.5n} {vdd*(min(ncode,1)-2*floor(min(ncode,1)/2))}
+ {tvco+2*tstep} {vdd*(min(ncode,1)-2*floor(min(ncode,1)/2))} {tvco+2*tstep+0.5n} {vdd*(min(ncode,2)-2*floor(min(ncode,2)/2))}
+ {tvco+3*tstep} {vdd*(min(ncode,2)-2*floor(min(ncode,2)/2))} {tvco+3*tstep+0.5n} {vdd*(min(ncode,3)-2*floor(min(ncode,3)/2))})
vt1 t1 0 pwl(0 {en0*vdd*floor(ncode/2)} {tvco+tstep} {en0*vdd*floor(ncode/2)}
+ {tvco+tstep+0.5n} {vdd*floor(min(ncode,1)/2)}
+ {tvco+2*tstep} {vdd*floor(min(ncode,1)/2)} {tvco+2*tstep+0.5n} {vdd*floor(min(ncode,2)/2)}
+ {tvco+3*tstep} {vdd*floor(min(ncode,2)/2)} {tvco+3*tstep+0.5n} {vdd*floor(min(ncode,3)/2)})
vb3 b3 0 {band3*vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xbias en fast vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
xldo len vref_ldo vdd18 vdd_vco 0 ldo
* the pump's hold: vctrl follows vmid (no load on vmid here; sim/startup.sp has the pump itself)
evc vctrl 0 vmid 0 1
xvco tank_p tank_n vctrl b3 b2 b1 b0 t1 t0 vbv0 vbv1 vbv2 ven_vco vdd_vco 0 vco
xcoil tank_p tank_n 0 coil
cldp tank_p 0 35f
cldn tank_n 0 35f
* start-up kicks: 10 fC differential at vco_en (and at the settled run's start)
ikick tank_p tank_n pulse(0 100u {tvco+1n} 10p 10p 100p 1)
.save v(tank_p) v(tank_n) v(vbv1) v(vdd_vco) v(vmid)
.control
* the sequence
tran $&tmax $&tstop 0 $&tmax
let vd = v(tank_p) - v(tank_n)
meas tran ta when vd=0 rise=1 td=$&twin
meas tran tb when vd=0 rise=21 td=$&twin
meas tran vbv1_window find v(vbv1) at=$&twin
meas tran vdd_vco_window find v(vdd_vco) at=$&twin
meas tran vmid_window find v(vmid) at=$&twin
let tsw = twin - 3n
meas tran swing_window_v max vd from=$&tsw to=$&twin
let freq_window_ghz = 20/(tb - ta)/1e9
* the settled reference: same codes, everything enabled from the operating point, bias_fast high
alterparam en0=1
reset
tran $&tmax 150n 0 $&tmax
let vd2 = v(tank_p) - v(tank_n)
meas tran tc2 when vd2=0 rise=1 td=125n
meas tran td2 when vd2=0 rise=21 td=125n
meas tran vbv1_settled find v(vbv1) at=125n
meas tran vdd_vco_settled find v(vdd_vco) at=125n
meas tran vmid_settled find v(vmid) at=125n
meas tran swing_settled_v max vd2 from=122n to=125n
let freq_settled_ghz = 20/(td2 - tc2)/1e9
let freq_window_ghz = tran1.freq_window_ghz
let startup_vco_freq_err_mhz = abs(freq_window_ghz - freq_settled_ghz)*1e3
let vbv1_err_mv = (tran1.vbv1_window - vbv1_settled)*1e3
let vdd_vco_err_mv = (tran1.vdd_vco_window - vdd_vco_settled)*1e3
let vmid_err_mv = (tran1.vmid_window - vmid_settled)*1e3
let swing_window_v = tran1.swing_window_v
print freq_window_ghz freq_settled_ghz startup_vco_freq_err_mhz
print vbv1_err_mv vdd_vco_err_mv vmid_err_mv
print swing_window_v swing_settled_v
.endc
.end
