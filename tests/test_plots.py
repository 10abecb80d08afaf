"""Datasheet plot reader tests"""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def quiet(function, *arguments):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return function(*arguments)


class ColumnTest(unittest.TestCase):
    def test_channel_waves(self):
        time, vectors = quiet(plots.read_columns, CASES / "channel_waves.txt", plots.CHANNEL_VECTORS)
        self.assertEqual(time, [0.0, 6e-6, 7e-6, 1.2e-5])
        self.assertEqual(vectors["out"], [1.68, 1.52, 1.49, 1.50])
        self.assertEqual(vectors["cal_done"], [0.0, 0.0, 0.0, 1.2])
        self.assertEqual(vectors["vmid"], [1.5] * 4)

    def test_trim_codes(self):
        _, vectors = quiet(plots.read_columns, CASES / "channel_waves.txt", plots.CHANNEL_VECTORS)
        self.assertEqual(plots.trim_codes(vectors), [32, 48, 40, 43])

    def test_too_few_vectors_fail(self):
        with self.assertRaises(plots.PlotError):
            quiet(plots.read_columns, CASES / "channel_waves.txt", plots.CHANNEL_VECTORS[:-1])

    def test_short_line_fails(self):
        with self.assertRaises(plots.PlotError):
            quiet(plots.read_columns, CASES / "ac_short_line.txt", ["gain_db", "phase_deg"])

    def test_garbled_number_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "waves.txt")
            path.write_text(" 1e3 -55.4  1e3 0.1\n 2e3 -55.4x  2e3 0.2\n")
            with self.assertRaises(plots.PlotError):
                quiet(plots.read_columns, path, ["gain_db", "phase_deg"])

    def test_scales_that_differ_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "waves.txt")
            path.write_text(" 1e3 -55.4  1e3 0.1\n 2e3 -55.4  3e3 0.2\n")
            with self.assertRaises(plots.PlotError):
                quiet(plots.read_columns, path, ["gain_db", "phase_deg"])

    def test_missing_file_fails(self):
        with self.assertRaises(plots.PlotError):
            quiet(plots.read_columns, CASES / "absent.txt", ["onoise_spectrum"])


class FigureTest(unittest.TestCase):
    def test_last_value_wins(self):
        self.assertEqual(quiet(plots.read_figures, CASES / "run.log", ["bw_mhz"]), {"bw_mhz": 2.539912})

    def test_missing_figure_fails(self):
        with self.assertRaises(plots.PlotError):
            quiet(plots.read_figures, CASES / "run.log", ["vn_mv"])


class OffsetTest(unittest.TestCase):
    def test_samples(self):
        table = quiet(plots.read_offsets, CASES / "offset", ["tt"], 2)
        self.assertEqual(table, {"tt": [(1, 2.917, -11.725), (2, 3.715, 22.734)]})

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "lacks offset samples"):
            quiet(plots.read_offsets, CASES / "offset", ["tt", "ss_cold"], 2)

    def test_missing_sample_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "tt sample 3"):
            quiet(plots.read_offsets, CASES / "offset", ["tt"], 3)

    def test_garbled_sample_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "not a number"):
            quiet(plots.read_offsets, CASES / "garbled", ["tt"], 1)

    def arguments(self, folder, corners):
        return ["--check-offset", "--runs", "r", "--transfer", "t", "--offset", str(folder),
                "--corners", corners, "--samples", "2", "--output", "o"]

    def test_check_passes_a_complete_folder(self):
        self.assertEqual(quiet(plots.main, self.arguments(CASES / "offset", "tt")), 0)

    def test_check_fails_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(quiet(plots.main, self.arguments(folder, "tt")), 1)

    def test_check_fails_without_corners(self):
        self.assertEqual(quiet(plots.main, self.arguments(CASES / "offset", " ")), 1)


if __name__ == "__main__":
    unittest.main()
