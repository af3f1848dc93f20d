#!/usr/bin/env python3
"""The blocks bench: what the transistor blocks show at one corner.

    python3 sim/blocks.py --corner tt --temp 27     (make blocks CORNER=tt TEMP=27)
    (under signoff: the bench `blocks`, corner from $SIGNOFF_CORNER)

Now: the VCO slice (sim/vco_slice.sp: VCO, coil, the real div2q and pkdet loads, its LDO and bias) at the
tail code that calibration stands in for (first code whose swing at band 8 and vmid reaches the detector's
0.82 V trip), every band over vctrl 0.30 to 1.40 V in 50 mV steps: vco_fmin_ghz, vco_fmax_ghz,
band_overlap_min_pct, each adjacent pair's step, span and overlap, the end margins and the Kvco spread over the
lock region vmid +- 0.35 V (findings DR-2, DR-3); the start-up and hold deck of finding DR-6
(sim/startup.sp); and the PFD, pump and LDO benches (sim/pfd_tb.sp, cp_tb.sp, ldo_tb.sp), with the second
review's case 3 (vbv2 under the supply) and case 4 (perr seen in both directions by a ref/2 reader).  The other figures of the bench (swing rows, loop model, jitter, spur, cold start) are not
built yet and are listed in signoff/pending.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gielo_sim as g
import vco_sweep

TRIP_V = 0.82


def tuning(setup):
    """At tt every band over 0.30 to 1.40 V in 50 mV steps; at the other corners each band at 0.30 V,
    vmid and 1.40 V (the rows need the band ends; CI's time does not yet allow the full sweep there)."""
    vmid = round(0.36 * setup.vdd, 3)
    tails = vco_sweep.sweep(setup, [(8, t, vmid) for t in range(4)], share=2)
    tail = next((r["tail"] for r in tails if r["swing_v"] >= TRIP_V and r["freq_ghz"] == r["freq_ghz"]), None)
    if tail is None:
        raise g.DesignMiss(f"no tail code reaches {TRIP_V} V at band 8: swings "
                           + ", ".join(f"{r['swing_v']:.3f}" for r in tails))
    vs = vco_sweep.VCTRL if setup.name == "tt" else [0.30, vmid, 1.40]
    # the full sweep at tt is the longest run of the sign-off: it takes every core, the others a half
    rows = vco_sweep.sweep(setup, [(b, tail, v) for b in range(16) for v in vs],
                           share=1 if len(vs) > 3 else 2)
    f = np.array([r["freq_ghz"] for r in rows]).reshape(16, len(vs))
    sw = np.array([r["swing_v"] for r in rows]).reshape(16, len(vs))
    return tail, tails, f, sw, vmid, np.array(vs)


def report_tuning(setup, tail, tails, f, sw, vmid, v):
    out = {}
    for r in tails:
        print(f"swing_band8_tail{r['tail']}_v = {r['swing_v']:.4g}")
        # the same point at every corner: its spread over temperature is the second review's case 1
        if r["freq_ghz"] == r["freq_ghz"]:
            print(f"freq_band8_tail{r['tail']}_vmid_ghz = {r['freq_ghz']:.6g}")
    print(f"calibrated_tail = {tail}")
    dead = int(np.isnan(f).sum())
    print(f"dead_points = {dead}")
    live = ~np.isnan(f)
    lo = np.array([f[b][live[b]].min() if live[b].any() else np.nan for b in range(16)])
    hi = np.array([f[b][live[b]].max() if live[b].any() else np.nan for b in range(16)])
    span = (hi - lo) * 1e3
    for b in range(16):
        ok = live[b]
        print(f"band{b:02d}_dead_points = {int((~ok).sum())}")
        if not ok.any():
            continue
        mono = bool(np.all(np.diff(f[b][ok]) > 0)) and ok.all()
        print(f"band{b:02d}_fmin_ghz = {lo[b]:.5g}")
        print(f"band{b:02d}_fmax_ghz = {hi[b]:.5g}")
        print(f"band{b:02d}_span_mhz = {span[b]:.4g}")
        print(f"band{b:02d}_monotonic = {int(mono)}")
    ov = []
    for b in range(15):
        if not (live[b].all() and live[b + 1].all()):
            continue
        common = max(0.0, min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])) * 1e3
        pct = 100 * common / min(span[b], span[b + 1])
        step = (f[b, :].mean() - f[b + 1, :].mean()) * 1e3
        ov.append(pct)
        print(f"pair{b:02d}_{b + 1:02d}_step_mhz = {step:.4g}")
        print(f"pair{b:02d}_{b + 1:02d}_overlap_pct = {pct:.4g}")
    # a dead end point leaves its row unmeasured (and pending), never a figure from a neighbour
    fmin, fmax = float(f[15, 0]), float(f[0, -1])
    if not np.isnan(fmin):
        out["vco_fmin_ghz"] = fmin
        print(f"fmin_margin_mhz = {(4.80 - fmin) * 1e3:.4g}")
    if not np.isnan(fmax):
        out["vco_fmax_ghz"] = fmax
        print(f"fmax_margin_mhz = {(fmax - 5.00) * 1e3:.4g}")
    if dead == 0:
        out["band_overlap_min_pct"] = float(min(ov))
    # Kvco over the lock region vmid +- 0.35 V, on the bands whose span reaches into 4.8 to 5.0 GHz
    used = [b for b in range(16) if live[b].any() and hi[b] >= 4.80 and lo[b] <= 5.00]
    print(f"bands_in_use = {len(used)}")
    if used and len(v) > 3:
        sel = (v >= vmid - 0.35 - 1e-9) & (v <= vmid + 0.35 + 1e-9)
        ku = (np.gradient(f, v, axis=1)[:, sel] * 1e3)[used]
        ku = ku[~np.isnan(ku).any(axis=1)]
    if used and len(v) > 3 and len(ku):
        kmin, kmax = float(ku.min()), float(ku.max())
        b_at, v_at = np.unravel_index(int(np.argmax(ku)), ku.shape)
        print(f"kvco_lock_min_mhz_per_v = {kmin:.4g}")
        print(f"kvco_lock_max_mhz_per_v = {kmax:.4g}")
        if kmin > 0:
            print(f"kvco_lock_spread = {kmax / kmin:.4g}")
        print(f"kvco_peak_vctrl_v = {v[sel][v_at]:.3g}")
    elif used:
        # three points a band: the two secant slopes only
        ks = np.diff(f[used], axis=1) / np.diff(v) * 1e3
        ks = ks[~np.isnan(ks).any(axis=1)]
        if len(ks):
            print(f"kvco_secant_min_mhz_per_v = {ks.min():.4g}")
            print(f"kvco_secant_max_mhz_per_v = {ks.max():.4g}")
    print(f"vmid_v = {vmid:.4g}")
    print(f"swing_sweep_min_v = {np.nanmin(sw):.4g}")
    print(f"swing_sweep_max_v = {np.nanmax(sw):.4g}")
    np.savez(setup.dir / "tuning.npz", v=v, f=f, sw=sw, tail=tail)
    return out


