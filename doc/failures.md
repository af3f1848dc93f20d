# Design failures

Each failure met while building Gielo: what failed, its cause, its fix (or that it is still open, with its row in
`signoff/pending`). Figures name the run that showed them; "block bench" means the cell's own deck in `sim/`,
run with `python3 sim/run_deck.py sim/<deck> --corner <c> --cells <cells>`.

## First-cut transistors, loop at tt

### lf
- **R1 came out 7.9 kΩ, not 20 kΩ.** Cause: res_high_po_0p35 sized from an assumed 2 kΩ/sq; the kit's is about
  1 kΩ per µm of length at 0.35 µm width (contacts included). Fix: L = 19.1 µm, measured 18.6 kΩ at 17.7 µm and
  7.9 kΩ at 7 µm at tt, so 20 kΩ at 19.1 µm.

### vco
- **First cut at 6.8 GHz with 0.3 V of swing.** Cause: a core too small for the plan's capacitance and current.
  Fix: larger core; the plan trimmed with the bank unit.
- **Band 15 did not oscillate.** Cause: too little current for the low tank resistance at the low end. Fix:
  larger core, lower tail resistance.
- **The tail code barely changed the current** (about the 0.25 power of the conductance). Cause: on 1.44 V the weak
  low-Vt pfets, not the tail resistors, set the current. Fix: larger pfets, R0 raised, legs at 0.5x and 2x R0's
  conductance.
- **ss_hot band 15 at code 3 gave 0.54 V.** Cause: too little current and the bank switches' on-resistance at ss.
  Fix: more current, unit switches W 6 to 16 µm: 0.845 V, still under the 0.89 V the plan wants (open).
- **ff_hot band 0 topped out at 5.007 GHz** with tt tuned to the plan's 4.45 to 5.40 GHz. Cause: the corners move
  the centre by -8 % (ff_hot) to +12 % (ss_cold), not the plan's ±6 %. Fix: a 39 fF fixed MIM removed, lifting
  the plan 2 % (4.549 to 5.570 GHz at tt); ff_hot now reaches 5.091 GHz.
- **A tail step pulls the frequency by more than a band step:** 81, 38 and 32 MHz for codes 0 to 3 at tt band 8,
  up to 210 MHz over codes 0 to 3 at ss_cold, against the 10 to 30 MHz that DR-9 assumed. Cause: the large,
  non-linear capacitance of the core devices, mostly the 180 µm low-Vt pfets. Open: the one-band correction of
  DR-9 may not be enough (the logic's check window and the model's tail-code table).
- **Kvco about 125 MHz/V at vmid on the bands in use** (162 at ss_cold), against 100. Cause: the tank swing smears
  the three varactor sections into one bump, so their spacing barely shapes the curve. Open.

### bias
- **The netlist did not simulate.** Cause: a sink nfet at W 0.40 µm, under the models' smallest width. Fix: W ≥ 0.42.
- **Ratios 2 to 3 % low, and vmid sagged 0.1 V during start-up.** Cause: the replica current left vmid as the
  difference of two mirrored currents, whose mismatch and start-up order pulled vmid down. Fix: the replica's
  source is vmidr, a second string, so vmid carries no bias current.
- **icp_ref and the vbv chain did not start within 1 µs.** Cause: a 10 µA master slewed a 10 pF filter cap.
  Fix: a 40 µA master, a 4:1 mirror, 3 pF and 8 MΩ filters.
- **icp_ref 35 % low at ff_hot.** Cause: leakage of a minimum pull-up pfet into the 8 MΩ gate filter. Fix: hvt,
  W 0.42, L 1.
- **Taps 0.7 % low.** Cause: switch drop shared with other branches, and resistor end resistance. Fix: separate
  switches, top resistor trimmed in simulation.
- **Start-up still short of DR-6 (open):** at 1.5 µs after enable vbv0 is 5.2 % low at tt and 24.8 % at ss_cold,
  vref_ldo 0.6 % and 1.9 %. Cause: the vbv chain's 3 pF filters charge only from what its current sink leaves;
  the taps are held off their DC values when `fast` falls. Row: pending `startup`.

### ldo
- **Noise 44 nV/√Hz at ss_hot.** Cause: too little gm in the input pair on 40 µA. Fix: 60 µA: 40.45 nV/√Hz, still
  just over 40 (open).
- **The bench's start-up drove vdd_vco to -45 V.** Cause: an ideal 3 mA load kept pulling while the regulator was
  off. Fix (bench): the load falls to zero near 0 V.

### pkdet
- **56 µA of supply current, pair in the wrong region.** Cause: res_high_po assumed 2 kΩ/sq (it is about
  0.3 kΩ/sq at that width). Fix: resistor lengths about 6x.
- **Pair idled at 8 nA; the tail rose 0.16 V at 0.82 V and settled in 258 ns.** Cause: the idle gate bias
  (0.27 vdd18) was under the pair's Vth with body effect. Fix: W/L 8 and idle bias 0.37 vdd18.
- **amp_ok low with +4.8 mV of margin.** Cause: a single five-transistor stage idles far below the inverter's
  threshold: tens of mV of built-in offset. Fix: an nfet gain stage ratioed to the mirror.
- **Ramp trip 40 mV late.** Cause: large mirror and gain devices loaded the first stage. Fix: W 1 L 1 mirror,
  W 2 L 1 gain stage: trip 0.815 V at tt.
- **amp_ok pulses for about 150 ns after en.** Cause: the cell starting up. Open for the logic: the sequencer must
  not read amp_ok in the first 150 ns after vco_en (the plan holds each code 24 cycles, 320 ns).
- **ff_hot never trips; ss_cold trips at 0.744 V (open).** Cause: the divider fixes the pair's gate-source bias,
  so at low Vth the pair wants more than the tail sinks give and the replica loop saturates; at ss_cold the
  replica loop is not settled. Row: pending `swing_min`, `swing_max`, `pkdet_sigma`.

### pfd
- **perr stuck high after one error cycle.** Cause: the sticky flag's clear pulse was a runt that fell only to
  1.65 V. Fix: the clear pulse's delay is a dlygate4sd3_1 (about 0.4 ns).
- **perr high at every offset, zero included.** Cause: a delay copy of about 0.23 ns, shorter than the 0.26 ns UP
  pulse at zero offset. Fix: dlygate4sd3_1 + dlygate4sd1_1. Still flags ±0.3 ns at the four extreme corners:
  the copy does not track the reset pulse (open, pending `perr_quiet`).
- **Reset pulse 264 ps at tt, 370 at ss_hot, against 120 to 250 ps (open).** Cause: the kit dfrtp_1's reset to Q
  alone is 215 ps at tt, 280 at ss_cold.
- **The bench took 10 minutes a corner.** Cause: a 2 ps step on nine PFD instances. Fix: 10 ps.

### cp
- **Hold settles vctrl to vmid in 1.54 µs from 0 V and 1.64 µs from 1.4 V, against 1 µs (open).** Cause: vmid's
  5 kΩ with the filter's 20 kΩ and 23 pF (about 590 ns). Rows hold_from_0v and hold_from_1v4 (pending).
- **The loop rang: the settling run still swung ±100 ps at 2 µs, about 2.4 MHz with a damping near 0.12, where
  the linear loop (Icp 138 µA, R 20 kΩ, C1 23 pF, Kvco 130 MHz/V) has a damping near 1.** Found by settling runs
  of sim/loop_settle.sp at tt with the pump's netlist altered one way at a time: with an ideal pump (two B
  sources) the loop settled cleanly to -30 ps; a replica amplifier eight times faster did not help; with the
  dummy node held to vctrl by an ideal source it settled cleanly. Cause: the dummy-node buffer (10 µA a pair,
  2 pF) lagged vctrl, and every switching shared charge in proportion to that lag, a delayed feedback inside the
  loop. Fix: its tails four times larger (40 µA a pair) and 8 pF on the dummy node; the settling run then
  converges to -28 ps without ringing.
- **About 50 ps more static phase offset than the ideal pump.** Cause: the nor2_1 drivers of the DN switch and of
  the UP-to-dummy switch rise much slower than the nand2_1 drivers fall, so UP and DN switched at unequal
  times. Fix: nor2_4 drivers.

### div2q, div2
- **div2 does not divide inside the loop at ff_hot (open).** In the lock deck's probe run at ff_hot the tank and
  div2q's I outputs swing fully, but div2's outputs move only 50 mV, so fbbuf and the TSPC divider never toggle
  and fb stays low. Its own bench ran at tt, ss_hot and ff_cold only. Row lock unmeasured at ff_hot (pending).
- **The first div2 never toggled.** Cause: DC fed from CML, data and clock pairs sat at one common mode; with body
  effect the clock pair was in triode and the cross pair's loop gain about 1. Fix: low-Vt data and cross pairs over
  a standard clock pair.
- **The first div2q did not divide.** Cause: its tail mirror in triode, and a clock at 0.71 of the tank swing could
  not switch a pair at 110 µA/µm. Fix: low-Vt clock pair biased at 0.73 vdd18, 1.5 mA a latch, 340 Ω loads.
- **div2 free-ran at ss_hot.** Cause: too little loop gain with 800 Ω loads. Fix: 880 Ω.
- **A working ring showed no division in simulation.** Cause: a perfectly symmetric CML ring rests at its balanced
  point. Fix: benches set the divider outputs with .ic (or kick them once).

### fbbuf, outbuf
- **fbbuf duty 39 to 41 %, delay 340 to 420 ps.** Cause: non-linear loads gave a lopsided first-stage swing. Fix:
  resistor loads, then a MIM cap into a self-biased inverter.
- **outbuf delay σ 2.3 ps at tt.** Cause: small inverters after the converter and the 0.35 µm res_high_po loads.
  Fix: I1's pfet 24 µm, inverter 1 10/20 µm, 1.41 µm loads: 0.62 ps at tt (30 seeds).
- **A duty-correction loop chattered at ss_cold, and a cross-coupled converter stopped at ss_cold** (not adopted).
  Open: duty 45.0 to 54.8 % over corners (50.1 % at tt), delay σ 1.24 ps at ss_cold.

### Benches and the loop
- **A VCO operating point took over 12 minutes.** Cause: a ±0.3 V `.ic` kick on the tank; ngspice crawled with a
  tiny step (and a larger one stopped with "timestep too small"). Fix: a 10 fC differential current kick.
- **The VCO's frequency drifted 30 MHz between 12 and 20 ns of a run.** Cause: the `.ic` forced the tank's common
  mode to 0.72 V, away from its own; the step coupled through the varactor MIMs into the gates and into vbv's
  high-impedance filtered node, which then relaxed slowly. Fix: the slice kicks with a differential current and
  keeps its own operating point; the lock deck takes the tank's common mode from an operating point first. Left:
  about 4 MHz of slow drift after 20 ns, from vbv's 8 MΩ filter; the lock run therefore pre-rolls 40 ns with the
  pump off and starts at the vctrl a probe run finds.
- **The all-transistor loop at ss_cold runs 28 MHz slower than the fitted slice at the settled vctrl (open).**
  The Newton start of the lock deck walks vctrl to 1.52 V, past the control range, on band 14, where the curve
  flattens above 1 V (Kvco 101 MHz/V at the fitted lock point). Cause, most likely: the slow settling of vbv after
  the oscillator starts (the slice reads at 20 ns, the probe at 30 to 65 ns), largest at ss_cold. Row lock
  unmeasured at ss_cold (pending); at tt the same start needed 29.5 mV, at ss_hot 55 mV.
- **The settling run ends 40.8 ps (tt) and 58.6 ps (ss_cold) off, against 30 ps (open).** Cause: a static offset
  near -28 ps (an ideal pump with the same PFD gives -30 ps: the PFD's UP and DN outputs are not symmetric, UPB
  switches 38 ps before UP) plus the slow tail of a loop whose zero sits at 346 kHz, in 1.5 µs of run.
- **Measurements on `v(a,b)` and node names with brackets failed in control blocks.** Cause: ngspice's vector
  syntax. Fix: decks use `let vd = v(a) - v(b)` and plain node names for bus bits.
- **A later `.option seed` did not change the mismatch draw.** Cause: the header's seed wins. Open for the
  mismatch benches (quad, detector): they take the seed from signoff's header.

## Logic, model and corners, and the repairs of the first-cut loop's review

