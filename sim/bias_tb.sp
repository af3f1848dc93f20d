* bias: DC values of every output, vref_ldo against vdd18 +-5 % (vref_ldo_supply_pct), vmid Thevenin, supply
* current; start-up from en with fast for 1 us
.include header.spice
.include cells.spice
.option method=trap
vdd vdd18 0 {vdd}
* en rises at 10 ns; fast is high from 10 ns to 1.01 us; the DC value (after the pwl) is the settled state
ven en 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
vfast fast 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 1.01u {vdd} 1.0101u 0)
x1 en fast vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
* loads: pump's icp diode (nfet W 2 L 1) through an ammeter; VCO bias resistors to varactor gates;
* LDO and pkdet inputs; CML tail gates; vmid sees the pump's hold switch (pF)
vicp icp_ref icpd 0
xmd icpd icpd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
rb0 vbv0 g0 100k
cb0 g0 0 1p
rb1 vbv1 g1 100k
cb1 g1 0 1p
rb2 vbv2 g2 100k
cb2 g2 0 1p
cl1 vref_ldo 0 0.2p
cl2 vref_pk 0 0.1p
cl3 vbn_cml 0 2p
cl4 vmid 0 1p
itest 0 vmid dc 0
.control
op
let vref_ldo_dc = v(vref_ldo)
let vref_pk_dc = v(vref_pk)
let vmid_dc = v(vmid)
let vbv0_dc = v(vbv0)
let vbv1_dc = v(vbv1)
let vbv2_dc = v(vbv2)
let vbn_cml_dc = v(vbn_cml)
let icp_ref_ua = i(vicp)*1e6
let vdd_v = v(vdd18)
let vref_ldo_ratio = vref_ldo_dc/vdd_v
let vref_pk_ratio = vref_pk_dc/vdd_v
let vmid_ratio = vmid_dc/vdd_v
let vgs_replica = vbv1_dc - vmid_dc
let vbv2_step = vbv2_dc - vbv1_dc
let vbv0_step = vbv1_dc - vbv0_dc
let vbv2_headroom = vdd_v - vbv2_dc
let idd_ua = -i(vdd)*1e6
let power_mw = idd_ua*vdd_v*1e-3
print vref_ldo_dc vref_pk_dc vmid_dc vbv0_dc vbv1_dc vbv2_dc vbn_cml_dc icp_ref_ua
print vref_ldo_ratio vref_pk_ratio vmid_ratio vgs_replica vbv2_step vbv0_step vbv2_headroom idd_ua power_mw
* vref_ldo against the supply (LR-2: +-5 % on vdd18 must move it under 0.5 %); vdd18 back to nominal after
let vdd_hi = vdd_v*1.05
let vdd_lo = vdd_v*0.95
alter vdd dc = $&vdd_hi
op
let vref_hi = v(vref_ldo)
setplot op1
alter vdd dc = $&vdd_lo
op
let vref_lo = v(vref_ldo)
let vref_ldo_supply_pct = 100*(op2.vref_hi - op3.vref_lo)/2/op1.vref_ldo_dc
print vref_ldo_supply_pct
setplot op1
alter vdd dc = $&vdd_v
* vmid Thevenin: 10 uA pushed into vmid
alter itest dc=10u
op
let vmid_thev_kohm = (v(vmid) - op1.vmid_dc)/10u/1e3
print vmid_thev_kohm
alter itest dc=0
tran 2n 1.6u 0 2n
meas tran vref_ldo_t find v(vref_ldo) at=1.51u
meas tran vref_pk_t find v(vref_pk) at=1.51u
meas tran vmid_t find v(vmid) at=1.51u
meas tran vbv0_t find v(vbv0) at=1.51u
meas tran vbv1_t find v(vbv1) at=1.51u
meas tran vbv2_t find v(vbv2) at=1.51u
meas tran vbn_t find v(vbn_cml) at=1.51u
meas tran icp_t find i(vicp) at=1.51u
meas tran vref_ldo_t1 find v(vref_ldo) at=1.01u
meas tran vbv2_t1 find v(vbv2) at=1.01u
meas tran idd_start_avg_a avg i(vdd) from=10n to=1.51u
let err_vref_ldo_pct = 100*(vref_ldo_t - op1.vref_ldo_dc)/op1.vref_ldo_dc
let err_vref_pk_pct = 100*(vref_pk_t - op1.vref_pk_dc)/op1.vref_pk_dc
let err_vmid_pct = 100*(vmid_t - op1.vmid_dc)/op1.vmid_dc
let err_vbv0_pct = 100*(vbv0_t - op1.vbv0_dc)/op1.vbv0_dc
let err_vbv1_pct = 100*(vbv1_t - op1.vbv1_dc)/op1.vbv1_dc
let err_vbv2_pct = 100*(vbv2_t - op1.vbv2_dc)/op1.vbv2_dc
let err_vbn_cml_pct = 100*(vbn_t - op1.vbn_cml_dc)/op1.vbn_cml_dc
let err_icp_ref_pct = 100*(icp_t*1e6 - op1.icp_ref_ua)/op1.icp_ref_ua
let err_vref_ldo_at_1us_pct = 100*(vref_ldo_t1 - op1.vref_ldo_dc)/op1.vref_ldo_dc
let err_vbv2_at_1us_pct = 100*(vbv2_t1 - op1.vbv2_dc)/op1.vbv2_dc
let idd_start_avg_ua = -idd_start_avg_a*1e6
print err_vref_ldo_pct err_vref_pk_pct err_vmid_pct err_vbv0_pct err_vbv1_pct err_vbv2_pct err_vbn_cml_pct err_icp_ref_pct
print err_vref_ldo_at_1us_pct err_vbv2_at_1us_pct idd_start_avg_ua
* off state
alter ven dc=0
op
let idd_off_ua = -i(vdd)*1e6
print idd_off_ua
.endc
.end
