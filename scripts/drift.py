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
CONFIG = "signoff/dsm.toml"
TEMPS = (-20, 27, 85)

# CHOP low reads int1_offset, in mV. CHOP high reads the residual of the toggle charge, in uV,
# which is the part of the chopped offset that the chopper period sets.
READINGS = {
    "int1_offset": ("off", re.compile(r"^offset_mv\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.M), 1e3),
    "int1_toggle_charge": ("on", re.compile(r"^chop_residual_uv\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.M), 1.0),
}
RUN = re.compile(r"temp_(-?[0-9.]+)_sample_(\d+)$")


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
    # One signoff sim over both benches and the three temperatures at tt.
    command = ["signoff", "sim", CONFIG, *READINGS, "--corner", "tt", "--samples", str(args.samples),
               "--at", "temp=" + ",".join(str(t) for t in TEMPS), "-j", str(args.jobs),
               "--out", str(OUT.relative_to(ROOT))]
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
    for bench, (chop, figure, scale) in READINGS.items():
        for log in sorted((OUT / "spec" / bench).glob("*/run.log")):
            where = RUN.search(log.parent.name)
            if not where:
                continue
            found = figure.findall(log.read_text())
            if len(found) != 1:
                sys.exit(f"drift: {log.relative_to(ROOT)} holds no offset; see {(OUT / 'sim.log').relative_to(ROOT)}")
            offsets[(int(where.group(2)), chop, float(where.group(1)))] = float(found[0]) * scale
    expected = [(sample, chop, float(temp)) for sample in range(1, args.samples + 1) for chop in ("off", "on")
                for temp in TEMPS]
    missing = [case for case in expected if case not in offsets]
    if missing:
        sys.exit(f"drift: {len(missing)} runs missing, first {missing[0]}; see {(OUT / 'sim.log').relative_to(ROOT)}")

    # TABLE
    print("| sample | chop | offset at -20 C (uV) | at 27 C | at 85 C | drift (uV/C) |")
    print("|---|---|---|---|---|---|")
    for sample in range(1, args.samples + 1):
        for chop in ("off", "on"):
            values = [offsets[(sample, chop, float(temp))] for temp in TEMPS]
            print(f"| {sample} | {chop} | {values[0]:.2f} | {values[1]:.2f} | {values[2]:.2f} | "
                  f"{slope(TEMPS, values):.4f} |")
    print(f"{len(expected)} runs in {minutes:.0f} minutes, {args.jobs} at a time")


if __name__ == "__main__":
    main()
