* top_tb: the whole chip, gielo_pll (spice/gielo_pll.spice), at its ports: the logic's RTL through d_cosim with
* every leaf cell on transistors.  A short run of the start-up's first steps and of the register port.
* The control block first builds the logic into the run folder (sim/cosim/build.py, found through the run
* folder's link to spice/coil.spice, or else in a folder above the run folder: run_deck.py copies the levels).
* Stimulus: refclk at 153.125 MHz from 2 ns; rst_n released at 20 ns; reg_clk at 100 MHz for 40 cycles (rising
* edges at 5 + 10k ns), the port's inputs changing on its falling edges (multiples of 10 ns):
*   60 to 80 ns    write BAND_OVR (0x1) = 0x85: override on, band 5
*   80 to 120 ns   read BAND_OVR: reg_rdata must be 0x85 (sampled at 110 ns)
*   from 120 ns    read CODES (0x6): band 5 and tail 0 as the logic drives them to the oscillator, 0x05, after
*                  the write crossed to ref/2 and the status came back to reg_clk (sampled at 420 ns, after
*                  reg_clk stopped at 400 ns: the read holds without the clock)
* The oscillator stays off (vco_en stays low until the LDO's 1 us soft start ends), so the run is 570 ns of bias,
* LDO and logic; ldo_en comes near 544 ns at tt.  It still costs about 5 minutes on one core (KLU; 7 without it):
* from about 300 ns, once vbn_cml is up, div2 free-runs at about 5.1 GHz with its clock static (i_p and i_n
* sit equal while the tank is still), and the step follows it; before that, fbbuf's output sits near
* mid-supply and tspc8 toggles fb at about 250 MHz.  Figures: top_bias_en_ns and top_bias_fast_ns (from t = 0;
* rst_n is released at 20 ns), top_ldo_en_ns, top_reg_readback_ok (1 if both reads match), top_tb_wall_s (the
* control block's wall time, the build included).  The gap from bias_en to ldo_en is checked against
* gielo_logic's P_BIAS: ldo_en rises P_BIAS - 1 ref/2 cycles after bias_en; bias_en rises 3 to 6 ref/2 cycles
* after the release (two refclk flops, ref/2's first edge, two ref/2 flops, then the sequencer's first cycle).
.include header.spice
.include cells.spice
.include coil.spice
.include routes.spice
.include lane_load.spice
.include gielo_pll.spice
.param fref=153.125e6
.param trst=20n
* gielo_logic's P_BIAS (rtl/gielo_logic.sv)
.param p_bias=38
.param tstop=570n
.csparam vhalf={vdd/2}
.csparam tref2={2/fref}
.csparam trst={trst}
.csparam p_bias={p_bias}
.option method=trap klu
vdd vdd18 0 {vdd}
vref refclk 0 pulse(0 {vdd} 2n 30p 30p {0.5/fref-30p} {1/fref})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
* reg_clk: 40 cycles of 100 MHz, then low
vrck reg_clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n 40)
vwe reg_we 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
va3 a3 0 0
va2 a2 0 pwl(0 0 120n 0 120.1n {vdd})
va1 a1 0 pwl(0 0 120n 0 120.1n {vdd})
va0 a0 0 pwl(0 0 60n 0 60.1n {vdd} 120n {vdd} 120.1n 0)
* wdata 0x85 while reg_we is high, 0 otherwise
vw7 w7 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vw6 w6 0 0
vw5 w5 0 0
vw4 w4 0 0
vw3 w3 0 0
vw2 w2 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vw1 w1 0 0
vw0 w0 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
xtop vdd18 0 refclk rst_n ph_i ph_q ph_ib ph_qb lock reg_clk reg_we a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0
+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 gielo_pll
* nothing here moves faster than the 30 ps reference edges, which are breakpoints; the bridges put one at every
* logic edge
.tran 10p {tstop} 0 100p
.control
shell python3 -c "import time; open('top_t0.txt','w').write(repr(time.time()))"
* build the logic (about 10 s) here, at run time; a failed build leaves no library to load, and the run fails
shell python3 -c "import os,sys,subprocess; from pathlib import Path; c=[Path(os.path.realpath('coil.spice')).parent.parent]+list(Path.cwd().parents); b=[x/'sim/cosim/build.py' for x in c if (x/'sim/cosim/build.py').is_file()]; sys.exit(subprocess.call([sys.executable, str(b[0]), '.']) if b else 'error: sim/cosim/build.py is found neither through coil.spice nor above the run folder')"
run
wrdata top_wave.txt v(rst_n) v(xtop.bias_en) v(xtop.bias_fast) v(xtop.ldo_en) v(xtop.vco_en) v(lock)
* start-up: bias_en and bias_fast, then ldo_en
meas tran top_bias_en_s when v(xtop.bias_en)=$&vhalf rise=1
meas tran top_bias_fast_s when v(xtop.bias_fast)=$&vhalf rise=1
meas tran top_ldo_en_s when v(xtop.ldo_en)=$&vhalf rise=1
let top_bias_en_ns = top_bias_en_s * 1e9
let top_bias_fast_ns = top_bias_fast_s * 1e9
let top_ldo_en_ns = top_ldo_en_s * 1e9
print top_bias_en_ns top_bias_fast_ns top_ldo_en_ns
let gap_cycles = (top_ldo_en_s - top_bias_en_s) / tref2
let rel_cycles = (top_bias_en_s - trst) / tref2
print gap_cycles rel_cycles
if abs(gap_cycles - (p_bias - 1)) gt 0.05
  echo "error: ldo_en rose $&gap_cycles ref/2 cycles after bias_en, not P_BIAS - 1"
end
if rel_cycles lt 3
  echo "error: bias_en rose $&rel_cycles ref/2 cycles after the reset release, under 3"
end
if rel_cycles gt 6
  echo "error: bias_en rose $&rel_cycles ref/2 cycles after the reset release, over 6"
end
if abs(top_bias_fast_s - top_bias_en_s) gt 1e-10
  echo "error: bias_fast and bias_en rose apart"
end
* the register reads: each bit sampled over a 2 ns window inside its read
let w1 = (time ge 109e-9) * (time le 111e-9)
let w2 = (time ge 419e-9) * (time le 421e-9)
let rd_band_ovr = 0
let rd_codes = 0
foreach k 7 6 5 4 3 2 1 0
  let rd_band_ovr = 2*rd_band_ovr + (vecmax(v(rd$k)*w1) gt vhalf)
  let rd_codes = 2*rd_codes + (vecmax(v(rd$k)*w2) gt vhalf)
end
echo "read BAND_OVR (expect 133): $&rd_band_ovr; read CODES (expect 5): $&rd_codes"
let top_reg_readback_ok = 0
if rd_band_ovr eq 133
  if rd_codes eq 5
    let top_reg_readback_ok = 1
  end
end
print top_reg_readback_ok
shell python3 -c "import time; print('top_tb_wall_s =', round(time.time() - float(open('top_t0.txt').read()), 1))"
.endc
.end
