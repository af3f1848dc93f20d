* cp_hold_tb: Gielo charge pump in hold with the loop filter lf on vctrl. vmid from an ideal
* 0.36 vdd source through 5 kOhm (the bias cell's worst Thevenin). Two instances: filter (both
* capacitors) started at 0 V and at 1.4 V; hold rises at 10 ns. Prints the time from hold until
* vctrl stays within 10 mV of the ideal vmid.
.include header.spice
.include cells.spice
.option method=trap
.param vmidv={0.36*vdd}
vdd vdd18 0 {vdd}
vmid vm0 0 {vmidv}
vhi hi 0 {vdd}
vlo lo 0 0
vhold hold 0 PULSE(0 {vdd} 10n 50p 50p 10u 20u)
* up upb dn dnb en hold vmid icp_ref vctrl vdd18 vss
rma vm0 vma 5k
ira vdd18 ira 10u
x_a lo hi lo hi hi hold vma ira vca vdd18 0 cp
x_lfa vca hold 0 lf
rmb vm0 vmb 5k
irb vdd18 irb 10u
x_b lo hi lo hi hi hold vmb irb vcb vdd18 0 cp
x_lfb vcb hold 0 lf
.ic v(vca)=0 v(x_lfa.nz)=0 v(vcb)=1.4 v(x_lfb.nz)=1.4
.tran 1n 3u 0 2n
.control
run
let vt = 0.36*v(vdd18)[0]
let lo10 = vt-0.01
let hi10 = vt+0.01
meas tran ta when v(vca)=$&lo10 rise=1
meas tran tb when v(vcb)=$&hi10 fall=1
let hold_settle_from0_ns = (ta-10n)*1e9
let hold_settle_from1p4_ns = (tb-10n)*1e9
print hold_settle_from0_ns hold_settle_from1p4_ns
meas tran va_end find v(vca) at=3u
let vctrl_err_end_mv = (va_end-vt)*1e3
print vctrl_err_end_mv
.endc
.end
