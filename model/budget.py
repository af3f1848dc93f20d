#!/usr/bin/env python3
"""Gielo's noise budget: integrated phase jitter, 10 kHz to 75 MHz offset, at the worst lock point (an estimate).

    python3 model/budget.py --corner tt [--table vco_table.json | --lock BAND,TAIL,VCTRL,KVCO_MHZ]
                            [--params loop.json] [--plot doc/phase_noise_tt.png]
    from a bench:  budget.run(setup, loop, table) -> dict     (loop: a pll.Loop; table: a pll.Table or None)

ngspice has no periodic noise analysis, so this is an estimate (Gielo specification, jitter row).  Each source
is a density measured on the transistor cells at one lock point, then shaped by the linear loop of model/pll.py
at every lock point (s = j 2 pi f, Kvco in Hz/V, phases in rad, one-sided densities):

  pump       S_on (A^2/Hz): sim/noise_cp.sp, the pump with its replica and bias, vctrl held at the lock voltage,
             UP and DN both on; in lock they conduct only for the reset pulse, a window w(t) of duty d = t_on fref
             and Fourier coefficients W_k = d sinc(k d), so the current's noise folds:
             S_i,lock(f) = d^2 S_on(f) + 2 sum_k>0 d^2 sinc^2(k d) S_on(k fref) + (1 - d) S_off(f)
             (its flicker stays at d^2; the noise near the harmonics of fref, mostly white, comes down)
             S_phi = |E|^2 (Kvco / f)^2 |Zf|^2 S_i,lock
  filter     S_vR (V^2/Hz), its resistor's noise at vctrl, open circuit (sim/noise_cp.sp):
             S_phi = |E|^2 (Kvco / f)^2 S_vR
  LDO        S_vdd (V^2/Hz) of vdd_vco with the VCO's load (sim/noise_ldo.sp), times the VCO's supply pushing
             Kvdd (Hz/V, a 20 mV step of vdd_vco in the transistor VCO, sim/vco_isf.sp):
             S_phi = |E|^2 (Kvdd / f)^2 S_vdd
  VCO        the ISF Gamma(x) [rad/C] from 24 charge kicks in one transient (sim/vco_isf.sp) and the sources'
             densities S(x, f) at 16 bias points of the cycle (sim/noise_vco.sp: the tank, and an AC-coupled
             core's gates, held at the clean run's voltages; tank_p's and tank_n's sources taken as
             uncorrelated), Hajimiri-Lee:
               white    S_phi = 2 mean_x(Gamma^2 S_w(x)) / (2 pi f)^2 + the coil's loss the same way
               flicker  S_phi = 2 [mean_x(Gamma sqrt(S_fl(x, f)))]^2 / (2 pi f)^2
             (the factor 2: tank_n is tank_p half a cycle later), and the varactor gates' bias noise, which
             moves the frequency as vctrl does: S_phi = Kvco^2 S_vg / f^2; all times |E|^2.
  reference  L = -130 dBc/Hz at 10 kHz falling 10 dB a decade to a -150 dBc/Hz floor (Gielo specification,
             jitter row), S_phi = 2 L N^2 |H|^2.

The loop's Icp is the small-signal slope of the pump's charge per cycle at its lock offset (design review
CR-1), which sets G, H and E; the pump's noise is its own density, measured at its DC bias as above.

Lock points: a table gives every lock point of fref 150 to 156.25 MHz (the model's band search); the default
table is build/blocks/<corner>/vco_table.json when `make blocks` has written it; --lock gives one; else the lock
point at --fref is measured on the VCO slice (sim/spur.py's lock_point, through sim/loop.py's presets).

Jitter: sigma_t^2 = integral of S_phi,out over 10 kHz to 75 MHz / (2 pi 32 fref)^2 (the same in time at the
lane clock).  The dividers, fbbuf, the PFD and the lane buffers are left out of jitter_rms_ps (no periodic
noise analysis for them here); their plan allocations (0.3 ps each for the PFD and dividers, and for the
buffers; Gielo architecture, Budgets) are printed beside it as jitter_with_allocations_ps.  Not captured: the
core's low-frequency noise reaching the frequency through its bias-dependent capacitance (AM-to-FM), beyond
what the held-node densities give through Gamma's mean.
"""
import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
sys.path.insert(0, str(ROOT / "model"))
import gielo_sim as g          # noqa: E402
import pll                     # noqa: E402

