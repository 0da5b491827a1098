#!/usr/bin/env python3
# =============================================================================
# op_seeds.py    channel operating points over mismatch seeds
# =============================================================================
"""Run benches/op_seeds.spice over mismatch seeds and count the operating
points that ngspice found, for each corner and range.

Usage: op_seeds.py [--corners typical,slow,fast] [--samples 64] [-j CORES]
                   [--out build/op_seeds]

Each corner is one `signoff sim` call, so the seeds are 1 to SAMPLES. The
bench deselects ngspice's transient fallback, so a failed point ends as a
failure in the log. A log that cannot be read stops the count with exit 2;
any failed point gives exit 1.
"""
import argparse
import os
import re
import subprocess
import sys

RANGES = {"0": "A", "1": "B"}
MARKER = re.compile(r"^op_seeds: range (\d) (begin|found|failed|end)\s*$")
FIGURES = re.compile(r"^op_seeds: off_in_mv (\S+) off_out_mv (\S+) disc_v (\S+)\s*$")
ITERATIONS = re.compile(r"^Total iterations\s+=\s+(\S+)\s*$")
SECONDS = re.compile(r"^Total analysis time \(seconds\)\s+=\s+(\S+)\s*$")
NGSPICE_FAILED = "operating point could not be simulated"
FALLBACK = "Transient op started"

# a found point further than this from VREF, or with a discriminator
# output up, is listed apart as off
OFF_OUT_MV = 50.0
DISC_UP_V = 0.5


class LogError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"unreadable {what}: {text}")
    if value != value:
        raise LogError(f"{what} is not a number")
    return value


# ---------------------------------------------------------------- one log
def parse_log(text):
    """Returns {"A": block, "B": block}. Each block holds found (bool),
    iterations and seconds, and for a found point off_in_mv, off_out_mv
    and disc_v."""
    results = {}
    block = None
    for line in text.splitlines():
        match = MARKER.match(line)
        if match:
            index, word = match.groups()
            if index not in RANGES:
                raise LogError(f"unknown range {index}")
            name = RANGES[index]
            if word == "begin":
                if block is not None or name in results:
                    raise LogError(f"range {name} begins twice or inside another")
                block = {"name": name, "found": None}
            elif block is None or block["name"] != name:
                raise LogError(f"range {name} {word} outside its block")
            elif word in ("found", "failed"):
                if block["found"] is not None:
                    raise LogError(f"range {name} has two outcomes")
                block["found"] = word == "found"
            else:
                if block["found"] is None:
                    raise LogError(f"range {name} ends without an outcome")
                results[name] = block
                block = None
            continue
        if block is None:
            continue
        figures = FIGURES.match(line)
        if figures:
            for key, text_value in zip(("off_in_mv", "off_out_mv", "disc_v"), figures.groups()):
                block[key] = number(text_value, f"{key} of range {block['name']}")
        for pattern, key in ((ITERATIONS, "iterations"), (SECONDS, "seconds")):
            found = pattern.match(line)
            if found:
                block[key] = number(found.group(1), f"{key} of range {block['name']}")
    if block is not None:
        raise LogError(f"range {block['name']} has no end")
    if sorted(results) != ["A", "B"]:
        raise LogError("no result for range " + " or ".join(sorted(set("AB") - set(results))))

    # ngspice's own messages go to stderr, so they are matched by count only
    if FALLBACK in text:
        raise LogError("the transient fallback ran; the bench must deselect it")
    failed = sum(1 for block in results.values() if not block["found"])
    messages = text.count(NGSPICE_FAILED)
    if messages != failed:
        raise LogError(f"{failed} ranges marked failed against {messages} ngspice failure messages")
    for name, block in results.items():
        needed = ["iterations", "seconds"]
        if block["found"]:
            needed += ["off_in_mv", "off_out_mv", "disc_v"]
        missing = [key for key in needed if key not in block]
        if missing:
            raise LogError(f"range {name}: {', '.join(missing)} missing")
    return results


# ---------------------------------------------------------------- one corner
def sample_logs(folder, samples):
    """Run logs of one signoff sim call, keyed by seed."""
    runs = os.path.join(folder, "spec", "op_seeds")
    if not os.path.isdir(runs):
        raise LogError(f"{runs}: no runs")
    logs = {}
    for run in sorted(os.listdir(runs)):
        deck = os.path.join(runs, run, "run.sp")
        log = os.path.join(runs, run, "run.log")
        if not os.path.isfile(deck) or not os.path.isfile(log):
            raise LogError(f"{run}: run.sp or run.log missing")
        seed = re.search(r"^\.option\s+seed=(\d+)", open(deck).read(), re.M | re.I)
        if not seed:
            raise LogError(f"{run}: no seed in run.sp")
        seed_number = int(seed.group(1))
        if seed_number in logs:
            raise LogError(f"{run}: seed {seed_number} run twice")
        logs[seed_number] = log
    if sorted(logs) != list(range(1, samples + 1)):
        raise LogError(f"{runs}: seeds {sorted(logs)}, expected 1 to {samples}")
    return logs


def count(results):
    """Per range: seeds run, found, failed seeds, off seeds, iterations."""
    table = {}
    for name in ("A", "B"):
        found = [seed for seed, ranges in results.items() if ranges[name]["found"]]
        table[name] = {
            "runs": len(results),
            "found": len(found),
            "failed": sorted(seed for seed in results if seed not in found),
            "off": sorted(seed for seed in found
                          if results[seed][name]["off_out_mv"] > OFF_OUT_MV
                          or results[seed][name]["disc_v"] > DISC_UP_V),
            "iterations": [results[seed][name]["iterations"] for seed in found],
            "seconds": [results[seed][name]["seconds"] for seed in found],
        }
    return table


def report(corner, table):
    lines = []
    for name, row in table.items():
        spread = ""
        if row["iterations"]:
            spread = (f"  iterations {min(row['iterations']):.0f} to {max(row['iterations']):.0f},"
                      f" {min(row['seconds']):.1f} to {max(row['seconds']):.1f} s")
        failed = " failed seeds " + " ".join(map(str, row["failed"])) if row["failed"] else ""
        off = " off seeds " + " ".join(map(str, row["off"])) if row["off"] else ""
        lines.append(f"{corner:8s} range {name}  found {row['found']} of {row['runs']}{spread}{failed}{off}")
    return lines


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="typical,slow,fast")
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--out", default="build/op_seeds")
    args = parser.parse_args()

    lines = []
    bad = False
    for corner in args.corners.split(","):
        folder = os.path.join(args.out, corner)
        command = ["signoff", "sim", "signoff/docafe.toml", "op_seeds", "--corner", corner,
                   "--samples", str(args.samples), "--out", folder]
        if args.jobs:
            command += ["-j", str(args.jobs)]
        # a failed operating point voids its run, so the exit code of the
        # call is not the count; the logs are
        subprocess.run(command, stdout=subprocess.DEVNULL)
        try:
            logs = sample_logs(folder, args.samples)
            results = {seed: parse_log(open(path).read()) for seed, path in logs.items()}
        except (LogError, OSError) as error:
            print(f"op_seeds: {corner}: {error}", file=sys.stderr)
            return 2
        table = count(results)
        bad |= any(row["failed"] or row["off"] for row in table.values())
        for line in report(corner, table):
            print(line, flush=True)
            lines.append(line)
    with open(os.path.join(args.out, "counts.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
