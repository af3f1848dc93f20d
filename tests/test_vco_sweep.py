"""The VCO slice's readings (sim/vco_sweep.py): frequency and swing of a window, the settled-point test, the reader."""
import os
import unittest
import warnings

import numpy as np

from common import CASES, g, scratch, write_wrdata
import vco_sweep as vs

STEP = 1e-12


def tank(freqs, amps, edges, tstop, current=2.2e-3):
    """A differential tank voltage whose frequency and amplitude hold freqs[k] and amps[k] from edges[k] on,
    phase-continuous, and the LDO's current."""
    t = np.arange(0.0, tstop + STEP / 2, STEP)
    f = np.select([t >= e for e in edges[::-1]], list(freqs[::-1]), freqs[0])
    a = np.select([t >= e for e in edges[::-1]], list(amps[::-1]), amps[0])
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    return t, a * np.sin(phase), np.full_like(t, current)


class Window(unittest.TestCase):
    def test_frequency_swing_current(self):
        t, vd, iv = tank([4.9e9], [0.62], [0.0], 20e-9)
        w = vs.window(t, vd, iv, 10e-9, 12.5e-9)
        self.assertFalse(w["dead"])
        self.assertAlmostEqual(w["freq_ghz"], 4.9, delta=4.9e-5)
        self.assertAlmostEqual(w["swing_v"], 0.62, delta=0.62e-3)
        self.assertAlmostEqual(w["ivco_ma"], 2.2, delta=1e-6)

    def test_other_frequency(self):
        t, vd, iv = tank([4.26e9], [0.3], [0.0], 20e-9)
        self.assertAlmostEqual(vs.window(t, vd, iv, 10e-9, 12.5e-9)["freq_ghz"], 4.26, delta=4.26e-5)

    def test_dead_below_50_mv(self):
        t, vd, iv = tank([4.9e9], [0.04], [0.0], 20e-9)
        w = vs.window(t, vd, iv, 10e-9, 12.5e-9)
        self.assertTrue(w["dead"])
        self.assertTrue(np.isnan(w["freq_ghz"]))

    def test_dead_with_too_few_crossings(self):
        t, vd, iv = tank([3.0e9], [0.6], [0.0], 20e-9)
        self.assertTrue(vs.window(t, vd, iv, 10e-9, 12.5e-9)["dead"])

    def test_empty_window_fails(self):
        t, vd, iv = tank([4.9e9], [0.6], [0.0], 20e-9)
        with self.assertRaises(g.BenchError):
            vs.window(t, vd, iv, 30e-9, 32.5e-9)


class Reading(unittest.TestCase):
    END = 40e-9

    def read(self, freqs, amps):
        t, vd, iv = tank(freqs, amps, [0.0, self.END - vs.WIN], self.END)
        return vs.reading(t, vd, iv, self.END)

    def test_settled(self):
        r = self.read([4.9e9, 4.9e9], [0.6, 0.6])
        self.assertEqual(r["state"], "ok")
        self.assertAlmostEqual(r["freq_ghz"], 4.9, delta=4.9e-5)
        self.assertLess(r["df_mhz"], 0.05)

    def test_frequency_change_inside_the_tolerance(self):
        r = self.read([4.9e9, 4.9003e9], [0.6, 0.6])
        self.assertEqual(r["state"], "ok")
        self.assertAlmostEqual(r["df_mhz"], 0.3, delta=0.05)
        self.assertAlmostEqual(r["freq_ghz"], 4.9003, delta=5e-5)

    def test_frequency_change_outside_the_tolerance(self):
        for f2 in (4.9008e9, 4.8992e9):
            r = self.read([4.9e9, f2], [0.6, 0.6])
            self.assertEqual(r["state"], "unsettled")
            self.assertAlmostEqual(r["df_mhz"], 0.8, delta=0.05)
            self.assertTrue(np.isnan(r["freq_ghz"]))

    def test_swing_change(self):
        r = self.read([4.9e9, 4.9e9], [0.6, 0.604])
        self.assertEqual(r["state"], "unsettled")
        self.assertAlmostEqual(r["dswing_pct"], 100 * 0.004 / 0.604, delta=0.05)
        r = self.read([4.9e9, 4.9e9], [0.6, 0.6018])
        self.assertEqual(r["state"], "ok")
        self.assertAlmostEqual(r["dswing_pct"], 100 * 0.0018 / 0.6018, delta=0.05)

    def test_dead_and_starting(self):
        self.assertEqual(self.read([4.9e9, 4.9e9], [0.01, 0.01])["state"], "dead")
        r = self.read([4.9e9, 4.9e9], [0.01, 0.6])
        self.assertEqual(r["state"], "unsettled")
        self.assertTrue(np.isnan(r["freq_ghz"]))


class Reader(unittest.TestCase):
    def setUp(self):
        os.environ.pop("GIELO_KEEP_WAVES", None)
        self.folder = scratch("vco_sweep_wave")

    def test_reads_four_columns(self):
        t = np.linspace(0, 10e-9, 50)
        write_wrdata(self.folder / "vco_slice.txt", t, [np.sin(t * 1e9), t * 0 + 2e-3, t * 0 + 1.8], single=True)
        got = vs._wave(self.folder, 10e-9)
        self.assertEqual(len(got), 4)
        self.assertAlmostEqual(got[0][-1], 10e-9)
        self.assertAlmostEqual(got[2][3], 2e-3)

    def test_missing(self):
        with self.assertRaises(g.BenchError):
            vs._wave(self.folder, 10e-9)

    def test_garbled(self):
        for case in ("garbled_wave.txt", "uneven_wave.txt", "one_column.txt", "empty.txt"):
            with self.subTest(case=case):
                (self.folder / "vco_slice.txt").write_bytes((CASES / case).read_bytes())
                with self.assertRaises(g.BenchError), warnings.catch_warnings():
                    warnings.simplefilter("ignore")
                    vs._wave(self.folder, 1e-9)

    def test_short_run(self):
        t = np.linspace(0, 8e-9, 50)
        write_wrdata(self.folder / "vco_slice.txt", t, [t, t, t], single=True)
        with self.assertRaises(g.BenchError):
            vs._wave(self.folder, 10e-9)


if __name__ == "__main__":
    unittest.main()