KB = 1.380649e-23
F_LO, F_HI = 10e3, 75e6                     # integration band (Gielo specification, jitter row)
ALLOC_PS = {"pfd_dividers": 0.3, "buffers": 0.3}   # plan allocations, not measured here
PLAN = {"icp_a": 140e-6, "r_ohm": 20e3, "c1_f": 23e-12, "c2_f": 1.15e-12}   # Gielo architecture, Loop
QKICK = 10e-15              # ISF kick: 10 fC, about 2 % of the tank's charge swing
NKICK = 24
NPTS = 16                   # bias points of the cycle for the sources' densities
DVDD = 0.02                 # supply step for the pushing
SOURCES = ["vco", "pump", "filter", "ldo", "reference"]


def ref_phase_noise(f):
    """Reference, one-sided S_phi [rad^2/Hz] at the reference: L = 1e-13 (10 kHz / f) + 1e-15."""
    return 2 * (1e-13 * (1e4 / f) + 1e-15)


# ----------------------------------------------------------------------------------------------- transistor runs

def _spectrum(path):
    """An ngspice noise spectrum written by wrdata: frequency and density squared (the file holds V/sqrt(Hz))."""
    try:
        d = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {path}: {e}")
    if d.ndim != 2 or d.shape[1] < 2 or len(d) < 5 or not np.all(np.isfinite(d[:, 1])):
        raise g.BenchError(f"{path}: no usable noise spectrum")
    return d[:, 0], d[:, 1] ** 2


def _loglog(fn, f, s):
    return np.exp(np.interp(np.log(fn), np.log(f), np.log(np.maximum(s, 1e-300))))


def _tie_lf(setup, text):
    m = re.search(r"^\.subckt\s+lf\s+(.*)$", Path(setup.netlist).read_text(), re.M | re.I)
    if not m:
        raise g.BenchError(f"{setup.netlist} has no .subckt lf")
    nets = {"vctrl": "vf", "vss": "0", "hold": "off"}
    ports = m.group(1).split()
    if any(p not in nets for p in ports):
        raise g.BenchError(f"lf has ports {ports}; noise_cp.sp ties only {list(nets)}")
    return text.replace("xlf vf 0 lf", "xlf " + " ".join(nets[p] for p in ports) + " lf")


def run_pump(setup, vlock, fref, on_time=True):
    folder = setup.provision(setup.dir / "budget" / "noise_cp")
    text = g.deck("noise_cp.sp", vlock=f"{vlock:.5f}", fref=fref, pfd_run=int(on_time))
    fig = g.run_ngspice(_tie_lf(setup, text), folder, "noise_cp")
    f, s_on = _spectrum(folder / "cp_on_noise.txt")
    _, s_off = _spectrum(folder / "cp_off_noise.txt")
    fr, s_r = _spectrum(folder / "lf_noise.txt")
    out = {"f": f, "s_on": s_on, "s_off": s_off, "fr": fr, "s_r": s_r, "on_s": None}
    if on_time:
        for k in ("up_on_s", "dn_on_s"):
            if k not in fig:
                raise g.BenchError(f"{folder}/noise_cp.log gave no {k}")
        out["on_s"] = 0.5 * (fig["up_on_s"] + fig["dn_on_s"])
    return out


def run_ldo(setup, iload, tag):
    folder = setup.provision(setup.dir / "budget" / f"noise_ldo_{tag}")
    fig = g.run_ngspice(g.deck("noise_ldo.sp", iload=f"{iload:.5e}"), folder, "noise_ldo")
    if "vdd_vco_v" not in fig:
        raise g.BenchError(f"{folder}/noise_ldo.log gave no vdd_vco_v")
    f, s = _spectrum(folder / "ldo_noise.txt")
    return {"vdd_vco": fig["vdd_vco_v"], "f": f, "s": s}


def _vco_params(lp):
    b, t = lp["band"], lp["tail"]
    return dict(band3=(b >> 3) & 1, band2=(b >> 2) & 1, band1=(b >> 1) & 1, band0=b & 1,
                tail1=(t >> 1) & 1, tail0=t & 1, vctrl=f"{lp['vctrl']:.5f}")


def core_gates(setup):
    """The VCO core's gate nodes that are internal to the cell (an AC-coupled core): the gates of the devices
    whose drain is a tank node, other than the tank nodes and the rails.  The noise deck holds them, with the
    tank, at the voltages the clean run passes through."""
    m = re.search(r"^\.subckt\s+vco\s.*?^\.ends", Path(setup.netlist).read_text(), re.M | re.S | re.I)
    if not m:
        raise g.BenchError(f"{setup.netlist} has no .subckt vco")
    gates = []
    for line in m.group(0).splitlines():
        f = line.split()
        if len(f) >= 6 and f[0].upper().startswith("XM") and "fet" in f[5].lower() and f[1] in ("tank_p", "tank_n"):
            if f[2] not in ("tank_p", "tank_n", "vdd_vco", "vss") and f[2] not in gates:
                gates.append(f[2])
    return gates


