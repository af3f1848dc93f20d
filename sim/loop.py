#!/usr/bin/env python3
"""The loop's stages: Gielo's loop locked, first behavioural, then all on transistors.

    python3 sim/loop.py --corner tt --temp 27        (the loop alone, on a calibration of its own)
    (make loop and the sign-off's bench loop run these stages in sim/corner.py, on the VCO bench's calibration)

1. The calibration and band search on the transistor VCO slice, in the sequencer's order (Gielo architecture,
   Logic): the tail code the transistor detector trips on at band 8 (vco_sweep.calibrate, stepped as the
   sequencer steps it), the binary band search at vmid with the c / c+1 rule (DR-1), the second calibration on
   the chosen band and one check window there (DR-9).
2. The VCO's tuning curve at that band and tail code, vctrl 0.30 to 1.40 V in 100 mV steps in one swept run
   (settled points only, LR-3), and a cubic fit of it: the behavioural oscillator (fit.json).
3. The settling run (sim/loop_settle.sp): transistor PFD, pump, filter and bias, the logic's RTL through d_cosim
   (register overrides set the codes, the logic runs the pump and raises lock), the fitted oscillator and an
   ideal divide-by-32, from the fit's lock voltage with fb 1 ns late.
4. A probe run of sim/loop_lock.sp with the reference and pump off gives the feedback edges; the lock run, its
   pump biased from the operating point, places a reference edge the settled offset before each of them and
   runs ten reference cycles after the pre-roll, the whole loop on transistors, all four phases on their lane
   loads. The pump's UP and DN currents over those cycles must be sim/cp_bias_tb.sp's within 5 % (SR-1).
5. The model check (model/check/run.py): the bias-fed PFD and pump's charge per cycle at the fit's lock voltage,
   then the real-number loop against the transistor PFD, pump, filter and bias with the fitted oscillator, on
   a 0.5 % reference frequency step and on a 20 ps phase step (the filter's R, C1, C2 from sim/lf_tb.sp).
Prints settle_phase_error_ps, lock_phase_error_ps, power_mw and model_error_pct as the specification defines
them, the pump's currents and charges in the lock run (lock_pump_*), each block's share of power_mw over the same
window (power_<block>_mw, through the 0 V source on its supply in gielo_core), each stage's wall time (LR-5) and
CPU time (from its own ngspice runs, the model check's from run.py) and the bench's wall and CPU time.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gielo_sim as g
import vco_sweep

TRIP_V = 0.82        # the detector's trip, architecture: pkdet
BLOCKS = ["bias", "ldo", "pfd", "cp", "pkdet", "div2q", "div2", "fbbuf", "tspc8",
          "outbuf_i", "outbuf_ib", "outbuf_q", "outbuf_qb"]


def edges(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def read_wrdata(path, ncols):
    try:
        d = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {path}: {e}")
    if d.ndim != 2 or d.shape[1] != 2 * ncols or len(d) < 10:
        raise g.BenchError(f"{path}: unexpected shape {d.shape}")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(ncols)]


def presets(setup, fref, readings=None, read=None):
    """The logic's calibration and search on the transistor slice at vmid (Gielo architecture, Logic): the tail
    code the transistor detector trips on at band 8, the binary search (band 8 first; a band faster than
    32 fref takes more capacitance) keeping whichever of the last fast band c and c+1 lies nearer 32 fref
    (DR-1), the second calibration on the chosen band, then one check window: off by more than half a band
    step, the band moves one code towards the target, once (DR-9).  readings: {(band, tail): Hz at vmid} that
    this corner's VCO bench has already read, used in place of new points.  read: a function (band, tail) -> Hz at
    vmid that reads the other points, in place of a run of the slice in this setup's folder."""
    vmid = round(0.36 * setup.vdd, 4)
    cal8 = vco_sweep.calibrate(setup, 8, vmid, fref)
    if cal8["code"] is None:
        raise g.DesignMiss("the detector trips on no tail code at band 8: swings "
                           + ", ".join(f"{r['swing_v']:.3f}" for _, r in sorted(cal8["per_code"].items())))
    tail = cal8["code"]
    seen = {}

    def freq(band, t):
        if (band, t) not in seen:
            if readings is not None and (band, t) in readings:
                seen[(band, t)] = readings[(band, t)]
            elif read is not None:
                seen[(band, t)] = read(band, t)
            else:
                seen[(band, t)] = vco_sweep.point(setup, band, t, vmid)["freq_ghz"] * 1e9
        return seen[(band, t)]

    target = 32 * fref
    code = 0
    for bit in (8, 4, 2, 1):
        if freq(code | bit, tail) > target:          # a dead band (nan) reads as not fast
            code |= bit
    cands = [c for c in (code, code + 1) if c <= 15 and freq(c, tail) == freq(c, tail)]
    if not cands:
        raise g.DesignMiss(f"band search: bands {code} and {code + 1} do not oscillate")
    band = min(cands, key=lambda c: abs(freq(c, tail) - target))
    cal2 = vco_sweep.calibrate(setup, band, vmid, fref)
    if cal2["code"] is None:
        raise g.DesignMiss(f"the detector trips on no tail code at band {band}")
    tail2 = cal2["code"]
    f2 = freq(band, tail2)
    # half a band step, from the neighbour on the target's side
    nb = band + 1 if f2 > target else band - 1
    moved = 0
    if 0 <= nb <= 15:
        step = abs(f2 - freq(nb, tail2))
        if step == step and abs(f2 - target) > step / 2:
            band, moved = nb, 1
    return {"tail_band8": tail, "band": band, "tail": tail2, "moved": moved, "seen": seen,
            "cal8": cal8, "cal2": cal2}


