* pfd_tb: Gielo PFD at 156.25 MHz with ideal ref and fb (edges 50 ps).
* offset = fb edge minus ref edge (positive: fb late, UP pulse; negative: DN pulse).
* Instances: zero offset (reset pulse, power, output skew), +-0.3 ns (perr must stay 0),
* +-0.5 and +-1 ns (perr must be 1), and a one-cycle error of +-1 ns in cycle 3 then zero offset
* (perr must read 1 at the next two ref rising edges and 0 at the third).
.include header.spice
.include cells.spice
.option method=trap klu
.param tper=6.4n tedge=50p t0=2n
.param off_z=0 off_p03=0.3n off_m03=-0.3n off_p05=0.5n off_m05=-0.5n off_p1=1n off_m1=-1n
vdd vdd18 0 {vdd}
vdz vddz 0 {vdd}
vref ref 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})

vfb_z fb_z 0 PULSE(0 {vdd} {t0+off_z} {tedge} {tedge} {tper/2-tedge} {tper})
x_z ref fb_z up_z upb_z dn_z dnb_z perr_z vddz 0 pfd
vfb_p03 fb_p03 0 PULSE(0 {vdd} {t0+off_p03} {tedge} {tedge} {tper/2-tedge} {tper})
x_p03 ref fb_p03 up_p03 upb_p03 dn_p03 dnb_p03 perr_p03 vdd18 0 pfd
vfb_m03 fb_m03 0 PULSE(0 {vdd} {t0+off_m03} {tedge} {tedge} {tper/2-tedge} {tper})
x_m03 ref fb_m03 up_m03 upb_m03 dn_m03 dnb_m03 perr_m03 vdd18 0 pfd
vfb_p05 fb_p05 0 PULSE(0 {vdd} {t0+off_p05} {tedge} {tedge} {tper/2-tedge} {tper})
x_p05 ref fb_p05 up_p05 upb_p05 dn_p05 dnb_p05 perr_p05 vdd18 0 pfd
vfb_m05 fb_m05 0 PULSE(0 {vdd} {t0+off_m05} {tedge} {tedge} {tper/2-tedge} {tper})
x_m05 ref fb_m05 up_m05 upb_m05 dn_m05 dnb_m05 perr_m05 vdd18 0 pfd
vfb_p1 fb_p1 0 PULSE(0 {vdd} {t0+off_p1} {tedge} {tedge} {tper/2-tedge} {tper})
x_p1 ref fb_p1 up_p1 upb_p1 dn_p1 dnb_p1 perr_p1 vdd18 0 pfd
vfb_m1 fb_m1 0 PULSE(0 {vdd} {t0+off_m1} {tedge} {tedge} {tper/2-tedge} {tper})
x_m1 ref fb_m1 up_m1 upb_m1 dn_m1 dnb_m1 perr_m1 vdd18 0 pfd
vfb_eu fb_eu 0 PWL(0 0 2.000n 0 2.050n {vdd} 5.200n {vdd} 5.250n 0 8.400n 0 8.450n {vdd} 11.600n {vdd} 11.650n 0 14.800n 0 14.850n {vdd} 18.000n {vdd} 18.050n 0 22.200n 0 22.250n {vdd} 25.400n {vdd} 25.450n 0 27.600n 0 27.650n {vdd} 30.800n {vdd} 30.850n 0 34.000n 0 34.050n {vdd} 37.200n {vdd} 37.250n 0 40.400n 0 40.450n {vdd} 43.600n {vdd} 43.650n 0 46.800n 0 46.850n {vdd} 50.000n {vdd} 50.050n 0 53.200n 0 53.250n {vdd} 56.400n {vdd} 56.450n 0)
x_eu ref fb_eu up_eu upb_eu dn_eu dnb_eu perr_eu vdd18 0 pfd
vfb_ed fb_ed 0 PWL(0 0 2.000n 0 2.050n {vdd} 5.200n {vdd} 5.250n 0 8.400n 0 8.450n {vdd} 11.600n {vdd} 11.650n 0 14.800n 0 14.850n {vdd} 18.000n {vdd} 18.050n 0 20.200n 0 20.250n {vdd} 23.400n {vdd} 23.450n 0 27.600n 0 27.650n {vdd} 30.800n {vdd} 30.850n 0 34.000n 0 34.050n {vdd} 37.200n {vdd} 37.250n 0 40.400n 0 40.450n {vdd} 43.600n {vdd} 43.650n 0 46.800n 0 46.850n {vdd} 50.000n {vdd} 50.050n 0 53.200n 0 53.250n {vdd} 56.400n {vdd} 56.450n 0)
x_ed ref fb_ed up_ed upb_ed dn_ed dnb_ed perr_ed vdd18 0 pfd
* pump switch gate load on each output, perr into the logic
cup_z up_z 0 10f
cupb_z upb_z 0 10f
cdn_z dn_z 0 10f
cdnb_z dnb_z 0 10f
cperr_z perr_z 0 5f
cup_p03 up_p03 0 10f
cupb_p03 upb_p03 0 10f
cdn_p03 dn_p03 0 10f
cdnb_p03 dnb_p03 0 10f
cperr_p03 perr_p03 0 5f
cup_m03 up_m03 0 10f
cupb_m03 upb_m03 0 10f
cdn_m03 dn_m03 0 10f
cdnb_m03 dnb_m03 0 10f
cperr_m03 perr_m03 0 5f
cup_p05 up_p05 0 10f
cupb_p05 upb_p05 0 10f
cdn_p05 dn_p05 0 10f
cdnb_p05 dnb_p05 0 10f
cperr_p05 perr_p05 0 5f
cup_m05 up_m05 0 10f
cupb_m05 upb_m05 0 10f
cdn_m05 dn_m05 0 10f
cdnb_m05 dnb_m05 0 10f
cperr_m05 perr_m05 0 5f
cup_p1 up_p1 0 10f
cupb_p1 upb_p1 0 10f
cdn_p1 dn_p1 0 10f
cdnb_p1 dnb_p1 0 10f
cperr_p1 perr_p1 0 5f
cup_m1 up_m1 0 10f
cupb_m1 upb_m1 0 10f
cdn_m1 dn_m1 0 10f
cdnb_m1 dnb_m1 0 10f
cperr_m1 perr_m1 0 5f
cup_eu up_eu 0 10f
cupb_eu upb_eu 0 10f
cdn_eu dn_eu 0 10f
cdnb_eu dnb_eu 0 10f
cperr_eu perr_eu 0 5f
cup_ed up_ed 0 10f
cupb_ed upb_ed 0 10f
cdn_ed dn_ed 0 10f
cdnb_ed dnb_ed 0 10f
cperr_ed perr_ed 0 5f