# Breakpoints on round times (tstop, the supply step) met 2 ps steps with a time step of 1e-24 s ("timestep too
# small"): every time of the deck is set off the grid by a fraction of a picosecond.
def _run_isf(setup, tag, lp, vddv, qkick, dvdd, tsup, tstop, dtk, gates=()):
    folder = setup.provision(setup.dir / "budget" / f"isf_{tag}")
    text = g.deck("vco_isf.sp", vddv=f"{vddv:.5f}", qkick=f"{qkick:.4e}", tk0="15.0007n",
                  dtk=f"{dtk:.6e}", nk=NKICK, dvdd=dvdd, tsup=tsup, tstop=tstop, **_vco_params(lp))
    extra = "".join(f" v(xvco.{n})" for n in gates)
    for line in ("wrdata isf_wave.txt v(tank_p) v(tank_n) i(vimeas)", ".save v(tank_p) v(tank_n) i(vimeas)"):
        if line not in text:
            raise g.BenchError(f"sim/vco_isf.sp has no line '{line}'")
        text = text.replace(line, line + extra)
    g.run_ngspice(text, folder, "vco_isf")
    try:
        d = np.loadtxt(folder / "isf_wave.txt")
    except (OSError, ValueError) as e:
        raise g.BenchError(f"cannot read {folder}/isf_wave.txt: {e}")
    if d.ndim != 2 or d.shape[1] != 6 + 2 * len(gates) or len(d) < 1000:
        raise g.BenchError(f"{folder}/isf_wave.txt: unexpected shape {d.shape}")
    return {"t": d[:, 0], "vp": d[:, 1], "vn": d[:, 3], "i": d[:, 5],
            "gates": {n: d[:, 7 + 2 * k] for k, n in enumerate(gates)}}


def _rising(t, v):
    a, b = v[:-1], v[1:]
    i = np.nonzero((a < 0) & (b >= 0))[0]
    return t[i] - a[i] * (t[i + 1] - t[i]) / (b[i] - a[i])


def _freq(tc, a, b):
    s = tc[(tc >= a) & (tc <= b)]
    if len(s) < 5:
        raise g.BenchError(f"no oscillation between {a * 1e9:.1f} and {b * 1e9:.1f} ns")
    return (len(s) - 1) / (s[-1] - s[0])


def isf(clean, kick, tk0, dtk, qkick):
    """Each kick's lasting phase shift against the clean run, and the kick's phase in the cycle (x = 0 at
    the rising zero crossing of v(tank_p) - v(tank_n))."""
    tc = _rising(clean["t"], clean["vp"] - clean["vn"])
    tk = _rising(kick["t"], kick["vp"] - kick["vn"])
    n = min(len(tc), len(tk))
    if n < 50 or abs(len(tc) - len(tk)) > 1:
        raise g.BenchError(f"ISF runs: {len(tc)} and {len(tk)} zero crossings, no oscillation to compare")
    tc, tk = tc[:n], tk[:n]
    dt = tk - tc
    if np.max(np.abs(dt)) > 0.25 / _freq(tc, tc[0], tc[-1]):
        raise g.BenchError("ISF runs: the kicked run drifted by more than a quarter period")
    f0 = _freq(tc, tk0 - 5e-9, tk0 + NKICK * dtk)
    xs, gam, traj = [], [], []
    for j in range(NKICK):
        tj = tk0 + j * dtk + 4e-12                   # centre of the kick's charge
        win_b = (tc >= tj - 0.45 * dtk) & (tc < tj - 0.05e-9)
        win_a = (tc >= tj + 0.55 * dtk) & (tc < tj + dtk - 0.05e-9)
        if win_a.sum() < 2 or win_b.sum() < 2:
            raise g.BenchError(f"ISF kick {j}: too few zero crossings around it")
        shift = np.mean(dt[win_a]) - np.mean(dt[win_b])
        k = np.searchsorted(tc, tj) - 1
        per = tc[k + 1] - tc[k]
        xs.append(2 * np.pi * ((tj - tc[k]) / per % 1.0))
        gam.append(-2 * np.pi * f0 * shift / qkick)
        # how settled: the spread of the shift over the window after the kick
        traj.append(float(np.ptp(dt[win_a])))
    return np.array(xs), np.array(gam), f0, float(np.max(traj)), tc