def fit_curve(rows):
    v = np.array([r["vctrl"] for r in rows])
    f = np.array([r["freq_ghz"] for r in rows])
    ok = ~np.isnan(f)
    if ok.sum() < 8:
        raise g.DesignMiss(f"the preset band oscillates at only {int(ok.sum())} of {len(f)} control points")
    v, f = v[ok], f[ok]
    c = np.polyfit(v, f, 3)[::-1]                      # c0 + c1 v + c2 v^2 + c3 v^3, GHz
    resid = f - np.polyval(c[::-1], v)
    return c, float(np.max(np.abs(resid)) * 1e3)       # worst residual, MHz


def lock_voltage(c, ftarget_ghz):
    vs = np.linspace(0.3, 1.4, 2201)
    fs = np.polyval(c[::-1], vs)
    k = int(np.argmin(np.abs(fs - ftarget_ghz)))
    if abs(fs[k] - ftarget_ghz) > 1e-3 or k in (0, len(vs) - 1):
        raise g.DesignMiss(f"the preset band does not reach {ftarget_ghz:.4f} GHz inside 0.3 to 1.4 V "
                           f"(fit gives {fs.min():.4f} to {fs.max():.4f} GHz)")
    return float(vs[k])


def pair_offsets(tr, tf):
    """For each ref edge, the nearest fb edge minus it."""
    if len(tf) == 0:
        raise g.BenchError("no feedback edge in the run: no phase error to read")
    out = []
    for t in tr:
        k = int(np.argmin(np.abs(tf - t)))
        out.append(tf[k] - t)
    return np.array(out)


def settle(setup, c, vstart, fref, tstop, band, tail):
    text = g.deck("loop_settle.sp", fref=fref, c0=c[0], c1=c[1], c2=c[2], c3=c[3], vstart=vstart,
                  tlag="1n", tstop=tstop, band=band, tail=tail)
    folder = setup.provision(setup.dir / "settle")
    figs = g.run_ngspice(text, folder, "loop_settle")
    t, (vr, vf, vc, vz) = read_wrdata(folder / "settle_edges.txt", 4)
    half = setup.vdd / 2
    tr, tf = edges(t, vr, half), edges(t, vf, half)
    if len(tr) < 20 or len(tf) < 20:
        raise g.BenchError(f"settling run: too few edges (ref {len(tr)}, fb {len(tf)})")
    off = pair_offsets(tr[:-1], tf)
    return {"offsets": off, "vctrl": float(vc[-1]), "vz": float(vz[-1]), "t": t, "vc": vc, "tr": tr, "figs": figs}


