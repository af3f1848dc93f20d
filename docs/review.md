# Gielo review table

For each finding of the design review ("Gielo design review", DR-1 to DR-9) and each case of the second review
of the plan (issue 4), the test or run that covers it, or the issue that will build it. "blocks" and "loop" are
the benches of `signoff run signoff/gielo.toml` (sim/blocks.py, sim/loop.py), run at every corner in CI; a
figure named here is printed by that bench. Rows not met or not built stand in `signoff/pending`.

## First review (DR-1 to DR-9)

| finding | what guards it now | still to build |
|---|---|---|
| DR-1 band search ends one band fast | loop: the preset band is chosen by the plan's binary search with the c / c+1 rule (`search_band*_ghz`, `preset_band`), and the lock point must lie inside 0.3 to 1.4 V or the bench fails | the real-number cold start over fref 150 to 156.25 MHz at every corner (row cold_start), the logic-bench scenario "target 5 MHz above band c+1" (logic issue) |
| DR-2 varactor bias from the tank | the varactor gates are AC coupled and biased from vbv0..2 (xschem/vco.sch); blocks sweeps every band over 0.30 to 1.40 V in 50 mV steps at tt and prints `kvco_lock_min/max_mhz_per_v`, `kvco_lock_spread`, `kvco_peak_vctrl_v`, `band*_monotonic`; rows vco_fmin, vco_fmax, band_overlap at every corner | the 50 mV sweep at the four other corners (there: 0.30 V, vmid, 1.40 V per band, for CI time) |
| DR-3 band plan without margin | blocks prints `pair*_step_mhz`, `pair*_overlap_pct` for all 15 pairs and `fmin_margin_mhz`, `fmax_margin_mhz` at every corner | — |
| DR-4 lock coarser than a band | perr in xschem/pfd.sch; blocks runs sim/pfd_tb.sp at every corner (perr at ±0.3, ±0.5, ±1 ns; rows perr_caught and perr_quiet) | the logic-bench scenarios (VCO railed 5 MHz fast, reference step with restart, band override while locked): logic issue |
| DR-5 stopped reference, dead tank | — | logic-bench scenarios (reference stops 5 µs, dead tank with fb stuck, dead tank with fb free-running): logic issue |
| DR-6 filtered references in a 30 µs start | blocks runs sim/startup.sp at every corner: each reference and vdd_vco 1.5 µs after enable against its settled value (`startup_*_err_pct`), and the pump's hold settling vctrl to vmid from 0 V and 1.4 V (`hold_settle_ns_from_*`) | the real-number model's start from the fitted reference ramp (model issue); the misses are in pending |
| DR-7 loop bandwidth 2.33 MHz, not 2.0 | — | `model/pll.py` and its test of the closed-form case (model issue) |
| DR-8 quadrature budget per buffer | — | the quad deck with buffer delay σ and I-to-Q skew at every corner (quad issue) |
| DR-9 second calibration moves the band | loop: the band search stand-in runs at the tail code already chosen; the VCO bench measured the pull of a tail step (docs/failures.md) | the real-number model with frequency per band and tail code, and the check window (model and logic issues) |

## Second review of the plan (issue 4)

Each case was read against the circuits as built; where a short simulation shows it, it is named.

| case | held for the plan? | what was run or done | status |
|---|---|---|---|
| 1 Frozen codes and temperature drift | held, and worse than the case says: at band 8, tail 1, vmid the VCO reads 5.333 GHz at ss_cold and 4.876 GHz at ss_hot (4.891 and 4.634 GHz at ff), several band spans apart (blocks, `freq_band8_tail1_vmid_ghz`, in the sign-off run) | the point is printed at every corner; the bench that locks at one extreme, freezes and sweeps to the other needs the logic | still open: `drift` in signoff/pending with the rule (calibrate at each extreme, freeze, sweep to the other; vctrl and swing must stay in range); the VCO's temperature coefficient is the design work |
| 2 Lock needs amp_ok, which can fall after calibration | held: swing moves with vctrl and band after calibration, and a code just over the trip can read low later | rule for the logic (next issue): lock and loss of lock do not use amp_ok; amp_ok is read only during amplitude calibration | not built yet: `logic` in signoff/pending carries the rule |
| 3 vbv2 above the supply | held: with vmid 0.85 V, vbv2 needed about 1.9 V at ss_cold | vmid lowered to 0.36 vdd18 (0.65 V at tt), vbv spaced ±0.25 V (xschem/bias.sch); blocks prints `vbv2_v` and `vbv2_headroom_v` at every corner, own row vbv2_headroom ≥ 0.1 V: 0.147 V at ss_cold, 0.285 V at tt in the sign-off run | fixed |
| 4 perr cleared before the ref/2 logic reads it | held: a flag cleared every reference cycle hides one direction from a reader at every other edge | perr is now sticky: set by an UP or DN pulse longer than its delay copy, sampled at refclk falling into two flip-flops, perr = either, so it stays high two whole reference cycles; blocks runs sim/pfd_tb.sp: a one-cycle error in each direction is read at both following rising edges (own row perr_caught), ±0.3 ns must not flag (own row perr_quiet) | fixed for both directions (perr_caught met at every corner); perr_quiet misses at four corners (pending) |
