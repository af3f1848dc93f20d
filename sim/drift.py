#!/usr/bin/env python3
"""The drift cases: the clock holds from -40 to 105 C and over vdd18 +-5 % at frozen codes.

    python3 sim/drift.py --corner ss_cold        (make drift CORNER=ss_cold: the VCO bench, then the drift cases)
    drift.run(setup, cal)                        (sim/blocks.py, after its VCO bench)

Gielo architecture, Verification (drift); Gielo design review, LR-2 and the second review's case 1.  At the
corner's process (its header: models, res and cap corners), for each calibration temperature -40 and 105 C at
the corner's supply:
1. calibrate as the sequencer does: the tail code on the transistor slice with pkdet at band 8 and vmid
   (sim/vco_sweep.py calibrate); every band read at vmid at that code (one swept run); the band search (binary
   from band 8, whichever of c and c+1 lies nearer: DR-1) for fref 150, 153.125 and 156.25 MHz; the second
   calibration on each chosen band.  Where the calibration temperature and supply are the corner's own, the
   VCO bench has done this calibration already: its tail code, its vmid readings (its 50 mV curves
   interpolated) and its code on each band in use are taken, and only a chosen band it did not calibrate is
   calibrated here;
2. freeze band and tail, and move: to the other temperature extreme (same supply), and to vdd18 = 1.71 and
   1.89 V (1.8 V +-5 %) at the calibration temperature, leaving out the one equal to the calibration supply;
3. at each moved condition, one swept run of each frozen band over vctrl 0.30 to 1.40 V in eight levels 157 mV
   apart (a run a condition, all its frozen bands in it, in turn); the lock vctrl is where the band reaches
   32 fref (linear between levels), Kvco there the curve's slope (central differences, linear between levels),
   and the swing there (linear between levels).
A hot or cold corner calibrates at its own temperature only: its process's other corner calibrates at the other
extreme, so the two corners of a process cover both calibrations once (ss_hot and ss_cold share the process
and the supply).  tt calibrates at both extremes (GIELO_DRIFT_BOTH_TEMPS=1 makes every corner calibrate at both).
A case whose frequency the frozen band does not reach inside 0.30 to 1.40 V gives no figure for it and is
named (`# ... unreachable`), and counted in drift_unreachable_cases.  Figures, worst over the cases:
drift_lock_kvco_min_mhz_per_v, drift_lock_vctrl_min_v, drift_lock_vctrl_max_v, drift_swing_min_v,
drift_swing_max_v; and drift_wall_s, drift_core_min.
The temperature and supply of a run are moved by lines after the header's (`.temp`, `.param vdd`): in
ngspice 45 the later line wins (checked: a 1 kOhm resistor with tc1 = 0.01 gives 0.9607 mA at 1.71 V with
`.temp 27`, `.param vdd=1.8` followed by `.temp 105`, `.param vdd=1.71`).
"""
import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gielo_sim as g
import vco_bench
import vco_sweep as vs
from vco_bench import N_DIV, search

TEMPS = (-40.0, 105.0)
SUPPLIES = (1.71, 1.89)                 # vdd18 = 1.8 V +-5 %
FREFS = (150e6, 153.125e6, 156.25e6)
V_LOCK = [round(0.30 + 1.10 * k / 7, 4) for k in range(8)]  # 0.30 .. 1.40 V in 157 mV steps
T_SEARCH = 20e-9                        # each band after the first in the search's swept run
T_BAND = 30e-9                          # the first level after a band switch in a moved condition's run
T_LEVEL = 10.5e-9                       # each later level: the swept curves' 5.5 ns moved the lock Kvco at
                                        # ss_cold from 56.6 to 59.4 MHz/V, since the first band still relaxes
                                        # from the start there and the lock sits where the curve flattens


def calibrate_at(setup, temp, vdd, nw, own=None):
    """The calibration at (temp, vdd): tail code at band 8, band search for FREFS, codes on those bands.
    own: the VCO bench's calibration at this condition (tail, fcal, codes), used in place of new runs."""
    vmid = round(0.36 * vdd, 4)
    if own is not None:
        tail, fcal, codes = own["tail"], list(own["fcal"]), dict(own["codes"])
    else:
        cal8 = vs.calibrate(setup, 8, vmid, temp=temp, vdd=vdd)
        if cal8["code"] is None:
            return {"miss": "no tail code trips the detector at band 8: swings " + ", ".join(
                f"{r['swing_v']:.3f}" for _, r in sorted(cal8["per_code"].items()))}
        tail = cal8["code"]
        levels = [{"band": b, "tail": tail, "vctrl": vmid} for b in range(16)]
        holds = [vs.T_START] + [T_SEARCH] * 15
        rows = vs.stair(setup, levels, holds, f"search_t{tail}", temp=temp, vdd=vdd)
        fcal = [r["freq_ghz"] for r in rows]
        codes = {}
    picks = {fr: search(fcal, N_DIV * fr / 1e9) for fr in FREFS}
    bands = sorted({b for b in picks.values() if b is not None and b not in codes})
    with ThreadPoolExecutor(max_workers=nw) as ex:
        cals = dict(zip(bands, ex.map(lambda b: vs.calibrate(setup, b, vmid, temp=temp, vdd=vdd), bands)))
    codes.update({b: cals[b]["code"] for b in bands})
    return {"tail_cal": tail, "fcal": fcal, "picks": picks, "codes": codes, "vmid": vmid}