TPRE = 40e-9          # pre-roll: oscillator, LDO and dividers settle
BIAS_TOL = 0.05       # the pump's UP and DN currents in the counted cycles against the biased pump's


PULSE_MIN = 200e-12   # the narrowest pre-roll reference pulse; the PFD's reset pulse is 120 to 250 ps


def lock_deck(pre=(), **kw):
    """sim/loop_lock.sp with its parameters set and, given pre-roll reference edges (s), vpre as a pulse at
    each, shaped like vref's.  A pulse is half a period long, or half the time to the next edge where the
    dividers' start puts two feedback edges closer (at ff_hot the first two came 3.26 ns apart)."""
    text = g.deck("loop_lock.sp", **kw)
    if len(pre) == 0:
        return text
    half = 0.5 / float(kw["fref"])
    pre = np.asarray(pre, dtype=float)
    nxt = np.append(pre[1:], float(kw["tref1"]))
    width = np.minimum(half, 0.5 * (nxt - pre))
    if pre[0] < 20e-12 or np.any(width < PULSE_MIN):
        raise g.BenchError(f"lock run: the pre-roll reference edges do not fit one pulse each: {pre}")
    points = ["0 0"]
    for r, w in zip(pre, width):
        points.append(f"{r - 15e-12:.6e} 0 {r + 15e-12:.6e} {{vdd}} {r + w - 15e-12:.6e} {{vdd}} "
                      f"{r + w + 15e-12:.6e} 0")
    line = "vpre rpre 0 0\n"
    if line not in text:
        raise g.BenchError("sim/loop_lock.sp has no line 'vpre rpre 0 0'")
    return text.replace(line, "vpre rpre 0 pwl(" + "\n+ ".join(points) + ")\n")


def tank_cm(setup, common):
    """The tank's own common mode: an operating point of the lock deck without the tank's .ic."""
    text = lock_deck(tref1=1, cpen=0, tstop="1n", **common)
    lines = [l for l in text.splitlines() if not l.startswith(".ic v(xtop.tank_p)")]
    text = "\n".join(lines)
    text = text[:text.index(".save")] + ".control\nop\nlet tank_cm = v(xtop.tank_p)\nprint tank_cm\n.endc\n.end\n"
    folder = setup.provision(setup.dir / "lock_op")
    f = g.run_ngspice(text, folder, "loop_lock_op")
    if "tank_cm" not in f:
        raise g.BenchError(f"{folder}: the operating point gave no tank common mode")
    return f["tank_cm"]


def probe(setup, common, vc, tag):
    """Reference and pump off: the feedback edges of the transistor loop started at vctrl = vc, those after
    the pre-roll's first 28 ns with their mean period, and all of them."""
    folder = setup.provision(setup.dir / f"lock_probe{tag}")
    g.run_ngspice(lock_deck(tref1=1, cpen=0, vc=f"{vc:.6f}", vz=f"{vc:.6f}", tstop=f"{TPRE + 25e-9:.4e}",
                            **common), folder, "loop_lock")
    t, (vr, vf, vcw, idd) = read_wrdata(folder / "lock_wave.txt", 4)
    tf = edges(t, vf, setup.vdd / 2)
    late = tf[tf > TPRE - 12e-9]
    if len(late) < 3:
        raise g.DesignMiss(f"{folder}: {len(tf)} feedback edges in the probe run, too few after the "
                           "pre-roll: the transistor oscillator or divider chain does not run")
    return late, float(np.mean(np.diff(late))), tf


