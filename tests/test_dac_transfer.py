"""Trim DAC transfer summary tests"""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dac_transfer  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 31e-9


def ramp(changes=None):
    """Return an ideal transfer of 31 nA a code from 5 nA, with some codes moved by a number of LSB."""
    currents = [5e-9 + code * LSB for code in range(64)]
    for code, shift in (changes or {}).items():
        currents[code] += shift * LSB
    return currents


def log(currents):
    return "\n".join(f"current_{code} = {value:.9e}" for code, value in enumerate(currents)) + "\n"


class LinearityTest(unittest.TestCase):
    def test_ideal_ramp(self):
        result = dac_transfer.linearity(ramp())
        self.assertAlmostEqual(result["lsb"], LSB, delta=1e-15)
        self.assertAlmostEqual(max(map(abs, result["dnl"].values())), 0, places=9)
        self.assertAlmostEqual(max(map(abs, result["inl"].values())), 0, places=9)
        self.assertTrue(result["monotonic"])

    def test_low_midscale_code(self):
        result = dac_transfer.linearity(ramp({32: -0.5}))
        self.assertAlmostEqual(result["dnl"][32], -0.5, places=6)
        self.assertAlmostEqual(result["dnl"][33], 0.5, places=6)
        self.assertAlmostEqual(result["inl"][32], -0.5, places=6)
        self.assertEqual(dac_transfer.largest(result["inl"]), (32, result["inl"][32]))
        self.assertTrue(result["monotonic"])

    def test_end_point_line_takes_the_full_scale(self):
        result = dac_transfer.linearity(ramp({63: 6.3}))
        self.assertAlmostEqual(result["lsb"], 1.1 * LSB, delta=1e-15)
        self.assertAlmostEqual(result["inl"][31], 31 / 1.1 - 31, places=6)

    def test_step_down_is_not_monotonic(self):
        result = dac_transfer.linearity(ramp({32: -1.2}))
        self.assertAlmostEqual(result["dnl"][32], -1.2, places=6)
        self.assertFalse(result["monotonic"])

    def test_flat_step_is_not_monotonic(self):
        self.assertFalse(dac_transfer.linearity(ramp({32: -1}))["monotonic"])

    def test_falling_transfer_fails(self):
        with self.assertRaises(dac_transfer.TransferError):
            dac_transfer.linearity([-value for value in ramp()])


class ReadTest(unittest.TestCase):
    def test_reads_every_code(self):
        self.assertEqual(dac_transfer.read_currents(log(ramp()))[40], float(f"{ramp()[40]:.9e}"))

    def test_missing_code_fails(self):
        text = "".join(line + "\n" for line in log(ramp()).splitlines() if not line.startswith("current_17 "))
        with self.assertRaises(dac_transfer.TransferError):
            dac_transfer.read_currents(text)

    def test_garbled_current_fails(self):
        with self.assertRaises(dac_transfer.TransferError):
            dac_transfer.read_currents(log(ramp()).replace("current_5 = ", "current_5 = 1.2.3"))

    def test_failed_run_fails(self):
        with self.assertRaises(dac_transfer.TransferError):
            dac_transfer.read_currents(log(ramp()) + "run_failed = 1\n")

    def test_garbled_case_fails(self):
        with self.assertRaises(dac_transfer.TransferError):
            dac_transfer.read_currents((CASES / "dac_transfer_garbled.txt").read_text())


class SummaryTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, currents):
        path = Path(self.folder.name, name)
        path.write_text(log(currents))
        return str(path)

    def test_worst_sample_in_both_orders(self):
        small = self.write("small.txt", ramp({20: 0.2}))
        large = self.write("large.txt", ramp({40: -0.6}))
        for runs in ([("tt", "1", small), ("tt", "2", large)], [("tt", "2", large), ("tt", "1", small)]):
            lines, passed = dac_transfer.summarise(runs)
            self.assertTrue(passed)
            self.assertIn("Worst DNL: -0.600 LSB at tt sample 2, code 40.", lines)
            self.assertIn("Worst INL: -0.600 LSB at tt sample 2, code 40.", lines)

    def test_not_monotonic_sample_fails(self):
        good = self.write("good.txt", ramp())
        bad = self.write("bad.txt", ramp({32: -1.5}))
        lines, passed = dac_transfer.summarise([("ss_cold", "1", good), ("ss_cold", "2", bad)])
        self.assertFalse(passed)
        self.assertIn("Failed rows: ss_cold/2", lines)

    def test_missing_file_fails(self):
        good = self.write("good.txt", ramp())
        lines, passed = dac_transfer.summarise([("tt", "1", good), ("tt", "2", "/nonexistent/run.txt")])
        self.assertFalse(passed)
        self.assertIn("Failed rows: tt/2", lines)

    def test_main_fails_on_a_failed_run(self):
        bad = Path(self.folder.name, "failed.txt")
        bad.write_text(log(ramp()) + "run_failed = 1\n")
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(dac_transfer.main(["--title", "t", "--run", "tt", "1", str(bad)]), 1)

    def test_main_passes_good_runs(self):
        first = self.write("first.txt", ramp({10: 0.1}))
        second = self.write("second.txt", ramp({11: -0.1}))
        arguments = ["--title", "t", "--run", "tt", "1", first, "--run", "tt", "2", second]
        with contextlib.redirect_stdout(io.StringIO()) as output:
            self.assertEqual(dac_transfer.main(arguments), 0)
        self.assertEqual(output.getvalue().splitlines()[0], "t")


if __name__ == "__main__":
    unittest.main()
