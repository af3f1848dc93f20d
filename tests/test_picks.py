"""The worst-of picks: the loop rows over lock points (model/pll.py), the drift cases (sim/drift.py), the VCO
bench's search, reserve and rows (sim/vco_bench.py), the tuning reserve where the loop rows hold (sim/blocks.py)."""
import contextlib
import io
import unittest

import numpy as np

from common import FakeSetup, figures, g, patched
import blocks
import drift
import pll
import vco_bench
import vco_sweep as vs

PARAMS = {"icp_a": 140e-6, "r_ohm": 20e3, "c1_f": 23e-12, "c2_f": 1.15e-12}


class LoopRows(unittest.TestCase):
    def points(self, kvcos):
        return [{"fref": 150e6 + 1e6 * k, "band": 5 + k, "tail": 1, "c": 5 + k, "from": "search", "counts": {},
                 "check_count": 256, "vctrl": 0.5 + 0.1 * k, "kvco_hz_per_v": kv} for k, kv in enumerate(kvcos)]

    def figures(self, pts):
        with patched(pll, lock_points=lambda *a, **k: pts):
            return pll.figures(pll.synthetic_table(), PARAMS, [p["fref"] for p in pts])

    def test_both_orders(self):
        kv = [90e6, 60e6, 140e6, 110e6]
        want = {k: pll.Loop(140e-6, 20e3, 23e-12, 1.15e-12, k, 150e6) for k in kv}
        for pts in (self.points(kv), self.points(kv)[::-1]):
            r = self.figures(pts)
            self.assertEqual(r["bw_min_at"]["kvco_hz_per_v"], 60e6)
            self.assertEqual(r["bw_max_at"]["kvco_hz_per_v"], 140e6)
            pm_worst = min(kv, key=lambda k: pll.Loop(140e-6, 20e3, 23e-12, 1.15e-12, k,
                                                       [p["fref"] for p in pts if p["kvco_hz_per_v"] == k][0])
                           .phase_margin())
            self.assertEqual(r["pm_min_at"]["kvco_hz_per_v"], pm_worst)
            self.assertAlmostEqual(r["loop_bw_min_mhz"], pll.Loop(140e-6, 20e3, 23e-12, 1.15e-12, 60e6,
                                                                  r["bw_min_at"]["fref"]).bw3db() / 1e6, delta=1e-9)
            self.assertLess(r["loop_bw_min_mhz"], r["loop_bw_max_mhz"])
            self.assertAlmostEqual(r["kvco_lock_min_mhz_per_v"], 60.0)
            self.assertAlmostEqual(r["kvco_lock_max_mhz_per_v"], 140.0)
            self.assertAlmostEqual(r["lock_vctrl_min_v"], 0.5)
            self.assertAlmostEqual(r["lock_vctrl_max_v"], 0.8)
        self.assertGreater(want[140e6].bw3db(), 1.5 * want[60e6].bw3db())

    def test_no_gain_is_no_lock(self):
        pts = self.points([90e6, -20e6, 110e6])
        r = self.figures(pts)
        self.assertEqual(r["no_lock"], [151e6])
        self.assertEqual(r["bw_min_at"]["kvco_hz_per_v"], 90e6)
        pts = self.points([90e6, 100e6])
        pts[1]["vctrl"] = pts[1]["kvco_hz_per_v"] = None
        self.assertEqual(self.figures(pts)["no_lock"], [151e6])


def curve(f_at, kvco_mhz, state="ok", swing=0.8):
    """Rows over drift.V_LOCK of a line through f_at (GHz at 0.85 V) with the given slope."""
    return [{"vctrl": v, "freq_ghz": f_at + kvco_mhz * 1e-3 * (v - 0.85), "swing_v": swing + 0.1 * v,
             "state": state} for v in drift.V_LOCK]


