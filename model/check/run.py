#!/usr/bin/env python3
"""Gielo's model check (specification, model_check): the real-number loop against transistors on a 0.5 %
reference frequency step.

    python3 model/check/run.py --corner tt --fit fit.json --params loop.json [--dir build/model_check/tt]
    (under signoff the corner, header and netlist come from $SIGNOFF_*)

fit.json: {"c": [c0, c1, c2, c3] (GHz, the cubic fitted to the transistor VCO's tuning curve at the band and
tail code in use; sim/loop.py's fit), "vlock": the fit's lock voltage, "fref": Hz}.  loop.json: {icp_a,
r_ohm, c1_f, c2_f} measured at the corner (the pump bench's current, sim/lf_tb.sp's filter).

Transistor side: model/check/step.sp, a copy of the settling run with the reference as a phase source (PFD,
pump, filter and bias on transistors, the fitted oscillator).  Model side: model/rnm/rnm_loop.sv under
model/rnm/check_tb.sv, the same cubic as its VCO table, the same start (vctrl and the filter's inner node at
vlock, fb on the reference) and the same step at the same reference edge.  Both loops start in lock; the
reference steps at edge kstep (about 0.5 us).  vctrl is averaged over each reference period on both sides (the
pump's per-cycle ripple and glitches out), from the step's edge on, as the change from the period before.
Figures:

    model_error_pct   worst |model - transistor| over the response, as a share of the transistor's peak
    step_peak_mv      the transistor response's peak (and model_peak_mv, the model's)
    step_peak_us, model_peak_us   when each peaks after the step
    linear_error_pct  the same measure for the averaged linear loop of model/pll.py (Kvco the cubic's slope at
                      vlock) against the transistors: where the real-number loop and the linear one agree and
                      both miss the transistors, the difference lies in the transistor blocks (LR-6)
    model_linear_diff_pct  the real-number loop against the linear one, share of the model's peak (a check of
                      the real-number loop itself)
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "sim"))
sys.path.insert(0, str(HERE.parent / "rnm"))
import gielo_sim as g  # noqa: E402
sys.path.insert(0, str(HERE.parent))
import pll  # noqa: E402
import run as rnm_run  # noqa: E402


def deck_text(**params):
    text = (HERE / "step.sp").read_text()
    for k, v in params.items():
        pat = re.compile(rf"^\.param\s+{k}\s*=.*$", re.M | re.I)
        if not pat.search(text):
            raise g.BenchError(f"model/check/step.sp has no line '.param {k}=...'")
        text = pat.sub(f".param {k}={v}", text, count=1)
    return text


def cubic(c, v):
    return ((c[3] * v + c[2]) * v + c[1]) * v + c[0]


def rising(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def transistor(setup, fit, fref2, kstep, tstop, folder):
    text = deck_text(fref=f"{fit['fref']:.6f}", fref2=f"{fref2:.6f}", t0="2n", kstep=kstep,
                     c0=fit["c"][0], c1=fit["c"][1], c2=fit["c"][2], c3=fit["c"][3],
                     vstart=f"{fit['vlock']:.6f}", tlag=0, tstop=f"{tstop:.4e}")
    folder = setup.provision(folder)
    g.run_ngspice(text, folder, "step", timeout=5400)
    try:
        d = np.loadtxt(folder / "step_wave.txt")
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {folder / 'step_wave.txt'}: {e}")
    t, vr, vc = d[:, 0], d[:, 1], d[:, 5]
    return t, rising(t, vr, setup.vdd / 2), vc


def model(fit, params, fref2, kstep, tstop, folder, vdd):
    """The real-number loop from the same state; returns t and vctrl every 100 ps."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    v = np.round(np.linspace(0.30, 1.40, 23), 3)
    f = cubic(fit["c"], v)
    table = {"corner": "check", "vdd": vdd, "vmid": float(fit["vlock"]), "tail_cal": 0,
             "tail_per_band": {str(b): 0 for b in range(16)}, "vctrl": list(map(float, v)),
             "freq_ghz": [list(map(float, f))] * 16, "tail_freq_ghz": {}}
    tpath, ppath = folder / "check_table.json", folder / "check_params.json"
    tpath.write_text(json.dumps(table))
    ppath.write_text(json.dumps(params))
    tab, prm, rnm, tabfile = rnm_run.setup(tpath, ppath, folder)
    exe = folder / "obj" / "Vcheck_tb"
    cmd = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wno-fatal", "-Wno-lint",
           "-Wno-style", "-O2", "-j", "2", "--top-module", "check_tb", "-Mdir", str(folder / "obj"),
           "-o", "Vcheck_tb", str(rnm_run.HERE / "rnm_loop.sv"), str(rnm_run.HERE / "check_tb.sv")]
    with open(folder / "build.log", "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT)
    if r.returncode != 0 or not exe.is_file():
        raise g.BenchError(f"Verilator build of the check bench failed (log {folder / 'build.log'})")
    fref = fit["fref"]
    t0 = 2e-9
    f0 = cubic(fit["c"], fit["vlock"]) * 1e9
    ph0 = (32.0 - f0 * t0) % 32.0
    tstep = t0 + (kstep - 0.5) / fref          # between edges kstep-1 and kstep: edge kstep on, fref2
    args = [str(exe), f"+table={tabfile}", f"+fref={fref:.6f}", f"+fref2={fref2:.6f}", f"+tstep={tstep:.9e}",
            f"+v0={fit['vlock']:.6f}", f"+t0={t0:.3e}", f"+ph0={ph0:.9f}", "+settled=1",
            f"+tstop={tstop:.4e}", "+wave=rnm_wave.txt"]
    r = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    if r.returncode != 0 or "ERROR" in r.stdout + r.stderr:
        raise g.BenchError(f"the real-number check run failed:\n{(r.stdout + r.stderr)[-2000:]}")
    d = np.loadtxt(folder / "rnm_wave.txt")
    return d[:, 0], d[:, 1]


def pump_charge(t, edges, tfb, vc, vz, c1, c2, bins_ps=(20, 50, 80, 120, 160, 220, 300, 450)):
    """The transistor pump's charge per reference cycle against the fb - ref offset, read from a run: the
    filter's charge C1 v(nz) + C2 vctrl from 1 ns before a cycle's first edge to 1 ns before the next
    reference edge; the median in each offset bin.  Returns {"offset_s", "charge_c", "count"}."""
    q = c1 * vz + c2 * vc
    rows = []
    for k in range(len(edges) - 1):
        j = int(np.argmin(np.abs(tfb - edges[k])))
        x = tfb[j] - edges[k]
        ta, tb = min(edges[k], tfb[j]) - 1e-9, edges[k + 1] - 1e-9
        if ta < t[0] or tb > t[-1]:
            continue
        rows.append((x, np.interp(tb, t, q) - np.interp(ta, t, q)))
    r = np.array(rows)
    edges_ps = [-b for b in bins_ps[::-1]] + [0] + list(bins_ps)
    xs, qs, ns = [], [], []
    for lo, hi in zip(edges_ps[:-1], edges_ps[1:]):
        m = (r[:, 0] * 1e12 >= lo) & (r[:, 0] * 1e12 < hi)
        if m.sum() >= 3:
            xm = float(np.median(r[m, 0]))
            if xm != 0.0:
                xs.append(xm); qs.append(float(np.median(r[m, 1]))); ns.append(int(m.sum()))
    return {"offset_s": xs, "charge_c": qs, "count": ns}


def linear(fit, params, fref, fref2, tstop):
    c, v = fit["c"], fit["vlock"]
    kvco = (c[1] + 2 * c[2] * v + 3 * c[3] * v * v) * 1e9
    lp = pll.Loop(params["icp_a"], params["r_ohm"], params["c1_f"], params["c2_f"], kvco, fref)
    t, dv = lp.freq_step(fref2 - fref, tstop)
    return t, dv, lp


def cycle_mean(t, v, edges):
    """vctrl averaged over each reference period [edges[k], edges[k+1]] (the pump's ripple and glitches out)."""
    integ = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    at = np.interp(edges, t, integ)
    return np.diff(at) / np.diff(edges)


def compare(tt, edges, vt, tm, vm, fref, fref2, kstep):
    """Both responses averaged over each reference period from the step's edge on, as change from the period
    before the step; the transistor's reference edges set the periods for both."""
    t_step = 2e-9 + kstep / fref
    ks = int(np.argmin(np.abs(edges - t_step)))
    if abs(edges[ks] - t_step) > 0.05 / fref or ks < 1:
        raise g.BenchError(f"no reference edge of the transistor run near the step at {t_step:.4e} s")
    e = edges[ks - 1:]
    e = e[e <= min(tt[-1], tm[-1])]
    a = cycle_mean(tt, vt, e)
    b = cycle_mean(tm, vm, e)
    sample = 0.5 * (e[1:] + e[:-1])          # middle of each period; sample[0] is the period before the step
    da, db = a - a[0], b - b[0]
    ipk = int(np.argmax(np.abs(da)))
    jpk = int(np.argmax(np.abs(db)))
    peak = abs(da[ipk])
    if peak < 1e-3:
        raise g.BenchError(f"the transistor response peaks at {peak * 1e3:.3g} mV: no step seen")
    return {"model_error_pct": 100 * float(np.max(np.abs(db - da))) / peak,
            "step_peak_mv": 1e3 * float(da[ipk]), "model_peak_mv": 1e3 * float(db[jpk]),
            "step_peak_us": 1e6 * float(sample[ipk] - edges[ks]),
            "model_peak_us": 1e6 * float(sample[jpk] - edges[ks]),
            "step_final_mv": 1e3 * float(da[-1]), "model_final_mv": 1e3 * float(db[-1]),
            "samples": (sample, da, db), "t_step": float(edges[ks])}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--fit", required=True)
    ap.add_argument("--params", required=True)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--step-pct", type=float, default=0.5)
    ap.add_argument("--kstep", type=int, default=77, help="the reference edge of the step (about 0.5 us)")
    ap.add_argument("--tstop", type=float, default=3.0e-6)
    ap.add_argument("--model-only", action="store_true", help="reuse the transistor run in --dir")
    ap.add_argument("--charge-from-run", action="store_true",
                    help="diagnostic: also run the model with the pump's charge per cycle read from this same "
                         "transistor run (model_error_own_charge_pct; not the row's figure)")
    a = ap.parse_args()
    corner = None if os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    folder = Path(a.dir) if a.dir else (ROOT / "build" / "model_check" / (corner["name"] if corner else "signoff"))
    setup = g.Setup(corner=corner, folder=None if corner is None else folder)
    fit = json.loads(Path(a.fit).read_text())
    params = json.loads(Path(a.params).read_text())
    fref = float(fit["fref"])
    fref2 = fref * (1 + a.step_pct / 100)
    print(f"# model check at corner {setup.name}: fref {fref / 1e6:.4f} -> {fref2 / 1e6:.4f} MHz at edge "
          f"{a.kstep}, vlock {fit['vlock']:.4f} V, Icp {params['icp_a'] * 1e6:.1f} uA", flush=True)
    t1 = time.time()
    tdir = setup.dir / "step"
    if not (a.model_only and (tdir / "step_wave.txt").is_file()):
        transistor(setup, fit, fref2, a.kstep, a.tstop, tdir)
    d = np.loadtxt(tdir / "step_wave.txt")
    tt, vt, vzt = d[:, 0], d[:, 5], d[:, 7]
    edges = rising(tt, d[:, 1], setup.vdd / 2)
    tfb = rising(tt, d[:, 3], setup.vdd / 2)
    print(f"# transistor run {time.time() - t1:.0f} s", flush=True)
    tm, vm = model(fit, params, fref2, a.kstep, a.tstop, setup.dir / "rnm", setup.vdd)
    r = compare(tt, edges, vt, tm, vm, fref, fref2, a.kstep)
    s, da, db = r["samples"]
    # the averaged linear loop, averaged over the same periods (its time 0 is the step's edge)
    tl, dl, lp = linear(fit, params, fref, fref2, float(s[-1] - r["t_step"]) + 1e-8)
    e = np.concatenate([[s[0] - 0.5 / fref], 0.5 * (s[1:] + s[:-1]), [s[-1] + 0.5 / fref2]]) - r["t_step"]
    tl2 = np.concatenate([[-1e-6], tl])
    dl2 = np.concatenate([[0.0], dl])
    dl_s = cycle_mean(tl2, dl2, np.clip(e, -1e-6, tl[-1]))
    r["linear_error_pct"] = 100 * float(np.max(np.abs(dl_s - da))) / abs(r["step_peak_mv"] * 1e-3)
    r["model_linear_diff_pct"] = 100 * float(np.max(np.abs(db - dl_s))) / abs(r["model_peak_mv"] * 1e-3)
    r["linear_peak_mv"] = 1e3 * float(dl_s[int(np.argmax(np.abs(dl_s)))])
    r["linear_peak_us"] = 1e6 * float(s[int(np.argmax(np.abs(dl_s)))] - s[0])
    print(f"# linear loop at vlock: Kvco {lp.kvco / 1e6:.1f} MHz/V, -3 dB {lp.bw3db() / 1e6:.3f} MHz, "
          f"margin {lp.phase_margin():.1f} deg")
    for k in ("step_peak_mv", "model_peak_mv", "step_peak_us", "model_peak_us", "step_final_mv",
              "model_final_mv", "linear_peak_mv", "linear_peak_us", "linear_error_pct", "model_linear_diff_pct",
              "model_error_pct"):
        print(f"{k} = {r[k]:.4g}")
    if a.charge_from_run:
        pq = pump_charge(tt, edges, tfb, vt, vzt, params["c1_f"], params["c2_f"])
        for x, qv, n in zip(pq["offset_s"], pq["charge_c"], pq["count"]):
            print(f"# pump charge at {x * 1e12:7.1f} ps: {qv * 1e15:8.2f} fC ({qv / x * 1e6:6.1f} uA), {n} cycles")
        p2 = dict(params, pump_charge={"offset_s": pq["offset_s"], "charge_c": pq["charge_c"]})
        (setup.dir / "pump_charge_from_run.json").write_text(json.dumps(p2["pump_charge"]))
        tm2, vm2 = model(fit, p2, fref2, a.kstep, a.tstop, setup.dir / "rnm_charge", setup.vdd)
        r2 = compare(tt, edges, vt, tm2, vm2, fref, fref2, a.kstep)
        print(f"model_error_own_charge_pct = {r2['model_error_pct']:.4g}")
        print(f"model_own_charge_peak_mv = {r2['model_peak_mv']:.4g}")
        print(f"model_own_charge_peak_us = {r2['model_peak_us']:.4g}")
    np.savetxt(setup.dir / "model_check.txt", np.column_stack([s, da, db, dl_s]),
               header="t_s transistor_dvctrl_v model_dvctrl_v linear_dvctrl_v")


if __name__ == "__main__":
    g.main_guard(main)
