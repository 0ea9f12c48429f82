import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import conv  # noqa: E402

SOURCES = [ROOT / "rtl/mocza_ctrl.sv", ROOT / "rtl/mocza_ctrl_cosim.sv", ROOT / "tb/mocza_ctrl_replay_tb.sv"]


def read_log(path):
    """The testbench's log as conv reads an event table: (time in s, {node: bit}), the last line of each time."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        moment, pins, high, low, record, live = line.split()
        if "x" in high + low + record or "z" in high + low + record:
            continue
        words = {tuple(conv.INPUTS): int(pins, 16), tuple(conv.SELECT[:32]): int(high, 16),
                 tuple(conv.SELECT[32:]): int(low, 16), tuple(conv.RECORD): int(record, 16), ("d_live",): int(live)}
        values = {}
        for names, word in words.items():
            for i, name in enumerate(names):
                values[name] = (word >> (len(names) - 1 - i)) & 1
        rows[int(moment)] = values
    return [(moment * 1e-12, rows[moment]) for moment in sorted(rows)]


class Replay(unittest.TestCase):
    """The control restarted from a checkpoint by its wrapper's replay gives the outputs and record of the control
    run live, from the checkpoint to the end of the conversion."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = Path(cls.folder.name)
        subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(cls.path / "tb.vvp"), "-s", "mocza_ctrl_replay_tb",
                        *map(str, SOURCES)], check=True, capture_output=True)
        cls.live = cls.simulate("live.txt")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    @classmethod
    def simulate(cls, log, *arguments):
        done = subprocess.run(["vvp", "-n", "tb.vvp", f"+log:{log}", *arguments], cwd=cls.path,
                              capture_output=True, text=True)
        if done.returncode or "replay:" in done.stdout:
            raise AssertionError(f"the testbench failed: {done.stdout[-2000:]}{done.stderr[-2000:]}")
        return read_log(cls.path / log)

    def restart(self, number):
        moment = conv.checkpoint_time(number)
        piece = conv.Piece(run=None, waves={}, events=self.live)
        state = [values for t, values in self.live if t <= moment][-1]
        conv.write_checkpoint(self.path, number, {}, state, piece.history(moment))
        replayed = self.simulate(f"replay_{number}.txt", f"+checkpoint:{number}",
                                 f"+replay:checkpoint_{number}.replay")
        events = conv.restart_events([(t - moment, values) for t, values in replayed], moment, state,
                                     piece.history(moment))
        return moment, events

    def check(self, number):
        moment, events = self.restart(number)
        live = [(t, values) for t, values in self.live if t > moment + conv.JOIN]
        self.assertEqual(len(events) - 1, len(live))
        for (t, values), (t_live, values_live) in zip(events[1:], live):
            self.assertAlmostEqual(t, t_live, delta=1e-15)
            self.assertEqual(values, values_live)
        whole = [(t, values) for t, values in self.live if t <= moment] + events
        self.assertEqual(conv.record(whole), conv.record(self.live))

    def test_in_the_coarse_search(self):
        self.check(5)

    def test_in_the_fine_cycles(self):
        self.check(70)

    def test_live_record(self):
        found = conv.record(self.live)
        self.assertEqual(len(found["bits"]), conv.FINE)
        self.assertGreater(sum(found["bits"]), 10)
        self.assertLess(sum(found["bits"]), conv.FINE - 10)

    def test_wrong_replay_fails(self):
        # a replay with one coarse decision flipped leaves the control with another k: the wrapper reports it and
        # the bench's check fails the restart
        number = 70
        moment = conv.checkpoint_time(number)
        piece = conv.Piece(run=None, waves={}, events=self.live)
        state = [values for t, values in self.live if t <= moment][-1]
        history = piece.history(moment)
        rises = [i for i in range(1, len(history)) if history[i] & 1 and not history[i - 1] & 1]
        history[rises[5]] ^= 0b0010
        conv.write_checkpoint(self.path, 99, {}, state, history)
        done = subprocess.run(["vvp", "-n", "tb.vvp", "+log:wrong.txt", f"+checkpoint:{number}",
                               "+replay:checkpoint_99.replay"], cwd=self.path, capture_output=True, text=True)
        self.assertIn("replay: the control's outputs", done.stdout)
        rows = read_log(self.path / "wrong.txt")
        with self.assertRaises(conv.ChainError):
            conv.restart_events([(t - moment, values) for t, values in rows], moment, state, history)


if __name__ == "__main__":
    unittest.main()
