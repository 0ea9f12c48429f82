import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import conv  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Record(unittest.TestCase):
    def read(self, name):
        return conv.record(conv.parse_events((CASES / f"events_{name}.txt").read_text()))

    def test_comparator_high(self):
        # every decision high: k = 63, the top end with the half unit, every fine bit 1
        record = self.read("q1")
        self.assertEqual((record["k"], record["half"], record["chop"]), (63, 1, 0))
        self.assertEqual(record["bits"], [1] * conv.FINE)

    def test_comparator_low(self):
        record = self.read("q0")
        self.assertEqual((record["k"], record["half"], record["chop"]), (0, 0, 0))
        self.assertEqual(record["bits"], [0] * conv.FINE)

    def test_comparator_toggling(self):
        # a decision that flips every cycle reaches the next integration: the fine bits alternate
        bits = self.read("toggle")["bits"]
        self.assertEqual(len(bits), conv.FINE)
        self.assertTrue(all(a != b for a, b in zip(bits, bits[1:])))

    def test_garbled(self):
        text = (CASES / "events_q1.txt").read_text()
        with self.assertRaises(ValueError):
            conv.parse_events(text.replace("1s", "Us", 1))
        with self.assertRaises(ValueError):
            conv.parse_events("\n".join(line.rsplit(None, 1)[0] if line[:1].isdigit() else line for line in text.splitlines()))
        with self.assertRaises(ValueError):
            conv.parse_events("")

    def test_cut_short(self):
        lines = (CASES / "events_q1.txt").read_text().splitlines()
        with self.assertRaises(ValueError):
            conv.record(conv.parse_events("\n".join(lines[: len(lines) // 2])))

    def test_measures_missing(self):
        with self.assertRaises(ValueError):
            conv.measures("supply_a = -1e-6\n")


def waves(samples):
    """A wrdata table of (time, adder input, STROBE, Q) rows, each vector with its own time column."""
    return "\n".join(f"{t:.9e} {a:.6e} {t:.9e} {s:.6e} {t:.9e} {q:.6e}" for t, a, s, q in samples)


def events(samples):
    """An eprint table of PH1 and Q only; the other watched nodes sit at 0."""
    lines = ["* test events", "Time or Step " + " ".join(conv.WATCHED)]
    for t, ph1, q in samples:
        values = {name: "0s" for name in conv.WATCHED}
        values["d_ph1"], values["d_q"] = f"{ph1}s", f"{q}s"
        lines.append(f"{t:.9e} " + " ".join(values[name] for name in conv.WATCHED))
    return "\n".join(lines)


class Decisions(unittest.TestCase):
    # three strobes at 10, 30 and 50 us; the control takes Q as PH1 rises, at 10.05, 30.05 and 50.05 us
    VDD = 1.2

    def case(self, adders, taken, q_level=1.2):
        samples, previous = [], 0.0
        for n, adder in enumerate(adders):
            start = 10e-6 + 20e-6 * n
            level = q_level if taken[n] else 0.0
            samples += [(start - 1e-6, adder, 0.0, previous), (start - 1e-9, adder, 0.0, previous),
                        (start + 1e-9, adder, 1.2, previous),
                        (start + 20e-9, 0.0, 1.2, level), (start + 1e-6, 0.0, 1.2, level), (start + 15e-6, 0.0, 0.0, level)]
            previous = level
        rows = []
        for n, value in enumerate(taken):
            rows += [(2e-6 + 20e-6 * n, 0, value), (10.05e-6 + 20e-6 * n, 1, value)]
        return conv.decisions(conv.read_waves(waves(samples)), conv.parse_events(events(rows)), self.VDD)

    def test_right_and_wrong(self):
        # +5 mV taken as 1, -5 mV taken as 1 (wrong), +1 mV under the threshold is not judged
        found = self.case([5e-3, -5e-3, 1e-3], [1, 1, 0])
        self.assertEqual((found["strobes"], found["judged"], found["wrong"]), (3, 2, 1))

    def test_sign_swapped(self):
        found = self.case([-5e-3, 5e-3, 1e-3], [1, 1, 0])
        self.assertEqual(found["wrong"], 1)
        found = self.case([-5e-3, -5e-3, -3e-3], [1, 1, 1])
        self.assertEqual(found["wrong"], 3)

    def test_threshold(self):
        # the stated threshold is 2 mV: 2.5 mV is judged, 1.5 mV is not
        self.assertEqual(self.case([2.5e-3, 1.5e-3, 2.5e-3], [0, 0, 0])["wrong"], 2)

    def test_q_mid_supply(self):
        found = self.case([5e-3, -5e-3, 5e-3], [1, 0, 1], q_level=0.6)
        self.assertEqual(found["unheld"], 2)
        self.assertEqual(self.case([5e-3, -5e-3, 5e-3], [1, 0, 1])["unheld"], 0)

    def test_q_flips_before_next_strobe(self):
        # Q taken right, then cleared by the comparator's reset half a cycle later: not held, so counted
        samples = [(9e-6, 5e-3, 0.0, 0.0), (9.999e-6, 5e-3, 0.0, 0.0), (10.001e-6, 5e-3, 1.2, 0.0), (10.02e-6, 0.0, 1.2, 1.2), (10.1e-6, 0.0, 1.2, 1.2), (20e-6, 0.0, 0.0, 0.0),
                   (29e-6, 5e-3, 0.0, 0.0), (29.999e-6, 5e-3, 0.0, 0.0), (30.001e-6, 5e-3, 1.2, 0.0), (30.02e-6, 0.0, 1.2, 1.2), (45e-6, 0.0, 0.0, 1.2),
                   (49e-6, 5e-3, 0.0, 1.2), (49.999e-6, 5e-3, 0.0, 1.2), (50.001e-6, 5e-3, 1.2, 1.2)]
        rows = [(2e-6, 0, 1), (10.05e-6, 1, 1), (22e-6, 0, 1), (30.05e-6, 1, 1)]
        found = conv.decisions(conv.read_waves(waves(samples)), conv.parse_events(events(rows)), self.VDD)
        self.assertEqual((found["wrong"], found["unheld"]), (0, 1))

    def test_garbled(self):
        with self.assertRaises(ValueError):
            conv.read_waves("1e-6 0.1 1e-6 0.0")
        with self.assertRaises(ValueError):
            conv.read_waves("")
        with self.assertRaises(ValueError):
            conv.solver("Accepted timepoints = 10\nRejected timepoints = 2\n")

    def test_solver(self):
        text = "Transient iterations = 1234\nAccepted timepoints = 100\nRejected timepoints = 20\n"
        self.assertEqual(conv.solver(text), {"accepted": 100, "rejected": 20, "iterations": 1234})


if __name__ == "__main__":
    unittest.main()
