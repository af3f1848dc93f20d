#!/usr/bin/env python3
"""The VCO's bench at one corner: tuning curves, calibration as the sequencer steps it, swing rows, tail pull,
tuning reserve; writes vco_table.json for the loop model.

    python3 sim/vco_bench.py --corner tt --temp 27          (a lone run while designing)
    vco_bench.run(setup) -> ({figure: value}, calibration)    (sim/blocks.py and sim/drift.py call it)

Every figure rests on sim/vco_slice.sp through sim/vco_sweep.py (the transistor VCO, its coil, its real tank
loads, its LDO, the bias cell's DC outputs):
1. The first amplitude calibration at band 8 and vmid (0.36 vdd18): the slice with the transistor pkdet, tail
   stepped 0, 1, 2, 3 as the sequencer steps it (Gielo architecture, Logic); tail_cal is the first code whose
   amp_ok reads high.  No code trips: gielo_sim.DesignMiss, with the swings.
2. All 16 bands at tail_cal, vctrl 0.30 to 1.40 V, in swept transients (Gielo design review, LR-5): one a
   worker, each starting once and going through its share of the bands in turn; every point read once settled
   (LR-3) and its change between its last two windows printed.  A band that may be in use (from band 8 at vmid)
   has 50 mV levels up to 1.20 V, where lock points, drift cases and the Kvco region lie, and 100 mV above;
   every other band 100 mV levels and the 50 mV pair about vmid (Gielo architecture, Verification).
3. The tail code stepped at band 8 and vmid: tail_pull_mhz_<k> (DR-9, LR-2).
4. The band search for every lock point (32 fref, fref 150 to 156.25 MHz in 0.1 MHz steps; binary from band 8,
   each band read at vmid at tail_cal, then whichever of c and c+1 lies nearer: DR-1); the second calibration on
   each band in use (searched, or whose span reaches into 4.8 to 5.0 GHz); the tuning curve again at that code
   where it differs from tail_cal.
5. The swing rows (specification, swing_min, swing_max): every band whose span reaches into 4.8 to 5.0 GHz, at its
   own calibrated code, vctrl 0.30 and 1.40 V.
6. Kvco at each lock point, on the band this bench's search picks at its own code.  The tuning reserve is the
   model stage's (sim/blocks.py), on the logic's picks and where the loop rows hold (design review SR-5).
The calibration it returns beside the figures (tail code at band 8, every band's reading at vmid, the code on
each band in use) is the drift cases' own-condition calibration (sim/drift.py).
"""
import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gielo_sim as g
import vco_sweep as vs

KVCO_USABLE = 60.0          # MHz/V (Gielo architecture, Budgets, Tuning reserve)
F_LO, F_HI = 4.80, 5.00     # GHz, the band the clock must cover
N_DIV = 32
FINE_TOP = 1.20             # bands in use: 50 mV levels up to here.  Lock points sit at 0.40 to 0.90 V, drift
                            # cases take them to 1.18 V and the Kvco region vmid +- 0.35 V starts at 0.27 V
STEP_MHZ = (40.0, 100.0)    # bank step, any band and corner (48 to 82 MHz at tt, up to 19 % more at ss)
HALF_SPAN_MHZ = 100.0       # half a band's span over vctrl (98 at band 0, tt)


def grids(vmid):
    """The levels of every band (100 mV, and the 50 mV pair about vmid that the search reads between) and
    those of a band in use (50 mV from 0.30 V to FINE_TOP, 100 mV above it)."""
    lo = max(x for x in vs.VCTRL if x <= vmid + 1e-9)
    pair = {lo, min(x for x in vs.VCTRL if x > lo + 1e-9)}
    coarse = sorted(set(vs.VCTRL_FIT) | pair)
    fine = sorted(set(x for x in vs.VCTRL if x <= FINE_TOP + 1e-9) | set(vs.VCTRL_FIT))
    return coarse, fine


