Gielo design review table
=========================

Every finding of the Gielo design review is listed below with its failing case, its severity, the fix or the
reason there is none yet, and the test or run that covers it. The review had five rounds: the first review of the
plan (DR-1 to DR-9) with the second review's cases 1 to 4, the review of the first-cut loop (LR-1 to LR-6), the
review of the calibrated loop at five corners (CR-1 to CR-9), the review of the loop on its true gain (TR-1 to
TR-6) and the review of the sign-off's speed-up (SR-1 to SR-7). A finding that is still open names its row in ``signoff/pending``.

Severity uses one scale:

- high: a row of the sign-off is false or may be, or the chip or its sign-off fails
- medium: a figure or a margin is wrong while every row holds
- low: a document, the plan's wording or a point that moves no row

loop is the command bench of ``signoff run signoff/gielo.toml`` (``sim/corner.py``, one process a corner whose
stages are the VCO bench, the drift cases of ``sim/drift.py``, the start-up and block decks and the model of
``sim/blocks.py``, the loop of ``sim/loop.py`` and the supply-ripple paths of ``sim/ripple.py``), run at every
corner in CI; before SR-2 these were the three benches blocks, loop and ripple.
logic is the Verilator bench (``tb/gielo_tb.sv``, no corners), and a planted fault is a patch in
``tests/faults/`` that signoff applies to a copy and that must fail its row. quad, outbuf_mc and detector are deck
benches with 30 mismatch samples at each corner, and divider is the bench of ``signoff/div2q.toml``. A failing
case gives the review's own figures. The test column gives those of the clean-clone sign-off of b43d0a7 unless it names another
run. The README's results name the sign-off of a4db067, whose figures are the same except ref_spur (0.11 to
0.13 dB higher with the spur's new fit) and the logic, reset and flow rows.

