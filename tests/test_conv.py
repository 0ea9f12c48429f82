import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import conv  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = conv.PERIOD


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


def waves(samples):
    """Waveforms of (time, adder input, STROBE, Q) samples, the adder's input on its P side."""
    table = np.array(samples, dtype=float)
    found = {"time": table[:, 0], "adder_p": table[:, 1], "adder_n": np.zeros(len(table)), "strobe": table[:, 2],
             "q": table[:, 3]}
    return found


def events(samples):
    """Event rows of PH1 and Q only; the other watched nodes sit at 0."""
    rows = []
    for t, ph1, q in samples:
        values = {name: 0 for name in conv.WATCHED}
        values["d_ph1"], values["d_q"] = ph1, q
        rows.append((t, values))
    return rows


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
        return conv.decisions(waves(samples), events(rows), self.VDD)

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
        found = conv.decisions(waves(samples), events(rows), self.VDD)
        self.assertEqual((found["wrong"], found["unheld"]), (0, 1))

    def test_too_few_strobes(self):
        with self.assertRaises(ValueError):
            conv.decisions(waves([(0.0, 0.0, 0.0, 0.0), (1e-6, 0.0, 0.0, 0.0)]), events([(0.0, 1, 0)]), self.VDD)

    def test_solver(self):
        text = "Transient iterations = 1234\nAccepted timepoints = 100\nRejected timepoints = 20\n"
        self.assertEqual(conv.solver(text), {"accepted": 100, "rejected": 20, "iterations": 1234})
        with self.assertRaises(ValueError):
            conv.solver("Accepted timepoints = 10\nRejected timepoints = 2\n")


class Measures(unittest.TestCase):
    def test_average_is_weighted_by_time(self):
        # 1 uA for 1 us, then 3 uA for 3 us, sampled unevenly: 2.5 uA, not the samples' mean
        moments = np.array([0, 0.5e-6, 1e-6, 1e-6 + 1e-15, 4e-6])
        values = np.array([1e-6, 1e-6, 1e-6, 3e-6, 3e-6])
        self.assertAlmostEqual(conv.average(moments, values, 0, 4e-6) / 1e-6, 2.5, places=6)
        self.assertAlmostEqual(conv.average(moments, values, 2e-6, 4e-6) / 1e-6, 3.0, places=6)
        with self.assertRaises(ValueError):
            conv.average(moments, values, 0, 5e-6)

    def test_excursions(self):
        moments = np.linspace(0, 12 * PERIOD, 1201)
        found = {"time": moments, "supply": -np.ones(1201) * 2e-6, "refp": np.zeros(1201), "refn": np.zeros(1201),
                 "int1p": 0.6 + 0.01 * np.sin(moments / PERIOD), "int1n": 0.6 - 0.03 * np.sin(moments / PERIOD),
                 "int2p": np.full(1201, 0.61), "int2n": np.full(1201, 0.6), "vcm": np.full(1201, 0.6)}
        values = conv.measures(found, 2 * PERIOD, 12 * PERIOD)
        self.assertAlmostEqual(values["supply"], -2e-6)
        self.assertAlmostEqual(values["int1_swing"], 0.04, places=4)
        self.assertAlmostEqual(values["int1_cm_peak"], 0.01, places=4)
        self.assertAlmostEqual(values["int2_swing"], 0.01)

    def test_excursions_end_with_the_last_fine_cycle(self):
        # after the last fine strobe the control starts the next conversion, whose coarse search swings int1 by most of
        # a volt; the fine cycles' excursions leave it out
        moments = np.linspace(0, 140 * PERIOD, 14001)
        after = moments > 138 * PERIOD + 1e-12
        found = {"time": moments, "supply": -np.ones(14001) * 2e-6, "refp": np.zeros(14001), "refn": np.zeros(14001),
                 "int1p": np.where(after, 1.1, 0.62), "int1n": np.where(after, 0.1, 0.6),
                 "int2p": np.full(14001, 0.61), "int2n": np.full(14001, 0.6), "vcm": np.full(14001, 0.6)}
        values = conv.measures(found, 2 * PERIOD, 140 * PERIOD)
        self.assertAlmostEqual(values["int1_swing"], 0.02, places=9)
        self.assertAlmostEqual(values["int1_cm_peak"], 0.01, places=9)


