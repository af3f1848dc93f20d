* cp_pulse_tb: bias-fed pump and filter from ideal UP/UPB/DN/DNB pulses, charge per reference cycle
.include header.spice
.include cells.spice
.option method=trap trtol=1
.param fref=156.25e6
.param vst=0.62
.param off=0
.param trst=258p
.param tedge=54p
.param tr0={2n+max(-off,0)} td0={2n+max(off,0)} tend={2n+abs(off)+trst}
.param wup={tend-tr0-tedge} wdn={tend-td0-tedge}
vdd vdd18 0 {vdd}
von on 0 {vdd}
voff off 0 0
xbias on off vdd18 vref_ldo vref_pk ir vbv0 vbv1 vbv2 vmid vbn_cml 0 bias

* pulses of the PFD's widths: UP x + trst, DN trst, both ending together (x = off > 0: fb late)
vup up 0 pulse(0 {vdd} {tr0} {tedge} {tedge} {wup} {1/fref})
vupb upb 0 pulse({vdd} 0 {tr0} {tedge} {tedge} {wup} {1/fref})
vdn dn 0 pulse(0 {vdd} {td0} {tedge} {tedge} {wdn} {1/fref})
vdnb dnb 0 pulse({vdd} 0 {td0} {tedge} {tedge} {wdn} {1/fref})

xcp up upb dn dnb on off vmid ir vo vdd18 0 cp
vm vo vc 0
xlf vc 0 0 lf
.ic v(vc)={vst} v(xlf.nz)={vst}
.save i(vm) @m.xcp.xmpsw1.msky130_fd_pr__pfet_01v8[id] @m.xcp.xmnsw1.msky130_fd_pr__nfet_01v8[id]
.tran 1.25p 14.9n 0 2.5p

* charge over the second cycle, from 1 ns before its pulses
.control
run
meas tran q integ i(vm) from=7.4n to=13.8n
meas tran qu integ @m.xcp.xmpsw1.msky130_fd_pr__pfet_01v8[id] from=7.4n to=13.8n
meas tran qd integ @m.xcp.xmnsw1.msky130_fd_pr__nfet_01v8[id] from=7.4n to=13.8n
let pump_q_fc = q*1e15
let up_switch_q_fc = qu*1e15
let dn_switch_q_fc = qd*1e15
print pump_q_fc up_switch_q_fc dn_switch_q_fc
.endc
.end
