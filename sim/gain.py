#!/usr/bin/env python3
"""The model rows' own bench at the typical corner (signoff bench gain): the loop's gain at the reference's ends
and middle, on transistors, in minutes rather than the corner's whole bench (design review SR-3).

    python3 sim/gain.py --corner tt

At 150, 153.125 and 156.25 MHz, side by side: the amplitude calibration and the band search on the transistor VCO
slice in the sequencer's order (sim/loop.py presets), the band's tuning curve in 50 mV levels and Kvco at the
lock voltage from the five levels about it, and the bias-fed pump's charge slope at that voltage from the offsets
near its lock offset (model/check/pump_charge.py).  With the filter's R, C1 and C2 (sim/lf_tb.sp), the linear
loop of model/pll.py gives the -3 dB bandwidth and phase margin at each point.  The loop rows over every lock
point and corner stay on the corner's bench (loop).
"""
import copy
import os
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model" / "check"))
import gielo_sim as g
import blocks
import loop
import pll
import pump_charge
import vco_sweep

FREFS = (150e6, 153.125e6, 156.25e6)
LEVELS = [round(0.30 + 0.05 * k, 2) for k in range(19)]     # 0.30 to 1.20 V, where lock points and drift sit
# the pump's offsets: 0 and 50 ps bracket the lock offset (17 to 22 ps at tt, 35 to 44 with the pump at half its
# current), -60 and 100 ps carry the step check; the slope comes from the 10 ps steps about the lock offset
PUMP_COARSE_PS = [-60, 0, 50, 100]
PUMP_WINDOW_PS = 10


def kvco_at(rows, vlock):
    """Kvco [Hz/V] at vlock from the five 50 mV levels about it: the slope of a quadratic through them."""
    v = np.array([r["vctrl"] for r in rows])
    f = np.array([r["freq_ghz"] for r in rows], dtype=float)
    k = int(np.clip(np.searchsorted(v, vlock) - 2, 0, len(v) - 5))
    vv, ff = v[k:k + 5], f[k:k + 5]
    if np.isnan(ff).any():
        raise g.DesignMiss(f"a level of {vv[0]:.2f} to {vv[-1]:.2f} V does not oscillate: no Kvco at lock")
    c = np.polyfit(vv - vlock, ff, 2)
    return float(c[1]) * 1e9


def lock_at(rows, target_ghz):
    """The lock voltage on a curve: linear between the two levels that bracket the target."""
    for a, b in zip(rows[:-1], rows[1:]):
        fa, fb = a["freq_ghz"], b["freq_ghz"]
        if fa == fa and fb == fb and fa != fb and min(fa, fb) <= target_ghz <= max(fa, fb):
            return a["vctrl"] + (target_ghz - fa) / (fb - fa) * (b["vctrl"] - a["vctrl"])
    raise g.DesignMiss(f"the band does not reach {target_ghz:.4f} GHz inside {rows[0]['vctrl']:.2f} to "
                       f"{rows[-1]['vctrl']:.2f} V")


class SharedPoints:
    """The slice's frequency at vmid by (band, tail), each run once for the three references side by side: a
    search point does not depend on the reference, and the searches at 150 and 153.125 MHz share four."""

    def __init__(self, setup):
        self.setup = setup
        self.vmid = round(0.36 * setup.vdd, 4)         # as loop.presets
        self.lock = threading.Lock()
        self.runs = {}

    def __call__(self, band, tail):
        with self.lock:
            fut = self.runs.get((band, tail))
            mine = fut is None
            if mine:
                fut = self.runs[(band, tail)] = Future()
        if mine:
            try:
                fut.set_result(vco_sweep.point(self.setup, band, tail, self.vmid)["freq_ghz"] * 1e9)
            except BaseException as e:
                fut.set_exception(e)
        return fut.result()


def point(setup, fref, filt, shared):
    tag = f"{fref / 1e6:.3f}".rstrip("0").rstrip(".").replace(".", "p")
    # a run folder of its own: the slice's folders are named by band and level, not by reference
    setup = copy.copy(setup)
    setup.dir = setup.dir / f"fref_{tag}"
    setup.dir.mkdir(parents=True, exist_ok=True)
    P = loop.presets(setup, fref, read=shared)
    band, tail = P["band"], P["tail"]
    rows = vco_sweep.curve(setup, band, tail, LEVELS)
    vlock = lock_at(rows, 32 * fref / 1e9)
    kvco = kvco_at(rows, vlock)
    lines = []
    pc = pump_charge.measure(setup, vlock, fref, setup.dir / "pump", workers=4, say=lines.append,
                             coarse_ps=PUMP_COARSE_PS, window_ps=PUMP_WINDOW_PS)
    (setup.dir / "pump" / "table.txt").write_text("\n".join(lines) + "\n")
    lo = pll.Loop(pc["slope_a"], filt["r_ohm"], filt["c1_f"], filt["c2_f"], kvco, fref)
    return {"tag": tag, "fref": fref, "band": band, "tail": tail, "vlock": vlock, "kvco": kvco,
            "slope_a": pc["slope_a"], "lock_offset_s": pc["lock_offset_s"], "bw": lo.bw3db(),
            "pm": lo.phase_margin()}


def main():
    setup = g.bench_setup("gain", __doc__.splitlines()[0])
    t0, c0 = time.time(), os.times()

    lf = blocks.block_deck(setup, "lf_tb.sp")
    miss = [k for k in ("lf_r_ohm", "lf_c1_f", "lf_c2_f") if k not in lf]
    if miss:
        raise g.BenchError(f"lf_tb.sp printed no {miss}")
    filt = {"r_ohm": lf["lf_r_ohm"], "c1_f": lf["lf_c1_f"], "c2_f": lf["lf_c2_f"]}
    shared = SharedPoints(setup)
    with ThreadPoolExecutor(max_workers=len(FREFS)) as ex:
        pts = list(ex.map(lambda f: point(setup, f, filt, shared), FREFS))

    for k, v in (("r_ohm", filt["r_ohm"]), ("c1_f", filt["c1_f"]), ("c2_f", filt["c2_f"])):
        print(f"lf_{k} = {v:.5g}")
    for p in pts:
        t = p["tag"]
        print(f"band_{t} = {p['band']}")
        print(f"tail_{t} = {p['tail']}")
        print(f"lock_vctrl_{t}_v = {p['vlock']:.4f}")
        print(f"kvco_{t}_mhz_per_v = {p['kvco'] / 1e6:.5g}")
        print(f"pump_slope_{t}_ua = {p['slope_a'] * 1e6:.5g}")
        print(f"pump_lock_offset_{t}_ps = {p['lock_offset_s'] * 1e12:.4g}")
        print(f"loop_bw_{t}_mhz = {p['bw'] / 1e6:.5g}")
        print(f"phase_margin_{t}_deg = {p['pm']:.4g}")
    print(f"loop_bw_min_mhz = {min(p['bw'] for p in pts) / 1e6:.5g}")
    print(f"loop_bw_max_mhz = {max(p['bw'] for p in pts) / 1e6:.5g}")
    print(f"phase_margin_min_deg = {min(p['pm'] for p in pts):.4g}")
    g.print_time("gain", t0, c0)


if __name__ == "__main__":
    g.main_guard(main)