Figures here come from each block's own deck run at the corner named (`python3 sim/run_deck.py sim/<deck>
--corner <c> --cells <cells>`) or from `signoff sim` of the named bench, while designing; the sign-off's figures
are in the README.

### outbuf, fbbuf (LR-4)
- **outbuf stopped toggling at ss_cold once its tail was mirrored and it was driven like div2q.** Cause: I1 (P/N 4)
  and inverter 1 (P/N 2) tripped at different levels; I1 holds its output at its own trip point, which sat above
  inverter 1's. Fix: the same P/N (2.5) for both.
- **Delay sigma 3.1 ps, then 1.25 ps, at ss_cold.** Cause: a slow o1n node (1.9 to 2.3 kOhm into about 90 fF of
  C1, I1 and its Miller capacitance), and a tail mirror whose mismatch changed the swing, moving the edge 0.47 ps
  per mV (found with offset sources at each gate). Fix: input pair 12/0.25 (same area), a tail of 16 units of 5/2,
  loads 1.2 kOhm: 0.69 ps at ss_cold, 0.43 ps at tt (outbuf_mc, 30 samples).
- **A second, complementary path with a cross-coupled latch** did not lower sigma (1.38 ps) and cost 2.7 mW. Not
  adopted.
- **Duty 46.7 to 53.3 % over corners, against 50 +- 0.5 % (open).** Cause: the final inverter's rise and fall
  into the lane load move with temperature (its input is 50.0 % at ss_cold and 50.8 % at ff_hot). P/N changes of
  inverter 1 and a larger inverter did not narrow it. Fix still to come: a duty-correction loop, whose own offset
  must stay out of the delay sigma.
- **outbuf 5.6 mW at tt, over the plan's 5 mW.** Cause: the 750 uA first stage that the sigma needs (a 500 uA
  stage drew 5.26 mW and gave 0.79 ps at ss_cold). The power row (60 mW for the loop) absorbs it.
- **fbbuf swung only 0.34 to 1.22 V at ss_cold, 1.45 GHz.** Cause: I1 at 0.84/1.68 um had too little gain. Fix:
  10 kOhm loads and I1 at 1.5/3.0 um.
- **Both buffers still follow the supply:** 137 ps/V (outbuf) and 198 ps/V (fbbuf) at tt, set by the inverters,
  not the tail: about 2.7 ps for 20 mV of ripple on the lanes (the stretch row supply_jitter, still to build).

### div2
- **div2 stalled inside the loop at ff_hot (20 mV of output), reproduced with div2q driving it.** Causes: the
  DC-coupled clock pair went into triode at ff_hot (with only the loads fixed it toggled at the wrong ratio, 1.35),
  and the latches could not hold at ff_hot with 880 Ohm loads (driven alone by an ideal clock it failed at 0.4 V
  peak to peak). Fix: the clock AC coupled through 200 fF MIMs onto 0.65 vdd18, the clock pair 4 to 8 um, loads
  1.2 kOhm; a 4 um clock pair still failed at ff_hot above 2.6 GHz. div2_tb now drives it from div2q through the
  routes with its outbuf loads: it divides 2.1 to 2.85 GHz at all five corners.

### model (model/pll.py, model/rnm, model/check)
- **The real-number loop drove vctrl to -0.8 V when hold released.** Cause: an ideal pump current with 3.6 ns DN
  pulses. Fix: each side of the model's pump fades to zero within 0.2 V of its rail (an assumption: the pump
  bench checks matching over 0.3 to 1.4 V only).
- **The real-number loop flagged lock at vctrl 0.215 V**, below the table's range, where the curve is held flat.
  Fix: a lock outside 0.30 to 1.40 V counts as no lock.
- **The model check's reference jittered by +-30 ps.** Cause: a B-source edge gives ngspice no breakpoints. Fix:
  two pulse sources joined where both are low.
- **Sampling vctrl just before each edge biased the comparison by 9 %** (even on a 0.05 % step). Cause: the
  pump's ripple on C2. Fix: vctrl averaged over each reference period on both sides.
- **The second calibration read a stale amp_ok.** The logic blanks 12 ref/2 cycles after a tail change,
  then needs four highs, so it reads amp_ok 140 to 185 ns after the change, while the plan lets the detector
  settle in 200 ns. In a what-if on the tt table (every band calibrated to code 1) 61 of 64 cold starts ended on
  code 0 and 15 never locked; with a 100 ns detector all 64 locked (24.8 us). The plan's 150 ns blank and 200 ns
  settling do not agree. Fix (logic): each code, still held 24 cycles, is judged on amp_ok in its last 4 cycles
  (230 to 280 ns after the change); nothing is read in the first 12. The what-if then locks at all 64 references,
  all on code 1 (logic bench scenario amp_slow_200).
- **The check window moved a band on +-1 count of read noise.** On the synthetic table at 155.6 MHz a true offset
  of about 1.1 counts read as 2, the band moved, and the lock point fell out of reach. Fix (logic): the check sums
  two back-to-back 256-cycle windows and moves the band only beyond 3 counts of 512 (more than 1.5 counts of 256,
  28.7 MHz, half a band step); a first window that already decides (exactly 256, or 3 or more off) stops there
  (scenario check_noise). Cost: up to 3.4 us more cold start.
- **The search read the VCO fast after a quick first calibration (LR-1).** With the first-cut bias cell's knock
  (vbv 0.149 V low, 0.51 us with `fast`), bias_fast fell about 41 cycles after vco_en and the logic picked band + 1
  in 9 of 64 references at tt. Fix (logic): bias_fast stays high at least 96 cycles after vco_en, then falls 16
  cycles before the first window; against a settled bias the picks now differ at 7 references, both ways, where
  two bands read about equally near (scenarios vbv_code0, vbv_code1). The real-number cold start at tt went from
  23.65 to 29.13 us worst (150.8 MHz), 0.87 us inside the 30 us row.
- **Model check 22.3 % at tt against 10 % (LR-6, open).** The transistor loop peaks at 241 mV at 0.18 us after a
  0.5 % reference step, the real-number loop at 215 mV at 0.33 us (the linear loop 219 mV at 0.32 us; the two
  models agree within 2.2 %, so the difference lies in the transistor blocks). In the step run the pump delivers
  1.3 to 1.45 times the charge per cycle that a pump-charge bench gives at 250 to 320 ps offsets, and zero net
  charge at -37 ps against +10 ps on the bench; the extra charge appears only with the filter cell on vctrl
  (31.9 fC against 28.5 fC with an ideal source at 200 ps): vctrl's jump during the pulse. Fed the measured
  charge table, the model's error falls to 16 %.
- **Model check 15.0 / 21.7 / 17.1 / 11.1 % at ss_hot / ss_cold / ff_cold / ff_hot after the UP gate filter
  (LR-6).** Two causes, found in the step run with a 0 V meter on the pump and cycle-by-cycle charge (the pump gave
  42 to 50 uA x offset a cycle at ss_cold, 80 to 90 uA at ff_cold). (1) The model's Icp came from cp_tb.sp's
  ideal 10 uA reference, while the step run and the loop feed the pump from the bias cell, whose icp_ref = 0.2
  vdd18 / Ricp follows the filter's poly and the supply by design: 56.4 (ss_hot), 60.0 (ss_cold), 83.6
  (ff_cold), 78.0 uA (ff_hot), 68.6 at tt, against 69 to 70. Fix: cp_tb.sp measures UP and DN fed by the bias
  cell (icp_up_bias_ua_0p65, icp_dn_bias_ua_0p65) and sim/loop.py's model check takes them: 6.8 / 20.3 / 13.6 /
  8.1 %, tt 8.0 %. (2) Bench: step.sp's 100 ps maximum step let ngspice cross the PFD's and pump's edges in one
  step (UP 0.38 to 1.59 V in 92 ps at ss_cold); pulse widths read as multiples of 100 ps and the response carried
  15 to 33 mV jumps in single periods, the late, high "peaks" away from tt. With a 25 ps maximum step: 3.7 / 10.6
  / 3.9 / 3.4 %, tt 3.6 %; ss_cold with 10 ps: 9.6 %. Fix: 10 ps maximum step (the transistor run takes about
  21 min instead of 4). Tried and not kept: the model fed a
  pump-charge table from model/check/pump_charge.py --bias (ss_cold 10.9 %, ff_cold 4.5 %). Open at ss_cold:
  the transistor loop leads by 9 to 14 mV in the first 0.1 us after the step (small offsets, where the pump's
  charge per cycle is not Icp x), and sim/loop_settle.sp still runs with a 100 ps maximum step.
- **The blocks bench's loop rows (loop bandwidth, phase margin, jitter, spur, cold start) took the same
  ideal-reference Icp.** Fix: sim/blocks.py takes the bias-fed currents too; the sign-off after it gives the rows.

### logic (rtl/, tb/) and the co-simulated settling run
- **Bench: a Verilator event control missed a tail change** (`always @(tail)`; a debug `$display` changed the
  result). Fix: the bench's detector polls vco_en and tail every 1 ns.
- **Bench: the first check-window scenario passed on the old logic** (four references whose +-1 reading landed the
  safe way). Fix: ten references at 1.1 and 1.4 counts.
- **A railed oscillator stayed locked in the bench.** Cause: the bench model's proportional pump kick still slowed
  the oscillator with vctrl at 0 V. Fix (bench): the pulse's vctrl is limited to the rails.
- **The planted fault "search keeps c" passed.** Cause: the bench read the band output on the edge the second
  calibration began, one cycle before the output flop. Fix (bench): read it 30 ns later.
- **Register writes straight after reset release were lost.** Cause: the register port leaves reset two reg_clk
  edges later. Fix (bench): wait 100 ns.
- **STATUS read at the lock edge gave 0.** Cause: status crosses to reg_clk by a four-phase handshake. Fix (bench):
  wait 300 ns.
- **Reset test: a reset held low from time 0 by its declaration alone left the ref/2 domain at X for the whole
  20 µs** (220,485 output bit samples and read bits, first on tail; a design run of `python3 sim/reset.py` with
  that start). Cause: in simulation an asynchronous reset acts on its falling edge, and a level set before the
  processes start makes none. The refclk synchroniser still clears on its clock, but ref/2 then stops, so the
  ref/2 synchroniser is never clocked, and the fb/2 domain waits for fb. In silicon the flop's reset is a level.
  Fix (bench): the low start asserts reset at #0, once every process waits on its edge. The RTL is unchanged.
- **In the settling run, the pump enabled by the logic at 0.18 us pulled vctrl from 0.53 to 0.17 V in 0.3 us.**
  Cause: with en low the pump ties icp_ref to vss and holds its UP source off; icp_ref recovers in about 120 ns,
  but vctrl was still falling 0.3 us after en rose. Fix (deck): the pump's en is the logic's cp_en OR a
  pre-enable high until 0.4 us, standing for the sequencer's LDO state, which turns the pump on at least 1 us
  before hold releases; the deck stops with an error if cp_en has not risen by 390 ns. Open for the pump: how long
  it needs after en rises.
- **A 200 MHz d_osc reg_clk slowed the run** (55 s against 35 s for 0.3 us). Fix: reg_clk comes from the d_source
  for the first 400 ns only.
- **vlnggen names its library after the first .v file; an ngspice `shell` line with a `>` redirect fails.** Fix:
  the wrapper is a .v file; sim/cosim/build.py writes its own log.
- **The settling figure depended on the time step:** the first-cut deck's 100 ps maximum step ended 40.8 ps off at
  tt, 18.9 ps at 20 ps and 13.4 ps at 10 ps (undershoot -321, -245, -242 ps). The co-simulated run, whose bridges
  put a breakpoint at every edge, ends at -13.2 ps. Part of LR-6's "twice the undershoot" was this step error.

### noise budget and reference spur (model/budget.py, sim/spur.py)
- **The spur bench took 2 min 18 s for 200 ns, and its ripple read 560 uV instead of 61 uV.** Cause: a fixed 5 ps
  step on the default solver, and vctrl drifting at zero offset (-1.8 fC a cycle). Fix: KLU; the static offset
  from the pump charge integrated over each cycle in two 8-cycle runs side by side; one 10-cycle 5 ps run at it.
- **The impulse-sensitivity deck stopped with "timestep too small" exactly at tstop and at the supply step.**
  Cause: breakpoints at round times with 2 ps steps. Fix: every time in the deck a fraction of a ps off the grid.
- **`.noise` aborted ("Too many iterations without convergence") after a converged op.** Cause: the noise input
  source had no AC value. Fix: `ac 1` on each input source.
- **The pump first read 0.92 ps.** Cause: its on-state noise at 1 MHz (56 pA/sqrt(Hz), still flicker) weighted by
  the duty as if white. Fix: the spectrum folded with the reset-pulse train: 0.28 ps with the first-cut VCO.
- **The spur's ripple at fref depended on the ripple's phase.** The measurement tests (tests/test_spur.py) put a
  known sine on a line and read it 1.7 % low at some phases. Cause: the line was fitted alone before the phasor at
  fref was taken, so over six cycles part of the sine went with it. Fix: the line and 40 harmonics of fref fitted
  together. On the lock runs of the clean-clone sign-off of 511b9e5, refitted by hand, ref_spur_dbc moved from
  -81.85 to -81.74 dBc at tt, -80.81 to -80.68 at ss_hot and -81.68 to -81.55 at ff_hot. The ripple bench's
  peak to peak (its closed-loop check only) had the same fault over its one ripple period and got the same fix.
- **A command-line spur run stopped with ValueError** where it finds its own lock point, since it unpacked the
  band search's result as four values after that search came to return a dict. Fixed with its test.
- **With the first-cut VCO the LDO share was 0.78 ps at tt and 1.01 ps at ss_hot, against the plan's 0.4 ps.**
  Cause: supply pushing of -799 and -832 MHz/V. Fix: the reworked VCO (LR-2) pushes about -230 MHz/V.
- **The noise deck held only the tank nodes, so an AC-coupled core's gates sat at their DC bias.** Fix: the
  budget reads the core's gate nodes from the VCO netlist and holds them at the clean run's values too.

### vco, bias, ldo (LR-2, LR-1, DR-6)
Figures from the designers' decks (VCO, coil, bias cell, 35 fF a tank node; band 8 at vmid unless stated).
- **Band 8 drifted 371 MHz over temperature at ss at frozen codes** (first cut; the sign-off had shown 457 MHz).
  Cause, found by swapping parts for ideal ones (ss_cold against ss_hot): a behavioural core drifts 7 MHz, fixed
  22 fF in place of the varactors still 372 MHz, only the pfets as transistors 358 MHz, only the nfets 26 MHz: the
  180 um weak-inversion low-Vt pfets, whose capacitance grows by about 0.12 pF a node when hot. Attempts: (1)
  smaller DC-coupled pfets (W 90 or 60) on 1.40 V: the core starved at ss_cold (0.34 mA, 0.2 V of swing), the pfet
  and nfet thresholds stacking to about 1.3 V; (2) a temperature-tilted vdd_vco (1.46 V cold, 1.33 V hot) on
  DC-coupled cores: 231 MHz (first cut), 160 MHz (W 120), 128 MHz (W 90, hot swing 0.64 V); (3) adopted: both
  pairs cross-coupled through MIMs, nfet gates biased from 0.83 vdd_vco so the tail resistors set the current,
  pfet gates at 0.8 of the tank's common mode through 60 kOhm sense and 80 kOhm gate resistors, pfet lvt W 60
  L 0.35, nfet lvt W 50 L 0.15, vdd_vco twice a new bandgap: drift 8 to 10 MHz at ss and 2 to 7 MHz at ff.
- **Hot swing low in the AC-coupled core.** Cause: the tank's common mode rose with a pfet feedback ratio of
  0.57. Fix: ratio 0.80, coupling MIM 19 um.
- **The bandgap's output followed vdd18 by 2 to 18 % per 5 %.** Causes: a pmos-input amplifier whose output
  offset followed the supply, pfet mirrors too weak at ss_cold, a start-up path that never released. Fix: nmos
  lvt pair with a pfet-lvt load, W 8 L 1 mirrors, a 3x start-up sense: vref_ldo now moves 0.21 to 0.33 % for
  +-5 % of vdd18 (bias_tb.sp, vref_ldo_supply_pct).
- **The DC operating point found false states** (vref_ldo 0.16 to 0.4 V) at tt, ss_cold and ff_cold in larger
  decks. Causes: the degenerate state of the bandgap, and Newton failing with the 4.8 MOhm filter. Fix: R3B =
  0.9 R3A, a strong start-up nfet, a 10 MOhm leak on the mirror gate, RF0 2.4 MOhm with CF0 10 pF.
- **The start-up booster for vmid changed vmid.** A booster string left on two taps pulled vmid 5 % low (fix: one
  tap, both ends switched); a standard 240 um pfet switch leaked at ff_hot and lifted vmid 1.5 % (fix: a x4
  copy with an hvt switch). Left: +0.5 % on vmid with fast high.
- **startup_refs 0.58 % at ss_cold and 0.50 % at ff_hot (DR-6), with vmid and vref_pk 0.44 to 0.50 % high at every
  corner 1.5 us after enable.** Not the hold's load: a probe of the start-up deck showed vmid, its taps and vctrl
  flat at +0.46 % from 1.2 to 2.79 us, falling back only when bias_fast fell, and the settled value is read with
  fast low. Cause: the booster was one copy of the string, not four: ngspice ignores m on the kit's resistor
  instances (a res_high_po_5p73 with mult 4 reads the same 3.70 k as one; MIM caps with MF do scale), so its four
  switch units dropped 0.29 % of vdd18 against the string's own standard pfet's 1.0 %, and its taps sat high.
  Fix: both strings switched at both ends by the same devices (hvt pfet W 20 on top, a new nfet W 20 at the
  string's bottom, one unit each), the booster drawn as the one copy it is, RS5 trimmed for the bottom switch
  (vmid 0.3598 vdd18 at tt as before): vmid and vref_pk within 0.02 % at 1.5 us at every corner. (The VCO's R2
  has mult 2 too.)
- **vref_ldo 0.57 % and vbv0 0.58 % low at ss_cold 1.5 us after enable.** Cause: the fast bypass switches sit
  in their dead zone there: vref_ldo at 0.755 V (the W 1 nfet with 0.75 V of body bias and 0.95 V of gate drive,
  the pfet with 0.755 V) and vbv0 at 1.13 V (the W 2 pfet with 0.58 V of body bias); the bandgap's core was
  settled by 0.4 us, but CF0 charged with about 0.38 us and vbv0 lagged n0 by about 0.3 us. Fix: MT0n lvt W 4,
  MT2p pfet lvt W 4 L 0.35 (off, their gates sit 0.6 V or more beyond their sources: the LDO's noise is
  unchanged to 0.01 nV/sqrt(Hz)): startup_refs 0.016 / 0.076 / 0.080 / 0.004 / 0.003 % (tt, ss_hot, ss_cold,
  ff_cold, ff_hot), startup_vdd_vco at most 0.10 %. Cost: when bias_fast falls, their charge moves vbv0 up
  0.05 to 0.13 % and vref_ldo down 0.03 to 0.06 % (before: under 0.01 %), which the 24 us filters hold through
  the search; with both fixes LR-1's startup_vco_freq (sim/startup_vco.sp at the sign-off's tail codes) reads
  1.55 / 1.64 / 2.47 / 1.28 / 2.79 MHz against 3.33 / 1.09 / 1.79 / 2.44 / 3.30 before (limit 5): the vmid offset
  of the fast-high reference is gone, and the switches' charge now shows at the ss corners.
- **LDO noise 40.45 nV/sqrt(Hz) at ss_hot.** Now 39.25 with the LDO cell unchanged, vref at the bandgap's 0.74 V.
- **Open after the rework:** vdd18 +-5 % still moves the frozen band +6.1 / -8.3 MHz (goal 5), because vbv rides
  on vmid, a fraction of vdd18 (referring vbv to the bandgap is the next step); a tail step pulls up to 36 MHz
  (goal 28, about 130 MHz/mA); Kvco at vmid about 210 MHz/V with the curve flat above 1.15 V (the varactor's top
  is held by the vbv2 headroom row); code 3 at ss_hot swings 0.875 V against the plan's 0.89; calibrated at
  ss_cold (code 0) the band swings 0.671 V at ss_hot; startup_refs (fixed: the two entries above); bias 0.70 mW
  against 0.6; the LDO's dropout room 0.19 to 0.26 V against the plan's 0.3 V.
- **ngspice ignores m on the kit's resistor subcircuits** (a res_high_po_5p73 with mult 2 or 4 reads the value
  of one; transistors and MIMs with MF do scale; checked with a three-resistor deck at tt). The VCO's R2, drawn
  as two of 178 Ohm in parallel, was simulated as one; the design is what was simulated, so R2 is now one
  resistor (mult 1) and its comment says so. The bias cell's booster string (mult 4): see startup_refs above.
- **drift_swing_min 0.688 V at ss_cold and drift_swing_max 1.215 V at ff_hot (LR-2, case 1): the swing at a
  frozen tail code moves about 20 % over -40 to 105 C.** Cause, from the VCO deck at band 8, code 0 with parts
  held ideal one at a time: not the tail current (it rises 10 to 11 % when hot) and hardly the tank (555 to 534
  Ohm without the core); the core is voltage-limited at ss and ff, between the pfets' triode top near 1.20 V and
  the tail node, and hot both the tail node (+86 mV) and the tank's common mode (+71 mV) rise, so the window
  shrinks. Of the nfet gate bias, a pfet common-mode offset, a tail capacitor, the core's widths and a MOS leg in
  the tail, only the tail resistance moves the hot swing (250, 200, 160, 120 Ohm: 0.69, 0.75, 0.82, 0.89 V at
  ss_hot); a flat swing needs it to fall about 40 % over the range, and no resistor of the kit's ngspice models
  does (res_high_po +5.6 %; res_xhigh_po's card states -1.47e-3/K but ngspice gives it about 0). Attempts, each
  run with `python3 sim/drift.py --corner C` (the drift bench): (1) tails in res_xhigh_po with code 0 5 %
  stronger: ss_cold 0.717 V, but drift_kvco fell to 50.1 MHz/V (band 8 pushed up its flat end) and at ff_hot
  band 13 did not start on code 0, so its case dropped out: backed out; (2) tails in res_xhigh_po at the first
  cut's values: ss_cold 0.7013 / 0.942 V, ff_hot 0.852 / 1.174 V, ff_cold 0.765 / 1.029 V, all six cases each,
  but at ss_hot two of six cases at -40 C no longer reach lock (band 4 calibrates on code 0 and runs 7 MHz above
  5.000 GHz; band 5 4 MHz above 4.900 GHz), where the first cut reaches all six: not merged.
- **A res_xhigh_po tail of 1.16 um units let the operating point at ff_hot converge to a false state** (drift
  bench, band 8, 105 C: tail node at 20.7 V, 24 V across R0, vdd_vco 1.16 V; the calibration then read no swing
  at any code and the corner gave no case). Cause: the kit's body resistance falls with the voltage across it,
  rbody (1.1228 - 0.1228 sqrt(1 + (1.304 |V| Efac)^2)) with Efac about 1/leff, and turns negative near 10 V
  for a 1.1 um body. Fix: units of 2.4 to 2.9 um as xschem instance arrays (about 19 V); longer units cost
  swing through the poly's capacitance on the tail node (4.9 um: 1.2 % at tt).
- **drift_swing_min / max at ss_cold and ff_hot (LR-2, case 1), attempt 3: xhigh_po tail (attempt 2's values)
  and varactor sections W 11 (was 8.7), CFX 5.5 um.** Attempt 2's tail met both rows but lost two ss_hot cases
  at -40 C: a band frozen hot runs tens of MHz faster cold, only 0.35 V of vctrl lies below vmid, and a flatter
  swing lowers the hot frequency against the cold one. A supply that rises with temperature was probed and not
  taken (vco_tb at ss_hot: +0.51 V of swing but -240 MHz per V of vdd_vco, four times a tail step's frequency
  cost per volt of swing). The larger varactor gives the room (Kvco at tt about +24 %; tt band 8 codes 0 to 3
  within 0.06 % in frequency, 0.15 % in swing, 0.45 % in current). Drift bench (`python3 sim/drift.py
  --corner C`): ff_hot 0.850 / 1.173 V, six cases; ss_hot six of six cases (band 4 locks cold at 0.310 V),
  0.771 / 1.020 V; ff_cold 0.763 / 1.029 V, six cases; ss_cold 0.6994 / 0.941 V, six cases, Kvco at lock >= 177.6
  MHz/V (attempt 2: 77.8): drift_swing_min unmet by 0.6 mV (band 8, code 0, at 105 C; with attempt 2's short
  units it read 0.7007 V, so the longer units' capacitance took the margin). Not merged. Next: R0 one or two
  per cent stronger, which attempt 1 could not afford at ss_cold's hot lock and this Kvco now can (it moves tt
  code 0's current by about as much and ff_hot's 1.173 V up). Open: the loop rows (bandwidth, phase margin,
  jitter) with the higher Kvco, and the VCO rows of the blocks bench, were not rerun.

### pkdet
- **ff_hot never tripped; ss_cold tripped at 0.744 V.** Cause as recorded above. Fix: the pair's gate bias from a
  diode-connected replica fed a fixed 4 uA, with its sources on 0.15 vdd18, and a fixed mirrored tail: the trip
  is now -0.13 % to +1.87 % of 0.82 V x vdd/1.8 over the five corners (pkdet_tb.sp).
- **With equal current densities the tail rose about 20 mV more at -40 C than at 105 C for the same swing.**
  Cause: the rectifier's loss against the peak grows with n Ut. Fix: the replica at 4x the pair's density.
- **The first comparator lagged 5 to 10.6 mV of tail on a 0.12 mV/ns ramp.** Cause: a rail-to-rail output on a
  tiny current difference, recovering from saturation. Fix: a current-mirror comparator with a 4 uA tail.
- **Start-up took 228 ns at ss_cold.** Cause: switching the pfet sources knocked the bias 0.16 V. Fix: sources
  always on, a switch steering the current: 138 ns; after upsizing for matching the ss corners settle in 237
  and 242 ns against the plan's 200 ns (open; the logic judges each code 230 to 280 ns after a change).
- **pkdet_sigma, three attempts:** (1) pair W4 L1, replica 4 x W4 L1, single-unit reference mirrors, comparator
  W16 L2: 23.4 mV over 29 samples (tail 3.4 mV, comparator offset 2.0 mV); (2) pair W8 L1, reference x4,
  comparator W32 L2 with one device left at W16 by an edit slip: every sample missed the ramp; (3) as (2) with
  that device at W32: 8.20 mV over 30 samples (`signoff sim` of the detector deck at tt).
- **The input load rose from 7.4 to about 21 fF a tank node** (the matched pair); the VCO benches include pkdet.
- **The mismatch deck could not `.include header.spice` under signoff** (signoff follows includes). Fix: the deck
  includes nothing; signoff supplies models and cells.

### top level (spice/gielo_pll.spice)
- **Bracketed bus names in XSPICE lines failed** ("Arrays of arrays not allowed": XSPICE reads `[` as a vector).
  Fix: bus bits spelled reg_addr3 and so on inside gielo_pll.
- **The logic had no fb:** the first cut's top did not bring fb out. Fix: an fb port on gielo_core.
- **A missing logic library does not stop ngspice** (d_cosim prints "failed to load simulation binary" and runs
  on). The deck still fails clearly, through its failed measures and the build's error line.
- **The whole-chip start-up deck took 406 s for 570 ns.** Cause: div2 free-runs near 5.15 GHz with its clock
  static once vbn_cml is up, which sets the time step; the default solver is slow on the whole chip. Fix,
  partial: KLU, 273 s at tt.
- **Seen in that deck (open):** vbn_cml takes about 300 ns after bias_en to rise; before it is up, fbbuf's output
  sits near 0.95 V and tspc8 toggles fb at about 247 MHz with the oscillator off, so fb looks alive; div2
  free-runs with no clock; vdd_vco dips to -0.086 V just after ldo_en. The logic reads fb only in its count
  windows, after the VCO runs, but a dead tank can still look alive through a free-running divider (DR-5: the
  bench's scenario dead_fb_free covers the logic's side).

### pfd, cp, lf (DR-4, DR-6, LR-6)
- **Reset pulse over 250 ps with kit dfrtp flip-flops** (264 ps at tt, 370 ps at ss_hot). Fix: a nine-gate
  NAND-latch PFD of kit nand2/3/4 with the reset through four inv_1: 128 to 231 ps over the corners. Tried first:
  no reset delay (UP and DN never rose), two inv_1 (80 to 150 ps), an RC delay (a 2.05:1 spread, since ss has
  both high R and high C).
- **perr flagged a steady 0.3 ns error at four corners.** Cause: the delay copy did not track the reset path.
  Fix: perr flags UP without DN (and DN without UP), a pulse that is the phase error alone; its threshold delay
  (dlygate4sd3_1, then inv_1 into a MIM, then inv_1) is quiet at 0.3 ns and catches 0.8 ns at all five
  corners; a dlygate alone flagged 0.3 ns at ss_cold, inv_1 into a MIM alone at ff_cold. The threshold lies
  between 0.5 and 0.8 ns at tt, not the plan's 0.4 ns (open in the plan's text; rows perr_quiet and
  perr_caught hold).
- **The complement outputs were skewed** (a pass gate at L 0.15 put the complement 13 ps early; L 0.3 put the
  falling one 23 ps late). Fix: nfet 0.65/0.3 and pfet 0.6/0.15: within 9 ps at tt, 18 ps at ss_cold. With it,
  the static offset at the end of the tt settling run went from -40.8 ps to +4.4 ps.
- **LR-6: the transistor loop crossed zero at 0.107 us and undershot to -321 ps, against 0.172 us and -146 ps
  for the averaged linear loop.** Found by altering one thing at a time in the tt settling deck: an ideal PFD
  and pump matched the linear loop, Kvco held constant changed nothing, an ideal pump gave 0.165 us / -184 ps,
  freezing the replica loop (1 nF on vbp) gave 0.172 us / -205 ps, and shrinking the replica's Miller cap made
  it worse. Cause: the main UP source (x14) shared its gate with the replica pfet; when vctrl moves, the replica
  amplifier moves that gate, and the extra replica current is copied 14 times into Icp, so the UP current rose
  with dvctrl/dt (vctrl reached 1.22 V at 50 ns against 0.85 V in the linear loop). No constant factor
  reproduces it. Fix: an RC filter (res_xhigh_po, 3 pF, about 1.4 us) on the UP source's gate: the loop now
  crosses at 0.191 us and undershoots to -113.5 ps, slightly slower than the linear loop.
- **Pump mismatch 5.8 % at ff_hot after that filter.** Cause: a minimum-size off switch leaked into the
  filter's 0.3 MOhm. Fix: hvt W/L 0.42/1: 0.15 %.
- **Hold took 1.6 to 2.3 us.** Fix: a hold switch across the filter's R (lf gains a `hold` port) and a wider hold
  nfet: 516 to 850 ns in the pump-and-filter deck at tt, ss_hot, ss_cold and ff_hot. Open: vmid still dips in
  the first 0.4 us of hold (no vmid buffer in the pump).

### VCO bench (sim/vco_sweep.py, sim/vco_bench.py, sim/drift.py; LR-3, LR-5)
- **The two-window settling test passed a point still 3 to 4 MHz off** (tt, band 8, 30 to 40 ns). Cause: after
  the start the varactor gates, coupled through 0.5 pF and fed through 61 kOhm, relax with about 33 ns. Fix: a
  100 ns lead-in before the first reading (0.45 MHz left at 100 ns).
- **The slice drifted 4 MHz between 20 and 60 ns.** Cause: the bias cell's 8 MOhm-filtered outputs knocked at the
  start recover slowly (LR-1). Fix: the bias outputs enter the slice as sources at their DC operating-point
  values (in lock those filtered outputs sit there).
- **A chained run stopped with "Timestep too small" at 2.032 us.** Cause: corners of two sources at the same
  instant written as %.6e times. Fix: PWL times on a whole-picosecond grid, each kick 50 ps from the step.
- **The calibration deck ran all four holds (6 minutes).** Cause: ngspice has no forward goto at the top level.
  Fix: while loops with stop / resume, ending at the first high read.
- **One swept run per band cost 29 core-minutes at tt** (CI time, LR-5). Fix: bands chained, one run a worker:
  20.9 core-minutes for 16 bands x 23 controls, every point settled.

### benches, seen in the clean-clone sign-off
- **hold_from_0v and hold_from_1v4 read 2795 ns at ff_hot** in the clean-clone sign-off of commit 0869868,
  while vctrl sat within 10 mV of vmid from about 0.5 us. Cause: the start-up deck now drops bias_fast at
  2.8 us (the sequencer's order of LR-1), and that step moved vmid by just over 10 mV at ff_hot for a moment;
  the bench took the last excursion of the whole 3 us run as the hold's settling. Fix (bench): the hold is read
  from enable until bias_fast falls; from the same run's waveforms that gives about 318 and 375 ns at ff_hot,
  and the other corners' figures do not move (their last excursion lies before 1 us).
- **bench.status read ok while the loop bench was still running** (written at 06:53 by the logic's build
  script, a child of the settling run's deck). Cause: every script's main guard wrote the run folder's status.
  Fix: only the bench's own process writes it.

## The drawn divider (div2q)

Figures from `signoff run signoff/div2q.toml --only drc,lvs,pex` after each change of layout/div2q.tcl, and from
`signoff sim signoff/div2q.toml divider --corner C` (extracted; `--schematic` for the schematic).

### layout/div2q.tcl
- **The second draw doubled every device (851 Magic DRC errors, "Can't place a cell on an exact copy of
  itself").** Cause: `load div2q` read the .mag saved by the first run, and the script placed its devices again
  on top. Fix: the script deletes build/layout before it draws, so the block comes from the script alone, as in
  a new clone.
- **Metal 2 spacing (met2.2) at the tail and clock tracks.** Cause: a via1 and a via2 side by side on a 0.3 um
  track: each via's metal 2 sticks out 0.03 to 0.04 um beyond the track, and the two tongues stand 0.115 um
  apart. Fix: tracks 0.4 um wide, which enclose both vias' metal 2.
- **capm.11 (Magic, 1.34 um) and capm.2b (KLayout, 1.2 um) beside CB.** Cause: the metal 3 island of the vbck
  via stack stood 0.7 um above CB's plate, and the plate's vss straps left notches near it. Fix: CB flipped so
  that its top plate reaches right; the vbck stack sits 2.7 um clear of the plate and joins the top plate on
  metal 4; the bottom plate rises to the vss rail as one metal 3 sheet over its whole width.
- **Q's outputs carried 5.7 fF between q_p and q_n, I's 3.1 fF** (first extraction): the four output lines lay
  side by side (i_p, q_p, q_n, i_n), so the inner pair coupled to each other and the outer pair to the shields.
  Fix: a vss shield between every two output lines, so each line has the same length and two vss neighbours.

### divider bench (sim/divider_tb.sp) on the extracted block
- **The drawn divider's four I/Q spacings differ by up to 0.31 ps (ss_hot), against 0.07 ps on the schematic**
  (row iq_error met: at most 1 ps). Spacing 2 (Q crossing to I fall) is long and spacing 4 short at every
  corner. Cause: coupling, not ground capacitance: with every extracted coupling capacitor split to vss the
  same bench gives 0.078 ps at tt. The unequal couplings are those that break the ring's quarter-period
  symmetry (i_p to q_p to i_n to q_n): wires of the two latches facing each other across the axis (inner loads
  and the data pairs' gate straps: i_n-q_n 1.89 fF against i_p-q_p 1.40 fF), and the data row's tracks (o_n
  beside st, o_p beside sh). Attempt 1, kept: every tap of the output channel crosses the whole channel, and
  the clock gate lines are twisted at the axis (ckn_g the mirror of ckp_g): tt 0.243 to 0.220 ps, ss_hot 0.313
  to 0.279. Attempt 2, backed out: a vss shield on the axis made it worse (tt 0.239, ss_hot 0.300), since it
  loads in1 and o_n, which are different outputs in the two latches. Left: latches each symmetric between
  their p and n halves (order X1 D1 D2 X2), if the quad row's mismatch budget ever needs the 0.2 ps.
- **No self-oscillation figure for the ring.** With the clock at its DC level the ring only rings down from
  the start kick (0.05 V of swing on the schematic at tt, 5 mV at ff_cold), so the drawn ring's speed is
  given as the highest input at which it still divides: 9.0 GHz extracted against 10.75 GHz on the schematic
  at tt (0.84), 7.25 against 8.75 GHz at ss_hot (0.83).

### quad bench (sim/quad_tb.sp) on the extracted divider
Figures from `signoff sim signoff/gielo.toml quad` (all five corners, 30 samples each) during design, and from
ngspice runs of its sample decks with extra measures (the run folders' decks, signoff's start-up options).
- **The first cut read 10.4 ps (ss_cold, sample 1) against 6 ps, and a buffer delay sigma of 2.6 ps in place against
  0.69 ps on the outbuf deck.** Cause: the deck measured at 4 ns, before the lane buffers had settled: each outbuf
  couples its first stage through C1 into I1, which RF self-biases, and the run starts from the operating point of a
  balanced input; under mismatch that point is not the switching one, and the coupled node settles with a time
  constant of about 3 ns (sample 1 at ss_cold, one 30 ns run at 5.0 GHz: the I-to-Ib spacing -15.1 ps from T/2 at 3
  ns, -3.4 at 9 ns, -1.82 at 15 ns, -1.58 at 24 ns, -1.57 at 27 ns). A finer step (0.25 ps) changed nothing. Fix:
  one run of 25.5 ns, 4.8 GHz until 18.5 ns and then 5.0 GHz phase-continuous (a behavioural source), windows at 16
  ns and 22.5 ns: 26 s a run instead of two runs of 17 ns; the nominal spacing error at ss_cold fell from 2.1 to
  0.16 ps and the worst of the 150 samples to 4.14 ps (ss_cold).
- **Each buffer's delay sigma in place is 0.48 to 1.89 ps (rows quad_delay_sigma_*, limit 0.8, pending), while
  the spacings stay within 4.14 ps.** Cause, found by adding div2q's own crossings at the route ends to the ff_hot
  sample decks: div2q's mismatch gives its I and Q outputs a duty error of sigma 2.5 and 2.8 ps at ff_hot, and each
  buffer's AC-coupled stage moves its edge against it (it restores 50 % duty), so the delay difference of the I
  and Ib buffers follows the duty error with correlation -0.96 and the lane spacing keeps a sigma of 0.8 ps. The
  rows measure the delay from the buffer's own input crossing, so they count this correction as spread. Not
  fixed: a smaller duty error needs larger devices in div2q, a new layout and extraction; the rows stay listed.
- **Reruns of signoff's sample decks by hand first gave other figures than signoff's own runs (2 ps apart in a
  nominal delay, other samples' spacings).** Cause: the hand runs lacked signoff's start-up options (among them
  `set ngbehavior=hsa`, under which the kit's mismatch parameters are read). Fix: each hand rerun folder gets the
  same .spiceinit as sim/gielo_sim.py writes; with it a rerun reproduced signoff's figure to the last digit.

### the divider's clock through the tank (design review CR-8)
- **The divider and quad benches drove div2q's clock from ideal sines**, so div2q's kickback on the tank was not
  simulated. Fix: both decks drive the coil's pi model (spice/coil.spice) with a differential sine current, the
  tank tuned by a capacitance and its common mode held at 0.4 vdd through 5 kOhm a side; two .ac runs at the
  input frequency, with div2q on the tank, tune that capacitance and set the current for 0.82 V of differential
  peak (the decks print the swing: 0.819 to 0.821 V). The quad deck tunes its tank to 4.9 GHz and sets one current
  for 4.8 GHz and another for 5.0 GHz. Figures, ideal sines against the tank, at commit f85e848: iq_error 0.220 to
  0.193 ps at tt, 0.279 to 0.258 at ss_hot, 0.174 to 0.156 at ff_cold (`signoff run signoff/div2q.toml --only
  spec`, each deck); at ss_cold with 30 samples (`signoff sim signoff/gielo.toml quad --corner ss_cold`, against
  the clean-clone sign-off of bebe1ed) quadrature 3.31 to 3.29 ps, iq_skew 0.014 to 0.014 ps and the buffers' delay
  sigma 0.93/0.87/0.97/0.99 to 0.93/0.87/0.97/0.99 ps (I, Ib, Q, Qb). The tank's impedance hardly moves the
  spacings; the kickback does not reach the lanes.

### benches, seen in the clean-clone sign-off of the drawn divider
- **The first clean-clone `.ci/run` with the extracted div2q lost three blocks runs (tt, ss_cold, ff_hot) to the
  kernel's out-of-memory killer ("ngspice exit code -9").** Cause: each VCO staircase run (sim/vco_slice.sp, 2 us
  at 4 ps steps) kept every node of the slice, about 3 GB a run, and the VCO bench runs two side by side at each
  of the five corners; the extracted divider's extra devices tipped ten of them over the machine's 23 GB (a design
  run of the blocks bench beside the CI added two more). Fix: the deck saves only the four vectors the sweep reads
  (the tank's two nodes, the LDO's current, amp_ok): a 20 ns test of the same deck wrote the same waveform file to
  the byte, and its memory no longer grows with the run.
- **The clean-clone `.ci/run` of 89c5c5a took 103 minutes, over the plan's 100 (LR-5).** Cause, from the benches'
  wall times against those of 377ea4f (schematic div2q, no quad bench, 72 minutes): the VCO bench rose from 19-40 to
  26-57 minutes a corner, blocks from 42-56 to 49-76 and drift from 7-16 to 14-34: every VCO run now carries the
  extracted div2q, whose multi-finger and 30-unit devices come out as one instance a finger (92 transistors against
  16 lines of its schematic); and the quad bench adds 155 runs of about 26 s, which share the cores with blocks in
  the first hour (a 2 ps step instead of 1 ps gave the same figures to 0.013 ps and 25.8 s for a sample's run,
  against 25.6 s at 1 ps alone; one design run, made while the clean-clone CI loaded the machine, so a rough
  comparison). Fixed by the next entry.
- **With div2q extracted, two loop rows missed at ss_cold that were met on its schematic**, in the same run:
  drift_kvco 56.64 MHz/V (92.6 before; limit 60): calibrated at -40 C for 156.25 MHz the search takes band 5, and
  at 105 C and 1.71 V the lock point climbs to 1.182 V, where the curve flattens; and model_check 12.19 % (9.53
  before; limit 10), with the preset band 6 and Kvco 209.5 MHz/V at lock, the transistor step run 13.5 % from the
  linear loop. In the same run drift_swing_min was met at every corner (0.7049 V at ss_cold, 0.6883 before), so its
  pending row went. Cause not analysed yet: the extracted block's tank load moves the VCO's curves by a few MHz
  (vco_fmax at tt 5.611 to 5.579 GHz), enough to move these marginal cases to another band. Both rows are listed in
  signoff/pending.
- **The extracted div2q made the VCO slice 1.7 times as slow as on div2q's schematic.** Cause: Magic writes
  each finger as a transistor of its own, so div2q's two 30-unit tails, four three-finger data and cross pairs and
  four two-finger clock devices came out as 92 BSIM4 instances where the schematic has 14. Fix: `make extracted`
  writes build/pex/div2q.spice from Magic's netlist with each group of parallel fingers (same gate, bulk, model,
  length and width, drain and source on the same two nets) as one instance with mult=N m=N, as xschem writes a
  multiplied device, each junction's area and perimeter the fingers' mean, so that m gives the drawn total
  (layout/merge_parallel.py); both sign-offs simulate it through their `extracted` keys, while signoff's LVS
  still matches Magic's own extraction against the schematic. The kit's only
  mismatch term is the threshold's, scaled by 1/sqrt(l w mult), so the merged device's spread is that of its
  fingers' mean. Before and after, design runs: one VCO slice point at tt (band 8, tail 1, 0.65 V, 100 ns) 34.1 s
  to 23.4 s (20.4 s on the schematic), 4.872990 to 4.872997 GHz and 0.97766 V of swing both; `signoff sim
  signoff/gielo.toml quad --corner ss_cold` (31 runs) 15.9 to 8.2 CPU minutes, the nominal run unchanged to the
  last digit (spacing error 0.158 ps, iq_skew 0.014 ps, I delay 265.80 ps); the divider bench's iq_error unchanged
  (0.220, 0.279, 0.174 ps). The 30 samples draw one threshold a merged device instead of one a finger, so each
  sample is another draw from the same spread: at ss_cold the spacing error's sigma reads 0.77 against 0.84 ps and
  the worst of 30 3.31 against 4.14 ps, the buffer delay sigmas 0.93, 0.87, 0.97, 0.99 against 0.86, 0.88, 1.18,
  1.03 ps (I, Ib, Q, Qb). The clean-clone `.ci/run` of 7e74e5e, the first with the merged netlist, took 77 minutes
  against 103 (the VCO bench 18 to 36 minutes a corner against 26 to 57), with the same ss_cold sample figures as
  the design run above.
- **The pump deck took over 400 CPU seconds at every corner, twice** (the running processes of the clean-clone
  run of 7e74e5e). Cause: sim/cp_tb.sp sweeps vctrl over 111
  points with six pumps and two bias cells, and at every point Newton fails from the last point's solution and
  ngspice falls back on dynamic gmin stepping (both of the pump's high-gain loops, the replica amplifier and the
  dummy-node buffer, are in every instance; a larger iteration limit, itl2 = 500, did not help); and the loop
  bench ran the whole deck again for two of its figures, the bias-fed UP and DN currents at 0.65 V. Fix: the
  bias-fed pair is a deck of its own, sim/cp_bias_tb.sp, an operating point at 0.65 V (1.2 s), which the blocks
  bench runs beside cp_tb.sp and the loop bench alone; cp_tb.sp keeps the ideal-reference sweep. At tt the
  operating point gives 68.66210 and 68.74002 uA, the sweep's figures at 0.65 V in the clean-clone sign-off of
  7e74e5e to the last digit printed. The gmin stepping itself stays, since its cause lies in the pump's loops. The
  clean-clone `.ci/run` of f500919 with this deck took 76 minutes and gave every figure of that of 7e74e5e
  unchanged (the blocks bench's decks 6 to 8 minutes a corner against 8 to 16).
- **`signoff extract` refused to run once div2q.toml named the merged netlist** ("there is no file
  build/pex/div2q.spice"), since that file is made from the extraction itself. Fix: the key reads a [vars] entry,
  and `make extracted` runs `signoff extract -D simulated= signoff/div2q.toml`, which blanks it for Magic's own
  netlist; the sign-off then reads the merged one.
- **cp_tb.sp kept the `on` source of the bias cells it no longer holds.** Removed; the deck at tt (header and
  cells of the clean-clone run of 56f09a7) prints the same figures, mismatch_pct 0.52034759174 against
  0.52034759168 %.

## Datasheet and power by block

- **With a 0 V source on each block's supply, the lock run no longer repeated the kept offsets to the printed
  digits.** The lock deck of the clean-clone `.ci/run` of 56f09a7 (loop at tt), rerun by hand on 2026-12-23
  with the new top level, gave power_mw 35.77 as before (35.766473 against 35.766506 mW), and its thirteen
  blocks add up to the supply within 1 ppm. The ten offsets came out 0.03 to 0.11 ps lower, so
  lock_phase_error_ps read 37.28 against 37.39. Cause: the sources add thirteen nodes and branches to the
  matrix, so each step's Newton solution lands elsewhere inside the solver's tolerance. The time points stay
  the same, but vctrl differs by 30 nV after 0.4 ns and by up to 30 µV later, and the loop's slow drift over
  the ten cycles carries that into the offsets. The same deck on the old top level repeats the kept waveform bit
  for bit, and the new deck's measures change nothing on the new one. Fix: none in the design. The move lies
  inside the spread of the lock rows between sign-offs (up to 0.8 ps at ss_hot), and the next sign-off's lock
  rows come from the new top level.
- **The sign-off's run folders held no phase-noise spectra**, so the datasheet's plot by source could not be
  drawn from the run. Cause: `model/budget.py` kept the spectra for its own `--plot` only. Fix: `budget.run`
  writes `phase_noise.json` (each source's L(f) at the worst lock point, every tenth point of its grid) beside
  its figures, which do not change. Until a sign-off carries the file, `doc/phase_noise_tt.png` comes from a
  design run named in the plot.

## Supply ripple

The ripple bench (`sim/ripple.py`) takes the ripple as a 1 MHz sine of 20 mV amplitude on vdd18 (40 mV peak to
peak), the stricter reading of "20 mV of ripple". Each path is measured on transistors at the corner, and the
loop's transfer at 1 MHz comes from the linear loop of `model/pll.py`. Figures below are from `signoff sim
signoff/gielo.toml ripple --corner tt` on 2026-12-23 (5 min 39 s wall, 6.6 CPU minutes); no other corner's run
finished in this session unless named.

- **supply_jitter misses its stretch limit by fifteen times: 14.88 ps peak to peak against 1 ps at tt.** The
  shares, each in ps peak to peak at the lane loads:

  | path | open loop | through the loop |
  |---|---|---|
  | feedback chain (div2q to fb), delay ripple | 20.93 | 22.87 (|H| = 1.093) |
  | oscillator (LDO, bias taps, tank loads) | 13.30 | 10.64 (|1 − H| = 0.800) |
  | lane buffers (div2q to each lane load) | 6.89 | 6.89 |
  | pump path (PFD, pump, bias) | not measured | not measured |

  The phasors partly cancel, so the four lanes read 14.88 ps each. Cause: the feedback chain's delay moves by
  −10.5 ps for +20 mV (−0.52 ps/mV), and at 1 MHz, inside the loop bandwidth, the loop moves the oscillator to
  cancel it, so the full delay ripple and a little more (the loop's peaking) reaches every lane. div2, fbbuf and
  tspc8 run straight on vdd18, and vbn_cml carries 1.59 mV of the ripple (7.9 %), so the CML tails move too.
  The lane path itself moves 3.45 ps for 20 mV on the same supply and bias. The oscillator's 205 kHz of
  modulation comes mostly through the regulator: vdd_vco carries 1.12 mV for 20 mV (−25 dB at 1 MHz, the .ac
  and the slice's transient agree within 1 %), while the filtered taps carry under 0.2 mV each. Fix (a block
  change, not made here): the feedback chain needs about 25 times less supply sensitivity, for example div2,
  fbbuf and tspc8 on a regulated supply of their own with vbn_cml filtered, and the lane buffers about 10 times
  less, before the oscillator's share (10.6 ps, which needs the regulator's rejection near the 40 dB that CR-2
  asks) decides the figure.
- **The closed-loop transient is too slow for the bench.** sim/ripple_loop.sp (transistor bias, PFD, pump and
  filter on the rippled vdd18, the behavioural oscillator and divider) took 610 CPU seconds for 3 µs at tt
  (design run with a trial tuning fit), and each share needs its own run and one without ripple. The bench
  therefore combines the transistor paths through the model's H at the corner, and runs the transient only
  with `--closed-loop`. That run was not made in this session, so the model's transfer is not yet checked
  against the transistor loop, and the pump path is not in the figure. The model takes the pump's DC current
  (68.7 µA at tt), while the pump's gain near lock is two to three times that (Gielo design review, CR-1), so
  the transistor loop is wider than the model's. At 1 MHz a wider loop moves |H| towards 1 and |1 − H| down,
  which leaves the feedback share near its open-loop 20.9 ps.
- **The delay decks take only the in-phase part of vbn_cml's ripple.** At 1 MHz vbn_cml lags the supply by 42°
  (its quadrature part is 0.67 of its magnitude), and the quasi-static runs at +20 mV and −20 mV move it by its
  real part only. The left-out part moves the CML tails a quarter period later, so the feedback and lane shares
  are somewhat low.
- **The clean-clone sign-off of 8f16c35 ended in SIGNOFF FAIL although every bench ran** ("nothing fails under
  the pending row gielo:spec:supply_jitter: remove the row"). Cause: supply_jitter is a stretch row, which signoff
  prints as a note and never fails, so it refuses a pending row of its own key for it. Fix: the row stands in
  signoff/pending under the project's own key `supply_jitter`, which CI prints with the list and signoff leaves
  alone; every other figure of that run stands.

## The logic's flow

Figures below come from design runs of `python3 flow/flow.py` on 2026-12-23, the last being `signoff sim
signoff/gielo.toml flow`. That last run gave 1.713 mW, a worst setup slack of 0.350 ns (slow) and a worst hold
slack of 0.124 ns (fast), with no DRC, LVS or antenna errors.

- **The fb/2 snapshot's crossing missed its bound by 2.2 ns at the slow corner.** At first every crossing was
  bounded to 6.4 ns, but snap reaches the meter's count through a 12-bit subtractor, 8.3 ns at ss_100C_1v60.
  Cause: the bound was tighter than the handshake needs, because snap is held for two ref/2 cycles before it is
  read. Fix: each crossing is bounded by one period of its destination's slower clock (12.8, 11.0 and 20 ns) in
  flow/constraint.sdc.
- **Magic's full DRC found 60 licon.8a errors in the first routed block, and KLayout found none.** Cause: the
  errors lie inside sky130_fd_sc_hd__clkdlybuf4s15_1 (two each) and sky130_fd_sc_hd__a2111oi_0 (one) as Magic
  reads them from the kit's GDS. The flow had used them as port buffers and in logic. Fix: both cells are
  DONT_USE_CELLS in flow/config.mk. Every later run read 0 in both decks.
- **The first routed block drew 2.67 mW against 2 mW.** Cause: the clock trees were 50 clkbuf_16 (1.25 mW) and
  eight bufinv_16 dummy loads, beside the 369 flops' own 1.15 mW. Fix: CTS builds the trees from clkbuf_2 and
  clkbuf_4 only, with no dummy loads and clusters of up to 30 sinks, and the core is placed at 55 %
  utilisation and a density of 0.70 (from 40 % and 0.60), which shortens the clock nets. The power went to
  2.18 mW with clkbuf_8 allowed (on an activity run of 32 µs, 40 µs from then on), 2.03 mW with clkbuf_2 and clkbuf_4, and then 1.71 mW, of which the clock
  network is 0.50 mW and the flops 1.15 mW.
- **The slack was read without the specification's 5 % derate** (Gielo design review, TR-4). Neither the
  constraints nor the bench set a derate, so the flow repaired and the bench timed underated delays. The routed
  block of `make flow` on b8b35c5 read 0.350 ns of setup slack (slow) and 0.124 ns of hold slack (fast). Timed
  again in OpenSTA with late delays derated by 1.05 and early ones by 0.95, the same block read −0.129 ns of
  setup at the slow corner (u_seq.band_s[3], [0] and [1] in the ref/2 domain at −0.129, −0.037 and −0.011 ns,
  through the meter's count and the search's comparisons) and 0.097 ns of hold at the fast corner (u_fb.snap[4]).
  Fix: flow/constraint.sdc sets the derate on cell and net delays. ORFS reads the project's SDC only at
  synthesis and writes it back through OpenSTA at each step (1_synth.sdc, 2_1_floorplan.sdc, 4_cts.sdc,
  5_1_grt.sdc), and that writer keeps set_timing_derate, so the repairs at floorplan, after the clock tree
  (the post-CTS hook reads the SDC itself) and after global routing all work on derated delays. The sky130hd
  platform has no derate.tcl of its own. flow/flow.py reads the derate back from OpenSTA (write_sdc of the
  loaded session), states it at the head of each timing report and stops if it is under 5 %. The repair
  closed the band_s paths without a change to the RTL: `make flow` on the fix read 0.494 ns of setup at the
  slow corner (u_seq.band_s[3]) and 0.103 ns of hold at the fast one (u_rst_ref.rst_n), both derated, with no
  DRC, LVS or antenna errors, 1.714 mW against 1.713 and 1,742 cells against 1,729. That run took 385 s of
  wall time and 627 CPU seconds, against 415 s and 675 s before, and `signoff sim signoff/gielo.toml flow`
  gave the same figures. Note that the repair after global routing still reports RSZ-0062 (setup not fully
  repaired). In its own view, with both corners loaded and parasitics estimated from the global routes, it
  ends at 0.087 ns on u_seq.lk_cnt[6], 13 ps inside its 0.1 ns margin. The flow's final report on the routed
  block, with both corners and the extracted parasitics, reads 0.49 ns, as the bench does.
- **The flow bench of 3fc8a0f stopped at ORFS's 30 minutes in detail routing** (clean-clone run of 3fc8a0f):
  19 met3 spacing errors stayed through 21 iterations, each between a right-hand pin's wire and the met3 via pads
  of the VDD met4 stripe at the core's edge (190.56 to 192.16 µm on a 192.92 µm die, 1 µm core margin). Fix:
  a core margin of 4 µm. The route then ended clean, but KLayout read 7 m3.6 (met3 least area): the router took
  seven pins from a met4 wire in the margin, and ORFS wrote the pins only on met3.pin (70/16), so each via left
  a 0.13 µm² met3.drawing pad. Fix: the bench's KLayout tech writes every pin on its layer's drawing as well.
  `make flow` on the flow of 22c5cfd: 0 DRC, LVS and antenna errors, setup 0.658 ns, hold 0.091 ns, 1.806 mW,
  394 s wall, 557 CPU s; the clean-clone run of 22c5cfd read the same figures in 469 s and 553 CPU s.
- **The first ss_cold run stopped on its own state check:** the fb edges at +20 and −20 mV lay 69.9 ps apart,
  above the 50 ps that the delay comparison allowed for one divider state. Cause: the bound was too tight, since
  another state moves the edges by whole tank periods (204 ps) and the slow corner's delay ripple is larger.
  Fix: the comparison accepts a shift under half a tank period whose spread over the read edges stays under
  5 ps, and stops otherwise.
- **At ss_cold the miss is 57.49 ps** (`signoff sim signoff/gielo.toml ripple --corner ss_cold`, 2026-12-23,
  6 min 11 s wall, 7.2 CPU minutes, after the fix above): the feedback chain 69.88 ps open loop and 75.77 ps
  through the loop, the oscillator 30.25 and 22.81 ps (466 kHz of modulation, vdd_vco carrying 1.61 mV), the
  lane buffers 10.35 ps. The feedback chain dominates at both corners run.

## Buffer delay sigma in place: attempts
The rows quad_delay_sigma_i, _ib, _q and _qb (limit 0.8 ps, Gielo design review DR-8 and LR-4) missed at
ff_hot with 1.38, 1.60, 1.34 and 1.44 ps on the drawn div2q of the sign-off of f500919, while the row quadrature read 2.54 ps
there. A buffer that restores 50 % duty must move its rising edge by half its input's duty error, since the I and
Ib buffers are the same cell on swapped inputs, so the cause has to be removed in div2q itself and not in the
buffer. The figures below come from `signoff sim signoff/gielo.toml quad --corner ff_hot` (design runs,
2026-12-23) and from hand reruns of its run folders with signoff's .spiceinit and a measure of the I and Q duty
error at the route ends added (the mean of four cycles at 5.0 GHz).

The sensitivity run shifted the threshold of one device of each of div2q's pairs at a time in the corner's own
deck (mismatch off). Per 10 mV, the data pairs moved the I and Q duty by 1.8 to 2.3 ps, the cross pairs by 2.0
to 2.4 ps, and the clock pairs and tails by less than 0.02 ps. A load resistor 1 % high moved both duties by 0.8
ps. Over the 30 samples, hand runs with part of div2q's mismatch switched off gave these figures.

| div2q mismatch | I duty sigma (ps) | buffer delay sigma, I / Ib / Q / Qb (ps) |
|---|---|---|
| all (the sign-off's draw) | 2.16 | 1.38 / 1.60 / 1.34 / 1.44 |
| data and cross pairs only | 1.90 | 1.11 / 1.29 / 1.08 / 1.31 |
| all but the data and cross pairs | 0.75 | 0.81 / 1.02 / 0.84 / 0.92 |
| none | 0.02 | 0.51 / 0.48 / 0.60 / 0.56 |

The data and cross pairs therefore set the duty error. At W 12 the 1500 uA tail is only just switched by the
0.42 V swing, so a pair's offset shifts the held levels and the crossings. The remaining delay spread, common to
all four buffers, follows the clock pairs (0.2 ps a sigma each), the shared vbn (0.25 ps) and the load resistors.

1. **Data and cross pairs from W 12 to W 24 (3 fingers of 8 um), both latches.** The wider pair switches the
   tail more fully and has half the threshold variance. A hand run with the pairs doubled in the old extraction
   gave an I duty sigma of 0.90 ps and delay sigmas of 0.54 to 0.61 ps, so the schematic and layout/div2q.tcl
   were changed. In the layout the pair row and everything above it move up 4 um, and the clock pairs, tails,
   clock bias and couplers are unchanged. `make divider` passed with DRC clean, LVS matched, and
   divider.iq_error at 0.213 ps. With the same tail current, the nominal buffer delay fell from 196.05 to
   193.16 ps. At ff_hot the quad bench (31 runs, 2 min 17 s wall, 6 min 21 s CPU on 3 cores) gave the
   following figures, with the other corners below.

   | corner | I | Ib | Q | Qb | quadrature, worst of 30 | iq_skew |
   |---|---|---|---|---|---|---|
   | ff_hot, before | 1.38 | 1.60 | 1.34 | 1.44 | 2.54 | 0.006 |
   | ff_hot | 0.518 | 0.588 | 0.740 | 0.557 | 2.26 | 0.006 |
   | ss_hot | 0.862 | 0.821 | 0.883 | 0.794 | | 0.011 |
   | ss_cold | 0.856 | 0.868 | 1.07 | 1.07 | 3.20 (of all four corners) | 0.009 |
   | tt | 0.628 | 0.659 | 0.764 | 0.679 | | 0.009 |
   | ff_cold | 0.560 | 0.545 | 0.673 | 0.548 | | 0.006 |

   The other four corners (`--corner ss_cold,ss_hot,tt,ff_cold`, 124 runs, 8 min 48 s wall, 25 min 39 s CPU)
   still miss at ss_hot and ss_cold. At ss_cold the Q and Qb rows read 1.07 ps against 0.97 and 0.99 ps in the
   design run of the merged netlist, so the change is not a fix. It was backed out: it lowers every other corner
   (ss_hot 1.16 to 0.88 ps, the worst row) and the quadrature's worst sample (3.31 to 3.20 ps), but it changes the
   tank's load, which the blocks, loop and drift benches must judge in a full sign-off first, and none was run. The slow corners were not analysed. A likely cause is the clock pairs' share, which
   is unchanged. The clock pins' load did not change in the schematic, since the clock pairs keep W 10. Only the
   larger pairs' capacitance on st and sh reaches the pins, and that load was not measured. Best figure reached:
   0.74 ps at ff_hot (all four rows met), 0.88 ps at ss_hot and 1.07 ps at ss_cold.
   `signoff sim signoff/gielo.toml outbuf_mc --corner ff_hot` gave 0.332 ps. Its deck holds no div2q. The
   changed cell enters the benches quad, blocks, loop and drift of the loop's sign-off and the divider bench, and
   only quad and divider were run.
2. Not made yet. A hand run that also widened the clock pairs to W 15 (old extraction,
   ff_hot) gave delay sigmas of 0.53 to 0.60 ps and a quadrature worst of 2.50 ps. That change would load the tank
   with about 6.5 fF more on each pin (the coupler in series with 1.5 times the gate).
3. Not made.

## Pump charge against phase offset (design review CR-1)

### The pump's share

- **The loop's gain near lock was two to three times the pump's current.** The bias-fed PFD and pump
  (`model/check/pump_charge.py`) gave a charge per reference cycle with chords of 166 to 210 µA within 50 ps of the
  lock offset against a DC current of 60.1 µA at ss_cold (vctrl 0.62 V), and about 140 µA against 69 µA at tt. The
  pump and the PFD were split in a copy of that deck. Driven (sim/cp_pulse_tb.sp) by ideal UP, UPB, DN and DNB
  pulses with the PFD's edges (54 ps ramps) and widths x + 258 ps and 258 ps, the pump was linear, with chords of
  52 to 64 µA over ±100 ps at ss_cold. Cause: the pump timed its UP dummy switch and its DN vctrl switch from upb
  and dnb through nor2_4 gates. At ss_cold the PFD's complements fall 53 ps after up and dn rise and rise on time,
  so the gates they drove (gpoff, gnon) moved about 115 ps after gpon and gnoff. At zero offset the UP pair was
  both-on for 120 ps and the DN pair neither-on for 110 ps. The later pulse of each cycle also shrinks as the
  offset grows (DN from 256 ps at zero to 230 ps at +100 ps). On that pulse the UP current stayed split between
  vctrl and the dummy, and the DN vctrl switch got a runt. The later side's charge therefore fell steeply while the
  earlier side's grew at Icp, as the probes of the switch currents show (table). The replica loop is not a cause.
  Its filtered gate (vbpm) moved 0.14 mV peak to peak over a cycle, less than 0.2 µA on the UP source. Fix: each
  pair is timed from up or dn alone. A nand2_4 drives each vctrl switch (gpon from up, dnl from dn), and an inv_4
  of it drives the dummy switch. With that, both pairs change over in the same order, the vctrl switch first, and
  upb and dnb are no longer connected. A nand2_1 and inv_2 in their place left the UP window about 90 ps shorter
  than the DN window (-5.3 fC at zero offset, chords up to 1.39 of the DC current), and cross-coupled NOR and NAND
  pairs with no neither-on state switched too slowly at ss_cold (chords up to 1.54 of the DC current).

  | x (ps) | DN into vctrl, before (fC) | UP into vctrl, before (fC) | DN, ideal pulses (fC) | UP, ideal pulses (fC) |
  |---|---|---|---|---|
  | -100 | 19.2 | 6.7 | 19.9 | 12.6 |
  | -40 | 14.7 | 7.4 | 16.5 | 12.6 |
  | 0 | 9.9 | 9.0 | 14.1 | 12.5 |
  | +40 | 4.8 | 11.3 | 14.3 | 15.2 |
  | +100 | 0.5 | 14.7 | 14.5 | 18.9 |

### The PFD's share

The bias-fed PFD and pump delivered a charge per reference cycle that rose two to three times faster than Icp
within about 60 ps of lock (design review CR-1). The PFD's pulses were measured with the pump as their load, in
the pump-charge deck with probes on the pump's switch gates (sim/pfd_pump_tb.sp, one offset a run, 2.5 ps step).

**The late pulse ended early.** At ss_cold the UP minus DN width moved with slope 1.22 within 30 ps of zero, and
the late pulse ended 18 to 22 ps before the early one at 300 ps offset (tt: slope 1.24, 17 to 20 ps). Cause: the
complement came from the common output node through an always-on pass gate, and that node was still charging
when the late pulse, only about 230 ps long at ss_cold, ended. The first output inverter then fell 55.7 ps after
its input on a long pulse and 38.1 ps after it on the late one. The latch's minimum nand3 added 3 to 5 ps of the
same kind.

**The DN switch's gate pulse was a runt.** The pump turns DN on from dnb through its nor2_4. The pass-gate
complement reached the pump's nor2_4 53 ps after the true output, because it had been matched under a 10 fF load.
The gate pulse was then 118 ps wide at zero offset and 66 ps at +80 ps, against 300 ps for the UP gate. The DN
switch's own charge fell from 9.9 fC to 0.3 fC between 0 and +80 ps, so the DN charge per unit of width was about
six times Idn there, and that fall alone gave most of the excess slope. The pump's gate drivers add their own
part: its nand2_1 widens the UP gate by about 40 ps and its nor2_4 narrows the DN gate by 80 to 100 ps at ss_cold.

**The reset comes later when the edges are close.** The nand4 fell 97 ps after simultaneous inputs and 71 to 82
ps after a single late one at ss_cold, so both pulses are 20 to 25 ps wider near zero offset. The difference of the
widths is unchanged by this, but the pump turns it into charge wherever its charge is not linear in width.

Fix: each complement is one inv_1 from the common node, the common node and the true branch are inv_2 into an inv_4,
the latch outputs are nand3_2, and the reset goes through two inv_1 in place of four, which holds the overlap inside
the plan. pfd_tb.sp still passes every perr row. Its width difference at plus and minus 1 ns now exceeds the offset
by 7.8 and 1.8 ps at tt (23.6 and 22.7 before) and by 5.6 and 2.3 ps at ss_cold (33.1 and 28.5 before).

| pump_charge.py | ss_cold | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| worst slope ratio, before | 3.50 | 2.02 | | | |
| worst slope ratio, inv_2 complement (329c2a3) | 1.26 | 1.27 | 1.35 | 1.31 | 1.31 |
| worst slope ratio, inv_1 complement | 1.205 | 1.217 | | | |
| lock offset (ps), before | +5.1 | +29.2 | | | |
| lock offset (ps), inv_2 complement | -3.7 | +5.9 | +11.3 | -0.8 | +5.1 |
| lock offset (ps), inv_1 complement | +48.5 | +35.5 | | | |

### Both together

Each fix alone left the worst chord at 1.2 to 1.4 of the DC current, since each cell carried part of the
offset-dependent charge: the pump fixed with the old PFD gave 1.21 to 1.38 over the corners, the PFD fixed with the
old pump 1.21 to 1.35 (tables above). Together (the pump's gates from up and dn alone, the PFD's complement two stages
from the common node and the reset through two inverters) `pump_charge.py` gave worst chords of 0.90 to 1.14 of the
DC current over +-100 ps of the lock offset at ss_cold, tt, ff_cold and ff_hot (design runs, vctrl 0.62 V at ss_cold
and tt, 0.65 V at the others), and lock offsets of +15 to +21 ps. The sign-off's figures are in the README. With
the new pump nothing reads upb and dnb, so the PFD's complement outputs drive no load.

The settling deck's 100 ps maximum step reads the static offset about 33 ps more negative than the pump-charge
measurement at 2.5 ps, for the old and the new PFD alike, so the settle row judges a figure that is not converged.
With the old pump the inv_1 complement passed the settle row at ss_cold (16.71 ps) with a true offset of +48.5 ps,
and the inv_2 complement failed it (34.95 ps) with a true offset of -3.7 ps. The overlap in pfd_tb.sp is 143 ps at
ff_cold, 184 ps at tt and 247 ps at ss_cold and ss_hot, inside the plan's 120 to 250 ps with 3 ps to spare at the
slow corners.

### The model on the measured charge

The model's rows took the pump's DC current (sim/cp_bias_tb.sp) as the loop's gain. They now take the small-signal
slope of the charge per cycle at the lock offset, measured in the blocks bench at the lock voltage of 156.25 MHz on
the band the search picks, and the real-number loop takes the measured table: while UP or DN is high the pump
drives its DC current, and when the pair ends the rest of the table's charge for that offset is added, so each
cycle delivers exactly the measured charge. On the old PFD and pump this showed the finding in the rows themselves
(design runs at ss_cold, band 5, vctrl 0.761 V): a slope of 201 µA against 60 µA of DC current, loop_bw_max
6.81 MHz and phase_margin 47.0°, against 2.2 MHz and 63° on the DC current. The model check on the same table and
slope read 5.31 % at ss_cold (12.21 % on the DC current) and 4.44 % at tt, and the 20 ps phase step 7.7 % at
ss_cold and 5.0 % at tt.

The phase step's transistor run needs a 5 ps maximum step: at 25 ps its offsets, all within 30 ps of lock, moved the
charge per cycle by up to 0.6 fC against the pump-charge runs at 2.5 ps, and ss_cold read 21.3 % against 7.7 %.
The frequency step stays at 25 ps with trtol 1 (LR-6).

Still open:
- The settling run reads the static offset about 33 ps more negative than the pump-charge runs (above). Its fb
  edge is the step deck's, which accounts for about 21 ps of that (below). The rest is its 100 ps maximum step, so
  the row settle judges a figure that is not converged.
- The ripple bench's loop transfer still takes the DC current (sim/loop.py pump_and_filter). With the slope now
  within 15 % of it the difference is small, but it is not the measured gain.
- One slope stands for every lock point of the loop rows. On the old design it was 201 µA at the blocks bench's
  lock voltage and 179 µA at the loop bench's (0.664 V, ss_cold). The linear pump's slope against vctrl is not
  yet measured beyond the two benches' lock voltages.

### The model check's start

Both sides of the model check started at the lock offset of the pump-charge table, but the two decks drive fb
differently. The table's runs give fb a 30 ps ramp like ref, while the step deck (model/check/step.sp) drives fb
from a tanh of the phase through 20 ps of RC, with 10 to 90 % in about 76 ps. Run without any step at tt (vlock
0.654 V, tlag 19.5 ps; step.sp for 0.6 µs at 5 ps with fref2 = fref, started by hand through run.py's
transistor(), not a Makefile target), the transistor side walked from a crossing offset of 26.6 ps to 3.4 ps in 0.55 µs, and
its period-averaged vctrl swung 3.7 mV on the way. That swing equals the whole response to the 20 ps phase step.
The same pump-charge deck with the step deck's own fb edge crosses zero at -1.1 ps instead of +19.5 ps, so the edge
accounts for 20.6 ps of the 23 ps walk. The sign-off of bebe1ed prints that zero at every corner
(pump_lock_offset_step_edge_ps, -6.5 to +2.3 ps, against 13.1 to 22.4 ps for the table's ramps).

The transistor side now starts at the zero of its own edge. `pump_charge.step_edge_offset` runs the table's deck
with the lines bfb, rfb and cfb read from step.sp, 10 ps apart until the charge changes sign. The real-number loop
keeps the table's zero. Started at -1.06 ps, the same hand-started no-step run held its crossing offset within 6.0 to 6.5 ps for
0.55 µs, and vctrl drifted 0.16 mV. With a settled start the lead-in before each step is cut from 77 reference
cycles to 16 for the frequency step and 40 for the phase step. The phase step keeps a longer lead-in because the
slow 0.1 mV drift would be 3 % of its 3.5 mV peak. The figures at tt below come from `make model-check CORNER=tt`
(first row) and from model/check/run.py called by hand on that run's pump table with --model-only and the lead-ins
as flags (the other two). The last row's figures are the ones that the sign-off of bebe1ed printed at tt. The CPU
column is the check's own, less the table's runs, and the last two rows include the four runs of the step deck's
edge (85 s).

| start | model_error_pct | phase_step_error_pct | CPU beyond the table (s) |
|---|---|---|---|
| table's lock offset, 77 cycles before each step | 3.13 | 4.68 | 1987 |
| own edge's lock offset, 77 cycles | 3.22 | 4.19 | 1877 |
| own edge's lock offset, 16 and 40 cycles | 3.03 | 4.03 | 1608 |

The sign-off's figures at every corner are in the README.


## Sign-off time (design review CR-7)

- **The clean-clone `.ci/run` of bebe1ed took 119.7 minutes, against 64 for 8f16c35.** It used 928 CPU minutes
  of user time against 492. Cause, from the benches' CPU figures (README, results): the pump-charge measurements
  added 192 CPU minutes (104 in blocks, 88 in the model check), and the model check grew to 252 with its table and
  the phase step's run at a 5 ps maximum step. Under the full load every run takes 1.2 to 1.6 times the CPU it
  takes alone (blocks at tt 53 CPU minutes alone, 64 in the sign-off; its pump charge 14 against 23). In that run
  signoff started the runs in the order of the locked rows, as the running processes showed, so the loop at four
  corners started 64 minutes in and ran 49 to 55 minutes. The machine was busy throughout, so another order would
  not have shortened the run. Fix so far: the model check's lead-ins cut once both sides start settled (the pump's gain, the
  model check's start), 270 CPU seconds a corner at tt. The rest (each corner's VCO work once, settled starts in
  the VCO, drift and loop benches) is still to do, so the run stays over the 100 minutes a run may take.

- **Attempt 1 at the sign-off's time: the clean-clone `.ci/run` of caa701a took 102 minutes on 8 cores and 756
  CPU minutes**, against 119.7 and 928 for bebe1ed. Fixes in it, each below: the pump-charge and model-check steps
  paced over the edges, the model check's windows, the drift cases inside the blocks bench, the blocks bench's
  short decks, the lock start's save list and KLU, the quad deck at 2 ps. Still over the 100 minutes a run may take:
  under a load average of 12 to 17 on 8 cores each run took more CPU than alone (the VCO bench 32 to 58 CPU
  minutes a corner against 24 to 27 alone at ss_cold), and the transistor VCO time that remains (the VCO bench 201
  CPU minutes, the drift cases 45) is set by two 5 ns windows a control level at a 4 ps step.

- **Attempt 2 at the sign-off's time: the clean-clone `.ci/run` of b43d0a7 took 74.5 minutes on 8 cores and 533
  CPU minutes** of user time (exit 0, /tmp on this machine, CI=true, empty HOME), against 102 and 756 for caa701a.
  Fixes in it, each below: the VCO slice's 2.5 ns reading windows and 5.5 ns levels (VCO bench 201 to 117 CPU
  minutes over the five corners), the loop bench's stage CPU, the model check's table and frequency step (model
  check 122 to 70), the ripple bench's settled read and delay runs (70 to 49). Still over the plan's 45 minutes and
  200 CPU minutes: blocks 252 (VCO bench 117, drift 40, pump-charge table 48), loop 177, ripple 49. Tried and not
  taken: the slice on the bias cell (below), 2.25 times the VCO's CPU.
- **In that run loop_bw_min at ss_cold fell from 1.817 to 1.655 MHz** (its margin there from 0.62 to 0.46 MHz; the
  worst corner, ss_hot, 1.600 to 1.585). The logic's search in the real-number loop took band 5 for 153.8 MHz
  (`# fref 153.80 MHz: c 5 band 5`), where 153.7 and 153.9 MHz take band 6, and that point locks at 0.397 V on
  band 5's foot, Kvco 167 MHz/V. It is not the windows' accuracy there. Band 5 at ss_cold from the old staircase
  (0897511's sim/vco_sweep.py, bands 4 to 7 in one chain, band 5 swept down as in the VCO bench) and from the
  sign-off's table, against points started alone and read at 400 ns (`vco_sweep.point`, tstop 400 ns):

| vctrl (V) | old staircase (GHz) | new staircase (GHz) | alone, 400 ns (GHz) |
|---|---|---|---|
| 0.30 | 4.906911 | 4.907445 | 4.906320 |
| 0.35 | 4.913649 | 4.914196 | 4.912937 |
| 0.40 | 4.921520 | 4.922129 | 4.920645 |
| 0.45 | 4.930455 | 4.931068 | 4.929452 |
| 0.50 | 4.940396 | 4.941010 | 4.939303 |

  The 50 mV chords there are 134.8, 157.4, 178.7, 198.8 MHz/V (old), 135.0, 158.7, 178.8, 198.8 (new) and 132.3,
  154.2, 176.1, 197.0 (alone): the new readings lie 0.5 to 0.6 MHz above the old, with the same slope within
  1.3 MHz/V, and both lie 0.6 to 1.7 MHz above the points read alone. The bench's own search (vco_bench.search)
  on the old readings at vmid (bands 0 to 7 from the rerun chains, 8 to 15 from the table) and on the new gives the same band for every lock point, band 6 for 153.8 MHz (band 5
  reads 45 MHz above the target at vmid, band 6 31 MHz under it). So the logic's band 5 there is its own decision
  on its meter's counts, which the 0.6 MHz shift tipped at one reference; not analysed further here. The
  logic's meter and search are the subject of the design review's CR-4 and DR-1 checks. The row stays met.
- **The loop and ripple benches took the shorter windows unchecked in design runs.** Their calibrations and
  curves come from sim/vco_sweep.py, and the design runs of the window cut ran only the VCO bench and the drift
  cases; the loop cut's design runs used the old windows. In the sign-off of b43d0a7 the loop rows moved against
  caa701a by at most 1.2 ps (lock at ss_cold 48.61 to 47.48, settle at tt 0.024 to 0.069 ps), model_check by up to
  0.21 points, each inside a tenth of its margin; the fit's curve moved with the windows, so these moves are the
  two cuts together, not separated.
- **The ripple bench's oscillator deck steps at 8 ps, 25 steps a tank cycle**, under the 50 a cycle that this
  machine's notes ask for frequency. Its figure is a 1 MHz phasor of the zero crossings, not the frequency, and
  8 ps lies within 0.02 ps of 2 ps at tt (table below); at ss_cold no 2 ps run was made. The row is a stretch row
  missed by a factor of 8 to 60.

- **Attempt 3 at the sign-off's time, not taken: each pump-charge table as one stepped transient.** In the
  sign-off of 511b9e5 the pump's charge per cycle took about 68 CPU minutes over the five corners (blocks and the
  model check). Every offset is its own run of a warm-up cycle and a measured cycle, and loading and the operating
  point take about 1.5 s of the 6.5 s a run costs at tt. One transient a grid was tried instead, with fb a PWL of
  the same 30 ps edges moved to the next offset every reference cycle, the same pacing, window, KLU and trtol,
  and the half-step check and the dense grid in runs of their own. It does not hold, because the charge of a
  cycle depends on the cycles before it.
  C2 (1.34 pF) holds a cycle's charge for tens of ns before R passes it to C1, so vctrl moves about 0.63 mV per fC
  each cycle, and the pump's output capacitance charges through the meter as vctrl moves (vctrl set back to its
  start inside a measured cycle moved that cycle's charge by 6.7 %). With the offsets in ascending order vctrl
  drifted by up to 37 mV, and the charge at 0 ps read 0.28 fC (32 %) more negative. Alternating about the lock
  offset held vctrl within 3 mV on the dense grid and 12 mV on the coarse one, but each charge still read about
  3 % of the previous cycle's charge off, with the opposite sign. A warm-up cycle at the offset's own value before
  each measured cycle, with vctrl switched back to the start voltage at the beginning of that warm-up (10 ohm for
  260 ps, inside the unmeasured cycle), gives the measured cycle the same vctrl as a run of its own (within
  0.004 mV, the inner node within 0.5 mV). The charges then still moved by 0.4 to 1.1 % with the order of the
  offsets (+80 ps read 4.059 and 4.094 fC in two orders and 4.082 fC alone), since the pump itself settles over
  many cycles (below). A 10 ps chord is about 0.65 fC, and at tt a tenth of pump_slope_ratio's margin is
  0.002 fC of it, so such moves shift the chords by several times that. pump_charge.py stays one run an offset.

  | ss_cold, blocks table (0.7589 V, 156.25 MHz) | lock offset (ps) | slope (uA) | ratio | ratio_min | ratio_max | step check (%) | largest charge move (fC) | CPU (s) |
  |---|---|---|---|---|---|---|---|---|
  | one run an offset (b8b35c5) | 13.54 | 63.92 | 0.9078 | 0.9078 | 1.064 | 0.146 | | 366.8 |
  | stepped, ascending | 17.11 | 62.14 | 0.8877 | 0.8877 | 1.048 | | 0.68 | 135 |
  | stepped, alternating | 13.46 | 65.47 | 1.101 | 0.9531 | 1.101 | | 1.48 | 135 |
  | warm-up at each offset | 13.52 | 64.29 | 1.089 | 0.9220 | 1.089 | | 0.52 | 255 |
  | warm-up and vctrl reset, the dense grid with the coarse offsets | 13.54 | 63.92 | 0.9115 | 0.9115 | 1.070 | | 0.24 | 239 |
  | warm-up and vctrl reset, as measure() runs it | 13.54 | 63.91 | 0.835 | 0.835 | 1.083 | 0.916 | 0.24 | 278.8 |

  | figure | tt blocks, one run an offset | tt blocks, stepped | ss_cold model check, one run an offset | ss_cold model check, stepped |
  |---|---|---|---|---|
  | pump_lock_offset_ps | 22.04 | 22.05 | 18.65 | 18.66 |
  | pump_slope_ua | 70.85 | 70.30 | 61.47 | 61.50 |
  | pump_slope_ratio | 0.8816 | 0.8766 | 0.8897 | 0.8772 |
  | pump_slope_ratio_max | 1.036 | 1.043 | 1.044 | 1.024 |
  | pump_step_check_pct | 0.130 | 0.317 | 0.174 | 0.364 |
  | largest charge move (fC) | | 0.168 | | 0.159 |
  | pump_charge_cpu_s | 273 | 210.2 | 215.3 | 157.5 |

  The stepped columns of the second table are the warm-up and vctrl reset as measure() runs it. The tt tables
  are at 0.5470 V and 156.25 MHz, the model check's at 0.6685 V and 153.125 MHz, whose coarse offsets stop at
  -100 ps and whose dense grid is 20 ps; its step_edge_offset stayed one run an offset (-6.634 ps in both, 233.2
  and 175.5 CPU seconds with it). Each table was made on b8b35c5's netlist by `pump_charge.measure`, called from a
  driver outside the project with the corner, vctrl and fref of the sign-off's tables, two ngspice runs at a time
  on an otherwise idle machine. The old code reproduced the sign-off's ss_cold and tt tables exactly. The CPU of
  the four variants above measure() covers their two grids only, without the half-step check and the DC current.
  With the warm-ups kept a table costs 23 to 25 % less CPU, but pump_slope_ratio fell under its limit of 0.85 at
  ss_cold, pump_slope_ua moved 0.8 % at tt and the step check rose two- to sixfold. Without them the grids cost
  about 60 % less and every slope row moves by more than a tenth of its margin.

- **Attempt 3, taken: the detector's samples end at the trip.** Each of the 30 samples of sim/detector_tb.sp ran its
  whole 590 ns ramp, although the figure is read where amp_ok first rises after 150 ns (0.822 to 0.853 V, 390 to
  456 ns, in the sign-off of 511b9e5). The run now stops once amp_ok is high after 150 ns, as sim/pkdet_tb.sp's
  ramp already did. `signoff sim signoff/gielo.toml detector --corner tt --samples 3` gives trip_v 0.85298,
  0.8357 and 0.8397 V, the sign-off's samples 1 to 3 to every printed digit, in 24 s a sample against 32.
- **What attempt 3 leaves, and why.** By the run folders of the sign-off of 511b9e5 (ngspice's CPU of each run),
  the transistor VCO slice takes 194 of the 446 CPU minutes of blocks, loop and ripple: the calibrations 79 (the
  sequencer's 24 ref/2 cycles a tail code, up to three codes at the hot corners, on every band in use and again
  in the loop's and ripple's own searches), the 23-level curves of every band 53 (the plan's 50 mV steps), the
  drift cases 24 and the search points 20. Each runs at the 50 steps a cycle that frequency needs here, and a
  time step of the slice costs about 1 ms on its 120 transistors, the extracted div2q and its loads included (a
  100 ns point at tt took 23.6 s, 19.6 s with div2 and its dummy as capacitors and 15.2 s with div2q as well; both
  stay, since they load the tank). The PFD is
  270 devices of the kit's cells, and every pump-charge, spur, settling and model-check deck carries it with the
  pump and the bias cell: about 4 ms a time step. The settled start of the slice was tried by hand (the varactor
  and cross-pair gates switched to their bias through 1 kOhm for the first 25 ns): the frequency drifted on at
  the same rate from 40 ns, since the tank's common mode and the cross pair's gates keep moving after the
  release, so the 100 ns start stays. So the remaining time is set by what the plan asks the benches to simulate
  on transistors, not by a run's settings, and a cut of the size the plan's 200 CPU minutes need would take a
  change of what is simulated. That is the designers' and the specification's decision, not a bench's.

### Pump-charge tables (model/check/pump_charge.py)

- **Every offset's run stepped at 2.5 ps over the whole of its two cycles.** At tt one run took 23 s and 5137
  time points, although the PFD's pulses and the pump's settling after them last about 1 ns of each 6.4 ns cycle.
  Cause: ngspice keeps one maximum step a run, and the table's 2.5 ps, set for the edges, held everywhere. Fix:
  the maximum step is 25 ps, and two 10 fF dummy capacitors, driven by a sine and a cosine of 34 ps period from
  100 ps before the earlier edge to 800 ps after the later one, hold the step there at 2.25 ps on average and
  2.55 ps at most through their truncation error. The halving check halves the period and the maximum step. At a
  50 ps maximum step the pump's settling after its pulses moved the charge by up to 0.01 fC (+100 ps at tt:
  5.127 fC against 5.132 fC at 25 ps and 10 ps). Each offset is still its own run from the operating point, since
  one transient that steps the offset every cycle does not measure the same state (below).

  The table below compares main's measure() (0711382) with the new one, called by hand through a driver outside the project
  on the worktree's netlist, one ngspice run at a time, under the load of other jobs on the machine (blocks use at
  tt with vctrl 0.5465 V and ff_hot with 0.6510 V at 156.25 MHz, the model check's use at tt with 0.58 V,
  153.125 MHz, 20 ps dense grid and step_edge_offset). Every charge agrees within 0.021 fC and every lock offset
  within 0.21 ps.

  | figure | tt, old | tt, new | ff_hot, old | ff_hot, new | model check, old | model check, new |
  |---|---|---|---|---|---|---|
  | pump_charge_cpu_s | 1400 | 399.7 | 1329 | 440.6 | 1177 | 401.3 |
  | time points, all runs | 184771 | 50157 | 184771 | 50154 | 151804 | 43516 |
  | largest charge difference (fC) | | 0.018 | | 0.021 | | 0.012 |
  | pump_lock_offset_ps | 22.15 | 22.05 | 19.63 | 19.84 | 21.26 | 21.41 |
  | pump_slope_ua | 71.128 | 70.845 | 88.348 | 84.431 | 70.713 | 71.621 |
  | pump_slope_ratio | 0.8802 | 0.8815 | 1.128 | 0.9046 | 0.9076 | 0.9005 |
  | pump_slope_ratio_max | 1.038 | 1.036 | 1.128 | 1.090 | 1.036 | 1.042 |
  | pump_step_check_pct | 0.0727 | 0.130 | 0.263 | 0.0584 | 0.111 | 0.144 |
  | pump_lock_offset_step_edge_ps | | | | | 0.660 | 0.762 |
  | step_edge_offset CPU (s) | | | | | 146.6 | 51.7 |

- **The 10 ps chords carry step noise of several percent in both versions.** The old and new charges differ by
  up to 0.02 fC in no order along the offset, and a 10 ps chord is about 0.7 fC, so the chords move by up to
  0.05 of the DC current from one version to the other. At ff_hot the old worst chord, 1.128 between +10 and
  +20 ps, is such an outlier. Rerun at half the step (1.25 ps, and the new one's period and maximum step halved),
  both versions agree within 0.002 fC at 0, +10, +20 and +30 ps, and that chord is 1.085 (old) and 1.087 (new),
  against 1.128 and 1.078 at the full step. pump_slope_ua is the same chord (85.0 µA at half the step, against
  88.3 µA old and 84.4 µA new). The halving check compares two charges only, so it does not see this, and neither
  version's slope rows meet the rule that halving moves a figure by less than a tenth of its margin (0.0022 for
  pump_slope_ratio at ff_hot).

  | ff_hot, charge (fC) | 0 ps | +10 ps | +20 ps | +30 ps |
  |---|---|---|---|---|
  | old, 2.5 ps | -1.6847 | -0.8510 | 0.0324 | 0.8775 |
  | old, 1.25 ps | -1.6823 | -0.8334 | 0.0169 | 0.8617 |
  | new, 2.5 ps | -1.6822 | -0.8304 | 0.0139 | 0.8677 |
  | new, 1.25 ps | -1.6803 | -0.8332 | 0.0186 | 0.8632 |

- **One warm-up cycle does not settle the pump.** Run for six cycles at +100 ps (tt, vctrl 0.5465 V, 2.5 ps),
  the charge per cycle read 5.261, 5.133, 5.064, 5.034, 5.029 and 5.040 fC. At 0 ps it read -1.649, -1.565,
  -1.544 and -1.534 fC. A start at vctrl 8 mV higher moved the second cycle by only 0.02 fC, so the drift is the
  pump's own. Its replica loop (vbp rose 0.21, 0.16 and 0.11 mV in the first three cycles at 0 ps) and dummy buffer settle
  over many cycles, so the table's second cycle reads up to 2 % above the settled charge. A chain of offsets in one
  transient would read each offset in a different state of those loops, and its charges would not be comparable
  with the table's, so it was not used.

### The drift cases inside the blocks bench
- **The drift bench repeated the VCO bench's calibration at ss_hot, ss_cold, ff_cold and ff_hot.** There it
  calibrates at the corner's own temperature and supply, the condition of the VCO bench, and as a bench of its
  own it shared no result with it. Fix (9b09913): the drift cases run in the blocks bench after its VCO bench,
  which returns its tail code at band 8, its readings at vmid (its 50 mV curves interpolated) and its code on
  every band in use. The band search for the three references runs on those readings, so only the moved
  conditions' swept runs are new there. tt still calibrates at −40 and 105 °C. `make drift` runs the VCO bench,
  then the drift cases.
- The picks and codes agree at ss_cold. The VCO bench's readings at vmid lie within 2.5 MHz of those of the
  direct swept run at vmid, and the closest decision of the search (band 5 against band 4 for 156.25 MHz) is
  6.5 MHz wide. Both take bands 7, 6 and 5 with tail code 0, so the moved runs are the same decks and give the
  same figures.

| ss_cold, `GIELO_WORKERS=2` | before (0711382) | after (9b09913) |
|---|---|---|
| drift_kvco (blocks.drift_lock_kvco_min_mhz_per_v), MHz/V | 56.64 | 56.64 |
| drift_swing_min (blocks.drift_swing_min_v), V | 0.7049 | 0.7049 |
| drift_swing_max (blocks.drift_swing_max_v), V | 0.9522 | 0.9522 |
| drift_core_min | 10.21 | 3.377 |
| vco_bench_core_min | 24.66 | 26.75 |
| drift_wall_s | 493.5 | 116.7 |

Before is `sim/drift.py` of 0711382 (its `run`, from a driver that also printed its readings at vmid) and
`python3 sim/vco_bench.py --corner ss_cold`, as two processes. After is one process, `vco_bench.run` followed by
`drift.run`. Every VCO bench figure is the same in both, and its CPU time differs only with the machine's load,
which other runs shared. The VCO work at ss_cold fell from 34.87 to 30.13 CPU minutes, and the drift cases from
10.21 to 3.38.
`GIELO_WORKERS=2 make drift CORNER=ss_cold` on c30d562 gave the same drift figures, with drift_core_min 3.656 and
vco_bench_core_min 23.65.
- **With one worker the VCO bench stops at ss_cold** (`GIELO_WORKERS=1 signoff sim signoff/gielo.toml blocks
  --corner ss_cold` on 9b09913): "Timestep too small" at 2.053 us in the single chain of all 16 bands. That is the
  switch from band 7 to band 8, the one step where all four band bits move at once. With two workers the
  bands 0 to 7 and 8 to 15 are separate chains and the step never occurs. Under signoff a machine
  of fewer than eight cores runs one worker, and one of twelve to fifteen three (bands 6 to 11 in one chain), so
  both would meet that step. A 1 ns ramp on the band bits in place of 0.2 ns stopped the same chain at the same
  instant (design run, ss_cold, trouble with a node of pkdet). Fix: the chains are cut the same way on every machine,
  at most eight bands each (bands 0 to 7 and 8 to 15), as on eight cores, and the worker count only sets how many
  run at once; the figures no longer depend on the machine's cores.

### The blocks bench's short decks

- **The start-up, block, spur and noise decks took 1361 CPU seconds at tt and 1245 at ss_cold.** The largest were
  pfd_tb (314 s at tt), the noise budget (323 s, of which the three ISF runs 286), startup_vco (243 s), cp_tb
  (164 s), the spur (149 s) and pkdet_tb (152 s). Causes, from ngspice's `rusage all` in each run: pfd_tb's nine
  PFDs (12931 equations) were factored by the default sparse solver, 90 s of factor and solve; every point of
  cp_tb's 10 mV sweep fell into gmin stepping (632 iterations a point, and so it did with a 1 mV step or an itl2
  of 400); pkdet_tb ran its ramp 700 ns past the trip; the ISF runs sat at their 2 ps maximum step, 100 steps a
  cycle; the spur's search ran two cycles past the last one it reads and its lock run took 5 ps steps; noise_cp simulated the PFD's on-time that the blocks bench replaces with
  the spur's own; startup_vco and vco_isf kept every node.
