#!/usr/bin/env python3
"""The bias-fed PFD and pump's charge per reference cycle against the fb - ref offset (design review, CR-1).

    python3 model/check/pump_charge.py --corner tt --vctrl 0.62 [--dir DIR] [--out pump_charge.json]

One short run an offset: the bias cell feeding the pump, the PFD, the pump and the loop filter cell with vctrl and
the filter's inner node started at --vctrl (the fit's lock voltage); ref and fb pulses at fref, fb the offset
later (positive: fb late, UP).  The charge is the pump's output current through a 0 V meter over the second
cycle.  A coarse grid out to +-500 ps finds the lock offset (where the charge crosses zero), then a 10 ps grid
(--dense-ps) covers +-100 ps around it.  The step is checked at two offsets against half of it.

step_edge_offset(): the same deck with fb driven by the model check's own fb edge (model/check/step.sp's lines
bfb, rfb and cfb, read from that deck, with the phase node held), where its charge per cycle crosses zero: the lock
offset of the model check's transistor side, whose fb edge is slower than a 30 ps ramp.
"""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import gielo_sim as g  # noqa: E402

STEP_PS = 2.5         # step near the edges, with trtol 1: at 5 ps the charge 50 ps from lock moved 1.8 % on halving
QUIET_PS = 25         # maximum step elsewhere: at 50 ps the pump's settling after its pulses read 0.01 fC off
PACE = 13.6           # period of the pacing sine, in steps near the edges
EDGE_PS = (100, 800)  # edge window, from before the earlier edge to after the later one
T0 = 0.7e-9           # the first reference edge, fb up to 500 ps before it
WARM = 1              # cycles before the measured ones
CYCLES = 1            # measured cycles
COARSE_PS = [-500, -300, -200, -150, -100, -50, 0, 50, 100, 150, 200, 300, 500]
DENSE_STEP_PS = 10
CHECK_PS = [-60, 100]      # offsets rerun at half the step
WINDOW_PS = 100


def tag(x, step):
    return ("p" if x >= 0 else "m") + f"{abs(x):03d}" + ("" if step == STEP_PS else f"_s{step:g}".replace(".", "p"))


def step_edge_lines():
    """model/check/step.sp's fb edge: its lines bfb, rfb and cfb, verbatim."""
    text = (HERE / "step.sp").read_text()
    lines = [re.search(rf"^{k} .*$", text, re.M) for k in ("bfb", "rfb", "cfb")]
    if not all(lines):
        raise g.BenchError("model/check/step.sp has no lines bfb, rfb and cfb (its fb edge)")
    return [m.group(0) for m in lines]


def deck(vctrl, x, step, fref, edge="pulse"):
    """edge 'pulse': fb a pulse with 30 ps ramps like ref; 'step': model/check/step.sp's fb edge, its phase
    node ph held where that edge rises x after ref's pulse starts (step.sp's tlag = x)."""
    period = 1 / fref
    ta = T0 + WARM * period - 1e-9
    tb = ta + CYCLES * period
    windows = "+".join(f"(1+tanh((time-{r + min(0, x) * 1e-12 - EDGE_PS[0] * 1e-12:.6e})/10p))"
                       f"*(1-tanh((time-{r + max(0, x) * 1e-12 + EDGE_PS[1] * 1e-12:.6e})/10p))"
                       for r in (T0 + k * period for k in range(WARM + CYCLES)))
    return "\n".join([
        f"* pump_charge: bias-fed PFD and pump, fb {x} ps after ref, vctrl {vctrl:.4f} V",
        ".include header.spice", ".include cells.spice",
        # KLU and the one saved current: the charges agree to all ten printed digits with the default solver and
        # every node saved, at 0.73 of the CPU
        ".option method=trap trtol=1 klu",
        f".param fref={fref}", f".param vst={vctrl}",
        "vdd vdd18 0 {vdd}", "von on 0 {vdd}", "voff off 0 0",
        "xbias on off vdd18 vref_ldo vref_pk ir vbv0 vbv1 vbv2 vmid vbn_cml 0 bias",
        f"vref ref 0 pulse(0 {{vdd}} {T0:.4g} 30p 30p {{0.5/fref-30p}} {{1/fref}})",
        *([f"vfb fb 0 pulse(0 {{vdd}} {{{T0:.4g}+({x}p)}} 30p 30p {{0.5/fref-30p}} {{1/fref}})"] if edge == "pulse"
          else [f"vph ph 0 {{-fref*({T0:.4g}+({x}p))}}"] + step_edge_lines()),
        "xpfd ref fb up upb dn dnb perr vdd18 0 pfd",
        "xcp up upb dn dnb on off vmid ir vo vdd18 0 cp",
        "vm vo vc 0",
        "xlf vc 0 0 lf",
        ".ic v(vc)={vst} v(xlf.nz)={vst} v(up)=0 v(dn)=0",
        # ngspice keeps one maximum step a run, so two 10 fF dummies driven by a sine and a cosine over each edge
        # window hold the step there through their truncation error: 2.25 ps on average and 2.55 ps at most at
        # STEP_PS 2.5 with trtol 1 and the default reltol and chgtol
        "* step pacing over the edges",
        f"bps ps 0 v={{0.25*({windows})*sin(2*pi*time/{PACE * step:g}p)}}", "cps ps 0 10f",
        f"bpc pc 0 v={{0.25*({windows})*cos(2*pi*time/{PACE * step:g}p)}}", "cpc pc 0 10f",
        "* charge into vctrl over whole cycles, each from 1 ns before its reference edge",
        ".save i(vm)",
        f".tran {step / 2:g}p {tb + 0.2e-9:.5e} 0 {QUIET_PS * step / STEP_PS:g}p",
        ".control", "run",
        f"meas tran q integ i(vm) from={ta:.6e} to={tb:.6e}",
        f"let pump_q_fc = q/{CYCLES}*1e15", "print pump_q_fc",
        ".endc", ".end"]) + "\n"


