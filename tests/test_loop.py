"""The loop bench's measurements (sim/loop.py): edges, offsets, the reader, the settle and lock figures."""
import argparse
import contextlib
import io
import unittest
import warnings

import numpy as np

from common import CASES, FakeSetup, clock, figures, g, grid_of, param, patched, pwl, scratch, write_wrdata
import loop
import vco_sweep

FREF = 153.125e6
T = 1 / FREF
RAMP = 30e-12


class Edges(unittest.TestCase):
    def setUp(self):
        self.rises = [1e-9 + k * T for k in range(5)]
        self.falls = [r + 0.4 * T for r in self.rises]
        pts = clock(self.rises, self.falls, 0.0, 1.8, RAMP)
        self.t = grid_of(pts, tstop=6 * T, step=7e-12)
        self.v = pwl(pts, self.t)

    def test_rising(self):
        np.testing.assert_allclose(loop.edges(self.t, self.v, 0.9), self.rises, atol=1e-15)

    def test_falling(self):
        np.testing.assert_allclose(loop.edges(self.t, self.v, 0.9, rising=False), self.falls, atol=1e-15)

    def test_level_moves_the_edge(self):
        # a quarter of the swing is crossed a quarter of the ramp before the middle on a rise
        got = loop.edges(self.t, self.v, 0.45)
        np.testing.assert_allclose(got, np.array(self.rises) - RAMP / 4, atol=1e-15)


class PairOffsets(unittest.TestCase):
    def test_late_and_early(self):
        tr = 1e-9 + T * np.arange(6)
        for lag in (25e-12, -25e-12, 0.3 * T, -0.3 * T):
            with self.subTest(lag=lag):
                np.testing.assert_allclose(loop.pair_offsets(tr, tr + lag), lag, atol=1e-18)

    def test_each_edge_its_own(self):
        tr = 1e-9 + T * np.arange(4)
        off = np.array([40e-12, -5e-12, 12e-12, -30e-12])
        tf = np.sort(tr + off)[::-1]
        np.testing.assert_allclose(loop.pair_offsets(tr, tf), off, atol=1e-18)


class ReadWrdata(unittest.TestCase):
    def setUp(self):
        self.folder = scratch("loop_wrdata")

    def test_reads_pairs(self):
        t = np.linspace(0, 1e-9, 20)
        write_wrdata(self.folder / "w.txt", t, [t * 1, t * 2, t * 3, t * 4])
        tt, cols = loop.read_wrdata(self.folder / "w.txt", 4)
        np.testing.assert_allclose(tt, t)
        np.testing.assert_allclose(cols[2], 3 * t)

    def test_missing(self):
        with self.assertRaises(g.BenchError):
            loop.read_wrdata(self.folder / "none.txt", 4)

    def test_garbled(self):
        for case in ("garbled_wave.txt", "uneven_wave.txt", "one_column.txt", "empty.txt"):
            with self.subTest(case=case), self.assertRaises(g.BenchError), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                loop.read_wrdata(CASES / case, 4)

    def test_wrong_count(self):
        t = np.linspace(0, 1e-9, 20)
        write_wrdata(self.folder / "w.txt", t, [t, t, t])
        with self.assertRaises(g.BenchError):
            loop.read_wrdata(self.folder / "w.txt", 4)


def edge_wave(path, ref_rises, fb_rises, vc, tstop, supply=None):
    """ref and fb clocks (half-period pulses) with the given rising edges, vctrl and the filter node, or the
    supply current, as the loop decks' wrdata writes them."""
    ref = clock(ref_rises, [r + 0.5 * T for r in ref_rises], 0.0, 1.8, RAMP)
    fb = clock(fb_rises, [r + 0.5 * T for r in fb_rises], 0.0, 1.8, RAMP)
    t = grid_of(ref, fb, tstop=tstop, step=20e-12)
    last = np.full_like(t, vc) if supply is None else np.full_like(t, supply)
    write_wrdata(path, t, [pwl(ref, t), pwl(fb, t), np.full_like(t, vc), last])