- **Fix.** pfd_tb solves with KLU (figures unchanged) and takes 40 ps steps at most; cp_tb sweeps in 50 mV steps,
  which hold every point its figures are read at; pkdet_tb's ramp stops once amp_ok is high; vco_isf takes 4 ps
  steps; the spur's search runs six cycles and its lock run 10 ps steps; noise_cp runs its PFD only when the budget
  is given no on-time (`pfd_run`); startup_vco and vco_isf save only the vectors they read. The LR-1 sequence and
  its 12.5 ps step are unchanged: at 25 ps its figure moved from 1.547 to 2.160 MHz at tt for 12 % less CPU.
- **Figures.** Design runs of each deck through the bench's own functions (`startup`, `startup_vco`,
  `block_decks`, `spur.run`, `budget.run`) from a driver, at most two ngspice runs at a time on a shared machine, on
  0711382 and on this change. The VCO table was not made, so the spur and the budget ran at a stand-in lock point
  (band 8, tail 0, vctrl 0.36 vdd18, Kvco 210 MHz/V, fref 153.125 MHz) and LR-1 at the tail code the transistor
  calibration gives (0 at both corners). CPU is ngspice's own, summed over the runs, and under that load varied
  by up to 25 % between repeats of one deck.

| deck | CPU tt (s) | CPU ss_cold (s) | figure a row reads, tt | ss_cold | a tenth of the margin |
|---|---|---|---|---|---|
| startup.sp, three runs | 11.9, unchanged | 11.2, unchanged | | | |
| startup_vco.sp | 243 to 222 | 255 to 206 | startup_vco_freq 1.547 to 1.547 MHz | 2.466 to 2.466 | 0.22 |
| pfd_tb.sp | 314 to 133 | 318 to 150 | perr_caught 1 to 1, perr_quiet 1.0e-5 to 2.0e-5 | 1, 5.7e-6 to 9.3e-6 | 0.05 |
| cp_tb.sp | 164 to 25 | 112 to 19 | none (cp_mismatch_pct 0.520 to 0.519) | (1.287 to 1.287) | |
| pkdet_tb.sp | 152 to 72 | 112 to 54 | pkdet_trip 0.2275 to 0.2275 % | 0.1345 to 0.1345 | 0.11 |
| cp_bias, ldo, lf | 3.3 to 2.5 | 2.4 to 2.3 | ldo_noise 31.79 to 31.79 nV/rtHz | unchanged | 0.075 |
| spur, three runs | 149 to 112 | 125 to 89 | ref_spur -82.28 to -82.04 dBc | -79.69 to -79.58 | 3.9 |
| budget, seven runs | 323 to 156 | 309 to 170 | jitter 0.3257 to 0.3251 ps | 0.3109 to 0.3105 | 0.10 |
| all | 1361 to 734 | 1245 to 701 | | | |

  pfd_tb's 40 ps step leaves every perr figure at 0 or 1 within 2e-5 and moves the printed pulse widths by up to
  9 ps (dn_width_p1ns 174.7 to 180.9 ps at tt) and the reset pulse by 0.5 ps. The spur's lock run at 10 ps against
  5 ps moved the pump's on-times by 0.2 ps at tt and 0.3 ps at ss_cold. vco_isf at 4 ps against 2 ps moved the
  VCO's frequency by 5 MHz and its supply pushing by 0.5 %. At ss_cold pkdet_tb at 8 ps moved the trip by 0.098 %,
  too near its 0.11, so it keeps 4 ps. The decks come to 54 % of their CPU at tt and 56 % at ss_cold, short of
  half. startup_vco is now the largest.
