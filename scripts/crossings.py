#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = ROOT / "build" / "crossings"

# JOBS
# bench, corners, extra signoff arguments, what it shows, limits of its own in place of the rows
CROSSINGS = ["ss_cold", "ff_hot_low", "ss_hot", "ss_rc_low", "ff_rc_high"]
LOGIC = ["sf_cold", "fs_cold"]
JOBS = [
    ("int1_loop", CROSSINGS, [], "ota1 and bias, stability in both phases", {}),
    ("int2_loop", CROSSINGS, [], "ota2 and bias, stability in both phases", {}),
    ("quant_delay", CROSSINGS + LOGIC, [], "quantizer decision", {}),
    ("quant_compare", CROSSINGS + LOGIC, [], "dual strong-arm against the plain strong-arm", {}),
    ("clkgen_check", CROSSINGS + LOGIC, [], "phase non-overlap and early-phase lead", {}),
    ("bootsw_stress", CROSSINGS, [], "bootstrapped switch settling and device voltage", {}),
    ("trim_array", CROSSINGS, [], "trim array steps", {}),
    ("ota1_noise", CROSSINGS, [], "ota1 noise at the modulator input", {}),
    ("int1_settle", CROSSINGS, [], "int1 settling, extracted", {}),
    # At 0.48 V the ideal ones density is 0.5 + 0.48/1.2 = 0.9, held to the same 0.025 as dsm_dc.
    ("dsm_dc", ["ss_cold", "ff_hot"], ["--at", "vdiff=0.48"], "whole modulator at 0.8 of full scale",
     {"ones": ("ones at 0.8 FS", 0.875, 0.925), "against_int2": ("decisions", None, 0)}),
    ("dsm_overload", ["tt"], [], "whole modulator from full scale back to +300 mV", {}),
]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def limits():
    """figure -> (row, min, max) from the locked limits and the project's own rows."""
    found = {}
    for path in ("signoff/dsm.limits.toml", "signoff/int1.limits.toml", "signoff/dsm.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if not row.get("stretch"):
                found[row["figure"]] = (row["name"], row.get("min"), row.get("max"))
    return found


def run(job, collect=False):
    bench, corner, extra = job
    folder = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder.relative_to(ROOT)), "-j", "1"] + extra
    if collect:
        done = subprocess.CompletedProcess(command, 0, "", "collected from an earlier run")
    else:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = [log for log in sorted(folder.glob(f"spec/{bench}/*/run.log")) if "Note: Simulation executed" in log.read_text()]
    # Only the figures that the deck echoes count; ngspice's own meas lines repeat them.
    deck = next(b["deck"] for b in tomllib.loads((ROOT / CONFIG).read_text())["bench"] if b["name"] == bench)
    echoed = set(re.findall(r'echo "?(\w+) = ', (ROOT / deck).read_text()))
    figures = []
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match and match[1] in echoed and (match[1], float(match[2])) not in figures:
                figures.append((match[1], float(match[2])))
    status = "ran" if done.returncode == 0 and logs else "failed"
    return bench, corner, " ".join(command), status, figures, (done.stdout + done.stderr).strip().splitlines()[-1:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=6, help="simulations at once")
    parser.add_argument("--collect", action="store_true", help="write the report from the runs already in build/crossings")
    parser.add_argument("--note", default="", help="a sentence for the report on how its runs were made")
    args = parser.parse_args()
    known = {b["name"] for b in tomllib.loads((ROOT / CONFIG).read_text())["bench"]}
    missing = [bench for bench, *_ in JOBS if bench not in known]
    if missing:
        sys.exit(f"crossings: {CONFIG} has no bench {', '.join(missing)}")
    rows = limits()
    jobs = [(bench, corner, extra) for bench, corners, extra, _, _ in JOBS for corner in corners]
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda job: run(job, args.collect), jobs))

    lines = ["# Crossings", "",
             "This file is written by scripts/crossings.py (`make crossings`). Do not edit it by hand.", "",
             "Each block's shortest bench was run once at the corners where the specification's ranges cross.",
             "The corners are defined in benches/crossings.toml: ss_cold (ss, 1.62 V, -20 C, R and C high),",
             "ff_hot_low (ff, 1.62 V, 85 C, R and C low), ss_hot (ss, 1.62 V, 85 C, R and C high), ss_rc_low",
             "(ss, 1.62 V, -20 C, R and C low), ff_rc_high (ff, 1.98 V, 85 C, R and C high), sf_cold and fs_cold",
             "(1.62 V, -20 C, nominal R and C, for the latches and the clock logic). int1 is simulated from its",
             "extracted layout, every other block as a schematic. A figure with a row is judged against it.", ""]
    if args.note:
        lines += [args.note, ""]
    misses = []
    for bench, corners, extra, what, own in JOBS:
        lines += [f"## {bench}: {what}", "", "| corner | figure | value | row | verdict |", "|---|---|---|---|---|"]
        for result in results:
            name, corner, command, status, figures, tail = result
            if name != bench:
                continue
            if status != "ran":
                lines.append(f"| {corner} | run failed | {' '.join(tail)} | | failed |")
                misses.append(f"{bench} at {corner}: the run failed")
                continue
            for figure, value in figures:
                row = own.get(figure) if own else rows.get(f"{bench}.{figure}")
                verdict = ""
                if row:
                    low, high = row[1], row[2]
                    ok = (low is None or value >= low) and (high is None or value <= high)
                    verdict = "meets" if ok else "misses"
                    if not ok:
                        misses.append(f"{bench}.{figure} = {value:g} at {corner} (row {row[0]})")
                lines.append(f"| {corner} | {figure} | {value:.4g} | {row[0] if row else ''} | {verdict} |")
        lines += ["", "Command, for each corner:", "", "```",
                  f"signoff sim {CONFIG} {bench} --corner CORNER {' '.join(extra)}".rstrip(), "```", ""]
    lines += ["## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    lines += [""]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines))
    print(f"crossings: wrote doc/crossings.md, {len(misses)} misses")


if __name__ == "__main__":
    main()
