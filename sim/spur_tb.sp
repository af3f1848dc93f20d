* spur_tb: the reference spur's bench.  Transistor PFD, pump, loop filter and bias in lock; refclk and fb are
* ideal clocks at fref (30 ps edges), fb placed toff after refclk (positive: fb late).  vctrl and the filter's
* inner node start at the lock voltage.  sim/spur.py finds the static offset (the toff at which the net pump
* charge per cycle is zero, so vctrl neither rises nor falls), runs this deck there and takes the ripple's
* component at fref over whole cycles of the settled tail of the run.  No oscillator here: its gain at the lock
* point turns the ripple into the spur (narrow-band FM), in the script.  Nor the varactors' channels on vctrl
* (six nfets of 6.2 x 0.5 um, at most about 0.16 pF beside C2's 1.15 pF): the ripple reads a little high.
.include header.spice
.include cells.spice
.param fref=153.125e6
.param toff=0
.param vlock=0.648
.param tstop=70n
.param tmax=10p
.csparam tstop={tstop}
.option method=trap klu
vdd vdd18 0 {vdd}
von on 0 {vdd}
voff off 0 0
* the first edges at 2 ns, after the operating point of the references
vref refclk 0 pulse(0 {vdd} {2n} 30p 30p {0.5/fref-30p} {1/fref})
vfb fb 0 pulse(0 {vdd} {2n+toff} 30p 30p {0.5/fref-30p} {1/fref})
xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
xpfd refclk fb up upb dn dnb perr vdd18 0 pfd
* the pump drives vctrl through a 0 V meter: the script integrates its current over each reference cycle
xcp up upb dn dnb on off vmid icp_ref vcp vdd18 0 cp
vmeas vcp vctrl 0
xlf vctrl 0 0 lf
.ic v(vctrl)={vlock} v(xlf.nz)={vlock} v(up)=0 v(dn)=0
* steps of tmax at most (10 ps: the reset pulse, about 180 ps, gets about 20 points; at 5 ps the spur moved
* 0.25 dB and the pump's on-times 0.2 ps)
.tran {tmax} {tstop} 0 {tmax}
.control
run
wrdata spur_wave.txt v(refclk) v(vctrl) i(vmeas) v(xlf.nz) v(up) v(dn)
.endc
.end
