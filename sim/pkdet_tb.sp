* pkdet bench: tank sines at 4.9 GHz around 0.4*vdd, fixed amplitude (amp) then a slow ramp 0.65 -> 1.0 V
* differential peak over 1.4 us; prints amp_ok's final level, the tail margin, the tank load, the supply
* current and the trip amplitude trip_v (amplitude when amp_ok rises on the ramp), with its error against
* the nominal trip scaled with the supply: trip_err_pct = 100 (trip_v / (0.82 vdd/1.8) - 1), own row
* |trip_err_pct| <= 3 (Gielo architecture, Blocks and ports: pkdet).
.include header.spice
.include cells.spice
.param amp=0.82
.param f0=4.9e9
.param sel=0
.option method=trap

Vdd vdd18 0 {vdd}
* vref_pk from the bias cell, enabled from the operating point with bias_fast high through the detector's own
* start, as the sequencer has it (pkdet on ldo_en, bias_fast high until after vco_en): with fast low the start
* left 3 to 5 mV on CF1 behind RF1 (24 us) and the trip read 1.8 % high at ff_hot.  The cell's other outputs
* are left open: the idle pump on icp_ref and vmid moved vref_pk by 2 uV at tt and cost half of the run's CPU
Vfast fast 0 PWL(0 {vdd} 150n {vdd} 150.5n 0)
Xbias vdd18 fast vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
Ven en 0 PWL(0 0 5n 0 5.1n {vdd})
* amplitude control: amp (sel=0) or the ramp (sel=1): 0.65 V held to 200 ns, 1.0 V at 1.6 us (0.25 V/us)
Vramp ramp 0 PWL(0 0.65 200n 0.65 1600n 1.0)
Bamp amp_c 0 V = {sel}*v(ramp) + (1-{sel})*{amp}
Btp xp 0 V = 0.4*{vdd} + 0.5*v(amp_c)*sin(2*3.14159265358979*{f0}*time)
Btn xn 0 V = 0.4*{vdd} - 0.5*v(amp_c)*sin(2*3.14159265358979*{f0}*time)
Vtp tank_p xp 0
Vtn tank_n xn 0
* the detector's own supply current through vpw_pk
Vpw_pk vdd_pk vdd18 0
Xdut tank_p tank_n en vref_pk amp_ok vdd_pk 0 pkdet
Cout amp_ok 0 5f

.control
set noaskquit
* --- fixed amplitude, en rising at 5 ns ---
tran 4p 300n 0 4p
meas tran amp_ok_final AVG v(amp_ok) from=280n to=300n
meas tran tail_end AVG v(xdut.tail) from=280n to=300n
meas tran va_end AVG v(xdut.va) from=280n to=300n
meas tran vb_end AVG v(xdut.vb) from=280n to=300n
meas tran vref_end AVG v(vref_pk) from=280n to=300n
meas tran idd AVG i(vpw_pk) from=200n to=300n
let margin_v = tail_end - vref_end
let idd_ua = -idd*1e6
let p_uw = -idd*1e6*v(vdd18)[0]
* tank load per node: quadrature (capacitive) part of the fundamental current over the last 10 ns
let w0 = 2*3.14159265358979*4.9e9
let iq = i(vtp)*cos(w0*time)
let ii = i(vtp)*sin(w0*time)
meas tran iq_int INTEG iq from=290n to=300n
meas tran ii_int INTEG ii from=290n to=300n
meas tran ampc AVG v(amp_c) from=290n to=300n
let cload_ff = -2*iq_int/10n/(0.5*ampc*w0)*1e15
let rpar_kohm = -0.5*ampc/(2*ii_int/10n)/1e3
* settling: first time the tail comes within 5 mV of its final level, after en at 5 ns
meas tran t_settle WHEN v(xdut.tail)=tail_end-0.005 RISE=1
let settle_ns = (t_settle-5n)*1e9
print amp_ok_final margin_v tail_end va_end vb_end vref_end idd_ua p_uw cload_ff rpar_kohm settle_ns
* --- slow ramp ---
alterparam sel=1
reset
* the ramp stops once amp_ok is high, after the start-up's own transient
stop when time > 200n when v(amp_ok) > 1.5
tran 4p 1600n 0 4p
meas tran t_trip WHEN v(amp_ok)=0.9 RISE=1 TD=150n
meas tran trip_v FIND v(amp_c) AT=t_trip
let trip_err_pct = 100*(trip_v/(0.82*v(vdd18)[0]/1.8) - 1)
let trip_err_abs_pct = abs(trip_err_pct)
print trip_v trip_err_pct trip_err_abs_pct
.endc
.end
