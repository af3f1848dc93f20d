#!/usr/bin/env python3
"""Gielo's model check (specification, model_check): the real-number loop against transistors on a 0.5 %
reference frequency step, and beside it on a 20 ps reference phase step.

    python3 model/check/run.py --corner tt --fit fit.json --params loop.json [--dir build/model_check/tt]
    (under signoff the corner, header and netlist come from $SIGNOFF_*)

fit.json: {"c": [c0, c1, c2, c3] (GHz, the cubic fitted to the transistor VCO's tuning curve at the band and
tail code in use; sim/loop.py's fit), "vlock": the fit's lock voltage, "fref": Hz}.  loop.json: {r_ohm, c1_f,
c2_f}, the filter measured at the corner (sim/lf_tb.sp).

The pump first: model/check/pump_charge.py measures the bias-fed PFD and pump's charge per reference cycle
against the fb - ref offset at vlock and fref (figures pump_*).  The real-number loop takes that table as the
pump's charge, the linear loop its small-signal slope at the lock offset as Icp (design review CR-1).  Each side
starts at its own lock offset: the real-number loop at the table's zero, the transistor side at the zero of the
same deck with step.sp's own fb edge (pump_charge.step_edge_offset; a tanh through 20 ps of RC, slower than the
table's 30 ps ramps).

Transistor side: model/check/step.sp, a copy of the settling run with the reference as a phase source (PFD,
pump, filter and bias on transistors, the fitted oscillator), one run for each step, side by side, the phase
step's at a 5 ps maximum step (its offsets stay near lock, where 25 ps misreads the pump's charge).  Model side:
model/rnm/rnm_loop.sv under model/rnm/check_tb.sv, the same cubic as its VCO table, the same start (vctrl and
the filter's inner node at vlock, fb its lock offset after the reference) and the same step at the same
reference edge.  The reference steps at edge kstep: 16 (0.1 us) for the frequency step and 40 (0.26 us) for the
phase step, since both sides start settled at their own lock offsets.  The frequency step's response is compared
over 1.2 us, the phase step's over 0.4 us.  vctrl is averaged over each reference period on both sides (the
pump's per-cycle ripple and glitches out), from the step's edge on, as the change from the period before.  Figures of the frequency step:

    model_error_pct   worst |model - transistor| over the response, as a share of the transistor's peak
    step_peak_mv      the transistor response's peak (and model_peak_mv, the model's)
    step_peak_us, model_peak_us   when each peaks after the step
    linear_error_pct  the same measure for the averaged linear loop of model/pll.py (Kvco the cubic's slope at
                      vlock) against the transistors: where the real-number loop and the linear one agree and
                      both miss the transistors, the difference lies in the transistor blocks (LR-6)
    model_linear_diff_pct  the real-number loop against the linear one, share of the model's peak (a check of
                      the real-number loop itself)

The phase step's are the same, named phase_step_error_pct (the model's error) and phase_* for the others.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "sim"))
sys.path.insert(0, str(HERE.parent / "rnm"))
import gielo_sim as g  # noqa: E402
sys.path.insert(0, str(HERE.parent))
sys.path.append(str(HERE))
import pll  # noqa: E402
import run as rnm_run  # noqa: E402
import pump_charge  # noqa: E402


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


def transistor(setup, fit, case, kstep, lag, folder):
    """One step run; returns t, the reference's rising edges and vctrl."""
    text = deck_text(fref=f"{fit['fref']:.6f}", fref2=f"{case['fref2']:.6f}", t0="2n", kstep=kstep,
                     c0=fit["c"][0], c1=fit["c"][1], c2=fit["c"][2], c3=fit["c"][3],
                     vstart=f"{fit['vlock']:.6f}", tlag=f"{lag:.4e}", tlead=f"{case['tlead']:.4e}",
                     tstop=f"{case['tstop']:.4e}", tmax=f"{case['tmax']:.3e}",
                     tquiet=f"{case['tquiet']:.3e}")
    folder = setup.provision(folder)
    g.run_ngspice(text, folder, "step")
    return read_wave(folder / "step_wave.txt", setup.vdd)


def read_wave(path, vdd):
    try:
        d = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {path}: {e}")
    if d.ndim != 2 or d.shape[1] < 6 or len(d) < 10:
        raise g.BenchError(f"{path}: unexpected shape {d.shape}, six columns expected")
    t = d[:, 0]
    return t, rising(t, d[:, 1], vdd / 2), d[:, 5]