.save v(vdd18) i(vdz) v(up_z) v(upb_z) v(dn_z) v(up_p1) v(dn_p1) v(up_m1) v(dn_m1)
.save v(perr_p03) v(perr_m03) v(perr_p05) v(perr_m05) v(perr_p1) v(perr_m1) v(perr_eu) v(perr_ed)
* 40 ps steps at most: against 20 ps every perr figure reads the same, the pulse widths move up to 9 ps
.tran 10p 56n 0 40p
.control
run
let hv = v(vdd18)[0]/2
let vd = v(vdd18)[0]
* reset pulse: UP and DN overlap at zero offset, cycle 5 (ref edge at t0+5T = 34 ns)
meas tran ur when v(up_z)=$&hv rise=1 td=33n
meas tran uf when v(up_z)=$&hv fall=1 td=33n
meas tran dr when v(dn_z)=$&hv rise=1 td=33n
meas tran df when v(dn_z)=$&hv fall=1 td=33n
let rp = ((uf+df-abs(uf-df))/2 - (ur+dr+abs(ur-dr))/2)*1e12
let reset_pulse_ps = rp
print reset_pulse_ps
* UP/UPB and DN/DNB crossing skew (complement minus true), rising and falling UP
meas tran ubf when v(upb_z)=$&hv fall=1 td=33n
meas tran ubr when v(upb_z)=$&hv rise=1 td=33n
let upb_skew_rise_ps = (ubf-ur)*1e12
let upb_skew_fall_ps = (ubr-uf)*1e12
print upb_skew_rise_ps upb_skew_fall_ps
* pulse widths at +-1 ns
meas tran a1 when v(up_p1)=$&hv rise=1 td=33n
meas tran a2 when v(up_p1)=$&hv fall=1 td=33n
meas tran a3 when v(dn_p1)=$&hv rise=1 td=33n
meas tran a4 when v(dn_p1)=$&hv fall=1 td=33n
let up_width_p1ns_ps = (a2-a1)*1e12
let dn_width_p1ns_ps = (a4-a3)*1e12
meas tran b1 when v(up_m1)=$&hv rise=1 td=32n
meas tran b2 when v(up_m1)=$&hv fall=1 td=32n
meas tran b3 when v(dn_m1)=$&hv rise=1 td=32n
meas tran b4 when v(dn_m1)=$&hv fall=1 td=32n
let up_width_m1ns_ps = (b2-b1)*1e12
let dn_width_m1ns_ps = (b4-b3)*1e12
print up_width_p1ns_ps dn_width_p1ns_ps up_width_m1ns_ps dn_width_m1ns_ps
* perr with a steady offset, from cycle 3 on (after start-up): max for +-0.3 ns, min for the rest
meas tran m_p03 max v(perr_p03) from=21n to=56n
meas tran m_m03 max v(perr_m03) from=21n to=56n
meas tran m_p05 min v(perr_p05) from=21n to=56n
meas tran m_m05 min v(perr_m05) from=21n to=56n
meas tran m_p1 min v(perr_p1) from=21n to=56n
meas tran m_m1 min v(perr_m1) from=21n to=56n
let perr_p0p3ns_max = m_p03/vd
let perr_m0p3ns_max = m_m03/vd
let perr_p0p5ns_min = m_p05/vd
let perr_m0p5ns_min = m_m05/vd
let perr_p1ns_min = m_p1/vd
let perr_m1ns_min = m_m1/vd
print perr_p0p3ns_max perr_m0p3ns_max perr_p0p5ns_min perr_m0p5ns_min perr_p1ns_min perr_m1ns_min
* one error cycle (cycle 3, ref edge 21.2 ns), then zero offset: read perr 0.2 ns after the
* ref rising edges of cycles 4, 5, 6 (27.6, 34.0, 40.4 ns) and the length it is held
meas tran e1 find v(perr_eu) at=27.8n
meas tran e2 find v(perr_eu) at=34.2n
meas tran e3 find v(perr_eu) at=40.6n
meas tran f1 find v(perr_ed) at=27.8n
meas tran f2 find v(perr_ed) at=34.2n
meas tran f3 find v(perr_ed) at=40.6n
let perr_up1_edge1 = e1/vd
let perr_up1_edge2 = e2/vd
let perr_up1_edge3 = e3/vd
let perr_dn1_edge1 = f1/vd
let perr_dn1_edge2 = f2/vd
let perr_dn1_edge3 = f3/vd
print perr_up1_edge1 perr_up1_edge2 perr_up1_edge3 perr_dn1_edge1 perr_dn1_edge2 perr_dn1_edge3
meas tran g1 when v(perr_eu)=$&hv rise=1 td=21n
meas tran g2 when v(perr_eu)=$&hv fall=1 td=21n
meas tran h1 when v(perr_ed)=$&hv rise=1 td=21n
meas tran h2 when v(perr_ed)=$&hv fall=1 td=21n
let perr_hold_up_ns = (g2-g1)*1e9
let perr_hold_dn_ns = (h2-h1)*1e9
print perr_hold_up_ns perr_hold_dn_ns
* power of the zero-offset instance (lock), 5 reference cycles
meas tran iz avg i(vdz) from=21.2n to=53.2n
let pfd_power_uw = -iz*vd*1e6
print pfd_power_uw
.endc
.end
