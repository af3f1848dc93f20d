* cp_tb: Gielo charge pump, DC. Ideal 10 uA into icp_ref, ideal vmid = 0.36 vdd, vctrl forced by one
* DC source swept 0.3 to 1.4 V through a 0 V meter per instance. Instances: UP on (x_u), DN on (x_d),
* both off, en = 1 (x_o, own supply for the power figure), en = 0 with up and dn high (x_e).
* The pump as the loop biases it, from the bias cell, is sim/cp_bias_tb.sp: about -14 % at ss_cold and +19 %
* at ff_cold against the ideal 10 uA. Matching and leakage stay on the ideal reference.
.include header.spice
.include cells.spice
.option method=trap
.param vmidv={0.36*vdd}
vdd vdd18 0 {vdd}
vddo vddo 0 {vdd}
vc vcs 0 0.65
vmid vmid 0 {vmidv}
vhi hi 0 {vdd}
vlo lo 0 0
* pump instance: up upb dn dnb en hold vmid icp_ref vctrl vdd18 vss
iru vdd18 iru 10u
x_u hi lo lo hi hi lo vmid iru vcu vdd18 0 cp
vmu vcs vcu 0
ird vdd18 ird 10u
x_d lo hi hi lo hi lo vmid ird vcd vdd18 0 cp
vmd vcs vcd 0
iro vdd18 iro 10u
x_o lo hi lo hi hi lo vmid iro vco vddo 0 cp
vmo vcs vco 0
ire vdd18 ire 10u
x_e hi lo hi lo lo lo vmid ire vce vdd18 0 cp
vme vcs vce 0
* 50 mV steps, because every point of this sweep needs gmin stepping (over a second a point)
.dc vc 0.3 1.4 0.05
.control
run
let iup = -i(vmu)*1e6
let idn = i(vmd)*1e6
meas dc icp_up_ua_0p3 find iup at=0.3
meas dc icp_up_ua_0p65 find iup at=0.65
meas dc icp_up_ua_1p4 find iup at=1.4
meas dc icp_dn_ua_0p3 find idn at=0.3
meas dc icp_dn_ua_0p65 find idn at=0.65
meas dc icp_dn_ua_1p4 find idn at=1.4
let mm = 100*abs(iup-idn)/((iup+idn)/2)
let mismatch_pct = vecmax(mm)
print mismatch_pct
let ilk = abs(i(vmo))*1e9
let leak_both_off_na = vecmax(ilk)
print leak_both_off_na
let ien = abs(i(vme))*1e9
let current_en0_na = vecmax(ien)
print current_en0_na
meas dc io find i(vddo) at=0.65
let cp_power_uw = -io*v(vddo)[0]*1e6
print cp_power_uw
.endc
.end