def fourier_fit(x, y, nh=4):
    """Least-squares Fourier series of a periodic function sampled at phases x; returns a callable."""
    cols = [np.ones_like(x)]
    for h in range(1, nh + 1):
        cols += [np.cos(h * x), np.sin(h * x)]
    c, *_ = np.linalg.lstsq(np.array(cols).T, y, rcond=None)

    def ev(xx):
        xx = np.asarray(xx, dtype=float)
        out = c[0] * np.ones_like(xx)
        for h in range(1, nh + 1):
            out = out + c[2 * h - 1] * np.cos(h * xx) + c[2 * h] * np.sin(h * xx)
        return out
    resid = float(np.sqrt(np.mean((np.array(cols).T @ c - y) ** 2)))
    return ev, resid


def bias_points(clean, tc):
    """NPTS points of one late cycle of the clean run: x, v(tank_p), v(tank_n), and the core's internal gates."""
    k = len(tc) - 4
    t0, per = tc[k], tc[k + 1] - tc[k]
    ts = t0 + per * np.arange(NPTS) / NPTS
    vg = {n: np.interp(ts, clean["t"], w) for n, w in clean["gates"].items()}
    return (2 * np.pi * np.arange(NPTS) / NPTS, np.interp(ts, clean["t"], clean["vp"]),
            np.interp(ts, clean["t"], clean["vn"]), vg)


def run_vco_noise(setup, lp, vddv, vp, vn, vcm, vg):
    text = g.deck("noise_vco.sp", vddv=f"{vddv:.5f}", vcm=f"{vcm:.5f}", vtp=f"{vp[0]:.5f}",
                  vtn=f"{vn[0]:.5f}", **_vco_params(lp))
    names = list(vg)
    # an AC-coupled core: its gates held too, at the cycle's values
    hold = "".join(f"vhg{j} xvco.{n} 0 dc {vg[n][0]:.5f}\n" for j, n in enumerate(names))
    text = text.replace(".control\n", hold + ".control\n", 1)
    head, tail = text.split("* POINTS\n", 1)
    block = []
    for k in range(len(vp)):
        block += [f"alter vtp dc={vp[k]:.5f}", f"alter vtn dc={vn[k]:.5f}"]
        block += [f"alter vhg{j} dc={vg[n][k]:.5f}" for j, n in enumerate(names)]
        block += ["noise v(inp) vctl dec 5 10k 10g", f"setplot noise{2 * k + 3}",
                  f"wrdata vco_pt{k}.txt onoise_spectrum", "setplot const"]
    text = head + "\n".join(block) + "\n" + tail[tail.index(".endc"):]
    folder = setup.provision(setup.dir / "budget" / "noise_vco")
    g.run_ngspice(text, folder, "noise_vco")
    fg, sg = _spectrum(folder / "vco_gate_noise.txt")
    pts = [_spectrum(folder / f"vco_pt{k}.txt") for k in range(len(vp))]
    return {"fg": fg, "sg": sg, "f": pts[0][0], "s": np.array([p[1] for p in pts])}


def _si(x):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt]?)", x.strip().lower())
    if not m:
        raise g.BenchError(f"cannot read the value {x!r}")
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * mult


def coil_noise(f0, temp_c):
    """The coil's loss as current noise at f0 [A^2/Hz]: differential (between the ends) and at each end to
    ground, from spice/coil.spice's element values."""
    text = (ROOT / "spice" / "coil.spice").read_text()
    try:
        lc = _si(re.search(r"lcoil=(\S+)", text).group(1))
        rs_expr = re.search(r"rs_coil=\{([^}]*)\}", text).group(1).replace("lcoil", repr(lc))
        if not re.fullmatch(r"[0-9.eE+\-*/() ]+", rs_expr):
            raise ValueError(rs_expr)
        rs = float(eval(rs_expr))
        cox = _si(re.search(r"^Cox1\s+\S+\s+\S+\s+(\S+)", text, re.M).group(1))
        rsub = _si(re.search(r"^Rsub1\s+\S+\s+\S+\s+(\S+)", text, re.M).group(1))
    except (AttributeError, ValueError) as e:
        raise g.BenchError(f"spice/coil.spice: cannot read the coil's values ({e})")
    w = 2 * np.pi * f0
    kt4 = 4 * KB * (273.15 + temp_c)
    return kt4 * (1 / (rs + 1j * w * lc)).real, kt4 * (1 / (rsub + 1 / (1j * w * cox))).real


# ---------------------------------------------------------------------------------------------------- densities

