#!/usr/bin/env python3
"""Gielo's linear loop model and the band search on a VCO table (Gielo architecture, Loop and Logic).

    python3 model/pll.py --table vco_table.json --params loop.json [--fref-step 0.1]

The loop, read like its equations (s = j 2 pi f):

    filter     Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))            [V/A]
    open loop  G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N  e^(-s Tref / 2)               [rad/rad]
    ref to out H(s) = G / (1 + G)          (normalised to 1 at DC; times N for output over reference phase)
    VCO noise  E(s) = 1 / (1 + G)

e^(-s Tref/2) is the PFD's sampling delay of half a reference period.  Kvco is in Hz/V, fref in Hz, and Icp in
A is the small-signal slope of the PFD and pump's charge per reference cycle against the fb - ref offset at the
lock offset (model/check/pump_charge.py), not the pump's DC current (design review CR-1).

`lock_points(table, fref_list)` emulates the logic's band search on the VCO table written by the blocks
bench; `figures(table, params, fref_list)` gives the specification's loop rows (loop_bw_min, loop_bw_max,
phase_margin) over every lock point.  Numpy only.
"""
import argparse
import json
import math
import sys

import numpy as np

N_DIV = 32
WINDOW = 256            # ref/2 cycles of a check window; the count is fb/2 edges in it (256 when on target)
SEARCH_WINDOWS = (128, 128, 128, 256)   # the band search's four steps (rtl/gielo_seq.sv W_SRCH1..3, W_LOG2)
FREF_MIN, FREF_MAX = 150.0e6, 156.25e6


def _bisect(fn, a, b, n=200):
    """Root of fn between a and b (fn(a), fn(b) of opposite sign), bisected on a log scale."""
    fa = fn(a)
    if (fa > 0) == (fn(b) > 0):
        raise ValueError(f"no sign change between {a:g} and {b:g}")
    for _ in range(n):
        m = math.sqrt(a * b)
        fm = fn(m)
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
        if b / a - 1 < 1e-12:
            break
    return math.sqrt(a * b)


