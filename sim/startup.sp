* startup: finding DR-6 with the sequencer of finding LR-1.  Bias, LDO, detector, and the pump in hold on the loop
* filter, from enable: bias_en at 10 ns with bias_fast, ldo_en at 1.01 us, and bias_fast held high through LDO start,
* vco_en (1.5 us) and the amplitude calibration (four tail codes of 320 ns), falling at 2.8 us, about 1 us before
* the first search window (Gielo architecture, Logic); hold from the start.
* Prints each reference and vdd_vco at 1.5 us after enable (at1u5_*) and, at the operating point of the same
* deck with everything enabled from the start (en0=1), their settled values (op_*); writes vctrl and vmid.
.include header.spice
.include cells.spice
.param en0=0
.param vstart=0
.param tstop=3u
.option method=trap
vdd vdd18 0 {vdd}
ven en 0 pwl(0 {en0*vdd} 10n {en0*vdd} 10.05n {vdd})
vfast fast 0 pwl(0 0 10n 0 10.05n {(1-en0)*vdd} 2.8u {(1-en0)*vdd} 2.8005u 0)
vlen len 0 pwl(0 {en0*vdd} 1.01u {en0*vdd} 1.0105u {vdd})
von on 0 {vdd}
voff off 0 0
vtank tank 0 {0.4*vdd}
xbias en fast vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
xldo len vref_ldo vdd18 vdd_vco 0 ldo
* the VCO's DC load on the LDO: about 2 mA of core current
rvco vdd_vco 0 720
xpk tank tank len vref_pk amp_ok vdd18 0 pkdet
xcp off vdd18 off vdd18 on on vmid icp_ref vctrl vdd18 0 cp
xlf vctrl on 0 lf
.ic v(vctrl)={vstart} v(xlf.nz)={vstart}
.tran 1n {tstop} 0 5n
.control
op
let op_vref_ldo = v(vref_ldo)
let op_vref_pk = v(vref_pk)
let op_vbv0 = v(vbv0)
let op_vbv1 = v(vbv1)
let op_vbv2 = v(vbv2)
let op_vmid = v(vmid)
let op_vbn_cml = v(vbn_cml)
let op_vdd_vco = v(vdd_vco)
print op_vref_ldo op_vref_pk op_vbv0 op_vbv1 op_vbv2 op_vmid op_vbn_cml op_vdd_vco
run
meas tran at1u5_vref_ldo find v(vref_ldo) at=1.51u
meas tran at1u5_vref_pk find v(vref_pk) at=1.51u
meas tran at1u5_vbv0 find v(vbv0) at=1.51u
meas tran at1u5_vbv1 find v(vbv1) at=1.51u
meas tran at1u5_vbv2 find v(vbv2) at=1.51u
meas tran at1u5_vmid find v(vmid) at=1.51u
meas tran at1u5_vbn_cml find v(vbn_cml) at=1.51u
meas tran at1u5_vdd_vco find v(vdd_vco) at=1.51u
wrdata startup_hold.txt v(vctrl) v(vmid)
.endc
.end