def moved_run(setup, frozen, temp, vdd, tag):
    """One swept run at (temp, vdd) over the frozen (band, code) pairs, each over V_LOCK, alternating in
    direction so that no step is large: {(band, code): list of point dicts}."""
    levels, holds = [], []
    for k, (b, t) in enumerate(frozen):
        vv = V_LOCK if k % 2 == 0 else V_LOCK[::-1]
        for j, v in enumerate(vv):
            levels.append({"band": b, "tail": t, "vctrl": v})
            holds.append(vs.T_START if not holds else (T_BAND if j == 0 else T_LEVEL))
    rows = vs.stair(setup, levels, holds, f"drift_{tag}", temp=temp, vdd=vdd)
    out = {}
    for lv, r in zip(levels, rows):
        out.setdefault((lv["band"], lv["tail"]), []).append(r)
    for key in out:
        out[key].sort(key=lambda r: r["vctrl"])
    return out


def lock_at(rows, target):
    """Lock vctrl, Kvco (MHz/V) and swing where the curve (rows over V_LOCK) reaches target (GHz): the first
    crossing, linear between levels; None if not reached inside 0.30 to 1.40 V (or a level there failed)."""
    v = np.array([r["vctrl"] for r in rows])
    f = np.array([r["freq_ghz"] for r in rows])
    sw = np.array([r["swing_v"] if r["state"] == "ok" else np.nan for r in rows])
    for i in range(len(v) - 1):
        a, b = f[i], f[i + 1]
        if np.isnan(a) or np.isnan(b) or a == b or not min(a, b) <= target <= max(a, b):
            continue
        x = (target - a) / (b - a)
        vl = v[i] + x * (v[i + 1] - v[i])
        # Kvco: the slopes of the two neighbouring segments, weighted to the lock point
        k = np.gradient(f, v) * 1e3
        kl = float(k[i] + x * (k[i + 1] - k[i]))
        return {"vctrl": float(vl), "kvco": kl, "swing": float(sw[i] + x * (sw[i + 1] - sw[i])),
                "seg_kvco": float((b - a) / (v[i + 1] - v[i]) * 1e3)}
    return None