def measure(setup, lp, fref, pump_on_s=None, say=print):
    """All transistor runs at one lock point lp {band, tail, vctrl, kvco_hz_per_v}: the densities of every
    source, free-running, before the loop."""
    t0 = time.time()
    vlock = lp["vctrl"]
    with ThreadPoolExecutor(max_workers=2) as ex:
        fp = ex.submit(run_pump, setup, vlock, fref, pump_on_s is None)
        fl = ex.submit(run_ldo, setup, 2e-3, "first")
        pump, ldo1 = fp.result(), fl.result()
    vddv = ldo1["vdd_vco"]
    f_guess = 32 * fref
    dtk = 10.618 / f_guess                          # kicks 10.618 periods apart: phases spread over the cycle
    tk0 = 15.0007e-9
    tstop = f"{(tk0 + NKICK * dtk + 0.3e-9):.6e}"
    tsup = 30.0011e-9
    gates = core_gates(setup)
    with ThreadPoolExecutor(max_workers=2) as ex:
        fc = ex.submit(_run_isf, setup, "clean", lp, vddv, 0.0, 0, "1", tstop, dtk, gates)
        fk = ex.submit(_run_isf, setup, "kicked", lp, vddv, QKICK, 0, "1", tstop, dtk)
        clean, kick = fc.result(), fk.result()
    x, gam, f0, spread, tc = isf(clean, kick, tk0, dtk, QKICK)
    ivco = float(-np.mean(clean["i"][clean["t"] > tk0]))
    if not 0.3e-3 < abs(ivco) < 10e-3:
        raise g.BenchError(f"VCO current {ivco * 1e3:.3f} mA: no oscillating core")
    ivco = abs(ivco)
    xs, vp, vn, vg = bias_points(clean, tc)
    vcm = float(np.mean(clean["vp"][clean["t"] > tk0]))
    with ThreadPoolExecutor(max_workers=2) as ex:
        fs = ex.submit(_run_isf, setup, "supply", lp, vddv, 0.0, DVDD, f"{tsup:.6e}",
                       f"{tsup + 10.3e-9:.6e}", dtk)

        def ldo_and_vco():
            return run_ldo(setup, ivco, "load"), run_vco_noise(setup, lp, vddv, vp, vn, vcm, vg)
        fn = ex.submit(ldo_and_vco)
        sup = fs.result()
        ldo, vnz = fn.result()
    ts = _rising(sup["t"], sup["vp"] - sup["vn"])
    df_s = _freq(ts, tsup + 1.5e-9, tsup + 9.5e-9) - _freq(ts, tsup - 8e-9, tsup - 0.5e-9)
    df_c = _freq(tc, tsup + 1.5e-9, tsup + 9.5e-9) - _freq(tc, tsup - 8e-9, tsup - 0.5e-9)
    kvdd = (df_s - df_c) / DVDD
    on_s = pump["on_s"] if pump_on_s is None else pump_on_s
    return {"pump": pump, "ldo": ldo, "ldo_first": ldo1, "vddv": vddv, "ivco": ivco, "f0": f0,
            "isf_x": x, "isf_gamma": gam, "isf_spread_s": spread, "pts_x": xs, "pts_vp": vp, "pts_vn": vn,
            "core_gates": gates,
            "vnoise": vnz, "kvdd": kvdd, "on_s": on_s, "wall_s": time.time() - t0, "lp": lp, "fref": fref}


def free_running(m, f, kvco, temp_c):
    """Each source's density before the loop on the grid f: dict of (kind, S) where kind says how the loop
    shapes it: 'phi' (VCO phase, times |E|^2), 'i' (pump current, through Zf), 'v' (voltage at vctrl), 'vdd'."""
    p = m["pump"]
    d = m["on_s"] * m["fref"]
    # i(t) = w(t) n(t), w a pulse train of duty d: S_i(f) = sum_k |W_k|^2 S_on(f - k fref), W_k = d sinc(k d);
    # k = 0 keeps the low-frequency (flicker) noise at d^2, the harmonics fold the noise near k fref down
    k = np.arange(1, int(np.ceil(3 / d)) + 1)
    s_hi = _loglog(k * m["fref"], p["f"], p["s_on"])    # beyond the deck's last frequency: its last value
    s_fold = float(2 * np.sum(d ** 2 * np.sinc(k * d) ** 2 * s_hi))
    s_on = _loglog(f, p["f"], p["s_on"])
    s_off = _loglog(f, p["f"], p["s_off"])
    s_i = d ** 2 * s_on + s_fold + (1 - d) * s_off
    s_w = s_fold / d                                   # the folded part as a white density while on
    s_r = _loglog(f, p["fr"], p["s_r"])
    s_ldo = _loglog(f, m["ldo"]["f"], m["ldo"]["s"])
    # VCO: ISF (Fourier fit of the kicks) at the bias points
    gfit, resid = fourier_fit(m["isf_x"], m["isf_gamma"])
    gx = gfit(m["pts_x"])
    gd2 = np.mean((gfit(m["pts_x"]) - gfit(m["pts_x"] + np.pi)) ** 2)
    vz = m["vnoise"]
    f0 = m["f0"]
    s_w_pts = np.array([_loglog(np.array([f0]), vz["f"], s)[0] for s in vz["s"]])
    s_fl = np.array([np.maximum(_loglog(f, vz["f"], s) - sw, 0) for s, sw in zip(vz["s"], s_w_pts)])
    c_diff, c_end = coil_noise(f0, temp_c)
    w2 = (2 * np.pi * f) ** 2
    vco_white = (2 * np.mean(gx ** 2 * s_w_pts) + gd2 * c_diff + 2 * np.mean(gx ** 2) * c_end) / w2
    vco_flicker = 2 * np.mean(gx[:, None] * np.sqrt(s_fl), axis=0) ** 2 / w2
    s_g = _loglog(f, vz["fg"], vz["sg"])
    vco_gate = kvco ** 2 * s_g / f ** 2
    return {"vco_white": vco_white, "vco_flicker": vco_flicker, "vco_gate": vco_gate,
            "pump_i": s_i, "filter_v": s_r, "ldo_v": s_ldo, "duty": d, "pump_white": s_w,
            "isf_fit_resid": resid, "gamma_rms": float(np.sqrt(np.mean(gfit(np.linspace(0, 2 * np.pi, 256,
                                                                                            endpoint=False)) ** 2))),
            "gamma_dc": float(np.mean(gfit(np.linspace(0, 2 * np.pi, 256, endpoint=False)))),
            "coil_diff": c_diff}


