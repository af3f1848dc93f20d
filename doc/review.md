# Gielo review table

For each finding of the design review ("Gielo design review", DR-1 to DR-9), each case of the second review
of the plan, each finding of the review of the first-cut loop (LR-1 to LR-6) and of the review of the calibrated
loop at five corners (CR-1 to CR-9), the test or run that covers it, or the part still to be built. "blocks", "loop" and "drift" are
the command benches of `signoff run signoff/gielo.toml` (sim/blocks.py, sim/loop.py, sim/drift.py), run at every
corner in CI; "logic" is the Verilator bench (sim/logic.py, no corners); "outbuf_mc", "quad" and "detector" are deck
benches with 30 mismatch samples; a figure named here is printed by that bench. Rows not met or not built stand in `signoff/pending`.

## First review (DR-1 to DR-9)

| finding | what guards it now | still to build |
|---|---|---|
| DR-1 band search ends one band fast | the logic keeps the nearer of c and c+1 (rtl/gielo_seq.sv); logic bench scenario `dr1_c_plus_1` (target 5 MHz above band c+1 expects c+1) and the planted fault `search_keeps_c`, which must fail it; blocks: the real-number cold start with the RTL over fref 150 to 156.25 MHz in 0.1 MHz steps (row cold_start) and the linear loop on the bands it picked (rows loop_bw_*, phase_margin); loop: the band search on the transistor slice (`search_band*`, `preset_band`) | — |
| DR-2 varactor bias from the tank | the varactor gates are AC coupled and biased from vbv0..2 (xschem/vco.sch); blocks sweeps every band over 0.30 to 1.40 V in 50 mV steps at tt and prints `kvco_lock_min/max_mhz_per_v`, `kvco_lock_spread`, `kvco_peak_vctrl_v`, `band*_monotonic`; rows vco_fmin, vco_fmax, band_overlap at every corner | the 50 mV sweep at the four other corners (there: 0.30 V, vmid, 1.40 V per band, for CI time) |
| DR-3 band plan without margin | blocks prints `pair*_step_mhz`, `pair*_overlap_pct` for all 15 pairs and `fmin_margin_mhz`, `fmax_margin_mhz` at every corner | — |
| DR-4 lock coarser than a band | perr in xschem/pfd.sch; blocks runs sim/pfd_tb.sp at every corner (perr at ±0.3, ±0.5, ±1 ns; rows perr_caught and perr_quiet); logic bench scenarios `railed_fast` (VCO 5 MHz fast: no lock, loss of lock), `railed_quiet`, `ref_step` (150 → 156.25 → 150 MHz with restart), `band_override` (±1 while locked), `perr_dirs` (perr in each direction with real clock delays), `amp_drop` (amp_ok falls after calibration while in phase: lock holds); planted fault `loss_ignores_count` | — |
| DR-5 stopped reference, dead tank | logic bench scenarios `ref_stop` (5 µs, lock falls, registers answer on reg_clk, relock), `dead_fb_stuck` (fb stuck: FAIL, amp_fail), `dead_fb_free` (fb free-running at 0.99 × 32 fref, deaf to vctrl), `fb_dead` (FAIL, restart from the register port) | — |
| DR-6 filtered references in a 30 µs start | blocks runs sim/startup.sp at every corner: each reference and vdd_vco 1.5 µs after enable against its settled value (`startup_*_err_pct`), and the pump's hold settling vctrl to vmid from 0 V and 1.4 V (`hold_settle_ns_from_*`); the real-number cold start takes its references' time constants from these figures at each corner | — |
| DR-7 loop bandwidth 2.33 MHz, not 2.0 | `model/test_pll.py` (`make model-test`, run by `make test` in CI) reproduces the closed-form case (unity gain 1.52 MHz, −3 dB 2.33 MHz) and the plan's (2.03 MHz, 63.5°, 1.6 dB); blocks: rows loop_bw_min, loop_bw_max, phase_margin over every lock point at every corner | — |
| DR-8 quadrature budget per buffer | quad (sim/quad_tb.sp, deck bench of `signoff/gielo.toml`): the extracted div2q with div2 on I and its dummy on Q, the equal routes and four outbufs on lane loads, at 4.8 and 5.0 GHz; the row quadrature (quad.spacing_error_ps ≤ 6 ps) over 30 mismatch samples at each of the five corners; DR-8's test: each buffer's delay σ over those samples (own rows quad_delay_sigma_i, _ib, _q, _qb ≤ 0.8 ps) and the I-to-Q skew with mismatch off, at every corner (own row iq_skew ≤ 1 ps); outbuf_mc: one buffer's own delay σ on an ideal input, 30 samples at each corner (own row outbuf_sigma ≤ 0.8 ps); the drawn divider alone: `signoff/div2q.toml`'s bench `divider` (sim/divider_tb.sp: the extracted div2q with div2, its dummy, outbuf inputs and routes, clocked at 4.2, 4.9 and 5.7 GHz; row iq_error ≤ 1 ps at tt, ss_hot, ff_cold), run by `make divider` in `make test` | the in-place buffer σ rows: see `signoff/pending` and doc/failures.md (the drawn divider, quad bench) |
| DR-9 second calibration moves the band | the logic's check window after the second calibration, two windows summed so that ±1 count of read noise cannot move the band (rtl/gielo_seq.sv; logic bench scenario `check_noise`); loop: the second calibration and check window on the transistor slice (`check_window_moved`); blocks: the pull of each tail step (`tail_pull_mhz_*`) and the real-number cold start, whose VCO takes frequency per band and tail code from the VCO table | — |

