#!/usr/bin/env python3
"""The reference spur: transistor PFD, pump, filter and bias in lock (sim/spur_tb.sp), times the VCO gain.

    python3 sim/spur.py --corner tt [--fref 153.125e6] [--kvco-mhz 125] [--vlock 0.65]
        (without --kvco-mhz: the lock point at fref from build/blocks/<corner>/vco_table.json when `make blocks`
        has written it, else measured on the VCO slice, see lock_point)
    from a bench:  spur.run(setup, kvco_hz_per_v, fref, vlock=None) -> dict

1. The static offset.  refclk and fb are ideal clocks at fref; fb sits toff after refclk.  Two runs at toff = 0
   and +30 ps (10 ps steps, six cycles) give the pump's net charge per cycle (its output current integrated
   over each reference cycle, cycles 2 to 5); the offset at which it is zero is their linear interpolation.
2. The ripple.  One run at that offset (10 ps steps, ten cycles); over the last six whole cycles the net charge
   per cycle (printed, it should be near zero) and vctrl's component at fref (a straight line fitted and
   removed first, then the Fourier coefficient over whole cycles): A, peak.
3. Narrow-band FM: beta = Kvco A / fref, each sideband beta/2:  spur_dbc = 20 log10(Kvco A / (2 fref)).
Kvco is the transistor VCO's gain at the lock point (the caller's, or measured here on the slice, see
lock_point).  Figures: ref_spur_dbc, vctrl_ripple_fref_uv, static_offset_ps, and the pump's on-times.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gielo_sim as g
import vco_sweep

SEARCH = (0.0, 30e-12)        # the two offsets of the search, s
T_START = 2e-9                # first reference edge in spur_tb.sp


def _lf_line(setup):
    """The deck's filter instance, fitted to the lf cell's ports as netlisted (it may gain a `hold` port,
    tied low here: the loop runs)."""
    text = Path(setup.netlist).read_text()
    m = re.search(r"^\.subckt\s+lf\s+(.*)$", text, re.M | re.I)
    if not m:
        raise g.BenchError(f"{setup.netlist} has no .subckt lf")
    nets = {"vctrl": "vctrl", "vss": "0", "hold": "off"}
    ports = m.group(1).split()
    bad = [p for p in ports if p not in nets]
    if bad:
        raise g.BenchError(f"lf has ports {bad} that spur_tb.sp does not know how to tie")
    return "xlf " + " ".join(nets[p] for p in ports) + " lf"


def _deck(setup, **kw):
    text = g.deck("spur_tb.sp", **kw)
    return text.replace("xlf vctrl 0 lf", _lf_line(setup))


def _run(setup, tag, fref, toff, vlock, tmax, ncyc):
    folder = setup.provision(setup.dir / "spur" / tag)
    tstop = T_START + (ncyc + 0.2) / fref
    g.run_ngspice(_deck(setup, fref=fref, toff=f"{toff:.5e}", vlock=f"{vlock:.5f}", tmax=tmax,
                        tstop=f"{tstop:.5e}"), folder, "spur_tb")
    try:
        d = np.loadtxt(folder / "spur_wave.txt")
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {folder}/spur_wave.txt: {e}")
    if d.ndim != 2 or d.shape[1] != 12 or len(d) < 100:
        raise g.BenchError(f"{folder}/spur_wave.txt: unexpected shape {d.shape}")
    return {"t": d[:, 0], "vc": d[:, 3], "i": d[:, 5], "nz": d[:, 7], "up": d[:, 9], "dn": d[:, 11]}


def _charges(w, fref, cycles):
    """Net charge the pump delivers in each reference cycle (from half a nanosecond before its edge), C."""
    T = 1 / fref
    out = []
    for k in cycles:
        a = T_START - 0.5e-9 + k * T
        s = (w["t"] >= a) & (w["t"] <= a + T)
        out.append(np.trapezoid(w["i"][s], w["t"][s]))
    return np.array(out)


def _widths(t, v, level):
    """Mean high time of a pulse train."""
    a, b = v[:-1] - level, v[1:] - level
    r = np.nonzero((a < 0) & (b >= 0))[0]
    f = np.nonzero((a > 0) & (b <= 0))[0]
    tr = t[r] - a[r] * (t[r + 1] - t[r]) / (b[r] - a[r])
    tf = t[f] - a[f] * (t[f + 1] - t[f]) / (b[f] - a[f])
    w = [tf[tf > x][0] - x for x in tr if (tf > x).any()]
    return float(np.mean(w)) if w else float("nan")


SPUR_HARMONICS = 40     # the pump's pulses make a spiky ripple; harmonics left out of the fit leak into the line


def run(setup, kvco_hz_per_v, fref, vlock=None):
    if not kvco_hz_per_v > 0:
        raise g.BenchError(f"Kvco {kvco_hz_per_v} Hz/V: the spur needs the gain at the lock point")
    vlock = round(0.36 * setup.vdd, 3) if vlock is None else float(vlock)
    # 1. static offset: net charge per cycle at two offsets, two runs side by side
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = [ex.submit(_run, setup, f"search{k}", fref, o, vlock, "10p", 6) for k, o in enumerate(SEARCH)]
        ws = [f.result() for f in futs]
    q = [float(np.mean(_charges(w, fref, range(2, 6)))) for w in ws]
    gain = (q[1] - q[0]) / (SEARCH[1] - SEARCH[0])            # C per s of offset, about Icp
    if not gain > 0:
        raise g.BenchError(f"spur search: the net charge does not grow with fb's lag ({q} C at {SEARCH} s)")
    toff = SEARCH[0] - q[0] / gain
    if abs(toff) > 300e-12:
        raise g.BenchError(f"spur search: static offset {toff * 1e12:.0f} ps, outside the search's reach")
    # 2. the ripple at that offset
    w = _run(setup, "lock", fref, toff, vlock, "10p", 10)
    T = 1 / fref
    qres = _charges(w, fref, range(4, 10))
    t0 = T_START - 0.5e-9 + 4 * T
    tt = t0 + np.arange(0, 6 * T, T / 2000)
    v = np.interp(tt, w["t"], w["vc"])
    # line and ripple harmonics fitted together: a line fitted alone over six cycles takes part of the ripple
    x = tt - t0
    cols = [np.ones_like(x), x / (6 * T)]
    for h in range(1, SPUR_HARMONICS + 1):
        cols += [np.cos(2 * np.pi * h * fref * x), np.sin(2 * np.pi * h * fref * x)]
    c, *_ = np.linalg.lstsq(np.column_stack(cols), v, rcond=None)
    p = [c[1] / (6 * T), c[0]]
    r = v - np.polyval(p, x)
    amp = float(np.hypot(c[2], c[3]))
    if not amp > 0:
        raise g.BenchError("spur: no ripple at fref (a flat vctrl means a broken run)")
    half = setup.vdd / 2
    sel = w["t"] > t0
    return {
        "ref_spur_dbc": 20 * np.log10(kvco_hz_per_v * amp / (2 * fref)),
        "vctrl_ripple_fref_uv": amp * 1e6,
        "vctrl_ripple_pp_uv": float(r.max() - r.min()) * 1e6,
        "static_offset_ps": toff * 1e12,
        "search_charge_fc_at_0ps": q[0] * 1e15,
        "search_charge_fc_at_30ps": q[1] * 1e15,
        "residual_charge_fc": float(np.mean(qres)) * 1e15,
        "vctrl_drift_uv_per_cycle": p[0] * T * 1e6,
        "pump_up_on_ps": _widths(w["t"][sel], w["up"][sel], half) * 1e12,
        "pump_dn_on_ps": _widths(w["t"][sel], w["dn"][sel], half) * 1e12,
        "spur_kvco_mhz_per_v": kvco_hz_per_v / 1e6,
        "spur_vlock_v": vlock,
        "spur_fref_mhz": fref / 1e6,
    }


TRIP_V = 0.82       # the detector's trip (Gielo architecture, Blocks and ports: pkdet)


def lock_point(setup, fref):
    """A lock point on the transistor VCO slice, for a run from the command line (a bench passes its own):
    the tail code is the first whose swing at band 8 and vmid reaches the detector's trip, the band the one
    the plan's binary search keeps (sim/loop.py's presets); Kvco from vmid +- 50 mV on that band, and the lock
    voltage where that line meets 32 fref."""
    import loop
    pre = loop.presets(setup, fref)
    tail, band = pre["tail"], pre["band"]
    vmid = round(0.36 * setup.vdd, 3)
    pts = vco_sweep.sweep(setup, [(band, tail, round(vmid - 0.05, 3)), (band, tail, round(vmid + 0.05, 3))])
    f0, f1 = pts[0]["freq_ghz"] * 1e9, pts[1]["freq_ghz"] * 1e9
    if f0 != f0 or f1 != f1:
        raise g.DesignMiss(f"band {band} tail {tail} does not oscillate at vmid +- 50 mV")
    kvco = (f1 - f0) / 0.1
    fm = pre["seen"].get((band, tail))
    if fm is None:
        fm = vco_sweep.point(setup, band, tail, vmid)["freq_ghz"] * 1e9
    vlock = vmid + (32 * fref - fm) / kvco
    if not 0.3 <= vlock <= 1.4:
        raise g.DesignMiss(f"lock voltage {vlock:.3f} V outside 0.3 to 1.4 V (band {band}, tail {tail})")
    return {"fref": fref, "band": band, "tail": tail, "vctrl": vlock, "kvco_hz_per_v": kvco,
            "fvco": 32 * fref}


def main():
    import time
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--fref", type=float, default=153.125e6)
    ap.add_argument("--kvco-mhz", type=float, default=None, help="VCO gain at the lock point; else measured")
    ap.add_argument("--vlock", type=float, default=None, help="lock voltage; else measured with the gain")
    ap.add_argument("--dir", default=None, help="run folder (default build/spur/<corner>)")
    a = ap.parse_args()
    t0 = time.time()
    corner = None if g.os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    setup = g.Setup(corner=corner, folder=None if corner is None else
                    Path(a.dir) if a.dir else g.ROOT / "build" / "spur" / corner["name"])
    print(f"# ref_spur at corner {setup.name}, fref {a.fref / 1e6:.3f} MHz", flush=True)
    kvco, vlock = (a.kvco_mhz or 0) * 1e6, a.vlock
    auto = g.ROOT / "build" / "blocks" / setup.name / "vco_table.json"
    if a.kvco_mhz is None and corner is not None and auto.is_file():
        # the blocks bench's table: the lock point that the model's band search gives at this fref
        sys.path.insert(0, str(g.ROOT / "model"))
        import pll
        pts = [p for p in pll.lock_points(pll.Table.load(auto), [a.fref]) if p["vctrl"] is not None]
        if not pts:
            raise g.DesignMiss(f"{auto}: no lock point at fref {a.fref / 1e6:.3f} MHz")
        kvco, vlock = pts[0]["kvco_hz_per_v"], pts[0]["vctrl"] if vlock is None else vlock
        print(f"# lock point from {auto}: band {pts[0]['band']}, tail {pts[0]['tail']}", flush=True)
    elif a.kvco_mhz is None:
        lp = lock_point(setup, a.fref)
        kvco = lp["kvco_hz_per_v"]
        vlock = lp["vctrl"] if vlock is None else vlock
        print(f"lock_band = {lp['band']}\nlock_tail = {lp['tail']}", flush=True)
    t1 = time.time()
    out = run(setup, kvco, a.fref, vlock)
    for k, v in out.items():
        print(f"{k} = {v:.5g}")
    print(f"spur_wall_s = {time.time() - t1:.4g}")
    print(f"spur_total_wall_s = {time.time() - t0:.4g}")


if __name__ == "__main__":
    g.main_guard(main)