def biased_pump(setup):
    """UP and DN currents of the bias-fed pump at this corner (sim/cp_bias_tb.sp), uA."""
    folder = setup.provision(setup.dir / "lock_cp_bias")
    got = g.run_ngspice((g.ROOT / "sim" / "cp_bias_tb.sp").read_text(), folder, "cp_bias_tb")
    miss = [k for k in ("icp_up_bias_ua_0p65", "icp_dn_bias_ua_0p65") if k not in got]
    if miss:
        raise g.BenchError(f"cp_bias_tb.sp gave no {miss}")
    return abs(got["icp_up_bias_ua_0p65"]), abs(got["icp_dn_bias_ua_0p65"])


def pump_in_lock(setup, folder, tr, off, lag, window, fref, pump_ref=None):
    """The pump's UP and DN currents averaged over the counted window, against the biased pump's, each counted
    cycle's net charge into vctrl (from half a period before its reference edge to half after), and the cycles
    whose charge moves the offset towards the pump's own lock offset (lag where the charge does not rise with
    the offset)."""
    t, (i_up, i_dn, i_sw_up, i_sw_dn) = read_wrdata(folder / "lock_pump.txt", 4)
    sel = (t >= window[0]) & (t <= window[1])
    if sel.sum() < 10:
        raise g.BenchError(f"{folder}: the pump's currents do not cover the counted cycles")
    span = t[sel][-1] - t[sel][0]
    up = abs(np.trapezoid(i_up[sel], t[sel])) / span * 1e6
    dn = abs(np.trapezoid(i_dn[sel], t[sel])) / span * 1e6
    up_ref, dn_ref = (pump_ref() if callable(pump_ref) else pump_ref) or biased_pump(setup)
    err = max(abs(up - up_ref) / up_ref, abs(dn - dn_ref) / dn_ref)
    if err > BIAS_TOL:
        raise g.BenchError(f"lock run: the pump's UP and DN currents over the counted cycles are {up:.4g} and "
                           f"{dn:.4g} uA, the biased pump's {up_ref:.4g} and {dn_ref:.4g} uA (sim/cp_bias_tb.sp): "
                           f"{100 * err:.3g} % off, so the loop did not run on its biased pump")

    # the switches' channel currents by magnitude, whatever sign ngspice gives a device's id
    charge = []
    for r in tr:
        c = (t >= r - 0.5 / fref) & (t <= r + 0.5 / fref)
        charge.append(np.trapezoid(np.abs(i_sw_up[c]) - np.abs(i_sw_dn[c]), t[c]))
    charge = np.array(charge)

    # the pump's own lock offset: where a line through the cycles' charges against their offsets crosses zero.
    # Net UP charge speeds the oscillator and moves fb earlier, so it restores an offset above that one
    slope, q0 = np.polyfit(off, charge, 1) if np.ptp(off) > 0.1e-12 else (0.0, 0.0)
    lock = -q0 / slope if slope > 0 else lag
    restoring = int(np.sum(charge * (off - lock) > 0))
    return {"up_ua": up, "dn_ua": dn, "up_ref_ua": up_ref, "dn_ref_ua": dn_ref, "bias_err_pct": 100 * err,
            "charge_c": charge, "slope_a": slope, "lock_offset_s": lock, "restoring": restoring}


