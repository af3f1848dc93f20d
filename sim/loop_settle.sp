* loop_settle: the settling run.  Transistor PFD, pump, loop filter and bias; the oscillator and the divider
* chain behavioural: fb's excess phase (in reference cycles, node ph) integrates f_vco(vctrl)/32 - fref, with
* f_vco the cubic fitted to the transistor VCO's tuning curve at this corner, band and tail code.
* Start: band and tail preset, vctrl at the fit's lock voltage, fb 1 ns late.  The script reads the edges.
.include header.spice
.include cells.spice
.param fref=153.125e6
.param c0=4.9
.param c1=0.1
.param c2=0
.param c3=0
.param vstart=0.65
.param tlag=1n
.param tstop=1.5u
.option method=trap
vdd vdd18 0 {vdd}
von on 0 {vdd}
voff off 0 0
vref refclk 0 pulse(0 {vdd} {2n} 30p 30p {0.5/fref-30p} {1/fref})
xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
xpfd refclk fb up upb dn dnb perr vdd18 0 pfd
xcp up upb dn dnb on off vmid icp_ref vctrl vdd18 0 cp
xlf vctrl 0 lf
* behavioural oscillator and divide-by-32 (fitted), a kit-cell input load on fb is the PFD's own
bph 0 ph i={(c0 + c1*v(vctrl) + c2*v(vctrl)^2 + c3*v(vctrl)^3)*1e9/32 - fref}
cph ph 0 1
rph ph 0 1e12
bfb fbi 0 v={vdd*0.5*(1+tanh(30*sin(2*pi*(fref*time + v(ph)))))}
* 20 ps of RC on fb: the edge becomes a node that ngspice's step control sees, so it needs no small max step
rfb fbi fb 1k
cfb fb 0 20f
.ic v(ph)={-fref*(2n+tlag)} v(vctrl)={vstart} v(xlf.nz)={vstart} v(up)=0 v(dn)=0
.tran 10p {tstop} 0 100p
.control
run
wrdata settle_edges.txt v(refclk) v(fb) v(vctrl) v(xlf.nz)
.endc
.end