def run_one(setup, folder, vctrl, fref, x, step, edge="pulse"):
    name = f"q_{tag(x, step)}" + ("" if edge == "pulse" else "_stepedge")
    f = g.run_ngspice(deck(vctrl, x, step, fref, edge), setup.provision(folder / name), name)
    if "pump_q_fc" not in f:
        raise g.BenchError(f"{folder / name}: the pump-charge deck printed no pump_q_fc")
    return f["pump_q_fc"] * 1e-15


def icp_dc(setup, folder):
    """The bias-fed pump's DC current, UP and DN averaged, at the operating point of sim/cp_bias_tb.sp."""
    f = g.run_ngspice((ROOT / "sim" / "cp_bias_tb.sp").read_text(), setup.provision(folder / "cp_bias"), "cp_bias_tb")
    for k in ("icp_up_bias_ua_0p65", "icp_dn_bias_ua_0p65"):
        if k not in f:
            raise g.BenchError(f"cp_bias_tb.sp printed no {k}")
    return 0.5 * (abs(f["icp_up_bias_ua_0p65"]) + abs(f["icp_dn_bias_ua_0p65"])) * 1e-6


def crossing(xs, qs):
    """The one offset where the charge rises through zero."""
    cross = [i for i in range(len(qs) - 1) if qs[i] < 0 <= qs[i + 1]]
    if len(cross) != 1 or any(b <= a for a, b in zip(qs[:-1], qs[1:])):
        raise g.DesignMiss("the pump charge is not monotonic with one zero over the offsets run: "
                           + ", ".join(f"{x}: {q * 1e15:.3g} fC" for x, q in zip(xs, qs)))
    i = cross[0]
    return xs[i] - qs[i] * (xs[i + 1] - xs[i]) / (qs[i + 1] - qs[i])


def slopes(xs, qs, x0, dense_step_ps=DENSE_STEP_PS, window_ps=WINDOW_PS):
    """Slopes between neighbouring offsets within +-window_ps of x0, and the small-signal slope at x0."""
    out = []
    for a, b in zip(xs[:-1], xs[1:]):
        mid = 0.5 * (a + b)
        if abs(mid - x0) <= window_ps * 1e-12 and b - a <= 1.05e-12 * dense_step_ps:
            out.append((mid, (qs[xs.index(b)] - qs[xs.index(a)]) / (b - a)))
    i = int(np.searchsorted(xs, x0))
    small = (qs[i] - qs[i - 1]) / (xs[i] - xs[i - 1])
    return out, small


