#!/usr/bin/env python3
"""The supply-ripple bench: lane-edge displacement for a 1 MHz sine of 20 mV on vdd18, the loop locked.

    python3 sim/ripple.py --corner tt --temp 27    (alone, on a calibration of its own; --closed-loop)
    (make ripple and the sign-off's bench loop run it in sim/corner.py, on the VCO bench's calibration and curve,
    its figures prefixed ripple_ there where the loop's have the same name)

The ripple is a sine of 20 mV amplitude (40 mV peak to peak), the stricter reading of "20 mV of ripple".  A
whole-transistor loop over a microsecond of ripple is out of reach (ten reference cycles of sim/loop_lock.sp
take 16 to 22 minutes), so each path is measured on transistors at the corner and the paths are combined
through the loop's transfer at 1 MHz:
1. The lock point at fref 153.125 MHz: the logic's calibration and band search on the transistor VCO slice
   (loop.presets), then four slice levels 67 mV apart around the expected lock voltage in one swept run, and a
   quadratic through them: the lock voltage and Kvco there.
2. The bias taps' ripple: an .ac run at 1 MHz of the whole core from vdd18 (sim/ripple_bias.sp).
3. The oscillator path, open loop: the VCO slice at the lock point, vctrl held, with the ripple on vdd18 and on
   every bias tap (sim/ripple_osc.sp).  The tank's zero crossings over one ripple period after 600 ns of
   settling, fitted against a straight line and a 1 MHz sine (with its 2 and 3 MHz harmonics): the frequency
   modulation.
4. The feedback and lane delays: div2q, routes, div2, fbbuf and tspc8 to fb, and the outbufs on their lane
   loads, driven by an ideal tank at 32 fref, at vdd18 +20 mV and -20 mV with vbn_cml moved by its in-phase
   ripple (sim/ripple_delay.sp); half the difference of the edge times is each path's delay ripple.
5. The loop's transfer at 1 MHz comes from the model: model/pll.py's linear loop at this corner (the pump's
   bias-fed current from sim/cp_bias_tb.sp, R, C1 and C2 from sim/lf_tb.sp, Kvco from step 1).  The oscillator
   path's displacement is taken through |1 - H| (E), the feedback delay's through -H, and the lane delays add
   as they are.  The closed-loop transient on transistors (sim/ripple_loop.sp: bias, PFD, pump and filter on
   the rippled vdd18, the behavioural oscillator with step 3's modulation, fb delayed by step 4's ripple) took
   610 CPU seconds a run of 3 us at tt, and a share needs its own run and one without ripple, so it stays out
   of the bench's budget.  It runs with --closed-loop (four runs: no ripple, the pump path, the oscillator path,
   the feedback path) and prints the transient's own shares and transfers beside the model's.
The pump path (the transistor PFD, pump and bias on the rippled supply) enters the figure only in that
transient; supply_jitter_pp_ps is without it.  A lane's displacement is the oscillator's closed-loop phase
plus its own buffer's delay ripple; supply_jitter_pp_ps is the worst lane's peak-to-peak (twice the amplitude
of the 1 MHz phasor, the mean period removed).  Each share is printed in ps peak to peak, and the bench's wall
and CPU time (ripple_wall_s, ripple_cpu_min).
"""
import argparse
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gielo_sim as g
import vco_sweep as vs
from loop import presets, edges, pump_and_filter

sys.path.insert(0, str(g.ROOT / "model"))
from pll import Loop

FREF = 153.125e6
N_DIV = 32
FM = 1e6                 # ripple frequency
ARIP = 20e-3             # ripple amplitude (a sine of 20 mV: 40 mV peak to peak)
TAPS = ["vref_ldo", "vref_pk", "vbv0", "vbv1", "vbv2", "vbn_cml"]
K_GUESS = 100e6          # Hz/V, the architecture's Kvco at lock, to place the short curve
CURVE_SPAN = 0.1         # the short curve's levels lie within +-100 mV of the guess
OSC_SETTLE = 600e-9      # the slice's start before the read: its frequency relaxes with about 50 ns at tt and
                         # more slowly at ss_cold, where a read from 400 ns put the oscillator's share 3 % low
                         # and one from 150 ns (with a quadratic drift term) 36 % high
