#!/usr/bin/env python3
# =============================================================================
# threshold_events.py    writes the threshold bench's event sources
# =============================================================================
"""Writes benches/threshold_events.spice: the unit pulse shapes of the
threshold search, one event near each threshold in every pass, as plain PWL
sources. ngspice's periodic PULSE lost or stretched every few pulses on the
bench's long time steps (doc/notes/threshold_search.rst), so every corner is
written out. Flat corners every 100 ns from 0.2 to 1.7 us after each event,
and every 250 ns on to 6 us, are breakpoints that keep the time steps short
across the peak and while the comparators switch back."""
import argparse

PERIOD_US = 5000.0
LOW_US = 2.0
HIGH_US = 14.0
PASSES = 14
RISE_US = 0.005
FLAT_US = 0.015
POINTS_US = ([round(0.2 + 0.1 * k, 3) for k in range(16)]
             + [round(1.95 + 0.25 * k, 3) for k in range(17)])


def corners(start_us):
    """Time and value corners of every pass's event that starts at start_us."""
    out = [(0.0, 0.0)]
    for number in range(PASSES):
        t0 = number * PERIOD_US + start_us
        out += [(t0, 0.0), (t0 + RISE_US, 1.0), (t0 + RISE_US + FLAT_US, 1.0),
                (t0 + 2 * RISE_US + FLAT_US, 0.0)]
        out += [(t0 + offset, 0.0) for offset in POINTS_US]
    return out


def source(name, node, start_us):
    lines = [f"{name} {node} 0 pwl(0 0"]
    points = corners(start_us)[1:]
    for first in range(0, len(points), 10):
        chunk = points[first:first + 10]
        lines.append("+ " + " ".join(f"{t:.3f}u {v:g}" for t, v in chunk))
    lines[-1] += ")"
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output")
    args = parser.parse_args()
    text = ["* " + "=" * 77,
            "* threshold_events.spice    event shapes of the threshold search",
            "* " + "=" * 77,
            "* Written by tools/threshold_events.py; edit that script, not this file.",
            f"* Pass k: events at {LOW_US:g} and {HIGH_US:g} us after k * {PERIOD_US:g} us, {PASSES} passes."]
    text += source("Vslo", "shape_lo", LOW_US)
    text += source("Vshi", "shape_hi", HIGH_US)
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
