#!/usr/bin/env python3
"""Offset drift of the first integrator: python3 scripts/drift.py [--samples 3] [--jobs 2] [--extracted]."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "drift"
DECK = ROOT / "benches" / "int1_chop_offset.sp"
CELLS = ["bias", "clkgen", "ota1", "bootsw", "int1"]
TEMPS = (-20, 27, 85)
PARAMS = dict(vdd=1.8, vcm=0.9, vrefp=1.2, vrefn=0.6, ibias=10e-6)
OFFSET = re.compile(r"^offset_uv\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.M)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|Unable to open", re.M)


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("drift: PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        sys.exit(f"drift: no sky130A model library at {path}")
    return path


def netlist(extracted):
    """The cells the deck holds. int1 is the extraction when asked and present, else its schematic."""
    paths = [ROOT / "circuits" / f"{cell}.spice" for cell in CELLS]
    if extracted:
        layout = ROOT / "build" / "extracted" / "int1.spice"
        if not layout.is_file():
            sys.exit(f"drift: {layout.relative_to(ROOT)} is missing; run make extracted first")
        paths[-1] = layout
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        sys.exit("drift: missing " + ", ".join(missing))
    return paths


def simulate(seed, temp, chop, cells):
    """One mismatch sample's offset in uV at one temperature, chop off (0) or on (1)."""
    folder = BUILD / f"seed{seed}_t{temp}_chop{chop}"
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text().splitlines()
    lines = [text[0], f".lib {library()} tt_mm", f".option seed={seed}", f".temp {temp}"]
    lines += [f".param {name}={value}" for name, value in PARAMS.items()]
    lines += [f".include {path}" for path in cells]
    lines += [line.replace("$ROOT", str(ROOT)) for line in text[1:] if line.strip().lower() != ".end"]
    # The last .param wins, so this one sets the chopper over the deck's default.
    lines += [f".param chopon={chop}", ".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    start = time.time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = OFFSET.findall(log)
    if done.returncode or ERROR.search(log) or len(found) != 1:
        raise RuntimeError(f"seed {seed}, {temp} C, chop {chop} failed; see {(folder / 'run.log').relative_to(ROOT)}")
    return float(found[0]), time.time() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=3, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--extracted", action="store_true", help="simulate int1's extraction, not its schematic")
    args = parser.parse_args()
    cells = netlist(args.extracted)

    # RUNS
    cases = [(seed, temp, chop) for seed in range(1, args.samples + 1) for chop in (0, 1) for temp in TEMPS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, *case, cells): case for case in cases}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except RuntimeError as error:
                sys.exit(f"drift: {error}")

    # TABLE
    print("| seed | chop | offset at -20 C (uV) | at 27 C | at 85 C | drift (uV/C) | longest run (s) |")
    print("|---|---|---|---|---|---|---|")
    for seed in range(1, args.samples + 1):
        for chop in (0, 1):
            offsets = [results[(seed, temp, chop)][0] for temp in TEMPS]
            longest = max(results[(seed, temp, chop)][1] for temp in TEMPS)
            drift = (offsets[-1] - offsets[0]) / (TEMPS[-1] - TEMPS[0])
            print(f"| {seed} | {'on' if chop else 'off'} | {offsets[0]:.2f} | {offsets[1]:.2f} | {offsets[2]:.2f} | "
                  f"{drift:.4f} | {longest:.0f} |")


if __name__ == "__main__":
    main()