OSC_HARMONICS = 3        # the displacement carries 2 and 3 MHz terms of about 70 fs: fitted with a quadratic
                         # drift in their place, the figure moved by up to 0.4 ps with the window's start
OSC_TAUS = (25e-9, 50e-9, 100e-9)   # relaxation terms of the settling check only
DELAY_READ = 18e-9       # the lanes' read starts after the outbufs' AC coupling settles (within 0.006 ps)
FB_READ = 8e-9           # fb has no coupling to settle: its edge at 4 ns already reads within 0.005 ps
DELAY_STOP = 28e-9       # at least 20 lane edges after 18 ns and two fb edges after 8 ns
DELAY_END = 0.5e-9       # an edge this near the end may have no partner in the other run
LOOP_STOP = 3e-6
LANES = ["i", "ib", "q", "qb"]


def sine_fit(t, y, drift=1, harmonics=1, taus=()):
    """Least squares y = sum p_k u^k (k up to drift, u = (t - mean) / span) + sum c_tau exp(-(t - t0) / tau)
    + the harmonics 2..harmonics of FM + a sin(w t) + b cos(w t); returns (a, b, residual rms, p)."""
    u = (t - t.mean()) / (t.max() - t.min())
    cols = [u ** k for k in range(drift + 1)] + [np.exp(-(t - t.min()) / tau) for tau in taus]
    for h in range(2, harmonics + 1):
        cols += [np.sin(2 * np.pi * h * FM * t), np.cos(2 * np.pi * h * FM * t)]
    cols += [np.sin(2 * np.pi * FM * t), np.cos(2 * np.pi * FM * t)]
    A = np.column_stack(cols)
    p, *_ = np.linalg.lstsq(A, y, rcond=None)
    return p[-2], p[-1], float(np.sqrt(np.mean((y - A @ p) ** 2))), p[:-2]


def bias_ripple(setup):
    folder = setup.provision(setup.dir / "bias_ac")
    f = g.run_ngspice(g.deck("ripple_bias.sp", fm=f"{FM:g}"), folder, "ripple_bias")
    out = {}
    for k in TAPS + ["vmid", "icp_ref", "vdd_vco"]:
        if f"re_{k}" not in f or f"im_{k}" not in f:
            raise g.BenchError(f"{folder}: the .ac run gave no ripple of {k}")
        out[k] = complex(f[f"re_{k}"], f[f"im_{k}"])
    if "dc_vbn_cml" not in f:
        raise g.BenchError(f"{folder}: the operating point gave no vbn_cml")
    return out, f["dc_vbn_cml"]


def short_curve(setup, band, tail, fmid, vmid, grid=None):
    """Lock voltage and Kvco from four slice levels around the expected lock point (one swept run); a lock
    outside the levels moves them once.  grid: the band's curve from this corner's VCO bench, whose levels
    within CURVE_SPAN of the guess are used in place of a run."""
    target = N_DIV * FREF / 1e9
    guess = vmid + (target * 1e9 - fmid) / K_GUESS
    for attempt in range(2):
        guess = min(max(guess, 0.3 + CURVE_SPAN), 1.4 - CURVE_SPAN)
        near = [r for r in (grid or []) if abs(r["vctrl"] - guess) <= CURVE_SPAN + 1e-9]
        if len(near) >= 4:
            rows = near
        else:
            levels = [round(guess + CURVE_SPAN * x, 4) for x in (-1, -1 / 3, 1 / 3, 1)]
            rows = vs.curve(setup, band, tail, levels)
        v = np.array([r["vctrl"] for r in rows])
        f = np.array([r["freq_ghz"] for r in rows])
        if np.isnan(f).any():
            raise g.DesignMiss(f"the lock band gives no settled frequency at some of {levels} V: "
                               + ", ".join(f"{x:.4f}" for x in f))
        c = np.polyfit(v, f, 2)[::-1]
        resid = float(np.max(np.abs(f - np.polyval(c[::-1], v))) * 1e3)
        roots = [r.real for r in np.roots([c[2], c[1], c[0] - target]) if abs(r.imag) < 1e-12]
        roots = [r for r in roots if 0.2 < r < 1.5]
        if not roots:
            raise g.DesignMiss(f"the curve around {guess:.3f} V does not reach {target:.4f} GHz "
                               f"({f.min():.4f} to {f.max():.4f} GHz)")
        vlock = min(roots, key=lambda r: abs(r - guess))
        if abs(vlock - guess) <= CURVE_SPAN * 1.2:
            break
        guess = vlock
    else:
        raise g.DesignMiss(f"the lock voltage {vlock:.3f} V lies outside the short curve twice")
    if not 0.3 <= vlock <= 1.4:
        raise g.DesignMiss(f"the lock voltage {vlock:.3f} V lies outside 0.3 to 1.4 V")
    kvco = (c[1] + 2 * c[2] * vlock) * 1e3
    return {"c": c, "vlock": float(vlock), "kvco_mhz": float(kvco), "resid_mhz": resid, "rows": rows}


