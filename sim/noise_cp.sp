* noise_cp: the pump's and the loop filter's noise for the noise budget (model/budget.py).  Default solver
* (KLU breaks .noise).
* 1. The pump as built, with its replica branch and amplifier and its bias from the bias cell, vctrl held at
*    the lock voltage by a source through a 0 V meter; the meter's current noise (as a voltage, through a
*    unit transresistance) with UP and DN both on (the reset pulse of the lock) and with both off.  In lock
*    each source conducts only for its on-time, about the reset pulse: the script folds the on-state spectrum
*    with the pulse train's harmonics (to 10 GHz: the noise near each harmonic of fref comes down).
* 2. The filter alone: the open-circuit noise voltage at vctrl from its resistor (a noiseless 1 TOhm path to a
*    0 V source gives the operating point).
* 3. The PFD at zero offset with ideal clocks: the width of UP and DN (the pump's on-time in lock), run only
*    with pfd_run=1, when the spur bench's own figure is not passed to the budget.
.include header.spice
.include cells.spice
.param vlock=0.65
.param fref=153.125e6
.param pfd_run=1
.csparam pfd_run={pfd_run}
.option method=trap
.csparam vddc={vdd}
vdd vdd18 0 {vdd}
von on 0 {vdd}
voff off 0 0
xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
* 1. pump: up upb dn dnb en hold; the control levels are sources so that alter can switch them
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
xcp up upb dn dnb on off vmid icp_ref vcp vdd18 0 cp
vmeas vcp vhold 0
vhold vhold 0 dc {vlock} ac 1
hcp icpn 0 vmeas 1
* 2. filter (lf's ports: vctrl vss; a hold port, if it comes, is tied low by the script)
xlf vf 0 0 lf
vfin fin 0 dc 0 ac 1
gleak vf fin vf fin 1e-12
* 3. PFD, zero offset, 10 fF on each output (the pump's switch drivers)
vref ref 0 pulse(0 {vdd} 2n 30p 30p {0.5/fref-30p} {1/fref})
vfbk fbk 0 pulse(0 {vdd} 2n 30p 30p {0.5/fref-30p} {1/fref})
xpfd ref fbk pu pub pd pdb perr vdd18 0 pfd
cpu pu 0 10f
cpub pub 0 10f
cpd pd 0 10f
cpdb pdb 0 10f
.control
op
noise v(icpn) vhold dec 10 1k 10g
setplot noise1
wrdata cp_on_noise.txt onoise_spectrum
setplot const
alter vup dc=0
alter vupb dc=$&vddc
alter vdn dc=0
alter vdnb dc=$&vddc
noise v(icpn) vhold dec 10 1k 10g
setplot noise3
wrdata cp_off_noise.txt onoise_spectrum
noise v(vf) vfin dec 10 1k 1g
setplot noise5
wrdata lf_noise.txt onoise_spectrum
if pfd_run > 0
  tran 5p 30n 0 5p
  let half = 0.5*v(vdd18)[0]
  meas tran up_on_s trig v(pu) val=$&half rise=3 targ v(pu) val=$&half fall=3
  meas tran dn_on_s trig v(pd) val=$&half rise=3 targ v(pd) val=$&half fall=3
end
.endc
.end