- **LR-1's figure is not converged in its time step (open).** At tt startup_vco_freq reads 2.160, 1.547 and
  1.091 MHz at 25, 12.5 and 6.25 ps (the last 385 CPU seconds), against a tenth of its margin of 0.22 MHz. From
  12.5 to 6.25 ps both of its runs move about 45 MHz and their difference 0.46 MHz, so the step's error cancels
  only to about 1 %, not fully as the deck assumes. The row is met at every step tried. The step stays at 12.5 ps
  for now, since a finer one at least doubles the deck's CPU.

### The loop bench's lock start

At tt the lock start ran two probes of 65 ns (vctrl 0.6537 V read 0.133 % fast, 0.6196 V read -0.015 %) and a lock
run of 106 ns, each saving every node on the default solver. The lock row is set by how the start settles, so
neither the pre-roll nor the probes were shortened. In the probe window (28 to 65 ns) the feedback period still
grows by about 0.6 ps a cycle, because the varactor gates relax towards vbv through their 55 kOhm resistors (about
45 ns after the oscillation starts), and the lock run's offsets carry the same drift (0.4 to 34.9 ps over the ten
cycles). Two hand-started variants moved lock_phase_error_ps by more than a tenth of its margin:

| variant | corner | before | variant |
|---|---|---|---|
| lock run resumed from an ngspice snapshot at the end of the second probe (65 ns, same vctrl) | tt | 34.85 | 53.31 |
| first probe stopped at 48 ns, its window's period extrapolated from its first two periods | ss_hot | 14.28 | 20.61 |

