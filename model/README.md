# Gielo loop model

Three pieces, each reading like its equations (Gielo architecture, Loop and Logic; specification rows loop_bw_min,
loop_bw_max, phase_margin, cold_start, model_check).

| file | what it is | run |
|---|---|---|
| `pll.py` | the linear loop `Loop(icp, r, c1, c2, kvco_hz_per_v, fref, n=32)`: `G`, `H`, `E`, `Zf`, `bw3db`, `unity_gain`, `phase_margin`, `peaking_db`, `freq_step`; the VCO table (`Table`), the logic's band search (`search`, `lock_points`) and the loop rows over every lock point (`figures`) | `python3 model/pll.py --table vco_table.json --params loop.json` |
| `test_pll.py` | closed-form cases of DR-7 and of the plan, the search's c / c+1 rule and check window on a synthetic table | `python3 model/test_pll.py` |
| `rnm/` | the real-number loop in SystemVerilog (`rnm_loop.sv`: PFD with perr, pump, filter as state equations, VCO from the table, divide-by-32, references' start-up, detector) around the logic's RTL (`rtl/*.sv`), built by Verilator; cold start over fref 150 to 156.25 MHz | `python3 model/rnm/run.py --table vco_table.json --params loop.json --dir DIR` |
| `check/pump_charge.py` | the bias-fed PFD and pump's charge per reference cycle at fixed fb - ref offsets (one short run an offset, vctrl on the filter cell), its lock offset and its small-signal slope there (design review CR-1) | `python3 model/check/pump_charge.py --corner tt --vctrl 0.62` |
| `check/` | the model check: the pump's charge at the fit's lock voltage, then `step.sp` (a copy of the settling run with a 0.5 % reference frequency step or a 20 ps phase step, PFD, pump, filter and bias on transistors, the fitted oscillator) against `rnm/check_tb.sv` (the same loop from the same state) | `python3 model/check/run.py --corner tt --fit fit.json --params loop.json` |

Inputs. `vco_table.json` is the VCO bench's table of one corner (`sim/vco_bench.py`). `loop.json` holds
`icp_a`, `r_ohm`, `c1_f`, `c2_f` and, from the blocks bench, `icp_dc_a` and `pump_charge`. `icp_a` is the
small-signal slope of the pump's charge per cycle at its lock offset, the loop's gain (design review CR-1);
`icp_dc_a` is the pump's DC current (`sim/cp_bias_tb.sp`); `pump_charge` is the measured table of charge per
cycle against the fb - ref offset, which the real-number loop takes as its pump. The filter's values come from
`sim/lf_tb.sp` (`python3 sim/run_deck.py sim/lf_tb.sp --corner tt --cells lf`). `rnm` optionally gives the
start-up, detector and PFD numbers of the corner (defaults and their sources in `rnm/run.py`). `fit.json` holds
the cubic of the oscillator fit, its lock voltage and fref (`sim/loop.py`'s fit); the model check measures the
pump's table itself.

Figures, printed as `name = number`: `pll.py` loop_bw_min_mhz, loop_bw_max_mhz, phase_margin_min_deg,
peaking_max_db, lock_vctrl_min_v, lock_vctrl_max_v, kvco_lock_min_mhz_per_v, kvco_lock_max_mhz_per_v and where each
worst case lies; `rnm/run.py` lock_time_us, lock_time_fref_mhz, lock_time_min_us, cold_start_no_lock,
lock_flag_early_count; `check/run.py` the pump's figures (pump_slope_ratio, pump_slope_ua, pump_lock_offset_ps,
pump_icp_dc_ua), model_error_pct, linear_error_pct, step_peak_mv, model_peak_mv and their times, and the same for
the phase step (phase_step_error_pct, phase_linear_error_pct, phase_step_peak_mv and the others). A reference that never locks gives no lock_time_us (exit 2); a failed build or run exits 1.

The delay of the PFD is half a reference period in the linear loop; the closed-form cases use fref 153.125 MHz.
