#!/usr/bin/env python3
"""FAGLO bench figures"""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# Wake-ups of the modes bench, signal pixel current in pA
WAKE_SIGNALS = ("400", "800")

# Largest drift of out over the half microsecond before a sleep
SETTLED = 20e-6


class FigureError(Exception):
    pass


def read_values(text, names):
    """Return the last value printed for each name, and fail on a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise FigureError(f"{name} was not printed")
        if not NUMBER.fullmatch(found[name]):
            raise FigureError(f"{name} = {found[name]} is not a number")
        values[name] = float(found[name])
        if not math.isfinite(values[name]):
            raise FigureError(f"{name} is not finite")
    return values


def larger_magnitude(first, second):
    """Return whichever of two signed values is further from zero, as a magnitude."""
    return max(abs(first), abs(second))


def calibration_cycles(values):
    """Return the clock cycles from the release of reset to the rise of cal_done."""
    period = values["clock_period"]
    if period <= 0:
        raise FigureError("the clock period must be positive")
    cycles = values["t_done"] - values["t_release"]
    if cycles <= 0:
        raise FigureError("cal_done rose before reset was released")
    return math.ceil(cycles / period - 1e-6)


def channel(values):
    return {
        "step_mv": 1000 * (values["out_800"] - values["out_400"]),
        "cal_cycles": calibration_cycles(values),
    }


def restart(values):
    half = values["logic_high"] / 2
    if half <= 0:
        raise FigureError("the logic level must be positive")
    code = sum(1 << bit for bit in range(6) if values[f"bit{bit}"] > half)
    return {
        "code": code,
        "cal_cycles": calibration_cycles(values),
        "residual_mv": 1000 * (values["out_end"] - values["vmid_end"]),
    }


def offset(values):
    return {
        "residual_mv": 1000 * larger_magnitude(values["out_10n"] - values["vmid_10n"],
                                               values["out_100n"] - values["vmid_100n"]),
        "untrimmed_mv": 1000 * (values["out_reset"] - values["vmid_reset"]),
    }


def power(values):
    watts = max(values["p_cal"], values["p_idle"])
    if watts <= 0:
        raise FigureError("the supplies delivered no power")
    return {"power_mw": 1000 * watts}


def modes(values):
    period = values["clock_period"]
    if period <= 0:
        raise FigureError("the clock period must be positive")
    errors, cycles, drifts = [], [], []
    for signal in WAKE_SIGNALS:
        wait = values[f"t_done_{signal}"] - values[f"t_exit_{signal}"]
        if wait <= 0:
            raise FigureError(f"cal_done rose before pd fell at the {signal} pA wake-up")
        cycles.append(math.ceil(wait / period - 1e-6))
        errors.append(values[f"out_wake_{signal}"] - values[f"out_before_{signal}"])
        drifts.append(values[f"out_second_{signal}"] - values[f"out_first_{signal}"])
    drift = max(map(abs, drifts))
    if drift > SETTLED:
        raise FigureError(f"out drifted {1e6 * drift:.1f} uV in half a microsecond before a sleep")
    return {
        "wake_error_mv": 1000 * larger_magnitude(*errors),
        "wake_400_mv": 1000 * errors[0],
        "wake_800_mv": 1000 * errors[1],
        "wake_cycles": max(cycles),
        "trim_range_mv": 1000 * min(values["out_code0"] - values["vmid_level"],
                                    values["vmid_level"] - values["out_code63"]),
        "settle_drift_uv": 1e6 * drift,
    }


BENCHES = {
    "channel": (channel, ["t_release", "t_done", "clock_period", "out_400", "out_800"]),
    "restart": (restart, ["t_release", "t_done", "clock_period", "logic_high", "out_end", "vmid_end"]
                + [f"bit{bit}" for bit in range(6)]),
    "offset": (offset, ["out_reset", "vmid_reset", "out_10n", "vmid_10n", "out_100n", "vmid_100n"]),
    "power": (power, ["p_cal", "p_idle"]),
    "modes": (modes, ["clock_period", "vmid_level"]
              + [f"out_code{code}" for code in (0, 63)]
              + [f"{name}_{signal}" for signal in WAKE_SIGNALS
                 for name in ("out_before", "out_first", "out_second", "out_wake", "t_exit", "t_done")]),
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    function, names = BENCHES[arguments[0]]
    if len(arguments) == 2:
        log = Path(arguments[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("figures.py: give a log, or run under signoff", file=sys.stderr)
        return 2
    try:
        figures = function(read_values(log.read_text(errors="replace"), names))
    except (OSError, FigureError) as error:
        print(f"figures.py: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
