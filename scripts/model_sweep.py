#!/usr/bin/env python3
"""DC sweep of the loop model at each corner, written to doc/model_sweep.md and .csv."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blockruns as blocks  # noqa: E402
import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
POINTS = [round(-1.0 + 0.05 * index, 2) for index in range(41)]
CYCLES = 8192
SETTLE = 512
VREF = 0.6
OUT = os.path.join(ROOT, "build", "sweep")


def block_runs(corner):
    """The model bench at this corner, for its block parameters."""
    folder = os.path.join(OUT, corner)
    command = ["signoff", "sim", "signoff/dsm.toml", "model", "--corner", corner,
               "--out", folder, "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    path = os.path.join(folder, "spec", "model", corner, "parameters.txt")
    if result.returncode != 0 or not os.path.exists(path):
        raise blocks.BenchError("the model bench failed at %s:\n%s" % (corner, result.stdout
                                                                      + result.stderr))
    parameters = {}
    with open(path) as source:
        for line in source:
            name, value = line.split()
            parameters[name] = value
    return parameters


def sweep(corner, parameters, binary):
    folder = os.path.join(OUT, corner)
    rows = []
    for point in POINTS:
        figures = model.run_model(binary, dict(parameters, dc=point * VREF, cycles=SETTLE + CYCLES,
                                               first=SETTLE + 1, last=SETTLE + CYCLES), folder)
        rows.append((corner, point, figures["ones_dc"], figures["int1_peak_v"],
                     figures["int2_peak_v"]))
    return rows


def main():
    os.makedirs(OUT, exist_ok=True)
    with ThreadPoolExecutor(max_workers=3) as pool:
        parameters = dict(zip(CORNERS, pool.map(block_runs, CORNERS)))
    binary = model.compile_model(OUT, [os.path.join(ROOT, "model/tb_model.sv")])
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda corner: sweep(corner, parameters[corner], binary),
                                CORNERS))

    with open(os.path.join(ROOT, "doc", "model_sweep.csv"), "w") as target:
        target.write("corner,input_fs,ones,int1_peak_v,int2_peak_v\n")
        for rows in results:
            for row in rows:
                target.write("%s,%.2f,%.6f,%.4f,%.4f\n" % row)

    lines = [
        "# Model sweep over DC input",
        "",
        "Written by `make model-sweep` (`scripts/model_sweep.py`), which runs the model bench at each",
        "corner for its block parameters and then the model alone at %d DC inputs from -1.0 to +1.0 of"
        % len(POINTS),
        "full scale. Each point runs %d cycles, of which the last %d are counted, and int1's and"
        % (SETTLE + CYCLES, CYCLES),
        "int2's peaks are taken over the whole run. Outputs are differential, and each OTA's output",
        "is held within 0.7 V differential in the model. The same data is in `doc/model_sweep.csv`.",
        "",
        "| input (FS) | ideal ones | " + " | ".join("ones %s | int2 peak %s (V)" % (c, c)
                                                  for c in CORNERS) + " |",
        "|---|---|" + "---|---|" * len(CORNERS),
    ]
    for index, point in enumerate(POINTS):
        cells = ["%.2f" % point, "%.4f" % (0.5 + point / 2)]
        for rows in results:
            cells += ["%.4f" % rows[index][2], "%.3f" % rows[index][4]]
        lines.append("| " + " | ".join(cells) + " |")
    with open(os.path.join(ROOT, "doc", "model_sweep.md"), "w") as target:
        target.write("\n".join(lines) + "\n")
    print("wrote doc/model_sweep.md and doc/model_sweep.csv")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BenchError, OSError, ValueError, KeyError) as problem:
        blocks.fail(problem)