def osc_path(setup, band, tail, vlock, ripple):
    """Open-loop frequency modulation of the slice at the lock point: (amplitude Hz, phase rad against the
    supply's sine, open-loop displacement amplitude s, drift over the window MHz, vdd_vco ripple V)."""
    folder = setup.provision(setup.dir / "osc")
    dc = vs.bias_op(setup)
    (folder / "stim.spice").write_text(vs._stim_const(vlock, tail, setup.vdd, band))
    lines = ["* bias taps: DC from the slice's operating point, ripple from sim/ripple_bias.sp"]
    for k in TAPS:
        h = ripple[k]
        lines.append(f"vx_{k} {k} 0 sin({dc[k]:.6f} {ARIP * abs(h):.6e} {FM:g} 0 0 "
                     f"{math.degrees(math.atan2(h.imag, h.real)):.4f})")
    (folder / "taps.spice").write_text("\n".join(lines) + "\n")
    tstop = OSC_SETTLE + 1 / FM
    g.run_ngspice(g.deck("ripple_osc.sp", tstop=f"{tstop:.6e}", arip=f"{ARIP:g}", fm=f"{FM:g}"),
                  folder, "ripple_osc")
    wave = folder / "ripple_osc.txt"
    try:
        d = np.loadtxt(wave)
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {wave}: {e}")
    if d.ndim != 2 or d.shape[1] != 3 or d[-1, 0] < tstop * 0.999:
        raise g.BenchError(f"{wave}: the run did not reach its end")
    wave.unlink()
    t, vd, vv = d[:, 0], d[:, 1], d[:, 2]
    tc = edges(t, vd, 0.0)
    tc = tc[(tc >= OSC_SETTLE) & (tc <= OSC_SETTLE + 1 / FM)]
    if len(tc) < 1000:
        raise g.DesignMiss(f"{folder}: {len(tc)} tank crossings in the read window: the oscillator does not run")
    k = np.arange(len(tc), dtype=float)
    period = np.polyfit(k, tc, 1)[0]
    # residual against the line, then the 1 MHz sine over exactly one ripple period
    x = tc - np.polyval(np.polyfit(k, tc, 1), k)
    a, b, rms, _ = sine_fit(tc, x, harmonics=OSC_HARMONICS)
    f0 = 1 / period
    # displacement x = a sin + b cos: phase excess -f0 x, frequency -f0 w (a cos - b sin)
    w = 2 * np.pi * FM
    fa, fb = f0 * w * b, -f0 * w * a            # df = fa sin(wt) + fb cos(wt)

    # settling check: the same fit with the start's relaxation terms added
    a2, b2, _, _ = sine_fit(tc, x, harmonics=OSC_HARMONICS, taus=OSC_TAUS)
    settle = abs(complex(a2, b2) - complex(a, b)) / abs(complex(a, b))
    sel = t >= OSC_SETTLE
    va, vb, _, _ = sine_fit(t[sel], vv[sel], drift=1)
    return {"f0": f0, "df_amp": math.hypot(fa, fb), "df_phase": math.atan2(fb, fa), "x": complex(a, b),
            "fit_rms": rms, "settle_pct": 100 * settle, "vdd_vco_amp": math.hypot(va, vb)}


