"""The model check's measurements (model/check/run.py, model/check/pump_charge.py)."""
import unittest
import warnings

import numpy as np

from common import CASES, ROOT, FakeSetup, g, load, patched, scratch, write_wrdata
import pump_charge

check = load("check_run", ROOT / "model" / "check" / "run.py")

FREF = 153.125e6
T = 1 / FREF


class Rising(unittest.TestCase):
    def test_triangle(self):
        t = np.linspace(0, 4e-9, 4001)
        v = np.abs(((t / 1e-9) % 1.0) - 0.5) * 3.6          # falls to 0 at whole ns, rises from there
        got = check.rising(t, v, 0.9)
        np.testing.assert_allclose(got, 0.75e-9 + 1e-9 * np.arange(4), atol=1e-15)


class ReadWave(unittest.TestCase):
    def setUp(self):
        self.folder = scratch("check_read_wave")

    def test_reads_ref_and_vctrl(self):
        t = np.linspace(0, 3e-9, 3001)
        ref = np.where((t % 1e-9) < 0.5e-9, 1.8, 0.0)
        write_wrdata(self.folder / "step_wave.txt", t, [ref, ref, 0.6 + 0 * t, 0.61 + 0 * t])
        tt, edges, vc = check.read_wave(self.folder / "step_wave.txt", 1.8)
        np.testing.assert_allclose(edges, [1e-9, 2e-9], atol=2e-12)
        self.assertAlmostEqual(vc[10], 0.6)

    def test_missing(self):
        with self.assertRaises(g.BenchError):
            check.read_wave(self.folder / "none.txt", 1.8)

    def test_garbled(self):
        for case in ("garbled_wave.txt", "uneven_wave.txt"):
            with self.subTest(case=case), self.assertRaises(g.BenchError):
                check.read_wave(CASES / case, 1.8)

    def test_wrong_shape(self):
        for case in ("one_column.txt", "empty.txt"):
            with self.subTest(case=case), self.assertRaises(g.BenchError), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                check.read_wave(CASES / case, 1.8)


class CycleMean(unittest.TestCase):
    def test_ripple_averages_out(self):
        t = np.linspace(0, 10 * T, 20001)
        v = 0.6 + 0.01 * np.sin(2 * np.pi * FREF * t) + 0.003 * np.sin(4 * np.pi * FREF * t)
        got = check.cycle_mean(t, v, T * np.arange(10))
        np.testing.assert_allclose(got, 0.6, atol=1e-7)

    def test_ramp(self):
        t = np.linspace(0, 10 * T, 20001)
        e = T * np.arange(10)
        got = check.cycle_mean(t, 0.5 + 1e6 * t, e)
        np.testing.assert_allclose(got, 0.5 + 1e6 * (e[:-1] + T / 2), atol=1e-12)


def staircase(levels, kstep, n):
    """vctrl holding levels[k] over the k-th reference period after the step's edge, 0.6 V before it."""
    edges = 2e-9 + T * np.arange(n)
    pts = [(0.0, 0.6)]
    for k in range(n - 1):
        lv = 0.6 if k < kstep else 0.6 + levels[min(k - kstep, len(levels) - 1)]
        pts += [(edges[k] + 1e-15, lv), (edges[k + 1] - 1e-15, lv)]
    t, v = map(np.array, zip(*pts))
    return t, v, edges


class Compare(unittest.TestCase):
    LEVELS = [1e-3, 3e-3, 5e-3, 4e-3, 3.5e-3]

    def test_known_error_and_peak(self):
        t, vt, edges = staircase(self.LEVELS, 16, 30)
        _, vm, _ = staircase([1.1 * x for x in self.LEVELS], 16, 30)
        r = check.compare(t, edges, vt, t, vm, FREF, 16)
        self.assertAlmostEqual(r["model_error_pct"], 10.0, delta=0.01)
        self.assertAlmostEqual(r["step_peak_mv"], 5.0, delta=1e-3)
        self.assertAlmostEqual(r["model_peak_mv"], 5.5, delta=1e-3)
        self.assertAlmostEqual(r["step_peak_us"], 2.5 * T * 1e6, delta=1e-9)
        self.assertAlmostEqual(r["step_final_mv"], 3.5, delta=1e-3)

    def test_negative_step(self):
        t, vt, edges = staircase([-x for x in self.LEVELS], 16, 30)
        _, vm, _ = staircase([-0.8 * x for x in self.LEVELS], 16, 30)
        r = check.compare(t, edges, vt, t, vm, FREF, 16)
        self.assertAlmostEqual(r["step_peak_mv"], -5.0, delta=1e-3)
        self.assertAlmostEqual(r["model_error_pct"], 20.0, delta=0.01)

    def test_model_error_is_the_worst_period(self):
        t, vt, edges = staircase(self.LEVELS, 16, 30)
        for where in (0, 4):
            with self.subTest(where=where):
                wrong = list(self.LEVELS)
                wrong[where] += 1e-3
                _, vm, _ = staircase(wrong, 16, 30)
                r = check.compare(t, edges, vt, t, vm, FREF, 16)
                self.assertAlmostEqual(r["model_error_pct"], 20.0, delta=0.01)

    def test_no_step_seen(self):
        t, vt, edges = staircase([0.0], 16, 30)
        with self.assertRaises(g.BenchError):
            check.compare(t, edges, vt, t, vt, FREF, 16)

    def test_no_edge_at_the_step(self):
        t, vt, edges = staircase(self.LEVELS, 16, 30)
        with self.assertRaises(g.BenchError):
            check.compare(t, edges + 0.3 * T, vt, t, vt, FREF, 16)


