"""The VCO slice (sim/vco_slice.sp) at many operating points, a worker a run folder, one thread a run.

Used by the VCO bench (sim/vco_bench.py), the drift bench (sim/drift.py) and the loop bench (the preset band).

A reading counts only once settled (Gielo design review, LR-3): frequency within 0.5 MHz and swing within
0.5 % between the last two 2.5 ns windows of the point, the review's 1 MHz and 1 % per 5 ns at the same rate;
otherwise the point runs on, a bounded count of windows, and a point still unsettled gives no figure (state
"unsettled").  Every reading carries the change between its last two windows (df_mhz, dswing_pct).

Cost (LR-5): a tuning curve is one swept transient (`curve`): the oscillator starts once from its operating
point, then vctrl steps through its levels, each held for 0.5 ns and two 2.5 ns windows; a
level that fails the test is rerun alone (`point`), which runs on.  The bias cell's outputs enter as sources at
their DC values (`bias_op`, one operating point a condition), since in lock they sit there and a transient on
the bias cell reads a VCO whose varactor bias relaxes for about 30 us (LR-1).
"""
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import gielo_sim as g

VCTRL = [round(0.30 + 0.05 * k, 2) for k in range(23)]          # 0.30 to 1.40 V in 50 mV steps
VCTRL_FIT = [round(0.30 + 0.10 * k, 2) for k in range(12)]      # 0.30 to 1.40 V in 100 mV steps

WIN = 2.5e-9            # a reading window.  It holds 10 zero crossings down to 4.0 GHz (the dead test's
                        # count), and the slowest band reads 4.26 GHz (ss_hot)
F_TOL_MHZ = 0.5         # settled: frequency within 0.5 MHz between the last two windows
SW_TOL = 0.005          # and swing within 0.5 %
T_START = 100e-9        # a run's first level: the start from a 10 fC kick.  Once the oscillator runs, the
                        # tank's common mode has moved, and the varactor gates (AC-coupled through 0.5 pF
                        # MIMs, biased through 61 kOhm) relax back with tau about 33 ns: at tt band 8 a point
                        # reads 6 MHz high at 20 ns, 1.7 at 60, 0.45 at 100 and 0.05 at 150 ns, while the
                        # two-window test already passes at 30 to 40 ns.  3 tau leaves about 0.4 MHz
T_LEVEL = 5.5e-9        # each later level of a swept run: 0.5 ns for the step, then two windows
T_EDGE = 0.2e-9         # a vctrl step's ramp
T_RUNON = 30e-9         # a point unsettled at its end runs on by up to twelve more windows
DEAD_V = 0.05           # under 50 mV of differential swing, or under 10 zero crossings a window: dead
KICK_LEVEL = 10e-6      # 1 fC kick (10 uA, 100 ps) at each later level: restarts a level after a dead one,
                        # and moves a running tank by about 0.2 % (0.53 pF), inside the 0.5 % test
BIAS_OUTS = ["vref_ldo", "vref_pk", "vbv0", "vbv1", "vbv2", "vbn_cml", "vmid", "icp_ref"]


