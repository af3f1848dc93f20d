* noise_ldo: the regulator's output noise with the VCO's load, for the noise budget (model/budget.py).
* The LDO as built, its reference vref_ldo from the bias cell (whose filter noise reaches the VCO through it),
* the VCO as a noiseless load: its average current iload (from the VCO's own run, sim/vco_isf.sp) and 3 pF of
* supply capacitance.  The VCO's own noise is counted through its ISF, not here.  Default solver (KLU breaks
* .noise).  Figures: vdd_vco_v (the operating point, the supply of the VCO's runs) and the spectrum of
* v(vdd_vco) in ldo_noise.txt.
.include header.spice
.include cells.spice
.param iload=2m
.option method=trap
vdd vdd18 0 dc {vdd} ac 1
von on 0 {vdd}
voff off 0 0
xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
xldo on vref_ldo vdd18 vdd_vco 0 ldo
* the VCO: a behavioural (noiseless) current falling to zero near 0 V, and its capacitance
bload vdd_vco 0 i={iload}*tanh(max(v(vdd_vco),0)/0.2)
cvco vdd_vco 0 3p
.control
op
let vdd_vco_v = v(vdd_vco)
print vdd_vco_v
noise v(vdd_vco) vdd dec 10 1k 1g
setplot noise1
wrdata ldo_noise.txt onoise_spectrum
.endc
.end