class Crossing(unittest.TestCase):
    XS = [x * 1e-12 for x in (-100, -50, 0, 50, 100)]

    def test_linear(self):
        qs = [150e-6 * (x - 12e-12) for x in self.XS]
        self.assertAlmostEqual(pump_charge.crossing(self.XS, qs), 12e-12, delta=1e-18)

    def test_between_unequal_steps(self):
        xs = [x * 1e-12 for x in (-300, -100, -20, -10, 0, 10, 60, 300)]
        qs = [150e-6 * (x + 14e-12) for x in xs]
        self.assertAlmostEqual(pump_charge.crossing(xs, qs), -14e-12, delta=1e-18)

    def test_falling_charge_fails(self):
        qs = [-150e-6 * (x - 12e-12) for x in self.XS]
        with self.assertRaises(g.DesignMiss):
            pump_charge.crossing(self.XS, qs)

    def test_not_monotonic_fails(self):
        qs = [-5e-15, 1e-15, -1e-15, 4e-15, 9e-15]
        with self.assertRaises(g.DesignMiss):
            pump_charge.crossing(self.XS, qs)

    def test_no_zero_fails(self):
        with self.assertRaises(g.DesignMiss):
            pump_charge.crossing(self.XS, [1e-15, 2e-15, 3e-15, 4e-15, 5e-15])


class Slopes(unittest.TestCase):
    def test_chords_and_small_signal(self):
        xs = [x * 1e-12 for x in (-300, -200) + tuple(range(-110, 111, 10)) + (200, 300)]
        slope = lambda x: 140e-6 if x < 0 else 160e-6
        qs = np.cumsum([0.0] + [slope(0.5 * (a + b)) * (b - a) for a, b in zip(xs[:-1], xs[1:])])
        qs = list(qs - np.interp(5e-12, xs, qs))
        chords, small = pump_charge.slopes(xs, qs, 5e-12)
        self.assertEqual(len(chords), 21)
        self.assertTrue(all(abs(m - 5e-12) <= 100e-12 for m, _ in chords))
        for mid, s in chords:
            self.assertAlmostEqual(s, slope(mid), delta=1e-9)
        self.assertAlmostEqual(small, 160e-6, delta=1e-9)
        _, small = pump_charge.slopes(xs, qs, -5e-12)
        self.assertAlmostEqual(small, 140e-6, delta=1e-9)


class SlopeRatio(unittest.TestCase):
    """pump_charge.measure's worst ratio of chord slope to DC current, with the runs replaced."""

    def measure(self, chord):
        icp = 150e-6

        def charge(setup, folder, vctrl, fref, x, step, edge="pulse"):
            xs = np.arange(-500, 501, 10)
            q = np.concatenate([[0.0], np.cumsum([chord(0.5 * (a + b)) * icp * 10e-12
                                                  for a, b in zip(xs[:-1], xs[1:])])])
            return float(np.interp(x, xs, q) - np.interp(0, xs, q))
        setup = FakeSetup("pump_ratio")
        with patched(pump_charge, run_one=charge, icp_dc=lambda setup, folder: icp):
            return pump_charge.measure(setup, 0.65, FREF, setup.dir, say=lambda line: None)

    def test_worst_in_both_orders(self):
        for low, high, worst in ((0.9, 1.12, 1.12), (1.12, 0.9, 1.12), (0.8, 1.05, 0.8), (1.05, 0.8, 0.8)):
            with self.subTest(low=low, high=high):
                r = self.measure(lambda x: low if x < -40 else (high if x > 40 else 1.0))
                self.assertAlmostEqual(r["ratio_worst"], worst, delta=1e-6)
                self.assertAlmostEqual(r["ratio_min"], min(low, high), delta=1e-6)
                self.assertAlmostEqual(r["ratio_max"], max(low, high), delta=1e-6)
                self.assertAlmostEqual(r["lock_offset_s"], 0.0, delta=1e-18)
                self.assertAlmostEqual(r["slope_a"], 150e-6, delta=1e-9)


if __name__ == "__main__":
    unittest.main()


class ModelWave(unittest.TestCase):
    """The real-number loop's waveform (check.model reads rnm_wave.txt): missing or garbled, each must fail."""

    def test_missing_and_garbled(self):
        fit = {"fref": FREF, "c": [4.6, 0.5, 0.0, 0.0], "vlock": 0.6}
        case_ = {"fref2": FREF, "tlead": 0.0, "tstop": 1e-6}
        for case in ("garbled_wave.txt", "uneven_wave.txt", "one_column.txt", "empty.txt", None):
            folder = scratch("check_model_wave")

            def finished(args, cwd, **kw):
                if case:
                    (cwd / "rnm_wave.txt").write_bytes((CASES / case).read_bytes())
                return type("Done", (), {"returncode": 0, "stdout": "", "stderr": ""})()
            with self.subTest(case=case), patched(check.subprocess, run=finished), \
                    self.assertRaises(g.BenchError), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                check.model("Vcheck_tb", "table.txt", fit, case_, 16, 20e-12, folder)