def workers(share=4):
    """Benches of several corners run side by side under signoff: take 1/share of the cores each
    (GIELO_WORKERS overrides, for a lone run while designing)."""
    if os.environ.get("GIELO_WORKERS"):
        return max(1, int(os.environ["GIELO_WORKERS"]))
    return max(1, (os.cpu_count() or 2) // share)


def bits(code, n):
    return {f"{k}": (code >> k) & 1 for k in range(n)}


# ------------------------------------------------------------------------------------------ conditions

def cond(setup, temp=None, vdd=None):
    """The operating condition of a run: the corner's own, or a temperature and supply that override the
    header's (a later `.temp` and `.param vdd` win in ngspice 45; sim/drift.py moves them)."""
    return (float(setup.corner["temp"]) if temp is None else float(temp),
            setup.vdd if vdd is None else float(vdd))


def _tag(setup, c):
    t, v = c
    own = (float(setup.corner["temp"]), setup.vdd)
    return "" if (abs(t - own[0]) < 1e-9 and abs(v - own[1]) < 1e-9) else f"_T{t:g}_V{v:.3f}"


def _override(setup, c):
    t, v = c
    if not _tag(setup, c):
        return "* the corner's own temperature and supply (header.spice)\n"
    return f"* condition moved from the corner's (drift bench): these lines follow the header and win\n" \
           f".temp {t:g}\n.param vdd={v:.6g}\n"


_BIAS = {}
_LOCK = threading.Lock()


def bias_op(setup, c=None):
    """The bias cell's outputs at their DC values in the slice (bias cell, idle pump, LDO, VCO at band 8,
    tail 1, vctrl 0.36 vdd): {name: volts}.  One operating point a condition, kept for this process only."""
    c = c or cond(setup)
    key = (str(setup.dir), c)
    with _LOCK:
        if key in _BIAS:
            return _BIAS[key]
    folder = setup.provision(setup.dir / "vco" / f"bias_op{_tag(setup, c)}")
    (folder / "override.spice").write_text(_override(setup, c))
    (folder / "bias.spice").write_text(
        "* the bias cell itself, with the idle pump (en and hold low) loading icp_ref and vmid\n"
        "xbias on off vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml 0 bias\n"
        "xcp off vdd18 off vdd18 off off vmid icp_ref vcp vdd18 0 cp\n"
        "cvcp vcp 0 1p\n")
    (folder / "stim.spice").write_text(_stim_const(0.36 * c[1], 1, c[1], 8))
    text = g.deck("vco_slice.sp")
    text = text[:text.index(".tran")] + ".control\nop\n" + "".join(
        f"let op_{k} = v({k})\nprint op_{k}\n" for k in BIAS_OUTS) + ".endc\n.end\n"
    f = g.run_ngspice(text, folder, "vco_bias_op")
    miss = [k for k in BIAS_OUTS if f"op_{k}" not in f]
    if miss:
        raise g.BenchError(f"{folder}: the operating point gave no {miss}")
    out = {k: f[f"op_{k}"] for k in BIAS_OUTS}
    with _LOCK:
        _BIAS[key] = out
    return out


def _bias_sources(b):
    lines = ["* the bias cell's outputs at their DC values (sim/vco_sweep.py bias_op)"]
    lines += [f"vx_{k} {k} 0 {b[k]:.6f}" for k in ("vref_ldo", "vref_pk", "vbv0", "vbv1", "vbv2", "vbn_cml")]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------ stimuli

def _const_src(name, node, val):
    return f"{name} {node} 0 {val:.5g}\n"


def _srcs(levels, ends, vdd):
    """vctrl, the tail bits and the band bits as sources: constants where they do not change, else
    staircases (level k holds until ends[k]; each step ramps over T_EDGE at the start of its level)."""
    def src(name, node, vals):
        if all(abs(x - vals[0]) < 1e-12 for x in vals):
            return _const_src(name, node, vals[0])
        pts = [(0.0, vals[0])]
        for k in range(1, len(vals)):
            if abs(vals[k] - vals[k - 1]) > 1e-12:
                pts += [(ends[k - 1], vals[k - 1]), (ends[k - 1] + T_EDGE, vals[k])]
        return f"{name} {node} 0 {_pwl(pts)}\n"
    out = src("vctl", "vctrl", [lv["vctrl"] for lv in levels])
    for k in (1, 0):
        out += src(f"vt{k}", f"t{k}", [bits(lv["tail"], 2)[str(k)] * vdd for lv in levels])
    for k in (3, 2, 1, 0):
        out += src(f"vb{k}", f"b{k}", [bits(lv["band"], 4)[str(k)] * vdd for lv in levels])
    return out


def _stim_const(vctrl, tail, vdd, band=8):
    return _srcs([{"band": band, "tail": tail, "vctrl": vctrl}], [1.0], vdd)


def _pwl(points):
    """Times on a whole-picosecond grid, so that two sources' corners at one instant are one breakpoint (a
    pair a few 1e-22 s apart stops ngspice with "timestep too small")."""
    return "pwl(" + " ".join(f"{int(round(t * 1e12))}p {v:.6g}" for t, v in points) + ")"


def _kicks(ends):
    pts = [(0.0, 0.0)]
    for e in ends[:-1]:
        a = e + T_EDGE + 50e-12          # clear of the step's own corners
        pts += [(a, 0.0), (a + 10e-12, KICK_LEVEL), (a + 110e-12, KICK_LEVEL), (a + 120e-12, 0.0)]
    return f"ikick_lvl tank_p tank_n {_pwl(pts)}\n" if len(pts) > 1 else ""


# ------------------------------------------------------------------------------------------ one run

def _prepare(setup, c, stim, folder):
    folder = setup.provision(folder)
    (folder / "override.spice").write_text(_override(setup, c))
    (folder / "bias.spice").write_text(_bias_sources(bias_op(setup, c)))
    (folder / "stim.spice").write_text(stim)
    return folder


def _wave(folder, tstop=None):
    wave = folder / "vco_slice.txt"
    try:
        d = np.loadtxt(wave)
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {wave}: {e}")
    if d.ndim != 2 or d.shape[1] != 4 or (tstop is not None and d[-1, 0] < tstop * 0.999):
        raise g.BenchError(f"{wave}: the run did not reach its end")
    if not os.environ.get("GIELO_KEEP_WAVES"):
        wave.unlink()            # several MB a run: the readings are what the benches keep
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3]


