#!/usr/bin/env python3
# Finger merge of extracted netlists

import os
import re
import sys
from collections import OrderedDict

USAGE = "usage: merge_fingers.py SCHEMATIC CELL MAGIC_NETLIST OUTPUT"

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class Error(Exception):
    pass


def value(text):
    """Read a SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise Error(f"cannot read the number '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def number(x):
    return f"{x:.6g}"


def logical_lines(path):
    """Yield the lines of a SPICE file with continuations joined and comments dropped."""
    current = None
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if current is None:
                    raise Error(f"{path}: continuation with no line before it")
                current += " " + line[1:].strip()
                continue
            if current is not None:
                yield current
            current = line.strip()
    if current is not None:
        yield current


def split_instance(line):
    """Split an instance line into its name, nodes, model and parameters."""
    words = line.split()
    params = OrderedDict()
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
        else:
            positional.append(word)
    if not positional:
        raise Error(f"instance with no nodes: {line}")
    return words[0], positional[:-1], positional[-1].lower(), params


def read_subckts(path, subckts):
    """Read every subcircuit of a schematic file and the files it includes."""
    folder = os.path.dirname(path)
    current = None
    for line in logical_lines(path):
        lower = line.lower()
        if lower.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip('"')
            read_subckts(os.path.join(folder, name), subckts)
        elif lower.startswith(".subckt"):
            words = line.split()
            ports = [one for one in words[2:] if "=" not in one]
            current = {"ports": [one.lower() for one in ports], "devices": []}
            subckts[words[1].lower()] = current
        elif lower.startswith(".ends"):
            current = None
        elif current is not None and not lower.startswith("."):
            current["devices"].append(split_instance(line))
    return subckts


def flatten(subckts, cell, prefix="", nets=None):
    """List the schematic's devices in netlist order, with flattened names and nets."""
    if cell not in subckts:
        raise Error(f"the schematic has no subcircuit {cell}")
    nets = nets or {}
    devices = []
    for name, nodes, model, params in subckts[cell]["devices"]:
        local = [nets.get(node.lower(), prefix + node.lower()) for node in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], local))
            devices += flatten(subckts, model, prefix + name.lower() + "_", inner)
        else:
            for key, text in params.items():
                if "{" in text or "'" in text:
                    raise Error(f"{prefix}{name}: parameter {key}={text} is an expression; write the value out")
            devices.append({"name": prefix + name.lower(), "nodes": local, "model": model, "params": params})
    return devices


def read_magic(path, cell):
    """Read Magic's subcircuit: its header, its devices and its other lines."""
    header, devices, others = None, [], []
    for line in logical_lines(path):
        lower = line.lower()
        if lower.startswith(".subckt"):
            if line.split()[1].lower() != cell:
                raise Error(f"{path} holds {line.split()[1]}, not {cell}")
            header = line
        elif lower.startswith(".ends"):
            break
        elif header is None:
            continue
        elif lower.startswith("x"):
            name, nodes, model, params = split_instance(line)
            devices.append({"name": name, "nodes": [one.lower() for one in nodes], "model": model,
                            "params": params})
        else:
            others.append(line)
    if header is None:
        raise Error(f"{path} has no subcircuit {cell}")
    return header, devices, others


def mos_key(device):
    d, g, s, b = device["nodes"]
    return device["model"], g, b, frozenset((d, s)), round(value(device["params"]["l"]) * 1e9)


def group_fingers(magic):
    """Join Magic's parallel fingers: one entry for each model, length, gate, bulk and pair of
    drain and source nets. Other devices stay as they are."""
    groups = OrderedDict()
    for device in magic:
        if device["model"] in MOS:
            groups.setdefault(mos_key(device), []).append(device)
        else:
            groups[("single", device["name"])] = [device]
    return list(groups.values())


def sides(model, nodes):
    """The terminals of a device in the order that matching needs; a pair in a frozenset
    may be swapped (drain and source, the two ends of a resistor)."""
    if model in MOS:
        return [nodes[1], nodes[3], frozenset((nodes[0], nodes[2]))]
    if model in ("rppd", "rhigh", "rsil"):
        return [frozenset(nodes[:2])] + nodes[2:]
    return list(nodes)


def size(model, params):
    if model in MOS:
        return (round(value(params["l"]) * 1e9),)
    return tuple(round(value(params[key]) * 1e9) for key in ("w", "l") if key in params)


def fits(device, group, nets):
    """Whether the schematic device can be this group under the net map, and the nets it binds."""
    first = group[0]
    if first["model"] != device["model"]:
        return None
    if size(device["model"], device["params"]) != size(first["model"], first["params"]):
        return None
    if device["model"] in MOS:
        total = sum(value(one["params"]["w"]) for one in group)
        wanted = value(device["params"]["w"])
        if abs(total - wanted) > 0.01 * wanted:
            return None
    ours, theirs = sides(device["model"], device["nodes"]), sides(first["model"], first["nodes"])
    if len(ours) != len(theirs):
        return None
    bound = {}
    taken = set(nets.values())

    def bind(net, other):
        known = nets.get(net, bound.get(net))
        if known is not None:
            return known == other
        if other in taken or other in bound.values():
            return False
        bound[net] = other
        return True

    for one, other in zip(ours, theirs):
        if isinstance(one, frozenset):
            a, b = sorted(one) if len(one) == 2 else (next(iter(one)),) * 2
            c, d = sorted(other) if len(other) == 2 else (next(iter(other)),) * 2
            saved = dict(bound)
            if not (bind(a, c) and bind(b, d)):
                bound.clear()
                bound.update(saved)
                if not (bind(a, d) and bind(b, c)):
                    return None
        elif not bind(one, other):
            return None
    return bound