class Sources(unittest.TestCase):
    @staticmethod
    def level(text, moment, vdd=1.2):
        words = text[len("pwl("):-1].replace("{vdd}", str(vdd)).split()
        points = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
        return float(np.interp(moment, [t for t, _ in points], [v for _, v in points]))

    def test_clock_from_time_zero_and_from_a_checkpoint(self):
        # high in the first half of every cycle, with 1 ns edges, wherever the run begins
        for begin in (0.0, conv.checkpoint_time(96)):
            text = conv.clock_pwl(begin, begin + 3 * PERIOD)
            for cycle in range(int(begin // PERIOD), int(begin // PERIOD) + 3):
                for phase, expected in ((0.25, 1.2), (0.49, 1.2), (0.5 + 0.5e-9 / PERIOD, 0.6), (0.75, 0.0), (0.99, 0.0)):
                    moment = (cycle + phase) * PERIOD - begin
                    if moment >= 0:
                        self.assertAlmostEqual(self.level(text, moment), expected, places=6, msg=(begin, cycle, phase))

    def test_reset_from_a_checkpoint(self):
        points = [(0.0, 0), (2 * PERIOD, 0), (2 * PERIOD + 5e-9, "{vdd}")]
        self.assertEqual(conv.shifted_pwl(points, conv.checkpoint_time(3)), "{vdd}")
        text = conv.shifted_pwl(points, conv.checkpoint_time(1))
        self.assertAlmostEqual(self.level(text, 0.0), 0.0)
        self.assertAlmostEqual(self.level(text, 2 * PERIOD + 5e-9 - conv.checkpoint_time(1)), 1.2)


class Chain(unittest.TestCase):
    """The chain's restarts, judged with a stand-in for ngspice that stops where it is told to."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def chain(self, spice, segment=conv.SEGMENT):
        return conv.Chain(self.path, lambda run: "* deck\n", conv.conversion_stop(), segment, simulate=spice)

    def test_a_stop_passed_by_a_restart(self):
        spice = FakeSpice({95e-6: 1})
        chain = self.chain(spice)
        chain.run()
        self.assertEqual((chain.restarts, chain.stops), (1, [95e-6]))
        # the restart started at the newest checkpoint before the stop: checkpoint 4 at 80.1 us (checkpoint 5 is at 99.7 us)
        self.assertEqual(spice.starts[:3], [None, 4, 20])
        self.assertEqual(spice.first_steps[1], conv.RESTART_STEP)
        self.joined(chain)

    def test_a_stop_that_comes_again_goes_further_back(self):
        spice = FakeSpice({95e-6: 2})
        chain = self.chain(spice)
        chain.run()
        self.assertEqual(chain.restarts, 2)
        self.assertEqual(spice.starts[:3], [None, 4, 3])
        self.joined(chain)

    def test_a_stop_that_three_attempts_do_not_pass(self):
        spice = FakeSpice({95e-6: 99})
        with self.assertRaisesRegex(conv.ChainError, "3 restarts did not pass 95.000 us"):
            self.chain(spice).run()
        self.assertEqual(spice.starts, [None, 4, 3, 2])

    def test_a_stop_before_the_first_checkpoint(self):
        spice = FakeSpice({10e-6: 99})
        with self.assertRaisesRegex(conv.ChainError, "before any checkpoint"):
            self.chain(spice).run()
        self.assertEqual(spice.starts, [None] * 3)
        self.assertEqual(spice.first_steps, conv.FIRST_STEPS)

    def test_a_stop_before_the_first_checkpoint_passed_with_another_first_step(self):
        spice = FakeSpice({10e-6: 1})
        chain = self.chain(spice)
        chain.run()
        self.assertEqual(spice.first_steps[:2], conv.FIRST_STEPS[:2])
        self.joined(chain)

    def test_a_stop_in_a_run_that_began_at_the_newest_checkpoint(self):
        # a restart at every checkpoint: the run from checkpoint 4 stops at 95 us; from checkpoint 4 again it would
        # repeat itself, so the restart starts at checkpoint 3 and runs through the stop to checkpoint 5
        spice = FakeSpice({95e-6: 1})
        chain = self.chain(spice, segment=1)
        chain.run()
        self.assertEqual(chain.restarts, 1)
        self.assertEqual(spice.starts[:7], [None, 1, 2, 3, 4, 3, 5])
        self.assertAlmostEqual(spice.ends[5], conv.checkpoint_time(5), delta=1e-12)
        self.joined(chain)

    def test_a_replay_that_does_not_match(self):
        spice = FakeSpice({95e-6: 1}, wrong_replay=True)
        with self.assertRaisesRegex(conv.ChainError, "differ from the checkpoint"):
            self.chain(spice).run()

    def test_a_restart_at_every_checkpoint(self):
        chain = self.chain(FakeSpice({}), segment=1)
        chain.run()
        self.assertEqual(len(chain.runs), len(conv.checkpoints_between(0, conv.conversion_stop())) + 1)
        self.assertEqual(chain.restarts, 0)
        self.joined(chain)

    def test_an_error_other_than_a_stop(self):
        spice = FakeSpice({}, error="Error: singular matrix")
        with self.assertRaisesRegex(conv.ChainError, "singular matrix"):
            self.chain(spice).run()

    def joined(self, chain):
        # the joined events and samples cover the conversion once, in order, with every PH1 edge of a live run
        rows = conv.joined_events(chain.pieces)
        moments = [t for t, _ in rows]
        self.assertTrue(all(a < b for a, b in zip(moments, moments[1:])))
        rises = sum(1 for (_, a), (_, b) in zip(rows, rows[1:]) if not a["d_ph1"] and b["d_ph1"])
        self.assertEqual(rises, int(conv.conversion_stop() / PERIOD))
        self.assertEqual([values["d_fbit"] for _, values in rows[1:]],
                         [FakeSpice.outputs(t)["d_fbit"] for t, _ in rows[1:]])
        found = conv.joined_waves(chain.pieces)
        self.assertTrue(np.all(np.diff(found["time"]) > 0))
        self.assertAlmostEqual(found["time"][-1], conv.conversion_stop(), delta=1e-12)
        self.assertAlmostEqual(conv.average(found["time"], found["supply"], 0, found["time"][-1]), -2e-6, delta=1e-12)


class Checkpoints(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        self.state = {name: i % 2 for i, name in enumerate(conv.OUTPUTS)}
        conv.write_checkpoint(self.path, 7, {"xdut.a": 0.5, "xdut.b": 1.1}, self.state, [1, 0, 9, 11, 10, 11])

    def tearDown(self):
        self.folder.cleanup()

    def test_read_back(self):
        text, state, inputs = conv.read_checkpoint(self.path, 7, {"xdut.a", "xdut.b"})
        self.assertIn(".ic v(xdut.b)=1.1", text)
        self.assertEqual(inputs, [1, 0, 9, 11, 10, 11])
        self.assertEqual(state, {name: self.state[name] for name in conv.OUTPUTS[:-1]})

    def test_missing(self):
        (self.path / "checkpoint_7.ic").unlink()
        with self.assertRaisesRegex(conv.ChainError, "missing"):
            conv.read_checkpoint(self.path, 7, {"xdut.a", "xdut.b"})

    def test_garbled(self):
        path = self.path / "checkpoint_7.ic"
        text = path.read_text()
        for wrong in [text.replace("=0.5", "=zero"), text.replace("checkpoint 7", "checkpoint 8"),
                      text.replace("=0.5", "=nan"), text + ".ic v(xdut.c)=0.2\n", text.replace(".ic", "ic", 1)]:
            path.write_text(wrong)
            with self.assertRaises(conv.ChainError):
                conv.read_checkpoint(self.path, 7, {"xdut.a", "xdut.b"})

    def test_garbled_replay(self):
        path = self.path / "checkpoint_7.replay"
        text = path.read_text()
        for wrong in ["", text.replace(" 6\n", " 7\n"), text.replace("\n9\n", "\n19\n"), text.replace("\n9\n", "\nq\n")]:
            path.write_text(wrong)
            with self.assertRaises(conv.ChainError):
                conv.read_checkpoint(self.path, 7, {"xdut.a", "xdut.b"})


class FakeSpice:
    """Stands in for ngspice: writes a run's rawfile, events and log as a live control would, and stops at the times it
    is given, each as many times as it is given."""

    NODES = ["xdut.addp", "xdut.addn", "xdut.strobe", "q", "xdut.int1p", "xdut.int1n", "xdut.int2p", "xdut.int2n",
             "xdut.vcm", "xdut.inner"]

    def __init__(self, stops, wrong_replay=False, error=None):
        self.stops, self.wrong_replay, self.error = dict(stops), wrong_replay, error
        self.starts, self.ends, self.first_steps = [], [], []

    @staticmethod
    def pins(moment):
        moment += 1e-12
        ph1 = int(moment % PERIOD < PERIOD / 2)
        rst_n = int(moment >= 2 * PERIOD)
        return {"d_rst_n": rst_n, "d_chop_en": 0, "d_q": int(int(moment // PERIOD) % 3 == 0), "d_ph1": ph1}

    @staticmethod
    def outputs(moment):
        # one output bit that the control moves as PH1 falls
        falls = int((moment + 1e-12 + PERIOD / 2) // PERIOD)
        values = {name: 0 for name in conv.OUTPUTS}
        values["d_fbit"], values["d_live"] = falls % 2, 1
        return values

    def __call__(self, run, folder):
        self.starts.append(run.checkpoint)
        self.ends.append(run.end)
        self.first_steps.append(run.first_step)
        begin, end = run.begin, run.end
        if self.error:
            return 1, self.error + "\n"
        reached = end
        for moment in sorted(self.stops):
            if begin < moment < end and self.stops[moment] > 0:
                self.stops[moment] -= 1
                reached = moment
                break
        marks = [conv.checkpoint_time(n) for n in conv.checkpoints_between(begin, end)] + [end]
        moments = sorted(set(np.round(np.concatenate([np.arange(begin, reached, 0.5e-6), marks]), 15)))
        moments = [t for t in moments if t <= reached] + ([reached] if reached not in moments else [])
        self.raw(folder / "run.raw", np.array(moments) - begin, run.checkpoint is not None)
        self.events(folder / "events.txt", begin, reached, run.checkpoint is not None)
        log = "Transient iterations = 100\nAccepted timepoints = 30\nRejected timepoints = 3\n"
        if reached < end:
            log = f"doAnalyses: TRAN:  Timestep too small; time = {reached - begin:g}\n" + log
        return (1 if reached < end else 0), log

    def raw(self, path, moments, restarted):
        names = ["time"] + [f"v({node})" for node in self.NODES] + ["i(vdd)", "i(vrefp)", "i(vrefn)"]
        kinds = ["time"] + ["voltage"] * len(self.NODES) + ["current"] * 3
        table = np.zeros((len(moments), len(names)))
        table[:, 0] = moments
        table[:, 1:1 + len(self.NODES)] = 0.6
        table[:, -3] = -2e-6
        if restarted:
            # the operating point of held nodes draws milliamperes, which the joined samples must leave out
            table[0, -3] = -8e-3
        header = (f"Title: fake\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
                  f"No. Points: {len(moments)}\nVariables:\n"
                  + "".join(f"\t{i}\t{name}\t{kind}\n" for i, (name, kind) in enumerate(zip(names, kinds)))
                  + "Binary:\n")
        path.write_bytes(header.encode() + table.astype("<f8").tobytes())

    def events(self, path, begin, reached, restarted):
        changes = sorted({begin} | {t for n in range(int(begin // PERIOD), int(reached // PERIOD) + 2)
                                    for t in (n * PERIOD, n * PERIOD + PERIOD / 2, n * PERIOD - 5e-8, 2 * PERIOD)
                                    if begin < t <= reached})
        lines = ["Time or Step " + " ".join(conv.WATCHED)]
        for moment in changes:
            values = {name: 0 for name in conv.WATCHED}
            if moment > begin or not restarted:
                values.update(self.pins(moment))
                values.update(self.outputs(moment))
            lines.append(f"{moment - begin:.12e} " + " ".join(f"{values[name]}s" for name in conv.WATCHED))
            if moment == begin and restarted:
                # the replayed control's outputs and its pins after the bridges' start
                values.update(self.pins(moment))
                values.update(self.outputs(moment))
                if self.wrong_replay:
                    values["d_fbit"] ^= 1
                lines.append(f"{11e-9:.12e} " + " ".join(f"{values[name]}s" for name in conv.WATCHED))
        path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    unittest.main()
