import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))

import collect  # noqa: E402

# 64 units of 100 fF and a 50 fF half unit over 3.225 pF: Cs / Ci = 2
PARAMETERS = {"vrefp": 1.0, "vrefn": 0.2, "unit_p": [100e-15] * 64, "half_p": 50e-15, "ci_p": 3.225e-12}


def line_rows(sample, bump_at=None, bump=0.0):
    """Outputs on the line 2x + 0.001, with one output moved by bump."""
    inputs = [-0.8, -0.4, 0.0, 0.4, 0.8]
    return [(sample, x, 2 * x + 0.001 + (bump if x == bump_at else 0.0)) for x in inputs]


class Int1Swing(unittest.TestCase):
    def test_known_swing(self):
        # k = 32 with the half bit: levels 0 and 50 mV; 25 mV in moves int1 by -50 mV and back
        record = {"vin": 0.025, "k": 32, "half": 1, "chop": 0, "bits": [1, 0, 1, 0]}
        low, high = collect.int1_swing(PARAMETERS, record)
        self.assertAlmostEqual(low, -0.05, places=9)
        self.assertAlmostEqual(high, 0.0, places=9)

    def test_chopped_record_takes_the_swapped_input(self):
        record = {"vin": -0.025, "k": 32, "half": 1, "chop": 1, "bits": [0, 1, 0, 1]}
        low, high = collect.int1_swing(PARAMETERS, record)
        self.assertAlmostEqual(low, 0.0, places=9)
        self.assertAlmostEqual(high, 0.05, places=9)


class InlCurves(unittest.TestCase):
    def test_known_bump(self):
        # a 1.6 mV bump at one of five points: residual 1.6 mV x (1 - 1/5 - 0) = 1.28 mV, 800 ppm of 1.6 V
        curves, worst, figure = collect.inl_curves(line_rows(1, 0.0, 1.6e-3))
        self.assertEqual(worst, 1)
        self.assertAlmostEqual(figure, 800.0, places=6)

    def test_worst_in_both_orders(self):
        small, large = line_rows(1, 0.4, 0.2e-3), line_rows(2, -0.4, 1.0e-3)
        for rows in (small + large, large + small):
            _, worst, _ = collect.inl_curves(rows)
            self.assertEqual(worst, 2)

    def test_too_few_points_fail(self):
        with self.assertRaises(collect.CollectError):
            collect.inl_curves([(1, 0.0, 0.0), (1, 0.1, 0.2)])


class Figures(unittest.TestCase):
    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder, "command.log")
            log.write_text("Error: no such vector supply_a\n")
            with self.assertRaises(collect.CollectError):
                collect.figures(log)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder, "command.log")
            log.write_text("level_mv_1 = -100.0\ngain_db_1 = 70.1\n")
            found = collect.figures(log)
            self.assertEqual(found["gain_db_1"], 70.1)
            with self.assertRaises(collect.CollectError):
                collect.need(found, ["supply_ua"], log)


if __name__ == "__main__":
    unittest.main()