class Loop:
    """The linear charge-pump loop at one operating point.

    icp [A], r [ohm], c1, c2 [F], kvco_hz_per_v [Hz/V], fref [Hz], n = 32.  delay [s] is the PFD's sampling
    delay, Tref/2 unless given."""

    def __init__(self, icp, r, c1, c2, kvco_hz_per_v, fref, n=N_DIV, delay=None):
        self.icp, self.r, self.c1, self.c2 = float(icp), float(r), float(c1), float(c2)
        self.kvco, self.fref, self.n = float(kvco_hz_per_v), float(fref), int(n)
        self.delay = 0.5 / self.fref if delay is None else float(delay)
        self.tz = self.r * self.c1                                    # zero  1/(2 pi R C1)
        self.tp = self.r * self.c1 * self.c2 / (self.c1 + self.c2)    # pole  1/(2 pi R C1 C2/(C1+C2))

    def Zf(self, f):
        """Filter impedance [ohm]: pump-noise current to vctrl."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.tz) / (s * (self.c1 + self.c2) * (1 + s * self.tp))

    def G(self, f):
        """Open-loop gain, PFD delay included."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        return (self.icp / (2 * np.pi)) * self.Zf(f) * (2 * np.pi * self.kvco / s) / self.n \
            * np.exp(-s * self.delay)

    def H(self, f):
        """Closed-loop jitter transfer, reference to output, 1 at DC (times N for output over reference)."""
        g = self.G(f)
        return g / (1 + g)

    def E(self, f):
        """VCO-noise transfer to the output: 1 / (1 + G)."""
        return 1 / (1 + self.G(f))

    def pump_to_out(self, f):
        """Output phase [rad] per pump current [A]: 2 pi / Icp (the PFD's gain referred back) times N H."""
        return 2 * np.pi / self.icp * self.n * self.H(f)

    def vctrl_to_out(self, f):
        """Output phase [rad] per volt at vctrl (or on the VCO's control, e.g. through its supply gain):
        2 pi Kvco / s, closed by E."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.kvco / s * self.E(f)

    def unity_gain(self):
        """Unity-gain frequency of G [Hz]."""
        return _bisect(lambda f: abs(self.G(f)) - 1, 1e2, 1e10)

    def phase_margin(self):
        """180 deg + the phase of G at unity gain [deg], computed term by term (no unwrapping)."""
        w = 2 * np.pi * self.unity_gain()
        return math.degrees(math.atan(w * self.tz) - math.atan(w * self.tp) - w * self.delay)

    def _grid(self):
        return np.logspace(2, math.log10(self.fref / 2), 4000)

    def bw3db(self):
        """-3 dB frequency of |H| [Hz]: the first fall below 1/sqrt(2) (past any peaking)."""
        f = self._grid()
        h = np.abs(self.H(f))
        below = np.nonzero(h < 2 ** -0.5)[0]
        if not len(below) or below[0] == 0:
            raise ValueError("no -3 dB point below fref/2")
        i = below[0]
        return _bisect(lambda x: abs(self.H(x)) - 2 ** -0.5, f[i - 1], f[i])

    def peaking_db(self):
        """Largest gain of |H| above 1 [dB] (0 if none)."""
        f = self._grid()
        h = np.abs(self.H(f))
        i = int(np.argmax(h))
        if 0 < i < len(f) - 1:      # refine the peak by golden search on the log grid
            a, b = math.log(f[i - 1]), math.log(f[i + 1])
            for _ in range(80):
                m1, m2 = a + 0.382 * (b - a), a + 0.618 * (b - a)
                if abs(self.H(math.exp(m1))) > abs(self.H(math.exp(m2))):
                    b = m2
                else:
                    a = m1
            hm = abs(self.H(math.exp(0.5 * (a + b))))
        else:
            hm = h[i]
        return max(0.0, 20 * math.log10(hm))

    def freq_step(self, dfref, tstop, dt=0.1e-9):
        """vctrl's change [V] after a reference frequency step of dfref [Hz] at t = 0.  Returns (t, dv)."""
        return self.step(dfref, 0.0, tstop, dt)

    def phase_step(self, tlead, tstop, dt=0.1e-9):
        """vctrl's change [V] after the reference's edges come tlead [s] earlier from t = 0.  Returns (t, dv)."""
        return self.step(0.0, tlead, tstop, dt)

    def step(self, dfref, tlead, tstop, dt=0.1e-9):
        """vctrl's change [V] after a reference step at t = 0, phi_ref = 2 pi (dfref t + fref tlead), the loop
        averaged: pump current (Icp / 2 pi) theta_e(t - delay), theta_e = phi_ref - phi_vco / N,
        d phi_vco / dt = 2 pi Kvco vctrl, the filter solved exactly over each step.  Returns (t, dv)."""
        n = int(round(tstop / dt)) + 1
        t = np.arange(n) * dt
        nd = int(round(self.delay / dt))
        tp = self.tp
        q = d = 0.0          # filter charge and C2-C1 voltage difference (from the locked state)
        ph = 0.0             # VCO phase over N [rad at the reference]
        hist = np.zeros(n)   # theta_e
        dv = np.zeros(n)
        for k in range(1, n):
            te = 2 * np.pi * (dfref * t[k - 1] + self.fref * tlead) - ph
            hist[k - 1] = te
            i = self.icp / (2 * np.pi) * (hist[k - 1 - nd] if k - 1 - nd >= 0 else 0.0)
            v0 = (q + self.c1 * d) / (self.c1 + self.c2)
            dinf = i * tp / self.c2
            q += i * dt
            d = dinf + (d - dinf) * math.exp(-dt / tp)
            v1 = (q + self.c1 * d) / (self.c1 + self.c2)
            ph += 2 * np.pi * self.kvco * 0.5 * (v0 + v1) * dt / self.n
            dv[k] = v1
        return t, dv

    def summary(self):
        return {"unity_gain_mhz": self.unity_gain() / 1e6, "bw3db_mhz": self.bw3db() / 1e6,
                "phase_margin_deg": self.phase_margin(), "peaking_db": self.peaking_db()}


# ---------------------------------------------------------------------------------------------- VCO table

