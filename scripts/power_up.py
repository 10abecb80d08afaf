#!/usr/bin/env python3
"""Power-up settling summary"""

import argparse
import math
import re
import sys
from pathlib import Path

CODE_LINE = re.compile(r"power_up: code (\S+)")
CPU_LINE = re.compile(r"Total analysis time \(seconds\) = (\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

RAMP_S = 4e-6
WINDOW_S = 0.5e-6
LISTED_S = 10e-6
FINAL_S = 1e-6

EXPLANATION = """\
vdd and vddl ramp from zero to the corner's levels in 4 us, and vmid and the 10 uA bias current
ramp with them. Every block is simulated from its schematic. Both pixels carry 570 pA, and the
trim word is held at a fixed code with cal_done high from the start. Times are counted from the
end of the ramp. The final value of out is its average over the last 1 us of the run, and the
code step is the difference of the final values of the lowest and highest codes over their
distance. The release time of a code is the time after which out stays within a quarter of a
code step of its final value, which is the least time from settled supplies to the release of
rst_n. The CPU time is ngspice's analysis time of the code's transient."""


class PowerUpError(Exception):
    pass


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise PowerUpError(f"{what}: {text} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise PowerUpError(f"{what}: {text} is not finite")
    return value


def read_log(text):
    """Return the CPU seconds of each code in the order run, and fail on a code without its time."""
    codes, seconds = [], {}
    for line in text.splitlines():
        # Find the markers anywhere in a line
        # ngspice's progress output on stderr ends without a newline, so the next line of the
        # log may be joined to it.
        if match := CODE_LINE.search(line):
            if not match[1].isdigit():
                raise PowerUpError(f"code {match[1]} is not a whole number")
            codes.append(int(match[1]))
        elif match := CPU_LINE.search(line):
            if not codes or codes[-1] in seconds:
                raise PowerUpError("an analysis time without its code")
            seconds[codes[-1]] = number(match[1], f"CPU time of code {codes[-1]}")
    if not codes:
        raise PowerUpError("the log names no code")
    for code in codes:
        if code not in seconds:
            raise PowerUpError(f"code {code} has no analysis time")
    if len(set(codes)) != len(codes):
        raise PowerUpError("a code was run twice")
    return {code: seconds[code] for code in codes}


def read_waves(text):
    """Return the time, out and vbu columns of a wrdata file of out, vbu and vmid."""
    times, outs, biases = [], [], []
    for index, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise PowerUpError(f"line {index} has {len(fields)} columns instead of 6")
        values = [number(field, f"line {index}") for field in fields]
        if not values[0] == values[2] == values[4]:
            raise PowerUpError(f"line {index} has three different times")
        if times and values[0] <= times[-1]:
            raise PowerUpError(f"line {index} goes back in time")
        times.append(values[0])
        outs.append(values[1])
        biases.append(values[3])
    if len(times) < 2:
        raise PowerUpError("fewer than two time points")
    return times, outs, biases


def value_at(times, values, when):
    """Interpolate a waveform linearly at a time inside it."""
    if not times[0] <= when <= times[-1]:
        raise PowerUpError(f"{when:.3g} s is outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def average(times, values, start, end):
    """Return the time average of a piecewise-linear waveform from start to end."""
    points = [start] + [time for time in times if start < time < end] + [end]
    area = 0.0
    for first, second in zip(points, points[1:]):
        area += (second - first) * (value_at(times, values, first) + value_at(times, values, second)) / 2
    return area / (end - start)


def rises(times, values, start, width=WINDOW_S):
    """Return the start of each whole window after start, relative to it, and the rise across it."""
    windows = []
    offset = 0.0
    while start + offset + width <= times[-1] * (1 + 1e-12):
        end = min(start + offset + width, times[-1])
        windows.append((offset, value_at(times, values, end) - value_at(times, values, start + offset)))
        offset = round(offset + width, 12)
    return windows


def settling(times, values, start, final, tolerance):
    """Return the time after start from which the waveform stays within tolerance of final."""
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if time > start]
    outside = [index for index, (_, value) in enumerate(points) if abs(value - final) > tolerance]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(points) - 1:
        raise PowerUpError("the waveform is outside the tolerance at the end of the run")
    (early, before), (late, after) = points[last], points[last + 1]
    deviation, next_deviation = before - final, after - final
    edge = math.copysign(tolerance, deviation)
    share = (deviation - edge) / (deviation - next_deviation)
    return early + share * (late - early) - start


def measure(log_text, waves_by_code, ramp=RAMP_S, final_window=FINAL_S):
    """Return the figures of a power-up run, from its log and the waveform text of each code."""
    seconds = read_log(log_text)
    if len(seconds) < 2:
        raise PowerUpError("a code step needs at least two codes")
    runs = {}
    for code in seconds:
        if code not in waves_by_code:
            raise PowerUpError(f"no waveform of code {code}")
        try:
            runs[code] = read_waves(waves_by_code[code])
        except PowerUpError as error:
            raise PowerUpError(f"code {code}: {error}") from error

    # Take the final levels and the code step
    finals = {}
    for code, (times, outs, biases) in runs.items():
        end = times[-1]
        if end - final_window < ramp:
            raise PowerUpError(f"code {code} ends before its final window")
        finals[code] = (average(times, outs, end - final_window, end), average(times, biases, end - final_window, end))
    low, high = min(finals), max(finals)
    step = (finals[low][0] - finals[high][0]) / (high - low)
    if step <= 0:
        raise PowerUpError(f"out does not fall from code {low} to code {high}")
    tolerance = step / 4

    figures = {"code_step_mv": 1000 * step, "tolerance_mv": 1000 * tolerance}
    windows = {}
    for code, (times, outs, biases) in runs.items():
        release = settling(times, outs, ramp, finals[code][0], tolerance)
        if ramp + release > times[-1] - final_window:
            raise PowerUpError(f"out of code {code} settles only inside its final window")
        windows[code] = rises(times, biases, ramp)
        late = [rise for offset, rise in windows[code] if offset >= LISTED_S - 1e-12]
        figures[f"release_after_us_code{code}"] = 1e6 * release
        figures[f"out_final_v_code{code}"] = finals[code][0]
        figures[f"vbu_final_v_code{code}"] = finals[code][1]
        figures[f"vbu_rise_late_mv_code{code}"] = 1000 * max(late, key=abs) if late else 0.0
        figures[f"cpu_s_code{code}"] = seconds[code]
    return figures, windows


def label(offset):
    """Name a window start such as 2.5 us as 2u5."""
    tenths = round(offset * 1e7)
    return f"{tenths // 10}u{tenths % 10}"


def window_figures(windows):
    return {f"vbu_rise_mv_code{code}_{label(offset)}": 1000 * rise
            for code, listed in windows.items() for offset, rise in listed if offset < LISTED_S - 1e-12}


def record(title, corner, command, figures, windows):
    """Return the record's text."""
    codes = list(windows)
    lines = [title, "", EXPLANATION, "", f"Corner: {corner}", f"Command: {command}", ""]
    lines.append(f"code_step_mv = {figures['code_step_mv']:.3f}")
    lines.append(f"tolerance_mv = {figures['tolerance_mv']:.3f}")
    for code in codes:
        lines.append("")
        lines.append(f"release_after_us_code{code} = {figures[f'release_after_us_code{code}']:.2f}")
        lines.append(f"out_final_v_code{code} = {figures[f'out_final_v_code{code}']:.5f}")
        lines.append(f"vbu_final_v_code{code} = {figures[f'vbu_final_v_code{code}']:.5f}")
        lines.append(f"vbu_rise_late_mv_code{code} = {figures[f'vbu_rise_late_mv_code{code}']:.4f}")
        lines.append(f"cpu_s_code{code} = {figures[f'cpu_s_code{code}']:.1f}")

    # Tabulate the bias line's rise window by window
    lines += ["", f"Rise of vbu in each 0.5 us window of the first {LISTED_S * 1e6:g} us after the ramp, in mV",
              "(the figures vbu_rise_mv_codeN_WINDOW). vbu_rise_late_mv is the largest rise after that.", ""]
    lines.append(f"{'after_us':>8}" + "".join(f"{'code ' + str(code):>10}" for code in codes))
    listed = window_figures(windows)
    for offset, _ in windows[codes[0]]:
        if offset >= LISTED_S - 1e-12:
            break
        row = [listed.get(f"vbu_rise_mv_code{code}_{label(offset)}") for code in codes]
        lines.append(f"{offset * 1e6:8.1f}" + "".join(f"{value:10.3f}" if value is not None else f"{'-':>10}" for value in row))
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="Summarise a power-up run")
    parser.add_argument("--title", required=True, help="first line of the record")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--output", required=True, help="the record to write")
    parser.add_argument("folder", help="the run folder, with run.log and power_up_codeN.txt")
    options = parser.parse_args(arguments)

    folder = Path(options.folder)
    try:
        print(f"power_up: reading {folder / 'run.log'}", file=sys.stderr)
        log_text = (folder / "run.log").read_text(errors="replace")
        waves = {}
        for code in read_log(log_text):
            path = folder / f"power_up_code{code}.txt"
            print(f"power_up: reading {path}", file=sys.stderr)
            waves[code] = path.read_text(errors="replace")
        figures, windows = measure(log_text, waves)
    except (OSError, PowerUpError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 1

    for name, value in {**figures, **window_figures(windows)}.items():
        print(f"{name} = {value:.6g}")
    Path(options.output).write_text(record(options.title, options.corner, options.command, figures, windows))
    print(f"power_up: wrote {options.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
