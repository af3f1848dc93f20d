"""The supply-ripple bench's measurements (sim/ripple.py): the 1 MHz phasor, peak to peak, the oscillator's
modulation and the worst lane."""
import contextlib
import io
import math
import unittest
import warnings

import numpy as np

from common import CASES, FakeSetup, figures, g, param, patched
import ripple
import vco_sweep as vs

W = 2 * np.pi * ripple.FM


class SineFit(unittest.TestCase):
    def test_phasor_and_sign(self):
        t = np.linspace(0, 1e-6, 4001)
        for a, b in ((3e-12, 0.0), (-2e-12, 1.5e-12), (0.0, -4e-12)):
            with self.subTest(a=a, b=b):
                y = a * np.sin(W * t) + b * np.cos(W * t) + 2e-12 + 5e-6 * t
                fa, fb, rms, _ = ripple.sine_fit(t, y)
                self.assertAlmostEqual(fa, a, delta=1e-16)
                self.assertAlmostEqual(fb, b, delta=1e-16)
                self.assertLess(rms, 1e-17)

    def test_harmonics_kept_apart(self):
        t = np.linspace(0, 1e-6, 4001)
        y = 3e-12 * np.sin(W * t) + 1e-12 * np.sin(2 * W * t + 0.4) + 0.5e-12 * np.cos(3 * W * t)
        fa, fb, _, _ = ripple.sine_fit(t, y, harmonics=3)
        self.assertAlmostEqual(fa, 3e-12, delta=1e-16)
        self.assertAlmostEqual(fb, 0.0, delta=1e-16)


class PeakToPeak(unittest.TestCase):
    def test_sine_on_a_line(self):
        # one ripple period, as the closed-loop check reads it, at several phases of the ripple
        t = np.linspace(0, 1e-6, 4001)
        for phase in (0.0, 0.5, 1.0, 1.57):
            with self.subTest(phase=phase):
                got = ripple.pp(t, 3e-12 * np.sin(W * t + phase) + 7e-6 * t)
                self.assertAlmostEqual(got, 6e-12, delta=0.06e-12)


class Oscillator(unittest.TestCase):
    """osc_path: the tank's crossings displaced by a known a sin + b cos, read back as the phasor a + jb."""

    F0 = 1.2e9

    def run_osc(self, a, b, name):
        setup = FakeSetup(name)

        def ngspice(text, folder, deck, **kw):
            tstop = param(text, "tstop")
            t = np.arange(0.0, tstop + 6e-12, 12e-12)
            x = a * np.sin(W * t) + b * np.cos(W * t)
            vd = 0.8 * np.sin(2 * np.pi * self.F0 * (t - x))
            vv = 1.25 + 4e-3 * np.sin(W * t + 0.3)
            np.savetxt(folder / "ripple_osc.txt", np.column_stack([t, vd, vv]), fmt="%.12e")
            return {}
        taps = {k: complex(0.1, 0.02) for k in ripple.TAPS}
        with patched(g, run_ngspice=ngspice), patched(vs, bias_op=lambda s, c=None: {k: 0.5 for k in ripple.TAPS}):
            return ripple.osc_path(setup, 7, 1, 0.65, taps)

    def test_known_modulation(self):
        for a, b in ((20e-12, -8e-12), (-15e-12, 0.0)):
            with self.subTest(a=a, b=b):
                o = self.run_osc(a, b, "ripple_osc_known")
                self.assertAlmostEqual(o["f0"] / self.F0, 1.0, delta=1e-4)
                self.assertAlmostEqual(o["x"].real, a, delta=0.2e-12)
                self.assertAlmostEqual(o["x"].imag, b, delta=0.2e-12)
                self.assertAlmostEqual(o["df_amp"] / (self.F0 * W * math.hypot(a, b)), 1.0, delta=0.01)
                self.assertAlmostEqual(o["df_phase"], math.atan2(-a, b), delta=0.01)
                self.assertAlmostEqual(o["vdd_vco_amp"], 4e-3, delta=1e-5)

    def test_garbled_wave_fails(self):
        for case in ("garbled_wave.txt", "uneven_wave.txt", "one_column.txt", "empty.txt", None):
            setup = FakeSetup("ripple_osc_garbled")

            def broken(text, folder, deck, **kw):
                if case:
                    (folder / "ripple_osc.txt").write_bytes((CASES / case).read_bytes())
                return {}
            taps = {k: complex(0.1, 0.0) for k in ripple.TAPS}
            with self.subTest(case=case), patched(g, run_ngspice=broken), \
                    patched(vs, bias_op=lambda s, c=None: {k: 0.5 for k in ripple.TAPS}), \
                    self.assertRaises(g.BenchError), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                ripple.osc_path(setup, 7, 1, 0.65, taps)


