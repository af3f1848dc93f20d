* div2 bench: the CML divide-by-two alone, clocked by ideal CML sines (vdd18 - 0.2 V common mode,
* 0.2 V peak a side, i.e. 0.4 V differential peak, as div2q's I output gives), loaded by fbbuf inputs.
* Prints fout_ghz, the output swing a side and common mode, supply current and power.
.include header.spice
.include cells.spice
.option method=trap
.param fin=2.45e9
.param acm=0.2
.param tstop=12n
.param tmeas=6n

Vdd vdd18 0 {vdd}
Vss vss 0 0
* vbn from an ideal 50 uA into a kit diode nfet 2/0.5 (the bias cell's vbn_cml)
Ibn vdd18 vbn 50u
XMbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
* clock: ideal CML sines
Vckp ck_p 0 sin({vdd-0.2} {acm} {fin} 0 0 0)
Vckn ck_n 0 sin({vdd-0.2} {acm} {fin} 0 0 180)
Vfin pfin 0 {fin}
Vdv pvdd 0 {vdd}
* the divider under test
Xdut ck_p ck_n o_p o_n vbn vdd18 vss div2
* fbbuf input, ~15 fF a wire
Cfp o_p 0 15f
Cfn o_n 0 15f
* start-up kick: the symmetric ring otherwise rests at its balanced point in simulation
Ikick xdut.a_p 0 pulse(0 200u 50p 10p 10p 100p 1)

.tran 4p {tstop} 0 4p

.control
run
let f = v(pfin)[0]
let vod = v(o_p) - v(o_n)
meas tran tr1 when vod=0 rise=6
meas tran tr2 when vod=0 rise=9
let fout_ghz = 3/(tr2-tr1)/1e9
let ratio = f/1e9/fout_ghz
meas tran vmax max v(o_p) from=tr1 to=tr2
meas tran vmin min v(o_p) from=tr1 to=tr2
let swing_v = vmax - vmin
let cm_v = (vmax + vmin)/2
let cm_below_vdd_v = v(pvdd)[0] - cm_v
meas tran iavg avg vdd#branch from=tr1 to=tr2
let ibn = 50e-6
let supply_ma = (-iavg - ibn)*1e3
let power_mw = supply_ma*v(pvdd)[0]
print fout_ghz ratio swing_v cm_v cm_below_vdd_v supply_ma power_mw
.endc
.end
