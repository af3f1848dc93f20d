"""The blocks' stages of the corner's bench (sim/corner.py): the start-up decks, the block decks and the model.

1. The start-up decks: DR-6 (sim/startup.sp: references, vdd_vco, the pump's hold) and LR-1
   (sim/startup_vco.sp: the VCO on vbv in the sequencer's order).
2. The block decks: PFD, pump, LDO, detector trip and the loop filter's R, C1, C2 at this corner.
3. The loop's Icp, R, C1, C2: Icp the small-signal slope at the lock offset of the pump's charge per reference
   cycle (the corner's one table, model/check/pump_charge.py at the loop fit's lock voltage), which is also the
   real-number loop's pump (design review CR-1).
4. The model at this corner: the real-number loop with the logic's RTL (model/rnm/run.py, cold start over fref
   150 to 156.25 MHz in 0.1 MHz steps, which also gives the bands the logic's search picks), the linear loop
   over those lock points (model/pll.py: loop bandwidth and phase margin), the tuning reserve where the loop
   rows hold (design review SR-5), the reference spur (sim/spur.py: the
   transistor PFD, pump and filter in lock with the gain at the lock point) and the noise budget
   (model/budget.py: the jitter row, an estimate).
A design that cannot be calibrated or locked leaves the rows that need it unmeasured (a design miss, said
plainly); a failed simulation fails the bench.
"""
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import gielo_sim as g
import spur
import pll
import vco_bench
import budget
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model" / "rnm"))
import run as rnm_run


def wall(name, t0):
    print(f"{name}_wall_s = {time.time() - t0:.4g}", flush=True)


T_FAST_FALL = 2.8e-6          # sim/startup.sp: bias_fast falls here (the sequencer's order, LR-1)
OUTS = ["vref_ldo", "vref_pk", "vbv0", "vbv1", "vbv2", "vmid", "vbn_cml", "vdd_vco"]


def startup(setup):
    """Finding DR-6: references and vdd_vco 1.5 us after enable against their settled (DC) values, and the
    pump's hold settling vctrl to vmid from 0 V and from 1.4 V.  Returns the error figures (percent)."""
    folder = setup.provision(setup.dir / "startup_dc")
    dc = g.run_ngspice(g.deck("startup.sp", en0=1, vstart=0.0, tstop="1.6u"), folder, "startup")
    worst, errs = 0.0, {}
    for start in (0.0, 1.4):
        folder = setup.provision(setup.dir / f"startup_{start:.1f}")
        f = g.run_ngspice(g.deck("startup.sp", en0=0, vstart=start, tstop="3u"), folder, "startup")
        if start == 0.0:
            for k in OUTS:
                if f"at1u5_{k}" not in f or f"op_{k}" not in dc:
                    raise g.BenchError(f"startup deck gave no {k}")
                err = 100 * abs(f[f"at1u5_{k}"] - dc[f"op_{k}"]) / abs(dc[f"op_{k}"])
                errs[k] = err
                worst = max(worst, err) if k != "vdd_vco" else worst
                print(f"startup_{k}_err_pct = {err:.4g}")
            print(f"startup_ref_worst_err_pct = {worst:.4g}")
            # the second review's case 3: the top varactor bias under the supply
            print(f"vbv2_v = {dc['op_vbv2']:.4g}")
            print(f"vbv2_headroom_v = {setup.vdd - dc['op_vbv2']:.4g}")
        t, (vc, vm) = _wave(folder / "startup_hold.txt")
        # the hold's own window: from enable until bias_fast falls at 2.8 us (sim/startup.sp), whose step on
        # the references is a later event, not the hold settling
        keep = t < T_FAST_FALL
        t, vc = t[keep], vc[keep]
        # against vmid's settled value: while vmid itself sags under the filter's load, vctrl follows it
        bad = np.nonzero(np.abs(vc - dc["op_vmid"]) > 0.010)[0]
        name = f"hold_settle_ns_from_{str(start).replace('.', 'v')}"
        if len(bad) and bad[-1] + 1 >= len(t):
            print(f"# {name}: vctrl not within 10 mV of vmid by the end of the run; no figure")
            continue
        tset = float(t[bad[-1] + 1]) if len(bad) else 0.0
        print(f"{name} = {(tset - 10e-9) * 1e9:.4g}")
    return errs


FREF_MID = 153.125e6         # the middle of the reference range, for the sequencer's times


