#!/usr/bin/env python3
"""HV device length review"""

import re
import sys
from pathlib import Path

RATED = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
SCALE = {"u": 1e-6, "n": 1e-9, "": 1.0}

# Devices below the rated length, each with the reason it is safe
SHORT = {
    ("faglo_level_up", "xpull_a"): "gate driven from vddl only",
    ("faglo_level_up", "xpull_b"): "gate driven from vddl only",
}


def length(word):
    match = re.fullmatch(r"l=([0-9.]+(?:e-?\d+)?)(u|n)?", word, re.I)
    if not match:
        raise ValueError(f"can't read the length {word!r}")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def review(name, text):
    """Return the messages for devices under the rated length, and the count of HV devices."""
    faults, cell, seen = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0][0] in "xX" and any(word in RATED for word in words):
            model = next(word for word in words if word in RATED)
            sizes = [word for word in words if word.lower().startswith("l=")]
            if len(sizes) != 1:
                raise ValueError(f"{name}: {words[0]} has no single length")
            seen += 1
            if length(sizes[0]) < RATED[model] - 1e-12 and (cell, words[0].lower()) not in SHORT:
                faults.append(f"{name}: {cell} {words[0]} {model} {sizes[0]} is under the rated length")
    return faults, seen


def main(paths):
    if not paths:
        print("usage: check_lengths.py NETLIST...", file=sys.stderr)
        return 2
    faults, seen = [], 0
    for path in map(Path, paths):
        print(f"reviewing {path}")
        try:
            found, count = review(path.name, path.read_text())
        except (OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        faults, seen = faults + found, seen + count
    if seen == 0:
        print("error: no HV device found", file=sys.stderr)
        return 1
    for fault in faults:
        print(fault)
    print(f"{len(faults)} devices under the rated length")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
