"""The sign-off table's readings (the results table's generator): values, the worst sample, the margin, times."""
import unittest

from common import CASES, RESULTS_TABLE, load

table = load("results_table", RESULTS_TABLE)


class Cell(unittest.TestCase):
    def test_worst_sample_in_both_orders(self):
        for found in ([("tt, sample 1", 1.2), ("tt, sample 2", 3.4), ("tt, sample 3", 0.7)],
                      [("tt, sample 3", 0.7), ("tt, sample 2", 3.4), ("tt, sample 1", 1.2)]):
            with self.subTest(order=[w for w, _ in found]):
                self.assertEqual(table.cell({"max": 5.0}, found)[0], 3.4)
                self.assertEqual(table.cell({"min": 0.5}, found)[0], 0.7)
                self.assertIn("worst of 3", table.cell({"max": 5.0}, found)[1])

    def test_window_row(self):
        # a row with both limits: the worst sample is the one nearest (or beyond) either limit
        for found in ([("tt, sample 1", 0.80), ("tt, sample 2", 1.0)], [("tt, sample 2", 1.0), ("tt, sample 1", 0.80)]):
            with self.subTest(order=[w for w, _ in found]):
                self.assertEqual(table.cell({"min": 0.85, "max": 1.15}, found)[0], 0.80)

    def test_statistic(self):
        v, text = table.cell({"max": 1.0, "statistic": "sigma"}, [("tt, sigma of 30 samples", 0.8)])
        self.assertEqual(v, 0.8)
        self.assertIn("of 30", text)

    def test_no_figure(self):
        self.assertEqual(table.cell({"max": 1.0}, None), (None, ""))


class Margin(unittest.TestCase):
    def test_worst_corner_in_both_orders(self):
        spec = {"max": 10.0, "unit": "ps"}
        for figs in ([("tt", 4.0), ("ss_hot", 8.5), ("ff_cold", 2.0)], [("ff_cold", 2.0), ("ss_hot", 8.5), ("tt", 4.0)]):
            with self.subTest(order=[c for c, _ in figs]):
                self.assertEqual(table.margin(spec, figs), "1.5 at ss_hot (15 %)")

    def test_min_limit_and_sign(self):
        spec = {"min": 60.0, "unit": "MHz/V"}
        self.assertEqual(table.margin(spec, [("tt", 75.0), ("ss_cold", 56.6)]), "-3.4 at ss_cold (-6 %)")

    def test_window(self):
        spec = {"min": 0.85, "max": 1.15, "unit": ""}
        self.assertEqual(table.margin(spec, [("tt", 1.1), ("ss_hot", 0.9)]), "0.05 at tt")


class Values(unittest.TestCase):
    def test_reads_the_run(self):
        got = table.values(CASES / "signoff_run")
        self.assertEqual(got[("settle_phase_error", "ss_hot")], [("ss_hot", 4.0)])
        self.assertEqual([v for _, v in got[("quadrature", "tt")]], [1.2, 3.4, 0.7])

    def test_missing(self):
        with self.assertRaises(SystemExit):
            table.values(CASES / "no_run")

    def test_garbled(self):
        for run in ("garbled_run", "text_run"):
            with self.subTest(run=run), self.assertRaises(SystemExit):
                table.values(CASES / run)


class Times(unittest.TestCase):
    def test_least_and_most(self):
        text = table.wall_times(CASES / "signoff_run")
        self.assertIn("loop.loop_wall_s 10 to 15 min", text)
        self.assertIn("loop.loop_cpu_s 20 to 30 min, 50 in all", text)

    def test_missing(self):
        with self.assertRaises(SystemExit):
            table.wall_times(CASES / "garbled_run")


if __name__ == "__main__":
    unittest.main()
