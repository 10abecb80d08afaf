# Finger merge tests

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "merge")
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")


def merge(magic):
    """Run the merge on the test cell and return its exit status, output lines and message."""
    with tempfile.TemporaryDirectory() as folder:
        output = os.path.join(folder, "merged.spice")
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "cell.spice"), "merge_cell",
                                 os.path.join(CASES, magic), output], capture_output=True, text=True)
        lines = []
        if os.path.exists(output):
            with open(output) as handle:
                lines = handle.read().splitlines()
    return result.returncode, lines, result.stdout + result.stderr


def devices(lines):
    return [line for line in lines if line[:1] in "xX" and not line.startswith("*")]


class MergeTest(unittest.TestCase):

    def test_schematic_order_and_names(self):
        status, lines, _ = merge("magic.spice")
        self.assertEqual(status, 0)
        names = [line.split()[0] for line in devices(lines)]
        self.assertEqual(names, ["xpair", "xtail", "xload", "xleg_xr1", "xleg_xr2", "xcap"])

    def test_fingers_summed(self):
        _, lines, _ = merge("magic.spice")
        pair = devices(lines)[0].split()
        self.assertEqual(pair[1:6], ["out", "in", "tail", "vss", "sg13_hv_nmos"])
        params = dict(word.split("=") for word in pair[6:])
        self.assertEqual(float(params["w"]), 8e-6)
        self.assertEqual(params["ng"], "2")
        # X1 is drawn with its drain on tail, so its areas swap
        self.assertAlmostEqual(float(params["ad"]), 0.6e-12 + 0.3e-12)
        self.assertAlmostEqual(float(params["as"]), 0.4e-12 + 0.6e-12)

    def test_inner_net_found_through_the_chain(self):
        _, lines, _ = merge("magic.spice")
        legs = devices(lines)[3:5]
        self.assertEqual(legs[0].split()[1:3], ["out", "net_7_1"])
        self.assertEqual(legs[1].split()[1:3], ["net_7_1", "in"])

    def test_dummies_dropped_and_capacitance_kept(self):
        _, lines, message = merge("magic.spice")
        text = "\n".join(lines)
        self.assertNotIn("X4 ", text)
        self.assertNotIn("X5 ", text)
        self.assertIn("Cw0 out in 1.5e-15", text)
        self.assertIn("Cw1 tail vss 2.25e-15", text)
        self.assertIn("Rfloat0 net_9_0 0 1e15", text)
        self.assertIn("6 extracted transistors merged into 3", message)

    def test_missing_finger_fails(self):
        status, lines, message = merge("magic_short.spice")
        self.assertEqual(status, 1)
        self.assertEqual(lines, [])
        self.assertIn("xpair", message)


if __name__ == "__main__":
    unittest.main()
