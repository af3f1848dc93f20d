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
are built; the top level takes the plan's ports with the logic inside through d_cosim. The drawn divider, the
quadrature deck, the logic's OpenROAD flow, the supply-ripple bench and the datasheet come in later issues; what
is not met or not built yet is listed in `signoff/pending`.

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
| `tests/faults/` | planted faults: each a deliberate test bug that signoff applies to a copy; each must make the logic bench fail |
| `model/` | `pll.py` (the linear loop and the logic's band search, read like their equations), `test_pll.py` (DR-7's closed form), `budget.py` (noise budget), `rnm/` (the real-number loop with the logic's RTL, cold start), `check/` (model check against transistors) |
| `sim/` | benches: plain ngspice decks (`*_tb.sp` of each block, `vco_slice.sp`, `loop_settle.sp`, `loop_lock.sp`, `startup.sp`, `startup_vco.sp`, `top_tb.sp`, `spur_tb.sp`, the noise and mismatch decks) and the scripts that run them (`blocks.py`, `loop.py`, `drift.py`, `logic.py`, `vco_bench.py`, `vco_sweep.py`, `spur.py`); `sim/cosim/` builds the logic for d_cosim |
| `signoff/` | `gielo.toml` (the configuration), `gielo.limits.toml` and `div2q.limits.toml` (the locked limits, equal copies), `pending` |
| `docs/` | `review.md` (each review finding and its test), `failures.md` (design failures: what, cause, fix), plots and `plots.py`, their generator |
| `build/` | everything generated (netlists, runs, waveforms, the logic's builds); not committed |

## Set-up and the commands

Gielo needs the sky130A kit under `$PDK_ROOT`, and on `PATH`: ngspice (with XSPICE's d_cosim and vlnggen),
xschem, Verilator 5, Yosys, g++, GNU make, Python 3.11 with numpy (matplotlib for the plots), and `signoff`, the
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
- The tests, as CI runs them: `make test` (the netlists, the model's test, `signoff run signoff/gielo.toml` at all
  five corners with the planted faults, then the print of `signoff/pending`). `.ci/run` installs what it needs
  and calls it.

A wrong corner, a missing kit or a failed simulation stops with a clear error and a non-zero exit; no figure
comes from a failed run.

## Results

Figures of the sign-off, `signoff run signoff/gielo.toml` as `.ci/run` runs it on a clean clone (the run of
commit f806288, 2026-12-22; the figures of later commits' runs are the same simulations). "—" is not measured;
every row not met stands in `signoff/pending` with its reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| vco_fmin (lowest band, vctrl 0.3 V) | ≤ 4.80 GHz | 4.579 | 4.383 | 4.783 | 4.613 | 4.375 | met |
| vco_fmax (highest band, vctrl 1.4 V) | ≥ 5.00 GHz | 5.608 | 5.451 | 6.242 | 5.504 | 5.109 | met |
| band_overlap (least of 15 pairs) | ≥ 30 % | 41.3 | 29.6 | 36.1 | 48.1 | 44.2 | unmet at ss_hot |
| lock_typical (last 5 of 10 all-transistor cycles) | ≤ 100 ps | 38.3 | | | | | **met** |
| lock (every corner) | ≤ 100 ps | 38.3 | 44.5 | — | 41.0 | — | unmeasured at ss_cold, ff_hot |
| settle (end of the 1.5 µs settling run) | ≤ 30 ps | 40.8 | 17.1 | 58.6 | 7.4 | 1.6 | unmet at tt, ss_cold |
| power (whole loop, four lane loads) | ≤ 60 mW at tt | 30.9 | | | | | met |
| vbv2_headroom (own row, second review case 3) | ≥ 0.1 V | 0.285 | 0.251 | 0.147 | 0.328 | 0.435 | met |
| perr_caught (own row, case 4) | ≥ 0.5 | 1 | 1 | 1 | 1 | 1 | met |
| perr_quiet (own row, DR-4) | ≤ 0.5 | 0 | 1 | 1 | 1 | 1 | unmet at four corners |
| startup_refs (own row, DR-6) | ≤ 0.5 % | 5.5 | 9.1 | 17.8 | 2.9 | 3.3 | unmet |
| startup_vdd_vco (own row, DR-6) | ≤ 1 % | 5.1 | 8.5 | 7.7 | 2.7 | 3.3 | unmet |
| hold_from_0v / hold_from_1v4 (own rows, DR-6) | ≤ 1000 ns | 1623 / 1694 | 2113 / 2295 | 1952 / 2190 | 1229 / 1216 | 1335 / 1324 | unmet |
| swing, loop bandwidth, phase margin, jitter, spur, cold start, quadrature, detector σ, model check, logic, flow | | | | | | | not built yet |

Other figures of the same run at tt: the calibration stand-in picks tail code 0 and the band search band 9; the
loop locks at vctrl 0.527 V with Kvco 129 MHz/V (81.9 to 150.5 MHz/V over vmid ± 0.35 V on the bands in use, a
1.84 : 1 spread); the cubic fit of the VCO leaves 1.3 MHz; the all-transistor start needed a 29.5 mV correction
of vctrl over the behavioural one. Blocks at tt: pump UP/DN mismatch 0.50 % over 0.3 to 1.4 V, pump 0.50 mW;
PFD reset pulse 264 ps (plan 120 to 250 ps), PFD 93 µW; LDO 1.448 V at 3 mA, phase margin 88°, 31.9 nV/√Hz at
1 MHz (40.5 at ss_hot, over the plan's 40).

The lock at tt, and the tuning curves, from the same run (`make plots`):

![lock](docs/lock_tt.png)
![tuning](docs/tuning_tt.png)


## Documents

The requirement is the specification ("Gielo specification"), the plan the architecture ("Gielo architecture"),
the findings the design review ("Gielo design review"); `docs/review.md` maps each finding and each case of the
second review to its test.