def startup_vco(setup, cal_code):
    """LR-1: the VCO on vbv in the sequencer's order, as the logic times it (rtl/gielo_seq.sv: each tail code
    held 24 ref/2 cycles until one passes the detector's reads, bias_fast high for 96 cycles after vco_en, the
    first search window 16 cycles after it falls); its frequency at the first search window against its settled
    frequency (sim/startup_vco.sp prints startup_vco_freq_err_mhz), and whether the deck's own code is the VCO
    bench's calibration cal_code (startup_cal_code_match, 1 if so)."""
    cyc = 2 / FREF_MID
    tvco = 1e-9
    folder = setup.provision(setup.dir / "startup_vco")
    text = g.deck("startup_vco.sp", tcyc=f"{cyc:.6e}", tstep=f"{24 * cyc:.6e}",
                  tff=f"{tvco + 96 * cyc:.6e}", twin=f"{tvco + (96 + 16) * cyc:.6e}")
    t0 = time.time()
    f = g.run_ngspice(text, folder, "startup_vco")
    for k in ("startup_vco_freq_err_mhz", "startup_vco_code"):
        if k not in f:
            raise g.BenchError(f"{folder}: startup_vco.sp printed no {k}")
    f["startup_cal_code_match"] = int(f["startup_vco_code"] == cal_code)
    f["startup_vco_wall_s"] = time.time() - t0
    return f


# the PFD's deck is a bench of its own (sim/pfd.py)
BLOCK_DECKS = [("cp", "cp_tb.sp"), ("cp", "cp_bias_tb.sp"), ("ldo", "ldo_tb.sp"), ("pkdet", "pkdet_tb.sp"),
               ("lf", "lf_tb.sp")]


def block_deck(setup, name):
    """One block deck in its own run folder: its figures."""
    folder = setup.provision(setup.dir / Path(name).stem)
    f = g.run_ngspice((g.ROOT / "sim" / name).read_text(), folder, Path(name).stem)
    if not f:
        raise g.BenchError(f"{folder}: {name} printed no figure")
    return f


def cell_figures(cell, figs):
    """A deck's figures under its cell's prefix, printed."""
    out = {}
    for k, val in figs.items():
        key = k if k.startswith(cell + "_") else f"{cell}_{k}"
        out[key] = val
        print(f"{key} = {val:.5g}")
    return out


def block_decks(setup):
    """The pump, LDO, detector and filter benches at this corner (the decks their designers wrote), figures
    prefixed by the cell."""
    got = {}

    # the decks are independent: all side by side, a run folder each, figures printed in a fixed order.  The
    # pkdet deck on the bias cell is the longest (about 6 CPU minutes), so none waits for a free worker
    with ThreadPoolExecutor(max_workers=len(BLOCK_DECKS)) as ex:
        results = list(ex.map(lambda deck: block_deck(setup, deck), [deck for _, deck in BLOCK_DECKS]))
    for (cell, _), f in zip(BLOCK_DECKS, results):
        got.update(cell_figures(cell, f))
    return got


def pfd_cases(got):
    """The second review's case 4 and DR-4 from the PFD deck's figures: a single error cycle of either direction
    is still flagged at the first two reference rising edges after it, so logic reading perr at every other
    edge (ref/2) sees it whatever its phase; a steady 0.3 ns error never raises perr."""
    need = ["pfd_perr_up1_edge1", "pfd_perr_up1_edge2", "pfd_perr_dn1_edge1", "pfd_perr_dn1_edge2",
            "pfd_perr_p0p3ns_max", "pfd_perr_m0p3ns_max"]
    miss = [k for k in need if k not in got]
    if miss:
        raise g.BenchError(f"pfd_tb.sp gave no {miss}")
    print(f"perr_caught_min = {min(got[k] for k in need[:4]):.4g}")
    print(f"perr_quiet_max = {max(got[k] for k in need[4:]):.4g}")


def loop_params(blk, pc):
    """The loop's Icp, R, C1, C2 at this corner: Icp the small-signal slope of the pump's charge per cycle at
    its lock offset, beside the pump's DC current (its up and down currents with the bias cell's icp_ref at
    0.65 V, averaged) and the charge table itself; the filter's values from lf_tb.sp."""
    need = ["lf_r_ohm", "lf_c1_f", "lf_c2_f"]
    miss = [k for k in need if k not in blk]
    if miss:
        raise g.BenchError(f"the block decks gave no {miss}")
    return {"icp_a": pc["slope_a"], "icp_dc_a": pc["icp_dc_a"], "r_ohm": blk["lf_r_ohm"], "c1_f": blk["lf_c1_f"],
            "c2_f": blk["lf_c2_f"], "pump_charge": {"offset_s": pc["offset_s"], "charge_c": pc["charge_c"]}}


# the loop rows that bound usable tuning (specification: loop_bw_min, loop_bw_max, phase_margin)
BW_MIN_HZ, BW_MAX_HZ, PM_MIN_DEG = 1.2e6, 3.5e6, 55.0