def shaped(m, loop, temp_c, f):
    """Output phase noise by source [rad^2/Hz] at one lock point (its Loop)."""
    kv = loop.kvco
    fr = free_running(m, f, kv, temp_c)
    e2 = np.abs(loop.E(f)) ** 2
    h2 = np.abs(loop.H(f)) ** 2
    z2 = np.abs(loop.Zf(f)) ** 2
    out = {
        "vco": e2 * (fr["vco_white"] + fr["vco_flicker"] + fr["vco_gate"]),
        "pump": e2 * (kv / f) ** 2 * z2 * fr["pump_i"],
        "filter": e2 * (kv / f) ** 2 * fr["filter_v"],
        "ldo": e2 * (m["kvdd"] / f) ** 2 * fr["ldo_v"],
        "reference": loop.n ** 2 * h2 * ref_phase_noise(f),
    }
    return out, fr


def jitter(loop, spectra, f):
    w0 = 2 * np.pi * loop.n * loop.fref
    return {k: float(np.sqrt(np.trapezoid(s, f)) / w0) for k, s in spectra.items()}


GRID = np.logspace(np.log10(F_LO), np.log10(F_HI), 1500)


def evaluate(m, loops, temp_c):
    """Jitter at every lock point; the worst one's figures."""
    rows = []
    for lo in loops:
        sp, fr = shaped(m, lo, temp_c, GRID)
        j = jitter(lo, sp, GRID)
        tot = float(np.sqrt(sum(v ** 2 for v in j.values())))
        rows.append((tot, lo, j, sp, fr))
    return max(rows, key=lambda r: r[0])


