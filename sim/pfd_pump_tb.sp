* pfd_pump_tb: PFD pulses at the pump's inputs and switch gates, bias-fed pump as in the pump-charge measurement
.include header.spice
.include cells.spice
.option method=trap trtol=1
.param fref=156.25e6
.param vst=0.62
.param x=0

* bias, pump and filter at the lock voltage
vdd vdd18 0 {vdd}
von on 0 {vdd}
voff off 0 0
xbias on off vdd18 vref_ldo vref_pk ir vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
* fb x ps after ref
vref ref 0 pulse(0 {vdd} 2n 30p 30p {0.5/fref-30p} {1/fref})
vfb fb 0 pulse(0 {vdd} {2n+x*1p} 30p 30p {0.5/fref-30p} {1/fref})
xpfd ref fb up upb dn dnb perr vdd18 0 pfd
xcp up upb dn dnb on off vmid ir vo vdd18 0 cp
vm vo vc 0
xlf vc 0 0 lf
.ic v(vc)={vst} v(xlf.nz)={vst} v(up)=0 v(dn)=0

.save v(vdd18) v(up) v(upb) v(dn) v(dnb) v(xcp.gpon) v(xcp.gpoff) v(xcp.gnon) v(xcp.gnoff) i(vm)
.save @m.xcp.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcp.xmnsw1.msky130_fd_pr__nfet_01v8[id]
.tran 1.25p 14n 0 2.5p

* second cycle, from 1 ns before its reference edge
.control
run
let vd = v(vdd18)[0]
let hv = vd/2
let ta = 7.4e-9
let tb = 13.8e-9
let span = tb - ta
meas tran q integ i(vm) from=$&ta to=$&tb
meas tran qsw_up integ @m.xcp.xmpsw1.msky130_fd_pr__pfet_01v8[id] from=$&ta to=$&tb
meas tran qsw_dn integ @m.xcp.xmnsw1.msky130_fd_pr__nfet_01v8[id] from=$&ta to=$&tb
let pump_q_fc = q*1e15
let up_switch_q_fc = abs(qsw_up)*1e15
let dn_switch_q_fc = abs(qsw_dn)*1e15
print pump_q_fc up_switch_q_fc dn_switch_q_fc

* widths at half supply
meas tran ur when v(up)=$&hv rise=1 td=$&ta
meas tran uf when v(up)=$&hv fall=1 td=$&ta
meas tran dr when v(dn)=$&hv rise=1 td=$&ta
meas tran df when v(dn)=$&hv fall=1 td=$&ta
meas tran ubf when v(upb)=$&hv fall=1 td=$&ta
meas tran ubr when v(upb)=$&hv rise=1 td=$&ta
meas tran dbf when v(dnb)=$&hv fall=1 td=$&ta
meas tran dbr when v(dnb)=$&hv rise=1 td=$&ta
meas tran gpf when v(xcp.gpon)=$&hv fall=1 td=$&ta
meas tran gpr when v(xcp.gpon)=$&hv rise=1 td=$&ta
meas tran gnr when v(xcp.gnon)=$&hv rise=1 td=$&ta
meas tran gnf when v(xcp.gnon)=$&hv fall=1 td=$&ta
let up_width_ps = (uf-ur)*1e12
let dn_width_ps = (df-dr)*1e12
let upb_width_ps = (ubr-ubf)*1e12
let dnb_width_ps = (dbr-dbf)*1e12
let gate_up_width_ps = (gpr-gpf)*1e12
let gate_dn_width_ps = (gnf-gnr)*1e12
let width_difference_ps = up_width_ps - dn_width_ps
print up_width_ps dn_width_ps upb_width_ps dnb_width_ps gate_up_width_ps gate_dn_width_ps width_difference_ps

* gate drive as a time integral, in ps at full swing
meas tran igp integ v(xcp.gpon) from=$&ta to=$&tb
meas tran ign integ v(xcp.gnon) from=$&ta to=$&tb
let gate_up_area_ps = (span - igp/vd)*1e12
let gate_dn_area_ps = ign/vd*1e12
print gate_up_area_ps gate_dn_area_ps
.endc
.end
