"""HV length review tests"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_lengths  # noqa: E402


class ReviewTest(unittest.TestCase):
    def test_short_nmos_is_found(self):
        text = ".subckt cell a b\nxm1 a b 0 0 sg13_hv_nmos w=1u l=0.45u\n.ends\n"
        self.assertEqual(len(check_lengths.review("cell", text)[0]), 1)

    def test_rated_devices_pass(self):
        text = ".subckt cell a b\nxm1 a b 0 0 sg13_hv_nmos w=1u l=0.6u\nxm2 a b 0 0 sg13_hv_pmos w=1u l=500n\n.ends\n"
        self.assertEqual(check_lengths.review("cell", text)[0], [])

    def test_short_pmos_is_found(self):
        text = ".subckt cell a b\nxm1 a b 0 0 sg13_hv_pmos w=1u l=0.45u\n.ends\n"
        self.assertEqual(len(check_lengths.review("cell", text)[0]), 1)

    def test_listed_exception_passes_only_in_its_cell(self):
        line = "xpull_a a b 0 0 sg13_hv_nmos w=4u l=0.45u\n"
        self.assertEqual(check_lengths.review("x", ".subckt faglo_level_up a b\n" + line + ".ends\n")[0], [])
        self.assertEqual(len(check_lengths.review("x", ".subckt other a b\n" + line + ".ends\n")[0]), 1)

    def test_garbled_length_fails(self):
        with self.assertRaises(ValueError):
            check_lengths.review("cell", ".subckt cell a\nxm1 a a 0 0 sg13_hv_nmos w=1u l=short\n.ends\n")

    def test_netlists_without_devices_fail(self):
        empty = Path(__file__).resolve().parent / "cases" / "no_devices.spice"
        self.assertEqual(check_lengths.main([str(empty)]), 1)

    def test_missing_file_fails(self):
        self.assertEqual(check_lengths.main(["/nonexistent/cell.spice"]), 1)


if __name__ == "__main__":
    unittest.main()