def likely_in_use(f8):
    """Bands that can reach into 4.8 to 5.0 GHz, from band 8 at vmid (f8, GHz) before any curve is read: band b
    lies 8 - b bank steps from it, each step within STEP_MHZ, and spans HALF_SPAN_MHZ either side."""
    out = []
    for b in range(16):
        ends = [f8 + (8 - b) * s / 1e3 for s in STEP_MHZ]
        if f8 != f8 or (max(ends) + HALF_SPAN_MHZ / 1e3 >= F_LO and min(ends) - HALF_SPAN_MHZ / 1e3 <= F_HI):
            out.append(b)
    return out


def on_grid(vr, xr, v):
    """Readings xr at the levels vr on the levels v: the reading where there is one, else linear between the
    two about it (nan beside a dead point)."""
    out = []
    for x in v:
        j = int(np.searchsorted(vr, x - 1e-9))
        if j < len(vr) and abs(vr[j] - x) < 1e-9:
            out.append(xr[j])
        else:
            out.append(xr[j - 1] + (xr[j] - xr[j - 1]) * (x - vr[j - 1]) / (vr[j] - vr[j - 1]))
    return np.array(out, dtype=float)


def lock_frefs():
    """fref 150 to 156.25 MHz in 0.1 MHz steps, both ends included [Hz]."""
    return [round(150.0 + 0.1 * k, 1) * 1e6 for k in range(63)] + [156.25e6]


def search(fcal, target):
    """The logic's band search on the readings at vmid (fcal[b], GHz; a dead band reads nan, not fast): binary
    from band 8, a band faster than the target takes more capacitance (keeps its bit); then whichever of c and
    c+1 lies nearer the target (DR-1; the end band at the end of the bank)."""
    code = 0
    for bit in (8, 4, 2, 1):
        f = fcal[code | bit]
        if f == f and f > target:
            code |= bit
    cands = [c for c in (code, code + 1) if c <= 15 and fcal[c] == fcal[c]]
    if not cands:
        return None
    return min(cands, key=lambda c: abs(fcal[c] - target))


def at_v(v, f, x):
    """f (GHz, on the grid v) at x, linear between points; nan if a neighbour is nan."""
    return float(np.interp(x, v, f)) if not np.isnan(np.interp(x, v, f)) else float("nan")


def reserve(v, f, target, usable=None):
    """Usable tuning below and above the lock point (MHz) on one curve f(v) [GHz]: the contiguous run of
    segments between its levels whose slope is usable that holds the lock point (or, if the lock point lies
    outside every run, the run nearest it); negative where the target lies outside that run.  usable maps the
    segments' slopes (MHz/V, nan on a dead point) to a mask; by default a slope of at least 60 MHz/V.  Also the
    lock vctrl (nan if the curve does not reach the target inside 0.30 to 1.40 V) and Kvco there (MHz/V)."""
    slope = np.diff(f) / np.diff(v) * 1e3
    if usable is None:
        good = np.where(np.isnan(slope), False, slope >= KVCO_USABLE)
    else:
        good = np.where(np.isnan(slope), False, usable(np.nan_to_num(slope)))
    runs, k = [], 0
    while k < len(good):
        if good[k]:
            j = k
            while j + 1 < len(good) and good[j + 1]:
                j += 1
            runs.append((k, j + 1))          # points k .. j+1
            k = j + 1
        k += 1
    vlock, kl = float("nan"), float("nan")
    for i in range(len(f) - 1):
        a, b = f[i], f[i + 1]
        if not (np.isnan(a) or np.isnan(b)) and min(a, b) <= target <= max(a, b) and a != b:
            vlock = v[i] + (target - a) / (b - a) * (v[i + 1] - v[i])
            kl = slope[i]
            break
    if not runs:
        return float("nan"), float("nan"), vlock, kl
    def dist(r):
        lo, hi = f[r[0]], f[r[1]]
        return 0.0 if lo <= target <= hi else min(abs(lo - target), abs(hi - target))
    r = min(runs, key=dist)
    return (target - f[r[0]]) * 1e3, (f[r[1]] - target) * 1e3, vlock, kl


