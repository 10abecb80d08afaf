#!/usr/bin/env python3
"""Wake-up record"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from figures import FigureError, read_values  # noqa: E402

FIGURES = ["wake_error_mv", "wake_us", "sleep_ms"]
DRIFTS = ["gate_sig_drift", "gate_ref_drift", "col_sig_drift", "col_ref_drift", "pd_sig_drift", "pd_ref_drift"]
LIMIT_MV = 2.5
ROW = "{:<8} {:>6} {:>5} {:>9} {:>9} {:>9} {:>8}  {}"
LONG_ROW = "{:<14} {:>6} {:>9} {:>9}" + " {:>8}" * len(DRIFTS) + "  {}"

HEADER = f"""\
faglo_analog wake-up error against light

Each run loads code 32 at the release of rst_n with both photocurrents held from the
operating point, sleeps and wakes. The error is out when cal_done rises minus out
averaged over the microsecond before pd rose. The signal pixel carries ratio times
the reference current. A row passes within {LIMIT_MV} mV.
"""

LONG_HEADER = """\
Long sleeps at the leakiest corner

The signal pixel carries 400 pA or 800 pA against 570 pA. The drifts are those of the
held nodes in mV/ms, from 20 us after pd rose to the end of the sleep: the follower
gates, the column lines and the photodiodes.
"""


def parse_current(text):
    """Return a current written as a SPICE number with an optional scale letter."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    if text and text[-1] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def verdict(error_mv):
    """Return whether an error passes, and its word for the record."""
    passed = abs(error_mv) <= LIMIT_MV
    return passed, "pass" if passed else f"FAIL, over {LIMIT_MV} mV"


def row_of(corner, reference, ratio, log):
    """Return the record row of one run at one light level and whether it passed."""
    try:
        signal = f"{parse_current(reference) * float(ratio):.3g}"
    except ValueError:
        return ROW.format(corner, reference, ratio, "-", "-", "-", "-", "FAIL, unreadable light level"), False
    try:
        values = read_values(Path(log).read_text(errors="replace"), FIGURES)
    except (OSError, FigureError) as error:
        return ROW.format(corner, reference, ratio, signal, "-", "-", "-", f"FAIL, {error}"), False
    passed, word = verdict(values["wake_error_mv"])
    return ROW.format(corner, reference, ratio, signal, f"{values['sleep_ms']:.3f}",
                      f"{values['wake_error_mv']:.3f}", f"{values['wake_us']:.2f}", word), passed


def long_run(label, signal, log):
    """Return the row of one long sleep, its sleep in ms and its error in mV, both None if unread.

    A long sleep over the limit is what the series looks for, so it is marked and not failed.
    """
    try:
        values = read_values(Path(log).read_text(errors="replace"), FIGURES + DRIFTS)
    except (OSError, FigureError) as error:
        return LONG_ROW.format(label, signal, "-", "-", *["-"] * len(DRIFTS), f"FAIL, {error}"), None, None
    error = values["wake_error_mv"]
    word = "within" if abs(error) <= LIMIT_MV else f"over {LIMIT_MV} mV"
    drifts = [f"{values[name]:.3f}" for name in DRIFTS]
    row = LONG_ROW.format(label, signal, f"{values['sleep_ms']:.3f}", f"{error:.3f}", *drifts, word)
    return row, values["sleep_ms"], error


def longest_sleep(series):
    """Return the longest sleep in ms within the limit for one series of (sleep, error), and how it was found.

    The error is taken as linear in the sleep between the last passing run and the first
    failing one. A series that never fails gives its longest run as a lower bound.
    """
    series = sorted(series)
    if not series:
        raise ValueError("no run to judge")
    if abs(series[0][1]) > LIMIT_MV:
        return series[0][0], "under"
    for (short, short_error), (long, long_error) in zip(series, series[1:]):
        if abs(long_error) > LIMIT_MV:
            short_error, long_error = abs(short_error), abs(long_error)
            return short + (long - short) * (LIMIT_MV - short_error) / (long_error - short_error), "about"
    return series[-1][0], "at least"


def record(title, runs, long_runs=()):
    """Return the record text and the number of failed rows."""
    lines = [f"# {title}", "", HEADER,
             ROW.format("corner", "i_ref", "ratio", "i_sig, A", "sleep, ms", "error, mV", "wake, us", "result")]
    failed = total = 0
    for corner, reference, ratio, log in runs:
        line, passed = row_of(corner, reference, ratio, log)
        print(f"wake_record: {corner} {reference} x {ratio} {'pass' if passed else 'FAIL'}")
        lines.append(line)
        failed += not passed
        total += 1

    if long_runs:
        lines += ["", LONG_HEADER, LONG_ROW.format("corner", "i_sig", "sleep, ms", "error, mV",
                                                   *[name.replace("_drift", "") for name in DRIFTS], "result")]
        series, broken = {}, set()
        for label, signal, log in long_runs:
            line, sleep, error = long_run(label, signal, log)
            print(f"wake_record: {label} {signal} long sleep {'read' if sleep is not None else 'FAIL'}")
            lines.append(line)
            points = series.setdefault((label, signal), [])
            if sleep is None:
                broken.add((label, signal))
            else:
                points.append((sleep, error))
        lines.append("")
        for (label, signal), points in series.items():
            total += 1
            if (label, signal) in broken:
                lines.append(f"Longest sleep at {label}, {signal}: FAIL, a run was not read")
                failed += 1
                continue
            sleep, how = longest_sleep(points)
            lines.append(f"Longest sleep within {LIMIT_MV} mV at {label}, {signal}: {how} {sleep:.1f} ms")

    lines += ["", f"{total - failed} passed, {failed} failed"]
    return "\n".join(lines) + "\n", failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--run", nargs=4, action="append", default=[], metavar=("CORNER", "I_REF", "RATIO", "LOG"))
    parser.add_argument("--long", nargs=3, action="append", default=[], metavar=("LABEL", "I_SIG", "LOG"))
    options = parser.parse_args()
    if not options.run:
        parser.error("no --run given")
    text, failed = record(options.title, options.run, options.long)
    Path(options.output).write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
