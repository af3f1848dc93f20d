# Gielo

Gielo is the receive-clock PLL of a four-lane 4.8 to 5.0 Gb/s serial-link chip on SKY130 (sky130A, 1.8 V ±5 %,
−40 to 105 °C): an integer-N charge-pump PLL (reference 150 to 156.25 MHz, N = 32) whose LC VCO runs at 4.8 to
5.0 GHz and whose CML quadrature divide-by-two gives every lane four phases at 2.4 to 2.5 GHz. Its technique is
the VCO's amplitude calibration: a peak detector on the tank sets a 2-bit tail resistor bank, so current and
swing follow the corner instead of a worst-case bias. The VCO carries a published 65 nm low-power design ("A Low
Power VCO for Bluetooth Frequency Synthesizer", M.Tech report, IIT Madras, 2016) to this kit.

Where it stands: every analog block is a first-cut transistor circuit (xschem leaf cells), and the whole loop on
transistors holds lock at the typical corner. The logic, the real-number model, the noise budget and the drawn
divider come in later issues; what is not met or not built yet is listed in `signoff/pending`.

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
| `spice/` | the levels above: `gielo_pll.spice` (top), `coil.spice` (pi model, Q 10), `lane_load.spice`, `routes.spice` (equal I/Q wires) |
| `sim/` | benches: plain ngspice decks (`*_tb.sp` of each block, `vco_slice.sp`, `loop_settle.sp`, `loop_lock.sp`, `startup.sp`) and the scripts that run them (`blocks.py`, `loop.py`) |
| `signoff/` | `gielo.toml` (the configuration), `gielo.limits.toml` (the locked limits, an equal copy), `pending` |
| `docs/` | `review.md` (each review finding and its test), `failures.md` (design failures: what, cause, fix), plots |
| `build/` | everything generated (netlists, runs, waveforms); not committed |

## Set-up and the two commands

Gielo needs the sky130A kit under `$PDK_ROOT`, and on `PATH`: ngspice, xschem, GNU make, Python 3.11 with numpy
(matplotlib for `make plots`), and `signoff`, the machine's sign-off command, a tool the project needs and does not
carry. `signoff` is the project's sign-off: only a last line
`SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every miss is on the pending list).

- The main job, the closed loop at one corner: `make loop CORNER=tt TEMP=27` (also `CORNER=ss TEMP=105`,
  `ss -40`, `ff -40`, `ff 105`, or a corner's name such as `CORNER=ss_cold`; `FREF=` picks the reference, default
  153.125 MHz). `make blocks CORNER=tt TEMP=27` runs the block benches at one corner.
- The tests, as CI runs them: `make test` (the netlists, `signoff run signoff/gielo.toml` at all five corners,
  then the print of `signoff/pending`). `.ci/run` installs what it needs and calls it.

A wrong corner, a missing kit or a failed simulation stops with a clear error and a non-zero exit; no figure
comes from a failed run.

## Results

RESULTS_TABLE

## Documents

The requirement is the specification ("Gielo specification"), the plan the architecture ("Gielo architecture"),
the findings the design review ("Gielo design review"); `docs/review.md` maps each finding and each case of the
second review to its test.
