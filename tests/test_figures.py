"""Bench figure tests"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

CHANNEL_LOG = """\
t_release           =  3.000000e-06 targ=  3.000000e-06
t_done              =  1.150300e-05 targ=  1.150300e-05
clock_period        =  1.000000e-06 targ=  2.500000e-06 trig=  1.500000e-06
out_400             =  1.449300e+00 from=  1.150000e-04 to=  1.200000e-04
out_800             =  1.547900e+00 from=  2.150000e-04 to=  2.200000e-04
"""


def channel_log(**changes):
    lines = []
    for line in CHANNEL_LOG.splitlines():
        name = line.split()[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    return "\n".join(lines)


def channel_figures(text):
    return figures.channel(figures.read_values(text, figures.BENCHES["channel"][1]))


class ChannelTest(unittest.TestCase):
    def test_known_step_and_cycles(self):
        result = channel_figures(CHANNEL_LOG)
        self.assertAlmostEqual(result["step_mv"], 98.6, places=6)
        self.assertEqual(result["cal_cycles"], 9)

    def test_step_sign_follows_the_levels(self):
        result = channel_figures(channel_log(out_400="1.5479", out_800="1.4493"))
        self.assertAlmostEqual(result["step_mv"], -98.6, places=6)

    def test_cycles_scale_with_the_period(self):
        result = channel_figures(channel_log(clock_period="5e-07"))
        self.assertEqual(result["cal_cycles"], 18)

    def test_whole_cycles_are_not_rounded_up(self):
        result = channel_figures(channel_log(t_done="1.2e-05"))
        self.assertEqual(result["cal_cycles"], 9)

    def test_done_before_release_fails(self):
        with self.assertRaises(figures.FigureError):
            channel_figures(channel_log(t_done="2e-06"))

    def test_missing_value_fails(self):
        with self.assertRaises(figures.FigureError):
            channel_figures(channel_log(out_800=None))

    def test_garbled_value_fails(self):
        with self.assertRaises(figures.FigureError):
            channel_figures(channel_log(t_done="failed"))

    def test_empty_log_fails(self):
        with self.assertRaises(figures.FigureError):
            channel_figures("")


class OffsetTest(unittest.TestCase):
    def values(self, at_10n, at_100n):
        return {"out_reset": 1.52, "vmid_reset": 1.5, "out_10n": 1.5 + at_10n, "vmid_10n": 1.5,
                "out_100n": 1.5 + at_100n, "vmid_100n": 1.5}

    def test_larger_magnitude_in_both_orders(self):
        self.assertAlmostEqual(figures.offset(self.values(0.004, -0.009))["residual_mv"], 9.0, places=6)
        self.assertAlmostEqual(figures.offset(self.values(-0.009, 0.004))["residual_mv"], 9.0, places=6)
        self.assertAlmostEqual(figures.offset(self.values(0.012, 0.003))["residual_mv"], 12.0, places=6)
        self.assertAlmostEqual(figures.offset(self.values(0.003, 0.012))["residual_mv"], 12.0, places=6)

    def test_untrimmed_keeps_its_sign(self):
        values = self.values(0, 0) | {"out_reset": 1.47}
        self.assertAlmostEqual(figures.offset(values)["untrimmed_mv"], -30.0, places=6)

    def test_missing_level_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_values("out_reset = 1.5\n", figures.BENCHES["offset"][1])


RESTART_LOG = """\
t_release           =  8.001000e-06 targ=  8.001000e-06
t_done              =  1.650400e-05 targ=  1.650400e-05
clock_period        =  1.000000e-06 targ=  2.500000e-06 trig=  1.500000e-06
bit5                =  1.200000e+00
bit4                =  6.720900e-08
bit3                =  6.720900e-08
bit2                =  1.200000e+00
bit1                =  6.720900e-08
bit0                =  1.199000e+00
logic_high          =  1.200000e+00
out_end             =  1.499700e+00 from=  1.800000e-05 to=  2.000000e-05
vmid_end            =  1.499900e+00 from=  1.800000e-05 to=  2.000000e-05
"""


def restart_figures(text):
    return figures.restart(figures.read_values(text, figures.BENCHES["restart"][1]))


class RestartTest(unittest.TestCase):
    def test_code_cycles_and_residual(self):
        result = restart_figures(RESTART_LOG)
        self.assertEqual(result["code"], 37)
        self.assertEqual(result["cal_cycles"], 9)
        self.assertAlmostEqual(result["residual_mv"], -0.2, places=6)

    def test_missing_bit_fails(self):
        text = "\n".join(line for line in RESTART_LOG.splitlines() if not line.startswith("bit3"))
        with self.assertRaises(figures.FigureError):
            restart_figures(text)


class PowerTest(unittest.TestCase):
    def test_larger_average_in_both_orders(self):
        self.assertAlmostEqual(figures.power({"p_cal": 4e-4, "p_idle": 3e-4})["power_mw"], 0.4)
        self.assertAlmostEqual(figures.power({"p_cal": 3e-4, "p_idle": 4e-4})["power_mw"], 0.4)

    def test_no_power_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.power({"p_cal": 0.0, "p_idle": -1e-6})


MODES_LOG = (Path(__file__).resolve().parent / "cases" / "modes" / "tt.log").read_text()


def modes_figures(**changes):
    values = figures.read_values(MODES_LOG, figures.BENCHES["modes"][1])
    values.update(changes)
    return figures.modes(values)


class ModesTest(unittest.TestCase):
    def test_known_run(self):
        result = modes_figures()
        self.assertAlmostEqual(result["wake_error_mv"], 0.068, places=6)
        self.assertAlmostEqual(result["wake_400_mv"], 0.068, places=6)
        self.assertAlmostEqual(result["wake_800_mv"], 0.002, places=6)
        self.assertEqual(result["wake_cycles"], 12)
        self.assertAlmostEqual(result["trim_range_mv"], 172.402, places=6)
        self.assertAlmostEqual(result["settle_drift_uv"], 7.0, places=6)
        self.assertNotIn("standby_ua", result)

    def test_wake_error_in_both_orders(self):
        low = {"out_before_400": 1.45, "out_before_800": 1.55}
        self.assertAlmostEqual(modes_figures(**low, out_wake_400=1.452, out_wake_800=1.549)["wake_error_mv"], 2.0)
        self.assertAlmostEqual(modes_figures(**low, out_wake_400=1.449, out_wake_800=1.552)["wake_error_mv"], 2.0)
        self.assertAlmostEqual(modes_figures(**low, out_wake_400=1.447, out_wake_800=1.551)["wake_error_mv"], 3.0)
        self.assertAlmostEqual(modes_figures(**low, out_wake_400=1.447, out_wake_800=1.551)["wake_400_mv"], -3.0)

    def test_trim_range_takes_the_smaller_side(self):
        self.assertAlmostEqual(modes_figures(out_code0=1.65, out_code63=1.30, vmid_level=1.5)["trim_range_mv"], 150.0)
        self.assertAlmostEqual(modes_figures(out_code0=1.70, out_code63=1.36, vmid_level=1.5)["trim_range_mv"], 140.0)

    def test_swapped_codes_give_a_negative_range(self):
        self.assertLess(modes_figures(out_code0=1.33, out_code63=1.67, vmid_level=1.5)["trim_range_mv"], 0)

    def test_slowest_wake_counts(self):
        exit_400 = figures.read_values(MODES_LOG, ["t_exit_400"])["t_exit_400"]
        self.assertEqual(modes_figures(t_done_400=exit_400 + 19.5e-6)["wake_cycles"], 20)
        self.assertEqual(modes_figures(t_done_800=exit_400 + 20.5e-6)["wake_cycles"], 21)

    def test_done_before_pd_falls_fails(self):
        with self.assertRaises(figures.FigureError):
            modes_figures(t_done_800=1.0e-6)

    def test_unsettled_level_before_sleep_fails(self):
        level = {"out_first_800": 1.37600, "out_second_800": 1.37603}
        with self.assertRaises(figures.FigureError):
            modes_figures(**level)
        level["out_second_800"] = 1.37597
        with self.assertRaises(figures.FigureError):
            modes_figures(**level)
        level["out_second_800"] = 1.376015
        self.assertAlmostEqual(modes_figures(**level)["settle_drift_uv"], 15.0, places=6)

    def test_missing_wake_fails(self):
        text = "\n".join(line for line in MODES_LOG.splitlines() if not line.startswith("out_wake_400"))
        with self.assertRaises(figures.FigureError):
            figures.read_values(text, figures.BENCHES["modes"][1])


class CommandTest(unittest.TestCase):
    def test_missing_log_fails(self):
        self.assertEqual(figures.main(["channel", "/nonexistent/run.log"]), 1)

    def test_unknown_bench_fails(self):
        self.assertEqual(figures.main(["nobench"]), 2)


if __name__ == "__main__":
    unittest.main()