def build_model(fit, params, folder, vdd):
    """The check bench of the real-number loop, its VCO table the fitted cubic; returns the executable and its
    table file."""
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
    return exe, tabfile


def model(exe, tabfile, fit, case, kstep, lag, folder):
    """The real-number loop from the transistor run's state, fb lag after the reference; returns t and vctrl
    every 100 ps."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    fref = fit["fref"]
    t0 = 2e-9
    f0 = cubic(fit["c"], fit["vlock"]) * 1e9
    ph0 = (32.0 - f0 * (t0 + lag)) % 32.0
    tstep = t0 + (kstep - 0.5) / fref          # between edges kstep-1 and kstep: edge kstep on, the step
    args = [str(exe), f"+table={tabfile}", f"+fref={fref:.6f}", f"+fref2={case['fref2']:.6f}",
            f"+tstep={tstep:.9e}", f"+tlead={case['tlead']:.6e}", f"+v0={fit['vlock']:.6f}", f"+t0={t0:.3e}",
            f"+ph0={ph0:.9f}", "+settled=1", f"+tstop={case['tstop']:.4e}", "+wave=rnm_wave.txt"]
    r = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    if r.returncode != 0 or "ERROR" in r.stdout + r.stderr:
        raise g.BenchError(f"the real-number check run failed:\n{(r.stdout + r.stderr)[-2000:]}")
    try:
        d = np.loadtxt(folder / "rnm_wave.txt")
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {folder / 'rnm_wave.txt'}: {e}")
    if d.ndim != 2 or d.shape[1] < 2 or len(d) < 10:
        raise g.BenchError(f"{folder / 'rnm_wave.txt'}: unexpected shape {d.shape}")
    return d[:, 0], d[:, 1]


def linear(fit, params, case, r):
    """The averaged linear loop on the same step, averaged over the transistor run's periods (its time 0 is the
    step's edge); adds linear_error_pct, model_linear_diff_pct, linear_peak_mv and linear_peak_us to r."""
    c, v, fref = fit["c"], fit["vlock"], fit["fref"]
    kvco = (c[1] + 2 * c[2] * v + 3 * c[3] * v * v) * 1e9
    lp = pll.Loop(params["icp_a"], params["r_ohm"], params["c1_f"], params["c2_f"], kvco, fref)
    s, da, db = r["samples"]
    tl, dl = lp.step(case["fref2"] - fref, case["tlead"], float(s[-1] - r["t_step"]) + 1e-8)
    e = np.concatenate([[s[0] - 0.5 / fref], 0.5 * (s[1:] + s[:-1]), [s[-1] + 0.5 / case["fref2"]]]) - r["t_step"]
    tl2 = np.concatenate([[-1e-6], tl])
    dl2 = np.concatenate([[0.0], dl])
    dl_s = cycle_mean(tl2, dl2, np.clip(e, -1e-6, tl[-1]))
    r["linear_error_pct"] = 100 * float(np.max(np.abs(dl_s - da))) / abs(r["step_peak_mv"] * 1e-3)
    r["model_linear_diff_pct"] = 100 * float(np.max(np.abs(db - dl_s))) / abs(r["model_peak_mv"] * 1e-3)
    r["linear_peak_mv"] = 1e3 * float(dl_s[int(np.argmax(np.abs(dl_s)))])
    r["linear_peak_us"] = 1e6 * float(s[int(np.argmax(np.abs(dl_s)))] - s[0])
    r["linear"] = dl_s
    return lp


def cycle_mean(t, v, edges):
    """vctrl averaged over each reference period [edges[k], edges[k+1]] (the pump's ripple and glitches out)."""
    integ = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    at = np.interp(edges, t, integ)
    return np.diff(at) / np.diff(edges)


def compare(tt, edges, vt, tm, vm, fref, kstep):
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


