#!/usr/bin/env python3
"""Offset drift of the first integrator: python3 scripts/drift.py [--samples 3] [--jobs 2] [--extracted]."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "drift"
CONFIG = "benches/chop_offset.toml"
BENCH = "int1_chop_offset"
TEMPS = (-20, 27, 85)
FIGURE = re.compile(r"^(offset_uv|read_uv)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.M)
RUN = re.compile(r"chopon_([0-9.]+).*temp_(-?[0-9.]+)(?:_sample_(\d+))?$")


def slope(temps, values):
    """Least-squares slope of the offset against temperature."""
    mean_t = sum(temps) / len(temps)
    mean_v = sum(values) / len(values)
    return (sum((t - mean_t) * (v - mean_v) for t, v in zip(temps, values))
            / sum((t - mean_t) ** 2 for t in temps))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=3, help="mismatch samples, CI's first N draws (at least 2)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--extracted", action="store_true", help="simulate int1's extraction, not its schematic")
    args = parser.parse_args()
    if args.samples < 2:
        sys.exit("drift: signoff draws 2 samples or more")

    # RUNS
    # One signoff sim over both chopper states and the three temperatures at tt. known=0 keeps
    # the resolution row to the matched circuit with no input, which is reported beside the samples.
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", str(args.samples),
               "--at", "temp=" + ",".join(str(t) for t in TEMPS), "--at", "chopon=0,1", "--at", "known=0",
               "-j", str(args.jobs), "--out", str(OUT.relative_to(ROOT))]
    if not args.extracted:
        command.append("--schematic")
    print(" ".join(command), flush=True)
    start = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "sim.log").write_text(done.stdout + done.stderr)
    minutes = (time.time() - start) / 60

    # FIGURES
    # Every run must have printed its figure: a run that failed stops the table.
    offsets = {}
    for log in sorted((OUT / "spec" / BENCH).glob("*/run.log")):
        where = RUN.search(log.parent.name)
        if not where:
            continue
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            sys.exit(f"drift: {log.relative_to(ROOT)} holds no offset; see {(OUT / 'sim.log').relative_to(ROOT)}")
        chop, temp, sample = int(float(where.group(1))), float(where.group(2)), where.group(3)
        offsets[(int(sample) if sample else 0, chop, temp)] = float(found[0][1])
    expected = [(sample, chop, float(temp)) for sample in range(args.samples + 1) for chop in (0, 1) for temp in TEMPS]
    missing = [case for case in expected if case not in offsets]
    if missing:
        sys.exit(f"drift: {len(missing)} runs missing, first {missing[0]}; see {(OUT / 'sim.log').relative_to(ROOT)}")

    # TABLE
    print("| sample | chop | offset at -20 C (uV) | at 27 C | at 85 C | drift (uV/C) |")
    print("|---|---|---|---|---|---|")
    for sample in range(args.samples + 1):
        for chop in (0, 1):
            values = [offsets[(sample, chop, float(temp))] for temp in TEMPS]
            name = str(sample) if sample else "matched"
            print(f"| {name} | {'on' if chop else 'off'} | {values[0]:.2f} | {values[1]:.2f} | {values[2]:.2f} | "
                  f"{slope(TEMPS, values):.4f} |")
    print(f"{len(expected)} runs in {minutes:.0f} minutes, {args.jobs} at a time")


if __name__ == "__main__":
    main()
