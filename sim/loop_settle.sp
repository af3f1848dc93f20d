* loop_settle: the settling run.  Transistor PFD, pump, loop filter and bias; the logic's RTL co-simulated through
* d_cosim (Verilator; this deck's control block first runs sim/cosim/build.py in the run folder, which builds
* gielo_cosim.so with ngspice's vlnggen and writes the register-port stimulus settle_port.txt, found through the
* run folder's link to spice/coil.spice); the oscillator and the divider chain
* behavioural: fb's excess phase (in reference cycles, node ph) integrates f_vco(vctrl)/32 - fref, with f_vco the
* cubic fitted to the transistor VCO's tuning curve at this corner, band and tail code.
* Start: vctrl at the fit's lock voltage, fb 1 ns late, the pump running.  The register port (d_source
* settle_port.txt) releases the logic's reset at 5 ns and writes the band, tail and hold overrides; the hold
* override (hold 0 with its enable) raises the logic's cp_en once it reaches the ref/2 domain, near 0.18 us.
* The pump's en is the logic's cp_en OR pre_en, a pre-enable that is high from the operating point to 0.4 us:
* it stands for the sequencer's S_LDO state, which in the chip turns the pump on more than 1 us before hold
* releases (enabled by the logic alone at 0.18 us with the loop closed, the pump pulled vctrl down from 0.53 to
* 0.17 V under UP pulses for the 0.3 us that run lasted, at tt).  pump_on_ns checks that the logic's cp_en is up before pre_en falls; from then on
* the logic alone drives the pump's en, and its hold (low from reset) drives hold.  The logic's lock flag gives
* settle_lock_ns.  The script reads the edges.
* Time step: the logic's bridges put a breakpoint at every clock edge.  At tt (fit of fref 153.125 MHz) this run
* ended at -13.2 ps with a -243 ps undershoot; the same deck without the logic gave -40.8 and -321 ps with the
* 100 ps maximum step below, -18.9 and -245 ps with 20 ps, -13.4 and -242 ps with 10 ps.
.include header.spice
.include cells.spice
.param fref=153.125e6
.param c0=4.9
.param c1=0.1
.param c2=0
.param c3=0
.param vstart=0.65
.param tlag=1n
.param tstop=1.5u
* the preset band and tail code, which the register port writes as overrides (the fitted oscillator embodies them)
.param band=8
.param tail=1
.csparam band={band}
.csparam tail={tail}
.option method=trap
vdd vdd18 0 {vdd}
von on 0 {vdd}
voff off 0 0
vref refclk 0 pulse(0 {vdd} {2n} 30p 30p {0.5/fref-30p} {1/fref})
xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias
xpfd refclk fb up upb dn dnb perr vdd18 0 pfd
xcp up upb dn dnb pump_en hold vmid icp_ref vctrl vdd18 0 cp
xlf vctrl hold 0 lf
* behavioural oscillator and divide-by-32 (fitted), a kit-cell input load on fb is the PFD's own
bph 0 ph i={(c0 + c1*v(vctrl) + c2*v(vctrl)^2 + c3*v(vctrl)^3)*1e9/32 - fref}
cph ph 0 1
rph ph 0 1e12
bfb fbi 0 v={vdd*0.5*(1+tanh(30*sin(2*pi*(fref*time + v(ph)))))}
* 20 ps of RC on fb: the edge becomes a node that ngspice's step control sees, so it needs no small max step
rfb fbi fb 1k
cfb fb 0 20f
* ---- the logic (d_cosim), its clocks and its register port ----
* bridges at half the supply with 1 ps of delay (XSPICE's default is 1 ns)
abr_in [refclk fb perr] [d_ref d_fb d_perr] bridge_in
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
apump_en [d_cp_en d_pre_en] d_pump_en pump_or
.model pump_or d_or (rise_delay=1p fall_delay=1p)
abr_out [d_pump_en d_hold d_lock d_cp_en] [pump_en hold lock cp_en] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
* pre_en, reset, amp_ok, reg_clk (200 MHz for the first 400 ns) and the register writes (sim/cosim/build.py)
aport [d_pre_en d_rst_n d_amp_ok d_regclk d_we d_a3 d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] port
.model port d_source (input_file="settle_port.txt")
* the wrapper's vectors, top bit first: din = refclk fb rst_n amp_ok perr reg_clk reg_we addr[3:0] wdata[7:0];
* dout = bias_en bias_fast ldo_en vco_en cp_en hold lock band[3:0] tail[1:0] rdata[7:0]
alogic [d_ref d_fb d_rst_n d_amp_ok d_perr d_regclk d_we d_a3 d_a2 d_a1 d_a0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [d_bias_en d_bias_fast d_ldo_en d_vco_en d_cp_en d_hold d_lock d_b3 d_b2 d_b1 d_b0 d_t1 d_t0
+ d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] logic
.model logic d_cosim (simulation="./gielo_cosim.so" delay=1p)
.ic v(ph)={-fref*(2n+tlag)} v(vctrl)={vstart} v(xlf.nz)={vstart} v(up)=0 v(dn)=0
* only what the bench reads
.save v(refclk) v(fb) v(vctrl) v(xlf.nz) v(pump_en) v(cp_en) v(hold) v(lock)
.tran 10p {tstop} 0 100p
.control
* build the logic (about 10 s) and its stimulus here, at run time; a failed build leaves no library to load
shell python3 -c "import os,subprocess,sys; r=os.path.dirname(os.path.realpath('coil.spice')); sys.exit(subprocess.call([sys.executable, r+'/../sim/cosim/build.py', '.', '--band', '$&band', '--tail', '$&tail']))"
run
wrdata settle_edges.txt v(refclk) v(fb) v(vctrl) v(xlf.nz)
wrdata settle_logic.txt v(pump_en) v(cp_en) v(hold) v(lock)
* settle_lock_ns: when the logic's lock flag rose (a figure only if it rose)
let lock_max = vecmax(v(lock))
if lock_max > 0.5
  meas tran settle_lock_s when v(lock)=0.9 rise=1
  let settle_lock_ns = settle_lock_s * 1e9
  print settle_lock_ns
else
  echo "settle_lock: none (the lock flag never rose)"
end
* pump_on_ns: when the logic's cp_en rose; it must be before pre_en falls at 400 ns
meas tran pump_on_s when v(cp_en)=0.9 rise=1
let pump_on_ns = pump_on_s * 1e9
print pump_on_ns
if pump_on_ns > 390
  echo "error: the logic's cp_en rose after the pump's pre-enable fell"
end
.endc
.end
