import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402


class Summary(unittest.TestCase):
    def test_counts(self):
        log = "FAIL at 156.255 us: R4: int2 not held in reset in integration 7\nchecks = 342025\nfailures = 20\n"
        self.assertEqual(logic_bench.read_summary(log), 20)
        self.assertEqual(logic_bench.read_summary("checks = 5\nfailures = 0\n"), 0)

    def test_garbled(self):
        for log in ("", "checks = 5\n", "failures = 0\n", "checks = 5\nfailures = none\n",
                    "checks = 5\nfailures = 0\nfailures = 0\n", "checks = 0\nfailures = 0\n",
                    "checks = 5\nfailures = -1\n"):
            with self.subTest(log=log), self.assertRaises(ValueError):
                logic_bench.read_summary(log)


class Simulation(unittest.TestCase):
    def test_build_or_run_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder, "broken_tb.sv")
            broken.write_text("module broken_tb; initial begin $display(\"checks = 1\") end endmodule\n")
            with self.assertRaises(RuntimeError):
                logic_bench.simulate("broken_tb", broken, Path(folder))
            stopped = Path(folder, "stopped_tb.sv")
            stopped.write_text("module stopped_tb; initial $fatal(1, \"stopped\"); endmodule\n")
            with self.assertRaises(RuntimeError):
                logic_bench.simulate("stopped_tb", stopped, Path(folder))


if __name__ == "__main__":
    unittest.main()
