import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import same_record  # noqa: E402


class SameRecord(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, adders, decisions, estimate, k=33, half=1, bits=None):
        folder = self.path / name
        folder.mkdir()
        bits = bits or "".join(map(str, decisions))
        (folder / "record.txt").write_text(f"k {k}\nhalf {half}\nbits {bits}\nestimate {estimate}\nspan 0.8\n")
        (folder / "strobes.txt").write_text("time_s adder_v decision\n" + "".join(
            f"{n * 2e-5:.6e} {a:.9e} {d}\n" for n, (a, d) in enumerate(zip(adders, decisions))))
        return same_record.read(folder)

    def test_same_run(self):
        first = self.write("a", [1e-3, -2e-3, 5e-4], [1, 0, 1], 0.04)
        second = self.write("b", [1.01e-3, -2.02e-3, 5.2e-4], [1, 0, 1], 0.04)
        self.assertTrue(same_record.compare(first, second)[1])

    def test_adder_apart(self):
        # 60 uV apart at the second strobe, over the 50 uV allowed
        first = self.write("a", [1e-3, -2e-3, 5e-4], [1, 0, 1], 0.04)
        second = self.write("b", [1e-3, -2.06e-3, 5e-4], [1, 0, 1], 0.04)
        lines, agree = same_record.compare(first, second)
        self.assertFalse(agree)
        self.assertIn("60.00 uV", lines[2])

    def test_a_flip_within_the_quantisation_share(self):
        # the third decision differs, after which only the estimates are compared: 20 ppm apart passes, 30 fails
        first = self.write("a", [1e-3, -2e-3, 1e-6], [1, 0, 1], 0.04)
        close = self.write("b", [1e-3, -2e-3, -1e-6], [1, 0, 0], 0.04 + 20e-6 * 1.6)
        far = self.write("c", [1e-3, -2e-3, -1e-6], [1, 0, 0], 0.04 + 30e-6 * 1.6)
        self.assertTrue(same_record.compare(first, close)[1])
        self.assertFalse(same_record.compare(first, far)[1])
        self.assertFalse(same_record.compare(far, first)[1])

    def test_same_decisions_need_the_same_estimate(self):
        first = self.write("a", [1e-3, -2e-3, 5e-4], [1, 0, 1], 0.04)
        second = self.write("b", [1e-3, -2e-3, 5e-4], [1, 0, 1], 0.04 + 5e-6 * 1.6)
        self.assertFalse(same_record.compare(first, second)[1])

    def test_other_k_or_half(self):
        first = self.write("a", [1e-3], [1], 0.04)
        self.assertFalse(same_record.compare(first, self.write("b", [1e-3], [1], 0.04, k=32))[1])
        self.assertFalse(same_record.compare(self.write("c", [1e-3], [1], 0.04, half=0), first)[1])

    def test_garbled_or_missing(self):
        folder = self.path / "a"
        self.write("a", [1e-3], [1], 0.04)
        (folder / "strobes.txt").write_text("time_s adder_v decision\n1e-5 0.001\n")
        with self.assertRaises(ValueError):
            same_record.read(folder)
        (folder / "strobes.txt").unlink()
        with self.assertRaises(OSError):
            same_record.read(folder)
        with self.assertRaises(ValueError):
            same_record.read(self.path / "none")


if __name__ == "__main__":
    unittest.main()