class FakeLoop:
    def __init__(self, *args):
        pass

    def E(self, f):
        return 0.5

    def H(self, f):
        return 0.4 + 0.3j


class WorstLane(unittest.TestCase):
    """run(): each lane's displacement 2 |E x_osc - H d_fb + d_lane|, the worst of the four."""

    def run_bench(self, lanes):
        setup = FakeSetup("ripple_run")
        delay = dict(zip(["fb"] + ripple.LANES, [2e-12] + lanes))
        taps = {k: complex(0.1, 0.0) for k in ripple.TAPS + ["vmid", "icp_ref", "vdd_vco"]}
        presets = {"band": 7, "tail": 1, "seen": {(7, 1): 4.9e9}}
        lock = {"c": [4.6, 0.5, 0.0], "vlock": 0.6, "kvco_mhz": 100.0, "resid_mhz": 0.1, "rows": []}
        osc = {"f0": 4.9e9, "df_amp": 1e5, "df_phase": 0.0, "x": complex(4e-12, 0.0), "fit_rms": 1e-15,
               "settle_pct": 0.1, "vdd_vco_amp": 1e-3}
        out = io.StringIO()
        with patched(ripple, presets=lambda s, f: presets, short_curve=lambda *a: lock,
                     bias_ripple=lambda s: (taps, 0.6), delay_path=lambda *a: delay,
                     pump_and_filter=lambda s: {"icp_a": 1e-4, "r_ohm": 2e4, "c1_f": 2e-11, "c2_f": 1e-12},
                     osc_path=lambda *a: osc, Loop=FakeLoop), patched(vs, workers=lambda share=4: 2), \
                patched(g, RUNS=[]), contextlib.redirect_stdout(out):
            ripple.run(setup)
        return figures(out.getvalue())

    def expect(self, d_lane):
        return 2 * abs(0.5 * 4e-12 - (0.4 + 0.3j) * 2e-12 + d_lane) * 1e12

    def test_both_orders(self):
        for lanes, worst in (([1e-12, -3e-12, 0.5e-12, 0.0], "i"), ([0.0, 0.5e-12, -3e-12, 1e-12], "qb")):
            with self.subTest(lanes=lanes):
                f = self.run_bench(lanes)
                for ln, d in zip(ripple.LANES, lanes):
                    self.assertAlmostEqual(f[f"supply_jitter_{ln}_pp_ps"], self.expect(d), delta=1e-3)
                self.assertAlmostEqual(f["supply_jitter_pp_ps"], self.expect(lanes[ripple.LANES.index(worst)]),
                                       delta=1e-3)
                self.assertAlmostEqual(f["supply_jitter_pp_ps"], max(self.expect(d) for d in lanes), delta=1e-3)
                self.assertAlmostEqual(f["ripple_osc_pp_ps"], 4.0, delta=1e-3)
                self.assertAlmostEqual(f["ripple_fb_pp_ps"], 2 * 0.5 * 2.0, delta=1e-3)


if __name__ == "__main__":
    unittest.main()


class OtherReaders(unittest.TestCase):
    """The delay runs' and the closed loop's waveforms: missing or garbled, each must fail."""

    CASES_ = ("garbled_wave.txt", "uneven_wave.txt", "one_column.txt", "empty.txt", None)

    def writer(self, case, wave):
        def broken(text, folder, deck, **kw):
            if case:
                (folder / wave).write_bytes((CASES / case).read_bytes())
            return {}
        return broken

    def test_delay_runs(self):
        for case in self.CASES_:
            with self.subTest(case=case), patched(g, run_ngspice=self.writer(case, "ripple_delay.txt")), \
                    self.assertRaises(g.BenchError), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                ripple.delay_path(FakeSetup("ripple_delay_garbled"), 0.6, complex(0.1, 0.0), 1)

    def test_closed_loop_run(self):
        lock = {"c": [4.6, 0.5, 0.0], "vlock": 0.6}
        for case in self.CASES_:
            with self.subTest(case=case), patched(g, run_ngspice=self.writer(case, "ripple_loop.txt")), \
                    self.assertRaises(g.BenchError), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                ripple.loop_run(FakeSetup("ripple_loop_garbled"), "ref", lock)
