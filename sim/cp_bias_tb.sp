* cp_bias_tb: Gielo charge pump as the loop biases it, UP on and DN on, each fed by a bias cell of its own
* The bias cell sets icp_ref = 0.2 vdd18 / Ricp, Ricp of the loop filter's poly, so the loop's Icp follows the
* resistor corner and the supply by design (Icp R holds). The loop rows and the model check take these currents
* (LR-6). An operating point at vctrl = 0.65 V, the nearest point of the pump deck to vmid at every corner.
.include header.spice
.include cells.spice
vdd vdd18 0 {vdd}
vc vcs 0 0.65
vhi hi 0 {vdd}
von on 0 {vdd}
vlo lo 0 0

* pump instance: up upb dn dnb en hold vmid icp_ref vctrl vdd18 vss
xbu on lo vdd18 bu_ldo bu_pk bu_icp bu_v0 bu_v1 bu_v2 bu_mid bu_cml 0 bias
x_ub hi lo lo hi hi lo bu_mid bu_icp vcub vdd18 0 cp
vmub vcs vcub 0
xbd on lo vdd18 bd_ldo bd_pk bd_icp bd_v0 bd_v1 bd_v2 bd_mid bd_cml 0 bias
x_db lo hi hi lo hi lo bd_mid bd_icp vcdb vdd18 0 cp
vmdb vcs vcdb 0

.control
op
let icp_up_bias_ua_0p65 = -i(vmub)*1e6
let icp_dn_bias_ua_0p65 = i(vmdb)*1e6
print icp_up_bias_ua_0p65 icp_dn_bias_ua_0p65
.endc
.end
