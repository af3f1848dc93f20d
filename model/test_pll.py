#!/usr/bin/env python3
"""Tests of the linear loop model and the band search (plain asserts; exit 1 on a failure).

    python3 model/test_pll.py

Closed-form cases of Gielo design review, DR-7, and of Gielo architecture, Loop, both with the PFD delay of
half a reference period at fref = 153.125 MHz (the middle of 150 to 156.25 MHz; at the band's ends the -3 dB
point moves by under 2 kHz, the margin by under 0.04 deg).
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll

FREF = 153.125e6
FAILS = []


def check(name, got, want):
    ok = got == want
    print(f"{'ok  ' if ok else 'FAIL'} {name}: {got} (want {want})")
    if not ok:
        FAILS.append(name)


def closed_form():
    # DR-7's failing case: Icp 200 uA, R 20 kOhm, C1 23 pF, C2 1.15 pF, Kvco 80 MHz/V, N 32
    a = pll.Loop(200e-6, 20e3, 23e-12, 1.15e-12, 80e6, FREF)
    check("DR-7 unity gain [MHz]", round(a.unity_gain() / 1e6, 2), 1.52)
    check("DR-7 -3 dB [MHz]", round(a.bw3db() / 1e6, 2), 2.33)
    # the plan: Kvco 100 MHz/V, Icp 140 uA
    b = pll.Loop(140e-6, 20e3, 23e-12, 1.15e-12, 100e6, FREF)
    check("plan unity gain [MHz]", round(b.unity_gain() / 1e6, 2), 1.35)
    check("plan -3 dB [MHz]", round(b.bw3db() / 1e6, 2), 2.03)
    check("plan phase margin [deg]", round(b.phase_margin(), 1), 63.5)
    check("plan peaking [dB]", round(b.peaking_db(), 1), 1.6)
    # identities: H + E = 1, H(0) = 1, |G(fu)| = 1, Zf at low frequency is 1/(s (C1 + C2))
    f = 1e3
    check("H + E = 1", abs(b.H(f) + b.E(f) - 1) < 1e-12, True)
    check("H at 10 Hz is 1", abs(abs(b.H(10.0)) - 1) < 1e-6, True)
    check("|G(fu)| = 1", abs(abs(b.G(b.unity_gain())) - 1) < 1e-9, True)
    z = abs(b.Zf(1.0)) * 2 * math.pi * (23e-12 + 1.15e-12)
    check("Zf at 1 Hz", abs(z - 1) < 1e-6, True)
    # the phase margin from the phase of G itself
    g = complex(b.G(b.unity_gain()))
    # pump current to output phase: Icp / 2 pi per radian of error, so 2 pi / Icp times N at low frequency
    check("pump_to_out at 1 kHz = 2 pi N / Icp (within 1e-3)",
          abs(abs(b.pump_to_out(1e3)) / (2 * math.pi * 32 / 140e-6) - 1) < 1e-3, True)
    # vctrl to output phase, above the bandwidth: 2 pi Kvco / s
    check("vctrl_to_out at 50 MHz near Kvco / f (within 5 %)",
          abs(abs(b.vctrl_to_out(50e6)) / (100e6 / 50e6) - 1) < 0.05, True)
    # the averaged time step settles a reference frequency step at N dfref / Kvco
    t, dv = b.freq_step(0.005 * FREF, 4e-6)
    check("frequency step settles at N dfref / Kvco (within 0.5 %)",
          abs(dv[-1] / (32 * 0.005 * FREF / 100e6) - 1) < 0.005, True)
    # a phase step: vctrl returns to where it was, having moved the VCO's phase by N fref tlead cycles
    t, dv = b.phase_step(20e-12, 6e-6)
    moved = float(sum(0.5 * (dv[1:] + dv[:-1]) * (t[1] - t[0]))) * 100e6
    check("phase step moves the VCO by N fref tlead cycles (within 0.5 %)",
          abs(moved / (32 * FREF * 20e-12) - 1) < 0.005, True)
    check("phase step returns to 1 % of its peak", abs(dv[-1]) < 0.01 * max(abs(dv)), True)
    check("margin = 180 + arg G(fu)", abs((180 + math.degrees(math.atan2(g.imag, g.real))) - b.phase_margin())
          < 1e-6, True)


def search_rules():
    # synthetic table: band b at vmid = 5350 - 56 b MHz with tail code 2 (tail_cal); Kvco 100 MHz/V there
    t = pll.Table(pll.synthetic_table())
    fv = lambda b: t.f_at(b, t.tail_cal, t.vmid)
    # target 5 MHz above band c+1 = 9 (DR-1's logic scenario): band 8 reads fast, 9 not, 9 is nearer: keep 9
    fref = (fv(9) + 5e6) / 32
    band, tail, tr = pll.search(t, fref)
    check("search c when target 5 MHz above c+1", tr["c"], 8)
    check("search keeps c+1 (nearer 256)", band, 9)
    # target 15 MHz below band 8 (0.28 %): the first step's 128-cycle window reads band 8 on target (128, 256
    # scaled), a wrong bit (SR-4); bands 4, 6 and 7 read fast, so c = 7 (260 on its 256-cycle window) and
    # c + 1 = 8 is kept, the nearer
    fref = (fv(8) - 15e6) / 32
    band, tail, tr = pll.search(t, fref)
    check("search counts band 8 on 128 cycles, scaled", tr["counts"].get(8), 256)
    check("search counts c = 7 on 256 cycles", (tr["c"], tr["counts"].get(7)), (7, 260))
    check("search keeps c+1 = 8 (nearer 256)", band, 8)
    # target 15 MHz below band 12 (four bands from band 8, read fast): band 12 on its 128-cycle window reads
    # 128, band 10 fast, band 11 fast on 256 cycles: c = 11, c + 1 = 12 kept
    fref = (fv(12) - 15e6) / 32
    band, tail, tr = pll.search(t, fref)
    check("search keeps band 12 after a wrong second bit", (tr["c"], band), (11, 12))
    # every band fast (target below band 15): the end band
    band, _, _ = pll.search(t, (fv(15) - 100e6) / 32)
    check("search ends on band 15 when all read fast", band, 15)
    band, _, _ = pll.search(t, (fv(0) + 100e6) / 32)
    check("search ends on band 0 when none reads fast", band, 0)
    # the check window: band 8's second calibration picks tail 0, which pulls it 30 MHz fast (> half a step):
    # the band moves one code towards the target (more capacitance), once
    d = pll.synthetic_table()
    d["tail_per_band"]["8"] = 0
    d["tail_per_band"]["9"] = 0
    t2 = pll.Table(d)
    fref = (fv(8) - 5e6) / 32
    band, tail, tr = pll.search(t2, fref)
    check("check window: count off by > 1", tr["check_count"], 258)
    check("check window moves the band once", band, 9)
    # lock point and Kvco at vmid on a synthetic curve (tanh, 100 MHz/V at vmid)
    lp = pll.lock_point(t, 8, t.tail_cal, fv(8))
    check("lock vctrl at band centre = vmid", abs(lp[0] - t.vmid) < 2e-3, True)
    check("Kvco at vmid within 1 % of 100 MHz/V", abs(lp[1] / 100e6 - 1) < 0.01, True)
    # a sweep over the whole fref range: 150.0 to 156.2 MHz in 0.1 MHz steps and 156.25 MHz, every one locks
    res = pll.figures(t, dict(icp_a=140e-6, r_ohm=20e3, c1_f=23e-12, c2_f=1.15e-12))
    check("fref sweep points", len(res["points"]), 64)
    check("fref sweep ends", (res["points"][0]["fref"], res["points"][-1]["fref"]), (150e6, 156.25e6))
    check("no fref without a lock point", res["no_lock"], [])


if __name__ == "__main__":
    closed_form()
    search_rules()
    if FAILS:
        print(f"{len(FAILS)} failed: {', '.join(FAILS)}")
        sys.exit(1)
    print("all passed")