def lock_runs(setup, band, tail, fref, vset, lag, kvco_mhz, pump_ref=None):
    """Start the transistor loop in lock: Newton steps on vctrl until the probe's feedback frequency is
    32 fref within 0.02 %, then the lock run with the pump biased from the start and the reference placed
    on the probe's feedback edges.  pump_ref: the biased pump's UP and DN currents (uA) where the corner's block
    decks have measured them, or a function that returns them once the lock run has ended."""
    b, tl = vco_sweep.bits(band, 4), vco_sweep.bits(tail, 2)
    common = dict(fref=fref, band3=b["3"], band2=b["2"], band1=b["1"], band0=b["0"],
                  tail1=tl["1"], tail0=tl["0"])
    common["tcm"] = f"{tank_cm(setup, dict(common, vc=vset, vz=vset)):.5f}"
    vc, steps = vset, []
    for k in range(4):
        late, per, tf_probe = probe(setup, common, vc, k)
        err = 1 / per - fref                                 # feedback frequency error, Hz
        steps.append((vc, err))
        if abs(err) / fref < 2e-4:
            break
        vc -= 32 * err / (kvco_mhz * 1e6)
        if not 0.3 <= vc <= 1.4:
            raise g.DesignMiss(f"lock start: vctrl {vc:.3f} V leaves 0.3 to 1.4 V (probe steps {steps})")
    else:
        raise g.DesignMiss(f"lock start: the feedback frequency did not converge to fref: {steps}")

    # the first counted reference edge: the settled offset before the first feedback edge after the
    # pre-roll; each feedback edge before it gets its own reference edge, so the PFD sees the settled offset
    # from the first, and the periodic reference takes over at t0
    t0 = float(late[late > TPRE][0] - lag)
    pre = tf_probe[tf_probe < t0 + lag - 0.5 / fref] - lag
    tstop = t0 + 9.6 / fref
    tpw = t0 + 5 / fref
    folder = setup.provision(setup.dir / "lock")
    figs = g.run_ngspice(lock_deck(pre=pre, tref1=f"{t0:.6e}", cpen=1, vc=f"{vc:.6f}", vz=f"{vc:.6f}",
                                   tstop=f"{tstop:.6e}", tpw=f"{tpw:.6e}", **common),
                         folder, "loop_lock")
    t, (vr, vf, vcl, idd) = read_wrdata(folder / "lock_wave.txt", 4)
    half = setup.vdd / 2
    tr_all, tf = edges(t, vr, half), edges(t, vf, half)
    tr = tr_all[tr_all > t0 - 0.1e-9]
    if len(tr) < 10:
        raise g.BenchError(f"lock run: {len(tr)} counted reference edges, ten expected")
    off = pair_offsets(tr[:10], tf)
    tr_pre = tr_all[tr_all <= t0 - 0.1e-9]
    off_pre = pair_offsets(tr_pre, tf) if len(tr_pre) else np.zeros(0)
    pump = pump_in_lock(setup, folder, tr[:10], off, lag, (t0 - 0.5 / fref, tstop), fref, pump_ref)
    t5, t10 = tr[5], tr[9] + 1 / fref
    sel = (t >= t5) & (t <= min(t10, t[-1]))
    power = float(-np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * setup.vdd * 1e3)
    return {"offsets": off, "power_mw": power, "blocks_mw": block_power(setup, figs, power, tpw - t5),
            "t": t, "vc": vcl, "tr": tr, "vstart": vc, "probe_steps": steps,
            "preroll_offsets": off_pre, "pump": pump}


def block_power(setup, figs, total, shift):
    """Average supply power of each block over the lock run's power window (the deck's ipw_* measures)."""
    if abs(shift) > 1e-12:
        raise g.BenchError(f"lock run: the deck's power window starts {shift * 1e12:.3g} ps from the fifth "
                           "counted reference edge")
    missing = [b for b in BLOCKS if f"ipw_{b}" not in figs]
    if missing:
        raise g.BenchError(f"lock run: no supply current measured for {', '.join(missing)}")
    out = {b: figs[f"ipw_{b}"] * setup.vdd * 1e3 for b in BLOCKS}

    # every supply path of gielo_core runs through one of these sources
    if abs(sum(out.values()) - total) > 0.005 * total:
        raise g.BenchError(f"lock run: the blocks draw {sum(out.values()):.4g} mW, the supply {total:.4g} mW")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--fref", type=float, default=153.125e6)
    ap.add_argument("--settle", default="1.5u", help="length of the settling run")
    ap.add_argument("--model-check-only", action="store_true",
                    help="calibration, curve and fit, then the model check alone (make model-check)")
    a = ap.parse_args()
    corner = None if g.os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    if not 150e6 <= a.fref <= 156.25e6:
        raise g.BenchError(f"fref {a.fref} Hz is outside 150 to 156.25 MHz")
    setup = g.Setup(corner=corner, folder=None if corner is None else
                    g.ROOT / "build" / "loop" / corner["name"])
    fref = a.fref
    say = lambda name, val, fmt=".5g": print(f"{name} = {val:{fmt}}", flush=True)
    print(f"# loop bench at corner {setup.name}, fref {fref / 1e6:.3f} MHz", flush=True)
    tall, call = time.time(), os.times()
    run(a, setup, fref, say)
    say("loop_wall_s", time.time() - tall, ".4g")
    say("loop_cpu_s", sum(os.times()[:4]) - sum(call[:4]), ".4g")


