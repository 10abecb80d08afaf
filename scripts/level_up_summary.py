#!/usr/bin/env python3
"""Level shifter summary"""

import argparse
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^([A-Za-z_]\w*) +=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
GARBLED = "garbled"

FIGURES = ["t_rise_ns", "t_fall_ns", "out_high", "out_low", "outb_high", "outb_low",
           "i_static_na", "vddl_min", "margin_mv", "vdd_supply"]
DELAY_LIMIT_NS = 20
STATIC_LIMIT_NA = 10

HEADER = """\
faglo_level_up across corners and mismatch

The margin is the corner's vddl minus the lowest logic supply (vddl_min) at which
out and outb still reach their rails within 20 ns of each input edge. A row passes
when both delays are under 20 ns, out and outb reach 90 % and 10 % of vdd, the
static current is under 10 nA and the margin is positive. ss_cross is the ss
process at vdd 3.6 V, vddl 1.08 V and 0 C. The sample is the mismatch seed, and
the search resolves vddl_min to about 6 mV.
"""
ROW = "{:<9} {:<7} {:>9} {:>9} {:>8} {:>8} {:>11} {:>8} {:>9}  {}"


def read_figures(text):
    """Return the last value printed under each name, or GARBLED where it is not a finite number."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        value = match[2]
        if NUMBER.fullmatch(value) and math.isfinite(float(value)):
            figures[match[1]] = float(value)
        else:
            figures[match[1]] = GARBLED
    return figures


def judge(figures):
    """Return the reasons why a run fails, and whether its figures are complete."""
    reasons = []
    if "run_failed" in figures:
        reasons.append("run stopped")
    for name in FIGURES:
        if name not in figures:
            reasons.append(f"no {name}")
        elif figures[name] == GARBLED:
            reasons.append(f"garbled {name}")
    if reasons:
        return reasons, False

    # Apply the criteria
    vdd = figures["vdd_supply"]
    if not 0 < figures["t_rise_ns"] < DELAY_LIMIT_NS:
        reasons.append("rise delay")
    if not 0 < figures["t_fall_ns"] < DELAY_LIMIT_NS:
        reasons.append("fall delay")
    if figures["out_high"] < 0.9 * vdd or figures["outb_high"] < 0.9 * vdd:
        reasons.append("high level")
    if figures["out_low"] > 0.1 * vdd or figures["outb_low"] > 0.1 * vdd:
        reasons.append("low level")
    if figures["i_static_na"] >= STATIC_LIMIT_NA:
        reasons.append("static current")
    if figures["margin_mv"] <= 0:
        reasons.append("margin")
    return reasons, True


def show(figures, name, places):
    value = figures.get(name)
    return "-" if value is None or value == GARBLED else f"{value:.{places}f}"


def summarize(title, runs):
    """Return the record for (corner, sample, text) runs, and the failed rows."""
    rows = []
    failed = []
    worst = None
    for corner, sample, text in runs:
        figures = read_figures(text) if text is not None else {}
        reasons, complete = judge(figures) if text is not None else (["no output"], False)
        if complete and (worst is None or figures["margin_mv"] < worst[0]):
            worst = (figures["margin_mv"], f"{corner}, sample {sample}")
        if reasons:
            failed.append(f"{corner}/{sample}")
        rows.append(ROW.format(
            corner, sample, show(figures, "t_rise_ns", 2), show(figures, "t_fall_ns", 2),
            show(figures, "out_high", 3), show(figures, "out_low", 3),
            show(figures, "i_static_na", 3), show(figures, "vddl_min", 3),
            show(figures, "margin_mv", 0), "FAIL: " + ", ".join(reasons) if reasons else "pass"))

    lines = [title, "", HEADER]
    lines.append(ROW.format("corner", "sample", "t_rise_ns", "t_fall_ns", "out_high", "out_low",
                            "i_static_na", "vddl_min", "margin_mv", "result"))
    lines += rows
    lines.append("")
    lines.append("Worst margin: none measured." if worst is None
                 else f"Worst margin: {worst[0]:.0f} mV at {worst[1]}.")
    lines.append("Failed rows: " + (" ".join(failed) if failed else "none"))
    return "\n".join(lines) + "\n", failed


def main(arguments):
    parser = argparse.ArgumentParser(description="Summarise level shifter runs into a record.")
    parser.add_argument("--title", required=True, help="first line of the record")
    parser.add_argument("--output", required=True, help="record to write")
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("CORNER", "SAMPLE", "LOG"), help="one run and its output")
    options = parser.parse_args(arguments)

    # Read each run
    runs = []
    for corner, sample, log in options.run:
        try:
            text = Path(log).read_text(errors="replace")
        except OSError as error:
            print(f"level_up_summary: cannot read {log}: {error.strerror}", file=sys.stderr)
            text = None
        runs.append((corner, sample, text))

    # Write the record
    record, failed = summarize(options.title, runs)
    Path(options.output).write_text(record)
    sys.stdout.write(record)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
