"""Spacing, skew and delays of the quad bench, by its own measurement lines (sim/quad_tb.sp's control block from
its first `let vh` on) on ideal sources with known edges: one short ngspice run a case."""
import unittest

import numpy as np

from common import ROOT, g, scratch

DECK = ROOT / "sim" / "quad_tb.sp"
F1, F2, TSW = 4.8e9, 5.0e9, 18.5e-9
TSTOP = 25.5e-9
RAMP = 20e-12
DELAYS = {"i": 30e-12, "ib": 31e-12, "q": 32e-12, "qb": 33e-12}


def measurement_lines():
    lines = DECK.read_text().splitlines()
    start = [k for k, l in enumerate(lines) if l.startswith("let vh =")]
    end = [k for k, l in enumerate(lines) if l.strip() == ".endc"]
    if len(start) != 1 or not end or end[-1] < start[0]:
        raise AssertionError(f"{DECK}: no measurement block from 'let vh =' to .endc")
    return lines[start[0]:end[-1]]


def pwl(rises, falls, low, high):
    pts = [(0.0, low)]
    for t, up in sorted([(x, True) for x in rises] + [(x, False) for x in falls]):
        a, b = (low, high) if up else (high, low)
        pts += [(t - RAMP / 2, a), (t + RAMP / 2, b)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def lane_edges(errors):
    """Rising edges of the four lanes: I every output period (two input periods), Q, Ib and Qb a quarter, a half
    and three quarters of it later plus their errors; errors[k] holds over window k (k = 0 before the switch)."""
    out = {k: [] for k in ("i", "q", "ib", "qb")}
    t = 0.3e-9
    while t < TSTOP - 1e-9:
        k = 0 if t < TSW else 1
        per = 2 / (F1 if k == 0 else F2)
        e = errors[k]
        out["i"].append(t)
        out["q"].append(t + per / 4 + e["q"])
        out["ib"].append(t + per / 2 + e["ib"])
        out["qb"].append(t + 3 * per / 4 + e["qb"])
        t += per
    return out


def deck(errors, swap=False):
    e = lane_edges(errors)
    if swap:
        e["q"], e["qb"] = e["qb"], e["q"]
    src = ["* quad measurement on ideal edges", "vdd vdd18 0 1.8",
           "vckp ck_p 0 sin(0.72 0.41 4.9e9)", "vckn ck_n 0 sin(0.72 -0.41 4.9e9)",
           f"vpf1 pf1 0 {F1:g}", f"vpf2 pf2 0 {F2:g}", "vrin ri_n 0 0.9", "vrqn rq_n 0 0.9"]
    # inputs: I's rising crossing its buffer's delay before I, falling its delay before Ib (and Q likewise)
    src.append("vrip ri_p 0 " + pwl([t - DELAYS["i"] for t in e["i"]], [t - DELAYS["ib"] for t in e["ib"]], 0.6, 1.2))
    src.append("vrqp rq_p 0 " + pwl([t - DELAYS["q"] for t in e["q"]], [t - DELAYS["qb"] for t in e["qb"]], 0.6, 1.2))
    for lane in ("i", "ib", "q", "qb"):
        per = [b - a for a, b in zip(e["i"][:-1], e["i"][1:])] + [2 / F2]
        src += [f".subckt far_{lane}", f"vfar far 0 " + pwl(e[lane], [t + p / 2 for t, p in zip(e[lane], per)],
                                                             0.0, 1.8), ".ends", f"xll_{lane} far_{lane}"]
    return "\n".join(src + [".tran 2p 25.5n 0 2p", ".control", "run"] + measurement_lines() + [".endc", ".end"]) + "\n"


def run(name, errors, swap=False):
    return g.run_ngspice(deck(errors, swap), scratch(name), "quad_ideal")


class Quad(unittest.TestCase):
    SMALL = {"q": 2e-12, "ib": -1e-12, "qb": 0.5e-12}
    LARGE = {"q": 4e-12, "ib": -2e-12, "qb": 1e-12}

    def expected(self, e):
        spacing = max(abs(e["q"]), abs(e["ib"] - e["q"]), abs(e["qb"] - e["ib"]), abs(e["qb"]))
        skew = abs(e["q"] + e["qb"] - e["ib"]) / 2
        return spacing * 1e12, skew * 1e12

    def test_worst_window_in_both_orders(self):
        for errors in ((self.SMALL, self.LARGE), (self.LARGE, self.SMALL)):
            with self.subTest(first=errors[0]):
                f = run("quad_ideal", errors)
                for k, fr in enumerate((4800, 5000)):
                    sp, sk = self.expected(errors[k])
                    self.assertEqual(f[f"divides_{fr}"], 1)
                    self.assertAlmostEqual(f[f"spacing_error_ps_at_{fr}"], sp, delta=0.02)
                    self.assertAlmostEqual(f[f"iq_skew_ps_at_{fr}"], sk, delta=0.02)
                sp, sk = self.expected(self.LARGE)
                self.assertAlmostEqual(f["spacing_error_ps"], sp, delta=0.02)
                self.assertAlmostEqual(f["iq_skew_ps"], sk, delta=0.02)
                self.assertAlmostEqual(f["tank_swing_v_at_5000"], 0.82, delta=0.01)

    def test_buffer_delays(self):
        f = run("quad_delays", (self.SMALL, self.SMALL))
        for lane, d in DELAYS.items():
            self.assertAlmostEqual(f[f"delay_{lane}_ps"], d * 1e12, delta=0.02)

    def test_swapped_edges_give_no_spacing(self):
        f = run("quad_swapped", (self.SMALL, self.SMALL), swap=True)
        self.assertEqual(f["divides_5000"], 0)
        self.assertNotIn("spacing_error_ps", f)
        self.assertNotIn("iq_skew_ps", f)


if __name__ == "__main__":
    unittest.main()