def delay_path(setup, vbn0, hvbn, nw):
    """Delay ripple amplitudes (s, positive: later at the supply's crest) of fb and of each lane output."""
    def one(sign):
        folder = setup.provision(setup.dir / f"delay_{'p' if sign > 0 else 'm'}")
        text = g.deck("ripple_delay.sp", f0=f"{N_DIV * FREF:.6e}", dv=f"{sign * ARIP:.6e}",
                      vbn=f"{vbn0 + sign * ARIP * hvbn.real:.6f}", tstop=f"{DELAY_STOP:.6e}")
        g.run_ngspice(text, folder, "ripple_delay")
        wave = folder / "ripple_delay.txt"
        try:
            d = np.loadtxt(wave)
        except (OSError, ValueError) as e:
            raise g.BenchError(f"cannot read {wave}: {e}")
        if d.ndim != 2 or d.shape[1] != 6:
            raise g.BenchError(f"{wave}: unexpected shape {d.shape}")
        wave.unlink()
        half = (setup.vdd + sign * ARIP) / 2
        return [edges(d[:, 0], d[:, k], half) for k in range(1, 6)]

    with ThreadPoolExecutor(max_workers=nw) as ex:
        plus, minus = ex.map(one, (1, -1))
    out = {}
    for name, ep, em in zip(["fb"] + LANES, plus, minus):
        start = FB_READ if name == "fb" else DELAY_READ
        ep = ep[(ep > start) & (ep < DELAY_STOP - DELAY_END)]
        if len(ep) < (2 if name == "fb" else 20):
            raise g.DesignMiss(f"the delay deck gives {len(ep)} {name} edges after {start * 1e9:.0f} ns: "
                               "the divider chain does not run")
        shift = ep - np.array([em[np.argmin(np.abs(em - e))] for e in ep])
        # another divider state moves the edges by whole tank periods (204 ps); a delay change moves them less
        if np.max(np.abs(shift)) > 0.5 / (N_DIV * FREF) or np.ptp(shift) > 5e-12:
            raise g.BenchError(f"the {name} edges at +20 and -20 mV lie {np.min(shift) * 1e12:.1f} to "
                               f"{np.max(shift) * 1e12:.1f} ps apart: the two runs do not divide in the same state")
        out[name] = float(np.mean(shift)) / 2
    return out


def loop_run(setup, name, lock, arip=0.0, aosc=0.0, posc=0.0, afb=0.0):
    c = lock["c"]
    folder = setup.provision(setup.dir / f"loop_{name}")
    text = g.deck("ripple_loop.sp", fref=f"{FREF:.6e}", c0=f"{c[0]:.9g}", c1=f"{c[1]:.9g}", c2=f"{c[2]:.9g}",
                  vstart=f"{lock['vlock']:.6f}", tstop=f"{LOOP_STOP:.6e}", fm=f"{FM:g}", arip=f"{arip:.6e}",
                  aosc=f"{aosc:.6e}", posc=f"{posc:.6f}", afb=f"{afb:.6e}")
    g.run_ngspice(text, folder, "ripple_loop")
    wave = folder / "ripple_loop.txt"
    try:
        d = np.loadtxt(wave)
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {wave}: {e}")
    if d.ndim != 2 or d.shape[1] != 3 or d[-1, 0] < LOOP_STOP * 0.999:
        raise g.BenchError(f"{wave}: the run did not reach its end")
    wave.unlink()
    return d[:, 0], d[:, 1], d[:, 2]


def pp(t, x):
    """Peak to peak after the mean period (a straight line) is removed."""
    # line and ripple fitted together: over one ripple period a line fitted alone takes part of the sine
    _, _, _, p = sine_fit(t, x, drift=1, harmonics=OSC_HARMONICS)
    u = (t - t.mean()) / (t.max() - t.min())
    r = x - (p[0] + p[1] * u)
    return float(r.max() - r.min())


def side(setup, nw=1):
    """What needs no lock point: the bias taps' ripple, the delay paths at their ripple, and the pump's current
    and the filter."""
    ripple, vbn0 = bias_ripple(setup)
    return ripple, vbn0, delay_path(setup, vbn0, ripple["vbn_cml"], nw), pump_and_filter(setup)