OUTS = ["vref_ldo", "vref_pk", "vbv0", "vbv1", "vbv2", "vmid", "vbn_cml", "vdd_vco"]


def startup(setup):
    """Finding DR-6: references and vdd_vco 1.5 us after enable against their settled (DC) values, and the
    pump's hold settling vctrl to vmid from 0 V and from 1.4 V."""
    folder = setup.provision(setup.dir / "startup_dc")
    dc = g.run_ngspice(g.deck("startup.sp", en0=1, vstart=0.0, tstop="1.6u"), folder, "startup")
    worst = 0.0
    for start in (0.0, 1.4):
        folder = setup.provision(setup.dir / f"startup_{start:.1f}")
        f = g.run_ngspice(g.deck("startup.sp", en0=0, vstart=start, tstop="3u"), folder, "startup")
        if start == 0.0:
            for k in OUTS:
                if f"at1u5_{k}" not in f or f"op_{k}" not in dc:
                    raise g.BenchError(f"startup deck gave no {k}")
                err = 100 * abs(f[f"at1u5_{k}"] - dc[f"op_{k}"]) / abs(dc[f"op_{k}"])
                worst = max(worst, err) if k != "vdd_vco" else worst
                print(f"startup_{k}_err_pct = {err:.4g}")
            print(f"startup_ref_worst_err_pct = {worst:.4g}")
            # the second review's case 3: the top varactor bias under the supply
            print(f"vbv2_v = {dc['op_vbv2']:.4g}")
            print(f"vbv2_headroom_v = {setup.vdd - dc['op_vbv2']:.4g}")
        t, (vc, vm) = _wave(folder / "startup_hold.txt")
        # against vmid's settled value: while vmid itself sags under the filter's load, vctrl follows it
        bad = np.nonzero(np.abs(vc - dc["op_vmid"]) > 0.010)[0]
        name = f"hold_settle_ns_from_{str(start).replace('.', 'v')}"
        if len(bad) and bad[-1] + 1 >= len(t):
            print(f"# {name}: vctrl not within 10 mV of vmid by the end of the run; no figure")
            continue
        tset = float(t[bad[-1] + 1]) if len(bad) else 0.0
        print(f"{name} = {(tset - 10e-9) * 1e9:.4g}")


