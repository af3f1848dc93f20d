# Gielo

Gielo is the receive-clock PLL of a four-lane 4.8 to 5.0 Gb/s serial-link chip on SKY130 (sky130A, 1.8 V ±5 %,
−40 to 105 °C): an integer-N charge-pump PLL (reference 150 to 156.25 MHz, N = 32) whose LC VCO runs at 4.8 to
5.0 GHz and whose CML quadrature divide-by-two gives every lane four phases at 2.4 to 2.5 GHz. Its technique is
the VCO's amplitude calibration: a peak detector on the tank sets a 2-bit tail resistor bank, so current and
swing follow the corner instead of a worst-case bias. The VCO carries a published 65 nm low-power design ("A Low
Power VCO for Bluetooth Frequency Synthesizer", M.Tech report, IIT Madras, 2016) to this kit.

Where it stands: every analog block is a transistor circuit (xschem leaf cells) reworked after the review of the
first-cut loop (LR-1 to LR-6); the logic is SystemVerilog (sequencer, amplitude calibration, band search, lock and
loss of lock, watchdog, registers) with a self-checking Verilator bench; the loop model (`model/pll.py`), the
real-number loop with the logic's RTL (`model/rnm/`), the model check against transistors and the noise budget
are built; the top level takes the plan's ports with the logic inside through d_cosim. The quadrature divider
div2q is drawn (`layout/div2q.tcl`), checked, extracted and signed off on its own, and every bench of the loop's
sign-off simulates its extracted layout, the quadrature deck included; the logic's OpenROAD flow, the supply-ripple
bench and the datasheet come next; what is not met or not built yet is listed in `signoff/pending`.

## Block diagram

```
 refclk ─►┌─────┐ up/dn ┌────┐ vctrl ┌────┐      ┌──────────── vco ────────────┐ tank  ┌───────┐ I,Q  ┌────────┐   ┌──────────┐
 150-156M │ pfd ├──────►│ cp ├──┬──►│ lf ├──┬──►│ varactor ×3 (AC coupled)     ├──────►│ div2q ├──┬──►│outbuf×4├──►│lane loads│
      ┌──►└──┬──┘       └─▲──┘  │   └────┘  │   │ MIM bank ×4  tail bank ×2    │◄coil  └───────┘  │   └────────┘   └──────────┘
      │      │perr    hold│     └ vmid      │   │ nfet/pfet cross pair         │ (pi, Q 10)       │ I to div2, Q to an equal dummy
      │fb    ▼            │                 │   └──▲──────▲────────▲────▲──────┘                  ▼
      │  ┌───────────────┴──────┐          │      │vdd_vco │band    │tail│vbv0..2         ┌──────┐ 1.2G ┌──────┐ ┌───────┐
      └──┤ logic  @ ref/2       │◄─ amp_ok ┴─┤pkdet│◄ tank  │        │    │                │ div2 ├─────►│fbbuf ├►│ tspc8 ├─► fb
         │ (next issue: presets │            └─────┘        │        │    │                └──────┘      └──────┘ └───────┘
         │  stand in for now)   ├── bias_en, bias_fast, ldo_en, vco_en, band, tail, cp_en, hold
         └──────────────────────┘    ldo: vdd18 ─► vdd_vco     bias: vref_ldo vref_pk icp_ref vbv0..2 (filtered), vmid, vbn_cml
```

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | the twelve leaf cells, one block a file, each device's size explained beside it |
| `spice/` | the levels above: `gielo_pll.spice` (top: `gielo_pll` with the plan's ports and the logic through d_cosim, around `gielo_core`, the analog chain), `coil.spice` (pi model, Q 10), `lane_load.spice`, `routes.spice` (equal I/Q wires) |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file; `rtl/gielo_logic.sv` gives the ports, the register map and every clock-domain crossing |
| `tb/` | the logic's self-checking Verilator bench (`tb/gielo_tb.sv`, 17 scenarios) |
| `layout/` | `div2q.tcl`: the one drawn block, a Magic Tcl script that draws div2q from the kit's devices and paints its wiring (the floorplan's reasons in its comments) |
| `tests/faults/` | planted faults: each a deliberate test bug that signoff applies to a copy; each must make the logic bench fail |
| `model/` | `pll.py` (the linear loop and the logic's band search, read like their equations), `test_pll.py` (DR-7's closed form), `budget.py` (noise budget), `rnm/` (the real-number loop with the logic's RTL, cold start), `check/` (model check against transistors) |
| `sim/` | benches: plain ngspice decks (`*_tb.sp` of each block, `vco_slice.sp`, `loop_settle.sp`, `loop_lock.sp`, `startup.sp`, `startup_vco.sp`, `top_tb.sp`, `spur_tb.sp`, `divider_tb.sp` (the drawn divider), `quad_tb.sp` (quadrature at the lane loads), the noise and mismatch decks) and the scripts that run them (`blocks.py`, `loop.py`, `drift.py`, `logic.py`, `vco_bench.py`, `vco_sweep.py`, `spur.py`); `sim/cosim/` builds the logic for d_cosim |
| `signoff/` | `gielo.toml` (the loop's configuration), `div2q.toml` (the drawn divider's, kind analog), `gielo.limits.toml` and `div2q.limits.toml` (the locked limits, equal copies), `pending` |
| `docs/` | `review.md` (each review finding and its test), `failures.md` (design failures: what, cause, fix), plots and their generators (`plots.py`; `div2q_layout.py` for `div2q_layout.png`, from the GDS) |
| `build/` | everything generated (netlists, runs, waveforms, the logic's builds); not committed |

## Set-up and the commands

Gielo needs the sky130A kit under `$PDK_ROOT`, and on `PATH`: ngspice (with XSPICE's d_cosim and vlnggen),
xschem, Verilator 5, Yosys, Magic, Netgen and KLayout (the drawn divider), g++, GNU make, Python 3.11 with numpy (matplotlib for the plots), and `signoff`, the
machine's sign-off command, a tool the project needs and does not carry. `signoff` is the project's sign-off: only
a last line `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every miss is on the pending list).

A corner is `CORNER=tt|ss|ff` with `TEMP` (27; 105 or −40), a corner's name (`CORNER=ss_cold`), or a process alone
(`CORNER=ff`: both ff corners).

- `make loop CORNER=ss TEMP=105`: the closed loop at one corner: calibration and band search on the transistor
  VCO slice in the sequencer's order, the tuning curve and its fit, the settling run (transistor PFD, pump, filter
  and bias, the logic co-simulated through d_cosim and Verilator, fitted oscillator and dividers) from preset
  codes with a 1 ns phase error, then ten reference cycles of the whole loop on transistors started in lock, and
  the model check (`FREF=` picks the reference, default 153.125 MHz).
- `make blocks CORNER=…`: the VCO bench (every band, settled points, the detector's calibration), start-up,
  block decks, and the model at that corner (cold start, loop bandwidth and phase margin, spur, jitter).
- `make budget CORNER=…`: the noise budget (`.noise` on the pump, filter and LDO, the VCO's impulse sensitivity
  from charge kicks): jitter, an estimate. `make model-check CORNER=ff`: the real-number loop against transistors
  on a 0.5 % reference step, at both ff corners. `make drift CORNER=…`: frozen codes across temperature and
  supply. `make logic`: the logic's bench. `make model-test`: the linear model's own test.
- `make divider`: draws div2q from `layout/div2q.tcl` into `build/layout/` (GDS, never committed), extracts it
  (`build/extracted/div2q.spice`, which the Makefile's loop, blocks, drift, budget and model-check targets take;
  `make extracted` stops there) and runs `signoff run signoff/div2q.toml`: DRC in the KLayout and Magic decks,
  LVS, extraction and the `divider` bench (the extracted block with the loads it drives, clocked at 4.2, 4.9 and
  5.7 GHz at tt, ss_hot and ff_cold). `JOBS=N` limits it to N cores.
- The tests, as CI runs them: `make test` (the netlists, the model's test, `make divider`, `signoff run
  signoff/gielo.toml` at all five corners with the planted faults, then the print of `signoff/pending`). `.ci/run` installs what it needs
  and calls it.

A wrong corner, a missing kit or a failed simulation stops with a clear error and a non-zero exit; no figure
comes from a failed run.

## Results

Figures of the sign-off, `signoff run signoff/gielo.toml` as `.ci/run` runs it on a clean clone with CI=true and
an empty HOME (commit 377ea4f, 2026-12-22: the whole `.ci/run` 72 minutes on 8 cores, signoff's verdict FAIL only because the pending row drift_swing_max had nothing under it (ff_hot now 1.186 V after the bias fixes); that row is removed since, and every other miss is a listed pending row).
Table generated from that run's bench logs (each corner's `command.log`; for the mismatch rows the σ of the 30
samples' figures) by a short script run for this README (not committed), each figure line against the limits; a row marked unmet stands in `signoff/pending`; "not built" rows belong to issues
7 and 8. power, lock_typical, pkdet_sigma, the logic and top_readback rows are judged at tt only; the loop bench
prints power and lock at every corner.

<!-- results table: written by docs/results_table.py from the run named above -->
| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| vco_fmin (GHz) | ≤ 4.8 | 4.491 | 4.276 | 4.316 | 4.694 | 4.671 | met |
| vco_fmax (GHz) | ≥ 5.0 | 5.611 | 5.419 | 5.549 | 5.775 | 5.711 | met |
| band_overlap (%) | ≥ 30 | 57.53 | 49.65 | 51.62 | 64.33 | 62.99 | met |
| swing_min (V) | ≥ 0.7 | 0.8466 | 0.7642 | 0.876 | 0.9925 | 0.8599 | met |
| swing_max (V) | ≤ 1.2 | 0.9261 | 0.8545 | 0.9533 | 1.054 | 0.9194 | met |
| loop_bw_min (MHz) | ≥ 1.2 | 1.746 | 1.526 | 1.698 | 1.838 | 1.724 | met |
| loop_bw_max (MHz) | ≤ 3.5 | 2.183 | 2.039 | 2.232 | 2.249 | 2.1 | met |
| phase_margin (deg) | ≥ 55 | 62.52 | 63.22 | 63.1 | 60.52 | 60.72 | met |
| jitter (ps) | ≤ 1.5 | 0.4272 | 0.5212 | 0.4589 | 0.3554 | 0.3897 | met |
| ref_spur (dBc) | ≤ -40 | -96.91 | -92.83 | -91.28 | -90.76 | -106.3 | met |
| quadrature (ps) | ≤ 6 |  |  |  |  |  | not built |
| power (mW) | ≤ 60 | 35.72 | 29.8 | 29.93 | 42.89 | 45.83 | met |
| cold_start (us) | ≤ 30 | 28.23 | 29.06 | 27.82 | 27.62 | 28.03 | met |
| supply_jitter (ps) | ≤ 1.0 |  |  |  |  |  | not built |
| pkdet_sigma (V) | ≤ 0.01 | 0.008203 (σ of 30) |  |  |  |  | met |
| settle (ps) | ≤ 30 | 13.89 | 19.3 | 17.47 | 9.945 | 15.94 | met |
| lock (ps) | ≤ 100 | 36.06 | 36.03 | 59.33 | 34.21 | 44.08 | met |
| lock_typical (ps) | ≤ 100 | 36.06 | 36.03 | 59.33 | 34.21 | 44.08 | met |
| model_check (%) | ≤ 10 | 3.151 | 3.342 | 9.528 | 4.416 | 1.888 | met |
| logic_failures () | ≤ 0 | 0 |  |  |  |  | met |
| logic_scenarios () | ≥ 6 | 17 |  |  |  |  | met |
| logic_power (mW) | ≤ 2 |  |  |  |  |  | not built |
| flow_setup (ns) | ≥ 0 |  |  |  |  |  | not built |
| flow_hold (ns) | ≥ 0 |  |  |  |  |  | not built |
| flow_drc () | ≤ 0 |  |  |  |  |  | not built |
| flow_lvs () | ≤ 0 |  |  |  |  |  | not built |
| flow_antenna () | ≤ 0 |  |  |  |  |  | not built |
| own: vbv2_headroom (V) | ≥ 0.1 | 0.2847 | 0.2503 | 0.1473 | 0.3285 | 0.4334 | met |
| own: perr_caught () | ≥ 0.5 | 1 | 1 | 1 | 1 | 1 | met |
| own: perr_quiet () | ≤ 0.5 | 9.597e-06 | 1.095e-05 | 5.727e-06 | 1.37e-05 | 1.665e-05 | met |
| own: startup_refs (%) | ≤ 0.5 | 0.01627 | 0.07596 | 0.08048 | 0.004045 | 0.002904 | met |
| own: startup_vdd_vco (%) | ≤ 1.0 | 0.01916 | 0.09813 | 0.1 | 0.004702 | 0.003723 | met |
| own: hold_from_0v (ns) | ≤ 1000 | 415.1 | 559.6 | 500.1 | 300.6 | 337.4 | met |
| own: hold_from_1v4 (ns) | ≤ 1000 | 563 | 805.5 | 895.4 | 378.3 | 398 | met |
| own: outbuf_sigma (ps) | ≤ 0.8 | 0.4299 (σ of 30) | 0.5292 (σ of 30) | 0.6868 (σ of 30) | 0.3602 (σ of 30) | 0.3324 (σ of 30) | met |
| own: pkdet_trip (%) | ≤ 3 | 0.2275 | 0.04046 | 0.1345 | 0.7734 | 1.866 | met |
| own: startup_vco_freq (MHz) | ≤ 5 | 1.547 | 1.639 | 2.466 | 1.283 | 2.791 | met |
| own: ldo_noise (nV/rtHz) | ≤ 40 | 31.79 | 39.25 | 28.45 | 24.73 | 35.02 | met |
| own: top_readback () | ≥ 1 | 1 |  |  |  |  | met |
| own: drift_kvco (MHz/V) | ≥ 60 | 141.4 | 158.2 | 92.61 | 170.5 | 171.4 | met |
| own: drift_swing_min (V) | ≥ 0.7 | 0.7295 | 0.8161 | 0.6883 | 0.7468 | 0.8556 | unmet at ss_cold |
| own: drift_swing_max (V) | ≤ 1.2 | 1.099 | 1.046 | 0.9513 | 1.031 | 1.186 | met |

Wall time of the benches in that run (LR-5; the benches of all corners run side by side, so each is slowed by the
others): blocks.block_decks_wall_s 9 to 19 min; blocks.blocks_wall_s 42 to 56 min; blocks.budget_wall_s 4 to 6 min; blocks.rnm_wall_s 1 to 1 min; blocks.spur_wall_s 2 to 3 min; blocks.startup_vco_wall_s 5 to 8 min; blocks.transistor_wall_s 4 to 6 min; blocks.vco_bench_wall_s 19 to 40 min; drift.drift_wall_s 7 to 16 min; loop.calibration_wall_s 5 to 12 min; loop.lock_wall_s 8 to 20 min; loop.model_check_wall_s 16 to 36 min; loop.settle_wall_s 5 to 12 min; loop.top_wall_s 36 to 36 min.
<!-- end of results table -->

## The drawn divider (div2q)

`make divider` (run by `make test`) draws div2q from `layout/div2q.tcl`: the master (I) and slave (Q) latches
mirrored about the I/Q axis, each a column of tails, clock pair, data and cross pairs and loads; the tank enters
at the bottom through mirrored couplers, the clock gate lines cross at the axis, and the four outputs leave as
equal metal 2 lines with a vss shield between each two (`docs/div2q_layout.png`, drawn from the GDS by
`docs/div2q_layout.py`). Figures of `signoff run signoff/div2q.toml` in the clean-clone `.ci/run` of commit
377ea4f (2026-12-22): DRC clean in the KLayout and Magic decks, LVS 25 devices and 9 ports matched, area
2576.6 µm², 254.2 fF of extracted wiring (capacitance only), and the row iq_error (the extracted block with the
loads it drives, worst of 4.2, 4.9 and 5.7 GHz): 0.220 ps at tt, 0.279 ps at ss_hot, 0.174 ps at ff_cold against
1 ps (SIGNOFF PASS div2q). On the schematic the same bench gives 0.053 / 0.074 / 0.032 ps (`signoff sim signoff/div2q.toml divider --schematic`, during design): the drawn block's
extra error is coupling between the latches' wires (docs/failures.md, issue 7).

The drawn ring is slower than its schematic: the highest input at which the extracted div2q still divides is
9.0 GHz at tt and 7.25 GHz at ss_hot, against 10.75 and 8.75 GHz on the schematic (about 0.84 and 0.83 of the
schematic's speed; 10.5 against 11.5 GHz at ff_cold, stepped by 1 GHz there), from the divider bench run by
`signoff sim signoff/div2q.toml divider` with the input stepped, during design (not part of the sign-off). It still
divides with 27 % margin over the bench's top input of 5.7 GHz at ss_hot.

In the loop's sign-off div2q has its `layout` key (`signoff/gielo.toml`), so the blocks, loop, drift and quad benches
simulate its extracted netlist; its schematic carried no wire loads of its own, and the routes from its ports to
div2, the dummy and the outbufs (`spice/routes.spice`) stay as the top level's.

## Documents

The requirement is the specification ("Gielo specification"), the plan the architecture ("Gielo architecture"),
the findings the design review ("Gielo design review"); `docs/review.md` maps each finding and each case of the
second review to its test.
