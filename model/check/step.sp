* step: the model check's transistor side (specification, model_check).  A copy of the settling run
* (sim/loop_settle.sp): transistor PFD, pump, loop filter and bias; the oscillator and divide-by-32 behavioural,
* f_vco the cubic fitted to the transistor VCO at this corner, band and tail code.  Start in lock: vctrl and the
* filter's inner node at the fit's lock voltage, fb's first edge tlag after the reference's (the pump's lock
* offset with this deck's own fb edge: model/check/pump_charge.py step_edge_offset reads the lines bfb, rfb and cfb
* below).  At its edge kstep (tstep) the reference steps from fref to fref2 (0.5 %), or its edges come
* tlead earlier from then on (a phase step).
* model/check/run.py runs the real-number loop from the same state on the same step and compares vctrl.
.include header.spice
.include cells.spice
.param fref=153.125e6
.param fref2=153.890625e6
.param t0=2n
.param kstep=77
.param c0=4.9
.param c1=0.1
.param c2=0
.param c3=0
.param vstart=0.65
.param tlag=0
.param tlead=0
.param tstop=3u
.param tmax=25p
.param tquiet=25p
.param tstep={t0 + kstep/fref}
.option method=trap klu
vdd vdd18 0 {vdd}
von on 0 {vdd}
voff off 0 0
* reference: two pulse sources, fref up to the step's edge and fref2 from it on, joined half a period before
* that edge where both are low (pulse sources give ngspice its breakpoints, so the edges are exact)
vra ra 0 pulse(0 {vdd} {t0} 30p 30p {0.5/fref-30p} {1/fref})
vrb rb 0 pulse(0 {vdd} {tstep-tlead} 30p 30p {0.5/fref2-30p} {1/fref2})
bref refclk 0 v={time < tstep - 0.5/fref ? v(ra) : v(rb)}
xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
xpfd refclk fb up upb dn dnb perr vdd18 0 pfd
xcp up upb dn dnb on off vmid icp_ref vctrl vdd18 0 cp
xlf vctrl off 0 lf
* behavioural oscillator and divide-by-32 (fitted), a kit-cell input load on fb is the PFD's own
bph 0 ph i={(c0 + c1*v(vctrl) + c2*v(vctrl)^2 + c3*v(vctrl)^3)*1e9/32 - fref}
cph ph 0 1
rph ph 0 1e12
bfb fbi 0 v={vdd*0.5*(1+tanh(30*sin(2*pi*(fref*time + v(ph)))))}
* 20 ps of RC on fb: the edge becomes a node that ngspice's step control sees (the PFD and pump edges still
* need the small maximum step below)
rfb fbi fb 1k
cfb fb 0 20f
.ic v(ph)={-fref*(t0+tlag)} v(vctrl)={vstart} v(xlf.nz)={vstart} v(up)=0 v(dn)=0
* history of the uniform maximum step, before the pacing below: 25 ps with trtol 1: with 100 ps ngspice stepped straight through the PFD's and the pump's edges
* (UP 0.38 to 1.59 V in one 92 ps step at ss_cold), the charge per cycle jumped from cycle to cycle and the
* response carried 15 to 33 mV steps; 25 ps alone still moved ss_cold's figure by 0.9 points against 10 ps, and
* 10 ps took about 21 minutes.  trtol 1 makes the step control itself shorten the step at those edges: at
* ss_cold 25 ps with it gives 9.53 % against 9.65 % at 10 ps, 100 ps with it 8.40 % (not converged) (LR-6, LR-5,
* doc/failures.md)
.option trtol=1
* the phase step runs at 5 ps (tmax): its offsets stay within 30 ps of lock, where at 25 ps the charge per cycle
* moved by up to 0.6 fC against the pump-charge bench's 2.5 ps, and ss_cold's phase_step_error_pct read 21.3 %
* against 7.7 % at 5 ps
* step pacing over each reference edge: ngspice keeps one maximum step a run, so two 10 fF dummies driven by a
* sine and a cosine hold the step near tmax from 300 ps before each reference edge to 800 ps after it, where the
* PFD and pump switch, through their truncation error (as in model/check/pump_charge.py); tquiet elsewhere
bpr pr 0 v={time < tstep - 0.5/fref ? fref*(time - t0) : fref2*(time - tstep + tlead)}
bpw pw 0 v={(v(pr) - floor(v(pr) + 0.5))/(time < tstep - 0.5/fref ? fref : fref2)}
bps ps 0 v={0.25*(1+tanh((v(pw)+300p)/10p))*(1-tanh((v(pw)-800p)/10p))*sin(2*pi*time/(13.6*tmax))}
cps ps 0 10f
bpc pc 0 v={0.25*(1+tanh((v(pw)+300p)/10p))*(1-tanh((v(pw)-800p)/10p))*cos(2*pi*time/(13.6*tmax))}
cpc pc 0 10f
.save v(refclk) v(fb) v(vctrl) v(xlf.nz)
.tran 5p {tstop} 0 {tquiet}
.control
run
wrdata step_wave.txt v(refclk) v(fb) v(vctrl) v(xlf.nz)
.endc
.end