class Table:
    """The VCO table of one corner (written by the blocks bench, vco_table.json).

    freq_ghz[b] is band b's tuning curve at its calibrated tail code tail_per_band[b] (tail_cal where no
    per-band code is given); tail_freq_ghz[b][t] is band b at vmid for tail code t.  A tuning curve at another
    tail code is band b's curve shifted by the difference of the two at vmid."""

    def __init__(self, d):
        self.raw = d
        self.corner = d.get("corner", "?")
        self.vmid = float(d["vmid"])
        self.v = np.asarray(d["vctrl"], dtype=float)
        self.f = np.array([[np.nan if x is None else float(x) for x in row] for row in d["freq_ghz"]]) * 1e9
        self.tail_cal = int(d.get("tail_cal", 0))
        tpb = d.get("tail_per_band") or {}
        self.tail_per_band = [int(tpb.get(str(b), tpb.get(b, self.tail_cal))) for b in range(len(self.f))]
        tf = d.get("tail_freq_ghz") or {}
        self.tail_f = {}
        for b in range(len(self.f)):
            row = tf.get(str(b), tf.get(b))
            if row is not None:
                self.tail_f[b] = [np.nan if x is None else float(x) * 1e9 for x in row]
        fc = d.get("freq_ghz_tail_cal")
        self.f_cal = None if fc is None else \
            np.array([[np.nan if x is None else float(x) for x in row] for row in fc]) * 1e9
        sw = d.get("swing_v")
        self.swing = None if sw is None else np.array([[np.nan if x is None else float(x) for x in r]
                                                       for r in sw])
        self.nband = len(self.f)

    @classmethod
    def load(cls, path):
        with open(path) as fh:
            return cls(json.load(fh))

    def curve(self, band, tail, proxy=True):
        """Band's tuning curve [Hz] over self.v at this tail code: the band's own row at its calibrated code;
        freq_ghz_tail_cal's row at tail_cal where the table has it; else the own row shifted by the band's
        tail pull at vmid (tail_freq_ghz), or with proxy=True by band 8's where the band has none."""
        t0 = self.tail_per_band[band]
        if tail == t0:
            return self.f[band].copy()
        if tail == self.tail_cal and self.f_cal is not None:
            return self.f_cal[band].copy()
        for b in ([band, 8] if proxy else [band]):
            row = self.tail_f.get(b)
            if row is not None and not np.isnan(row[tail]) and not np.isnan(row[t0]):
                return self.f[band] + (row[tail] - row[t0])
        raise ValueError(f"table has no band {band} tail {tail}")

    def f_at(self, band, tail, v):
        """Frequency [Hz] of band at tail code and vctrl v (linear between the table's points; nan if dead)."""
        if abs(v - self.vmid) < 1e-9 and band in self.tail_f and not np.isnan(self.tail_f[band][tail]):
            return self.tail_f[band][tail]          # measured at vmid
        c = self.curve(band, tail)
        return float(np.interp(v, self.v, c)) if not np.isnan(np.interp(v, self.v, c)) else float("nan")

    def kvco(self, band, tail, v):
        """dF/dvctrl [Hz/V] at v: central differences of the table, linear between its points."""
        c = self.curve(band, tail)
        return float(np.interp(v, self.v, np.gradient(c, self.v)))


def count(f_vco, fref, phase=0.5, window=WINDOW):
    """fb/2 edges in a window of `window` ref/2 cycles: window f_vco / (N fref), quantised (phase 0.5:
    rounded)."""
    return int(math.floor(window * f_vco / (N_DIV * fref) + phase))


