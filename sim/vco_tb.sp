* vco_tb: the VCO cell with the coil model, each tank node loaded by 35 fF (div2q and pkdet inputs).
* Prints freq_ghz (25 rising zero crossings of the differential voltage from 21 ns), swing_v (peak of
* v(tank_p) - v(tank_n) in steady state) and idd_ma (average vdd_vco current).
* Run: python3 sim/run_deck.py sim/vco_tb.sp --corner tt --cells vco
.include header.spice
.include cells.spice
.include coil.spice
.option method=trap
* ---- operating point (the sweep script substitutes these lines) ----
.param band=8
.param tail=1
.param vctrl=0.65
.param en=1
* ---- bias contract (conventions.md): vmid = 0.36 vdd18; vbv_k = vmid + V_GS of a replica nfet_01v8
* with its source at vmid + dv_k.  The replica below gives V_GS = 0.70 V at tt and follows Vth over corners.
.param vmid={0.36*vdd}
.param dv0=-0.25
.param dv1=0
.param dv2=0.25
.param irep=1.2u
* ---- supplies and controls: vdd_vco from the LDO is 2 x the bias cell's bandgap, 1.48 V at tt (1.42 to 1.52 V
* over corners, whatever vdd18); CMOS controls at vdd18 levels ----
Vvdd  vdd_vco 0 1.48
Vctl  vctrl 0 {vctrl}
Ven   en 0 {vdd*en}
Vb3 b3 0 {vdd*floor(band/8)}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vt1 t1 0 {vdd*floor(tail/2)}
Vt0 t0 0 {vdd*(tail-2*floor(tail/2))}
* replica nfet_01v8 (source at vmid, bulk at vss), as in the bias cell; ideal current
Vmid vmid 0 {vmid}
Irep 0 rep {irep}
Xrep rep rep vmid 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1
Bv0 vbv0 0 V = v(rep) + dv0
Bv1 vbv1 0 V = v(rep) + dv1
Bv2 vbv2 0 V = v(rep) + dv2
* ---- the VCO, the coil and the loads ----
Xvco tank_p tank_n vctrl b3 b2 b1 b0 t1 t0 vbv0 vbv1 vbv2 en vdd_vco 0 vco
Xl tank_p tank_n 0 coil
Cldp tank_p 0 35f
Cldn tank_n 0 35f
* start-up kick: 50 mV of differential offset
.ic v(tank_p)={0.4*vdd+0.025} v(tank_n)={0.4*vdd-0.025}
* 50 steps a cycle up to 6.25 GHz (band 0 at ss_cold): 3.2 ps
.tran 3.2p 28n 0 3.2p
.control
run
let vd = v(tank_p) - v(tank_n)
meas tran ta when vd=0 rise=1 td=21n
meas tran tb when vd=0 rise=26 td=21n
meas tran vpk max vd from=21n to=28n
meas tran vpk1 max vd from=14n to=21n
meas tran iavg avg i(Vvdd) from=21n to=28n
let freq_ghz = 25/(tb-ta)/1e9
let swing_v = vpk
let swing_early_v = vpk1
let idd_ma = -iavg*1e3
let vbv0_v = v(vbv0)[0]
let vbv1_v = v(vbv1)[0]
let vbv2_v = v(vbv2)[0]
print freq_ghz swing_v swing_early_v idd_ma vbv0_v vbv1_v vbv2_v
.endc
.end