# Magic extracts every drawn finger as its own device, which draws its own mismatch and costs
# simulation time. The merged netlist lists the schematic's transistors in its order and under
# its flattened names, each the sum of the extracted fingers of the same model and length on
# the same gate, bulk and pair of drain and source nets. Other schematic devices keep their
# extracted values, and Magic's wiring capacitors and floating resistor-body nets are kept as
# written. Dummies whose drain, gate and source share one net are dropped, because they conduct
# nothing and would add mismatch draws after the block. The kit draws each device's mismatch in
# netlist order, so with junctions given on both sides a seed draws alike in the schematic and
# in the merged netlist.
def merge(schematic, magic, ports):
    """Return the merged devices, in the schematic's order, and the drawn devices it lacks."""
    groups = group_fingers(magic)
    named = {net for device in magic for net in device["nodes"]}
    schematic_nets = {net for device in schematic for net in device["nodes"]}
    nets = {net: net for net in schematic_nets if net in named or net in ports}
    chosen = {}
    # Bind devices whose nets leave one choice, until every device is bound
    while len(chosen) < len(schematic):
        progress = False
        for index, device in enumerate(schematic):
            if index in chosen:
                continue
            options = [(group, bound) for group in groups if not any(group is one for one in chosen.values())
                       for bound in [fits(device, group, nets)] if bound is not None]
            if len(options) == 1 or (options and all(not bound for _, bound in options)):
                group, bound = options[0]
                chosen[index] = group
                nets.update(bound)
                progress = True
            elif not options:
                raise Error(f"{device['name']}: no extracted {device['model']} on {' '.join(device['nodes'])}"
                            f" with {' '.join(f'{k}={v}' for k, v in device['params'].items())}")
        if not progress:
            left = [schematic[index]["name"] for index in range(len(schematic)) if index not in chosen]
            raise Error(f"no single match for {', '.join(left[:8])}")

    merged = []
    for index, device in enumerate(schematic):
        group = chosen[index]
        model, params = device["model"], device["params"]
        name = device["name"]
        if model in MOS:
            d, g, s, b = (nets[net] for net in device["nodes"])
            totals = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            for finger in group:
                fp = finger["params"]
                flipped = finger["nodes"][0] != d
                totals["w"] += value(fp["w"])
                for ours, theirs in (("ad", "as" if flipped else "ad"), ("as", "ad" if flipped else "as"),
                                     ("pd", "ps" if flipped else "pd"), ("ps", "pd" if flipped else "ps")):
                    totals[ours] += value(fp.get(theirs, "0"))
            line = (f"{name} {d} {g} {s} {b} {model} w={number(totals['w'])} l={group[0]['params']['l']}"
                    f" ng={len(group)} ad={number(totals['ad'])} pd={number(totals['pd'])}"
                    f" as={number(totals['as'])} ps={number(totals['ps'])}")
            extra = group[0]["params"].get("pre_layout")
            merged.append(line + (f" pre_layout={extra}" if extra is not None else ""))
        else:
            match = group[0]
            words = " ".join(f"{key}={text}" for key, text in match["params"].items())
            merged.append(f"{name} {' '.join(match['nodes'])} {model} {words}")

    extras = []
    used = {id(one) for group in chosen.values() for one in group}
    for device in magic:
        if id(device) in used or len(set(device["nodes"])) == 1:
            continue
        if device["model"] in MOS and len(set(device["nodes"][:3])) == 1:
            continue
        words = " ".join(f"{key}={text}" for key, text in device["params"].items())
        extras.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {words}")
    return merged, extras


def main(argv):
    if len(argv) != 5:
        print(USAGE, file=sys.stderr)
        return 2
    schematic_path, cell, magic_path, output = argv[1:]
    cell = cell.lower()
    try:
        schematic = flatten(read_subckts(schematic_path, {}), cell)
        header, magic, others = read_magic(magic_path, cell)
        merged, extras = merge(schematic, magic, header.lower().split()[2:])
    except (Error, OSError, KeyError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    extracted = sum(1 for one in magic if one["model"] in MOS)
    kept = sum(1 for one in schematic if one["model"] in MOS)
    lines = [f"* {cell}, extracted by Magic with the fingers of each schematic device merged",
             f"* Generated by scripts/merge_fingers.py from {magic_path} and {schematic_path}, do not edit.",
             f"* {extracted} extracted transistors became {kept}.",
             header]
    lines += ["* Schematic devices, in its order"] + merged
    if extras:
        lines += ["* Drawn devices that the schematic lacks"] + extras
    lines += ["* Magic's other lines"] + others + [".ends"]
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"merge_fingers: {cell}: {extracted} extracted transistors merged into {kept}, {len(extras)} other"
          f" drawn devices kept, wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