def _run(setup, c, stim, tstop, folder):
    """One transient of the slice; returns the waveform (t, vd, iv, ok)."""
    folder = _prepare(setup, c, stim, folder)
    text = g.deck("vco_slice.sp", tstop=f"{tstop:.6e}")
    g.run_ngspice(text, folder, "vco_slice")
    return _wave(folder, tstop)


def window(t, vd, iv, a, b):
    """Frequency (zero crossings), swing (peak of vd, refined by a parabola) and LDO current in [a, b]."""
    i0, i1 = np.searchsorted(t, a), np.searchsorted(t, b, side="right")
    tt, vv = t[i0:i1], vd[i0:i1]
    if len(tt) < 10:
        raise g.BenchError(f"window {a * 1e9:.2f} to {b * 1e9:.2f} ns holds {len(tt)} time points")
    k = int(np.argmax(vv))
    pk = float(vv[k])
    if 0 < k < len(vv) - 1:
        p = np.polyfit(tt[k - 1:k + 2] - tt[k], vv[k - 1:k + 2], 2)
        if p[0] < 0:
            pk = max(pk, float(np.polyval(p, -p[1] / (2 * p[0]))))
    x0, x1 = vv[:-1], vv[1:]
    idx = np.nonzero((x0 < 0) & (x1 >= 0))[0]
    tc = tt[idx] - x0[idx] * (tt[idx + 1] - tt[idx]) / (x1[idx] - x0[idx])
    cur = float(np.trapezoid(iv[i0:i1], tt) / (tt[-1] - tt[0])) * 1e3
    if pk < DEAD_V or len(tc) < 10:
        return {"freq_ghz": float("nan"), "swing_v": pk, "ivco_ma": cur, "dead": True}
    return {"freq_ghz": (len(tc) - 1) / (tc[-1] - tc[0]) / 1e9, "swing_v": pk, "ivco_ma": cur, "dead": False}


def reading(t, vd, iv, end):
    """The LR-3 test on the two windows that end at `end`: a result dict (freq_ghz nan unless "ok")."""
    w1 = window(t, vd, iv, end - 2 * WIN, end - WIN)
    w2 = window(t, vd, iv, end - WIN, end)
    out = {"freq_ghz": w2["freq_ghz"], "swing_v": w2["swing_v"], "ivco_ma": w2["ivco_ma"],
           "t_read_ns": end * 1e9, "df_mhz": float("nan"), "dswing_pct": float("nan")}
    if w2["swing_v"] > 0:
        out["dswing_pct"] = 100 * abs(w2["swing_v"] - w1["swing_v"]) / w2["swing_v"]
    if w1["dead"] and w2["dead"]:
        out["state"] = "dead"
        return out
    if w1["dead"] or w2["dead"]:
        out["state"] = "unsettled"
        out["freq_ghz"] = float("nan")
        return out
    out["df_mhz"] = abs(w2["freq_ghz"] - w1["freq_ghz"]) * 1e3
    ok = out["df_mhz"] <= F_TOL_MHZ and out["dswing_pct"] <= 100 * SW_TOL
    out["state"] = "ok" if ok else "unsettled"
    if not ok:
        out["freq_ghz"] = float("nan")
    return out