The extrapolation read the first probe's error 0.0006 % high at tt but 0.0098 % high at ss_hot, so the second
probe landed at -0.0197 % instead of -0.0086 %. Where the last probe lands inside the 0.02 % tolerance moves the
lock row by several ps. Every run therefore starts from the deck's .ic lines, and the Newton steps are those of
whole probes.

Fix: the lock deck saves only the vectors that the bench reads and uses KLU. Over a 30 ns probe the feedback edges
moved by 1 fs or less against the default solver. The figures below come from a driver that ran presets, the curve
and fit and the settling run once per corner and then `loop.lock_runs`, on main's code (0711382) and on this
change. They are hand-started runs, not sign-off figures. The machine was shared with other runs, and one deck's
CPU varied by up to a quarter between runs, so the CPU figures are rough.

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| lock start vctrl (V) | 0.619586 | 0.619582 | 0.668664 | 0.668664 |
| lock_cycle0 to 4_offset_ps | -0.63, 0.43, 2.21, 4.75, 7.83 | -0.62, 0.44, 2.22, 4.75, 7.84 | -10.47, -9.89, -8.83, -7.19, -5.09 | same |
| lock_cycle5 to 9_offset_ps | 11.49, 15.75, 20.97, 27.38, 34.85 | 11.50, 15.76, 20.98, 27.39, 34.86 | -2.42, 0.72, 4.40, 8.90, 14.28 | same |
| lock_phase_error_ps | 34.85 | 34.86 | 14.28 | 14.28 |
| power_mw (every block within 0.001 mW) | 35.79 | 35.79 | 29.67 | 29.67 |
| CPU of the op, probes and lock run (s) | 4, 296, 277, 396 | 3, 187, 195, 447 | 4, 228, 278, 444 | 3, 195, 189, 420 |
| CPU of the lock start (s) | 974 | 832 | 954 | 807 |