def fit_rows(setup, band, tail, curves=None):
    """The preset band's curve at the fit's levels: from this corner's VCO bench where it has them all, else one
    swept run."""
    rows = {round(r["vctrl"], 3): r for r in (curves or {}).get((band, tail), [])}
    if all(round(v, 3) in rows for v in vco_sweep.VCTRL_FIT):
        return [rows[round(v, 3)] for v in vco_sweep.VCTRL_FIT]
    return vco_sweep.curve(setup, band, tail, vco_sweep.VCTRL_FIT)


def calibration(setup, fref, say, readings=None, curves=None, echo=True):
    """Presets, the preset band's curve and its cubic fit (fit.json); prints their figures.  readings and curves:
    this corner's VCO bench's, where it has run (echo False: its calibration figures are printed already)."""
    t0 = time.time()
    P = presets(setup, fref) if readings is None else presets(setup, fref, readings)
    band, tail = P["band"], P["tail"]
    if echo:
        for k, r in sorted(P["cal8"]["per_code"].items()):
            say(f"cal_band08_tail{k}_swing_v", r["swing_v"], ".4g")
    for (b, t), f in sorted(P["seen"].items()):
        if f == f:
            say(f"search_band{b:02d}_tail{t}_ghz", f / 1e9, ".6g")
    say("cal_tail_band08", P["tail_band8"], "d")
    say("preset_band", band, "d")
    say("preset_tail", tail, "d")
    say("check_window_moved", P["moved"], "d")
    curve = fit_rows(setup, band, tail, curves)
    c, resid = fit_curve(curve)
    vlock = lock_voltage(c, 32 * fref / 1e9)
    kvco = (np.polyval(np.polyder(c[::-1]), vlock)) * 1e3           # MHz/V
    say("fit_residual_mhz", resid, ".4g")
    say("lock_vctrl_v", vlock)
    say("kvco_lock_mhz_per_v", kvco, ".4g")
    (setup.dir / "fit.json").write_text(json.dumps({"c": [float(x) for x in c], "vlock": vlock, "fref": fref,
                                                     "band": band, "tail": tail}))
    say("calibration_wall_s", time.time() - t0, ".4g")
    return {"P": P, "curve": curve, "c": c, "vlock": vlock, "kvco": kvco}


