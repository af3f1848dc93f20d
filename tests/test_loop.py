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
    ICP = 68.7e-6            # the biased pump's UP and DN currents, as sim/cp_bias_tb.sp gives them

    def __init__(self, name, settle_offsets, lock_offsets, pump_ua=68.7, charges_fc=None):
        self.setup = FakeSetup(name)
        self.settle_offsets = np.array(settle_offsets)
        self.lock_offsets = np.array(lock_offsets)
        self.pump = pump_ua * 1e-6
        self.charges = np.zeros(10) if charges_fc is None else np.array(charges_fc) * 1e-15

    def ngspice(self, text, folder, name, timeout=0, allow_failed_meas=()):
        folder.mkdir(parents=True, exist_ok=True)
        if name == "loop_settle":
            rises = 2e-9 + T * np.arange(len(self.settle_offsets) + 1)
            fbs = rises[:-1] + self.settle_offsets
            edge_wave(folder / "settle_edges.txt", rises, fbs, 0.655, rises[-1] + 0.3 * T)
            return {"settle_lock_ns": 812.0}
        if name == "loop_lock_op":
            return {"tank_cm": 0.74}
        if name == "cp_bias_tb":
            return {"icp_up_bias_ua_0p65": self.ICP * 1e6, "icp_dn_bias_ua_0p65": -self.ICP * 1e6}
        tstop = param(text, "tstop")
        if folder.name.startswith("lock_probe"):
            fbs = 3e-9 + T * np.arange(int((tstop - 3e-9) / T))
            edge_wave(folder / "lock_wave.txt", [], fbs, 0.655, tstop, self.IDD)
            return {}
        t0 = param(text, "tpw") - 5 * T
        rises = t0 + T * np.arange(-3, 10)
        lag = np.mean(self.settle_offsets[-4:])
        fbs = np.concatenate([rises[:3] + lag, rises[3:] + self.lock_offsets])
        edge_wave(folder / "lock_wave.txt", rises, fbs, 0.655, tstop, self.IDD)

        # UP or DN switch current in a 200 ps pulse at each counted edge, of the cycle's net charge
        t = np.arange(0.0, tstop, 5e-12)
        up, dn = np.zeros_like(t), np.zeros_like(t)
        for r, q in zip(rises[3:], self.charges):
            pulse = (t >= r) & (t < r + 200e-12)
            (up if q > 0 else dn)[pulse] = abs(q) / 200e-12
        write_wrdata(folder / "lock_pump.txt", t, [np.full_like(t, self.pump), np.full_like(t, self.pump),
                                                   -up, dn])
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

    def test_pump_figures(self):
        f = LoopBench("loop_pump", self.SETTLE, np.zeros(10)).run()
        self.assertAlmostEqual(f["lock_pump_up_ua"], 68.7, delta=1e-3)
        self.assertAlmostEqual(f["lock_pump_dn_ua"], 68.7, delta=1e-3)
        self.assertAlmostEqual(f["lock_pump_bias_err_pct"], 0.0, delta=1e-3)
        self.assertAlmostEqual(f["lock_preroll_offset_err_ps"], 0.0, delta=0.01)

    def test_unbiased_pump_fails(self):
        # the pump enabled half a period before the first counted edge drew 36.7 of its 198.5 uA at tt
        for ua in (0.0, 12.0, 64.0, 73.0):
            with self.subTest(pump_ua=ua), self.assertRaisesRegex(g.BenchError, "biased pump"):
                LoopBench("loop_unbiased", self.SETTLE, np.zeros(10), pump_ua=ua).run()

    def test_restoring_cycles(self):
        # 70 uA about a lock offset of 12 ps: net DN charge below it, net UP above it, except a cycle 1 ps above
        lock = np.array([2, 4, 6, 8, 10, 13, 16, 20, 24, 28]) * 1e-12
        charges = 70e-6 * (lock - 12e-12) * 1e15
        charges[5] = -0.02
        f = LoopBench("loop_restoring", self.SETTLE, lock, charges_fc=charges).run()
        self.assertEqual(f["lock_pump_restoring_cycles"], 9)
        self.assertAlmostEqual(f["lock_pump_slope_ua"], 70.0, delta=2.0)
        self.assertAlmostEqual(f["lock_pump_lock_offset_ps"], 12.0, delta=0.5)
        for k, q in enumerate(charges):
            self.assertAlmostEqual(f[f"lock_cycle{k}_pump_fc"], q, delta=0.05 * abs(q))

    def test_preroll_reference_on_probe_edges(self):
        # the pump is on from the operating point in the lock run and off in the probes, and every probe edge
        # before the first counted one gets a reference pulse the settled offset before it
        bench = LoopBench("loop_preroll", self.SETTLE, np.zeros(10))
        decks = {}
        ngspice = bench.ngspice

        def spy(text, folder, name, **kw):
            decks[folder.name] = text
            return ngspice(text, folder, name, **kw)
        bench.ngspice = spy
        bench.run()
        self.assertEqual(param(decks["lock"], "cpen"), 1)
        self.assertEqual(param(decks["lock_probe0"], "cpen"), 0)
        self.assertEqual(param(decks["lock_op"], "cpen"), 0)
        lag = np.mean(self.SETTLE[-4:])
        t0 = param(decks["lock"], "tpw") - 5 * T
        self.assertAlmostEqual(param(decks["lock"], "tref1"), t0, delta=0.01e-12)
        body = decks["lock"].split("vpre rpre 0 pwl(")[1].split(")")[0].replace("+", " ")
        values = body.split()
        times = np.array([float(x) for x in values[0::2]])
        highs = np.array([v == "{vdd}" for v in values[1::2]])
        rising = times[1:][highs[1:] & ~highs[:-1]] - 15e-12
        probe = 3e-9 + T * np.arange(7)
        np.testing.assert_allclose(rising, probe[probe < t0 + lag - 0.5 * T] - lag, atol=0.01e-12)
        self.assertEqual(len(rising), 6)
        self.assertIn("vpre rpre 0 0", decks["lock_probe0"])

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