## Second review of the plan (cases 1 to 4)

Each case was read against the circuits as built; where a short simulation shows it, it is named.

| case | held for the plan? | what was run or done | status |
|---|---|---|---|
| 1 Frozen codes and temperature drift (with LR-2) | held, and worse than the case says in the first cut: at band 8, tail 1, vmid the VCO read 5.333 GHz at ss_cold and 4.876 GHz at ss_hot | the VCO and bias reworked (LR-2, doc/failures.md); the drift bench (sim/drift.py, bench `drift`) calibrates as the sequencer does at one temperature extreme, freezes band and tail, moves to the other extreme and to vdd18 ±5 %, and reads the lock point on each frozen band: own rows drift_kvco (Kvco at lock ≥ 60 MHz/V), drift_swing_min and drift_swing_max (0.7 to 1.2 V) at every corner | drift_kvco met at every corner; the swing rows: see the README's results and `signoff/pending` |
| 2 Lock needs amp_ok, which can fall after calibration | held: swing moves with vctrl and band after calibration, and a code just over the trip can read low later | the logic reads amp_ok only in amplitude calibration (each code judged in its last 4 cycles); lock and loss of lock use the count and perr alone (rtl/); logic bench scenario `amp_drop` (amp_ok falls after calibration while in phase: lock holds), planted fault `lock_needs_amp_ok` must fail the bench | built: logic_failures 0 of 17 scenarios, the fault caught |
| 3 vbv2 above the supply | held: with vmid 0.85 V, vbv2 needed about 1.9 V at ss_cold | vmid lowered to 0.36 vdd18 (0.65 V at tt), vbv spaced ±0.25 V (xschem/bias.sch); blocks prints `vbv2_v` and `vbv2_headroom_v` at every corner, own row vbv2_headroom ≥ 0.1 V: 0.147 V at ss_cold, 0.285 V at tt in the sign-off run | fixed |
| 4 perr cleared before the ref/2 logic reads it | held: a flag cleared every reference cycle hides one direction from a reader at every other edge | perr is sticky and flags UP without DN or DN without UP (a pulse that is the phase error alone), held two reference cycles (xschem/pfd.sch); blocks runs sim/pfd_tb.sp: a one-cycle error in each direction is read at both following edges (own row perr_caught), ±0.3 ns must not flag (own row perr_quiet); the logic reads it as held: scenario `perr_dirs` (perr raised in each direction with real clock delays) | fixed: perr_caught and perr_quiet met at every corner |

## Review of the first-cut loop (LR-1 to LR-6)