class DriftLockAt(unittest.TestCase):
    def test_rising_line(self):
        L = drift.lock_at(curve(4.9, 80.0), 4.9 + 0.08 * 0.2)
        self.assertAlmostEqual(L["vctrl"], 1.05, delta=1e-9)
        self.assertAlmostEqual(L["kvco"], 80.0, delta=1e-6)
        self.assertAlmostEqual(L["seg_kvco"], 80.0, delta=1e-6)
        self.assertAlmostEqual(L["swing"], 0.8 + 0.105, delta=1e-9)

    def test_falling_line(self):
        L = drift.lock_at(curve(4.9, -50.0), 4.9 + 0.05 * 0.3)
        self.assertAlmostEqual(L["vctrl"], 0.55, delta=1e-9)
        self.assertAlmostEqual(L["kvco"], -50.0, delta=1e-6)

    def test_bent_curve(self):
        # slopes 40 then 120 MHz/V either side of a level: the gain is weighted between the central differences
        v = np.array(drift.V_LOCK)
        knee = v[3]
        f = 4.9 + np.where(v < knee, 0.04 * (v - knee), 0.12 * (v - knee))
        rows = [{"vctrl": a, "freq_ghz": b, "swing_v": 0.8, "state": "ok"} for a, b in zip(v, f)]
        L = drift.lock_at(rows, 4.9 + 0.12 * 0.05)
        x = 0.05 / (v[4] - v[3])
        self.assertAlmostEqual(L["vctrl"], knee + 0.05, delta=1e-9)
        self.assertAlmostEqual(L["kvco"], 80.0 + x * 40.0, delta=0.05)
        self.assertAlmostEqual(L["seg_kvco"], 120.0, delta=1e-6)

    def test_unreachable_and_failed(self):
        self.assertIsNone(drift.lock_at(curve(4.9, 80.0), 5.2))
        rows = curve(4.9, 80.0)
        for r in rows[4:6]:
            r["freq_ghz"] = float("nan")
        self.assertIsNone(drift.lock_at(rows, 4.9 + 0.08 * 0.05))

    def test_unsettled_swing_is_no_swing(self):
        L = drift.lock_at(curve(4.9, 80.0, state="unsettled"), 4.9)
        self.assertTrue(np.isnan(L["swing"]))


class DriftWorst(unittest.TestCase):
    """drift.run's worst over the cases, with the calibration and the moved runs replaced."""

    def run_drift(self, kvco_of):
        setup = FakeSetup("drift_worst", temp=-40.0)
        cal = {"tail_cal": 1, "fcal": [], "picks": {150e6: 6, 153.125e6: 6, 156.25e6: 5},
               "codes": {5: 2, 6: 1}, "vmid": 0.648}

        def moved(setup, frozen, temp, vdd, tag):
            k = kvco_of[(temp, round(vdd, 2))]
            return {key: curve(32 * 153.125e6 / 1e9, k, swing=0.7 + 0.1 * (vdd - 1.8) / 0.09) for key in frozen}
        out = io.StringIO()
        with patched(drift, calibrate_at=lambda *a: cal, moved_run=moved), patched(vs, workers=lambda s=4: 2), \
                contextlib.redirect_stdout(out):
            res = drift.run(setup, None)
        return res

    def test_both_orders(self):
        for kv in ({(105.0, 1.8): 45.0, (-40.0, 1.71): 70.0, (-40.0, 1.89): 90.0},
                   {(105.0, 1.8): 90.0, (-40.0, 1.71): 70.0, (-40.0, 1.89): 45.0}):
            with self.subTest(kv=kv):
                r = self.run_drift(kv)
                self.assertEqual(r["drift_cases"], 9)
                self.assertAlmostEqual(r["drift_lock_kvco_min_mhz_per_v"], 45.0, delta=1e-3)
                self.assertAlmostEqual(r["drift_swing_min_v"], 0.6 + 0.085, delta=2e-3)
                self.assertAlmostEqual(r["drift_swing_max_v"], 0.8 + 0.085, delta=2e-3)