class LoopBench:
    """loop.run with every ngspice run replaced by waveforms of known edges."""

    TPRE = loop.TPRE
    IDD = -5.5e-3

    def __init__(self, name, settle_offsets, lock_offsets):
        self.setup = FakeSetup(name)
        self.settle_offsets = np.array(settle_offsets)
        self.lock_offsets = np.array(lock_offsets)

    def ngspice(self, text, folder, name, timeout=0, allow_failed_meas=()):
        folder.mkdir(parents=True, exist_ok=True)
        if name == "loop_settle":
            rises = 2e-9 + T * np.arange(len(self.settle_offsets) + 1)
            fbs = rises[:-1] + self.settle_offsets
            edge_wave(folder / "settle_edges.txt", rises, fbs, 0.655, rises[-1] + 0.3 * T)
            return {"settle_lock_ns": 812.0}
        if name == "loop_lock_op":
            return {"tank_cm": 0.74}
        tstop = param(text, "tstop")
        if folder.name.startswith("lock_probe"):
            fbs = 3e-9 + T * np.arange(int((tstop - 3e-9) / T))
            edge_wave(folder / "lock_wave.txt", [], fbs, 0.655, tstop, self.IDD)
            return {}
        t0 = param(text, "tpw") - 5 * T
        rises = t0 + T * np.arange(-3, 10)
        fbs = rises[3:] + self.lock_offsets
        edge_wave(folder / "lock_wave.txt", rises, fbs, 0.655, tstop, self.IDD)
        return {f"ipw_{b}": -self.IDD / len(loop.BLOCKS) for b in loop.BLOCKS}

    def run(self):
        presets = {"band": 7, "tail": 1, "tail_band8": 1, "moved": 0, "seen": {(7, 1): 4.9e9},
                   "cal8": {"per_code": {}}, "cal2": {"per_code": {}}}
        curve = [{"vctrl": v, "freq_ghz": 4.6 + 0.5 * v} for v in vco_sweep.VCTRL_FIT]
        out = io.StringIO()
        say = lambda name, val, fmt=".5g": print(f"{name} = {val:{fmt}}", file=out)
        args = argparse.Namespace(model_check_only=False, settle="1.5u")
        with patched(g, run_ngspice=self.ngspice), \
                patched(loop, presets=lambda setup, fref: presets, model_check=lambda setup: "# model check"), \
                patched(vco_sweep, curve=lambda *a, **k: curve), contextlib.redirect_stdout(out):
            loop.run(args, self.setup, FREF, say)
        return figures(out.getvalue())


class SettleAndLock(unittest.TestCase):
    SETTLE = [1.0e-9 * 0.8 ** k for k in range(24)] + [5e-12, -4e-12, 3e-12, -2e-12]

    def test_figures(self):
        lock = np.array([30, 25, 20, 15, 10, 4, -6, 3, 2, 1]) * 1e-12
        f = LoopBench("loop_figures", self.SETTLE, lock).run()
        self.assertAlmostEqual(f["settle_start_phase_error_ps"], 1000.0, delta=0.01)
        self.assertAlmostEqual(f["settle_phase_error_ps"], 2.0, delta=0.01)
        self.assertAlmostEqual(f["lock_phase_error_ps"], 6.0, delta=0.01)
        for k, o in enumerate(lock):
            self.assertAlmostEqual(f[f"lock_cycle{k}_offset_ps"], o * 1e12, delta=0.01)
        self.assertAlmostEqual(f["power_mw"], 5.5 * 1.8, delta=1e-3)
        self.assertAlmostEqual(f["power_pfd_mw"], 5.5 * 1.8 / len(loop.BLOCKS), delta=1e-3)

    def test_worst_lock_cycle_in_both_orders(self):
        for lock, worst in (([9, 9, 9, 9, 9, 7, 1, 2, 3, 1], 7.0), ([9, 9, 9, 9, 9, 1, 2, 3, 1, -7], 7.0),
                            ([0, 0, 0, 0, 0, 1.5, -0.5, 0.5, 1, 0], 1.5)):
            with self.subTest(lock=lock):
                f = LoopBench("loop_orders", self.SETTLE, np.array(lock) * 1e-12).run()
                self.assertAlmostEqual(f["lock_phase_error_ps"], worst, delta=0.01)

    def test_lock_start_offset(self):
        # the lock run starts its reference the settled offset before the probe's first feedback edge
        bench = LoopBench("loop_start", self.SETTLE, np.zeros(10))
        seen = []
        ngspice = bench.ngspice

        def spy(text, folder, name, **kw):
            if folder.name == "lock":
                seen.append(param(text, "tpw") - 5 * T)
            return ngspice(text, folder, name, **kw)
        bench.ngspice = spy
        bench.run()
        lag = np.mean(self.SETTLE[-4:])
        first = 3e-9 + T * np.ceil((loop.TPRE - 3e-9) / T)
        self.assertAlmostEqual(seen[0], first - lag, delta=0.1e-12)

    def test_no_feedback_edges_fails(self):
        bench = LoopBench("loop_no_fb", self.SETTLE, np.zeros(10))
        ngspice = bench.ngspice

        def flat(text, folder, name, **kw):
            figs = ngspice(text, folder, name, **kw)
            if folder.name == "lock":
                t, cols = loop.read_wrdata(folder / "lock_wave.txt", 4)
                write_wrdata(folder / "lock_wave.txt", t, [cols[0], 0 * t, cols[2], cols[3]])
            return figs
        bench.ngspice = flat
        with self.assertRaises(g.BenchError):
            bench.run()


if __name__ == "__main__":
    unittest.main()