def run(setup, loop, table, pump_on_s=None, say=None, points=None):
    """The lead's call.  loop: a pll.Loop (its Icp, R, C1, C2; its Kvco and fref stand for the lock point if
    table is None); table: a pll.Table (every lock point of fref 150 to 156.25 MHz in 0.1 MHz steps, from the
    model's band search), or None.  The transistor runs take the lock point of the lowest Kvco (the VCO's
    noise, the largest share, is least suppressed there); the loop shaping is evaluated at every lock point and
    the worst is reported.  pump_on_s: the pump's on-time in lock (e.g. the spur bench's), else measured here.
    points: the lock points themselves (dicts of fref, band, tail, vctrl, kvco_hz_per_v, as pll.figures gives
    them on the bands the logic picked), instead of the table's own band search."""
    say = say or (lambda *a: None)
    if table is not None or points is not None:
        src = points if points is not None else pll.lock_points(table, pll.fref_sweep())
        pts = [p for p in src if p.get("vctrl") is not None
               and p.get("kvco_hz_per_v") and p["kvco_hz_per_v"] > 0]
        if not pts:
            raise g.DesignMiss("no lock point in the table: no jitter figure")
        lp = min(pts, key=lambda p: p["kvco_hz_per_v"])
        loops = [pll.Loop(loop.icp, loop.r, loop.c1, loop.c2, p["kvco_hz_per_v"], p["fref"]) for p in pts]
    else:
        lp = getattr(loop, "lock_point", None)
        if lp is None:
            raise g.BenchError("budget.run without a table needs loop.lock_point {band, tail, vctrl}")
        loops = [loop]
    m = measure(setup, lp, lp["fref"], pump_on_s, say)
    tot, lo, j, sp, fr = evaluate(m, loops, float(setup.corner["temp"]))
    out = {"jitter_rms_ps": tot * 1e12}
    for k in SOURCES:
        out[f"jitter_{k}_ps"] = j[k] * 1e12
        out[f"jitter_share_{k}_pct"] = 100 * j[k] ** 2 / tot ** 2
    alloc = np.sqrt(sum(v ** 2 for v in ALLOC_PS.values()))
    out["jitter_alloc_dividers_buffers_ps"] = float(alloc)
    out["jitter_with_allocations_ps"] = float(np.sqrt((tot * 1e12) ** 2 + alloc ** 2))
    w0 = 2 * np.pi * lo.n * lo.fref
    out.update({
        "jitter_worst_fref_mhz": lo.fref / 1e6,
        "jitter_worst_kvco_mhz_per_v": lo.kvco / 1e6,
        "jitter_loop_bw_mhz": lo.bw3db() / 1e6,
        "budget_lock_band": lp["band"], "budget_lock_tail": lp["tail"], "budget_lock_vctrl_v": lp["vctrl"],
        "budget_lock_kvco_mhz_per_v": lp["kvco_hz_per_v"] / 1e6,
        "vco_f0_ghz": m["f0"] / 1e9, "vco_current_ma": m["ivco"] * 1e3, "vdd_vco_v": m["vddv"],
        "vco_kvdd_mhz_per_v": m["kvdd"] / 1e6,
        "isf_gamma_rms_rad_per_fc": fr["gamma_rms"] * 1e-15, "isf_gamma_dc_rad_per_fc": fr["gamma_dc"] * 1e-15,
        "isf_fit_resid_rad_per_fc": fr["isf_fit_resid"] * 1e-15, "isf_window_spread_ps": m["isf_spread_s"] * 1e12,
        "pump_duty": fr["duty"], "pump_on_ps": m["on_s"] * 1e12,
        "pump_on_fold_pa_rthz": np.sqrt(fr["pump_white"]) * 1e12,
        "pump_on_1mhz_pa_rthz": float(np.sqrt(_loglog(np.array([1e6]), m["pump"]["f"], m["pump"]["s_on"])[0]) * 1e12),
        "ldo_noise_1mhz_nv_rthz": float(np.sqrt(_loglog(np.array([1e6]), m["ldo"]["f"], m["ldo"]["s"])[0]) * 1e9),
        "filter_noise_1mhz_nv_rthz": float(np.sqrt(_loglog(np.array([1e6]), m["pump"]["fr"],
                                                           m["pump"]["s_r"])[0]) * 1e9),
    })
    # free-running VCO phase noise at 1 MHz (L = S_phi / 2), a check against published LC VCOs
    f1 = np.array([1e6])
    fr1 = free_running(m, f1, lo.kvco, float(setup.corner["temp"]))
    for k in ("vco_white", "vco_flicker", "vco_gate"):
        out[f"{k}_1mhz_dbc"] = float(10 * np.log10(fr1[k][0] / 2))
    out["transistor_wall_s"] = m["wall_s"]
    out["_plot"] = (lo, sp, m, fr, w0)
    write_spectra(setup.dir / "phase_noise.json", out, lo, sp, fr)
    return out


def write_spectra(path, res, lo, sp, fr):
    """Each source's L(f) at the worst lock point, every tenth point of the grid, for the datasheet's plot."""
    pick = slice(None, None, 10)
    db = lambda s: [round(float(x), 2) for x in 10 * np.log10(s[pick] / 2)]
    free = fr["vco_white"] + fr["vco_flicker"] + fr["vco_gate"]
    path.write_text(json.dumps({
        "offset_hz": [float(f"{x:.5g}") for x in GRID[pick]],
        "l_dbc_hz": {**{k: db(sp[k]) for k in SOURCES}, "total": db(sum(sp.values())),
                     "vco_free_running": db(free)},
        "jitter_ps": {k: res[f"jitter_{k}_ps"] for k in SOURCES},
        "jitter_rms_ps": res["jitter_rms_ps"],
        "alloc_ps": ALLOC_PS,
        "jitter_with_allocations_ps": res["jitter_with_allocations_ps"],
        "fref_mhz": lo.fref / 1e6, "kvco_mhz_per_v": lo.kvco / 1e6}))