def run(setup, closed=False):
    t_wall = time.time()
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    nw = min(2, vs.workers(4))
    say = lambda name, val, fmt=".5g": print(f"{name} = {val:{fmt}}", flush=True)
    print(f"# ripple bench at corner {setup.name}: {ARIP * 1e3:g} mV sine at {FM / 1e6:g} MHz on vdd18 "
          f"({setup.vdd} V), fref {FREF / 1e6:.3f} MHz, {nw} ngspice runs side by side", flush=True)
    vmid = round(0.36 * setup.vdd, 4)

    # lock point, and beside it the taps, the delays and the loop's own elements
    def lock_point():
        P = presets(setup, FREF)
        band, tail = P["band"], P["tail"]
        fmid = P["seen"].get((band, tail), float("nan"))
        if fmid != fmid:
            raise g.DesignMiss(f"band {band} tail {tail} gives no settled frequency at vmid")
        return P, short_curve(setup, band, tail, fmid, vmid)

    with ThreadPoolExecutor(max_workers=nw) as ex:
        f_lock, f_side = ex.submit(lock_point), ex.submit(side, setup)
        paths = f_side.result()
        P, lock = f_lock.result()
    say("lock_wall_s", time.time() - t_wall, ".4g")
    report(setup, P, lock, paths, say, closed, nw)
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_times(setup, say)
    say("ripple_wall_s", time.time() - t_wall, ".4g")
    say("ripple_cpu_min", ((ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)) / 60, ".4g")


def report(setup, P, lock, paths, say, closed=False, nw=1):
    """The oscillator path at the lock point, then every share through the loop's transfer at 1 MHz and the
    worst lane; prints the figures."""
    ripple, vbn0, delay, mp = paths
    band, tail = P["band"], P["tail"]
    say("preset_band", band, "d")
    say("preset_tail", tail, "d")
    say("lock_vctrl_v", lock["vlock"])
    say("kvco_lock_mhz_per_v", lock["kvco_mhz"], ".4g")
    say("curve_fit_residual_mhz", lock["resid_mhz"], ".3g")
    for k in TAPS + ["vmid", "vdd_vco"]:
        say(f"ac_{k}_mv", ARIP * abs(ripple[k]) * 1e3, ".4g")
    say("fb_delay_ripple_ps", delay["fb"] * 1e12, ".4g")
    for ln in LANES:
        say(f"lane_{ln}_delay_ripple_ps", delay[ln] * 1e12, ".4g")
    say("vbn_quadrature_ratio", abs(ripple["vbn_cml"].imag) / abs(ripple["vbn_cml"]), ".3g")

    osc = osc_path(setup, band, tail, lock["vlock"], ripple)
    say("osc_df_khz", osc["df_amp"] / 1e3, ".4g")
    say("osc_df_phase_deg", math.degrees(osc["df_phase"]), ".4g")
    say("osc_fit_rms_fs", osc["fit_rms"] * 1e15, ".3g")
    say("osc_settle_change_pct", osc["settle_pct"], ".3g")
    say("osc_vdd_vco_ripple_mv", osc["vdd_vco_amp"] * 1e3, ".4g")

    # the loop's transfer at 1 MHz; a displacement a sin(wt) + b cos(wt) is the phasor a + jb
    L = Loop(mp["icp_a"], mp["r_ohm"], mp["c1_f"], mp["c2_f"], lock["kvco_mhz"] * 1e6, FREF)
    e1, h1 = complex(L.E(FM)), complex(L.H(FM))
    say("model_icp_ua", mp["icp_a"] * 1e6, ".4g")
    say("model_e_1mhz", abs(e1), ".4g")
    say("model_h_1mhz", abs(h1), ".4g")
    x_osc = e1 * osc["x"]
    x_fb = -h1 * delay["fb"]
    say("ripple_osc_open_pp_ps", 2 * abs(osc["x"]) * 1e12, ".4g")
    say("ripple_osc_pp_ps", 2 * abs(x_osc) * 1e12, ".4g")
    say("ripple_fb_delay_pp_ps", 2 * abs(delay["fb"]) * 1e12, ".4g")
    say("ripple_fb_pp_ps", 2 * abs(x_fb) * 1e12, ".4g")
    say("ripple_lane_pp_ps", 2 * max(abs(delay[ln]) for ln in LANES) * 1e12, ".4g")
    worst = 0.0
    for ln in LANES:
        v = 2 * abs(x_osc + x_fb + delay[ln])
        say(f"supply_jitter_{ln}_pp_ps", v * 1e12, ".4g")
        worst = max(worst, v)
    say("supply_jitter_pp_ps", worst * 1e12, ".4g")
    if closed:
        closed_loop(setup, lock, osc, delay, say, nw)


