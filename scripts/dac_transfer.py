#!/usr/bin/env python3
"""Trim DAC transfer summary"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

CODES = 64
LINE = re.compile(r"^\s*(current_\d+|run_failed)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

EXPLANATION = """\
Each row is one fixed-seed mismatch sample of faglo_dac with its bias from faglo_bias. The trim
word comes through the kit buffers and faglo_level_up as in the analog top, with cal_done high,
and p and n are held at 1.27 V. The current is the current sunk from p at each code. DNL and
INL are in LSB of the end-point line from code 0 to code 63, and the DNL of a code is its step
from the code below. A transfer is monotonic when every code sinks more than the code below."""


class TransferError(Exception):
    pass


def read_currents(text):
    """Return the current of every code, and fail on a failed run or a missing or garbled code."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        if match[1] == "run_failed":
            raise TransferError("the run failed")
        found[int(match[1].split("_")[1])] = match[2]
    currents = []
    for code in range(CODES):
        if code not in found:
            raise TransferError(f"no current for code {code}")
        if not NUMBER.fullmatch(found[code]):
            raise TransferError(f"current_{code} = {found[code]} is not a number")
        value = float(found[code])
        if not math.isfinite(value):
            raise TransferError(f"current_{code} is not finite")
        currents.append(value)
    return currents


def linearity(currents):
    """Return the LSB, DNL and INL against the end-point line, and whether the transfer is monotonic."""
    if len(currents) != CODES:
        raise TransferError(f"{len(currents)} codes instead of {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise TransferError("the current does not rise from code 0 to code 63")
    dnl = {code: (currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, CODES)}
    inl = {code: (currents[code] - currents[0]) / lsb - code for code in range(CODES)}
    monotonic = all(currents[code] > currents[code - 1] for code in range(1, CODES))
    return {"lsb": lsb, "dnl": dnl, "inl": inl, "monotonic": monotonic}


def largest(errors):
    """Return the code and value of the error furthest from zero."""
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, errors[code]


def summarise(runs):
    """Return the record's lines and whether every run passed."""
    rows, results, failed = [], [], []
    for corner, sample, path in runs:
        print(f"dac_transfer: reading {corner} sample {sample}", file=sys.stderr)
        try:
            result = linearity(read_currents(Path(path).read_text(errors="replace")))
        except (OSError, TransferError) as error:
            reason = str(error) if isinstance(error, TransferError) else f"can't read {path}"
            rows.append(f"{corner:<8} {sample:<7} {'-':>7} {'-':>8} {'-':>5} {'-':>8} {'-':>5} {'-':>9}  FAIL: {reason}")
            failed.append(f"{corner}/{sample}")
            continue
        dnl_code, dnl = largest(result["dnl"])
        inl_code, inl = largest(result["inl"])
        monotonic = "yes" if result["monotonic"] else "no"
        verdict = "pass" if result["monotonic"] else "FAIL: not monotonic"
        if not result["monotonic"]:
            failed.append(f"{corner}/{sample}")
        rows.append(f"{corner:<8} {sample:<7} {1e9 * result['lsb']:7.3f} {dnl:8.3f} {dnl_code:5d} "
                    f"{inl:8.3f} {inl_code:5d} {monotonic:>9}  {verdict}")
        results.append((corner, sample, result, dnl_code, dnl, inl_code, inl))

    lines = [EXPLANATION, ""]
    lines.append(f"{'corner':<8} {'sample':<7} {'lsb_na':>7} {'dnl_lsb':>8} {'code':>5} "
                 f"{'inl_lsb':>8} {'code':>5} {'monotonic':>9}  result")
    lines += rows

    # Summarise each corner
    lines += ["", "Spread over the samples of each corner (dnl_32 is the step from code 31 to 32)", ""]
    lines.append(f"{'corner':<8} {'samples':>7} {'lsb_na':>7} {'dnl_32_sigma':>12} "
                 f"{'dnl_rms':>8} {'inl_rms':>8} {'dnl_lsb':>8} {'inl_lsb':>8}")
    for corner in dict.fromkeys(corner for corner, _, _ in runs):
        chosen = [entry for entry in results if entry[0] == corner]
        if len(chosen) < 2:
            lines.append(f"{corner:<8} {len(chosen):>7}  too few samples for a spread")
            continue
        lsb = statistics.mean(entry[2]["lsb"] for entry in chosen)
        carry = statistics.stdev(entry[2]["dnl"][32] for entry in chosen)
        dnl_rms = math.sqrt(statistics.mean(value ** 2 for entry in chosen for value in entry[2]["dnl"].values()))
        inl_rms = math.sqrt(statistics.mean(value ** 2 for entry in chosen for value in entry[2]["inl"].values()))
        dnl = max((entry[4] for entry in chosen), key=abs)
        inl = max((entry[6] for entry in chosen), key=abs)
        lines.append(f"{corner:<8} {len(chosen):>7} {1e9 * lsb:7.3f} {carry:12.3f} "
                     f"{dnl_rms:8.3f} {inl_rms:8.3f} {dnl:8.3f} {inl:8.3f}")

    # Name the worst sample and code
    lines.append("")
    if results:
        worst = max(results, key=lambda entry: abs(entry[4]))
        lines.append(f"Worst DNL: {worst[4]:.3f} LSB at {worst[0]} sample {worst[1]}, code {worst[3]}.")
        worst = max(results, key=lambda entry: abs(entry[6]))
        lines.append(f"Worst INL: {worst[6]:.3f} LSB at {worst[0]} sample {worst[1]}, code {worst[5]}.")
    else:
        lines.append("Worst DNL and INL: none measured.")
    lines.append("Failed rows: " + (" ".join(failed) if failed else "none"))
    return lines, not failed and bool(results)


def main(arguments):
    parser = argparse.ArgumentParser(description="Summarise trim DAC transfer runs")
    parser.add_argument("--title", required=True, help="first line of the record")
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("CORNER", "SAMPLE", "FILE"), help="one run's output")
    options = parser.parse_args(arguments)
    lines, passed = summarise(options.run)
    print(options.title)
    print()
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