class Search(unittest.TestCase):
    FCAL = [5.30 - 0.056 * b for b in range(16)]

    def test_nearer_of_c_and_c_plus_1(self):
        # c = 7 (the last band above the target); band 8 nearer on one side, band 7 on the other
        self.assertEqual(vco_bench.search(self.FCAL, self.FCAL[8] + 0.010), 8)
        self.assertEqual(vco_bench.search(self.FCAL, self.FCAL[8] + 0.046), 7)

    def test_ends_of_the_bank(self):
        self.assertEqual(vco_bench.search(self.FCAL, 6.0), 0)
        self.assertEqual(vco_bench.search(self.FCAL, 4.0), 15)

    def test_dead_band_reads_slow(self):
        f = list(self.FCAL)
        f[8] = float("nan")
        self.assertEqual(vco_bench.search(f, self.FCAL[8] + 0.010), 7)


class Reserve(unittest.TestCase):
    V = np.array(vs.VCTRL)

    def test_line(self):
        f = 4.85 + 0.1 * (self.V - 0.85)
        below, above, vl, kl = vco_bench.reserve(self.V, f, 4.9)
        self.assertAlmostEqual(below, (4.9 - f[0]) * 1e3, delta=1e-6)
        self.assertAlmostEqual(above, (f[-1] - 4.9) * 1e3, delta=1e-6)
        self.assertAlmostEqual(vl, 1.35, delta=1e-9)
        self.assertAlmostEqual(kl, 100.0, delta=1e-6)

    def test_flat_part_ends_the_run(self):
        f = 4.85 + np.where(self.V < 0.6, 0.03 * (self.V - 0.6), 0.1 * (self.V - 0.6))
        below, above, vl, kl = vco_bench.reserve(self.V, f, 4.9)
        self.assertAlmostEqual(below, 50.0, delta=1e-6)
        self.assertAlmostEqual(above, (f[-1] - 4.9) * 1e3, delta=1e-6)

    def test_usable_mask_sets_the_run(self):
        # the loop rows' mask in place of the 60 MHz/V threshold: a 30 MHz/V part below 0.6 V ends the run there
        f = 4.85 + np.where(self.V < 0.6, 0.03 * (self.V - 0.6), 0.1 * (self.V - 0.6))
        below, above, vl, kl = vco_bench.reserve(self.V, f, 4.9, usable=lambda s: s >= 90.0)
        self.assertAlmostEqual(below, 50.0, delta=1e-6)
        below, above, vl, kl = vco_bench.reserve(self.V, f, 4.9, usable=lambda s: s >= 20.0)
        self.assertAlmostEqual(below, (4.9 - f[0]) * 1e3, delta=1e-6)

    def test_outside_the_run_is_negative(self):
        f = 4.85 + np.where(self.V < 0.6, 0.1 * (self.V - 0.6), 0.03 * (self.V - 0.6))
        below, above, vl, kl = vco_bench.reserve(self.V, f, 4.9)
        self.assertLess(above, 0)
        self.assertAlmostEqual(above, -50.0, delta=1e-6)


class TuningReserve(unittest.TestCase):
    """Usable tuning where the loop with each segment's Kvco meets the loop rows, worst over lock points."""

    def setUp(self):
        self.table = pll.Table(pll.synthetic_table())
        self.points = pll.lock_points(self.table, [150e6, 153.125e6, 156.25e6])

    def test_the_worst_side_over_points(self):
        worst = blocks.tuning_reserve(self.table, PARAMS, self.points)
        for side in ("below", "above"):
            r, fref, band = worst[side]
            got = []
            for p in self.points:
                usable = lambda s, fr=p["fref"]: np.array(
                    [x > 0 and 1.2e6 <= pll.Loop(140e-6, 20e3, 23e-12, 1.15e-12, x * 1e6, fr).bw3db() <= 3.5e6
                     and pll.Loop(140e-6, 20e3, 23e-12, 1.15e-12, x * 1e6, fr).phase_margin() >= 55 for x in s])
                b, a, _, _ = vco_bench.reserve(self.table.v, self.table.curve(p["band"], p["tail"]) / 1e9,
                                               32 * p["fref"] / 1e9, usable)
                got.append(b if side == "below" else a)
            self.assertAlmostEqual(r, min(got), delta=1e-9)

    def test_a_weak_pump_leaves_no_tuning(self):
        weak = dict(PARAMS, icp_a=1e-6)
        with self.assertRaises(g.DesignMiss):
            blocks.tuning_reserve(self.table, weak, self.points)