def search(table, fref, check_counts=1, phase=0.5):
    """The logic's band search (Gielo architecture, Logic): returns (band, tail, trace).

    Binary from band 8 at vmid with the first calibration's tail code (tail_cal), its steps counting
    SEARCH_WINDOWS cycles (SR-4): a count above the window's length reads fast, so the band (capacitance) bit
    stays set.  The search ends on the last band that read fast (c); it has counted c+1 too and keeps whichever
    of c and c+1 read nearer, their counts scaled to 256 cycles (c on a tie; the end band at the ends of the
    bank).  The second amplitude calibration sets tail_per_band[band]; one check window there moves the
    band one code towards the target if |count - 256| > check_counts (half a band step, about 1.5 counts)."""
    t = table.tail_cal
    counts = {}
    code = 0
    for bit, window in zip((8, 4, 2, 1), SEARCH_WINDOWS):
        trial = code | bit
        n = count(table.f_at(trial, t, table.vmid), fref, phase, window) * (WINDOW // window)
        counts[trial] = n
        if n > WINDOW:
            code = trial
    c = code
    trace = {"counts": dict(counts), "c": c}
    band = c
    if c + 1 in counts and c in counts:
        band = c if abs(counts[c] - WINDOW) <= abs(counts[c + 1] - WINDOW) else c + 1
    elif c + 1 in counts and c not in counts:     # nothing read fast: band 0 was never counted, keep 0
        band = c
    tail = table.tail_per_band[band]
    n = count(table.f_at(band, tail, table.vmid), fref, phase)
    trace["check_count"] = n
    if n - WINDOW > check_counts and band < table.nband - 1:
        band += 1
    elif WINDOW - n > check_counts and band > 0:
        band -= 1
    trace["band"] = band
    return band, tail, trace


def lock_point(table, band, tail, f_target):
    """vctrl where the band's curve (at tail) meets f_target, and Kvco there; None if it does not within the
    table's range, or meets it on a dead point."""
    c = table.curve(band, tail)
    v = table.v
    for i in range(len(v) - 1):
        a, b = c[i], c[i + 1]
        if np.isnan(a) or np.isnan(b):
            continue
        if (a - f_target) * (b - f_target) <= 0 and a != b:
            vl = v[i] + (f_target - a) * (v[i + 1] - v[i]) / (b - a)
            return float(vl), table.kvco(band, tail, vl)
    return None


def lock_points(table, fref_list, check_counts=1, phase=0.5, picks=None):
    """For each fref: dict(fref, band, tail, vctrl, kvco_hz_per_v, counts) or, where the band does not reach
    N fref, vctrl and kvco None.  The band and tail are the emulated search's, or picks[fref in MHz, 2
    decimals] = (band, tail) where given (the real-number loop's, with the logic's RTL)."""
    if not isinstance(table, Table):
        table = Table(table)
    out = []
    for fref in fref_list:
        band, tail, trace = search(table, fref, check_counts, phase)
        key = f"{fref / 1e6:.2f}"
        src = "search"
        if picks is not None and key in picks:
            band, tail = (int(x) for x in picks[key])
            src = "rnm"
        lp = lock_point(table, band, tail, N_DIV * fref)
        out.append({"fref": float(fref), "band": band, "tail": tail, "c": trace["c"], "from": src,
                    "counts": trace["counts"], "check_count": trace["check_count"],
                    "vctrl": None if lp is None else lp[0], "kvco_hz_per_v": None if lp is None else lp[1]})
    return out


def fref_sweep(step=0.1e6):
    """150.0 to 156.2 MHz in 0.1 MHz steps and the top end, 156.25 MHz (64 points)."""
    n = int(math.floor((FREF_MAX - FREF_MIN) / step + 1e-9))
    fl = [FREF_MIN + i * step for i in range(n + 1)]
    if FREF_MAX - fl[-1] > 1e-3:
        fl.append(FREF_MAX)
    return fl


def loop_at(params, lp):
    return Loop(params["icp_a"], params["r_ohm"], params["c1_f"], params["c2_f"], lp["kvco_hz_per_v"],
                lp["fref"])


def figures(table, loop_params, fref_list=None, check_counts=1, picks=None):
    """The loop rows over every lock point: loop_bw_min_mhz, loop_bw_max_mhz, phase_margin_min_deg, with the
    fref, band and vctrl of each worst case; 'no_lock' lists the frefs whose band does not reach N fref (no
    loop figure may then be claimed over every lock point)."""
    if not isinstance(table, Table):
        table = Table(table)
    fref_list = fref_sweep() if fref_list is None else fref_list
    pts = lock_points(table, fref_list, check_counts, picks=picks)
    good = [p for p in pts if p["vctrl"] is not None]
    res = {"points": pts, "no_lock": [p["fref"] for p in pts if p["vctrl"] is None]}
    if not good:
        return res
    rows = []
    for p in good:
        lp = loop_at(loop_params, p)
        if not p["kvco_hz_per_v"] > 0:          # no gain there (or next to a dead point of the table)
            p.update(bw=float("nan"), pm=float("nan"), peak=float("nan"))
            res["no_lock"].append(p["fref"])
            continue
        p.update(bw=lp.bw3db(), pm=lp.phase_margin(), peak=lp.peaking_db(), fu=lp.unity_gain())
        rows.append(p)
    if not rows:
        return res
    lo = min(rows, key=lambda p: p["bw"])
    hi = max(rows, key=lambda p: p["bw"])
    pm = min(rows, key=lambda p: p["pm"])
    res.update(loop_bw_min_mhz=lo["bw"] / 1e6, loop_bw_max_mhz=hi["bw"] / 1e6,
               phase_margin_min_deg=pm["pm"], peaking_max_db=max(p["peak"] for p in rows),
               bw_min_at=lo, bw_max_at=hi, pm_min_at=pm,
               lock_vctrl_min_v=min(p["vctrl"] for p in rows), lock_vctrl_max_v=max(p["vctrl"] for p in rows),
               kvco_lock_min_mhz_per_v=min(p["kvco_hz_per_v"] for p in rows) / 1e6,
               kvco_lock_max_mhz_per_v=max(p["kvco_hz_per_v"] for p in rows) / 1e6)
    return res


def synthetic_table(corner="synthetic", vmid=0.648, f0_ghz=5.35, step_mhz=56.0, kvco_mhz=100.0,
                    tail_pull_mhz=(30.0, 15.0, 0.0, -10.0), tail_cal=2):
    """A small made-up table for tests: 16 bands step_mhz apart (band 0 fastest), each a tanh-shaped curve
    with Kvco kvco_mhz at vmid, band 8 at vmid = f0_ghz - 8 step; tail code t adds tail_pull_mhz[t]."""
    v = [round(0.30 + 0.05 * i, 3) for i in range(23)]
    vs = 0.45
    fq, sw, iv = [], [], []
    tf = {}
    for b in range(16):
        centre = f0_ghz * 1e3 - step_mhz * b + tail_pull_mhz[tail_cal]
        row = [(centre + kvco_mhz * vs * math.tanh((x - vmid) / vs)) / 1e3 for x in v]
        fq.append(row)
        sw.append([0.85] * 23)
        iv.append([2.2] * 23)
        tf[str(b)] = [(f0_ghz * 1e3 - step_mhz * b + tail_pull_mhz[t]) / 1e3 for t in range(4)]
    return {"corner": corner, "vdd": 1.8, "temp": 27, "vmid": vmid, "tail_cal": tail_cal,
            "tail_per_band": {str(b): tail_cal for b in range(16)}, "vctrl": v, "freq_ghz": fq,
            "swing_v": sw, "ivco_ma": iv, "tail_freq_ghz": tf}


def print_figures(res):
    for p in res["points"]:
        k = p["kvco_hz_per_v"]
        print(f"# fref {p['fref'] / 1e6:.2f} MHz: c {p['c']} band {p['band']} tail {p['tail']} ({p['from']}) "
              f"check {p['check_count']} vctrl {'none' if p['vctrl'] is None else format(p['vctrl'], '.3f')} "
              f"kvco {'none' if k is None else format(k / 1e6, '.1f')} MHz/V"
              + (f" bw {p['bw'] / 1e6:.3f} MHz pm {p['pm']:.2f} deg" if "bw" in p else ""))
    print(f"no_lock_points = {len(res['no_lock'])}")
    if res["no_lock"]:
        return False
    for k in ("loop_bw_min_mhz", "loop_bw_max_mhz", "phase_margin_min_deg", "peaking_max_db",
              "lock_vctrl_min_v", "lock_vctrl_max_v", "kvco_lock_min_mhz_per_v", "kvco_lock_max_mhz_per_v"):
        print(f"{k} = {res[k]:.5g}")
    for k, name in (("bw_min_at", "loop_bw_min"), ("bw_max_at", "loop_bw_max"), ("pm_min_at", "phase_margin")):
        p = res[k]
        print(f"{name}_fref_mhz = {p['fref'] / 1e6:.5g}")
        print(f"{name}_band = {p['band']}")
        print(f"{name}_vctrl_v = {p['vctrl']:.4g}")
    return True


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--table", required=True, help="vco_table.json of one corner")
    ap.add_argument("--params", required=True, help="JSON {icp_a, r_ohm, c1_f, c2_f} at that corner")
    ap.add_argument("--fref-step", type=float, default=0.1, help="MHz")
    ap.add_argument("--check-counts", type=int, default=1)
    ap.add_argument("--picks", default=None, help="rnm_points.json of model/rnm/run.py: the bands and tail codes "
                    "the real-number loop with the logic's RTL settled on, used in place of the emulated search")
    a = ap.parse_args()
    table = Table.load(a.table)
    with open(a.params) as fh:
        params = json.load(fh)
    for k in ("icp_a", "r_ohm", "c1_f", "c2_f"):
        if k not in params:
            raise SystemExit(f"error: {a.params} has no {k}")
    print(f"# linear loop at corner {table.corner}: Icp {params['icp_a'] * 1e6:.1f} uA, R {params['r_ohm'] / 1e3:.2f} "
          f"kOhm, C1 {params['c1_f'] * 1e12:.2f} pF, C2 {params['c2_f'] * 1e12:.3f} pF")
    picks = None
    if a.picks:
        with open(a.picks) as fh:
            picks = {k: (v["band"], v["tail"]) for k, v in json.load(fh).items() if v.get("band") is not None}
    res = figures(table, params, fref_sweep(a.fref_step * 1e6), a.check_counts, picks)
    if not print_figures(res):
        print("error: the search's band does not reach N fref at fref "
              + ", ".join(f"{f / 1e6:.2f}" for f in res["no_lock"]) + " MHz; no loop figure", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