The probes take about a third less CPU, and the lock run, on which KLU and the shorter save list act least, about
the same (345 to 447 s on this change in three runs at tt, against 386 and 396 s before). The half that was aimed
at is not reached. It needs a settled start (for example the varactor gates started at their bias under
oscillation) and a lock start that does not depend on where the last probe lands, which moves the lock row and is
the designers' decision. Note that ngspice-45 crashes (signal 11) on snload of a snapshot saved under KLU, so a
lock run resumed from a probe's snapshot must keep the default solver.

### The model check's transistor runs

The two transistor runs of the model check cost about 15 CPU minutes each in the sign-off. The frequency step
simulated 2.5 µs of response at a 25 ps maximum step, although at tt its worst difference comes 0.26 µs after the
step and the response has settled within 1.5 % of its final value by 1.2 µs. The phase step ran 0.5 µs after
its step at 5 ps, and its response is within 5 % of its peak of zero by 0.4 µs. The windows are now 1.2 µs and
0.4 µs, the deck saves only the four vectors it writes, and run.py prints the runs' own CPU time
(`model_check_transistor_cpu_s`). At tt both figures are unchanged.

| run at tt | model_error_pct | phase_step_error_pct | CPU of both runs (s) |
|---|---|---|---|
| 2.5 µs and 0.5 µs windows (`make model-check CORNER=tt`, 0711382, machine load about 16) | 3.029 | 4.034 | about 2100 |
| 1.2 µs and 0.4 µs windows | 3.029 | 4.034 | 1207 |
| the same, frequency step at 12.5 ps | 2.945 | | 792 (that run alone) |
| phase step at edge 16, not adopted | | 3.915 | |
| phase step at edge 16 and 2.5 ps | | 4.331 | 1379 (that run alone) |

The first row's CPU is the check's 3447 s less the pump table's 1167 s and its four step-edge runs, on a machine
with four times the load of the later rows. The later rows were run by model/check/run.py with --model-only on
that run's pump table, at commit 0711382 with this change. The check is still about two thirds of its former
cost, not the third it should be. Starting the phase step at edge 16 would save a quarter of that run, but it
moves the step and was not run at ss_cold. A 50 ps maximum step for the frequency step read 3.199 % and took as
long as 25 ps (7 minutes of wall time each, side by side), because the step control already sets most of its steps.

Two ways to give ngspice fb's edge as a breakpoint failed. An XSPICE d_osc integrates its frequency only from one
output event to the next: in a test deck a 0.2 % step of its control put every later edge 4 ps early, so it
cannot stand for the oscillator's phase. An XSPICE one-shot that draws fb's low half and ends it where the phase
and frequency predict the next edge kept the edges within 0.2 ps of the phase. Its predicted edge had to be rounded
to 1 fs, because Newton iterations moved it by 1e-22 s and ngspice stopped with "timestep too small". At a 100 ps
maximum step both runs took 1074 CPU seconds at tt, but the phase step read 15.4 % against 4.03 %. The edge is not
what needs the small step. Near lock the charge per cycle depends on the whole PFD reset and pump pulse, and in
55 ns runs of a 20 ps step at edge 2 the 100 ps run read the first cycle's change of vctrl 20 % low against 5 ps.
Extra breakpoints every 10 ps from 60 ps before to 700 ps after each reference edge brought that within 0.7 % at
46 % of the 5 ps run's CPU. The full phase run with them stopped at 0.616 µs with "timestep too small", so
neither deck was kept.

### The model check's steps paced over the edges
- **The transistor runs held their maximum step (25 ps, 5 ps for the phase step) over the whole cycle**, while the
  PFD and pump switch only near each reference edge. Fix: model/check/step.sp paces the step with the pump-charge
  deck's dummies from 300 ps before each reference edge to 800 ps after it, at 10 ps for the frequency step and
  5 ps for the phase step, with 50 and 25 ps elsewhere. Figures at tt (model/check/run.py --model-only on one pump
  table, design runs): 25 ps uniform and 5 ps uniform gave model_error_pct 3.029 and phase_step_error_pct 4.034;
  the paced runs 3.010 (10/50 ps) and 4.053 (5/25 ps); halved (2.5/12.5 ps, both) 2.985 and 4.174, so halving
  moves them 0.03 and 0.12 points against a tenth of the margin, 0.6. The frequency step's run took 386 CPU s
  paced, and both runs together 990 s at 5/25 ps, against about 1207 s with the shorter windows alone.

### The VCO slice's reading windows
- **Every level of a swept tuning curve held 10.5 ns, two 5 ns windows at a 4 ps step**, so each of the VCO
  bench's two chains ran 2053 ns at ss_cold, and the bench took 20.9 CPU minutes there. Fix (6f12f0f): the
  windows are 2.5 ns and a level holds 5.5 ns (0.5 ns for the step, then two windows). The settled-point test of
  LR-3 bounds a drift rate, so its tolerances halve with the window, to 0.5 MHz and 0.5 % between the last two
  windows. A window still holds 10 zero crossings, the dead test's count, down to 4.0 GHz, and the slowest band
  reads 4.26 GHz (ss_hot). The first level after a band switch holds 17.5 ns in place of 15 ns. At ss_cold the
  switch from band 3 to band 4, where three bank bits move, left 1.3 MHz between the windows ending 12.5 ns after
  it and 0.4 MHz at 15 ns, and a level that fails is rerun alone for 100 ns or more.
- **The start (100 ns) and the tail steps' 80 ns holds stay.** At ss_cold the frequency still moved 0.35 to
  0.5 MHz every 10 ns at their ends (the start relaxes with 45 to 85 ns there), so a shorter hold would read
  another point. The calibration holds are the sequencer's own (24 ref/2 cycles) and stay too.
- **The shorter window reads the same frequency.** On the waveforms of the run before (kept with
  `GIELO_KEEP_WAVES=1`), the 2.5 ns and the 5 ns readings that end at the same instant agree within 0.067 MHz on
  all 352 swept levels, within 0.125 MHz on the drift cases' 42 levels and within 0.092 MHz on the tail steps.
- **The shorter level makes the curves lag more.** Each vctrl step couples into the varactor gates, which relax
  through 61 kOhm with about 33 ns, and the staircase now climbs twice as fast. In the run after, the points
  moved by up to 1.15 MHz (0.41 MHz rms), the bands swept upwards lower and those swept downwards higher, most
  where the curve is steepest. Every figure stays within a tenth of its margin (table below).
