"""The reference spur (sim/spur.py): the static offset, the ripple's phasor at fref, the spur, the on-times."""
import unittest
import warnings

import numpy as np

from common import CASES, FakeSetup, clock, g, grid_of, param, patched, pwl, write_wrdata
import loop
import spur
import vco_sweep

FREF = 153.125e6
T = 1 / FREF
GAIN = 150e-6            # net charge per cycle per second of fb lag
X0 = 12e-12              # the static offset
RIPPLE = 80e-6           # vctrl's component at fref
UP_PS, DN_PS = 130.0, 95.0


class SpurBench:
    def __init__(self, name, ripple=RIPPLE, phase=0.7, gain=GAIN):
        self.setup = FakeSetup(name)
        self.ripple, self.phase, self.gain = ripple, phase, gain

    def ngspice(self, text, folder, name, timeout=0, allow_failed_meas=()):
        toff, tstop, vlock = param(text, "toff"), param(text, "tstop"), param(text, "vlock")
        edges = spur.T_START + T * np.arange(int((tstop - spur.T_START) / T) + 1)
        up = clock(edges, edges + UP_PS * 1e-12, 0.0, 1.8, 20e-12)
        dn = clock(edges, edges + DN_PS * 1e-12, 0.0, 1.8, 20e-12)
        t = grid_of(up, dn, tstop=tstop, step=5e-12)
        q = self.gain * (toff - X0)
        vc = vlock + self.ripple * np.sin(2 * np.pi * FREF * t + self.phase) + 2e3 * q * t / T
        ref = np.where(((t - spur.T_START) % T) < T / 2, 1.8, 0.0)
        write_wrdata(folder / "spur_wave.txt", t, [ref, vc, np.full_like(t, q * FREF), vc, pwl(up, t), pwl(dn, t)])
        return {}

    def run(self, kvco=120e6):
        with patched(g, run_ngspice=self.ngspice):
            return spur.run(self.setup, kvco, FREF, 0.65)


class Spur(unittest.TestCase):
    def test_known_ripple_and_offset(self):
        r = SpurBench("spur_known").run()
        self.assertAlmostEqual(r["static_offset_ps"], 12.0, delta=1e-3)
        self.assertAlmostEqual(r["vctrl_ripple_fref_uv"], 80.0, delta=1.6)
        self.assertAlmostEqual(r["vctrl_ripple_pp_uv"], 160.0, delta=16.0)
        self.assertAlmostEqual(r["ref_spur_dbc"], 20 * np.log10(120e6 * 80e-6 / (2 * FREF)), delta=0.2)
        self.assertAlmostEqual(r["residual_charge_fc"], 0.0, delta=1e-6)
        self.assertAlmostEqual(r["pump_up_on_ps"], UP_PS, delta=0.01)
        self.assertAlmostEqual(r["pump_dn_on_ps"], DN_PS, delta=0.01)

    def test_spur_follows_gain_and_ripple(self):
        a = SpurBench("spur_scale_a").run(kvco=60e6)["ref_spur_dbc"]
        b = SpurBench("spur_scale_b", ripple=2 * RIPPLE).run(kvco=60e6)["ref_spur_dbc"]
        c = SpurBench("spur_scale_c").run(kvco=120e6)["ref_spur_dbc"]
        self.assertAlmostEqual(b - a, 20 * np.log10(2), delta=0.01)
        self.assertAlmostEqual(c - a, 20 * np.log10(2), delta=0.01)

    def test_ripple_at_any_phase(self):
        # the straight line is fitted alone before the phasor is taken, so part of the sine goes with it
        for phase in (0.0, 0.8, 1.6, 2.4):
            with self.subTest(phase=phase):
                r = SpurBench("spur_phase", phase=phase).run()
                self.assertAlmostEqual(r["vctrl_ripple_fref_uv"], 80.0, delta=0.2)
                self.assertAlmostEqual(r["vctrl_ripple_pp_uv"], 160.0, delta=1.0)

    def test_offset_of_either_sign(self):
        global X0
        saved = X0
        try:
            for x0 in (-40e-12, 55e-12):
                X0 = x0
                with self.subTest(x0=x0):
                    self.assertAlmostEqual(SpurBench("spur_sign").run()["static_offset_ps"], x0 * 1e12, delta=1e-3)
        finally:
            X0 = saved

    def test_falling_charge_fails(self):
        with self.assertRaises(g.BenchError):
            SpurBench("spur_falling", gain=-GAIN).run()

    def test_no_gain_fails(self):
        with self.assertRaises(g.BenchError):
            SpurBench("spur_kvco").run(kvco=0.0)

    def test_garbled_wave_fails(self):
        bench = SpurBench("spur_garbled")
        for case in ("garbled_wave.txt", "uneven_wave.txt", "one_column.txt", "empty.txt"):
            def broken(text, folder, name, **kw):
                (folder / "spur_wave.txt").write_bytes((CASES / case).read_bytes())
                return {}
            with self.subTest(case=case), patched(g, run_ngspice=broken), self.assertRaises(g.BenchError), \
                    warnings.catch_warnings():
                warnings.simplefilter("ignore")
                spur.run(bench.setup, 120e6, FREF, 0.65)

    def test_missing_wave_fails(self):
        with patched(g, run_ngspice=lambda *a, **k: {}), self.assertRaises(g.BenchError):
            spur.run(FakeSetup("spur_missing"), 120e6, FREF, 0.65)


class LockPoint(unittest.TestCase):
    """spur.lock_point, a command-line run's lock point: Kvco from vmid +- 50 mV, the lock voltage on that line."""

    def test_known_line(self):
        setup = FakeSetup("spur_lock_point")
        vmid = round(0.36 * setup.vdd, 3)
        presets = {"band": 6, "tail": 2, "tail_band8": 1, "moved": 0, "seen": {(6, 2): 4.85e9, (8, 1): 4.7e9},
                   "cal8": {}, "cal2": {}}
        sweep = lambda setup, pts: [{"freq_ghz": 4.85 + 0.11 * (v - vmid)} for b, t, v in pts]
        with patched(loop, presets=lambda setup, fref: presets), patched(vco_sweep, sweep=sweep):
            lp = spur.lock_point(setup, FREF)
        self.assertEqual((lp["band"], lp["tail"]), (6, 2))
        self.assertAlmostEqual(lp["kvco_hz_per_v"], 110e6, delta=1e3)
        self.assertAlmostEqual(lp["vctrl"], vmid + (32 * FREF - 4.85e9) / 110e6, delta=1e-5)


if __name__ == "__main__":
    unittest.main()