def run_times(setup, say):
    """Each ngspice run's own wall and CPU time, and the CPU of each part of the bench that ran (the closed
    loop's only with --closed-loop)."""
    parts = {}
    for deck, wall, cpu in g.RUNS:
        rel = Path(deck).relative_to(setup.dir)
        print(f"# run {rel}: {wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)
        top = rel.parts[0]
        part = {"vco": "lock", "bias_ac": "bias", "osc": "osc", "cp_bias_tb": "pump_filter",
                "lf_tb": "pump_filter"}.get(top, top.split("_")[0])
        parts[part] = parts.get(part, 0.0) + cpu
    for k, v in parts.items():
        say(f"ripple_{k}_cpu_s", v, ".4g")


def closed_loop(setup, lock, osc, delay, say, nw):
    """The closed-loop cross-check (--closed-loop): sim/ripple_loop.sp without ripple, with the pump path
    alone, the oscillator path alone and the feedback path alone; each share is its run's phase minus that of
    the run without ripple, read over the last microsecond."""
    with ThreadPoolExecutor(max_workers=nw) as ex:
        jobs = {"ref": {}, "pump": {"arip": ARIP}, "osc": {"aosc": osc["df_amp"], "posc": osc["df_phase"]},
                "fb": {"afb": delay["fb"]}}
        futs = {k: ex.submit(loop_run, setup, k, lock, **kw) for k, kw in jobs.items()}
        runs = {k: f.result() for k, f in futs.items()}
    t, ph0, _ = runs["ref"]
    for k, (tk, _, _) in runs.items():
        if len(tk) != len(t) or np.max(np.abs(tk - t)) > 1e-15:
            raise g.BenchError(f"the loop run {k} has another time grid than the run without ripple")
    read = t >= LOOP_STOP - 1 / FM
    prev = (t >= LOOP_STOP - 2 / FM) & ~read
    total = np.zeros(read.sum())
    phasor = {}
    for k in ("pump", "osc", "fb"):
        x = -(runs[k][1] - ph0) / FREF
        a1, b1, _, _ = sine_fit(t[read], x[read])
        a0, b0, _, _ = sine_fit(t[prev], x[prev])
        phasor[k] = complex(a1, b1)
        total += x[read]
        say(f"tran_{k}_pp_ps", pp(t[read], x[read]) * 1e12, ".4g")
        say(f"tran_{k}_settle_change_pct", 100 * abs(abs(complex(a1, b1)) / max(abs(complex(a0, b0)), 1e-18) - 1),
            ".3g")
    say("tran_e_1mhz", abs(phasor["osc"]) / abs(osc["x"]), ".4g")
    say("tran_h_1mhz", abs(phasor["fb"]) / abs(delay["fb"]), ".4g")
    w = 2 * np.pi * FM
    worst = max(pp(t[read], total + delay[ln] * np.sin(w * t[read])) for ln in LANES)
    say("tran_supply_jitter_pp_ps", worst * 1e12, ".4g")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--closed-loop", action="store_true",
                    help="also the closed-loop transient of sim/ripple_loop.sp (four runs of 3 us, about 10 CPU "
                         "minutes each)")
    a = ap.parse_args()
    corner = None if g.os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    setup = g.Setup(corner=corner, folder=None if corner is None else g.ROOT / "build" / "ripple" / corner["name"])
    run(setup, a.closed_loop)


if __name__ == "__main__":
    g.main_guard(main)