def plot(path, res, corner, cmd):
    try:
        import matplotlib
    except ModuleNotFoundError:
        sys.exit("error: --plot needs the Python package matplotlib: python3 -m pip install numpy matplotlib")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lo, sp, m, fr, w0 = res["_plot"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    tot = sum(sp.values())
    for k in SOURCES:
        ax.semilogx(GRID, 10 * np.log10(sp[k] / 2), label=f"{k} ({res[f'jitter_{k}_ps']:.3f} ps)")
    ax.semilogx(GRID, 10 * np.log10(tot / 2), "k", lw=2, label=f"total ({res['jitter_rms_ps']:.3f} ps rms)")
    free = fr["vco_white"] + fr["vco_flicker"] + fr["vco_gate"]
    ax.semilogx(GRID, 10 * np.log10(free / 2), "k:", lw=1, label="VCO free-running")
    ax.set_xlabel("offset from 32 fref (Hz)")
    ax.set_ylabel("L(f) at the VCO (dBc/Hz)")
    ax.set_ylim(-170, -70)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"Gielo phase noise by source, {corner}, fref {lo.fref / 1e6:.2f} MHz, Kvco "
                 f"{lo.kvco / 1e6:.0f} MHz/V (estimate)\nmade by: python3 {cmd}", fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--table", default=None, help="the blocks bench's vco_table.json (every lock point); "
                    "default build/blocks/<corner>/vco_table.json when `make blocks` has written it")
    ap.add_argument("--params", default=None, help="JSON {icp_a, r_ohm, c1_f, c2_f}, icp_a the pump's charge slope "
                    "(the blocks bench's loop_params.json); else the plan's values")
    ap.add_argument("--fref", type=float, default=153.125e6, help="without a table: the one lock point's fref")
    ap.add_argument("--lock", default=None, metavar="BAND,TAIL,VCTRL,KVCO_MHZ",
                    help="without a table: the lock point, instead of measuring it on the VCO slice")
    ap.add_argument("--plot", default=None, help="write the phase-noise plot here (PNG)")
    ap.add_argument("--dir", default=None, help="run folder (default build/budget/<corner>)")
    a = ap.parse_args()
    t0 = time.time()
    corner = None if g.os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    setup = g.Setup(corner=corner, folder=None if corner is None else
                    Path(a.dir) if a.dir else ROOT / "build" / "budget" / corner["name"])
    print(f"# noise budget at corner {setup.name} (an estimate: no periodic noise analysis)", flush=True)
    params = PLAN
    if a.params:
        with open(a.params) as fh:
            params = json.load(fh)
    else:
        print("# loop: the plan's Icp, R, C1, C2 (Gielo architecture, Loop)", flush=True)
    auto = ROOT / "build" / "blocks" / setup.name / "vco_table.json"
    if not a.table and not a.lock and corner is not None and auto.is_file():
        a.table = str(auto)
        print(f"# lock points from the blocks bench's table {auto}", flush=True)
    if a.table:
        table = pll.Table.load(a.table)
        loop = pll.Loop(params["icp_a"], params["r_ohm"], params["c1_f"], params["c2_f"], 1e8, a.fref)
    else:
        if a.lock:
            try:
                b_, t_, v_, k_ = a.lock.split(",")
                lp = {"fref": a.fref, "band": int(b_), "tail": int(t_), "vctrl": float(v_),
                      "kvco_hz_per_v": float(k_) * 1e6}
            except ValueError:
                raise g.BenchError(f"--lock {a.lock}: want BAND,TAIL,VCTRL,KVCO_MHZ")
        else:
            import spur
            lp = spur.lock_point(setup, a.fref)
        print(f"# lock point: band {lp['band']}, tail {lp['tail']}, vctrl "
              f"{lp['vctrl']:.3f} V, Kvco {lp['kvco_hz_per_v'] / 1e6:.1f} MHz/V", flush=True)
        table = None
        loop = pll.Loop(params["icp_a"], params["r_ohm"], params["c1_f"], params["c2_f"], lp["kvco_hz_per_v"],
                        a.fref)
        loop.lock_point = lp
    res = run(setup, loop, table)
    for k, v in res.items():
        if not k.startswith("_"):
            print(f"{k} = {v:.5g}")
    if a.plot:
        args, skip = [], False
        for x in sys.argv[1:]:                 # the run folder does not change the figures
            if skip or x == "--dir" or x.startswith("--dir="):
                skip = x == "--dir"
                continue
            args.append(x)
        plot(a.plot, res, setup.name, "model/budget.py " + " ".join(args))
        print(f"# plot: {a.plot}")
    print(f"budget_wall_s = {time.time() - t0:.4g}")


if __name__ == "__main__":
    g.main_guard(main)