def closed(setup, cal, fref, settle_len, say, pump_ref=None):
    """The settling run, then the lock start and the ten cycles on transistors; prints their figures."""
    t0 = time.time()
    band, tail, c, curve = cal["P"]["band"], cal["P"]["tail"], cal["c"], cal["curve"]
    s = settle(setup, c, cal["vlock"], fref, settle_len, band, tail)
    lag = float(np.mean(s["offsets"][-4:]))
    say("settle_start_phase_error_ps", abs(s["offsets"][0]) * 1e12, ".4g")
    say("settle_phase_error_ps", abs(s["offsets"][-1]) * 1e12, ".4g")
    say("settle_end_vctrl_v", s["vctrl"])
    for k in ("settle_lock_ns", "pump_on_ns"):
        if k in s["figs"]:
            say(k, s["figs"][k], ".5g")
    say("settle_wall_s", time.time() - t0, ".4g")
    say("settle_cpu_s", g.cpu_under(setup.dir / "settle"), ".4g")
    t0 = time.time()
    L = lock_runs(setup, band, tail, fref, s["vctrl"], lag, cal["kvco"], pump_ref)
    say("lock_start_vctrl_v", L["vstart"])
    say("lock_start_newton_steps", len(L["probe_steps"]), "d")
    say("lock_start_correction_mv", (L["vstart"] - s["vctrl"]) * 1e3, ".4g")
    for k, o in enumerate(L["offsets"]):
        say(f"lock_cycle{k}_offset_ps", o * 1e12, ".4g")
    say("lock_phase_error_ps", np.max(np.abs(L["offsets"][5:10])) * 1e12, ".4g")
    if len(L["preroll_offsets"]):
        say("lock_preroll_edges", len(L["preroll_offsets"]), "d")
        say("lock_preroll_offset_err_ps", np.max(np.abs(L["preroll_offsets"] - lag)) * 1e12, ".4g")
    P = L["pump"]
    say("lock_pump_up_ua", P["up_ua"], ".5g")
    say("lock_pump_dn_ua", P["dn_ua"], ".5g")
    say("lock_pump_up_biased_ua", P["up_ref_ua"], ".5g")
    say("lock_pump_dn_biased_ua", P["dn_ref_ua"], ".5g")
    say("lock_pump_bias_err_pct", P["bias_err_pct"], ".3g")
    for k, q in enumerate(P["charge_c"]):
        say(f"lock_cycle{k}_pump_fc", q * 1e15, ".4g")
    say("lock_pump_slope_ua", P["slope_a"] * 1e6, ".4g")
    say("lock_pump_lock_offset_ps", P["lock_offset_s"] * 1e12, ".4g")
    say("lock_pump_restoring_cycles", P["restoring"], "d")
    say("power_mw", L["power_mw"], ".4g")
    for b, p in L["blocks_mw"].items():
        say(f"power_{b}_mw", p, ".4g")
    say("lock_wall_s", time.time() - t0, ".4g")
    runs = ["lock_op", "lock", "lock_cp_bias"] + [f"lock_probe{k}" for k in range(4)]
    say("lock_cpu_s", g.cpu_under(*(setup.dir / r for r in runs)), ".4g")
    np.savez(setup.dir / "loop_result.npz", settle_t=s["t"], settle_vc=s["vc"], settle_off=s["offsets"],
             settle_tr=s["tr"], lock_t=L["t"], lock_vc=L["vc"], lock_off=L["offsets"],
             curve_v=[r["vctrl"] for r in curve], curve_f=[r["freq_ghz"] for r in curve])


def run(a, setup, fref, say):
    cal = calibration(setup, fref, say)
    say("calibration_cpu_s", g.cpu_under(setup.dir), ".4g")
    t0 = time.time()
    if a.model_check_only:
        print(model_check(setup), flush=True)
        say("model_check_wall_s", time.time() - t0, ".4g")
        return
    # the model check needs only the fit and the corner, the top deck (tt) nothing of this run: both go beside
    # the settling and lock runs, and their figures are printed after them, whatever those runs give
    ex = ThreadPoolExecutor(max_workers=2)
    tmc = time.time()
    fut_mc = ex.submit(model_check, setup)
    fut_top = ex.submit(top_check, setup) if setup.name == "tt" else None
    try:
        closed(setup, cal, fref, a.settle, say)
    finally:
        print(fut_mc.result(), flush=True)
        say("model_check_wall_s", time.time() - tmc, ".4g")
        if fut_top is not None:
            print(fut_top.result(), flush=True)
            say("top_wall_s", time.time() - tmc, ".4g")
            say("top_cpu_s", g.cpu_under(setup.dir / "top"), ".4g")
        ex.shutdown()