FIGURES = ["step_peak_mv", "model_peak_mv", "step_peak_us", "model_peak_us", "step_final_mv", "model_final_mv",
           "linear_peak_mv", "linear_peak_us", "linear_error_pct", "model_linear_diff_pct", "model_error_pct"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--fit", required=True)
    ap.add_argument("--params", required=True)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--step-pct", type=float, default=0.5)
    ap.add_argument("--phase-ps", type=float, default=20.0, help="the phase step, ps of the reference's edges")
    ap.add_argument("--kstep", type=int, default=16, help="the reference edge of the frequency step")
    ap.add_argument("--phase-kstep", type=int, default=40,
                    help="the reference edge of the phase step (later: the transistor side's slow drift of 0.1 mV "
                         "from its start is 3 %% of this step's peak and 0.1 %% of the frequency step's)")
    ap.add_argument("--window", type=float, default=1.2e-6,
                    help="s of response after the frequency step (settled within 1.5 %% of its final value)")
    ap.add_argument("--phase-window", type=float, default=0.4e-6,
                    help="s after the phase step, where the response is within 5 %% of its peak of zero")
    # the frequency step at 20 and 100 ps: halving both moved model_error_pct 0.22 points at tt (3.24 to 3.02), a
    # third of a tenth of its margin.  The phase step keeps 5 and 25 ps, since at 10 and 50 its figure read 7.57 %
    # against 3.79 %.
    ap.add_argument("--tmax-ps", type=float, default=20.0, help="step of the frequency step's run over the reference edges")
    ap.add_argument("--quiet-ps", type=float, default=100.0, help="maximum step of the frequency step's run elsewhere")
    ap.add_argument("--phase-quiet-ps", type=float, default=25.0, help="maximum step of the phase step's run elsewhere")
    ap.add_argument("--phase-tmax-ps", type=float, default=5.0, help="step of the phase step's run over the reference edges")
    ap.add_argument("--pump-table", default=None,
                    help="the corner's pump-charge table at the fit's lock voltage (pump_charge.json of the corner's "
                         "bench), used in place of a table of its own")
    ap.add_argument("--model-only", action="store_true",
                    help="reuse the pump-charge table and the transistor runs in --dir")
    a = ap.parse_args()
    corner = None if os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    folder = Path(a.dir) if a.dir else (ROOT / "build" / "model_check" / (corner["name"] if corner else "signoff"))
    setup = g.Setup(corner=corner, folder=None if corner is None else folder)
    if a.dir:
        # under signoff too: the corner's bench runs other stages in $SIGNOFF_DIR beside this one
        setup.dir = folder
        setup.dir.mkdir(parents=True, exist_ok=True)
    fit = json.loads(Path(a.fit).read_text())
    params = json.loads(Path(a.params).read_text())
    fref = float(fit["fref"])
    cases = {"step": {"fref2": fref * (1 + a.step_pct / 100), "tlead": 0.0, "kstep": a.kstep,
                      "tstop": 2e-9 + a.kstep / fref + a.window, "tmax": a.tmax_ps * 1e-12, "tquiet": a.quiet_ps * 1e-12},
             "phase": {"fref2": fref, "tlead": a.phase_ps * 1e-12, "kstep": a.phase_kstep,
                       "tstop": 2e-9 + a.phase_kstep / fref + a.phase_window, "tmax": a.phase_tmax_ps * 1e-12, "tquiet": a.phase_quiet_ps * 1e-12}}
    print(f"# model check at corner {setup.name}: fref {fref / 1e6:.4f} MHz, a {a.step_pct:g} % frequency step "
          f"at edge {a.kstep} and a {a.phase_ps:g} ps phase step at edge {a.phase_kstep}, "
          f"vlock {fit['vlock']:.4f} V", flush=True)
    t1, c1 = time.time(), os.times()

    # the pump's charge per cycle at vlock
    pfile = setup.dir / "pump_charge.json"
    if a.pump_table:
        try:
            pc = json.loads(Path(a.pump_table).read_text())
        except (OSError, ValueError) as e:
            raise g.BenchError(f"cannot read the pump-charge table {a.pump_table}: {e}")
        if abs(pc.get("vctrl", -1) - fit["vlock"]) > 1e-4 or abs(pc.get("fref", -1) - fref) > 1.0:
            raise g.BenchError(f"{a.pump_table} was measured at {pc.get('vctrl')} V and {pc.get('fref')} Hz, the fit "
                               f"locks at {fit['vlock']:.5f} V and {fref:.6g} Hz")
        pc["lock_offset_step_edge_s"] = pump_charge.step_edge_offset(
            setup, fit["vlock"], fref, pc["lock_offset_s"], setup.dir / "pump_charge", workers=2,
            say=lambda line: print(line, flush=True))
        pfile.write_text(json.dumps(pc, indent=1))
    elif a.model_only and pfile.is_file():
        pc = json.loads(pfile.read_text())
        if "lock_offset_step_edge_s" not in pc:
            pc["lock_offset_step_edge_s"] = pump_charge.step_edge_offset(
                setup, fit["vlock"], fref, pc["lock_offset_s"], setup.dir / "pump_charge", workers=2,
                say=lambda line: print(line, flush=True))
            pfile.write_text(json.dumps(pc, indent=1))
    else:
        # 20 ps apart near lock: the table feeds the loops, the 10 ps slope row is the blocks bench's.  No coarse
        # offset below -100 ps: both steps move fb late (at tt the offsets ran from 6 to 527 ps on the frequency
        # step and from 3 to 27 ps on the phase step), so the loops never read the table there.
        pc = pump_charge.measure(setup, fit["vlock"], fref, setup.dir / "pump_charge", workers=2,
                                 say=lambda line: print(line, flush=True), dense_step_ps=20,
                                 coarse_ps=[x for x in pump_charge.COARSE_PS if x >= -100])
        # the transistor side's own lock offset: its fb edge (tanh through 20 ps of RC) is slower than the 30 ps
        # ramp of the table's runs, and at tt its charge crosses zero about 20 ps earlier
        pc["lock_offset_step_edge_s"] = pump_charge.step_edge_offset(
            setup, fit["vlock"], fref, pc["lock_offset_s"], setup.dir / "pump_charge", workers=2,
            say=lambda line: print(line, flush=True))
        pfile.write_text(json.dumps(pc, indent=1))
    print(f"model_check_pump_cpu_s = {g.cpu_under(setup.dir / 'pump_charge'):.4g}", flush=True)
    params = dict(params, icp_a=pc["slope_a"], icp_dc_a=pc["icp_dc_a"],
                  pump_charge={"offset_s": pc["offset_s"], "charge_c": pc["charge_c"]})
    lag = pc["lock_offset_s"]                   # the real-number loop's start (its table's zero)
    lag_tr = pc["lock_offset_step_edge_s"]      # the transistor side's start (its own edge's zero)

    # transistor runs, side by side
    def run(name):
        tdir = setup.dir / name
        if a.model_only and (tdir / "step_wave.txt").is_file():
            return read_wave(tdir / "step_wave.txt", setup.vdd)
        return transistor(setup, fit, cases[name], cases[name]["kstep"], lag_tr, tdir)

    t2, c2 = time.time(), os.times()
    with ThreadPoolExecutor(max_workers=2) as ex:
        runs = dict(zip(cases, ex.map(run, cases)))
    print(f"model_check_transistor_wall_s = {time.time() - t2:.4g}")
    print(f"model_check_transistor_cpu_s = {sum(os.times()[2:4]) - sum(c2[2:4]):.4g}", flush=True)

    exe, tabfile = build_model(fit, params, setup.dir / "rnm", setup.vdd)
    out = {}
    for name, case in cases.items():
        tt, edges, vt = runs[name]
        tm, vm = model(exe, tabfile, fit, case, case["kstep"], lag, setup.dir / "rnm" / name)
        r = compare(tt, edges, vt, tm, vm, fref, case["kstep"])
        lp = linear(fit, params, case, r)
        out[name] = r
        s, da, db = r["samples"]
        np.savetxt(setup.dir / f"model_check_{name}.txt", np.column_stack([s, da, db, r["linear"]]),
                   header="t_s transistor_dvctrl_v model_dvctrl_v linear_dvctrl_v")
    print(f"# linear loop at vlock: Icp {lp.icp * 1e6:.1f} uA (the pump's slope at {lag * 1e12:.1f} ps), Kvco "
          f"{lp.kvco / 1e6:.1f} MHz/V, -3 dB {lp.bw3db() / 1e6:.3f} MHz, margin {lp.phase_margin():.1f} deg")
    for k in FIGURES:
        print(f"{k} = {out['step'][k]:.4g}")
    for k in FIGURES:
        name = "phase_step_error_pct" if k == "model_error_pct" else "phase_" + k
        print(f"{name} = {out['phase'][k]:.4g}")
    print(f"model_check_cpu_s = {sum(os.times()[:4]) - sum(c1[:4]):.4g}")


if __name__ == "__main__":
    g.main_guard(main)
