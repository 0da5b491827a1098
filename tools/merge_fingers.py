#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py    parallel MOS fingers of an extracted netlist as one
# =============================================================================
"""Writes a copy of a flat extracted subcircuit in which the parallel fingers
of each kit MOS device are one instance with m set to their count.

Magic writes every finger of a multi-finger device as an instance of its own
(115 for the drawn preamp core against 29 in its schematic), and every channel
simulation spends most of its time loading them. Fingers merge when they join
the same pair of source and drain nets (in either order), the same gate and
bulk, and have the same model and the same parameters apart from the junction
areas and perimeters. The merged device takes the mean area and perimeter of
the fingers on each of its two nets, so the total junction on every net is
kept. A finger whose source and drain are one net (a dummy) is kept as it is,
and so is every other line.
"""
import argparse
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def logical_lines(text):
    """Lines with SPICE continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit MOS line, else None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unnamed parameter {field!r} in: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            raise NetlistError(f"{key} missing in: {line}")
        value(parameters[key])
    name, drain, gate, source, bulk, model = fields[:6]
    return name, drain, gate, source, bulk, model.lower(), parameters


def merge(text):
    """The netlist text with parallel fingers merged, and the counts before and after."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the input")
    out = []
    groups = {}
    order = []
    before = 0
    for line in lines:
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, parameters = device
        if drain == source:
            out.append(line)
            continue
        first, second = sorted((drain, source))
        rest = tuple(sorted((k, v) for k, v in parameters.items() if k not in JUNCTION))
        key = (first, second, gate, bulk, model, rest)
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        on_first = ("ad", "pd") if drain == first else ("as", "ps")
        on_second = ("as", "ps") if drain == first else ("ad", "pd")
        groups[key].append((name, [value(parameters[k]) for k in on_first + on_second]))
    after = 0
    text_out = []
    for item in out:
        if not isinstance(item, tuple):
            text_out.append(item)
            continue
        fingers = groups[item]
        first, second, gate, bulk, model, rest = item
        count = len(fingers)
        mean = [sum(f[1][k] for f in fingers) / count for k in range(4)]
        kept = dict(rest)
        if "m" in kept:
            count *= value(kept.pop("m"))
        tail = " ".join(f"{k}={v}" for k, v in sorted(kept.items()))
        text_out.append(f"{fingers[0][0]} {first} {gate} {second} {bulk} {model} "
                        f"ad={mean[0]:.6g} pd={mean[1]:.6g} as={mean[2]:.6g} ps={mean[3]:.6g} "
                        f"{tail} m={count:g}")
        after += 1
    after += before - sum(len(f) for f in groups.values())
    return "\n".join(text_out) + "\n", before, after


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("input", help="flat extracted netlist")
    parser.add_argument("output", help="netlist with the fingers merged")
    args = parser.parse_args()
    try:
        with open(args.input) as handle:
            text, before, after = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print("merge_fingers: no kit MOS device in the input", file=sys.stderr)
        return 1
    header = f"* {args.input} with parallel fingers merged by tools/merge_fingers.py\n"
    with open(args.output, "w") as handle:
        handle.write(header + text)
    print(f"merge_fingers: {before} MOS instances written as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
