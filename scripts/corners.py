#!/usr/bin/env python3
"""Corners of a sign-off configuration"""

import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CornerError(Exception):
    pass


def load(path, root=ROOT, seen=None):
    """Return the configuration's tables with its includes merged, corners and rows in order."""
    path = root / path
    seen = seen or []
    if path in seen:
        raise CornerError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read {path}: {error}") from error
    merged = {"corner": [], "spec": [], "bench": []}
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in load(include, root, seen + [path]).items():
            merged[key] += items
    for key in merged:
        merged[key] += table.get(key, [])
    return merged


def corners(configuration):
    table = {}
    for corner in configuration["corner"]:
        if corner["name"] in table:
            raise CornerError(f"corner {corner['name']} is defined twice")
        table[corner["name"]] = corner
    return table


def settle(corner, overrides):
    """Return the process, passives, temperature and deck parameters of a corner after overrides."""
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    temp = corner["temp"]
    for override in overrides:
        name, equals, value = override.partition("=")
        if name != "temp" and name not in params:
            raise CornerError(f"{name} is not the temperature, vdd or a parameter of {corner['name']}")
        if not equals or not NUMBER.fullmatch(value):
            raise CornerError(f"override {override} is not NAME=NUMBER")
        if name == "temp":
            temp = value
        else:
            params[name] = value
    settled = {
        "process": corner["process"],
        "res": corner.get("res", "typ"),
        "cap": corner.get("cap", "typ"),
        "temp": str(temp),
        "params": " ".join(f"{name}={value}" for name, value in params.items()),
    }
    for key in ("process", "res", "cap"):
        if not WORD.fullmatch(settled[key]):
            raise CornerError(f"{key} {settled[key]} of {corner['name']} is not a model name")
    return settled


def main(arguments):
    if len(arguments) < 2:
        print("usage: corners.py CONFIG CORNER [NAME=VALUE ...]", file=sys.stderr)
        return 2
    try:
        table = corners(load(arguments[0]))
        if arguments[1] not in table:
            raise CornerError(f"no corner {arguments[1]} in {arguments[0]} (it has {', '.join(table)})")
        settled = settle(table[arguments[1]], arguments[2:])
    except CornerError as error:
        print(f"corners.py: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"corners.py: corner {arguments[1]} has no {error}", file=sys.stderr)
        return 2

    # Print shell assignments for the block runner
    for key, value in settled.items():
        print(f"{key}={shlex.quote(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