def tuning_reserve(table, params, points):
    """The tuning reserve (design review SR-5): at each lock point, on the band and code the logic picked, the
    tuning below and above it over which the loop, with the Kvco of each 50 mV segment and the pump's slope,
    still meets the loop rows; the least below and above over every lock point, as (MHz, fref, band)."""
    worst = {}
    for p in points:
        if p["vctrl"] is None:
            continue

        def usable(slopes, fref=p["fref"]):
            ok = []
            for s in slopes:
                if not s > 0:
                    ok.append(False)
                    continue
                lo = pll.Loop(params["icp_a"], params["r_ohm"], params["c1_f"], params["c2_f"], s * 1e6, fref)
                try:
                    bw = lo.bw3db()
                except ValueError:                  # no -3 dB point below fref/2: far past the rows
                    ok.append(False)
                    continue
                ok.append(BW_MIN_HZ <= bw <= BW_MAX_HZ and lo.phase_margin() >= PM_MIN_DEG)
            return np.array(ok, dtype=bool)

        f = table.curve(p["band"], p["tail"]) / 1e9
        below, above, _, _ = vco_bench.reserve(table.v, f, pll.N_DIV * p["fref"] / 1e9, usable)
        for side, r in (("below", below), ("above", above)):
            if r != r:
                raise g.DesignMiss(f"no tuning on band {p['band']} meets the loop rows (fref "
                                   f"{p['fref'] / 1e6:.2f} MHz): no tuning reserve")
            if side not in worst or r < worst[side][0]:
                worst[side] = (r, p["fref"], p["band"])
    return worst


def model(setup, table_path, params, startup_errs):
    """Cold start (the real-number loop with the logic's RTL), the loop rows on the bands that loop's search
    picked, the reference spur and the noise budget."""
    params = dict(params)
    params["rnm"] = rnm_run.rnm_from_startup(startup_errs["vbv0"], startup_errs["vref_ldo"])
    ppath = setup.dir / "loop_params.json"
    ppath.write_text(json.dumps(params, indent=1))
    for k, v in (("loop_icp_ua", params["icp_a"] * 1e6), ("loop_icp_dc_ua", params["icp_dc_a"] * 1e6),
                 ("loop_r_kohm", params["r_ohm"] / 1e3), ("loop_c1_pf", params["c1_f"] * 1e12),
                 ("loop_c2_pf", params["c2_f"] * 1e12)):
        print(f"{k} = {v:.5g}")
    # cold start: exit 2 is a design miss (some reference never locks), 1 an error
    t0 = time.time()
    rdir = setup.dir / "rnm"
    proc = subprocess.run([sys.executable, str(g.ROOT / "model" / "rnm" / "run.py"), "--table", str(table_path),
                           "--params", str(ppath), "--dir", str(rdir)], capture_output=True, text=True,
                          timeout=g.HANG_S)
    (setup.dir / "rnm.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode not in (0, 2):
        raise g.BenchError(f"model/rnm/run.py failed (exit {proc.returncode}, log {setup.dir / 'rnm.log'}):\n"
                           + proc.stderr[-2000:])
    print("\n".join(l for l in proc.stdout.splitlines() if g.FIG.match(l) or l.startswith("#")), flush=True)
    wall("rnm", t0)
    picks = None
    pfile = rdir / "rnm_points.json"
    if pfile.is_file():
        picks = {k: (v["band"], v["tail"]) for k, v in json.loads(pfile.read_text()).items()
                 if v.get("band") is not None}
    # the loop rows over every lock point, on the bands the logic's search picked in the real-number loop
    table = pll.Table.load(str(table_path))
    res = pll.figures(table, params, pll.fref_sweep(), 1, picks)
    if not pll.print_figures(res):
        raise g.DesignMiss("the search's band does not reach 32 fref at fref "
                           + ", ".join(f"{f / 1e6:.2f}" for f in res["no_lock"]) + " MHz: no loop, spur or "
                           "jitter figure")
    try:
        worst = tuning_reserve(table, params, res["points"])
    except g.DesignMiss as e:
        print(f"# tuning reserve: not measured, a design miss: {e}")
    else:
        for side in ("below", "above"):
            r, fref, band = worst[side]
            print(f"reserve_{side}_min_mhz = {r:.4g}")
            print(f"reserve_{side}_worst_fref_mhz = {fref / 1e6:.6g}")
            print(f"reserve_{side}_worst_band = {band}")
        print(f"tuning_reserve_min_mhz = {min(worst['below'][0], worst['above'][0]):.4g}")
    # the spur at the lock point of the largest gain (the largest spur)
    t0 = time.time()
    pts = [p for p in res["points"] if p.get("kvco_hz_per_v")]
    worst = max(pts, key=lambda p: p["kvco_hz_per_v"])
    sp = spur.run(setup, worst["kvco_hz_per_v"], worst["fref"], worst["vctrl"])
    for k, v in sp.items():
        print(f"{k} = {v:.5g}")
    wall("spur", t0)
    # the noise budget (an estimate): every lock point's loop, transistor sources at the least gain
    t0 = time.time()
    lo = pll.Loop(params["icp_a"], params["r_ohm"], params["c1_f"], params["c2_f"], worst["kvco_hz_per_v"],
                  worst["fref"])
    bj = budget.run(setup, lo, table, say=lambda *a: print(*a, flush=True), points=res["points"],
                    pump_on_s=(sp["pump_up_on_ps"] + sp["pump_dn_on_ps"]) / 2e12)
    for k, v in bj.items():
        if isinstance(v, (int, float)):
            print(f"{k} = {v:.5g}")
    wall("budget", t0)


def _wave(path):
    try:
        d = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {path}: {e}")
    return d[:, 0], [d[:, 1], d[:, 3]]
