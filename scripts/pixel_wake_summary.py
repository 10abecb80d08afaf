#!/usr/bin/env python3
"""Pixel wake-up summary"""

import argparse
import re
import sys

COLUMNS = [("out_error_mv_{signal}_10us", "err_10us", "{:9.3f}"),
           ("out_error_mv_{signal}_12us", "err_12us", "{:9.3f}"),
           ("out_error_mv_{signal}_15us", "err_15us", "{:9.3f}"),
           ("in_error_mv_{signal}_10us", "in_10us", "{:8.3f}"),
           ("pd_sig_step_mv_{signal}", "pd_sig_mv", "{:10.2f}"),
           ("pd_ref_step_mv_{signal}", "pd_ref_mv", "{:10.2f}"),
           ("hold_delay_us_{signal}", "hold_us", "{:8.3f}"),
           ("col_hold_mv_{signal}", "col_mv", "{:7.2f}"),
           ("standby_na_{signal}", "standby_na", "{:11.2f}")]
SIGNALS = ("400p", "800p")
LIMIT_MV = 2.5

TEXT = """faglo_analog wake-up after 20 us of sleep, schematic with sleep from a source

The errors are out against its settled value before sleep, in mV, 10, 12 and 15 us after
sleep falls, with the signal pixel at 400 pA or 800 pA and the reference pixel at 570 pA.
in_10us is four times the change of in_ref less that of in_sig at 10 us. The pd columns
give the largest excursion of each pd from its level at wake-up, edges included, and
col_mv is col_sig against its level before sleep when hold falls. The standby current
is that of vdd while asleep, the two photocurrents included. A row passes when every
error is within 2.5 mV.
"""


def read(path):
    figures = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) += +(\S+)", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--run", nargs=2, action="append", metavar=("CORNER", "LOG"), required=True)
    args = parser.parse_args(argv)

    header = "corner   signal " + " ".join(f"{name:>{len(fmt.format(0.0))}}" for _, name, fmt in COLUMNS) + "  result"
    rows, failures = [], 0
    for corner, path in args.run:
        figures = read(path)
        for signal in SIGNALS:
            keys = [key.format(signal=signal) for key, _, _ in COLUMNS]
            if any(key not in figures for key in keys):
                rows.append(f"{corner:8} {signal:6} missing figures")
                failures += 1
                continue
            errors = [figures[key] for key in keys[:3]]
            result = "pass" if all(abs(one) <= LIMIT_MV for one in errors) else "fail"
            failures += result != "pass"
            cells = " ".join(fmt.format(figures[key]) for key, (_, _, fmt) in zip(keys, COLUMNS))
            rows.append(f"{corner:8} {signal:6} {cells}  {result}")
            print(f"pixel_wake_summary: {corner} {signal} {result}")

    with open(args.output, "w") as record:
        record.write(args.title + "\n\n" + TEXT + "\n" + header + "\n" + "\n".join(rows) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