def _check_freq(r, where):
    if r["state"] == "ok" and not 3.0 < r["freq_ghz"] < 8.0:
        raise g.BenchError(f"{where}: {r['freq_ghz']:.3f} GHz is no tank frequency")


def _folder(setup, c, name):
    return setup.dir / "vco" / f"{name}{_tag(setup, c)}"


def point(setup, band, tail, vctrl, tstop="100n", temp=None, vdd=None):
    """One operating point from the slice's own start: the two windows ending at tstop (at least T_START);
    if they fail the LR-3 test, the point runs on by up to twelve windows (a rerun T_RUNON longer), and reads the
    first window pair there that passes; still unsettled, it gives no frequency (state "unsettled").
    Returns {band, tail, vctrl, freq_ghz (nan unless settled), swing_v, ivco_ma, df_mhz, dswing_pct, state,
    t_read_ns}."""
    c = cond(setup, temp, vdd)
    t_end = max(_seconds(tstop), T_START)
    base = {"band": band, "tail": tail, "vctrl": vctrl}
    stim = _stim_const(vctrl, tail, c[1], band)
    name = f"p_b{band:02d}_t{tail}_v{vctrl:.4f}"
    t, vd, iv, _ = _run(setup, c, stim, t_end, _folder(setup, c, name))
    r = reading(t, vd, iv, t_end)
    if r["state"] == "unsettled":
        t2 = t_end + T_RUNON
        t, vd, iv, _ = _run(setup, c, stim, t2, _folder(setup, c, name + "_runon"))
        for k in range(1, int(round(T_RUNON / WIN)) + 1):
            r = reading(t, vd, iv, t_end + k * WIN)
            if r["state"] != "unsettled":
                break
    r.update(base)
    _check_freq(r, f"band {band} tail {tail} vctrl {vctrl}")
    return r


def stair(setup, levels, holds, name, temp=None, vdd=None):
    """Levels (dicts of band, tail, vctrl) in one swept transient, level k held holds[k] (the first T_START
    or more: the start), each read from its last two windows; a later level that fails the LR-3 test is
    rerun alone (`point`, which starts from its own operating point and runs on), unless it is dead after a
    dead level of the same band and tail (its 1 fC kick did not start it either).  Returns a list of point
    dicts (key `swept`: read in the swept run)."""
    c = cond(setup, temp, vdd)
    ends = list(np.cumsum(holds))
    stim = _srcs(levels, ends, c[1]) + _kicks(ends)
    t, vd, iv, _ = _run(setup, c, stim, ends[-1], _folder(setup, c, name))
    out = []
    for k, (lv, e) in enumerate(zip(levels, ends)):
        r = reading(t, vd, iv, e)
        r.update(dict(lv, swept=True))
        same = k > 0 and levels[k - 1]["band"] == lv["band"] and levels[k - 1]["tail"] == lv["tail"]
        if k > 0 and r["state"] != "ok" and not (r["state"] == "dead" and same and out[-1]["state"] == "dead"):
            r = point(setup, lv["band"], lv["tail"], lv["vctrl"], temp=temp, vdd=vdd)
            r["swept"] = False
        _check_freq(r, f"band {lv['band']} tail {lv['tail']} vctrl {lv['vctrl']}")
        out.append(r)
    return out


def curve(setup, band, tail, vctrls, temp=None, vdd=None):
    """A tuning curve as one swept transient: vctrl stepped through `vctrls` (the first level T_START long,
    each later one T_LEVEL).  Returns a list of point dicts."""
    levels = [{"band": band, "tail": tail, "vctrl": v} for v in vctrls]
    holds = [T_START] + [T_LEVEL] * (len(vctrls) - 1)
    name = f"c_b{band:02d}_t{tail}_v{vctrls[0]:.3f}_{vctrls[-1]:.3f}_{len(vctrls)}"
    return stair(setup, levels, holds, name, temp, vdd)


