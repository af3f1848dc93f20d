* noise_vco: the VCO's own noise sources for the noise budget (model/budget.py).  Default solver (KLU breaks
* .noise).  Phase noise without a periodic analysis: the tank nodes are held, one point of the oscillation
* cycle at a time, at the voltages that the clean run of sim/vco_isf.sp passes through; at each point the
* short-circuit noise current into tank_p (its meter's current, as a voltage through a unit transresistance)
* is that node's source density at that phase: the core devices on tank_p, the bank's switches and the
* varactor gates' bias resistors through their MIMs.  A core whose gates are AC-coupled (internal nodes) gets
* those gates held too, at the cycle's values (the script adds their sources, vhg0.., from the cell's netlist).  tank_n's density is tank_p's half a cycle later (the
* core is symmetric).  The coil is not here: its loss is a linear, stationary source that the script adds
* from its element values.  The script writes one `alter`/`noise` pair a point into the control block (the
* block below is its first point).
* Also: the six varactor gates' mean voltage with the tank held at its mean, whose noise (the gates' bias
* resistors, vbv and its filter) moves the frequency as vctrl does, through Kvco.
.include header.spice
.include cells.spice
.param band3=1
.param band2=0
.param band1=0
.param band0=0
.param tail1=0
.param tail0=1
.param vctrl=0.65
.param vddv=1.44
.param vtp=0.9
.param vtn=0.9
.param vcm=0.9
.option method=trap
vdd vdd18 0 {vdd}
vctl vctrl 0 dc {vctrl} ac 1
vb3 b3 0 {band3*vdd}
vb2 b2 0 {band2*vdd}
vb1 b1 0 {band1*vdd}
vb0 b0 0 {band0*vdd}
vt1 t1 0 {tail1*vdd}
vt0 t0 0 {tail0*vdd}
von on 0 {vdd}
voff off 0 0
vsup vdd_vco 0 {vddv}
xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
xvco tank_p tank_n vctrl b3 b2 b1 b0 t1 t0 vbv0 vbv1 vbv2 on vdd_vco 0 vco
* the held tank: meter on tank_p
vtp tph 0 {vtp}
vsp tph tank_p 0
vtn tank_n 0 {vtn}
hsp inp 0 vsp 1
* a second VCO, tank held at its mean, for the varactor gates' mean voltage
xvco2 tcp tcn vctrl b3 b2 b1 b0 t1 t0 vbv0 vbv1 vbv2 on vdd_vco 0 vco
vtcp tcp 0 {vcm}
vtcn tcn 0 {vcm}
bgav gav 0 v=(v(xvco2.gp0)+v(xvco2.gp1)+v(xvco2.gp2)+v(xvco2.gn0)+v(xvco2.gn1)+v(xvco2.gn2))/6
.control
noise v(gav) vctl dec 10 1k 1g
setplot noise1
wrdata vco_gate_noise.txt onoise_spectrum
setplot const
* POINTS
noise v(inp) vctl dec 5 10k 10g
setplot noise3
wrdata vco_pt0.txt onoise_spectrum
.endc
.end
