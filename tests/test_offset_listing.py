import tempfile
import unittest
from pathlib import Path

from benches import offset_listing


def write_run(folder, corner, number, text):
    run = Path(folder, "spec", "offset", f"{corner}_sample_{number}")
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def run_text(offset, dac):
    return f"offset_uv = {offset}\ndac_share_uv = {dac}\nint1_share_uv = {offset - dac}\n"


class OffsetListing(unittest.TestCase):
    def test_known_spread(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "ss_cold", 2, run_text(300.0, 280.0))
            write_run(folder, "ss_cold", 1, run_text(-100.0, -90.0))
            text, failures = offset_listing.listing([folder])
        self.assertEqual(failures, [])
        self.assertIn("| ss_cold | 1 | -100.0 | -90.0 | -10.0 | yes |", text)
        self.assertIn("| ss_cold | 2 | 300.0 | 280.0 | 20.0 | no |", text)
        # sd of (-100, 300) is 282.8; of (-90, 280) 261.6; of (-10, 20) 21.2
        self.assertIn("| ss_cold | 2 | 282.8 | 261.6 | 21.2 | 5.0 |", text)

    def test_sign_and_order_of_corners(self):
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            write_run(first, "ss_cold", 1, run_text(10.0, 30.0))
            write_run(first, "ss_cold", 2, run_text(20.0, 30.0))
            write_run(second, "ff_hot", 1, run_text(-251.0, -200.0))
            write_run(second, "ff_hot", 2, run_text(-249.0, -200.0))
            text, _ = offset_listing.listing([second, first])
        self.assertIn("| ff_hot | 1 | -251.0 | -200.0 | -51.0 | no |", text)
        self.assertIn("| ff_hot | 2 | -249.0 | -200.0 | -49.0 | yes |", text)
        self.assertIn("| all | 4 |", text)

    def test_stopped_run_is_a_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "ss_cold", 1, run_text(1.0, 2.0))
            write_run(folder, "ss_cold", 2, run_text(3.0, 2.0))
            write_run(folder, "ss_cold", 3, "doAnalyses: TRAN:  Timestep too small\noffset_uv = \n")
            _, failures = offset_listing.listing([folder])
        self.assertEqual(len(failures), 1)
        self.assertIn("ss_cold_sample_3", failures[0])

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "ff_hot", 1, "offset_uv = 1.0\ndac_share_uv = nan?\nint1_share_uv = 1\n")
            write_run(folder, "ff_hot", 2, run_text(3.0, 2.0))
            write_run(folder, "ff_hot", 3, run_text(4.0, 2.0))
            _, failures = offset_listing.listing([folder])
        self.assertEqual(len(failures), 1)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                offset_listing.listing([folder])


if __name__ == "__main__":
    unittest.main()