.. list-table::
   :header-rows: 1
   :widths: 5 12 25 6 20 22 10

   * - finding
     - title
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - DR-1
     - The band search ends one band fast
     - "Count above the window means more capacitance" kept the last band that read fast. At tt with fref
       154.22 MHz the search kept 4977 MHz for a 4935 MHz target, vctrl railed at 0.3 V with the VCO 9 MHz fast,
       and the loop slipped cycles. 28 % of every band step failed even with exact counts.
     - high
     - The search keeps whichever of c and c+1 read nearer the window (``rtl/gielo_seq.sv``), and a check window
       follows the second calibration (DR-9).
     - logic: scenario dr1_c_plus_1 (a target 5 MHz above band c+1 expects c+1) and the planted fault
       search_keeps_c. blocks: the real-number cold start with the RTL over fref 150 to 156.25 MHz in 0.1 MHz
       steps (row cold_start) and the linear loop on the bands it picked (rows loop_bw_min, loop_bw_max,
       phase_margin). loop: the band search on the transistor slice.
     - closed
   * - DR-2
     - The varactor took its bias from the tank's common mode
     - With the gates on the tank and source and drain on vctrl the device tuned only while v(gate) − vctrl
       exceeded Vth, so Kvco was near zero at vmid, and across the whole range at ss_cold.
     - high
     - The gates are AC coupled and biased from vbv0..2 through res_high_po, in three sections
       (``xschem/vco.sch``, ``xschem/bias.sch``).
     - blocks: every band over 0.30 to 1.40 V in 50 mV steps at every corner, with kvco_lock_spread (1.17 to 1.39
       against 2), kvco_lock_min_mhz_per_v, kvco_lock_max_mhz_per_v and kvco_peak_vctrl_v printed. Rows
       vco_fmin, vco_fmax and band_overlap.
     - closed
   * - DR-3
     - The band plan had no margin
     - The nominal overlap was 30.3 % against 30 %. At ss the MIM LSB grows 19 %, so the overlap fell to 14 to
       19 %, and the ends missed 5.0 GHz at ss and 4.8 GHz at ff.
     - high
     - 50 % nominal overlap over 4.45 to 5.40 GHz, every bank bit of one unit capacitor, the switches'
       off-capacitance counted.
     - blocks: step and overlap of all 15 pairs and both end margins at every corner. Rows band_overlap (49.9 %
       worst, at ss_hot), vco_fmin and vco_fmax.
     - closed
   * - DR-4
     - Lock and loss of lock were coarser than a band
     - A count within ±1 of target accepted 76 MHz, more than a band, so a loop railed 9 MHz fast read locked,
       and a reference step from 150 to 156.25 MHz never raised loss of lock.
     - high
     - perr from the PFD (an UP or DN pulse over the PFD's threshold delay). Lock after 64 clean cycles, loss
       of lock on perr in 4 of 16 cycles or the running sum leaving ±2 (``xschem/pfd.sch``, ``rtl/``).
     - logic: scenarios railed_fast, railed_quiet, ref_step, band_override, perr_dirs and amp_drop, and the
       planted fault loss_ignores_count. pfd: ``sim/pfd_tb.sp`` at every corner (own rows perr_caught and
       perr_quiet).
     - closed
   * - DR-5
     - A stopped reference or a dead tank gave a false lock or a hang
     - The logic's only clock was ref/2, so a stopped reference froze lock at 1 and the register port. On a dead
       tank the AC-coupled divider free-ran near 32 fref and passed the lock test.
     - high
     - amp_fail and fb_dead lead to FAIL. A watchdog in the fb/2 domain clears lock and sets ref_lost, and the
       registers run on reg_clk.
     - logic: scenarios ref_stop, dead_fb_stuck, dead_fb_free (fb free-running at 0.99 × 32 fref) and fb_dead.
     - closed
   * - DR-6
     - Filtered references and a filtered vmid inside a 30 µs start
     - A 10 kHz filter (τ 16 µs) left the references at 24 % by the first calibration, and hold pulled vmid from
       0.85 to 0.39 V, recovering with τ 35 µs.
     - high
     - bias_fast bypasses the filters after enable, vmid is an unfiltered divider, and hold acts through a switch
       across the filter's R.
     - blocks: ``sim/startup.sp`` at every corner, own rows startup_refs, startup_vdd_vco, hold_from_0v and
       hold_from_1v4. The real-number cold start takes the references' time constants from it (row cold_start).
     - closed
   * - DR-7
     - The loop's −3 dB bandwidth was 2.33 MHz, not 2.0 MHz
     - Icp 200 µA, R 20 kΩ, C1 23 pF, C2 1.15 pF and Kvco 80 MHz/V give 2.33 MHz, and the allowed spread reached
       3.54 MHz against 3.5 MHz.
     - high
     - Kvco 100 MHz/V at lock and Icp 140 µA in the plan (2.03 MHz, 63.5°). The loop rows now take the measured
       gain at every lock point (CR-1).
     - ``model/test_pll.py`` (``make model-test``, in ``make test``) reproduces the closed-form case and the
       plan's. blocks: rows loop_bw_min, loop_bw_max and phase_margin over every lock point at every corner.
     - closed
   * - DR-8
     - The quadrature budget counted one buffer per spacing
     - A spacing is the difference of two buffer delays: 3.2σ of √2 × 1.2 ps plus 2 ps from div2q gave 7.4 ps
       against 6 ps.
     - high
     - Lane buffer delay σ of 0.8 ps or less, and div2q within 1 ps with a dummy identical to div2 on Q and equal
       routes.
     - quad: row quadrature (3.28 ps worst, at ss_cold), own rows iq_skew and quad_delay_sigma_i, _ib, _q, _qb.
       outbuf_mc: own row outbuf_sigma. divider: row iq_error at tt, ss_hot and ff_cold.
     - open: each buffer's σ in place reads 0.56 to 1.61 ps and misses 0.8 ps at ss_hot, ss_cold and ff_hot
       (pending gielo:spec:quad_delay_sigma_i, _ib, _q, _qb). The row quadrature is met.
   * - DR-9
     - The second amplitude calibration moves the chosen band
     - A tail step moved the VCO 10 to 30 MHz at a fixed band and vctrl, comparable with the margin that the
       search leaves. The first-cut VCO pulled 81 MHz at tt and up to 210 MHz over the four codes at ss_cold.
     - high
     - One check window on the chosen band after the second calibration, two windows summed so that ±1 count of
       read noise cannot move the band. Off by more than half a step, the band moves one code, once.
     - logic: scenario check_noise. loop: the check window on the transistor slice (check_window_moved). blocks:
       tail_pull_mhz_* and the real-number cold start on the VCO table by band and tail code.
     - closed
   * - case 1
     - Frozen codes and temperature drift
     - At band 8, tail 1 and vmid the first-cut VCO read 5.333 GHz at ss_cold and 4.876 GHz at ss_hot, so a loop
       calibrated at one temperature extreme cannot hold lock at the other.
     - high
     - The VCO and bias reworked (LR-2). vbv and the search point from the bandgap are still to come (CR-3).
     - blocks: the drift cases, own rows drift_kvco, drift_swing_min and drift_swing_max at every corner.
     - open: drift_kvco reads 56.61 MHz/V at ss_cold against 60 (pending gielo:spec:drift_kvco)
   * - case 2
     - Lock needs amp_ok, which can fall after calibration
     - The swing moves with vctrl and band after calibration, so a code just over the trip can read low later
       and drop lock.
     - high
     - amp_ok is read only in amplitude calibration, each code judged in its last 4 cycles. Lock and loss of lock
       use the count and perr alone.
     - logic: scenario amp_drop and the planted fault lock_needs_amp_ok.
     - closed
   * - case 3
     - vbv2 above the supply
     - With vmid at 0.85 V, vbv2 needed about 1.9 V at ss_cold.
     - high
     - vmid at 0.36 vdd18 and vbv spaced 0.25 V (``xschem/bias.sch``).
     - blocks: own row vbv2_headroom (0.147 V at ss_cold against 0.1 V).
     - closed
   * - case 4
     - perr cleared before the ref/2 logic reads it
     - A flag cleared every reference cycle hides one direction from a reader at every other edge.
     - high
     - perr is sticky, flags UP without DN or DN without UP, and is held two reference cycles
       (``xschem/pfd.sch``).
     - pfd: ``sim/pfd_tb.sp``, own rows perr_caught and perr_quiet. logic: scenario perr_dirs.
     - closed
   * - LR-1
     - The VCO's start knocks the varactor bias
     - The tank's common-mode step at vco_en moved vbv1 by 0.15 V, which relaxed with τ of about 29 µs, so the
       VCO read about 19 MHz fast through the search windows.
     - high
     - The sequencer holds bias_fast through LDO start, vco_en and each amplitude calibration, and releases it a
       settling time before the first search window (``rtl/gielo_seq.sv``).
     - logic: the order checked in every scenario, scenarios vbv_code0, vbv_code1 and amp_slow_200, and the
       planted fault bias_fast_early. blocks: ``sim/startup_vco.sp``, own row startup_vco_freq (2.79 MHz worst
       against 5 MHz).
     - closed. The row's time step is not converged, and the row is met at every step tried (failure notes, the
       blocks bench's short decks).
   * - LR-2
     - The tuning left after calibration is smaller than the loop must absorb
     - 36 to 41 MHz of tuning lay below the search point, against a 48 to 54 MHz search residual plus the drift
       with temperature and supply at frozen codes. A tail step pulled 81 MHz at tt and up to 210 MHz over the
       codes at ss_cold.
     - high
     - The VCO, bias and LDO reference reworked (failure notes, vco, bias, ldo).
     - blocks: reserve_below_min_mhz, reserve_above_min_mhz and tail_pull_mhz_* at every corner, and the drift
       cases (own rows drift_kvco, drift_swing_min, drift_swing_max).
     - open: drift_kvco at ss_cold (pending gielo:spec:drift_kvco, with CR-3 and TR-1)
   * - LR-3
     - The VCO bench reads the oscillator before it has settled
     - At ss_cold band 14 the 10 ns point read 45 MHz high with the amplitude at 76 %. At ss_hot tail code 1 read
       just under the trip, so every ss_hot row was taken at code 2.
     - high
     - A point counts only once frequency moved under 0.5 MHz and swing under 0.5 % between its last two 2.5 ns
       windows (``sim/vco_sweep.py``), and the tail code is the one the transistor detector trips on.
     - blocks: the change of every point in ``vco_table.json``. An unsettled point gives no figure. Rows vco_fmin,
       vco_fmax, band_overlap, swing_min and swing_max.
     - closed
   * - LR-4
     - The lane buffer's mismatch breaks the quadrature budget
     - Buffer delay σ of 1.24 ps at ss_cold against 0.8 ps gave 6.6 ps against 6 ps. Its triode tail on vdd18
       also passed supply ripple to the lanes.
     - high
     - The outbuf and fbbuf tails are mirrored from vbn_cml (``xschem/outbuf.sch``, ``xschem/fbbuf.sch``).
     - outbuf_mc: own row outbuf_sigma (0.69 ps worst), and the planted fault outbuf_tail_units must fail it.
       quad: row quadrature and rows quad_delay_sigma_*. ripple: the buffers' share of supply_jitter.
     - open: the buffers in place (pending gielo:spec:quad_delay_sigma_*) and the supply path (pending
       supply_jitter)
   * - LR-5
     - Two of nine benches already take 67 of CI's 120 minutes
     - At the first cut's cost for each bench the whole sign-off would pass 120 minutes, and nothing would land.
     - high
     - Each bench prints its wall and CPU time. Tuning curves are swept transients, and mismatch rows run on short
       decks of their own. The rest is CR-7.
     - The README's wall and CPU times of each bench from the clean-clone run (72.1 minutes for a4db067).
     - closed for CI's 120 minutes. The plan's 45 minutes are CR-7.
   * - LR-6
     - The transistor loop settles faster and less damped than its linear loop
     - The tt settling run crossed zero about 1.8 times sooner than the linear loop and undershot about twice as
       far, so the model reported more phase margin than the loop had.
     - high
     - The cause is the pump's gain near lock (CR-1), and the model now takes the measured charge.
     - loop: row model_check (3.92 % worst against 10 %), with the 20 ps phase step printed beside it.
     - closed
   * - CR-1
     - The loop's gain near lock is two to three times the pump's DC current
     - At ss_cold the charge slope near lock was about 178 µA against the model's 60 µA, which gives 5.7 MHz and
       51.6°, while the sign-off printed 1.5 to 2.2 MHz and 60 to 63°.
     - high
     - The pump's switch pairs are timed from up and dn alone and the PFD's outputs carry no pass-gate
       complement (``xschem/cp.sch``, ``xschem/pfd.sch``). The loop rows take the slope measured at the lock
       voltage (``model/check/pump_charge.py``).
     - blocks: own row pump_slope_ratio (0.88 to 1.07 against 0.85 to 1.15). loop: the model check on that table
       and slope, and the 20 ps phase step.
     - closed
   * - CR-2
     - The oscillator's regulator has no dropout room at the slow corners
     - At ss_cold vdd_vco is 1.515 V on a 1.71 V rail, with the pass device in triode and a rejection of −20 dB
       at 1 MHz. The LDO bench hid it behind an ideal vref.
     - high
     - None yet. The fix is vdd_vco at 1.41 V or less with the VCO re-centred on it, and 40 dB of rejection to
       1 MHz.
     - Not built: own rows for the room, the pass device's saturation margin and the rejection at 1 MHz, with the
       LDO fed by the bias cell.
     - open (pending ldo_room)
   * - CR-3
     - The varactor bias follows the supply, and the search point ignores temperature
     - vbv2 moves 0.62 V per volt of vdd18. Calibrated at −40 °C and run at 105 °C and 1.71 V, the lock point
       climbs to 1.18 V, where Kvco is 56.6 MHz/V.
     - high
     - None yet. The fix is vmid and vbv from the bandgap and a search point that rises with temperature.
     - blocks: the drift cases, own row drift_kvco. Not built: own rows on vbv's supply sensitivity and on Kvco
       at lock within 70 to 140 MHz/V.
     - open (pending gielo:spec:drift_kvco and vbv_rows)
   * - CR-4
     - A stale count window is read as the first band of a search
     - With the reference stopped for 5 µs at meter timer 218 or 219, band 8 read 637 (truly 243), and the loop
       sat in RUN with vctrl at 1.3 V and no lock for 100 µs. 2 of 256 meter phases fail this way.
     - high
     - The meter's start drops a result that arrives in its own cycle, and valid and dead read low while start is
       high (``rtl/gielo_meter.sv``). With the first half alone, phases 220 and 221 still failed.
     - Logic scenario stale_window: the reference stopped at 64 meter phases, 208 to 15. Before the fix no relock at
       timer 219, 220 and 221; after it, none of the 64 fails (``python3 sim/logic.py``, 0 failures in 33
       scenarios).
     - closed in the logic bench; the sign-off's logic row judges it
   * - CR-5
     - A loop that never locks is never retried, and the running sum restarts at each lock
     - Loss of lock is gated by lock, so CR-4's case, or a VCO 80 MHz off at hold release, sits unlocked in RUN
       with no flag. With the VCO railed 2 MHz fast, lock rises for 0.17 µs every 16 µs, each time from a sum of 0.
     - high
     - A fourth window in RUN without lock is a loss of lock, and a third loss in a row without lock ends in FAIL.
       The running sum starts when the loop closes in RUN and is kept across lock changes, and lock needs the sum
       within ±2 as the plan asks (``rtl/gielo_seq.sv``). On purpose, against the plan's words: the four-window
       count restarts at each loss as well as at hold release, since with restart-on-loss off a loop would
       otherwise never reach its second and third loss; the sum and the run's windows start when the loop closes
       in RUN, so that releasing the hold override counts as a hold release and no window reaches back into a
       hold; FAIL after three losses has no flag of its own (STATUS shows FAIL with loss set and amp_fail and
       fb_dead clear). The smaller findings of the same review: the count is held while the address is COUNT_LO
       or COUNT_HI, so a reader steps to another address between two readings (the port has no read strobe);
       the control crossing resets to the registers' reset values, so restart-on-loss reads 1 before reg_clk
       runs; two restart writes before the first has crossed give one restart; a reference lost in the first
       calibration reruns it from code 0 with bias_fast high for its 96 cycles.
     - Logic scenarios nolock_retry, nolock_fail, nolock_fail_hold, slip_2mhz, count_torn, rol_reset,
       restart_twice and ref_lost_cal1, each failing on the RTL before its fix, and bands 0 and 15, DR-1 at bands 3
       and 12, the tail and hold overrides and the register readback (33 scenarios, 0 failures). The real-number
       loop at ss_cold gives the same band, tail and lock time at all 64 references as the sign-off of 511b9e5.
     - closed in the logic bench; the sign-off's logic row judges it
   * - CR-6
     - The plan asked lock to read amp_ok
     - The plan contradicted the second review's case 2. The RTL already left amp_ok out of lock.
     - low
     - The plan now says that lock and loss of lock never read amp_ok. No design change.
     - logic: scenario amp_drop and the planted fault lock_needs_amp_ok.
     - closed
   * - CR-7
     - The sign-off's CPU time leaves no room
     - The clean-clone ``.ci/run`` took 103 minutes on 8 cores of CI's 120, and a machine of 2 cores would need
       about four times as long.
     - high
     - Three attempts (README, Sign-off time, and failure notes, sign-off time): 72.1 minutes and 515 CPU minutes
       for a4db067, against the plan's 45 minutes and 200 CPU minutes. What remains is the transistor VCO slice
       at 50 steps a cycle (194 of 446 CPU minutes of blocks, loop and ripple) and the PFD in every pump deck,
       which only a change of what the plan simulates would cut.
     - Each command bench prints its wall and CPU time, and the README gives both from the clean-clone run.
     - open after three attempts (pending signoff_time)
   * - CR-8
     - Ideal sources stand in for blocks in the benches
     - The VCO slice takes the bias cell's outputs as ideal DC sources, the LDO bench took an ideal vref (which
       hid CR-2), and the divider and quad benches drove div2q's clock from an ideal sine.
     - medium
     - The pump-charge runs and the model check feed the pump from the bias cell, and the pkdet deck takes
       vref_pk from it (SR-6). The divider and quad benches drive div2q's clock through the coil's pi model,
       tuned for 0.82 V with div2q on the tank. The slice with the bias cell and the idle pump in every transient
       was built again: its later levels move by less than a tenth of any row's margin (at ss_cold 0.34 to 2.19
       MHz, Kvco at vmid 1.3 %), but it costs 3 times the slice's CPU (the cell's 13 res_xhigh_po, whose kit
       model is a behavioural expression, and the pump's 636 equations), about 270 CPU minutes more a
       sign-off, so it is not taken.
     - divider: row iq_error. quad: rows quadrature, iq_skew and quad_delay_sigma_*. The slice on the bias cell:
       the failure notes (the detector's reference and the VCO slice on the bias cell), band 8 curves and a
       calibration at tt and ss_cold.
     - open for the VCO slice, the detector's samples and the LDO bench (pending real_sources_slice)
   * - CR-9
     - What the specification names and the project lacks
     - The logic's reset test in Icarus, the specification's faults (two in circuits, one of which moves a
       model row, and one in the layout), short tests of the measurement code, this table with severity, the
       results table calling jitter an estimate, and files that named an issue. The pending list did not show
       them.
     - medium
     - Built: the circuit fault outbuf_tail_units, the layout fault div2q_tail_fingers (each tail drawn with 14
       fingers), this table, the jitter row of the README's results labelled an estimate
       (``doc/results_table.py``), the reset test in Icarus (``tb/gielo_reset_tb.sv``, bench reset) and the
       measurement tests (``tests/``, ``make measure-test``). No file names an issue.
     - signoff's faults check, in which each fault must fail its row (outbuf_sigma, and the drawn divider's
       LVS); the bench reset (row reset_unknown: 0 at tt in ``signoff sim``); ``make measure-test`` before the
       sign-off in ``make test``
     - open: the fault that moves a model row (pending fault_pump)
   * - TR-1
     - After a cold calibration the warm loop misses both loop rows
     - ss calibrated at −40 °C for 156.25 MHz (band 5), then run at 105 °C and 1.71 V at frozen codes, locks at
       1.182 V with Kvco 56.6 MHz/V. The linear loop then gives 0.644 MHz and 53.0° against 1.2 MHz and 55°, for
       as long as lock holds.
     - high
     - None yet. The fix judges usable tuning where the loop rows hold, and keeps the lock point on the
       varactor's steep part across temperature (CR-3).
     - Not built: own rows on the drifted loop's least and greatest bandwidth and least phase margin at every
       corner.
     - open (pending drift_loop_rows)
   * - TR-2
     - The drift bench leaves out the cases that fail
     - ``sim/drift.py`` prints a case that cannot reach lock inside 0.3 to 1.4 V as a comment and leaves it out of
       every row, and no row reads its count drift_unreachable_cases. That count is 2 at ss_hot (calibrated at
       105 °C, run at −40 °C, at 150 and 156.25 MHz) in the clean-clone sign-offs of b43d0a7 and 511b9e5.
     - high
     - None yet. The fix is a row on the unreachable count (zero) and on the number of cases run, and the
       combined cases (hot at 1.71 V, cold at 1.89 V).
     - Not built: those rows at every corner.
     - open (pending drift_cases_rows)
   * - TR-3
     - The settling row reads an offset that its time step has not converged
     - The settling run's 100 ps step reads the static offset about 33 ps more negative than the pump-charge runs
       at 2.5 ps. With the earlier pump an offset of +48.5 ps at ss_cold passed the row at 16.7 ps.
     - high
     - None yet. The fix reads the settle row's offset at a step shown converged by halving, or against the
       converged offset of the deck's own edge.
     - Not built: the halving at one corner in the failure notes, and the step in the deck.
     - open (pending settle_step)
   * - TR-4
     - The logic's slack is read without the specification's 5 % derate
     - ``flow/flow.py`` reads worst_slack with no derate. With late delays derated by 1.05 and early ones by 0.95
       the slow corner's setup slack is −0.129 ns (band_s[3] in the ref/2 domain), against the 0.350 ns printed.
     - high
     - ``flow/constraint.sdc`` derates late delays by 1.05 and early ones by 0.95, cells and nets, so every
       repair of the flow (floorplan, after the clock tree, after global routing) and the bench's timing at both
       corners see it; ``flow/flow.py`` reads the derate back from OpenSTA and states it in each timing report.
     - The flow bench's rows flow_setup and flow_hold on the derated figures: setup 0.494 ns at the slow corner and
       hold 0.103 ns at the fast one in ``signoff sim signoff/gielo.toml flow`` before the logic's CR-4 and CR-5
       fixes; 0.4971 and 0.1129 ns with them in the clean-clone sign-off of a4db067.
     - closed
   * - TR-5
     - The jitter row leaves out the dividers and the lane buffers
     - The row counts the VCO, pump, filter, LDO and reference (0.418 ps at tt). The dividers, PFD and lane
       buffers are allocated but not simulated, and with their allocation the figure is 0.595 ps.
     - medium
     - None yet. The fix is the row's figure over every source, with the dividers and buffers estimated from
       their device noise and their allocation counted until then.
     - blocks prints jitter_with_allocations_ps beside the row (0.595 ps at tt), and the datasheet's jitter table
       shows both.
     - open (pending jitter_all_sources)
   * - TR-6
     - Minor points
     - The ripple bench's loop transfer takes the pump's DC current, not its slope (within 15 %). Writing
       HOLD_OVR to release hold and enable the pump at once gives the UP source no time to start (not
       simulated). The noise budget's grid ends at 71.1 MHz, not 75 MHz (0.002 % of the phase variance at tt).
     - low
     - None now, because none moves a row. Each goes into the failure notes with its fix when its part is next
       touched.
     - None.
     - open, with no pending row
   * - SR-1
     - The ten cycles on transistors run with the pump off
     - ``sim/loop_lock.sp`` raised cp_en half a reference period before the first counted edge, and the UP
       source's gate filter (about 1.4 µs) kept vbpm at 1.80 V through all ten cycles. No UP current flowed, the
       pump drew 36.7 µA against 198.5 µA biased, and lock and lock_typical (35.5 ps at tt) read the oscillator's
       free drift.
     - high
     - The pump is enabled and biased from the operating point, and the PFD's latches start as between pulses.
       Each feedback edge of the probe run before the first counted one gets a reference pulse the settled
       offset before it, so the pump stays at its lock offset through the pre-roll. hold is not used, since it
       ties vctrl to vmid. ``sim/loop.py`` stops with an error unless the pump's UP and DN currents over the
       counted cycles are within 5 % of ``sim/cp_bias_tb.sp``'s.
     - The rows lock and lock_typical on the biased pump. The loop bench prints lock_pump_up_ua,
       lock_pump_dn_ua and lock_pump_bias_err_pct, and lock_pump_restoring_cycles as a figure. At tt, in the lock
       stage run alone at fd8e7ee, 32.54 ps, the currents 0.24 % from the biased pump's and 10 of 10 cycles
       restoring. At ss_cold, in a full loop run at c94799c, 33.78 ps, 0.13 % and 10 of 10 (failure notes).
       The measurement tests fail an unbiased pump.
     - closed: in the clean-clone sign-off of fc42d21 lock reads 4.72 to 37.15 ps and lock_pump_bias_err_pct 0.08 to
       0.70 % at the five corners
   * - SR-2
     - The plan's CPU budget is out of reach with what the specification asks on transistors
     - The loop and ripple benches repeated each corner's calibration, search and pump table (about 61 CPU
       minutes a sign-off), the bench's calibration held each code for the sequencer's 24 cycles, and every
       band was read in 50 mV steps over the whole control range.
     - medium
     - One bench a corner, ``sim/corner.py`` (signoff's loop), simulates each thing once and runs its stages
       side by side: the VCO bench's calibrations, readings and curves feed the drift cases, the loop's presets
       and fit and the ripple's lock point, and one pump-charge table at the loop fit's lock voltage feeds the
       model and the model check. The calibration holds each code 18 cycles (the detector's slowest rise, 211
       ns at ss_hot, plus 24 ns), and the curves are read at 50 mV only on the bands that can reach 4.8 to 5.0
       GHz. The LR-1 deck keeps the sequencer's timing and finds its own code (row startup_cal_code), which
       showed pkdet, enabled with vco_en, reading high only after the first verdict read: pkdet is now on
       ldo_en.
     - Every row at tt before and after the merge in the failure notes (one bench a corner), the cuts' figures
       there too (the calibration's dwell, the tuning curves' grid). Row startup_cal_code at every corner. Each
       stage prints its CPU; the README gives the bench's wall and CPU time from the clean-clone run.
     - closed; the plan's 45 minutes and 200 CPU minutes stay unmet (pending signoff_time)
   * - SR-3
     - A short bench at the reference ends does not stand for the loop rows
     - At tt the least bandwidth over lock points is 1.789 MHz (150.2 MHz, band 9) while the reference's ends
       give 1.945 and 2.127 MHz, and a pump slope 25 to 41 % low fails loop_bw_min at ss_hot while a bench at tt
       would pass. A pump fault had no row of its own short enough to rerun.
     - medium
     - The bench ``gain`` (``sim/gain.py``) calibrates and searches the slice at 150, 153.125 and 156.25 MHz at
       tt, reads Kvco at lock from the band's curve and the pump's charge slope at that lock voltage, and puts them
       through the model (rows gain_bw_min, gain_bw_max, gain_phase_margin). It stands for a pump or PFD fault
       only; the loop rows over every lock point and corner stay on the corner's bench. The three references share
       their search's oscillator runs.
     - At tt (``make gain CORNER=tt``, 293 s wall, 821 CPU s) 1.9707, 2.1365 and 2.0794 MHz and 62.94 to 63.10
       degrees, within 0.9, 0.1 and 2.5 % of the model of the corner's bench at the same reference, band and lock
       voltage in the clean-clone run of fc42d21 (1.9532, 2.1343 and 2.1332 MHz). The planted fault
       ``tests/faults/pump_diode_two_units.patch`` (the pump's reference diode drawn with two units, half the
       current) reads 1.0556 to 1.1528 MHz and fails gain_bw_min, and on the corner's bench at ss_hot it takes
       loop_bw_min to 0.8439 MHz (failure notes).
     - closed
   * - SR-4
     - The cold-start timeline of the plan is not the logic's
     - The sequencer reads up to two 256-cycle check windows and waits twice in S_REL, 26.7 µs before the loop
       settles against the plan's 25 µs. The real-number loop gives 28.34 µs at ss_hot, 6 % inside the row.
     - medium
     - The search's first three steps count 128 cycles, the last 256 (``W_SRCH1..3`` in
       ``rtl/gielo_seq.sv``); the meter takes each run's window length at its start, and the c/c+1 choice
       compares counts scaled to 256. A wrong early bit needs the target within a count of the band read, and the
       check mends it. 64-cycle steps, the plan's example, failed one of DR-1's three scenarios in each order
       tried, since a count scaled from 64 cycles is ±4 of 256 and the band read early can be c or c+1.
     - Logic scenarios search_step1 to 3 (112 searches with the target 0.15 to 1.2 band steps from each band a
       shortened step reads: all on the nearest band after the check, 14 mended by it); the DR-1 scenarios as
       before; row cold_start at every corner. On the VCO tables of the clean-clone run of 14141bb the
       real-number cold start reads 22.55 to 23.47 µs against 27.57 to 28.33 (failure notes).
     - closed; the plan's goal of 22 µs stays unmet (pending cold_start_goal)
   * - SR-5
     - The tuning reserve is printed on the old threshold, and ss_hot's search disagrees with the logic's
     - ``sim/vco_bench.py`` counted usable tuning where Kvco is at least 60 MHz/V and no row read it. At ss_hot the
       bench's own search left three lock points unreachable where the logic's search picks band 4.
     - medium
     - The model counts the reserve where the loop rows still hold, on the Kvco of each 50 mV segment of the
       band's table and the pump's slope, below and above every lock point of 150 to 156.25 MHz in 0.1 MHz steps
       on the band and code that the logic's search picks in the real-number loop. Own rows tuning_reserve (at
       least 45 MHz) and lock_points_unreachable (zero). The VCO bench prints its own search's unreachable points
       as a figure. The drift cases still calibrate on the bench's own search.
     - Rows tuning_reserve and lock_points_unreachable at every corner. Recomputed from the clean-clone run of
       fc42d21: 9.94 MHz at ss_hot (below 153.7 MHz, band 4) to 33.08 at ff_cold, no lock point unreachable.
     - open (pending tuning_reserve)
   * - SR-6
     - The detector's benches take their reference from an ideal source
     - ``sim/pkdet_tb.sp`` and ``sim/detector_tb.sp`` fed vref_pk from a 0.30·vdd18 source. With vref_pk one tap
       low (t30 to t20 in ``xschem/bias.sch``, 0.343 V at ss_hot) pkdet_trip still read 0.04 %.
     - high
     - ``sim/pkdet_tb.sp`` takes vref_pk from the bias cell, bias_fast high through the detector's start as the
       sequencer has it (with fast low the start's charge stayed on CF1 and the trip read 3.69 % at ff_hot). The
       idle pump on the cell's icp_ref and vmid moved the trip by under 0.0001 % and cost half the deck's CPU, so
       it is left off. ``sim/detector_tb.sp`` stays on the source: on the cell a sample costs 198 s against 24 s,
       about 100 CPU minutes more for the 30 samples.
     - pkdet_trip on the cell at every corner (failure notes). With the slip on a copy, 16.6 % at ss_hot, and at
       tt the trip measure fails (amp_ok high before the ramp).
     - open for the detector's samples (pending real_sources_slice)
   * - SR-7
     - The PFD's reset pulse has a budget but no row
     - The plan gives the reset pulse 120 to 250 ps at every corner and ``sim/pfd_tb.sp`` printed it (248.5 ps at
       ss_cold), but no row read it.
     - medium
     - Own row pfd_reset_pulse (120 to 250 ps) at every corner. The PFD's deck leaves the loop bench for a bench
       of its own, ``pfd`` (``sim/pfd.py``, with the rows perr_caught and perr_quiet), so that a slip in the PFD
       reruns about two CPU minutes a corner, not the corner's whole bench. The delay is not re-centred: 1.5 ps
       of margin at ss_cold stays, since any change to the reset moves the pump's charge table and every loop
       row, which only a run of the whole loop can judge.
     - Row pfd_reset_pulse at every corner. The planted fault ``tests/faults/pfd_reset_lowpower_inverter.patch``
       (the reset's last inverter drawn as clkinvlp_2) reads 403.2 ps at ss_cold (``python3 sim/pfd.py`` on a
       patched copy).
     - closed