def _fmt(x, p=5):
    return f"{x:.{p}g}"


def run(setup, share=4):
    t_wall = time.time()
    # this stage's own ngspice runs: other stages of the corner's bench run beside it
    cpu0 = g.stage_cpu()
    out = {}

    def say(name, val, p=5):
        if val is None or (isinstance(val, float) and math.isnan(val)):
            print(f"# {name}: no figure", flush=True)
            return
        out[name] = float(val)
        print(f"{name} = {_fmt(float(val), p)}", flush=True)

    vdd = setup.vdd
    vmid = round(0.36 * vdd, 4)
    v = np.array(vs.VCTRL)
    coarse, fine = grids(vmid)
    nw = vs.workers(share)
    print(f"# VCO bench at corner {setup.name}: vmid {vmid} V, {nw} ngspice runs side by side", flush=True)
    bias = vs.bias_op(setup)
    for k in ("vbv0", "vbv1", "vbv2", "vref_ldo", "vref_pk"):
        say(f"vco_bias_{k}_v", bias[k], 5)

    # 1. first calibration at band 8, with the tail steps at band 8 and the curves beside it
    with ThreadPoolExecutor(max_workers=nw) as ex:
        fut_cal8 = ex.submit(vs.calibrate, setup, 8, vmid)
        fut_tails = ex.submit(vs.tail_steps, setup, 8, vmid)
        cal8 = fut_cal8.result()
        for k, r in sorted(cal8["per_code"].items()):
            if r["state"] == "ok":
                say(f"cal_band08_tail{k}_swing_v", r["swing_v"], 4)
            else:
                print(f"# cal_band08_tail{k}_swing_v: {r['state']} (dswing {r['dswing_pct']:.3g} %), no figure")
        if cal8["code"] is None:
            fut_tails.cancel()
            raise g.DesignMiss("no tail code trips the detector at band 8, vmid: swings "
                               + ", ".join(f"code {k} {r['swing_v']:.3f} V"
                                           for k, r in sorted(cal8["per_code"].items())))
        tail_cal = cal8["code"]
        say("tail_cal", tail_cal, 1)
        tails8 = fut_tails.result()
    # 50 mV levels on the bands that may be in use, decided from band 8 at vmid; a band found in use later
    # without them is read again (step 2)
    f8 = tails8[tail_cal]["freq_ghz"]
    if f8 != f8:
        f8 = cal8["per_code"].get(tail_cal, {}).get("freq_ghz", float("nan"))
    likely = likely_in_use(f8)
    print(f"# bands read at 50 mV: {likely}", flush=True)
    curves = vs.curves(setup, [(b, tail_cal) for b in range(16)],
                       {(b, tail_cal): fine if b in likely else coarse for b in range(16)}, nw)

    def arr(key, b, t):
        return np.array([r[key] for r in curves[(b, t)]], dtype=float)

    def grid(b, t):
        return arr("vctrl", b, t)

    fcal = [at_v(grid(b, tail_cal), arr("freq_ghz", b, tail_cal), vmid) for b in range(16)]

    # 2. bands in use: searched for some lock point, or whose span reaches into 4.8 to 5.0 GHz
    span_in = []
    for b in range(16):
        f = arr("freq_ghz", b, tail_cal)
        if np.isnan(f).all():
            continue
        if np.nanmax(f) >= F_LO and np.nanmin(f) <= F_HI:
            span_in.append(b)
    picks = {fr: search(fcal, N_DIV * fr / 1e9) for fr in lock_frefs()}
    in_use = sorted(set(span_in) | {b for b in picks.values() if b is not None})
    print(f"# bands reaching into 4.8 to 5.0 GHz: {span_in}; searched: "
          f"{sorted({b for b in picks.values() if b is not None})}", flush=True)
    # a band in use read at 100 mV only gets its 50 mV levels in one more run, beside the calibrations
    fill = {(b, tail_cal): [x for x in fine if x not in coarse] for b in in_use if b not in likely}
    if fill:
        print(f"# bands in use without 50 mV levels: {sorted(b for b, _ in fill)}, read again", flush=True)
    with ThreadPoolExecutor(max_workers=nw) as ex:
        fut_fill = ex.submit(vs.curves, setup, list(fill), fill, 1, least_runs=1) if fill else None
        cals = dict(zip(in_use, ex.map(lambda b: vs.calibrate(setup, b, vmid), in_use)))
        for key, rows in (fut_fill.result().items() if fill else []):
            curves[key] = sorted(curves[key] + rows, key=lambda r: r["vctrl"])
    tail_per_band = {}
    for b in in_use:
        code = cals[b]["code"]
        if code is None:
            print(f"# band {b}: no tail code trips the detector (swings "
                  + ", ".join(f"{r['swing_v']:.3f}" for _, r in sorted(cals[b]["per_code"].items())) + ")")
            continue
        tail_per_band[b] = code
        say(f"tail_cal_band{b:02d}", code, 1)
    need = sorted({(b, t) for b, t in tail_per_band.items() if t != tail_cal})
    if need:
        curves.update(vs.curves(setup, need, fine, nw))

    # 3. every point's settling, and the tuning figures at tail_cal
    worst_df, worst_dsw, n_dead, n_unset, n_rerun = 0.0, 0.0, 0, 0, 0
    for (b, t), rows in sorted(curves.items()):
        for r in rows:
            tag = f"vco_b{b:02d}_t{t}_v{int(round(r['vctrl'] * 1000)):04d}"
            if r["state"] == "ok":
                print(f"{tag}_df_mhz = {r['df_mhz']:.3g}")
                print(f"{tag}_dswing_pct = {r['dswing_pct']:.3g}")
                worst_df = max(worst_df, r["df_mhz"])
                worst_dsw = max(worst_dsw, r["dswing_pct"])
            else:
                print(f"# {tag}: {r['state']} (df {r['df_mhz']:.3g} MHz, dswing {r['dswing_pct']:.3g} %): "
                      "no figure")
            n_dead += r["state"] == "dead"
            n_unset += r["state"] == "unsettled"
            n_rerun += not r.get("swept", True)
    say("settle_df_max_mhz", worst_df, 3)
    say("settle_dswing_max_pct", worst_dsw, 3)
    say("dead_points", n_dead, 3)
    say("unsettled_points", n_unset, 3)
    say("rerun_points", n_rerun, 3)

    F = [arr("freq_ghz", b, tail_cal) for b in range(16)]
    V = [grid(b, tail_cal) for b in range(16)]
    live = [~np.isnan(f) for f in F]
    lo = np.array([F[b][live[b]].min() if live[b].any() else np.nan for b in range(16)])
    hi = np.array([F[b][live[b]].max() if live[b].any() else np.nan for b in range(16)])
    span = (hi - lo) * 1e3
    for b in range(16):
        if not live[b].any():
            print(f"# band{b:02d}: no live point")
            continue
        say(f"band{b:02d}_fmin_ghz", lo[b], 6)
        say(f"band{b:02d}_fmax_ghz", hi[b], 6)
        say(f"band{b:02d}_span_mhz", span[b], 4)
        say(f"band{b:02d}_monotonic", int(live[b].all() and bool(np.all(np.diff(F[b]) > 0))), 1)
        say(f"band{b:02d}_vmid_ghz", fcal[b], 6)
    ov = []
    for b in range(15):
        if not (live[b].all() and live[b + 1].all()):
            print(f"# pair {b:02d}_{b + 1:02d}: a point failed or is dead, no figure")
            continue
        common = max(0.0, min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])) * 1e3
        pct = 100 * common / min(span[b], span[b + 1])
        ov.append(pct)
        # the mean step over the 50 mV levels, a band read at 100 mV taken linear between its levels
        step = on_grid(V[b], F[b], v).mean() - on_grid(V[b + 1], F[b + 1], v).mean()
        say(f"pair{b:02d}_{b + 1:02d}_step_mhz", step * 1e3, 4)
        say(f"pair{b:02d}_{b + 1:02d}_overlap_pct", pct, 4)
    if len(ov) == 15:
        say("band_overlap_min_pct", min(ov), 4)
    say("vco_fmin_ghz", F[15][0], 6)
    say("vco_fmax_ghz", F[0][-1], 6)
    say("fmin_margin_mhz", (F_LO - F[15][0]) * 1e3, 4)
    say("fmax_margin_mhz", (F[0][-1] - F_HI) * 1e3, 4)
    # Kvco over the lock region vmid +- 0.35 V on the bands reaching into 4.8 to 5.0 GHz (DR-2)
    ks = []
    for b in span_in:
        sel = (V[b] >= vmid - 0.35 - 1e-9) & (V[b] <= vmid + 0.35 + 1e-9)
        if live[b][sel].all():
            ks += list(zip(np.gradient(F[b], V[b])[sel] * 1e3, V[b][sel]))
    if ks:
        kmin, kmax = min(k for k, _ in ks), max(k for k, _ in ks)
        say("kvco_region_min_mhz_per_v", kmin, 4)
        say("kvco_region_max_mhz_per_v", kmax, 4)
        if kmin > 0:
            say("kvco_region_spread", kmax / kmin, 4)
        say("kvco_region_peak_vctrl_v", next(x for k, x in ks if k == kmax), 3)

    # 4. tail pull at band 8 and vmid (DR-9), and over the bands with two codes measured
    tf = {8: [tails8[k]["freq_ghz"] for k in range(4)]}
    for b in in_use:
        if b in tail_per_band and tail_per_band[b] != tail_cal:
            row = tf.get(b, [float("nan")] * 4)
            row[tail_cal] = fcal[b]
            row[tail_per_band[b]] = at_v(grid(b, tail_per_band[b]), arr("freq_ghz", b, tail_per_band[b]), vmid)
            tf[b] = row
    for k in range(4):
        say(f"band08_tail{k}_vmid_ghz", tf[8][k], 6)
        say(f"band08_tail{k}_vmid_swing_v", tails8[k]["swing_v"], 4)
    pulls = []
    for k in range(1, 4):
        p = (tf[8][k - 1] - tf[8][k]) * 1e3
        say(f"tail_pull_mhz_{k}", p, 4)
        pulls.append(abs(p))
    for b, row in tf.items():
        if b == 8:
            continue
        t0, t1 = sorted((tail_cal, tail_per_band[b]))
        p = abs(row[t0] - row[t1]) * 1e3 / (t1 - t0)
        say(f"tail_pull_band{b:02d}_mhz_per_code", p, 4)
        pulls.append(p)
    pulls = [p for p in pulls if p == p]
    if pulls:
        say("tail_pull_max_mhz", max(pulls), 4)
        steps = [out[f"pair{b:02d}_{b + 1:02d}_step_mhz"] for b in range(15)
                 if f"pair{b:02d}_{b + 1:02d}_step_mhz" in out]
        if steps:
            say("tail_pull_max_per_half_step", max(pulls) / (0.5 * float(np.mean(steps))), 4)

    # 5. swing rows: bands reaching into 4.8 to 5.0 GHz, their own code, both ends of vctrl
    sw_ok, sws = True, []
    for b in span_in:
        if b not in tail_per_band:
            sw_ok = False
            continue
        rows = curves[(b, tail_per_band[b])]
        for r in (rows[0], rows[-1]):
            if r["state"] != "ok":
                sw_ok = False
                print(f"# swing band {b} vctrl {r['vctrl']}: {r['state']}, no figure")
                continue
            sws.append(r["swing_v"])
            say(f"swing_b{b:02d}_v{int(round(r['vctrl'] * 1000)):04d}_v", r["swing_v"], 4)
    if sw_ok and sws:
        say("swing_min_v", min(sws), 4)
        say("swing_max_v", max(sws), 4)

    # 6. Kvco at every lock point of this bench's own search.  The tuning reserve is the model stage's, on the
    # logic's picks and where the loop rows hold (sim/blocks.py, design review SR-5)
    kl_all, no_lock = [], []
    for fr, b in picks.items():
        target = N_DIV * fr / 1e9
        if b is None or b not in tail_per_band:
            no_lock.append(fr)
            continue
        f = arr("freq_ghz", b, tail_per_band[b])
        _, _, vl, kl = reserve(grid(b, tail_per_band[b]), f, target)
        if vl == vl:
            kl_all.append(kl)
        else:
            no_lock.append(fr)
    if no_lock:
        print(f"# {len(no_lock)} lock points of this bench's search without a lock vctrl on their band inside "
              "0.30 to 1.40 V: " + ", ".join(f"{x / 1e6:.2f}" for x in no_lock[:10])
              + (" ..." if len(no_lock) > 10 else ""))
    say("search_points_unreachable", len(no_lock), 3)
    if kl_all:
        say("kvco_lock_min_mhz_per_v", min(kl_all), 4)
        say("kvco_lock_max_mhz_per_v", max(kl_all), 4)
        if min(kl_all) > 0:
            say("kvco_lock_spread", max(kl_all) / min(kl_all), 4)

    # 7. the table for the loop model (model/pll.py Table): each band's row at its own calibrated code, on the
    # 50 mV levels, since the real-number loop indexes them as a uniform grid; a level a band was not read at
    # is linear between its neighbours, as the model reads between levels anyway (vctrl_read lists the reads)
    row_tail = [tail_per_band.get(b, tail_cal) for b in range(16)]
    def rows_of(key, tails, read_only=False):
        rows = []
        for b, t in zip(range(16), tails):
            x = on_grid(grid(b, t), arr(key, b, t), v)
            if read_only:
                x = np.where(np.isin(np.round(v, 4), np.round(grid(b, t), 4)), x, np.nan)
            rows.append([None if math.isnan(y) else round(float(y), 7) for y in x])
        return rows
    table = {"corner": setup.name, "vdd": vdd, "temp": float(setup.corner["temp"]), "vmid": vmid,
             "tail_cal": tail_cal, "tail_per_band": {str(b): t for b, t in tail_per_band.items()},
             "vctrl": [float(x) for x in v],
             "vctrl_read": [[float(x) for x in grid(b, t)] for b, t in zip(range(16), row_tail)],
             "freq_ghz": rows_of("freq_ghz", row_tail), "swing_v": rows_of("swing_v", row_tail),
             "ivco_ma": rows_of("ivco_ma", row_tail), "freq_tail": row_tail,
             "freq_ghz_tail_cal": rows_of("freq_ghz", [tail_cal] * 16),
             "swing_v_tail_cal": rows_of("swing_v", [tail_cal] * 16),
             "ivco_ma_tail_cal": rows_of("ivco_ma", [tail_cal] * 16),
             "tail_freq_ghz": {str(b): [None if x != x else round(x, 7) for x in row] for b, row in tf.items()},
             "settle_df_mhz": rows_of("df_mhz", row_tail, True),
             "settle_dswing_pct": rows_of("dswing_pct", row_tail, True),
             "search_band": {f"{fr / 1e6:.2f}": b for fr, b in picks.items()},
             "bias": bias}
    (setup.dir / "vco_table.json").write_text(json.dumps(table, indent=1))

    say("vco_bench_wall_s", time.time() - t_wall, 4)
    say("vco_bench_core_min", (g.stage_cpu() - cpu0) / 60, 4)
    cal = {"temp": float(setup.corner["temp"]), "vdd": vdd, "vmid": vmid, "tail": tail_cal, "fcal": fcal,
           "codes": {b: cals[b]["code"] for b in in_use}, "curves": curves}
    return out, cal


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--dir", default=None, help="run folder (default build/vco/<corner>)")
    a = ap.parse_args()
    corner = None if g.os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    setup = g.Setup(corner=corner, folder=None if corner is None else
                    Path(a.dir) if a.dir else g.ROOT / "build" / "vco" / corner["name"])
    run(setup)


if __name__ == "__main__":
    g.main_guard(main)