T_BAND = 17.5e-9        # the first level after a band switch in a chained run.  The switch moves the tank's
                        # common mode far less than a start does, and its transient decays with about 1.5 ns:
                        # at ss_cold, bands 3 to 4 (three bits move), 1.3 MHz between the windows ending at
                        # 12.5 ns and 0.4 MHz at 15 ns


def curves(setup, pairs, vctrls, chains, temp=None, vdd=None, least_runs=2):
    """Tuning curves of several (band, tail) pairs in swept runs, `chains` of them side by side: each run starts once
    (T_START) and goes through its pairs in turn, vctrl up for one and down for the next, so that no step is
    larger than a level; the first level after a band switch is held T_BAND.  vctrls is one list of levels for
    every pair, or {pair: levels}.  {(band, tail): list of point dicts, in the order of vctrl}."""
    pairs = list(pairs)
    grid = vctrls if isinstance(vctrls, dict) else {p: vctrls for p in pairs}
    # the partition is fixed, whatever the cores: the figures stay the same on any machine, and no chain holds
    # more than eight bands (one chain of all 16 stopped at ss_cold with "timestep too small" at the switch from
    # band 7 to band 8, where all four bank bits move at once)
    nchain = min(len(pairs), max(least_runs, -(-len(pairs) // 8)))
    size = -(-len(pairs) // nchain)
    groups = [pairs[k:k + size] for k in range(0, len(pairs), size)]

    def one(group):
        levels, holds = [], []
        for k, (b, t) in enumerate(group):
            vv = sorted(grid[(b, t)], reverse=k % 2 == 1)
            for j, v in enumerate(vv):
                levels.append({"band": b, "tail": t, "vctrl": v})
                holds.append(T_START if not holds else (T_BAND if j == 0 else T_LEVEL))
        name = "chain_" + "_".join(f"b{b:02d}t{t}" for b, t in group) + f"_{len(levels) // len(group)}"
        return stair(setup, levels, holds, name, temp, vdd)

    out = {}
    with ThreadPoolExecutor(max_workers=max(1, min(chains, len(groups)))) as ex:
        for rows in ex.map(one, groups):
            for r in rows:
                out.setdefault((r["band"], r["tail"]), []).append(r)
    for key in out:
        out[key].sort(key=lambda r: r["vctrl"])
    return out


def tail_steps(setup, band, vctrl, codes=(0, 1, 2, 3), hold=80e-9, temp=None, vdd=None):
    """The tail code stepped at a fixed vctrl in one run (the first code held T_START, each later one `hold`,
    since a tail step moves the tank's common mode and the varactor gates relax again with about 33 ns):
    {code: point dict}."""
    levels = [{"band": band, "tail": k, "vctrl": vctrl} for k in codes]
    holds = [T_START] + [hold] * (len(codes) - 1)
    rows = stair(setup, levels, holds, f"t_b{band:02d}_v{vctrl:.4f}_{''.join(map(str, codes))}", temp, vdd)
    return {r["tail"]: r for r in rows}


def calibrate(setup, band, vctrl, fref=153.125e6, temp=None, vdd=None):
    """The amplitude calibration in the sequencer's order (Gielo architecture, Logic): the slice with the
    transistor pkdet, tail 0 then 1, 2, 3, each held for the detector's own settling, CAL_READS ref/2 cycles at
    fref; amp_ok is watched from CAL_BLANK after each change and the code is the first whose amp_ok rises in its
    hold; the run ends there.  The sequencer's full 24 cycles a code run in the start-up deck
    (sim/startup_vco.sp), whose code the blocks bench holds against this one (startup_cal_code_match).
    Returns {"code": int or None, "per_code": {code: reading of its last two windows}, band, vctrl}."""
    c = cond(setup, temp, vdd)
    key = (str(setup.dir), band, round(vctrl, 6), fref, c)
    with _LOCK:
        if key in _CAL:
            return _CAL[key]
    res = _calibrate(setup, band, vctrl, fref, c)
    with _LOCK:
        _CAL[key] = res
    return res


_CAL = {}
CAL_READS = 18          # the hold in ref/2 cycles, 235 ns at 153.125 MHz.  amp_ok rose at most 211 ns after a
                        # step (ss_hot, band 8, code 1 at 0.769 V, just over its trip; 60 to 64 ns for code 0
                        # at tt and ss_cold).  The sequencer's verdict reads start at 18 cycles, so a longer hold
                        # would keep a code that the logic steps past
CAL_BLANK = 50e-9       # amp_ok is not watched before this.  The trip code's swing needs up to 35 ns after its
                        # step to pass the LR-3 test


def _calibrate(setup, band, vctrl, fref, c):
    hold = CAL_READS * 2 / fref
    ends = [hold * (k + 1) for k in range(4)]
    levels = [{"band": band, "tail": k, "vctrl": vctrl} for k in range(4)]
    tstop = ends[-1] + 1e-9
    folder = _prepare(setup, c, _srcs(levels, ends, c[1]), _folder(setup, c, f"cal_b{band:02d}_v{vctrl:.4f}"))
    text = g.deck("vco_slice.sp", tstop=f"{tstop:.6e}")
    # each hold pauses where amp_ok rises or at its end, 1 ps before the next step; the first rise ends the run
    half = 0.5 * c[1]
    ctl = ["set wr_singlescale", "let code = -1"]
    for k, e in enumerate(ends):
        ctl += ["if code < 0", f"stop when time > {e - hold + CAL_BLANK:.6e} when v(amp_ok) > {half:.4f}",
                f"stop when time > {e - 1e-12:.6e}", "run" if k == 0 else "resume", "delete all",
                "let okv = v(amp_ok)[length(v(amp_ok)) - 1]", f"if okv > {half:.4f}", f"let code = {k}", "end",
                "end"]
    ctl += ["print code", "let vd = v(tank_p) - v(tank_n)", "let iv = i(vimeas)",
            "let ok = v(amp_ok)", "wrdata vco_slice.txt vd iv ok"]
    text = text[:text.index(".control")] + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    f = g.run_ngspice(text, folder, "vco_cal")
    if "code" not in f:
        raise g.BenchError(f"{folder}: the calibration run printed no code")
    t, vd, iv, _ = _wave(folder)
    code = int(f["code"]) if f["code"] >= 0 else None
    per = {}
    for k, e in enumerate(ends):
        end = e if t[-1] >= e * 0.999 else (t[-1] if code == k else None)
        if end is not None and end - k * hold >= 2 * WIN:
            per[k] = reading(t, vd, iv, end)
            per[k].update({"band": band, "tail": k, "vctrl": vctrl})
    return {"code": code, "per_code": per, "band": band, "vctrl": vctrl}


def _seconds(x):
    if isinstance(x, (int, float)):
        return float(x)
    s = str(x).strip().lower()
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    return float(s[:-1]) * scale[s[-1]] if s[-1] in scale else float(s)


# ------------------------------------------------------------------------------------------ many

def sweep(setup, points, share=4, tstop="100n", temp=None, vdd=None):
    """points: list of (band, tail, vctrl); returns the results in the same order.  Points of one band and
    tail code with three or more levels run as one swept transient (`curve`), the rest alone (`point`)."""
    groups = {}
    for i, (b, t, v) in enumerate(points):
        groups.setdefault((b, t), []).append((v, i))
    jobs = []
    for (b, t), lst in groups.items():
        lst.sort()
        if len(lst) >= 3:
            jobs.append(("curve", b, t, lst))
        else:
            jobs += [("point", b, t, [x]) for x in lst]
    res = [None] * len(points)
    # the longest jobs first, so that the pool ends together
    jobs.sort(key=lambda j: -len(j[3]))
    with ThreadPoolExecutor(max_workers=workers(share)) as ex:
        futs = []
        for kind, b, t, lst in jobs:
            if kind == "curve":
                futs.append((ex.submit(curve, setup, b, t, [v for v, _ in lst], temp, vdd), lst))
            else:
                futs.append((ex.submit(point, setup, b, t, lst[0][0], tstop, temp, vdd), lst))
        for fu, lst in futs:
            r = fu.result()
            rows = r if isinstance(r, list) else [r]
            for (v, i), row in zip(lst, rows):
                res[i] = row
    return res