class VcoBench(unittest.TestCase):
    """vco_bench.run with the slice replaced by straight tuning curves: band ends, overlap, swing rows, Kvco."""

    VMID = 0.648
    KV = 0.2                   # GHz/V

    def fake(self, wide_pair, low_swing):
        def f(b, v):
            steps = [0.06] * 15
            steps[wide_pair] = 0.10
            return 5.36 - sum(steps[:b]) + self.KV * (v - self.VMID)

        def sw(b, v):
            return low_swing[1] if (b, round(v, 2)) == low_swing[0] else 0.80 + 0.02 * (v > 1.0)

        def curves(setup, pairs, vctrls, chains, least_runs=2):
            grid = vctrls if isinstance(vctrls, dict) else {p: vctrls for p in pairs}
            return {(b, t): [{"vctrl": v, "freq_ghz": f(b, v), "swing_v": sw(b, v), "ivco_ma": 2.0,
                              "df_mhz": 0.1, "dswing_pct": 0.1, "state": "ok", "swept": True}
                             for v in sorted(grid[(b, t)])]
                    for b, t in pairs}

        def calibrate(setup, band, vctrl, fref=0, temp=None, vdd=None):
            return {"code": 1, "per_code": {0: {"swing_v": 0.6, "state": "ok"}, 1: {"swing_v": 0.85, "state": "ok"}}}

        def tails(setup, band, vctrl, **k):
            return {c: {"freq_ghz": f(8, vctrl) + 0.015 * (1 - c), "swing_v": 0.7 + 0.05 * c} for c in range(4)}

        bias = {k: 0.5 for k in vs.BIAS_OUTS}
        out = io.StringIO()
        with patched(vs, curves=curves, calibrate=calibrate, tail_steps=tails, bias_op=lambda s, c=None: bias,
                     workers=lambda share=4: 2), contextlib.redirect_stdout(out):
            res, cal = vco_bench.run(FakeSetup("vco_bench_run"))
        return res, f

    def test_overlap_in_both_orders(self):
        for pair in (2, 11):
            with self.subTest(pair=pair):
                r, f = self.fake(pair, ((0, 0.3), 0.8))
                self.assertAlmostEqual(r["band_overlap_min_pct"], 100 * (0.22 - 0.10) / 0.22, delta=1e-3)
                self.assertAlmostEqual(r[f"pair{pair:02d}_{pair + 1:02d}_step_mhz"], 100.0, delta=1e-3)
                self.assertAlmostEqual(r["vco_fmax_ghz"], f(0, 1.4), delta=1e-9)
                self.assertAlmostEqual(r["vco_fmin_ghz"], f(15, 0.3), delta=1e-9)
                self.assertAlmostEqual(r["kvco_region_min_mhz_per_v"], 200.0, delta=1e-3)
                self.assertAlmostEqual(r["tail_pull_mhz_1"], 15.0, delta=1e-3)

    def test_swing_rows_in_both_orders(self):
        r0, f = self.fake(2, ((0, 0.3), 0.8))
        inside = [b for b in range(16) if f(b, 1.4) >= 4.8 and f(b, 0.3) <= 5.0]
        self.assertGreater(len(inside), 2)
        for band, v in ((inside[0], 0.3), (inside[-1], 1.4)):
            with self.subTest(band=band, v=v):
                r, _ = self.fake(2, ((band, v), 0.55))
                self.assertAlmostEqual(r["swing_min_v"], 0.55, delta=1e-9)
                self.assertAlmostEqual(r["swing_max_v"], 0.82, delta=1e-9)
        self.assertAlmostEqual(r0["swing_min_v"], 0.80, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
