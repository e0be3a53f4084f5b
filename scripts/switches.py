#!/usr/bin/env python3
"""Switch on-resistance run: simulates the switch decks at each corner and writes doc/switches.md."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "switches"

# CORNERS
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="nom", cap="nom", rescap="res_typical__cap_typical"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-20, res="high", cap="high", rescap="res_high__cap_high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=85, res="low", cap="low", rescap="res_low__cap_low"),
}
PARAMS = dict(vcm=0.9, vrefp=1.2, vrefn=0.6, ibias=10e-6)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|failed!|simulation\(s\) aborted|Unable to open|"
                   r"could not find a valid modelname|Undefined parameter", re.M)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("switches: PDK_ROOT is not set; point it at the folder that holds sky130A")
    folder = Path(root, "sky130A", "libs.tech", "combined")
    if not folder.is_dir():
        sys.exit(f"switches: no sky130A model library under PDK_ROOT ({folder})")
    return folder


def header(name):
    corner = CORNERS[name]
    folder = kit()
    continuous = folder / "continuous"
    files = [continuous / f"parameters_fet_{corner['process']}.spice",
             continuous / f"parameters_res_{corner['res']}.spice",
             continuous / f"parameters_cap_{corner['cap']}.spice"]
    files += [continuous / f"models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [folder / "corners" / f"{corner['process']}.spice",
              folder / "corners" / corner["process"] / "specialized_cells.spice",
              folder / "rescap" / f"{corner['rescap']}.spice",
              folder / "rescap" / f"{corner['rescap']}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        sys.exit("switches: model files missing: " + ", ".join(missing))
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in PARAMS.items()]
    return lines


def simulate(deck, name, cells):
    """Runs one deck at one corner the way signoff does, and returns its figures in printed order."""
    text = (ROOT / deck).read_text().splitlines()
    title, body = text[0], [line for line in text[1:] if line.strip().lower() != ".end"]
    lines = [title, *header(name)]
    lines += [f".include {ROOT / 'circuits' / (cell + '.spice')}" for cell in cells]
    lines += [line.replace("$ROOT", str(ROOT)) for line in body] + [".end"]
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    wrapped = folder / Path(deck).name
    wrapped.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", wrapped.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    wrapped.with_suffix(".log").write_text(log)
    found = ERROR.findall(log)
    if done.returncode or found:
        sys.exit(f"switches: {deck} failed at {name}; see {wrapped.with_suffix('.log')}")
    return [(match[1], float(match[2])) for match in map(FIGURE.match, log.splitlines()) if match]


# REPORT
KINDS = [
    ("pcs1", "Cs1 top plates to VCMI and to the summing node, Cs1 bottom plates to VREFP", "pfet_01v8_lvt", "24 / 0.35", (1150, 1250)),
    ("pcs2", "Cs2a and Cs2b top plates, Cs2b bottom plates to VREFP", "pfet_01v8_lvt", "4 / 0.35", (1150, 1250)),
    ("ncs1", "Cs1 bottom plates to VREFN", "nfet_01v8", "12 / 0.15", (600, 600)),
    ("ncs2", "Cs2b bottom plates to VREFN", "nfet_01v8", "2 / 0.15", (600, 600)),
    ("ptrim", "trim bottom plates to the divider taps", "pfet_01v8_lvt", "1 / 0.35", (1050, 1200)),
    ("tgcm", "CMFB transmission gate", "nfet_01v8_lvt, pfet_01v8_lvt", "1 / 0.5, 2 / 0.35", (850, 950)),
    ("bootsw", "VINP and VINN onto Cs1", "bootsw", "4 / 0.15 inside", (600, 1200)),
    ("bootsw", "Cs1 and Cs2a plate shorts", "bootsw", "4 / 0.15 inside", (850, 950)),
    ("bootsw", "int1 output onto Cs2a and Cs2b", "bootsw", "4 / 0.15 inside", (650, 1150)),
    ("tg18", "plain 1.8 V transmission gate (not used)", "nfet_01v8, pfet_01v8", "1 / 0.15, 2 / 0.15", (850, 950)),
]


def table(figures):
    """Figures named KIND_ron_LEVEL (ohm, level in mV) into {kind: {level: ohm}}."""
    found = {}
    for name, value in figures:
        match = re.fullmatch(r"(\w+?)_ron_(\d+)mv", name)
        if match:
            found.setdefault(match[1], {})[int(match[2])] = value
    return found


def ohms(value):
    if value > 1e7 or value < 0:
        return "off"
    return f"{value / 1e3:.2f} k" if value >= 1e4 else f"{value:.0f}"


def worst(levels, span):
    low, high = span
    inside = [value for level, value in levels.items() if low <= level <= high]
    return max(inside) if inside else float("nan")


def write(results, stress, command):
    lines = ["# Switch on-resistance", ""]
    lines += ["We measured the on-resistance of every switch kind of the modulator at the sizes proposed for the",
              "integrators. The deck benches/switches.sp forces 1 mV across each switch at a swept level",
              "(the bootstrapped switch in a clocked transient, late in its on phase), and Ron is 1 mV over the",
              "current. The gate drive is the full supply of the corner, with the bulk at the rail.", ""]
    lines += ["## Recommended sizes", "", "Ron is the worst value over the switch's range.", "",
              "| switch | device | W / L (um) | range (V) | Ron ss_cold (ohm) | Ron tt (ohm) | Ron ff_hot (ohm) |",
              "|---|---|---|---|---|---|---|"]
    for kind, what, device, size, (low, high) in KINDS:
        span = f"{low / 1e3:.2f}" if low == high else f"{low / 1e3:.2f} to {high / 1e3:.2f}"
        row = [ohms(worst(results[corner].get(kind, {}), (low, high))) for corner in ("ss_cold", "tt", "ff_hot")]
        lines.append(f"| {what} | {device} | {size} | {span} | " + " | ".join(row) + " |")
    lines += ["", "The plain 1.8 V transmission gate is listed to show why it is not used near mid-supply.", ""]
    kinds = list(dict.fromkeys(kind for kind, *_ in KINDS))
    lines += ["## On-resistance at ss_cold over the range", "",
              "| level (V) | " + " | ".join(kinds) + " |",
              "|---|" + "---|" * len(kinds)]
    levels = sorted({level for kind in results["ss_cold"].values() for level in kind})
    for level in levels:
        cells = []
        for kind in kinds:
            value = results["ss_cold"].get(kind, {}).get(level)
            cells.append(ohms(value) if value is not None else "")
        lines.append(f"| {level / 1e3:.3f} | " + " | ".join(cells) + " |")
    lines += ["", "## Bootstrapped switch stress", "",
              "The deck benches/bootsw_stress.sp samples a 0.6 V to 1.2 V step onto 2 pF and records the largest",
              "gate-source, gate-drain and drain-source voltage of each device inside bootsw, the overshoot",
              "included. Wells and junctions sit at most at the boosted gate level.", "",
              "| corner | worst device voltage (V) | device | boosted gate above input (V) | settling error at 150 ns (%) |",
              "|---|---|---|---|---|"]
    for corner, figures in stress.items():
        values = dict(figures)
        device = max((name for name in values if name.startswith("vmax_")), key=lambda name: values[name])
        lines.append(f"| {corner} | {values[device]:.2f} | {device[5:]} | {values['boost_v']:.2f} | "
                     f"{values['settle_pct']:.4f} |")
    lines += ["", "## Run", "", "```", command, "```", "",
              "The run takes the kit from $PDK_ROOT and writes its decks and logs under build/switches/.", ""]
    (ROOT / "doc" / "switches.md").write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", help="run this deck alone and print its figures")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--cells", default="bootsw,trimdac", help="circuits/ files the deck needs")
    args = parser.parse_args()
    kit()
    if args.deck:
        for name, value in simulate(args.deck, args.corner, args.cells.split(",")):
            print(f"{name} = {value:g}")
        return
    results, stress = {}, {}
    for corner in ("ss_cold", "tt", "ff_hot"):
        results[corner] = table(simulate("benches/switches.sp", corner, ["bootsw"]))
        stress[corner] = simulate("benches/bootsw_stress.sp", corner, ["bootsw"])
    write(results, stress, "make switches   (python3 scripts/switches.py, corners ss_cold, tt and ff_hot)")
    print("switches: wrote doc/switches.md")


if __name__ == "__main__":
    main()