BLOCK_DECKS = {"pfd": "pfd_tb.sp", "cp": "cp_tb.sp", "ldo": "ldo_tb.sp"}


def block_decks(setup):
    """The PFD, pump and LDO benches at this corner (the decks their designers wrote), figures prefixed by
    the cell; and the second review's cases 3 and 4 as figures of their own."""
    got = {}
    for cell, name in BLOCK_DECKS.items():
        folder = setup.provision(setup.dir / Path(name).stem)
        f = g.run_ngspice((g.ROOT / "sim" / name).read_text(), folder, Path(name).stem)
        if not f:
            raise g.BenchError(f"{folder}: {name} printed no figure")
        for k, val in f.items():
            key = k if k.startswith(cell + "_") else f"{cell}_{k}"
            got[key] = val
            print(f"{key} = {val:.5g}")
    # case 4: a single error cycle of either direction is still flagged at the first two reference rising
    # edges after it, so logic reading perr at every other edge (ref/2) sees it whatever its phase
    need = ["pfd_perr_up1_edge1", "pfd_perr_up1_edge2", "pfd_perr_dn1_edge1", "pfd_perr_dn1_edge2",
            "pfd_perr_p0p3ns_max", "pfd_perr_m0p3ns_max"]
    miss = [k for k in need if k not in got]
    if miss:
        raise g.BenchError(f"pfd_tb.sp gave no {miss}")
    print(f"perr_caught_min = {min(got[k] for k in need[:4]):.4g}")
    print(f"perr_quiet_max = {max(got[k] for k in need[4:]):.4g}")


def _wave(path):
    try:
        d = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {path}: {e}")
    return d[:, 0], [d[:, 1], d[:, 3]]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    a = ap.parse_args()
    corner = None if g.os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    setup = g.Setup(corner=corner, folder=None if corner is None else
                    g.ROOT / "build" / "blocks" / corner["name"])
    print(f"# blocks bench at corner {setup.name}")
    try:
        out = report_tuning(setup, *tuning(setup))
        for k, val in out.items():
            print(f"{k} = {val:.5g}")
    except g.DesignMiss as e:          # the tuning rows stay unmeasured; the other decks still run
        print(f"# tuning not measured, a design miss: {e}", flush=True)
    startup(setup)
    block_decks(setup)


if __name__ == "__main__":
    g.main_guard(main)
