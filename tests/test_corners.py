"""Corner table tests"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import corners  # noqa: E402

LIMITS = "tests/cases/corners/limits.toml"
CROSSED = "tests/cases/corners/crossed.toml"


def settled(path, name, *overrides):
    return corners.settle(corners.corners(corners.load(path))[name], list(overrides))


class TableTest(unittest.TestCase):
    def test_locked_corner(self):
        self.assertEqual(settled(LIMITS, "ss_cold"), {
            "process": "ss", "res": "wcs", "cap": "wcs", "temp": "0", "params": "vdd=3.0 vddl=1.08"})

    def test_typical_passives_by_default(self):
        result = settled(LIMITS, "tt")
        self.assertEqual((result["res"], result["cap"]), ("typ", "typ"))

    def test_include_adds_corners_after_its_own(self):
        table = corners.corners(corners.load(CROSSED))
        self.assertEqual(list(table), ["tt", "ss_cold", "ss_bcs"])
        self.assertEqual(settled(CROSSED, "ss_bcs")["res"], "bcs")

    def test_corner_defined_twice_fails(self):
        with self.assertRaises(corners.CornerError):
            corners.corners(corners.load("tests/cases/corners/twice.toml"))

    def test_missing_file_fails(self):
        with self.assertRaises(corners.CornerError):
            corners.load("tests/cases/corners/absent.toml")


class OverrideTest(unittest.TestCase):
    def test_supply_and_temperature(self):
        result = settled(LIMITS, "ss_cold", "vdd=3.6", "temp=70", "vddl=1.32")
        self.assertEqual(result["params"], "vdd=3.6 vddl=1.32")
        self.assertEqual(result["temp"], "70")
        self.assertEqual(result["process"], "ss")

    def test_passives_cannot_be_overridden(self):
        with self.assertRaises(corners.CornerError):
            settled(LIMITS, "ss_cold", "res=bcs")

    def test_unknown_parameter_fails(self):
        with self.assertRaises(corners.CornerError):
            settled(LIMITS, "ss_cold", "vdl=1.08")

    def test_garbled_value_fails(self):
        for override in ("vdd=3.6V", "vdd=", "vdd"):
            with self.assertRaises(corners.CornerError):
                settled(LIMITS, "ss_cold", override)


class CommandTest(unittest.TestCase):
    def test_unknown_corner_fails(self):
        self.assertEqual(corners.main([LIMITS, "ss_cross"]), 2)


if __name__ == "__main__":
    unittest.main()