| finding | what guards it now | status |
|---|---|---|
| LR-1 the VCO's start knocks vbv | the sequencer holds bias_fast through LDO start, vco_en and each amplitude calibration and drops it a settling time before the first search window (rtl/gielo_seq.sv); logic bench checks the order in every scenario, scenarios `vbv_code0` and `vbv_code1` (a varactor bias knocked at vco_en must be within 5 MHz at the first search window) and `amp_slow_200` (a detector settling in 200 ns is read settled), and the planted fault `bias_fast_early` must fail it; blocks runs sim/startup_vco.sp (bias, LDO and the VCO on vbv in the sequencer's order) at every corner: own row startup_vco_freq (frequency at the first search window within 5 MHz of the settled one) | see the README's results and `signoff/pending` |
| LR-2 tuning reserve | the VCO and bias reworked (xschem/vco.sch, xschem/bias.sch, doc/failures.md); blocks prints `reserve_below_min_mhz`, `reserve_above_min_mhz` (usable tuning with Kvco ≥ 60 MHz/V each side of the worst lock point) and `tail_pull_mhz_*` at every corner; the drift bench (sim/drift.py) calibrates at each temperature extreme, freezes band and tail, moves to the other extreme and to vdd18 ±5 %: own rows drift_kvco, drift_swing_min, drift_swing_max | see the README's results and `signoff/pending` |
| LR-3 unsettled VCO points | every VCO point is read from its last two 2.5 ns windows and counts only when frequency moved under 0.5 MHz and swing under 0.5 % (sim/vco_sweep.py), the review's 1 MHz and 1 % per 5 ns at the same rate; a point still unsettled after its run-on gives no figure; blocks prints the change per point in vco_table.json and the tail code is the one the transistor detector trips on when stepped as the sequencer steps it (`vco_sweep.calibrate`) | built |
| LR-4 outbuf and fbbuf tails on vdd18 | tails mirrored from vbn_cml (xschem/outbuf.sch, xschem/fbbuf.sch); outbuf_mc, 30 samples at each corner: own row outbuf_sigma ≤ 0.8 ps; quad: the row quadrature on the extracted divider with the four buffers, 30 samples at each corner, and each buffer's σ in place (rows quad_delay_sigma_*); the supply path: the ripple bench (sim/ripple.py) prints the feedback chain's and the lane buffers' shares of supply_jitter at every corner | see the README |
| LR-5 CI time | each bench prints its wall time (`*_wall_s`); the tuning curves are swept transients (one run for several bands and controls, sim/vco_sweep.py `curves`), mismatch rows on short decks of their own (outbuf_mc, detector); the README lists each bench's wall time from the clean-clone run | see the README |
| LR-6 the transistor loop faster than its linear loop | loop: the model check on a 0.5 % reference step (row model_check, model/check/run.py: the real-number loop against the transistor PFD, pump, filter and bias), which also prints the linear loop's error; cause and fix in doc/failures.md | see the README and `signoff/pending` |

## Review of the calibrated loop at five corners (CR-1 to CR-9)

| finding | what guards it now | status |
|---|---|---|
| CR-1 the loop's gain near lock is two to three times the pump's DC current | the pump's switch pairs timed from up and dn alone (xschem/cp.sch), the PFD's outputs without the pass-gate complement and its reset through two inverters (xschem/pfd.sch), causes and runs in doc/failures.md (pump charge against phase offset); blocks: the bias-fed PFD and pump's charge per reference cycle at the lock voltage of 156.25 MHz, a converged step checked by halving it (model/check/pump_charge.py), own row pump_slope_ratio (0.85 to 1.15) at every corner; the loop rows, cold start and noise budget on the small-signal slope at the lock offset, the real-number loop on the measured table; loop: the model check on that table and slope, each side started at its own lock offset (the transistor side's with its own fb edge), beside it a 20 ps phase step (`phase_step_error_pct`, printed, not a row) | see the README and `signoff/pending` |
| CR-2 the oscillator's regulator has no dropout room | not yet covered | to build: the LDO and vbv from the bandgap |
| CR-3 the varactor bias follows the supply, the search point ignores temperature | not yet covered; the row drift_kvco at ss_cold stands in `signoff/pending` | to build: vbv and the search point from the bandgap |
| CR-4 a stale count window read as the first band | not yet covered | to build: a logic scenario |
| CR-5 a loop that never locks is never retried | not yet covered | to build: a logic scenario |
| CR-6 the plan asked lock to read amp_ok | the RTL leaves amp_ok out of lock and loss of lock; logic bench scenario `amp_drop` and the planted fault `lock_needs_amp_ok` (second review, case 2) | covered |
| CR-7 the sign-off's CPU time | each command bench prints its wall time and the CPU time of its simulations (blocks, loop, drift, ripple); the README lists both from the clean-clone run, with the cause of the long run (README, Sign-off time) | not met after attempt 2: 74.5 minutes and 533 CPU minutes in the clean-clone run of b43d0a7 (102 and 756 for caa701a, 119.7 and 928 for bebe1ed); the cuts so far in the README (Sign-off time) |
| CR-8 ideal sources stand in for blocks | the pump-charge runs and the model check feed the pump from the bias cell; the divider bench (`signoff run signoff/div2q.toml`, row iq_error) and the quad bench (rows quadrature, iq_skew, quad_delay_sigma_*) drive div2q's clock through the coil's pi model, tuned and driven for 0.82 V with div2q on the tank | to build: the bias cell in the VCO slice (pending real_sources_slice: built and run at ss_cold, every row on the same side of its limit, 2.25 times the VCO's CPU, not taken while the sign-off is over its time; failures notes, the VCO slice on the bias cell) and in the LDO bench |
| CR-9 what the specification names and the project lacks | `signoff/pending` lists each part not built (reset, fault_pump, measure_tests, design_review); the circuit fault tests/faults/outbuf_tail_units.patch (the lane buffer's tail mirror at half its units) must fail the row outbuf_sigma, and the layout fault tests/faults/div2q_tail_fingers.patch (div2q's tails drawn with 14 fingers) must fail the drawn divider's LVS, each in signoff's faults check | to build: reset, fault_pump, measure_tests, design_review |