- **The drift cases keep 10.5 ns levels.** At 105 °C the ss_cold lock point of band 5 lies where the curve
  flattens, and its Kvco moves about 5 MHz/V for each MHz of reading there. With 5.5 ns levels the drift row read
  59.4 MHz/V against 56.64 (drift.run on the VCO bench's calibration, design run), so the drift cases take the
  new windows at the end of 10.5 ns levels, which gives 56.61. Their decks stay the same.
- **The two points that reran before now pass in the chain** (bands 4 and 12 at 0.30 V, the first levels after
  the switches where three bits move), and read 2.5 and 2.7 MHz above their reruns. A rerun starts from its own
  kick, and at 100 ns it was still rising 0.2 MHz every 5 ns (band 4: 4.97131 GHz at 25 ns, 4.97897 GHz at
  100 ns), so the chain's reading is the nearer to the settled one.

Before is 0897511 and after is 6f12f0f, each `GIELO_WORKERS=2 make drift CORNER=...` in this worktree (the VCO
bench, then the drift cases). At tt the before run used 0897511's sim/vco_sweep.py and sim/drift.py on the same
tree. The ss_cold runs kept their waveforms (`GIELO_KEEP_WAVES=1`). Other helpers' simulations shared the
8 cores throughout, so the CPU figures carry some of their load. The tenth of the margin is that at ss_cold.

| figure | tenth of the margin | ss_cold, before | ss_cold, after | tt, before | tt, after |
|---|---|---|---|---|---|
| vco_fmin_ghz (row vco_fmin, ≤ 4.8 GHz) | 0.050 | 4.30077 | 4.30119 | 4.47491 | 4.47515 |
| vco_fmax_ghz (row vco_fmax, ≥ 5.0 GHz) | 0.052 | 5.51603 | 5.51621 | 5.57899 | 5.57918 |
| band_overlap_min_pct (row band_overlap, ≥ 30 %) | 2.16 | 51.61 | 51.2 | 57.5 | 57.87 |
| swing_min_v (row swing_min, 0.7 to 1.2 V) | 0.017 | 0.8735 | 0.8735 | 0.8447 | 0.8448 |
| swing_max_v (row swing_max, 0.7 to 1.2 V) | 0.024 | 0.963 | 0.963 | 0.9242 | 0.9242 |
| tail_cal |  | 0 | 0 | 0 | 0 |
| tail_cal_band04 |  | 0 | 0 |  |  |
| tail_cal_band05 |  | 0 | 0 |  |  |
| tail_cal_band06 |  | 0 | 0 | 0 | 0 |
| tail_cal_band07 |  | 0 | 0 | 0 | 0 |
| tail_cal_band08 |  | 0 | 0 | 0 | 0 |
| tail_cal_band09 |  |  |  | 0 | 0 |
| tail_cal_band10 |  |  |  | 0 | 0 |
| tail_cal_band11 |  |  |  | 0 | 0 |
| kvco_lock_min_mhz_per_v |  | 184.9 | 183.5 | 184.3 | 184.3 |
| kvco_lock_max_mhz_per_v |  | 235.4 | 235.3 | 216.3 | 215.5 |
| reserve_below_min_mhz |  | 22.46 | 22.13 | 30.66 | 30.71 |
| reserve_below_worst_fref_mhz |  | 151.8 | 151.8 | 152.2 | 152.2 |
| reserve_below_worst_band |  | 6 | 6 | 8 | 8 |
| reserve_above_min_mhz |  | 52.15 | 51.83 | 43.27 | 42.99 |
| reserve_above_worst_fref_mhz |  | 154 | 154 | 150.3 | 150.3 |
| reserve_above_worst_band |  | 6 | 6 | 10 | 10 |
| lock_points_unreachable |  | 0 | 0 | 0 | 0 |
| drift_lock_kvco_min_mhz_per_v (row drift_kvco, ≥ 60 MHz/V, unmet at ss_cold) | about 0.5 | 56.64 | 56.61 | 151.1 | 151.1 |
| drift_swing_min_v (row drift_swing_min, ≥ 0.7 V) | 0.0005 | 0.7049 | 0.7049 | 0.7307 | 0.7307 |
| drift_swing_max_v (row drift_swing_max, ≤ 1.2 V) | 0.025 | 0.9522 | 0.9521 | 1.1 | 1.1 |
| settle_df_max_mhz (tolerance 1 MHz before, 0.5 after) |  | 0.359 | 0.216 | 0.627 | 0.243 |
| settle_dswing_max_pct (tolerance 1 % before, 0.5 after) |  | 0.0657 | 0.13 | 0.207 | 0.0835 |
| unsettled_points |  | 0 | 0 | 0 | 0 |
| rerun_points |  | 2 | 0 | 1 | 0 |
| dead_points |  | 0 | 0 | 0 | 0 |
| vco_bench_core_min |  | 20.94 | 13.35 | 22.16 | 14.22 |
| vco_bench_wall_s |  | 656.9 | 430.4 | 721.8 | 469.7 |
| drift_core_min |  | 2.785 | 3.001 | 22.09 | 24.16 |
| drift_wall_s |  | 85.22 | 93.09 | 835.7 | 912.3 |
| `make drift` wall (minutes) |  | 12.38 | 8.74 | 25.97 | 23.04 |
| `make drift` user CPU (minutes) |  | 23.67 | 16.32 | 44.11 | 38.25 |

The VCO bench fell from 20.9 to 13.4 CPU minutes at ss_cold and from 22.2 to 14.2 at tt, and no point became
unsettled or reran. The drift cases' decks are the same before and after, so their CPU time moved only with the
load. At tt they take 22 to 24 CPU minutes, because tt calibrates at both temperature extremes, and the
calibrations, the two search runs and the six moved runs cost about 100 CPU seconds each.
The loop bench's calibration and curve and the ripple bench's short curve take the same windows and levels
from sim/vco_sweep.py, and were not rerun here.

### The ripple bench's oscillator and delay runs

At tt the bench took 8.24 CPU minutes and 419 s of wall time on 0897511 (`GIELO_WORKERS=2 signoff sim
signoff/gielo.toml ripple --corner tt`, with each run's CPU added). The oscillator run took 255 s of it (1.15 µs
of the slice at a 4 ps step), the lock point 162 s (the calibration, four band-search points and the short curve,
all runs of sim/vco_sweep.py), the two delay runs 70 s (40 ns each at 1 ps on the default solver), the taps' .ac
5 s and the pump and filter 2 s. Each ngspice run's own CPU time now comes from its rusage (`gielo_sim.RUNS`), and
the bench prints it by part (`ripple_osc_cpu_s`, `ripple_lock_cpu_s` and so on) with a line for every run.

- **The oscillator's read started before the slice had settled.** After the start from the operating point the
  tank's frequency relaxes with about 50 ns at tt (0.36 MHz high at 150 ns, 20 kHz at 300 ns, 4 kHz at 400 ns)
  and more slowly at ss_cold, and the fit's quadratic drift term does not take that up. Over a settled period the
  quadratic term took up part of the displacement's 2 and 3 MHz terms (about 70 fs) instead, so the figure moved
  by up to 0.4 ps with the window's start. Holding every AC-coupled gate of the VCO (varactors and both pairs) at
  its bias through 2 kΩ for the first 40 ns did not shorten the relaxation. At 100 ns the tank, those gates,
  pkdet's inputs and the divider loads still carry a differential offset of 6 to 14 mV from the start, and its
  source was not isolated. Fix: the read starts at 600 ns and covers exactly one ripple period, and the fit takes
  a line, the 1 MHz sine and its 2 and 3 MHz harmonics. The bench prints `osc_settle_change_pct`, the phasor's
  change when relaxation terms of 25, 50 and 100 ns are added to the fit.
- **The 4 ps step read the phasor 5 % high.** Against 2 ps, 4 ps read the open-loop share 4.6 % high while 6 and
  8 ps read it 1.3 % low. The step slows the tank (23 MHz at 8 ps), which enters the modulation only through the
  mean frequency, by 0.5 %. The deck now steps at 8 ps. Halving it moves supply_jitter by 0.16 ps at tt, 1.1 % of
  its value (a tenth of its distance to the limit is 1.4 ps), and 8 ps lies within 0.02 ps of 2 ps. At ss_cold,
  read from 1000 or 1400 ns in 2.4 µs runs, 4 ps against 8 ps moves supply_jitter by under 0.1 ps and the
  open-loop share by 4.7 % (23.30 against 22.25 ps), as at tt, and leaves three times the fit residual (50 against
  17 fs). No 2 ps run was made at ss_cold.
- **The delay runs were longer and finer than their reading needs.** The lanes' edge shifts settle within
  0.006 ps by 18 ns and fb's first edge at 4 ns already reads within 0.005 ps, while both runs went on to 40 ns at
  1 ps. Fix: fb is read from 8 ns, the lanes from 18 ns, and the runs stop at 28 ns (23 lane edges and at least two
  fb edges). An edge within 0.5 ns of the end is left out, because its partner in the other run can fall past the
  end (a first try at 27 ns stopped on that). The deck uses KLU and a 4 ps step.

Step at tt, read from 400 to 1400 ns with the new fit. supply_jitter is recombined with that run's delay ripples
and loop transfer. CPU is of one run alone, on a shared machine.

| step | tank frequency (GHz) | oscillator, open loop (ps pp) | modulation (kHz) | supply_jitter (ps) | fit residual (fs) | CPU (s/µs) |
|---|---|---|---|---|---|---|
| 2 ps | 4.9042 | 16.31 | 251.3 | 14.65 | 4.4 | 421 |
| 4 ps | 4.8991 | 17.06 | 262.6 | 14.48 | 11.5 | 216 |
| 6 ps | 4.8920 | 16.11 | 247.6 | 14.63 | 10.5 | 166 |
| 8 ps | 4.8817 | 16.10 | 246.9 | 14.64 | 15.9 | 120 |
| 12 ps | 4.8516 | 15.97 | 243.3 | 14.44 | 37.6 | 101 |

The phasor against the read's start, one ripple period each, as the open-loop share and supply_jitter in ps. The
old fit is the quadratic drift term without harmonics. The 8 ps runs at ss_cold lasted 2.4 µs, the others 2.15 µs.

| read from | tt 4 ps, old fit | tt 4 ps, new fit | tt 8 ps, new fit | ss_cold 8 ps, old fit | ss_cold 8 ps, new fit |
|---|---|---|---|---|---|
| 150 ns | 13.30, 14.87 | 16.42, 11.80 | 15.37, 12.38 | 29.42, 57.92 | 22.96, 64.20 |
| 400 ns | 16.95, 14.25 | 17.06, 14.48 | 16.10, 14.64 | 21.74, 59.67 | 21.53, 59.94 |
| 600 ns | 16.94, 14.30 | 16.93, 14.49 | 16.06, 14.64 | 21.70, 59.85 | 22.13, 59.75 |
| 1000 ns | | | | 22.32, 60.71 | 22.24, 59.74 |
| 1150 ns (tt), 1400 ns (ss_cold) | 17.04, 14.54 | 16.92, 14.50 | 16.06, 14.64 | 22.04, 59.22 | 22.27, 59.76 |

The delay deck at tt, 40 ns runs alone, half the difference of the +20 and −20 mV runs.

| solver, step | fb delay ripple (ps) | lane i delay ripple (ps) | CPU of a run (s) |
|---|---|---|---|
| default, 1 ps (before) | −10.4627 | −3.4465 | 35 |
| KLU, 1 ps | −10.4627 | −3.4465 | 31 |
| KLU, 0.5 ps | −10.4630 | −3.4466 | 62 |
| KLU, 2 ps | −10.4615 | −3.4462 | 16 |
| KLU, 4 ps | −10.4557 | −3.4455 | 9 |

Before and after. Before is 0897511 with each run's CPU added (`GIELO_WORKERS=2 signoff sim signoff/gielo.toml
ripple --corner tt`, and the same with `GIELO_WORKERS=1 ... --corner ss_cold` from a copy of that commit). After
is this change (`GIELO_WORKERS=1 python3 sim/ripple.py --corner tt`, the Makefile's path, and `GIELO_WORKERS=1
signoff sim signoff/gielo.toml ripple --corner ss_cold`). The after runs shared the machine at a load of about 8
on 8 cores, where the lock point's unchanged runs took up to 3 % more CPU at tt than in the before run. With one
worker the lock point and the other parts run one after the other, so the wall times are not comparable at tt.

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| supply_jitter_pp_ps | 14.88 | 14.64 | 57.49 | 59.75 |
| ripple_osc_open_pp_ps | 13.30 | 16.06 | 30.25 | 22.13 |
| ripple_osc_pp_ps (through the loop) | 10.64 | 12.85 | 22.81 | 16.69 |
| ripple_fb_delay_pp_ps | 20.93 | 20.91 | 69.88 | 69.85 |
| ripple_fb_pp_ps (through the loop) | 22.87 | 22.85 | 75.77 | 75.74 |
| ripple_lane_pp_ps | 6.894 | 6.894 | 10.35 | 10.35 |
| osc_df_khz | 204.7 | 246.3 | 465.9 | 339.6 |
| osc_settle_change_pct | | 0.043 | | 1.54 |
| ripple_osc_cpu_s | 254.9 | 226.5 | 279.3 | 222.1 |
| ripple_lock_cpu_s | 162.4 | 166.6 | 211.3 | 210.2 |
| ripple_delay_cpu_s | 70.4 | 17.5 | 69.6 | 14.3 |
| ripple_bias_cpu_s and ripple_pump_filter_cpu_s | 6.9 | 5.6 | 6.2 | 8.4 |
| ripple_cpu_min | 8.24 | 6.94 | 9.44 | 7.58 |
| ripple_wall_s | 419 (two workers) | 419 (one worker) | 569 | 458 |

The bench takes 16 % less CPU at tt and 20 % less at ss_cold, well short of the cut the plan needs. The delay runs
fell to a quarter or a fifth. The oscillator run fell by a tenth to a fifth only, because the settled read needs 1.6 µs of the
slice in place of 1.15 µs, and the coarser step pays for most of that. The lock point (sim/vco_sweep.py's
calibration, band search and short curve, unchanged here) is now the largest part, at 166 s of 416 s at tt.
supply_jitter moves by −0.24 ps at tt and +2.26 ps at ss_cold, which is the correction of the oscillator's read,
not an effect of the cut. The old read from 150 ns gave the oscillator's share 17 % lower at tt and 37 % higher
at ss_cold than the new one, so the oscillator shares in the supply-ripple note above and the supply_jitter
figures of the clean-clone sign-offs came from the old read. The feedback and lane shares, which decide the
figure, moved by at most 0.03 ps. At ss_cold osc_settle_change_pct is still 1.5 %, and the share read from 1400 ns
is 0.6 % above the bench's, so the slice's start is the open item. A settled start for it (the source of the
relaxation found, then set by .ic) would shorten the run by the 600 ns lead-in.

### The loop bench's stages at tt
- **The loop bench took 2507 CPU seconds at tt, 1104 of them in the model check.** Each stage's CPU is now
  printed from the rusage of its own ngspice runs (`run_ngspice` waits on each run with wait4, and the bench sums
  the runs under a stage's folders): calibration 173 s, settling run 382 s, lock start 432 s, top deck 416 s and
  model check 1104 s. Of the model check, the pump-charge table with the step deck's edge took 397 s and the two
  step runs 681 s (frequency step 383 s, phase step 298 s). Causes, from those runs:
  - The model check's table ran the coarse offsets −500, −300, −200 and −150 ps, which neither loop reads. Both
    steps move fb late, and at tt the offsets ran from 6 to 527 ps on the frequency step and from 3 to 27 ps on
    the phase step.
  - The search for the step deck's own zero ran four offsets, while only the two that bracket the zero are read.
  - The pump-charge runs solved with the default solver, and they and the settling run saved every node.
  - The frequency step's run (10 ps over the edges, 50 ps elsewhere) was finer than its figure needs.
- **Fix.** The model check's table keeps its coarse offsets from −100 ps up (the blocks bench's table is
  unchanged). The step deck's zero is searched from x0 − 30 and x0 − 20 ps outwards. In the sign-off of bebe1ed it
  lay 16 to 25 ps before x0, so two runs bracket it at tt, ss_hot and ss_cold and three at ff_cold and ff_hot,
  against four or more before. The pump-charge deck uses KLU and saves only its meter's current, and the settling
  run saves only what the bench reads. The frequency step runs at 20 ps over the edges and 100 ps elsewhere.
  Halving that step moves model_error_pct from 3.24 to 3.02 %, a third of a tenth of its margin.
- **Not kept.** The phase step at 10 and 50 ps read 7.57 % against 3.79 %, so it keeps 5 and 25 ps. KLU in the
  settling run moved settle_phase_error_ps from 0.024 to 0.32 ps and the lock start's vctrl by 0.06 mV, and
  lock_phase_error_ps from 34.86 to 34.56 ps. That is within a tenth of the margins, but it bought only 13 % of a
  150 ns run, and where the lock start's last probe lands moves the lock row by several ps at other corners
  (above). KLU in the step deck is kept although it saves nothing (paired 0.3 µs phase-step runs 134.7 and 133.1
  CPU s), because the runs below were made with it. Its figures are the same to the last printed digit. A save
  list in the top deck made its paired 400 ns runs 239.5 CPU s against 212.2 s without it, so the deck is
  unchanged.

Figures from `GIELO_WORKERS=2 taskset -c 6,7 signoff sim signoff/gielo.toml loop --corner tt`, before on 0897511
with the per-stage CPU added and after on this change, each run alone on two cores while other jobs used the other
six. The after run still had KLU in the settling run and the top deck's save list, so its settle and lock figures
are those of the variant above and its top CPU is that of the save list. The committed settling deck differs from
the one before only by its save list, and a 150 ns run of both wrote the same waveforms byte for byte, so the lock
start's inputs and its figures are those of the before run.

| figure (tt) | limit | a tenth of the margin | before | after |
|---|---|---|---|---|
| settle_phase_error_ps | 30 | 3.0 | 0.02393 | 0.02393 (KLU variant 0.3235) |
| lock_phase_error_ps | 100 | 6.5 | 34.86 | 34.86 (KLU variant 34.56) |
| power_mw | 60 | 2.4 | 35.79 | 35.79 |
| model_error_pct | 10 | 0.70 | 3.018 | 3.24 |
| top_reg_readback_ok | 1 | | 1 | 1 |
| top_bias_en_ns, top_ldo_en_ns | | | 61.1475, 544.416 | 61.1475, 544.416 |
| phase_step_error_pct | | 0.62 at 10 % | 3.793 | 3.793 |
| step_peak_mv, step_peak_us, step_final_mv | | | 156.5, 0.4386, 132.8 | 157.1, 0.4451, 133.3 |
| model_peak_mv, model_peak_us, model_final_mv | | | 154.9, 0.5036, 134.2 | 154.9, 0.5036, 134.2 |
| linear_error_pct, model_linear_diff_pct | | | 4.436, 5.449 | 4.686, 5.449 |
| every phase_* figure | | | | unchanged |
| pump_lock_offset_ps, pump_slope_ua, pump_slope_ratio (min, max) | | | 19.64, 71.748, 0.9095 (0.9095, 1.054) | unchanged |
| pump_step_check_pct, pump_lock_offset_step_edge_ps | | | 0.13, −1.058 | unchanged |

Every charge of the table at the offsets it keeps is the same to five digits, and one run at +20 ps gave the same
charge to ten digits on KLU with the one saved current as on the default solver with every node.

Under the other jobs' load one deck's CPU varied by up to a quarter between runs, more than this cut, and the
two bench runs came to 2507 and 2555 CPU seconds. The decks that changed were therefore also run in pairs,
before and after side by side on the same two cores.

| stage, bench run | before: CPU, wall (s) | after: CPU, wall (s) |
|---|---|---|
| calibration | 173, 173 | 179, 180 |
| settling run | 382, 768 | 372, 731 (KLU variant) |
| lock start (op, two probes, lock run) | 432, 568 | 490, 618 |
| top deck | 416, 871 | 491, 966 |
| model check | 1104, 1336 | 1022, 1349 |
| pump-charge table and the step deck's edge (runs) | 397 (30) | 286 (24) |
| the two step runs | 681, 702 | 709, 708 |
| the bench | 2507, 1510 | 2555, 1528 |

| deck, paired runs | before (CPU s) | after (CPU s) |
|---|---|---|
| the frequency step's run | 367.6 | 295.5 |
| the phase step's run, stopped at 0.3 µs | 134.7 | 133.1 |
| one pump-charge run, +20 ps | 11.53 | 8.46 |
| the settling run, stopped at 150 ns | 47.2 | 45.3 |
| the top deck, stopped at 400 ns (save list, not kept) | 212.2 | 239.5 |

The cut comes to about 200 to 250 CPU seconds a corner, 8 to 10 % of the bench: 72 s in the frequency step's run,
110 s (in the bench runs) to 165 s (from the paired run's 0.73 and 24 runs for 30) in the table, and about 15 s in
the settling run. That is far from what the plan needs. What remains is set by the phase step's run at 5 ps over
its edges, the lock start's whole-loop probes and lock run at 4 ps (50 steps a cycle), the settling run's 1.5 µs
with the logic's breakpoints, and at tt the top deck, where div2 free-runs at about 5.1 GHz from 300 ns.

At ss_cold only the model check was run (`GIELO_WORKERS=2 taskset -c 6,7 make model-check CORNER=ss_cold` on
d239725, 967 CPU s, its model check 718 s), and the frequency step again at 10 and 50 ps on that run's table
(model/check/run.py --model-only with --tmax-ps 10 --quiet-ps 50). The step deck's zero took two runs (−11 and −1
ps, zero at −6.445 ps), and the offsets ran from 0.8 to 531 ps on the frequency step and from −1.9 to 21.6 ps on
the phase step, inside the table's kept offsets. Halving the step moves model_error_pct from 3.627 to 3.712 %,
against a tenth of its margin of 0.64, and its run took 244 CPU s at 20 and 100 ps and 308 s at 10 and 50 ps. The
settling run, the lock start and the top deck were not run at ss_cold, and no sign-off was run.

### The VCO slice on the bias cell (design review CR-8): built on a branch, not taken
- **The slice takes the bias cell's outputs as ideal sources at their DC values** (sim/vco_sweep.py, `bias_op`),
  so neither the cell's output impedance nor the ripple that div2q's kickback puts on vbn_cml reaches a VCO
  figure. Tried: every run of the slice with the bias cell in it, fed from vdd18 as in gielo_core, its outputs on
  the VCO, pkdet, the LDO and the CML tails (the pump, the only block on icp_ref and vmid, left out since vctrl is
  a source there), the calibration with fast high as the sequencer holds it.
- **From the operating point the oscillator's start moves the filtered outputs.** The operating point already
  sets every bias output (no DC current flows into the varactor gates, the LDO's and pkdet's inputs or the CML
  tails), so a `.ic` on the cell changes nothing. Running, the tank's common mode sits 6 to 7 mV lower (tt,
  band 8, vmid), and the charge the varactor MIMs and pkdet's comparator take comes out of the filter capacitors
  behind 6 MOhm, which need about 20 us to recover: vbv0..2 read 2.4 to 2.8 mV low, vref_pk 2.2 mV high, the
  point 0.31 MHz high at tt. Holding the five filtered outputs at their operating point through 2 Ohm until the
  first reading's windows open fixed the first reading (within 0.04 mV); each later level of a swept run still
  carries the charge of the steps before it (at tt up to 1.34 MHz low by the 19th level, at ss_cold band edges
  and vmid readings up to 3.3 MHz off), an offset of the bench, since in lock the filters have had tens of us.
  Holding again at every level stopped both chained runs at ss_cold near 1 us with "timestep too small" (an ideal
  switch, a ramped conductance, the edges moved 30 ps off the steps).
- **It costs 2.25 times the CPU**, not the 46 % once estimated from the device count: the cell's kit resistors,
  bipolars and MIMs add 329 equations to the slice's 754. At ss_cold (`make drift CORNER=ss_cold`, 0897511 on
  sources against the branch with the cell, before the shorter reading windows):

| ss_cold | sources | bias cell |
|---|---|---|
| vco_fmin_ghz / vco_fmax_ghz | 4.30077 / 5.51603 | 4.30055 / 5.51371 |
| band_overlap_min_pct | 51.61 | 51.89 |
| swing_min_v / swing_max_v | 0.8735 / 0.963 | 0.8735 / 0.9632 |
| kvco_lock_min / max (MHz/V) | 184.9 / 235.4 | 175.1 / 234.5 |
| reserve_below_min / above_min (MHz) | 22.46 / 52.15 | 21.69 / 51.49 |
| drift_lock_kvco_min (MHz/V) | 56.64 | 56.34 |
| drift_swing_min_v / max_v | 0.7049 / 0.9522 | 0.7048 / 0.9521 |
| vco_bench_core_min / drift_core_min | 20.27 / 2.912 | 46.24 / 5.993 |

  Every row stays on the same side of its limit. Not taken: it would add more CPU (about 26 CPU minutes a corner
  in the VCO bench alone) than the reading windows saved (about 7.5), while the sign-off is still over the
  minutes a run may take, and its later levels read an offset that the sources do not. What it needs first: a
  start with the tank's running common mode set, so that the filters start charged as in lock, and a cheaper
  bias cell netlist for the slice (its start-up and trim parts, which a settled run does not exercise). Stays in
  the pending list (real_sources_slice).

### The calibration's dwell (SR-2)
- **The bench's calibration held every tail code for the sequencer's 24 ref/2 cycles** (313 ns, amp_ok read at
  each edge from 150 ns), although the detector answers sooner. Measured on the slice (band 8 at vmid, codes 0 to
  3 held 320 ns each, 0a3ff6b, a script of vco_sweep's own runs): the swing settles within 1 % in 8 ns of a step
  and within 0.5 % in 33 ns, its LR-3 reading passes from 35 ns on, and amp_ok rises 64 ns after the start at tt,
  60 ns at ss_cold (both code 0) and 211 ns after the step to code 1 at ss_hot (0.769 V, just over the trip).
- **Fix.** Each code is held 18 ref/2 cycles (235 ns, 24 ns over the slowest rise), amp_ok is watched from 50 ns
  after the step, and the run ends where it rises (vco_sweep `_calibrate`). The sequencer's verdict reads start
  at 18 cycles, so a longer hold would keep a code the logic steps past. The LR-1 deck now carries pkdet and finds
  its own code in the sequencer's timing (24 cycles a code, the four verdict reads 18 to 21 cycles after each
  step), and blocks prints startup_cal_code_match, an own row at every corner.

| run | tail code, old and new | CPU, old and new |
|---|---|---|
| VCO bench at tt, six bands (`GIELO_WORKERS=2 python3 sim/vco_bench.py --corner tt`) | 0, 0 on every band | 212, 87 s |
| band 8 at ss_hot (vco_sweep.calibrate, a script of its own) | 1, 1 | 135, 90 s |
| band 8 at ss_cold (the same) | 0, 0 | 48, 18 s |

- **The own row read 0 at tt and ss_cold, 1 at ss_hot.** The deck enabled pkdet with vco_en, as
  gielo_pll did, and loads each
  tank node with pkdet and 14 fF for div2q (the VCO bench's 35 fF less pkdet's 21). The detector's tail starts
  from 0 V while the tank builds up and vdd_vco recovers, and crosses vref_pk (0.541 V) only 243 ns after vco_en,
  7 ns after the first verdict read. So the deck passes code 0 over and ends on code 1 (0.984 V at the first
  window), while the slice, whose detector is on from its operating point, trips code 0 at 64 ns (0.883 V). The
  old calibration gave code 0 too, so the row finds a miss that was there already: after its own enable the
  detector takes longer than the 200 ns of its plan row (187 ns on pkdet_tb's ideal 0.82 V sine). A faster start
  of its tail, an enable before vco_en or a later first verdict is the designers' choice. At ss_cold amp_ok is
  still low at all four verdict reads of code 0 (236 to 275 ns), so the deck ends on code 1 there too; at
  ss_hot, where code 0 does not trip, both end on code 1. The deck's startup_vco_freq_err_mhz reads 0.000 at tt,
  2.547 at ss_cold and 1.855 at ss_hot on the deck's code, against 1.547 and 1.639 on the old deck at tt and
  ss_hot at the calibration's (blocks.startup_vco from a script of its own, 197 to 235 CPU s a run against 189).
- **Fix: pkdet on ldo_en** in gielo_pll and the deck, as the DR-6 start-up deck already had it, so that the
  detector has settled with the tank at rest before vco_en. The row then reads 1 at tt, ss_cold and ss_hot
  (codes 0, 0 and 1), and startup_vco_freq_err_mhz 2.262, 2.803 and 1.855 MHz against its 5 MHz
  (blocks.startup_vco from a script on 993b1a6, 208 to 224 s a run).

### The tuning curves' grid (SR-2)
- **Every band was read over 0.30 to 1.40 V in 50 mV steps**, 23 levels, although no lock point sits outside
  0.40 to 0.90 V and bands outside 4.8 to 5.0 GHz hold none.
- **Tried: 100 mV on all 16 bands, then the 50 mV levels of the bands in use in one more swept run.** The two
  runs disagree by up to 1.9 MHz, mostly on the second run's first band, which still relaxes from its start, so
  the 50 mV segments zigzag. At tt kvco_lock_max read 226.3 MHz/V against 215.5 and reserve_above_min 42.02 MHz
  against 42.99. Not kept.
- **Fix.** Before the curves, band 8's reading at vmid gives the bands that can reach into 4.8 to 5.0 GHz (bank
  steps of 40 to 100 MHz, half a span under 100 MHz). Those get 50 mV levels up to 1.20 V and 100 mV above, the
  rest 100 mV and the 50 mV pair about vmid, all in the same two runs. A band in use outside that guess is read
  again at 50 mV. vco_table.json stays on the uniform 50 mV grid that the real-number loop indexes, a level not
  read taken linear between its neighbours (vctrl_read lists the reads). At tt ten bands (4 to 13) got 50 mV
  levels, the six in use among them. `GIELO_WORKERS=2 python3 sim/vco_bench.py --corner tt`, 0a3ff6b against
  the fix:

| figure at tt | before | after |
|---|---|---|
| vco_fmin_ghz / vco_fmax_ghz | 4.47515 / 5.57918 | 4.47535 / 5.57945 |
| band_overlap_min_pct | 57.87 | 57.91 |
| swing_min_v / swing_max_v | 0.8448 / 0.9242 | 0.8448 / 0.9242 |
| kvco_lock_min / max (MHz/V) | 184.3 / 215.5 | 184.4 / 215.3 |
| reserve_below_min / above_min (MHz) | 30.71 / 42.99 | 30.71 / 43.00 |
| lock_points_unreachable | 0 | 0 |
| CPU of the curves | 510 s | 457 s |
| vco_bench_core_min (both cuts) / wall | 13.22 / 438 s | 10.46 / 362 s |

  Every band end moved by less than 0.6 MHz, every pair's overlap by less than 0.3 points and the Kvco region
  by 0.3 MHz/V, all far inside a tenth of their margins. The model's 64 lock points on the new table keep their
  bands, with vctrl within 0.16 mV and Kvco within 0.11 %.

## The logic's lock faults (design review CR-4, CR-5)

Each fault below was first shown by a new scenario of the logic bench on the RTL of b8b35c5, then fixed. The
bench (`make logic`, and `signoff sim signoff/gielo.toml logic --corner tt` on the branch logicfix) gave
failures = 9 of 33 scenarios on that RTL and 0 of 33 after the fixes. The four planted faults, each applied to
a copy, still fail it: search_keeps_c 4 scenarios, lock_needs_amp_ok 1, loss_ignores_count 1, bias_fast_early 33.

| scenario | b8b35c5's RTL | after the fixes |
|---|---|---|
| stale_window | no relock after stops at meter timer 219, 220 and 221 (3 of 64 phases), RUN on band 8 at 1.30 V | 0 of 64 |
| nolock_retry | no loss and no lock 120 us after hold release | loss at 13.51 us, lock at 37.3 us |
| nolock_fail | no loss, RUN for 120 us | FAIL after the third hold release |
| nolock_fail_hold | no loss, RUN for 120 us | FAIL after 12 windows |
| slip_2mhz | lock rose 12 times in 200 us, RUN | lock rose 6 times, FAIL at 118.8 us |
| count_torn | 1 read across 257 to 255, 511 across 255 to 256 | one window's count every time |
| rol_reset | no relock at 156.25 MHz, restart-on-loss 0 | relock |
| restart_twice | no restart | restart and lock |
| ref_lost_cal1 | first calibration kept tail 0 (1 trips first), 4.63 MHz off at the first window | tail 1, 0.38 MHz |

- **A stale window was read as the first band of a search (CR-4).** With the table 250 MHz low, so that the
  loop locks on band 4, the reference was stopped for 5 us at each meter phase from 208 to 15. Cause: the window
  across the stop closed as the new search's start reached the meter. A snapshot returning in the start's cycle
  was stored ahead of it, and a result registered one cycle earlier was read in the search window's first cycle.
  Fix (gielo_meter): start drops the store of its own cycle, and valid and dead read low while start is high.
  Each half is needed, since without the masking phases 220 and 221 still failed. Scenario stale_window.
- **A loop that never locked sat in RUN with no flag (CR-5).** The oscillator was set 80 MHz off at hold release,
  beyond the loop's 65 MHz of range. Cause: loss of lock was gated by lock. Fix (gielo_seq): the fourth window in
  RUN without lock, counted from hold release or from the last loss, is a loss of lock, and the third loss in a
  row without lock ends in FAIL (hold on, the sticky loss flag set, amp_fail and fb_dead clear). Scenarios
  nolock_retry (offset at the first hold release only, restart-on-loss on), nolock_fail (offset at every hold
  release) and nolock_fail_hold (the same with restart-on-loss off).
- **The running sum restarted at each lock (CR-5).** With restart-on-loss off and the oscillator railed 2 MHz fast
  with perr live, lock rose in each quiet stretch of the phase error from a sum of 0. Cause: the sum was cleared
  at every rise of lock and ran only in lock. Fix (gielo_seq): the sum starts when the loop closes in RUN and is
  kept across lock changes, and lock rises only with it within ±2. The run's windows start at that moment too,
  so that no window reaches back into the hold. Scenario slip_2mhz.
- **COUNT_LO and COUNT_HI read torn across a refresh.** The reader read COUNT_LO before a new count reached
  reg_clk and COUNT_HI after it. Cause: both halves read the live status word. Fix (gielo_regs): the count is
  copied only while the address is neither COUNT_LO nor COUNT_HI, so a reader steps to another address between
  two readings. Scenario count_torn, which also checks the next reading gives the new count.
- **Restart-on-loss read 0 until the first handshake.** Without reg_clk it read 0 for ever, so a reference step
  from 150 to 156.25 MHz left the loop in RUN. Cause: the control bundle's receiving register reset to 0. Fix
  (gielo_bundle, gielo_logic): the bundle resets to the registers' reset values. Scenario rol_reset.
- **Two restart writes in one handshake cancelled.** Cause: a restart is a toggle, and both toggles fell into one
  word of the control bundle. Fix (gielo_bundle, gielo_regs): the bundle tells the registers when it takes a
  word, and a restart written before the last one was taken is merged into it. Scenario restart_twice, whose
  writes fall 40 ns apart just after the bundle has taken a word.
- **A reference lost in the first calibration skipped the wait for the varactor bias (LR-1).** The reference
  was stopped for 0.6 us six ref/2 cycles after vco_en. Cause: on the reference's return the sequencer went to
  the search, whatever state it was lost in. Fix (gielo_seq): a reference lost in the first calibration runs the
  calibration again from code 0, with bias_fast high its full 96 cycles after the restart. Scenario
  ref_lost_cal1.
- **Bench: CODES read 300 ns after a tail override still gave the old tail.** Cause: the override and the status
  each cross a four-phase handshake. Fix (bench): read after 1 us. The bench also reaches bands 0 and 15
  (band_end_0, band_end_15), DR-1 at band 3 as c + 1 and band 12 as c (dr1_b3, dr1_b12), the tail and hold
  overrides (tail_override, hold_override) and the read-back of every writable register (reg_readback), all of
  which passed on the old RTL as well, and it names states by the RTL's own enumeration.

The real-number loop at ss_cold (`python3 model/rnm/run.py` on the vco_table.json and loop_params.json of the
sign-off of 511b9e5, 53 s wall) gave that sign-off's figures exactly with the changed RTL: lock_time_us 28.07 at
150.1 MHz, lock_time_min_us 22.25, cold_start_no_lock 0 and lock_flag_early_count 15, with the same band and
tail and the same lock time at all 64 references. A clean cold start meets none of the changed paths. The other
corners, the co-simulated settling run and the logic's flow were not run (the synthesised logic grew from 1652 to
1758 generic cells in Yosys).

## The measurement code's own tests (design review CR-9)

- **Readers that stopped with a library's error, not the bench's.** tests/ fed each reader a missing, empty,
  one-column and garbled file. sim/loop.py's phase-error pairing with no feedback edge raised numpy's ValueError,
  model/check/run.py's transistor wave of the wrong shape an IndexError, its real-number wave a FileNotFoundError
  or ValueError, and doc/results_table.py a KeyError on a garbled values.csv. main_guard still failed the benches,
  so no figure came from them, but the message named no cause. Fix: each reader checks its input and raises the
  bench's error (the results table its own one-line error).
- **The results table's worst sample of a row with two limits was its largest.** A sample under the lower limit
  was not shown. No row with samples has two limits today. Fix: the sample nearest or beyond either edge.
- **A fresh clone's `make datasheet` stopped with a traceback** when matplotlib was missing. Fix: the README's
  set-up installs numpy and matplotlib, `make check-python` and the plotting code stop with a one-line error
  naming the install command, and CI builds the datasheet of its own run into build/datasheet.

## One bench a corner (design review SR-2)

- **The blocks, loop and ripple benches each calibrated, searched and measured the pump at the same corner.**
  The loop and ripple benches ran their own calibration, search points and curves, the model check a second
  pump-charge table, and the loop and ripple benches their own filter and pump decks. Fix: one process a corner
  (`sim/corner.py`, signoff's bench loop). The VCO bench's calibrations, its readings at vmid and its curves
  feed the drift cases, the loop's presets and 100 mV fit, and the ripple's lock point (its 50 mV levels within
  100 mV of the guess). One pump-charge table, at the loop fit's lock voltage, feeds the model and the model
  check. Stages that do not wait on each other run side by side, and each prints its CPU.
- **The one table moved pump_slope_ratio by more than a tenth of its margin at tt.** It now reads 0.8952, against
  0.8816 at the lock voltage of 156.25 MHz, because the table sits at 0.6545 V on band 8, not on band 4. Every
  other row moved by less than a tenth of its margin.

Before: the README's clean-clone sign-off of a4db067 (blocks, loop and ripple benches at tt). After:
`signoff sim signoff/gielo.toml loop --corner tt` on fb46ab5, beside three helpers' runs. It took 23.8 minutes
and 80 CPU minutes (loop_cpu_s 4817 s), its drift cases ending last at 23.8 minutes.

| row (tt) | before | after | row (tt) | before | after |
|---|---|---|---|---|---|
| vco_fmin, vco_fmax (GHz) | 4.475, 5.579 | 4.4752, 5.5792 | settle (ps) | 0.06855 | 0.1507 |
| band_overlap (%) | 57.87 | 57.87 | lock, lock_typical (ps) | 35.5 | 35.24 |
| swing_min, swing_max (V) | 0.8448, 0.9242 | 0.8448, 0.9242 | model_check (%) | 3.229 | 3.36 |
| loop_bw_min, loop_bw_max (MHz) | 1.789, 2.214 | 1.7956, 2.223 | pump_slope_ratio | 0.8816 | 0.8952 |
| phase_margin (deg) | 62.63 | 62.642 | supply_jitter (ps) | 14.64 | 14.74 |
| jitter (ps) | 0.4177 | 0.41698 | cold_start (us) | 27.8 | 27.79 |
| ref_spur (dBc) | −81.74 | −81.737 | power (mW) | 35.79 | 35.79 |

The own rows vbv2_headroom, perr_*, startup_*, hold_*, pkdet_trip, ldo_noise, top_readback and drift_* read the
same to four digits.

## The lock run on its biased pump (design review SR-1)

- **The ten counted cycles ran on an unbiased pump.** `sim/loop_lock.sp` raised cp_en half a reference period
  before the first counted edge, and RF and CF (about 1.4 µs) held the UP source's gate at vdd18 through all ten
  cycles. The pump drew 36.7 of its 198.5 µA, and lock_phase_error_ps read the oscillator's free drift. Fix: the
  pump is enabled from the operating point, and each feedback edge of the probe before the first counted one gets
  a reference pulse the settled offset before it. hold was not used, because it ties vctrl to vmid (0.648 V at
  tt, against a lock start of 0.619 V). The bench stops with an error unless the pump's UP and DN currents over
  the counted cycles are within 5 % of `sim/cp_bias_tb.sp`'s.
- **With the pump on from the operating point, DN ran until the first reference edge.** fb is high at the
  operating point, and the PFD's DN latch came up armed, so DN conducted from 0.15 to 4.3 ns (265 fC). vctrl fell
  160 mV, and the counted offsets read 168 to 198 ps (run of 44ee7ad). Fix: `.ic` on the PFD's latches in their
  state between pulses.

The lock stage at tt was run alone (the script imports `sim/loop.py` and calls `lock_runs`) on the fit and
settling run of a full `GIELO_WORKERS=2 python3 sim/loop.py --corner tt` at 0a3ff6b. That full run gave the
figures of a4db067 again. The pump now draws its biased current, but the offsets still follow the oscillator's
start-up drift (about 0.6 ps a cycle, from the varactor gates), which the 2 MHz loop cannot take out in ten cycles.
The pump's net charge rises from −0.65 to +1.41 fC over the ten cycles and crosses zero at 11.6 ps, the pump's own
lock offset with the real feedback edge, so every cycle's charge pushes the offset towards it.

| figure at tt | before (0a3ff6b, as a4db067) | after (lock stage at fd8e7ee, again at 52b18a2) |
|---|---|---|
| lock_cycle0 to 9_offset_ps | −0.43, 0.67, 2.48, 5.08, 8.24, 11.96, 16.25, 21.56, 27.97, 35.5 | 2.20, 3.70, 5.84, 8.57, 11.76, 15.36, 19.38, 23.63, 28.03, 32.54 |
| lock_phase_error_ps | 35.5 | 32.54 |
| lock_preroll_offset_err_ps (six pre-roll edges against the settled offset) | | 1.78 |
| lock_pump_up_ua, lock_pump_dn_ua (biased: 68.66, 68.74) | | 68.52, 68.57 |
| lock_pump_bias_err_pct | | 0.24 |
| lock_pump_slope_ua, lock_pump_lock_offset_ps (from the waves of the run at 52b18a2) | | 67.8, 11.6 |
| lock_pump_restoring_cycles | | 10 of 10 |
| power_mw, power_cp_mw | 35.79, 0.0661 | 36.12, 0.3952 |

At ss_cold a full run at c94799c (`GIELO_WORKERS=2 python3 sim/loop.py --corner ss_cold`) gave
lock_phase_error_ps 33.78, against 47.48 in the sign-off of a4db067. The offsets ran from −9.43 to −33.78 ps with
the pre-roll within 2.07 ps of the settled offset, the pump's currents 60.03 and 60.25 µA against 59.95 and
60.18 µA biased (0.13 %), and all ten charges net DN (−0.54 to −2.31 fC) below the pump's own lock offset of
−1.86 ps (slope 72.4 µA). power_mw read 30.15 and power_cp_mw 0.326.

## The detector's reference and the VCO slice on the bias cell (design review SR-6, CR-8)

- **pkdet_trip read 0.04 % at ss_hot with vref_pk one tap low.** pkdet_tb.sp fed vref_pk from 0.30 vdd18, so a
  slip of RF1 and its fast switches from t30 to t20 in bias.sch (vref_pk 0.345 V at ss_hot) reached no row. Fix:
  the deck takes vref_pk from the bias cell with the idle pump on icp_ref (with icp_ref open the operating point
  put vref_pk at 0.19 V). With bias_fast low from the start, the detector's start left 3 to 5 mV on CF1 behind
  RF1 (24 us) and the trip read 3.69 % at ff_hot. The sequencer holds bias_fast high through the detector's
  start (pkdet on ldo_en), so the deck does too, until 150 ns. With the slip on a copy the deck reads 16.6 % at
  ss_hot and stops on its failed trip measure at tt (amp_ok high before the ramp).

| pkdet_trip_err_abs_pct | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.30 vdd18 source (0a3ff6b) | 0.23 | 0.04 | 0.13 | 0.77 | 1.87 |
| bias cell, fast low (3b81bb9) | 1.62 | 1.47 | 0.83 | 1.75 | 3.69 |
| bias cell, fast high to 150 ns | 1.04 | 1.16 | 0.61 | 0.82 | 2.71 |

  Runs: `python3 sim/run_deck.py sim/pkdet_tb.sp --cells pkdet,bias,cp`, 485 to 668 CPU s a corner on the cell
  against about 67 on the source.
- **Not taken: detector_tb.sp and the VCO slice on the cell, for their CPU.** A detector sample costs 198 s on
  the cell against 24 s (about 100 CPU minutes more for pkdet_sigma's 30). The slice with the cell and the idle
  pump in every transient costs 3 times as much: steps (5014 in 20 ns at tt) and iterations stay, but the
  equations grow from 752 to 1719 (cell 331, pump 636) and the device load from 3.3 to 10.5 s. Of the cell, a
  res_xhigh_po costs 8.3 us a load (the kit's body resistance is an expression), a kit MOSFET 1.7 us and a
  res_high_po 0.06 us. Its 13 res_xhigh_po are single resistors, so no string could be drawn shorter. The later
  levels of a swept run carry the charge of the steps before them (the start pulls vbv0..2 7.5 mV low), but
  every offset stays under a tenth of a margin:

| band 8, tail 1 | sources | bias cell |
|---|---|---|
| tt, 23-level curve: CPU (s), offset (MHz) | 56.9 | 167.1; +0.09 first, −0.29 to +0.20 later |
| ss_cold, the same | 50.8 | 172.2; −0.86 first, −2.19 to −0.34 later |
| tt calibration: CPU (s), code, frequency, swing | 33.2; 0, 4.89913 GHz, 0.88344 V | 105.9; 0, 4.90030 GHz, 0.88361 V |

  Kvco at vmid moves 1.3 % at ss_cold (199.1 to 196.5 MHz/V). Runs: vco_sweep `curve` and `calibrate` on
  0a3ff6b against 3b81bb9 (branch realsources, not merged).

### The pre-roll's reference pulses at ff_hot (SR-1)
- **The lock run stopped at ff_hot in the clean-clone run of 1a3224b**: "the pre-roll reference edges do not fit
  one pulse each". The dividers' start put the probe's first two feedback edges 3.26 ns apart, under the half
  period of a pre-roll pulse. Fix: a pulse is half a period long, or half the time to the next edge, at least
  200 ps. The lock stage alone at ff_hot, on that run's fit and settling run, then read 16.50 ps, the pump's
  currents 0.35 % from the biased pump's and 10 of 10 cycles restoring.
- **The lock stage waited for the block decks** for the biased pump's currents, which it reads only after its
  run, and the pkdet deck on the bias cell (about 10 CPU minutes) ended last among them. Fix: the stage reads them
  when its lock run has ended, and the block decks all run side by side.

## The sign-off on CI's machine (d7363b2)
- **CI failed on d7363b2 (the code of fc42d21) after 5183 s: SIGNOFF FAIL gielo, failed: spec.** Here the
  clean-clone run of fc42d21 had passed in 3510 s. The part of CI's output on record names no row. Every ngspice
  run had a wall-clock time-out, 3000 s for most decks, and with five corners side by side on 8 cores the pkdet
  deck on the bias cell ran 1648 to 2282 s of wall time for 589 to 797 CPU s. At CI's pace that run passes 3000
  s. Fix: one hang guard of 7200 s for every ngspice run and model process (`gielo_sim.HANG_S`), past CI's own
  stop, and a run's length set by its stop time and steps alone. The pkdet deck leaves the idle pump off the bias
  cell's icp_ref and vmid. That moved no figure and halved its CPU:

| pkdet_trip_err_pct | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cell with the idle pump, CPU s (clean-clone run of fc42d21) | 1.0424, 691 | 1.1636, 614 | 0.6130, 589 | 0.8221, 769 | 2.7080, 797 |
| cell alone, CPU s | 1.0424, 341 | 1.1637, 322 | 0.6130, 300 | 0.8220, 381 | 2.7079, 407 |

  Runs: `python3 sim/run_deck.py sim/pkdet_tb.sp --corner C`. vref_pk at 280 to 300 ns moved by under 2 uV.
- **Not taken: vref_pk replayed from a run of the cell alone.** The cell at its own time scale (6 s) and the
  detector on its waveform (80 s) read the trip 0.37 % low at tt and 0.31 % low at ff_hot. The detector's
  comparator input (MP5, 32/2) puts its start's charge on CF1, and a replay leaves that out.

## The PFD's reset pulse (design review SR-7)
- **No row read the reset pulse.** pfd_tb.sp printed 145.6 (ff_cold) to 248.5 ps (ss_cold) in the clean-clone run
  of fc42d21, against the plan's 120 to 250 ps. Fix: own row pfd_reset_pulse on the bench `pfd`, the PFD's deck
  moved out of the loop bench with the rows perr_caught and perr_quiet (136 CPU s at ss_cold). The planted slip,
  xrd3 drawn as clkinvlp_2, reads 403.2 ps at ss_cold (`python3 sim/pfd.py --corner ss_cold` on a patched
  copy). The 1.5 ps of margin at ss_cold stays until the loop can be rerun whole on a re-centred delay.

## The model rows' own bench (design review SR-3)
- **A pump fault could only be caught by the corner's whole bench** (about 70 CPU minutes a corner). Fix: the
  bench `gain` at tt, 150, 153.125 and 156.25 MHz on the slice's own search, Kvco at lock and the pump's slope.
  Against the model of the corner's bench at the same reference, band and lock voltage (clean-clone run of
  fc42d21), run with `make gain CORNER=tt`:

| loop bandwidth (MHz), phase margin (deg) | 150 MHz, band 10 | 153.125 MHz, band 8 | 156.25 MHz, band 6 |
|---|---|---|---|
| corner's bench, fc42d21 | 1.9532, 62.92 | 2.1343, 63.09 | 2.1332, 63.12 |
| gain bench | 1.9707, 62.94 | 2.1365, 63.09 | 2.0794, 63.10 |
| gain bench, pump diode of two units | 1.0765, 57.59 | 1.1528, 58.64 | 1.0556, 57.32 |

  The fault halves the pump's slope (72.5 to 37.3 µA at 150 MHz) and doubles the lock offset (17.4 to 34.8 ps).
  The first cut took 898 CPU s. With the pump's coarse offsets at -60, 0, 50 and 100 ps and the three
  references sharing their search's oscillator runs it takes 821 CPU s (293 s wall), with the same figures.
  On the corner's bench at ss_hot (`python3 sim/corner.py --part blocks --corner ss_hot` on a patched copy,
  2202 CPU s) the fault takes loop_bw_min from 1.567 MHz (clean-clone run of fc42d21) to 0.8439 MHz at
  153.7 MHz, band 4, and the pump's slope to 30.4 µA, so the locked row fails there too.

## The tuning reserve (design review SR-5)
- **The reserve was counted where Kvco is at least 60 MHz/V, on the bench's own search.** Fix: the reserve
  where the loop rows still hold, on each 50 mV segment's Kvco and the pump's slope, on the logic's picks in the
  real-number loop. From the VCO tables and picks of the clean-clone run of fc42d21: 25.00 MHz at tt, 9.94 at
  ss_hot (below 153.7 MHz, band 4), 14.17 at ss_cold, 33.08 at ff_cold, 23.37 at ff_hot, against 45. No lock
  point is unreachable on the logic's picks. The row stays unmet (pending tuning_reserve); no attempt yet.
  The row in the clean-clone run of 22c5cfd, on the picks of the 128-cycle search: 13.14 MHz at ss_hot, 23.77
  at ss_cold, 24.56 at ff_hot, 27.07 at tt, 31.36 at ff_cold.

## The band search's windows (design review SR-4)
- **The cold start took 28.33 µs at ss_hot, 6 % inside 30 µs** (clean-clone run of 14141bb): each of the four
  search steps counted 256 cycles. Fix: the first three count 128 (`W_SRCH1..3`, rtl/gielo_seq.sv); the meter
  takes each run's length at its start; the c/c+1 choice compares counts scaled to 256; the check, two windows
  of 256, mends a wrong early bit. Real-number cold start on each corner's VCO table, loop and pump table of
  that run (`model/rnm/run.py`), lock_time_us at its worst reference:

| lock_time_us | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 256, 256, 256, 256 (14141bb) | 27.79 | 28.33 | 28.07 | 27.57 | 28.30 |
| 128, 128, 128, 256 | 22.91 | 23.47 | 22.80 | 22.55 | 22.99 |

  The logic's picks moved at 1 (ss_hot) to 9 (ff_hot) of the 64 references, each between two bands read about
  equally near. On those picks the model's loop_bw_min reads 1.831, 1.644, 1.742, 2.000 and 1.785 MHz (1.795,
  1.567, 1.602, 2.060 and 1.785 before) and no lock point is unreachable.
- **Attempt 1, not taken: 64-cycle steps.** The plan's 64, 64, 128 failed dr1_c_plus_1 (band 8, c, lies 0.96 %
  fast; 64 cycles read it 64, so the search kept 8 and the check moved it to 9); 128, 64, 64 failed dr1_b3 and
  128, 64, 128 failed dr1_b12 (band 12 read 65, 260 scaled, lost to band 13 at 1 %). A count scaled from 64
  cycles is ±4 of 256, and the band a step reads can be c or c+1. The DR-1 scenarios stay as they are, so the
  plan's goal of 22 µs stays unmet: 23.47 µs at ss_hot (pending cold_start_goal).
- New logic scenarios search_step1 to 3: 112 searches with the target 0.15 to 1.2 band steps from each band a
  shortened step reads, at two references. 14 searches picked another band than the nearest; after the check
  all 112 sat on it (or, 0.45 steps off, within half a step and a count). search_keeps_c still fails 4 scenarios.

## The sign-off's cores (clean-clone run of 14141bb)
- **`.ci/run` took 98.9 minutes and 638 CPU minutes** against 58.5 and 431 for fc42d21, and the flow bench was
  stopped at signoff's default 30 minutes in its LVS (about 17 minutes alone). The load average reached 19 on 8
  cores: every bench, corner and fault runs side by side and each corner's stages run their own workers. A run's
  CPU grows with the load: the same pump-charge deck (tt, q_m030) took 9.67 CPU s alone, 8.93 eight at once,
  12.77 sixteen at once and 14.47 in that sign-off; the PFD bench at tt 126.6 alone against 154 to 212 there.
  Fix: every ngspice run of the project holds one of as many core slots as the machine has cores
  (`gielo_sim.core_slot`, lock files that benches, corners and fault copies share); the flow bench gets 60
  minutes; the gain bench's pump tables run four workers each. Figures: Results in the README.
  After (clean-clone run of 22c5cfd): 63.2 minutes and 385 CPU minutes, the loop bench 300 CPU minutes over the
  five corners (383 for fc42d21), 14 bench runs and seven faults (11.2 minutes, set by the PFD fault's five
  corners one after another).
