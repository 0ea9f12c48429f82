import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model_inl  # noqa: E402
import model_noise  # noqa: E402
import params  # noqa: E402
import run_model  # noqa: E402

SPAN = 0.8
UNIT = 100e-15
# inputs whose level lies 0.15 .. 0.35 or 0.65 .. 0.85 of a unit past a coarse boundary, so that the SAR and the
# half-LSB step pick the same range with a 10 % unit as without it
SWEEP = [-0.7375, -0.5125, -0.2875, -0.0625, 0.0625, 0.2875, 0.5125, 0.7375]


def thermometer_sum(units, count):
    return sum(units[:count])


def balanced(units_p, units_n, v, vrefp=1.0, vrefn=0.2):
    """The estimate that an exact charge balance gives for one conversion: the duty between the fine range's two
    levels at which the mean charge of the P half equals that of the N half."""
    level = 32 + v / (2 * SPAN / 64)
    k, share = int(level // 1), level % 1
    low, high = (k, k + 2) if share >= 0.5 else (k - 1, k + 1)
    vinp, vinn = (vrefp + vrefn) / 2 + v / 2, (vrefp + vrefn) / 2 - v / 2
    cs_p, cs_n = sum(units_p), sum(units_n)

    def difference(duty):
        s_p = thermometer_sum(units_p, low) + duty * (thermometer_sum(units_p, high) - thermometer_sum(units_p, low))
        s_n = thermometer_sum(units_n, low) + duty * (thermometer_sum(units_n, high) - thermometer_sum(units_n, low))
        charge_p = vrefn * cs_p + (vrefp - vrefn) * s_p - cs_p * vinp
        charge_n = vrefp * cs_n - (vrefp - vrefn) * s_n - cs_n * vinn
        return charge_p - charge_n

    duty = -difference(0) / (difference(1) - difference(0))
    mean_level = low + duty * (high - low)
    return (mean_level - 32) * 2 * SPAN / 64


def chopped_balance(units_p, units_n, v):
    return (balanced(units_p, units_n, v) - balanced(units_p, units_n, -v)) / 2


class Line(unittest.TestCase):
    def test_known_bump(self):
        # y = x with one point raised by h: the best line rises by h / 5, so that point is 0.8 h off it
        inputs = [-2.0, -1.0, 0.0, 1.0, 2.0]
        outputs = [-2.0, -1.0, 0.01, 1.0, 2.0]
        figure, where, error = model_inl.inl(inputs, outputs, 1.0)
        self.assertAlmostEqual(figure, 0.8 * 0.01 * 1e6, places=3)
        self.assertEqual(where, 0.0)
        self.assertAlmostEqual(error, 0.008)

    def test_gain_and_offset_removed(self):
        inputs = [-1.0, -0.5, 0.0, 0.5, 1.0]
        figure, _, _ = model_inl.inl(inputs, [3 * x + 0.2 for x in inputs], 2.0)
        self.assertLess(figure, 1e-6)

    def test_both_orders(self):
        # the worst point is found wherever it stands, and a smaller one of the other sign does not win
        inputs = [-2.0, -1.0, 0.0, 1.0, 2.0]
        outputs = [-2.0, -1.0 - 0.004, 0.0, 1.0, 2.0 + 0.01]
        forward = model_inl.inl(inputs, outputs, 1.0)
        backward = model_inl.inl(inputs[::-1], outputs[::-1], 1.0)
        self.assertAlmostEqual(forward[0], backward[0])
        self.assertEqual(forward[1], backward[1])
        self.assertEqual(forward[1], 2.0)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            model_inl.inl([0.0, 1.0], [0.0, 1.0], 1.0)
        with self.assertRaises(ValueError):
            model_inl.inl([0.0, 1.0, 2.0], [0.0, 1.0], 1.0)
        with self.assertRaises(ValueError):
            model_inl.inl([1.0, 1.0, 1.0], [0.0, 1.0, 2.0], 1.0)
        with self.assertRaises(ValueError):
            model_inl.inl([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.0)


class Spread(unittest.TestCase):
    def test_known_rms(self):
        # each polarity about its own mean: 4 / 3 in each, pooled over 6 degrees of freedom
        figure = model_noise.spread([[1.0, -1.0, 1.0, -1.0], [11.0, 9.0, 11.0, 9.0]])
        self.assertAlmostEqual(figure, (8 / 6) ** 0.5)

    def test_both_orders(self):
        first = model_noise.spread([[1.0, 2.0, 4.0], [0.0, 0.5, 0.0]])
        self.assertAlmostEqual(first, model_noise.spread([[0.0, 0.5, 0.0], [4.0, 2.0, 1.0]]))

    def test_garbled(self):
        with self.assertRaises(ValueError):
            model_noise.spread([[1.0], [1.0, 2.0]])


class Model(unittest.TestCase):
    def sweep(self, parameters):
        inputs = [fraction * SPAN for fraction in SWEEP]
        records = run_model.convert(parameters, inputs, 2048, 1)
        return inputs, run_model.results(parameters, records, 2048)[1]

    def test_ideal_dac(self):
        inputs, outputs = self.sweep(run_model.ideal())
        figure, _, _ = model_inl.inl(inputs, outputs, 2 * SPAN)
        self.assertLess(figure, 2.0)
        for vin, output in zip(inputs, outputs):
            self.assertLess(abs(output - vin) / (2 * SPAN) * 1e6, 2.0)

    def test_large_unit(self):
        # unit 32 of the P half 10 % large: a step of 0.1 C (VREFP - VREFN) / 64.05 C at the middle of the scale,
        # about 780 ppm of full scale, which the balance below gives point by point
        parameters = run_model.ideal()
        parameters["unit_p"] = [UNIT] * 32 + [1.1 * UNIT] + [UNIT] * 31
        inputs, outputs = self.sweep(parameters)
        expected = [chopped_balance(parameters["unit_p"], parameters["unit_n"], vin) for vin in inputs]
        for output, value in zip(outputs, expected):
            self.assertLess(abs(output - value) / (2 * SPAN) * 1e6, 3.0)
        figure, _, _ = model_inl.inl(inputs, outputs, 2 * SPAN)
        wanted, _, _ = model_inl.inl(inputs, expected, 2 * SPAN)
        self.assertGreater(wanted, 200)
        self.assertAlmostEqual(figure / wanted, 1.0, delta=0.1)

    def test_garbled_parameters(self):
        parameters = run_model.ideal()
        parameters["unit_p"] = parameters["unit_p"][:63]
        with self.assertRaises(run_model.ModelError):
            run_model.parameter_text(parameters)
        text = run_model.parameter_text(run_model.ideal())
        program = run_model.build(128)
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(run_model.ModelError):
                run_model.run(program, work, "\n".join(text.splitlines()[:-3]) + "\n", [0.1], 1)
            with self.assertRaises(run_model.ModelError):
                run_model.run(program, work, text.replace("ci_p 0", "ci_p zero"), [0.1], 1)

    def test_garbled_records(self):
        with self.assertRaises(run_model.ModelError):
            run_model.read_records("1.0e-01 33 1 0 0101\n", 8)
        with self.assertRaises(run_model.ModelError):
            run_model.read_records("1.0e-01 33 1 0 01012101\n", 8)
        with self.assertRaises(run_model.ModelError):
            run_model.read_records("1.0e-01 33 1 01010101\n", 8)


class Mirror(unittest.TestCase):
    def test_known_split(self):
        # -0.5 is the mirror of 0.5; -1 is converted to check the mirror; -0.3 has no mirror in the sweep
        converted, mirror = model_inl.mirrored([-1.0, -0.5, -0.3, 0.0, 0.5, 1.0], check=1.0)
        self.assertEqual(converted, [-1.0, -0.3, 0.0, 0.5, 1.0])
        self.assertEqual(mirror, [(0, 1), (3, -1), (1, 1), (2, 1), (3, 1), (4, 1)])

    def test_garbled(self):
        with self.assertRaises(ValueError):
            model_inl.mirrored([-1.0, 0.0, 0.5, 0.5, 1.0], check=1.0)
        with self.assertRaises(ValueError):
            model_inl.mirrored([0.0, 0.5, 1.0], check=1.0)
        with self.assertRaises(ValueError):
            model_inl.mirrored([-0.5, 0.0, 0.5], check=1.0)

    def test_model_is_mirrored(self):
        # a large unit and a comparator offset make the DAC and the loop asymmetric; the chopped pair at -v must
        # still be the pair at v with its conversions exchanged, bit for bit
        parameters = run_model.ideal()
        parameters["unit_p"] = [UNIT] * 40 + [1.1 * UNIT] + [UNIT] * 23
        parameters["comp_offset"] = 2e-3
        inputs = [0.3 * SPAN, -0.3 * SPAN]
        records = run_model.convert(parameters, inputs, 2048, 1)
        pairs = list(zip(records[0::2], records[1::2]))
        model_inl.check_mirror(parameters, pairs[0], pairs[1])
        outputs = run_model.results(parameters, records, 2048)[1]
        self.assertEqual(outputs[1], -outputs[0])
        broken = dict(pairs[1][0], bits=[1 - bit for bit in pairs[1][0]["bits"]])
        with self.assertRaises(ValueError):
            model_inl.check_mirror(parameters, pairs[0], (broken, pairs[1][1]))
        with self.assertRaises(ValueError):
            model_inl.check_mirror(dict(parameters, input_noise=1e-4), pairs[0], pairs[1])


class Nodesets(unittest.TestCase):
    TEXT = "* Intermediate Transient Solution\n* Recorded at simulation time: 0\n.ic v(vdd) = 1.2\n.ic v(xint1.gn_p) = 0.214909\n"

    def test_known(self):
        self.assertEqual(params.nodesets(self.TEXT), ".nodeset v(vdd) = 1.2\n.nodeset v(xint1.gn_p) = 0.214909")

    def test_garbled(self):
        for text in ("* no node\n", self.TEXT.replace("0.214909", "nan"), self.TEXT.replace("0.214909", "0.21x"),
                     self.TEXT + "v(vcm) = 0.6\n"):
            with self.assertRaises(params.SimulationError):
                params.nodesets(text)


if __name__ == "__main__":
    unittest.main()
