* startup_vco: finding LR-1.  Bias, LDO, the VCO (coil, 14 fF a tank node for div2q's inputs) and pkdet on
* the bias cell's vbv, in the sequencer's order (Gielo architecture, Logic).  The sequencer enables the bias with
* bias_fast at reset release and the LDO at 1.01 us; by vco_en at 1.5 us every reference and vdd_vco sits within
* 0.1 to 0.9 % of its DC value (sim/startup.sp), bias_fast still high.  So this deck starts at vco_en from the
* operating point with bias, bias_fast and LDO on and the VCO off (t = 0 here is 1.5 us after reset release):
* vco_en at 1 ns with tail code 0, one code up every 24 ref/2 cycles, and the deck's own calibration as
* rtl/gielo_seq.sv makes it: a code passes when amp_ok reads high at the four edges 18 to 21 cycles after its
* change, and the codes stop there.  bias_fast falls 96 cycles after vco_en, the first search window 16 cycles
* later.  Band 1000 throughout; vctrl held at vmid (the pump's hold, ideal here).
* Prints startup_vco_code (-1 where code 3 fails too), freq_window_ghz, the frequency over the first 20 periods
* of the first search window, freq_settled_ghz, the same code from the deck's operating point with everything
* enabled and bias_fast high (so vbv sits at its DC value), read from 125 ns, and startup_vco_freq_err_mhz =
* |difference|.  Both runs use the same time step (tmax 12.5 ps, 16 steps a cycle: run time), so the step's own
* frequency error cancels in the difference.
* Run: python3 sim/run_deck.py sim/startup_vco.sp --corner tt --cells bias,ldo,vco,pkdet --dir build/dev/startup_vco/tt
.include header.spice
.include cells.spice
.include coil.spice
.param en0=0
.param tvco=1n
.param tcyc=12.8n
.param tstep=307.2n
.param tff={tvco + 96*tcyc}
.param twin={tff + 16*tcyc}
.param tstop={twin + 5n}
.csparam tstop={tstop}
.csparam twin={twin}
.csparam tvco={tvco}
.csparam tcyc={tcyc}
.csparam tstep={tstep}
.csparam vddc={vdd}
.param tmax=12.5p
.csparam tmax={tmax}
.param band3=1
.param fix0=0
.param fix1=0
.option method=trap klu
vdd vdd18 0 {vdd}
ven en 0 {vdd}
vfast fast 0 pwl(0 {vdd} {tff} {vdd} {tff+0.5n} {en0*vdd})
vlen len 0 {vdd}
vven ven_vco 0 pwl(0 {en0*vdd} {tvco} {en0*vdd} {tvco+0.5n} {vdd})
* tail code: the count 0 to 3, one step each tstep from vco_en, until the control block freezes it on the
* code that passes (frz high, fx1 fx0 that code).  The freeze comes while the count still holds that code, so
* the bits do not move.
vsc0 sc0 0 pwl(0 0 {tvco+tstep} 0 {tvco+tstep+0.5n} {vdd} {tvco+2*tstep} {vdd} {tvco+2*tstep+0.5n} 0
+ {tvco+3*tstep} 0 {tvco+3*tstep+0.5n} {vdd})
vsc1 sc1 0 pwl(0 0 {tvco+2*tstep} 0 {tvco+2*tstep+0.5n} {vdd})
vfrz frz 0 {en0*vdd}
vfx0 fx0 0 {fix0*vdd}
vfx1 fx1 0 {fix1*vdd}
bt0 t0 0 v = v(frz) > {0.5*vdd} ? v(fx0) : v(sc0)
bt1 t1 0 v = v(frz) > {0.5*vdd} ? v(fx1) : v(sc1)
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
* pkdet on ldo_en as in gielo_pll; div2q's inputs as 14 fF a node, the 35 fF of the VCO bench less pkdet's 21
xpk tank_p tank_n len vref_pk amp_ok vdd18 0 pkdet
cldp tank_p 0 14f
cldn tank_n 0 14f
* start-up kicks: 10 fC differential at vco_en (and at the settled run's start)
ikick tank_p tank_n pulse(0 100u {tvco+1n} 10p 10p 100p 1)
.save v(tank_p) v(tank_n) v(vbv1) v(vdd_vco) v(vmid) v(amp_ok)
.control
* the sequence: the run pauses at each verdict edge and freezes the code on the first that passes
let code = -1
let half = vddc/2
let k = 0
let started = 0
while k < 4
let hits = 0
let n = 18
while n < 22
let ts = tvco + k*tstep + n*tcyc
stop when time > $&ts
if started = 0
tran $&tmax $&tstop 0 $&tmax
let started = 1
else
resume
end
delete all
meas tran okv find v(amp_ok) at=$&ts
if okv > half
let hits = hits + 1
end
let n = n + 1
end
if hits = 4
let code = k
let fx0v = (k - 2*floor(k/2))*vddc
let fx1v = floor(k/2)*vddc
alter vfx0 dc = $&fx0v
alter vfx1 dc = $&fx1v
alter vfrz dc = $&vddc
let k = 4
end
let k = k + 1
end
resume
let startup_vco_code = code
let cfin = code
if code < 0
let cfin = 3
end
let fix0v = cfin - 2*floor(cfin/2)
let fix1v = floor(cfin/2)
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
alterparam fix0=$&fix0v
alterparam fix1=$&fix1v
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
let startup_vco_code = tran1.startup_vco_code
let startup_vco_freq_err_mhz = abs(freq_window_ghz - freq_settled_ghz)*1e3
let vbv1_err_mv = (tran1.vbv1_window - vbv1_settled)*1e3
let vdd_vco_err_mv = (tran1.vdd_vco_window - vdd_vco_settled)*1e3
let vmid_err_mv = (tran1.vmid_window - vmid_settled)*1e3
let swing_window_v = tran1.swing_window_v
print startup_vco_code freq_window_ghz freq_settled_ghz startup_vco_freq_err_mhz
print vbv1_err_mv vdd_vco_err_mv vmid_err_mv
print swing_window_v swing_settled_v
.endc
.end
