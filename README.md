# Gielo

Gielo is the receive-clock PLL of a four-lane 4.8 to 5.0 Gb/s serial-link chip on SKY130 (sky130A, 1.8 V ±5 %,
−40 to 105 °C): an integer-N charge-pump PLL (reference 150 to 156.25 MHz, N = 32) whose LC VCO runs at 4.8 to
5.0 GHz and whose CML quadrature divide-by-two gives every lane four phases at 2.4 to 2.5 GHz. Its technique is
the VCO's amplitude calibration: a peak detector on the tank sets a 2-bit tail resistor bank, so current and
swing follow the corner instead of a worst-case bias. The VCO carries a published 65 nm low-power design ("A Low
Power VCO for Bluetooth Frequency Synthesizer", M.Tech report, IIT Madras, 2016) to this kit.

Where it stands: every analog block is a transistor circuit (xschem leaf cells) reworked after the review of the
first-cut loop (LR-1 to LR-6); the logic is SystemVerilog (sequencer, amplitude calibration, band search, lock and
loss of lock, watchdog, registers) with a self-checking Verilator bench, placed and routed on sky130hd by the
OpenROAD flow in `flow/`; the loop model (`model/pll.py`), the real-number loop with the logic's RTL
(`model/rnm/`), the model check against transistors and the noise budget are built; the top level takes the plan's
ports with the logic inside through d_cosim. The quadrature divider div2q is drawn (`layout/div2q.tcl`), checked,
extracted and signed off on its own, and every bench of the loop's sign-off simulates its extracted layout. One
bench a corner (`sim/corner.py`, signoff's bench loop) simulates each thing once, from the VCO bench to the ten
cycles on transistors and the supply-ripple paths of the stretch row supply_jitter, and `doc/datasheet.md`
(`make datasheet`) is the document a user of the block reads first. What is not met or not built yet is listed in `signoff/pending`.

## Block diagram

```
 refclk ─►┌─────┐ up/dn ┌────┐ vctrl ┌────┐      ┌──────────── vco ────────────┐ tank  ┌───────┐ I,Q  ┌────────┐   ┌──────────┐
 150-156M │ pfd ├──────►│ cp ├──┬──►│ lf ├──┬──►│ varactor ×3 (AC coupled)     ├──────►│ div2q ├──┬──►│outbuf×4├──►│lane loads│
      ┌──►└──┬──┘       └─▲──┘  │   └────┘  │   │ MIM bank ×4  tail bank ×2    │◄coil  └───────┘  │   └────────┘   └──────────┘
      │      │perr    hold│     └ vmid      │   │ nfet/pfet cross pair         │ (pi, Q 10)       │ I to div2, Q to an equal dummy
      │fb    ▼            │                 │   └──▲──────▲────────▲────▲──────┘                  ▼
      │  ┌───────────────┴──────┐          │      │vdd_vco │band    │tail│vbv0..2         ┌──────┐ 1.2G ┌──────┐ ┌───────┐
      └──┤ logic  @ ref/2       │◄─ amp_ok ┴─┤pkdet│◄ tank  │        │    │                │ div2 ├─────►│fbbuf ├►│ tspc8 ├─► fb
         │ sequencer, search,   │            └─────┘        │        │    │                └──────┘      └──────┘ └───────┘
         │ lock, regs @ reg_clk ├── bias_en, bias_fast, ldo_en, vco_en, band, tail, cp_en, hold
         └──────────────────────┘    ldo: vdd18 ─► vdd_vco     bias: vref_ldo vref_pk icp_ref vbv0..2 (filtered), vmid, vbn_cml
```

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | the twelve leaf cells, one block a file, each device's size explained beside it |
| `spice/` | the levels above: `gielo_pll.spice` (top: `gielo_pll` with the plan's ports and the logic through d_cosim, around `gielo_core`, the analog chain), `coil.spice` (pi model, Q 10), `lane_load.spice`, `routes.spice` (equal I/Q wires) |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file; `rtl/gielo_logic.sv` gives the ports, the register map and every clock-domain crossing |
| `tb/` | the logic's self-checking Verilator bench (`tb/gielo_tb.sv`, 36 scenarios) and its reset test in Icarus (`tb/gielo_reset_tb.sv`: every output bit checked for X or Z each ns for 20 µs, with reset low from time 0 and from an unknown level) |
| `flow/` | the logic's OpenROAD flow on sky130hd: `config.mk`, `constraint.sdc` and the flow's Tcl hooks, `activity_tb.v` (the routed netlist's start-up in Icarus, the activity for power) and `flow.py`, the bench that runs the flow and then timing at the slow and fast corners, DRC in KLayout and Magic, LVS in Magic and Netgen, antennas and power |
| `layout/` | `div2q.tcl`: the one drawn block, a Magic Tcl script that draws div2q from the kit's devices and paints its wiring (the floorplan's reasons in its comments); `merge_parallel.py`, which writes the extracted netlist with each device's parallel fingers as one instance for simulation |
| `tests/` | `run.py` and `test_*.py`, the measurement code's own tests (`make measure-test`: known answers, worst-of picks in both orders, missing and garbled inputs, with the list of known misses in `run.py`), and their input files in `tests/cases/` |
| `tests/faults/` | planted faults, each a deliberate test bug that signoff applies to a copy: four must make the logic bench fail, one (the lane buffer's tail mirror) the row outbuf_sigma, one (the pump's reference diode with two units) the row gain_bw_min, one (the PFD reset's last inverter drawn low-power) the row pfd_reset_pulse, and one (div2q's tail fingers in `layout/div2q.tcl`) the drawn divider's LVS |
| `model/` | `pll.py` (the linear loop and the logic's band search, read like their equations), `test_pll.py` (DR-7's closed form), `budget.py` (noise budget), `rnm/` (the real-number loop with the logic's RTL, cold start), `check/` (the model check against transistors, and `pump_charge.py`, the bias-fed PFD and pump's charge per reference cycle against the phase offset, which sets the loop's gain) |
| `sim/` | benches: plain ngspice decks (`*_tb.sp` of each block, `vco_slice.sp`, `loop_settle.sp`, `loop_lock.sp`, `startup.sp`, `startup_vco.sp`, `top_tb.sp`, `spur_tb.sp`, `divider_tb.sp` (the drawn divider), `quad_tb.sp` (quadrature at the lane loads), the `ripple_*.sp` decks, the noise and mismatch decks, and `cp_pulse_tb.sp` and `pfd_pump_tb.sp`, the pump from ideal pulses and the PFD's pulses at the pump's switch gates, kept for the pump-charge diagnosis) and the scripts that run them (`corner.py`, the bench a corner, and its stages `blocks.py`, `loop.py`, `drift.py`, `ripple.py`, `logic.py`, `reset.py`, `vco_bench.py`, `vco_sweep.py`, `spur.py`; `gain.py` and `pfd.py`, the model rows' and the PFD's own benches); `sim/cosim/` builds the logic for d_cosim |
| `signoff/` | `gielo.toml` (the loop's configuration), `div2q.toml` (the drawn divider's, kind analog), `gielo.limits.toml` and `div2q.limits.toml` (the locked limits, equal copies), `pending` |
| `doc/` | `datasheet.md` (generated by `datasheet.py`), [`design_review.rst`](doc/design_review.rst) (each review finding with its severity, fix and test), `failures.md` (design failures: what, cause, fix), plots and their generators (`plots.py`: tuning curves at every corner, the lock transient, phase noise by source; `div2q_layout.py` for `div2q_layout.png`, from the GDS), and `results_table.py`, which writes the README's results table from a sign-off run |
| `build/` | everything generated (netlists, runs, waveforms, the logic's builds); not committed |

## Set-up and the commands

Gielo needs the sky130A kit under `$PDK_ROOT`, and on `PATH`: ngspice (with XSPICE's d_cosim and vlnggen),
xschem, Verilator 5, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (the logic's
flow), Magic, Netgen and KLayout, g++, GNU make, Python 3.11, and `signoff`, the machine's sign-off command, a tool
the project needs and does not carry. The Python packages that the project imports are installed by one command,
the same that `.ci/run` runs:

```
python3 -m pip install numpy matplotlib
```

A make target or plot script that lacks one of them stops with a one-line error that names the package and
gives this command. `signoff` is the project's sign-off: only a last line `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means
every miss is on the pending list).

A corner is `CORNER=tt|ss|ff` with `TEMP` (27; 105 or −40), a corner's name (`CORNER=ss_cold`), or a process alone
(`CORNER=ff`: both ff corners).

- `signoff run` and the Makefile's corner targets run one bench a corner, `sim/corner.py` (signoff's bench
  `loop`), which simulates each thing once and runs its stages side by side: the VCO bench (every band, settled
  points, the detector's calibration), whose calibrations, band readings and curves feed the drift cases, the
  loop's presets and fit and the ripple's lock point; the start-up decks and block decks; one pump-charge table
  at the loop fit's lock voltage (its slope is the loop's gain), for the model and the model check; the model
  (cold start, loop bandwidth and phase margin, spur, jitter); the settling run and the ten cycles on
  transistors; the model check; the supply-ripple paths. A make target runs the VCO bench and then its own part.
- `make loop CORNER=ss TEMP=105`: the closed loop at one corner: calibration and band search on the transistor
  VCO slice in the sequencer's order, the tuning curve and its fit, the settling run (transistor PFD, pump, filter
  and bias, the logic co-simulated through d_cosim and Verilator, fitted oscillator and dividers) from preset
  codes with a 1 ns phase error, then ten reference cycles of the whole loop on transistors started in lock on
  the biased pump, and the model check (`FREF=` picks the reference, default 153.125 MHz). `python3 sim/loop.py --corner …` runs the
  same loop on a calibration, points and curve of its own, without the VCO bench, while designing the loop.
- `make blocks CORNER=…`: the VCO bench, the drift cases, start-up, block decks, the pump's charge per cycle, and
  the model at that corner. `python3 model/check/pump_charge.py --corner ss_cold --vctrl 0.62`: the pump's charge
  alone.
- `make gain CORNER=tt`: the model rows' own bench (`sim/gain.py`, signoff's bench `gain`, at tt): at 150,
  153.125 and 156.25 MHz the calibration and band search on the transistor slice, Kvco from the five 50 mV
  levels about the lock voltage, the pump's charge slope there and the filter, through `model/pll.py`'s
  bandwidth and phase margin. A pump or PFD fault reruns it in minutes, not the corner's whole bench.
- `make pfd CORNER=…`: the PFD's deck (`sim/pfd.py`, signoff's bench `pfd`): the reset pulse and the perr
  cases, on a bench of their own so that a slip in the PFD is caught without rerunning the corner's whole bench.
- `make budget CORNER=…`: the noise budget (`.noise` on the pump, filter and LDO, the VCO's impulse sensitivity
  from charge kicks): jitter, an estimate. `make model-check CORNER=ff`: the real-number loop against transistors
  on a 0.5 % reference step and a 20 ps phase step, at both ff corners. `make drift CORNER=…`: frozen codes across temperature and
  supply (the VCO bench, whose calibration at the corner's own condition the drift cases take, then the drift
  cases). `make ripple CORNER=…`: the supply-ripple paths. `make logic`: the logic's bench. `make flow`: the
  logic through the OpenROAD flow and its checks (needs `FLOW_HOME`, OpenROAD-flow-scripts). `make model-test`:
  the linear model's own test. `make measure-test`: the measurement code's own tests, which print the known misses. `make datasheet BUILD=DIR RUN="…"`: the plots and `doc/datasheet.md` from the
  sign-off run in the build folder DIR (default `build/`), named RUN. With `OUT=DIR` they are written to that
  folder instead, and `doc/` stays as it is.
- `make divider`: draws div2q from `layout/div2q.tcl` into `build/layout/` (GDS, never committed), extracts it
  (`build/extracted/div2q.spice`, which the Makefile's loop, blocks, drift, budget and model-check targets take;
  `make extracted` stops there) and runs `signoff run signoff/div2q.toml`: DRC in the KLayout and Magic decks,
  LVS, extraction and the `divider` bench (the extracted block with the loads it drives, clocked at 4.2, 4.9 and
  5.7 GHz at tt, ss_hot and ff_cold). `JOBS=N` limits it to N cores.
- The tests, as CI runs them: `make test` (the netlists, the model's test, the measurement tests, `make divider`, `signoff run
  signoff/gielo.toml` at all five corners with the planted faults, then the print of `signoff/pending`). `.ci/run` installs what it needs
  and calls it, checks that every bench run finished, and then writes the plots and the datasheet of its own run
  into `build/datasheet` (`make datasheet OUT=build/datasheet`).

A wrong corner, a missing kit or a failed simulation stops with a clear error and a non-zero exit; no figure
comes from a failed run.

## Results

Figures of the sign-off, `signoff run signoff/gielo.toml` as `.ci/run` runs it on a clean clone with CI=true and
an empty HOME: commit 22c5cfd, 2026-12-25. Every command-bench run finished (bench.status ok, 14 runs: loop and
pfd at five corners, gain at tt, logic, reset and flow once), the measurement tests passed (115, no known miss),
the drawn divider's verdict was SIGNOFF PASS div2q with its layout fault caught, and the loop's SIGNOFF OPEN, every
miss being a row of `signoff/pending`, with all seven of its planted faults caught in 671 s; `.ci/run` exited 0
and wrote the plots and the datasheet of its own run into `build/datasheet`. The whole `.ci/run` took 63.2
minutes on 8 cores and 385 CPU minutes of user and system time (from `time` around it), against 58.5 minutes and
431 CPU minutes for fc42d21, which ran 8 command-bench runs and five faults.

Against the run of fc42d21 the figures moved in four ways. The band search's first three steps count 128
cycles (design review SR-4), so cold_start reads 22.55 to 23.47 µs instead of 27.57 to 28.33, and the logic's
picks moved at a few references, so loop_bw_min reads 1.644 MHz at ss_hot instead of 1.567 (jitter and
phase_margin move with it). The logic runs 36 scenarios (the search's shortened steps at the band edges). The
logic's block is placed with a 4 µm core margin and its pins drawn in the GDS (failure notes, the logic's flow):
1.806 mW, 0.658 ns of setup and 0.091 ns of hold. New own rows: gain_bw_min, gain_bw_max and gain_phase_margin
(the gain bench, SR-3), pfd_reset_pulse (SR-7), tuning_reserve, unmet at every corner, and
lock_points_unreachable (SR-5). Every other row read as in that run, but for pkdet_trip at ff_cold, 0.8220 %
against 0.8221, since the pkdet deck leaves the idle pump off the bias cell (failure notes, the sign-off on CI's
machine). The table is written by
`doc/results_table.py` from that run's `values.csv` (signoff's figures: for a row with samples its worst sample,
for a sigma row its sigma), each figure against its limit; a row marked unmet or not built stands in
`signoff/pending`. power, lock_typical, pkdet_sigma, the gain rows, the logic, flow, reset and top_readback rows
are judged at tt only. jitter is an estimate from the noise budget (`make budget`), since ngspice has no
periodic noise analysis. The goal total_power_mw, the loop's power and the logic's, reads 37.93 mW against
60 mW.

<!-- results table: written by doc/results_table.py from the run named above -->
The margin column gives the distance of the worst corner's figure from its limit, positive inside the limit, in the row's unit and, where the limit is a nonzero level in a linear unit, as a share of the limit.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | margin | status |
|---|---|---|---|---|---|---|---|---|
| vco_fmin (GHz) | ≤ 4.8 | 4.475 | 4.262 | 4.302 | 4.677 | 4.654 | 0.1227 at ff_cold (3 %) | met |
| vco_fmax (GHz) | ≥ 5.0 | 5.579 | 5.389 | 5.516 | 5.744 | 5.68 | 0.3894 at ss_hot (8 %) | met |
| band_overlap (%) | ≥ 30 | 57.91 | 49.89 | 51.17 | 64.53 | 63.09 | 19.89 at ss_hot (66 %) | met |
| swing_min (V) | ≥ 0.7 | 0.8448 | 0.7615 | 0.8735 | 0.9909 | 0.8583 | 0.0615 at ss_hot (9 %) | met |
| swing_max (V) | ≤ 1.2 | 0.9242 | 0.852 | 0.963 | 1.052 | 0.918 | 0.148 at ff_cold (12 %) | met |
| loop_bw_min (MHz) | ≥ 1.2 | 1.831 | 1.644 | 1.742 | 2 | 1.785 | 0.4437 at ss_hot (37 %) | met |
| loop_bw_max (MHz) | ≤ 3.5 | 2.223 | 2.115 | 2.259 | 2.463 | 2.347 | 1.037 at ff_cold (30 %) | met |
| phase_margin (deg) | ≥ 55 | 62.74 | 63.1 | 63.05 | 61.23 | 61.02 | 6.016 at ff_hot (11 %) | met |
| jitter (ps), an estimate | ≤ 1.5 | 0.4242 | 0.5062 | 0.4436 | 0.3373 | 0.3717 | 0.9938 at ss_hot (66 %) | met |
| ref_spur (dBc) | ≤ -40 | -81.74 | -80.68 | -78.41 | -81.42 | -81.55 | 38.41 at ss_cold | met |
| quadrature (ps) | ≤ 6 | 2.491 (worst of 30) | 2.716 (worst of 30) | 3.284 (worst of 30) | 2.853 (worst of 30) | 2.451 (worst of 30) | 2.716 at ss_cold (45 %) | met |
| power (mW) | ≤ 60 | 36.12 |  |  |  |  | 23.88 (40 %) | met |
| cold_start (us) | ≤ 30 | 22.91 | 23.47 | 22.8 | 22.55 | 22.99 | 6.53 at ss_hot (22 %) | met |
| supply_jitter (ps) | ≤ 1.0 | 14.74 | 26.3 | 59.46 | 10.1 | 8.012 | -58.46 at ss_cold (-5846 %) | unmet at tt, ss_hot, ss_cold, ff_cold, ff_hot |
| pkdet_sigma (V) | ≤ 0.01 | 0.008203 (sigma of 30) |  |  |  |  | 0.001797 (18 %) | met |
| settle (ps) | ≤ 30 | 0.03264 | 10.01 | 11.58 | 5.705 | 10.82 | 18.42 at ss_cold (61 %) | met |
| lock (ps) | ≤ 100 | 32.29 | 4.723 | 37.15 | 31.18 | 16.5 | 62.85 at ss_cold (63 %) | met |
| lock_typical (ps) | ≤ 100 | 32.29 |  |  |  |  | 67.71 (68 %) | met |
| model_check (%) | ≤ 10 | 3.298 | 2.949 | 3.88 | 2.902 | 2.663 | 6.12 at ss_cold (61 %) | met |
| logic_failures | ≤ 0 | 0 |  |  |  |  | 0 | met |
| logic_scenarios | ≥ 6 | 36 |  |  |  |  | 30 | met |
| reset_unknown | ≤ 0 | 0 |  |  |  |  | 0 | met |
| logic_power (mW) | ≤ 2 | 1.806 |  |  |  |  | 0.194 (10 %) | met |
| flow_setup (ns) | ≥ 0 | 0.6581 |  |  |  |  | 0.6581 | met |
| flow_hold (ns) | ≥ 0 | 0.0911 |  |  |  |  | 0.0911 | met |
| flow_drc | ≤ 0 | 0 |  |  |  |  | 0 | met |
| flow_lvs | ≤ 0 | 0 |  |  |  |  | 0 | met |
| flow_antenna | ≤ 0 | 0 |  |  |  |  | 0 | met |
| own: vbv2_headroom (V) | ≥ 0.1 | 0.2847 | 0.2503 | 0.1473 | 0.3285 | 0.4334 | 0.0473 at ss_cold (47 %) | met |
| own: perr_caught | ≥ 0.5 | 1 | 1 | 1 | 1 | 1 | 0.5 at tt | met |
| own: perr_quiet | ≤ 0.5 | 2.045e-05 | 1.438e-05 | 9.312e-06 | 9.37e-06 | 1.782e-05 | 0.5 at tt | met |
| own: startup_refs (%) | ≤ 0.5 | 0.01627 | 0.07596 | 0.08048 | 0.004045 | 0.002904 | 0.4195 at ss_cold (84 %) | met |
| own: startup_vdd_vco (%) | ≤ 1.0 | 0.01916 | 0.09813 | 0.1 | 0.004702 | 0.003723 | 0.9 at ss_cold (90 %) | met |
| own: hold_from_0v (ns) | ≤ 1000 | 415.1 | 559.6 | 500.1 | 300.6 | 337.4 | 440.4 at ss_hot (44 %) | met |
| own: hold_from_1v4 (ns) | ≤ 1000 | 563 | 805.5 | 895.4 | 378.3 | 393.6 | 104.6 at ss_cold (10 %) | met |
| own: pump_slope_ratio | ≥ 0.85 ≤ 1.15 | 0.8952 | 0.932 | 0.8728 | 1.116 | 0.9078 | 0.0228 at ss_cold | met |
| own: gain_bw_min (MHz) | ≥ 1.2 | 1.971 |  |  |  |  | 0.7707 (64 %) | met |
| own: gain_bw_max (MHz) | ≤ 3.5 | 2.136 |  |  |  |  | 1.364 (39 %) | met |
| own: gain_phase_margin (deg) | ≥ 55 | 62.94 |  |  |  |  | 7.94 (14 %) | met |
| own: pfd_reset_pulse (ps) | ≥ 120 ≤ 250 | 183.8 | 245.9 | 248.5 | 145.6 | 147.8 | 1.52 at ss_cold (1 %) | met |
| own: outbuf_sigma (ps) | ≤ 0.8 | 0.4299 (sigma of 30) | 0.5292 (sigma of 30) | 0.6868 (sigma of 30) | 0.3602 (sigma of 30) | 0.3324 (sigma of 30) | 0.1132 at ss_cold (14 %) | met |
| own: iq_skew (ps) | ≤ 1.0 | 0.01063 | 0.009375 | 0.01688 | 0.01188 | 0.00125 | 0.9831 at ss_cold (98 %) | met |
| own: quad_delay_sigma_i (ps) | ≤ 0.8 | 0.8026 (sigma of 30) | 1.146 (sigma of 30) | 0.931 (sigma of 30) | 0.6545 (sigma of 30) | 1.386 (sigma of 30) | -0.5856 at ff_hot (-73 %) | unmet at tt, ss_hot, ss_cold, ff_hot |
| own: quad_delay_sigma_ib (ps) | ≤ 0.8 | 0.752 (sigma of 30) | 1.029 (sigma of 30) | 0.8684 (sigma of 30) | 0.5956 (sigma of 30) | 1.614 (sigma of 30) | -0.8141 at ff_hot (-102 %) | unmet at ss_hot, ss_cold, ff_hot |
| own: quad_delay_sigma_q (ps) | ≤ 0.8 | 0.777 (sigma of 30) | 0.9026 (sigma of 30) | 0.9743 (sigma of 30) | 0.6893 (sigma of 30) | 1.306 (sigma of 30) | -0.5055 at ff_hot (-63 %) | unmet at ss_hot, ss_cold, ff_hot |
| own: quad_delay_sigma_qb (ps) | ≤ 0.8 | 0.752 (sigma of 30) | 1.093 (sigma of 30) | 0.989 (sigma of 30) | 0.5608 (sigma of 30) | 1.444 (sigma of 30) | -0.6438 at ff_hot (-80 %) | unmet at ss_hot, ss_cold, ff_hot |
| own: pkdet_trip (%) | ≤ 3 | 1.042 | 1.164 | 0.613 | 0.822 | 2.708 | 0.2921 at ff_hot (10 %) | met |
| own: startup_vco_freq (MHz) | ≤ 5 | 2.262 | 1.855 | 2.803 | 1.028 | 2.663 | 2.197 at ss_cold (44 %) | met |
| own: startup_cal_code | ≥ 1 | 1 | 1 | 1 | 1 | 1 | 0 at tt | met |
| own: tuning_reserve (MHz) | ≥ 45 | 27.07 | 13.14 | 23.77 | 31.36 | 24.56 | -31.86 at ss_hot (-71 %) | unmet at tt, ss_hot, ss_cold, ff_cold, ff_hot |
| own: lock_points_unreachable | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 at tt | met |
| own: ldo_noise (nV/rtHz) | ≤ 40 | 31.79 | 39.25 | 28.45 | 24.73 | 35.02 | 0.75 at ss_hot (2 %) | met |
| own: top_readback | ≥ 1 | 1 |  |  |  |  | 0 | met |
| own: drift_kvco (MHz/V) | ≥ 60 | 151.1 | 130.1 | 56.61 | 149.8 | 167.2 | -3.39 at ss_cold (-6 %) | unmet at ss_cold |
| own: drift_swing_min (V) | ≥ 0.7 | 0.7307 | 0.7725 | 0.7049 | 0.7477 | 0.8564 | 0.0049 at ss_cold (1 %) | met |
| own: drift_swing_max (V) | ≤ 1.2 | 1.1 | 1.031 | 0.9521 | 1.032 | 1.187 | 0.013 at ff_hot (1 %) | met |

Wall time of the command benches in that run, least to most over the corners: flow.flow_wall_s 8 to 8 min; gain.gain_wall_s 23 to 23 min; loop.budget_wall_s 2 to 9 min; loop.calibration_wall_s 0 to 0 min; loop.drift_wall_s 2 to 32 min; loop.lock_wall_s 13 to 22 min; loop.loop_wall_s 44 to 51 min; loop.model_check_transistor_wall_s 4 to 7 min; loop.pump_charge_wall_s 11 to 22 min; loop.rnm_wall_s 1 to 1 min; loop.settle_wall_s 8 to 10 min; loop.spur_wall_s 2 to 7 min; loop.startup_vco_wall_s 4 to 8 min; loop.transistor_wall_s 2 to 9 min; loop.vco_bench_wall_s 14 to 26 min; pfd.pfd_wall_s 2 to 8 min; reset.reset_wall_s 0 to 0 min.

CPU time of their simulations where a bench prints it, least to most over the corners and the sum: flow.flow_cpu_s 9 to 9 min, 9 in all; gain.gain_cpu_s 10 to 10 min, 10 in all; loop.drift_core_min 2 to 14 min, 24 in all; loop.lock_cpu_s 8 to 12 min, 49 in all; loop.loop_cpu_s 51 to 72 min, 300 in all; loop.model_check_cpu_s 7 to 10 min, 42 in all; loop.model_check_pump_cpu_s 0 to 0 min, 1 in all; loop.model_check_transistor_cpu_s 7 to 9 min, 38 in all; loop.pump_charge_cpu_s 4 to 5 min, 23 in all; loop.settle_cpu_s 4 to 5 min, 23 in all; loop.stage_block_decks_cpu_s 4 to 6 min, 24 in all; loop.stage_calibration_cpu_s 0 to 0 min, 0 in all; loop.stage_closed_cpu_s 12 to 16 min, 72 in all; loop.stage_drift_cpu_s 2 to 14 min, 24 in all; loop.stage_model_check_cpu_s 0 to 0 min, 0 in all; loop.stage_model_cpu_s 3 to 3 min, 15 in all; loop.stage_pump_cpu_s 4 to 5 min, 23 in all; loop.stage_ripple_cpu_s 3 to 3 min, 14 in all; loop.stage_ripple_side_cpu_s 0 to 1 min, 2 in all; loop.stage_startup_cpu_s 0 to 0 min, 1 in all; loop.stage_startup_vco_cpu_s 3 to 3 min, 14 in all; loop.stage_top_cpu_s 7 to 7 min, 7 in all; loop.stage_vco_cpu_s 8 to 20 min, 58 in all; loop.vco_bench_core_min 8 to 20 min, 58 in all; pfd.pfd_cpu_s 2 to 3 min, 11 in all; reset.reset_cpu_s 0 to 0 min, 0 in all.
<!-- end of results table -->

## The pump's gain

The loop's gain is the slope of the charge that the PFD and pump deliver per reference cycle against the fb − ref
offset, at the offset where the loop locks. `model/check/pump_charge.py` measures it on transistors, with the bias
cell feeding the pump and the loop filter on its output, one two-cycle run an offset (the first cycle warms up the
pump's nodes). The maximum step is 2.5 ps, and halving it moved the charge by 0.02 to 0.26 % in the sign-off.
The offsets run out to ±500 ps, and 10 ps apart within ±100 ps of the lock offset. The corner's bench measures
it once, at the loop fit's lock voltage at 153.125 MHz on the preset band, and its slope at the lock offset is the
Icp of every model row (loop_bw_*, phase_margin, jitter, cold_start and the noise budget). The real-number loop
takes the whole table, and so does the model check, which starts the transistor side at the zero of its own
deck with its own fb edge (doc/failures.md, the model check's start). Until the one bench a corner, the blocks
bench measured the table at the lock voltage of 156.25 MHz and the model check a second one of its own.

The earlier pump gave two to three times its DC current near lock (design review CR-1). Its switch pairs are now
timed from up and dn alone, and the PFD's outputs carry no pass-gate complement (doc/failures.md, pump charge
against phase offset). Figures of the clean-clone sign-off of bebe1ed (blocks bench), before the step was paced over the edges:

| corner | vctrl (V) | DC current (µA) | slope at lock (µA) | lock offset (ps) | pump_slope_ratio, worst chord / DC |
|---|---|---|---|---|---|
| tt | 0.5465 | 68.70 | 71.13 | 22.15 | 0.880 |
| ss_hot | 0.7014 | 56.57 | 60.52 | 22.11 | 0.921 |
| ss_cold | 0.7606 | 60.06 | 63.73 | 13.28 | 0.916 |
| ff_cold | 0.7549 | 83.44 | 90.54 | 13.46 | 0.897 |
| ff_hot | 0.6510 | 78.35 | 88.35 | 19.63 | 1.128 |

The loop bench's model check in the same run (0.5 % frequency step, the row model_check, and beside it a 20 ps
phase step that is printed and not a row):

| corner | model_error_pct | phase_step_error_pct | linear loop's error (%) | lock offset, table / own edge (ps) |
|---|---|---|---|---|
| tt | 3.03 | 4.03 | 4.30 | 19.55 / −1.07 |
| ss_hot | 2.76 | 4.44 | 6.67 | 22.42 / −1.95 |
| ss_cold | 3.79 | 4.10 | 4.09 | 18.80 / −6.51 |
| ff_cold | 2.85 | 6.16 | 11.37 | 13.10 / −2.75 |
| ff_hot | 2.56 | 4.71 | 9.45 | 18.42 / 2.32 |

The model rows have a short bench of their own, `gain` (`sim/gain.py`), so that a pump or PFD fault is caught
without the corner's whole bench. At tt it calibrates and searches the slice at 150, 153.125 and 156.25 MHz,
reads Kvco at lock from the band's curve and the pump's slope at that lock voltage, and puts them through the
model (rows gain_bw_min, gain_bw_max and gain_phase_margin). With `make gain CORNER=tt` it read 1.9707, 2.1365
and 2.0794 MHz and 62.94 to 63.10 degrees in 293 s of wall time and 821 CPU s, within 2.5 % of the corner's
bench at the same reference and band. In the clean-clone run of 22c5cfd it read the same figures in 571 CPU s;
its 1397 s of wall time there are mostly waits for a core slot beside the five corners' benches. The planted pump
fault halves the pump's slope and reads 1.0556 MHz (doc/failures.md, the model rows' own bench); in that run's
faults stage its gain bench took 224 s of wall time and 583 CPU s.

## The drawn divider (div2q)

`make divider` (run by `make test`) draws div2q from `layout/div2q.tcl`: the master (I) and slave (Q) latches
mirrored about the I/Q axis, each a column of tails, clock pair, data and cross pairs and loads; the tank enters
at the bottom through mirrored couplers, the clock gate lines cross at the axis, and the four outputs leave as
equal metal 2 lines with a vss shield between each two (`doc/div2q_layout.png`, drawn from the GDS by
`doc/div2q_layout.py`). Figures of `signoff run signoff/div2q.toml` in the clean-clone `.ci/run` named in Results (caa701a): DRC clean in
the KLayout and Magic decks, LVS matched, area 2576.6 µm², and the row iq_error (the extracted block with the loads
it drives, its clock through the coil's pi model tuned and driven for 0.82 V, worst of 4.2, 4.9 and 5.7 GHz): 0.193
ps at tt, 0.258 ps at ss_hot, 0.156 ps at ff_cold against 1 ps (SIGNOFF PASS div2q); with ideal sines the same
bench gave 0.220, 0.279 and 0.174 ps. The planted layout fault (each tail drawn with 14 fingers) fails its LVS, as
it must. On the schematic the same bench gives 0.053 / 0.074 / 0.032 ps (`signoff sim signoff/div2q.toml divider --schematic`, during design): the drawn block's
extra error is coupling between the latches' wires (doc/failures.md, the drawn divider).

The drawn ring is slower than its schematic: the highest input at which the extracted div2q still divides is
9.0 GHz at tt and 7.25 GHz at ss_hot, against 10.75 and 8.75 GHz on the schematic (about 0.84 and 0.83 of the
schematic's speed; 10.5 against 11.5 GHz at ff_cold, stepped by 1 GHz there), from the divider bench run by
`signoff sim signoff/div2q.toml divider` with the input stepped, during design (not part of the sign-off). It still
divides with 27 % margin over the bench's top input of 5.7 GHz at ss_hot.

In the loop's sign-off div2q has its `layout` and `extracted` keys (`signoff/gielo.toml`), so the blocks, loop,
drift and quad benches simulate its extracted netlist; its schematic carried no wire loads of its own, and the
routes from its ports to div2, the dummy and the outbufs (`spice/routes.spice`) stay as the top level's. The
netlist that both sign-offs simulate is Magic's with each device's parallel fingers as one instance
(`build/pex/div2q.spice`, written by `layout/merge_parallel.py` in `make extracted`): Magic writes one transistor a
finger, 92 where the schematic has 14, and the VCO runs that carry them took about 1.5 times as long for the same
figures (doc/failures.md, the drawn divider).

## Quadrature at the lane loads

The quad bench (`sim/quad_tb.sp`, DR-8) takes the extracted div2q with div2 on I and its identical dummy on Q, the
equal routes and the four lane buffers on their lane loads, its clock driven through the coil's pi model (a sine
current into the tuned tank, set for 0.82 V of differential peak by two .ac runs with div2q on it, design review CR-8), and reads the four rising-edge spacings I→Q→Ib→Qb→I
at the far ends of the loads, at 4.8 and 5.0 GHz in one run (the tank source steps phase-continuously between
them), each window after 16 ns, once the buffers' AC-coupled stages have settled (doc/failures.md, quad bench). Each
corner runs once with mismatch off and 30 times with it (fixed seeds): 155 runs at a 2 ps step (31 runs in 6.0 CPU minutes at
ss_cold, `signoff sim signoff/gielo.toml quad --corner ss_cold` during design). Figures of the
clean-clone sign-off named in Results: the row quadrature (worst deviation from a quarter period over both inputs
and the 30 samples) 2.49 ps at tt, 2.72 at ss_hot, 3.28 at ss_cold, 2.85 at ff_cold and 2.45 at ff_hot against
6 ps; with mismatch off the I-to-Q skew (row iq_skew) is 0.001 to 0.017 ps.
Each buffer's delay σ in place (rows quad_delay_sigma_*) reads 0.56 to 1.61 ps against the 0.8 ps of DR-8's
budget and stands in `signoff/pending`: measured from the buffer's own input crossing, it counts the buffers'
correction of div2q's duty error (a duty error of σ 2.5 ps at ff_hot, which the delay difference of the I and Ib
buffers follows with correlation −0.96, from ngspice runs of the ff_hot sample decks of 89c5c5a, before the
fingers were merged, with div2q's own crossings added, during design), so the I-to-Ib and Q-to-Qb spacings there keep a σ of 0.8 ps; on an ideal input the buffer's own σ is met at
every corner (row outbuf_sigma).

## The logic's flow

`flow/` takes `rtl/` through OpenROAD-flow-scripts on sky130hd. Timing is repaired at the slow (ss, 100 °C,
1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners, with refclk and fb timed at 6.4 and 5.5 ns (the band search
visits bands up to 5.75 GHz), reg_clk at 20 ns, and each crossing between the asynchronous domains bounded to one
period of its destination's divided clock (`flow/constraint.sdc`). The constraints derate late delays by 1.05 and
early ones by 0.95, on cells and nets, as the specification asks. Every step of the flow reads them (OpenSTA
writes the derate back into each step's constraints), so the repairs at floorplan, after the clock tree and
after global routing close on derated delays. The bench `flow` (`flow/flow.py`) runs the flow,
reads slack with one corner loaded at a time and the derate as OpenSTA holds it (stated at the head of each timing
report, and the bench stops if it is less than 5 %), runs DRC on the GDS in KLayout and in Magic, LVS with Magic's
extraction and Netgen, the antenna check, and power at the typical corner with the activity of the routed netlist
in Icarus through reset, calibration, band search and 12 µs of lock (`flow/activity_tb.v`). Its figures are in
the results table (rows logic_power and flow_*); the goal total_power_mw adds logic_power to the loop's power.
The core has 4 µm of margin to the die's edge, and the bench's GDS writes each pin on its layer's drawing as well
as its pin layer (failure notes, the logic's flow). In the clean-clone run of 22c5cfd the bench took 7.8 minutes.

## Supply ripple

The ripple stage of the corner's bench (`sim/ripple.py`) applies a 1 MHz sine of 20 mV amplitude to vdd18 (the stricter reading of the
specification's 20 mV) at the lock point that the logic's calibration and search find at 153.125 MHz. Each path is
measured on transistors at the corner: the oscillator with its LDO and the bias taps' ripple from an .ac of the
whole core, the feedback chain's delay and the lane buffers' delays at vdd18 ± 20 mV. The loop's transfer at 1 MHz
comes from the linear loop of `model/pll.py`, because a closed-loop transient of 3 µs on the transistor PFD, pump
and bias took 610 CPU seconds at tt. In the sign-off of a4db067 the feedback chain dominates at every
corner: at tt its delay moves by 10.5 ps for +20 mV and reaches the lanes as 22.9 ps peak to peak (|H| = 1.09 at 1
MHz), against 12.8 ps from the oscillator path (|1 − H| = 0.80; the regulator passes −25 dB) and 6.9 ps from the
lane buffers, 14.6 ps in all after the phasors' partial cancellation; at ss_cold the feedback chain's share is
75.5 ps. div2, fbbuf and tspc8 run straight from vdd18 and vbn_cml carries 8 % of the ripple, so the fix is a
supply of their own with a filtered bias (doc/failures.md, supply ripple). The row is a stretch row and is listed
in `signoff/pending`.

## Sign-off time

The clean-clone `.ci/run` named in Results took 63.2 minutes on 8 cores for 385 CPU minutes. Its one bench a
corner, loop (`sim/corner.py`), took 300 CPU minutes over the five corners (383 in the run of fc42d21) and ran
44.1 to 51.4 minutes a corner with all five side by side; the spec stage took 51.5 minutes and the faults 11.2,
set by the PFD fault's five corners, which signoff runs one after another (2 to 2.7 minutes each). Every ngspice
run of the project's benches holds one of 8 core slots (`gielo_sim.core_slot`): in the run of 14141bb, without
them, benches, corners and faults ran side by side at a load of 19, and the same deck's CPU grew by half
(failure notes, the sign-off's cores). signoff's own sample decks (quad, outbuf_mc, detector) take no slot.
CI's own run of d7363b2, the code of fc42d21, ended after 86.4 minutes with SIGNOFF FAIL on spec (the part of its
output on record names no row), where that code took 58.5 minutes here; if CI's machine runs at that pace, this
run would take about 93 minutes there, over the 80 that a run may take (not measured). Each stage prints the CPU
of its own ngspice runs; over the five corners, in CPU minutes:

| stage | what | CPU minutes |
|---|---|---|
| closed | the settling run, the lock start and the ten cycles on the biased pump | 71.9 |
| vco | the VCO bench: calibrations, band curves (50 mV only where a lock point can sit), the model's table | 58.2 |
| model_check | the step runs (a child process, its own figure model_check_cpu_s) | 42.0 |
| drift | the drift cases | 23.8 |
| block_decks | pump, LDO, filter and pkdet decks (the pkdet deck on the bias cell without the idle pump) | 23.7 |
| pump | the one pump-charge table | 22.7 |
| model | spur and noise budget decks | 15.3 |
| startup_vco | the LR-1 deck in the sequencer's timing | 14.3 |
| ripple | the oscillator's ripple run | 13.6 |
| top, ripple_side, startup | the top deck at tt, the bias .ac and delay runs, the DR-6 decks | 9.3 |

Beside the loop, the PFD bench took 11 CPU minutes over five corners, the gain bench 9.5 at tt and the flow 9.2.
In the run of fc42d21 the block decks took 69.4 CPU minutes with the idle pump on the pkdet deck.

The VCO slice and the detector's 30 samples on the bias cell (design review CR-8) would cost about 270 and 100
CPU minutes more, which the 80 minutes that a run may take do not hold (pending real_sources_slice).

Before, the clean-clone `.ci/run` of a4db067 took 72.1 minutes on 8 cores for 515 CPU minutes, against 74.5 minutes
and 533 CPU minutes for b43d0a7, 102 and 756 for caa701a and 119.7 and 928 for bebe1ed. It also runs more than
those: the reset test, the measurement tests, the logic's 33 scenarios and the plots and datasheet of its own run.
The cuts, each shown at one or two corners in `doc/failures.md` (sign-off time):

| part | cause | fix | CPU minutes over five corners in the sign-offs, or the share measured at one corner |
|---|---|---|---|
| pump-charge tables (blocks and model check) | the 2.5 ps maximum step over the whole 6.4 ns cycle | the step paced to about 2.5 ps over the edges only, 25 ps elsewhere; the model check's table without the offsets below −100 ps that no loop reads; KLU and the meter alone saved | 192 (bebe1ed), 93 (caa701a), 67 (b43d0a7) |
| model check's transistor runs | 2.5 µs and 0.5 µs windows at 25 and 5 ps over the whole cycle | windows of 1.2 and 0.4 µs, the step paced over the edges (20/100 ps for the frequency step, 5/25 ps for the phase step) | 157, 83, 48 |
| VCO bench | two 5 ns reading windows a control level, 10.5 ns a level | 2.5 ns windows, 5.5 ns a level, the settled-point test at the same drift rate (0.5 MHz, 0.5 %) | 201 (caa701a), 117 (b43d0a7) |
| drift | the calibration at the corner's own condition done again in its own process | the drift cases inside the blocks bench, on the VCO bench's calibration | 72, 45, 40 |
| ripple | a 4 ps step, a read of an unsettled oscillator, delay runs at 1 ps on the sparse solver | the oscillator read once settled, one ripple period at 8 ps; delay runs 28 ns at 4 ps on KLU | 59, 70, 49 |
| blocks' short decks | sparse solver, steps finer than convergence needs, runs past their figure | KLU, converged steps, early stops, saved vectors only | about 100 before; 0.54 and 0.56 of their CPU at tt and ss_cold in design runs |
| lock start | every node saved, sparse solver | save list and KLU | 70 before; 0.85 of its CPU at tt and ss_hot in design runs |
| quad bench | a 1 ps step | 2 ps, 200 steps an output cycle | 0.56 of its CPU at ss_cold in design runs (30 samples) |
| detector samples | each of the 30 samples ran its whole 590 ns ramp past the trip | the run ends once amp_ok is high after 150 ns | 0.75 of its CPU at tt in design runs, every figure the same |

Attempt 3 cut the detector's 30 samples to end at the trip (32 to 24 s a sample, every figure the same) and
tried one transient a pump-charge table, which was not taken: the charge of a cycle depends on the cycles before
it, and pump_slope_ratio fell from 0.908 to 0.835 at ss_cold (failures notes, sign-off time, attempt 3). In the
run of a4db067 the blocks bench took 240 CPU minutes over the five corners (its VCO bench 106, the drift cases 38,
the pump-charge table 49), the loop 178 and ripple 47. By the run folders of 511b9e5, the transistor VCO slice
takes 194 of the 446 CPU minutes of those three benches: calibrations stepped as the sequencer steps them 79, the
23-level curves of every band 53, the drift cases 24, the search points 20, each at the 50 steps a cycle that
frequency needs. The PFD's 270 transistors ride in every pump, spur, settling and model-check deck. What remains
is set by what the plan asks to simulate on transistors, so the row signoff_time stays pending after three
attempts (design review CR-7), with its best figures of 58.5 minutes (fc42d21) and 385 CPU minutes (22c5cfd).

## Limits still missed

Each row that the sign-off still misses, with its best figure and the attempts recorded in `doc/failures.md`:

| row | best figure | attempts recorded | where the fix lies |
|---|---|---|---|
| drift_kvco (≥ 60 MHz/V) | 56.61 MHz/V at ss_cold (92.6 with div2q's schematic) | none yet, beyond the three on the drift swing rows | the varactor bias follows vdd18 and the search point ignores temperature (CR-3); vbv and vmid from the bandgap |
| quad_delay_sigma_* (≤ 0.8 ps) | attempt 1: 0.74 ps at ff_hot, 0.88 at ss_hot, 1.07 at ss_cold | 1 of 3: div2q's data and cross pairs doubled in width, backed out until a full sign-off judges its tank load | div2q's duty error, which each buffer's duty correction turns into delay spread |
| supply_jitter (stretch, ≤ 1 ps) | 8.01 ps at ff_hot (14.74 at tt, 59.46 at ss_cold; fc42d21 and 22c5cfd) | none yet | the feedback chain's supply sensitivity, then the regulator's rejection (CR-2) |
| signoff_time (45 minutes, 200 CPU minutes) | 58.5 minutes, 431 CPU minutes (fc42d21); 63.2 minutes, 385 CPU minutes (22c5cfd, 14 bench runs and seven faults) | 3: attempt 1 (the pump-charge and model-check steps paced, drift inside blocks, the short decks, the lock start and the quad step cut; 102 minutes, 756); attempt 2 (the VCO slice's reading windows, the model check's table and frequency step, the ripple bench's reads; 74.5 minutes, 533); attempt 3 (the detector's samples ended at the trip; one transient a pump-charge table tried and not taken; 72.1 minutes, 515); since then one bench a corner and the plan's cuts (58.5 minutes, 431) | the transistor VCO slice's calibrations and curves at 50 steps a cycle and the PFD's 270 transistors in every pump deck: a change of what the plan simulates (README, Sign-off time) |
| tuning_reserve (≥ 45 MHz) | 13.14 MHz at ss_hot (23.77 at ss_cold, 24.56 at ff_hot, 27.07 at tt, 31.36 at ff_cold; 22c5cfd) | none yet | the varactor bias and search point from the bandgap and the loop at every lock point (design review SR-5, CR-3, TR-1) |
| cold_start_goal (the plan's 22 µs) | 23.47 µs at ss_hot, 22.55 to 22.99 elsewhere (row cold_start, 30 µs, met; 22c5cfd) | 1 of 3: 64-cycle search steps failed DR-1's logic scenarios | a count scaled from 64 cycles is ±4 of 256; the check's two 256-cycle windows and the two releases of bias_fast stay |

## Documents

The requirement is the specification ("Gielo specification"), and the plan that meets it is the architecture
("Gielo architecture"). The findings are those of the design review ("Gielo design review"), and
[`doc/design_review.rst`](doc/design_review.rst) gives each of them, the second review's cases included, its
failing case, severity, fix and the test or run that covers it, or the row of `signoff/pending` where it is still
open.