def run(setup, vco_cal=None, share=4):
    """The drift cases at this corner; vco_cal is the VCO bench's calibration (vco_bench.run), or None."""
    t_wall = time.time()
    # this stage's own ngspice runs: other stages of the corner's bench run beside it
    cpu0 = g.stage_cpu()
    nw = vs.workers(share)
    vdd_c = setup.vdd
    out = {}

    def say(name, val, p=5):
        out[name] = float(val)
        print(f"{name} = {float(val):.{p}g}", flush=True)

    print(f"# drift cases at corner {setup.name} (process {setup.corner['process']}, supply {vdd_c} V), "
          f"{nw} ngspice runs side by side", flush=True)
    own = float(setup.corner["temp"])
    both = g.os.environ.get("GIELO_DRIFT_BOTH_TEMPS") == "1"      # every corner calibrates at both extremes
    cal_temps = [own] if (own in TEMPS and not both) else list(TEMPS)
    print(f"# calibration at {', '.join(f'{T:g} C' for T in cal_temps)}", flush=True)

    def mine(T):
        c = vco_cal
        if c is not None and abs(c["temp"] - T) < 1e-9 and abs(c["vdd"] - vdd_c) < 1e-9:
            return c
        return None

    for T in cal_temps:
        if mine(T):
            print(f"# calibration at {T:g} C from the VCO bench: tail {vco_cal['tail']}, vmid readings "
                  + " ".join(f"{x:.5f}" for x in vco_cal["fcal"]), flush=True)
    with ThreadPoolExecutor(max_workers=len(cal_temps)) as ex:
        cals = dict(zip(cal_temps, ex.map(lambda T: calibrate_at(setup, T, vdd_c, max(1, nw // len(cal_temps)),
                                                                 mine(T)), cal_temps)))
    jobs = []
    for T in cal_temps:
        c = cals[T]
        tname = f"{'m' if T < 0 else 'p'}{abs(T):g}"
        if "miss" in c:
            print(f"# calibration at {T:g} C: {c['miss']}; its cases give no figure", flush=True)
            continue
        say(f"drift_cal_{tname}_tail", c["tail_cal"], 1)
        for fr, b in c["picks"].items():
            tag = f"{tname}_f{fr / 1e6:.3f}".replace(".", "p")
            if b is None:
                print(f"# calibration at {T:g} C, fref {fr / 1e6:.3f} MHz: the search found no live band")
                continue
            say(f"drift_cal_{tag}_band", b, 2)
            if c["codes"][b] is None:
                print(f"# calibration at {T:g} C, band {b}: no tail code trips the detector")
            else:
                say(f"drift_cal_{tag}_code", c["codes"][b], 1)
        frozen = sorted({(b, c["codes"][b]) for b in c["picks"].values()
                         if b is not None and c["codes"][b] is not None})
        if not frozen:
            continue
        moves = [(TEMPS[1] if T == TEMPS[0] else TEMPS[0], vdd_c, "temp")]
        moves += [(T, s, "vdd") for s in SUPPLIES if abs(s - vdd_c) > 1e-6]
        for Tm, vm, kind in moves:
            jobs.append((T, Tm, vm, kind, frozen))
    with ThreadPoolExecutor(max_workers=nw) as ex:
        futs = [ex.submit(moved_run, setup, fz, Tm, vm,
                          f"cal{'m' if T < 0 else 'p'}{abs(T):g}_to_T{Tm:g}_V{vm:.2f}")
                for T, Tm, vm, kind, fz in jobs]
        results = [f.result() for f in futs]
    kv, vl, sw, unreachable, ncase = [], [], [], 0, 0
    for (T, Tm, vm, kind, fz), res in zip(jobs, results):
        c = cals[T]
        for fr, b in c["picks"].items():
            if b is None or c["codes"][b] is None:
                continue
            ncase += 1
            rows = res[(b, c["codes"][b])]
            target = N_DIV * fr / 1e9
            tag = f"drift_cal{'m' if T < 0 else 'p'}{abs(T):g}_{kind}_T{Tm:g}_V{vm:.2f}_f{fr / 1e6:.3f}"
            tag = tag.replace(".", "p").replace("-", "m")
            L = lock_at(rows, target)
            if L is None:
                fs = [r["freq_ghz"] for r in rows]
                lo = np.nanmin(fs) if not np.isnan(fs).all() else float("nan")
                hi = np.nanmax(fs) if not np.isnan(fs).all() else float("nan")
                print(f"# {tag}: band {b} code {c['codes'][b]} spans {lo:.4f} to {hi:.4f} GHz, target "
                      f"{target:.4f} GHz unreachable inside 0.30 to 1.40 V: no figure", flush=True)
                unreachable += 1
                continue
            say(f"{tag}_vctrl_v", L["vctrl"], 4)
            say(f"{tag}_kvco_mhz_per_v", L["kvco"], 4)
            say(f"{tag}_swing_v", L["swing"], 4)
            kv.append(L["kvco"])
            vl.append(L["vctrl"])
            if L["swing"] == L["swing"]:
                sw.append(L["swing"])
    say("drift_cases", ncase, 3)
    say("drift_unreachable_cases", unreachable, 3)
    if kv:
        say("drift_lock_kvco_min_mhz_per_v", min(kv), 4)
        say("drift_lock_vctrl_min_v", min(vl), 4)
        say("drift_lock_vctrl_max_v", max(vl), 4)
    if sw:
        say("drift_swing_min_v", min(sw), 4)
        say("drift_swing_max_v", max(sw), 4)
    say("drift_wall_s", time.time() - t_wall, 4)
    say("drift_core_min", (g.stage_cpu() - cpu0) / 60, 4)
    if ncase == 0:
        raise g.DesignMiss("no calibration gave a frozen band and code: no drift case")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--dir", default=None, help="run folder (default build/drift/<corner>)")
    a = ap.parse_args()
    corner = None if g.os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    setup = g.Setup(corner=corner, folder=None if corner is None else
                    Path(a.dir) if a.dir else g.ROOT / "build" / "drift" / corner["name"])
    cal = None
    try:
        _, cal = vco_bench.run(setup)
    except g.DesignMiss as e:
        print(f"# VCO rows not measured, a design miss: {e}", flush=True)
    run(setup, cal)


if __name__ == "__main__":
    g.main_guard(main)
