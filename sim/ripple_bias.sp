* ripple_bias: the bias cell's taps against vdd18 at the ripple frequency, with their real loads
* The whole analog core is the load (LDO, VCO, pkdet, div2q, dividers, fbbuf and the four outbufs), at band 8 and
* tail 1 as the slice's operating point takes it.  Hold is high so that vctrl has a DC value (vmid).
* sim/ripple.py adds each tap's ripple to the oscillator deck and vbn_cml's to the delay deck.
.include header.spice
.include cells.spice
.include coil.spice
.include routes.spice
.include lane_load.spice
.include gielo_pll.spice
.param fm=1e6
.csparam fm={fm}
.option method=trap
vdd vdd18 0 dc {vdd} ac 1
von on 0 {vdd}
voff off 0 0
vref refclk 0 0
xtop vdd18 0 refclk ph_i ph_q ph_ib ph_qb perr amp_ok fb on off off off off on on off on on off on gielo_core
.control
op
foreach tap vref_ldo vref_pk vbv0 vbv1 vbv2 vbn_cml vmid icp_ref
let dc_$tap = v(xtop.$tap)
print dc_$tap
end
ac lin 1 $&fm $&fm
foreach tap vref_ldo vref_pk vbv0 vbv1 vbv2 vbn_cml vmid icp_ref
let re_$tap = real(v(xtop.$tap))
let im_$tap = imag(v(xtop.$tap))
print re_$tap im_$tap
end
let re_vdd_vco = real(v(xtop.vdd_vco))
let im_vdd_vco = imag(v(xtop.vdd_vco))
print re_vdd_vco im_vdd_vco
.endc
.end
