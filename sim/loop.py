#!/usr/bin/env python3
"""The loop bench: Gielo's loop locked, first behavioural, then all on transistors.

    python3 sim/loop.py --corner tt --temp 27        (make loop CORNER=tt TEMP=27)
    (under signoff run / signoff sim: the bench `loop`, corner from $SIGNOFF_CORNER)

1. Presets, standing in for the logic (next issue): the tail code is the first code 0..3 whose swing at
   band 8 and vmid reaches the detector's 0.82 V trip; the band is the one whose frequency at vmid lies nearest
   32 x fref.
2. The VCO's tuning curve at that band and tail code, vctrl 0.30 to 1.40 V in 100 mV steps (sim/vco_slice.sp,
   20 ns runs), and a cubic fit of it: the behavioural oscillator.
3. The settling run (sim/loop_settle.sp): transistor PFD, pump, filter and bias, the fitted oscillator and an
   ideal divide-by-32, from the fit's lock voltage with fb 1 ns late.
4. A probe run of sim/loop_lock.sp with the reference held low gives the first feedback edge; the lock run
   then places the first reference edge the settled offset before it and runs ten reference cycles, the whole
   loop on transistors, all four phases on their lane loads.
Prints settle_phase_error_ps, lock_phase_error_ps and power_mw as the specification defines them.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gielo_sim as g
import vco_sweep

TRIP_V = 0.82        # the detector's trip, architecture: pkdet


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


def presets(setup, fref):
    """Stand-ins for the logic (next issue), on the transistor slice at vmid: the tail code is the first
    code 0..3 whose swing at band 8 reaches the detector's trip; the band comes from the plan's binary
    search (band 8 first; a band faster than 32 fref takes more capacitance), keeping whichever of the last
    fast band c and c+1 lies nearer 32 fref (finding DR-1)."""
    vmid = round(0.36 * setup.vdd, 3)
    tails = vco_sweep.sweep(setup, [(8, t, vmid) for t in range(4)])
    tail = next((r["tail"] for r in tails if r["swing_v"] >= TRIP_V and r["freq_ghz"] == r["freq_ghz"]), None)
    if tail is None:
        raise g.DesignMiss(f"no tail code reaches {TRIP_V} V at band 8: swings "
                           + ", ".join(f"{r['swing_v']:.3f}" for r in tails))
    seen = {}

    def freq(band):
        if band not in seen:
            seen[band] = vco_sweep.point(setup, band, tail, vmid)["freq_ghz"] * 1e9
        return seen[band]

    target = 32 * fref
    code = 0
    for bit in (8, 4, 2, 1):
        if freq(code | bit) > target:          # a dead band (nan) reads as not fast
            code |= bit
    cands = [c for c in (code, code + 1) if c <= 15 and freq(c) == freq(c)]
    if not cands:
        raise g.DesignMiss(f"band search: bands {code} and {code + 1} do not oscillate")
    band = min(cands, key=lambda c: abs(freq(c) - target))
    return tail, band, tails, seen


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
    """fb edge minus the nearest ref edge, for each ref edge that has an fb edge within half a period."""
    out = []
    for t in tr:
        k = int(np.argmin(np.abs(tf - t)))
        out.append(tf[k] - t)
    return np.array(out)


def settle(setup, c, vstart, fref, tstop):
    text = g.deck("loop_settle.sp", fref=fref, c0=c[0], c1=c[1], c2=c[2], c3=c[3], vstart=vstart,
                  tlag="1n", tstop=tstop)
    folder = setup.provision(setup.dir / "settle")
    g.run_ngspice(text, folder, "loop_settle", timeout=3000)
    t, (vr, vf, vc, vz) = read_wrdata(folder / "settle_edges.txt", 4)
    half = setup.vdd / 2
    tr, tf = edges(t, vr, half), edges(t, vf, half)
    if len(tr) < 20 or len(tf) < 20:
        raise g.BenchError(f"settling run: too few edges (ref {len(tr)}, fb {len(tf)})")
    off = pair_offsets(tr[:-1], tf)
    return {"offsets": off, "vctrl": float(vc[-1]), "vz": float(vz[-1]), "t": t, "vc": vc, "tr": tr}


TPRE = 40e-9          # pre-roll with the pump off: oscillator, LDO and dividers settle


def lock_deck(**kw):
    return g.deck("loop_lock.sp", **kw)


def tank_cm(setup, common):
    """The tank's own common mode: an operating point of the lock deck without the tank's .ic."""
    text = lock_deck(tref1=1, ten=1, tstop="1n", **common)
    lines = [l for l in text.splitlines() if not l.startswith(".ic v(xtop.tank_p)")]
    text = "\n".join(lines)
    text = text[:text.index(".tran")] + ".control\nop\nlet tank_cm = v(xtop.tank_p)\nprint tank_cm\n.endc\n.end\n"
    folder = setup.provision(setup.dir / "lock_op")
    f = g.run_ngspice(text, folder, "loop_lock_op")
    if "tank_cm" not in f:
        raise g.BenchError(f"{folder}: the operating point gave no tank common mode")
    return f["tank_cm"]


def probe(setup, common, vc, tag):
    """Reference and pump off: the feedback edges of the transistor loop started at vctrl = vc."""
    folder = setup.provision(setup.dir / f"lock_probe{tag}")
    g.run_ngspice(lock_deck(tref1=1, ten=1, vc=f"{vc:.6f}", vz=f"{vc:.6f}", tstop=f"{TPRE + 25e-9:.4e}",
                            **common), folder, "loop_lock", timeout=6000)
    t, (vr, vf, vcw, idd) = read_wrdata(folder / "lock_wave.txt", 4)
    tf = edges(t, vf, setup.vdd / 2)
    late = tf[tf > TPRE - 12e-9]
    if len(late) < 3:
        raise g.DesignMiss(f"{folder}: {len(tf)} feedback edges in the probe run, too few after the "
                           "pre-roll: the transistor oscillator or divider chain does not run")
    return late, float(np.mean(np.diff(late)))


def lock_runs(setup, band, tail, fref, vset, lag, kvco_mhz):
    """Start the transistor loop in lock: Newton steps on vctrl until the probe's feedback frequency is
    32 fref within 0.02 %, then the lock run with the reference aligned to the probe's edges."""
    b, tl = vco_sweep.bits(band, 4), vco_sweep.bits(tail, 2)
    common = dict(fref=fref, band3=b["3"], band2=b["2"], band1=b["1"], band0=b["0"],
                  tail1=tl["1"], tail0=tl["0"])
    common["tcm"] = f"{tank_cm(setup, dict(common, vc=vset, vz=vset)):.5f}"
    vc, steps = vset, []
    for k in range(4):
        late, per = probe(setup, common, vc, k)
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
    # pre-roll; earlier reference edges run at the same phase while the pump is off
    t0 = float(late[late > TPRE][0] - lag)
    tref1 = t0 - np.floor((t0 - 0.2e-9) * fref) / fref
    ten = t0 - 0.5 / fref
    tstop = t0 + 9.6 / fref
    folder = setup.provision(setup.dir / "lock")
    g.run_ngspice(lock_deck(tref1=f"{tref1:.6e}", ten=f"{ten:.6e}", vc=f"{vc:.6f}", vz=f"{vc:.6f}",
                            tstop=f"{tstop:.6e}", **common), folder, "loop_lock", timeout=6000)
    t, (vr, vf, vcl, idd) = read_wrdata(folder / "lock_wave.txt", 4)
    half = setup.vdd / 2
    tr, tf = edges(t, vr, half), edges(t, vf, half)
    tr = tr[tr > t0 - 0.1e-9]
    if len(tr) < 10:
        raise g.BenchError(f"lock run: {len(tr)} counted reference edges, ten expected")
    off = pair_offsets(tr[:10], tf)
    t5, t10 = tr[5], tr[9] + 1 / fref
    sel = (t >= t5) & (t <= min(t10, t[-1]))
    power = float(-np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * setup.vdd * 1e3)
    return {"offsets": off, "power_mw": power, "t": t, "vc": vcl, "tr": tr, "vstart": vc,
            "probe_steps": steps}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--fref", type=float, default=153.125e6)
    ap.add_argument("--settle", default="1.5u", help="length of the settling run")
    a = ap.parse_args()
    corner = None if g.os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    if not 150e6 <= a.fref <= 156.25e6:
        raise g.BenchError(f"fref {a.fref} Hz is outside 150 to 156.25 MHz")
    setup = g.Setup(corner=corner, folder=None if corner is None else
                    g.ROOT / "build" / "loop" / corner["name"])
    fref = a.fref
    say = lambda name, val, fmt=".5g": print(f"{name} = {val:{fmt}}", flush=True)
    print(f"# loop bench at corner {setup.name}, fref {fref / 1e6:.3f} MHz", flush=True)
    tail, band, tails, seen = presets(setup, fref)
    for r in tails:
        say(f"preset_swing_tail{r['tail']}_v", r["swing_v"], ".4g")
    for b, f in sorted(seen.items()):
        if f == f:
            say(f"search_band{b:02d}_ghz", f / 1e9, ".6g")
    say("preset_tail", tail, "d")
    say("preset_band", band, "d")
    curve = vco_sweep.sweep(setup, [(band, tail, v) for v in vco_sweep.VCTRL_FIT], tstop="20n")
    c, resid = fit_curve(curve)
    vlock = lock_voltage(c, 32 * fref / 1e9)
    kvco = (np.polyval(np.polyder(c[::-1]), vlock)) * 1e3           # MHz/V
    say("fit_residual_mhz", resid, ".4g")
    say("lock_vctrl_v", vlock)
    say("kvco_lock_mhz_per_v", kvco, ".4g")
    s = settle(setup, c, vlock, fref, a.settle)
    lag = float(np.mean(s["offsets"][-4:]))
    say("settle_start_phase_error_ps", abs(s["offsets"][0]) * 1e12, ".4g")
    say("settle_phase_error_ps", abs(s["offsets"][-1]) * 1e12, ".4g")
    say("settle_end_vctrl_v", s["vctrl"])
    L = lock_runs(setup, band, tail, fref, s["vctrl"], lag, kvco)
    say("lock_start_vctrl_v", L["vstart"])
    say("lock_start_newton_steps", len(L["probe_steps"]), "d")
    say("lock_start_correction_mv", (L["vstart"] - s["vctrl"]) * 1e3, ".4g")
    for k, o in enumerate(L["offsets"]):
        say(f"lock_cycle{k}_offset_ps", o * 1e12, ".4g")
    say("lock_phase_error_ps", np.max(np.abs(L["offsets"][5:10])) * 1e12, ".4g")
    say("power_mw", L["power_mw"], ".4g")
    np.savez(setup.dir / "loop_result.npz", settle_t=s["t"], settle_vc=s["vc"], settle_off=s["offsets"],
             settle_tr=s["tr"], lock_t=L["t"], lock_vc=L["vc"], lock_off=L["offsets"],
             curve_v=[r["vctrl"] for r in curve], curve_f=[r["freq_ghz"] for r in curve])


if __name__ == "__main__":
    g.main_guard(main)