def measure(setup, vctrl, fref, folder, workers=2, say=print, dense_step_ps=DENSE_STEP_PS, coarse_ps=COARSE_PS,
            window_ps=WINDOW_PS):
    """Charge table, lock offset and slopes at vctrl and fref: the coarse offsets, and dense_step_ps apart within
    +-window_ps of the lock offset.  Returns a dict (see the figures printed)."""
    folder = Path(folder)
    # this stage's own runs: the corner's bench runs other stages beside it
    t0, c0 = time.time(), g.stage_cpu()
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        def batch(jobs):
            futs = {j: ex.submit(run_one, setup, folder, vctrl, fref, *j) for j in jobs}
            return {j: f.result() for j, f in futs.items()}

        # coarse grid and the step check, then 10 ps around the lock offset
        got = batch([(x, STEP_PS) for x in coarse_ps] + [(x, STEP_PS / 2) for x in CHECK_PS])
        icp = icp_dc(setup, folder)
        x0 = crossing(coarse_ps, [got[(x, STEP_PS)] for x in coarse_ps])
        centre = dense_step_ps * round(x0 / dense_step_ps)
        dense = [centre + k * dense_step_ps for k in range(-window_ps // dense_step_ps - 1,
                                                             window_ps // dense_step_ps + 2)]
        got.update(batch([(x, STEP_PS) for x in dense if (x, STEP_PS) not in got]))
    offsets = sorted(x for x, step in got if step == STEP_PS)
    xs = [x * 1e-12 for x in offsets]
    qs = [got[(x, STEP_PS)] for x in offsets]
    drift = max(abs(got[(x, STEP_PS / 2)] - got[(x, STEP_PS)]) / abs(got[(x, STEP_PS / 2)]) for x in CHECK_PS)
    if drift > 0.01:
        raise g.BenchError(f"the pump charge moved {100 * drift:.2f} % on halving the {STEP_PS:g} ps step: "
                           "not converged")
    x0 = crossing(xs, qs)
    chords, small = slopes(xs, qs, x0, dense_step_ps, window_ps)
    ratios = [s / icp for _, s in chords]
    worst = max(ratios, key=lambda r: abs(r - 1))
    cpu = g.stage_cpu() - c0
    res = {"offset_s": xs, "charge_c": qs, "vctrl": vctrl, "fref": fref, "icp_dc_a": icp,
           "lock_offset_s": x0, "slope_a": small, "ratio_worst": worst,
           "ratio_min": min(ratios), "ratio_max": max(ratios), "step_check": drift}
    for x, q in zip(offsets, qs):
        say(f"pump_q_{tag(x, STEP_PS)}ps_fc = {q * 1e15:.5g}")
    for mid, s in chords:
        say(f"# chord at {mid * 1e12:6.1f} ps: {s * 1e6:7.2f} uA, {s / icp:5.3f} of the DC current")
    say(f"pump_icp_dc_ua = {icp * 1e6:.5g}")
    say(f"pump_lock_offset_ps = {x0 * 1e12:.4g}")
    say(f"pump_slope_ua = {small * 1e6:.5g}")
    say(f"pump_slope_ratio = {worst:.4g}")
    say(f"pump_slope_ratio_min = {min(ratios):.4g}")
    say(f"pump_slope_ratio_max = {max(ratios):.4g}")
    say(f"pump_step_check_pct = {100 * drift:.3g}")
    say(f"pump_charge_wall_s = {time.time() - t0:.4g}")
    say(f"pump_charge_cpu_s = {cpu:.4g}")
    return res


def step_edge_offset(setup, vctrl, fref, x0, folder, workers=2, say=print):
    """The lock offset for model/check/step.sp's fb edge [s]: that edge 30 and 20 ps before the pulse's lock
    offset x0 [s], then further out 10 ps at a time until the charge changes sign; zero by interpolation between
    the two offsets that bracket it."""
    folder = Path(folder)
    c = int(round(x0 * 1e12))

    # the zero lay 16 to 25 ps before x0 over the corners in the sign-off of bebe1ed: start at the bracket of
    # tt, ss_hot and ss_cold and widen from there, since only the bracket is read
    xs = [c - 30, c - 20]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        got = dict(zip(xs, ex.map(lambda x: run_one(setup, folder, vctrl, fref, x, STEP_PS, "step"), xs)))
        for _ in range(8):
            ks = sorted(got)
            if any(got[a] < 0 <= got[b] for a, b in zip(ks[:-1], ks[1:])):
                break
            x = ks[0] - 10 if got[ks[0]] > 0 else ks[-1] + 10
            got[x] = run_one(setup, folder, vctrl, fref, x, STEP_PS, "step")
    ks = sorted(got)
    x = crossing([k * 1e-12 for k in ks], [got[k] for k in ks])
    for k in ks:
        say(f"# step-deck fb edge at {k:+d} ps: {got[k] * 1e15:.4g} fC")
    say(f"pump_lock_offset_step_edge_ps = {x * 1e12:.4g}")
    return x


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--vctrl", type=float, required=True, help="V, the fit's lock voltage")
    ap.add_argument("--fref", type=float, default=156.25e6)
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--dense-ps", type=int, default=DENSE_STEP_PS)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    corner = None if os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    folder = Path(a.dir) if a.dir else ROOT / "build" / "pump_charge" / (corner["name"] if corner else "signoff")
    setup = g.Setup(corner=corner, folder=None if corner is None else folder)
    print(f"# pump charge at corner {setup.name}, vctrl {a.vctrl:.4f} V", flush=True)
    res = measure(setup, a.vctrl, a.fref, setup.dir / "pump_charge", a.workers, dense_step_ps=a.dense_ps)
    out = Path(a.out) if a.out else setup.dir / "pump_charge.json"
    out.write_text(json.dumps(res, indent=1))
    print(f"# written {out}")


if __name__ == "__main__":
    g.main_guard(main)
