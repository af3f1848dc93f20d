* ripple_loop: the loop locked, with vdd18 rippled under the transistor PFD, pump, filter and bias
* The bias cell, PFD, pump and loop filter are transistors on vdd18 (codes fixed: pump enabled, hold low, no
* logic).  The oscillator and the divider chain are behavioural: fb's excess phase (in reference cycles, node ph)
* integrates f_vco(vctrl)/32 - fref, f_vco the quadratic fitted to the transistor slice around the lock point,
* plus the oscillator path's measured modulation (aosc, posc: sim/ripple_osc.sp through the LDO, the bias taps
* and the tank's loads); fb itself is delayed by the feedback path's measured delay ripple (afb:
* sim/ripple_delay.sp).  sim/ripple.py --closed-loop runs the deck with the ripple terms on one at a time and
* all off, and takes each run's ph minus that of the run without ripple, so the start and the reference spur
* cancel.  A run of 3 us took 610 CPU seconds at tt.
* Start: vctrl at the fit's lock voltage, fb on the reference edges; the loop settles to its static offset.
* Ripple: vdd18 = vdd + arip sin(2 pi fm t); the modulation terms share its time origin.
.include header.spice
.include cells.spice
.param fref=153.125e6
.param c0=4.9
.param c1=0.1
.param c2=0
.param vstart=0.65
.param tstop=3u
.param fm=1e6
.param arip=0
.param aosc=0
.param posc=0
.param afb=0
.option method=trap
vdd vdd18 0 sin({vdd} {arip} {fm} 0 0 0)
von on 0 {vdd}
voff off 0 0
vref refclk 0 pulse(0 {vdd} {2n} 30p 30p {0.5/fref-30p} {1/fref})
xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
xpfd refclk fb up upb dn dnb perr vdd18 0 pfd
xcp up upb dn dnb on off vmid icp_ref vctrl vdd18 0 cp
xlf vctrl off 0 lf

* behavioural oscillator and divide-by-32
bph 0 ph i={((c0 + c1*v(vctrl) + c2*v(vctrl)^2)*1e9 + aosc*sin(2*pi*fm*time + posc))/32 - fref}
cph ph 0 1
rph ph 0 1e12
bfb fbi 0 v={vdd*0.5*(1+tanh(30*sin(2*pi*(fref*(time - afb*sin(2*pi*fm*time)) + v(ph)))))}
* 20 ps of RC on fb: the edge becomes a node that ngspice's step control sees
rfb fbi fb 1k
cfb fb 0 20f

.ic v(ph)={-fref*2n} v(vctrl)={vstart} v(xlf.nz)={vstart} v(up)=0 v(dn)=0
.tran 10p {tstop} 0 20p
.save v(ph) v(vctrl)
.control
set wr_singlescale
run
linearize v(ph) v(vctrl)
wrdata ripple_loop.txt v(ph) v(vctrl)
.endc
.end