def top_check(setup):
    """The top level spice/gielo_pll.spice with the logic inside (d_cosim), at tt only (own row top_readback):
    reset release, the first steps of the start-up and a register write read back (sim/top_tb.sp).  Returns
    its figure lines."""
    folder = setup.provision(setup.dir / "top")
    f = g.run_ngspice((g.ROOT / "sim" / "top_tb.sp").read_text(), folder, "top_tb")
    for k in ("top_reg_readback_ok", "top_bias_en_ns", "top_ldo_en_ns"):
        if k not in f:
            raise g.BenchError(f"{folder}: top_tb.sp printed no {k}")
    return "\n".join(f"{k} = {f[k]:.6g}" for k in ("top_reg_readback_ok", "top_bias_en_ns", "top_ldo_en_ns",
                                                   "gap_cycles", "rel_cycles") if k in f)


def filter_values(setup):
    """The loop filter's R, C1, C2 at this corner (sim/lf_tb.sp)."""
    folder = setup.provision(setup.dir / "lf_tb")
    got = g.run_ngspice((g.ROOT / "sim" / "lf_tb.sp").read_text(), folder, "lf_tb")
    miss = [k for k in ("lf_r_ohm", "lf_c1_f", "lf_c2_f") if k not in got]
    if miss:
        raise g.BenchError(f"lf_tb.sp gave no {miss}")
    return {"r_ohm": got["lf_r_ohm"], "c1_f": got["lf_c1_f"], "c2_f": got["lf_c2_f"]}


def pump_and_filter(setup):
    """Icp (the bias-fed pump's up and down currents at 0.65 V, averaged: its DC current, not the small-signal
    slope of its charge per cycle that the model check measures) and the filter's R, C1, C2 at this corner,
    from sim/cp_bias_tb.sp and sim/lf_tb.sp."""
    folder = setup.provision(setup.dir / "cp_bias_tb")
    got = g.run_ngspice((g.ROOT / "sim" / "cp_bias_tb.sp").read_text(), folder, "cp_bias_tb")
    miss = [k for k in ("icp_up_bias_ua_0p65", "icp_dn_bias_ua_0p65") if k not in got]
    if miss:
        raise g.BenchError(f"cp_bias_tb.sp gave no {miss}")
    icp = 0.5 * (abs(got["icp_up_bias_ua_0p65"]) + abs(got["icp_dn_bias_ua_0p65"])) * 1e-6
    return dict(filter_values(setup), icp_a=icp, icp_dc_a=icp)


def model_check(setup, filt=None, pump_table=None):
    """The model check at this corner: the filter's R, C1, C2 (filt, or its deck), then model/check/run.py, which
    measures the bias-fed PFD and pump's charge per cycle at the fit's lock voltage (or takes pump_table, this
    corner's table at that voltage) and runs the transistor step runs and the real-number loop from the same
    state, a frequency step and a phase step."""
    params = filt or filter_values(setup)
    ppath = setup.dir / "model_check_params.json"
    ppath.write_text(json.dumps(params, indent=1))
    cdir = setup.dir / "model_check"
    cmd = [sys.executable, str(g.ROOT / "model" / "check" / "run.py"), "--corner", setup.name,
           "--fit", str(setup.dir / "fit.json"), "--params", str(ppath), "--dir", str(cdir)]
    if pump_table is not None:
        cmd += ["--pump-table", str(pump_table)]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=g.HANG_S)
    (setup.dir / "model_check.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0:
        raise g.BenchError(f"model/check/run.py failed (exit {proc.returncode}, log {setup.dir / 'model_check.log'}):"
                           "\n" + proc.stderr[-2000:])
    return "\n".join(l for l in proc.stdout.splitlines() if g.FIG.match(l) or l.startswith("#"))


if __name__ == "__main__":
    g.main_guard(main)
