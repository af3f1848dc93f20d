"""The noise budget's integration and picks (model/budget.py), and the spectrum reader."""
import unittest
import warnings

import numpy as np

from common import CASES, FakeSetup, g, patched, scratch
import budget
import pll

FREF = 153.125e6
W0 = 2 * np.pi * 32 * FREF


def loop(kvco=100e6, fref=FREF):
    return pll.Loop(140e-6, 20e3, 23e-12, 1.15e-12, kvco, fref)


class Integration(unittest.TestCase):
    def test_flat_density(self):
        j = budget.jitter(loop(), {"flat": np.full_like(budget.GRID, 1e-14)}, budget.GRID)
        self.assertAlmostEqual(j["flat"], np.sqrt(1e-14 * (budget.F_HI - budget.F_LO)) / W0, delta=1e-18)

    def test_falling_density(self):
        k = 1e-3
        j = budget.jitter(loop(), {"drift": k / budget.GRID ** 2}, budget.GRID)
        want = np.sqrt(k * (1 / budget.F_LO - 1 / budget.F_HI)) / W0
        self.assertAlmostEqual(j["drift"] / want, 1.0, delta=1e-3)

    def test_band_is_10_khz_to_75_mhz(self):
        self.assertAlmostEqual(budget.GRID[0], 10e3, delta=1e-6)
        self.assertAlmostEqual(budget.GRID[-1], 75e6, delta=1e-3)

    def test_jitter_scales_with_the_root_of_the_density(self):
        a = budget.jitter(loop(), {"x": np.full_like(budget.GRID, 1e-14)}, budget.GRID)["x"]
        b = budget.jitter(loop(), {"x": np.full_like(budget.GRID, 4e-14)}, budget.GRID)["x"]
        self.assertAlmostEqual(b / a, 2.0, delta=1e-9)

    def test_reference_density(self):
        # L = -130 dBc/Hz at 10 kHz, 10 dB a decade down to the -150 dBc/Hz floor; S_phi = 2 L
        self.assertAlmostEqual(budget.ref_phase_noise(10e3), 2 * (1e-13 + 1e-15), delta=1e-20)
        self.assertAlmostEqual(budget.ref_phase_noise(100e6), 2 * (1e-17 + 1e-15), delta=1e-22)


class WorstLockPoint(unittest.TestCase):
    """evaluate(): the lock point of the largest total jitter, fed in either order."""

    def shaped(self, m, lo, temp, f):
        density = 1e-14 * (100e6 / lo.kvco) ** 2
        return {k: np.full_like(f, density) for k in budget.SOURCES}, {}

    def test_both_orders(self):
        loops = [loop(80e6), loop(120e6), loop(100e6)]
        with patched(budget, shaped=self.shaped):
            for order in (loops, loops[::-1]):
                tot, lo, j, sp, fr = budget.evaluate({}, order, 27.0)
                self.assertEqual(lo.kvco, 80e6)
                one = np.sqrt(1e-14 * (100 / 80) ** 2 * (budget.F_HI - budget.F_LO)) / W0
                self.assertAlmostEqual(tot / (one * np.sqrt(len(budget.SOURCES))), 1.0, delta=1e-9)


class Stop(Exception):
    pass


class TransistorLockPoint(unittest.TestCase):
    """run(): the transistor runs take the lock point of the lowest Kvco, fed in either order."""

    def pick(self, points):
        seen = []

        def measure(setup, lp, fref, pump_on_s, say):
            seen.append(lp)
            raise Stop
        with patched(budget, measure=measure), self.assertRaises(Stop):
            budget.run(FakeSetup("budget_pick"), loop(), None, points=points)
        return seen[0]

    def test_lowest_kvco(self):
        pts = [{"fref": 150e6 + k * 1e6, "band": b, "tail": 1, "vctrl": v, "kvco_hz_per_v": kv}
               for k, (b, v, kv) in enumerate([(6, 0.7, 110e6), (7, 1.1, 70e6), (5, 0.5, 130e6)])]
        pts.append({"fref": 156e6, "band": 4, "tail": 1, "vctrl": None, "kvco_hz_per_v": None})
        for order in (pts, pts[::-1]):
            self.assertEqual(self.pick(order)["band"], 7)

    def test_no_lock_point(self):
        pts = [{"fref": 150e6, "band": 4, "tail": 1, "vctrl": None, "kvco_hz_per_v": None}]
        with self.assertRaises(g.DesignMiss):
            budget.run(FakeSetup("budget_none"), loop(), None, points=pts)


class Spectrum(unittest.TestCase):
    def setUp(self):
        self.folder = scratch("budget_spectrum")

    def test_squares_the_density(self):
        f = np.logspace(3, 9, 31)
        np.savetxt(self.folder / "s.txt", np.column_stack([f, 3e-9 * np.ones_like(f)]))
        ff, s = budget._spectrum(self.folder / "s.txt")
        np.testing.assert_allclose(ff, f)
        np.testing.assert_allclose(s, 9e-18)

    def test_missing(self):
        with self.assertRaises(g.BenchError):
            budget._spectrum(self.folder / "none.txt")

    def test_garbled(self):
        for case in ("garbled_wave.txt", "uneven_wave.txt", "one_column.txt", "empty.txt"):
            with self.subTest(case=case), self.assertRaises(g.BenchError), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                budget._spectrum(CASES / case)

    def test_not_a_number(self):
        f = np.logspace(3, 9, 31)
        d = np.column_stack([f, np.ones_like(f)])
        d[7, 1] = np.nan
        np.savetxt(self.folder / "s.txt", d)
        with self.assertRaises(g.BenchError):
            budget._spectrum(self.folder / "s.txt")


if __name__ == "__main__":
    unittest.main()


class IsfReader(unittest.TestCase):
    def test_missing_and_garbled(self):
        lp = {"band": 7, "tail": 1, "vctrl": 0.65}
        for case in ("garbled_wave.txt", "uneven_wave.txt", "one_column.txt", "empty.txt", None):
            def broken(text, folder, deck, **kw):
                if case:
                    (folder / "isf_wave.txt").write_bytes((CASES / case).read_bytes())
                return {}
            with self.subTest(case=case), patched(g, run_ngspice=broken), self.assertRaises(g.BenchError), \
                    warnings.catch_warnings():
                warnings.simplefilter("ignore")
                budget._run_isf(FakeSetup("budget_isf"), "clean", lp, 1.2, 0.0, 0, "1", "20n", 2e-9)
