#!/usr/bin/env python3
"""Switch on-resistance run: simulates benches/switches.sp and benches/bootsw_stress.sp at each corner and writes doc/switches.md."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "switches"
DECK = "benches/switches.sp"
STRESS = "benches/bootsw_stress.sp"

# CORNERS
CORNERS = {
    "ss_cold": dict(process="ss", vdd=1.62, temp=-20, res="high", cap="high", rescap="res_high__cap_high"),
    "tt": dict(process="tt", vdd=1.8, temp=27, res="nom", cap="nom", rescap="res_typical__cap_typical"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=85, res="low", cap="low", rescap="res_low__cap_low"),
    "ff_rc_high": dict(process="ff", vdd=1.98, temp=85, res="high", cap="high", rescap="res_high__cap_high"),
}
PARAMS = dict(vcm=0.9, vrefp=1.2, vrefn=0.6, ibias=10e-6)

# SWITCH KINDS
# figure prefix, what it switches, deck instances and the circuit instances they copy, level range (mV), load (pF)
KINDS = [
    ("bootsw", "VINP and VINN onto Cs1 (int1 XSIP, XSIN)", [], (600, 1200), 2.0),
    ("bootsw", "Cs1 plate short (int1 XSHORT)", [], (850, 950), 1.0),
    ("bootsw", "int1 output onto Cs2a and Cs2b (int2 XSAP to XSBN)", [], (650, 1150), 0.25),
    ("bootsw", "Cs2a plates to VCM (int2 XSVP, XSVN)", [], (850, 950), 0.125),
    ("top1", "Cs1 top plates to VCMI and the summing node (int1 XMTCP to XMTSN)",
     [("XMtop1", "int1", "XMTCP")], (1150, 1250), 2.0),
    ("top2", "Cs2 top plates to VCMI and the summing node (int2 XMTCP to XMTSN)",
     [("XMtop2", "int2", "XMTCP")], (1150, 1250), 0.5),
    ("refp1", "Cs1 bottom plates to VREFP (int1 XMRPP, XMRNP)", [("XMrefp1", "int1", "XMRPP")], (1200, 1200), 2.0),
    ("refp2", "Cs2b bottom plates to VREFP (int2 XMRPP, XMRNP)", [("XMrefp2", "int2", "XMRPP")], (1200, 1200), 0.25),
    ("refn1", "Cs1 bottom plates to VREFN (int1 XMRPN, XMRNN)", [("XMrefn1", "int1", "XMRPN")], (600, 600), 2.0),
    ("refn2", "Cs2b bottom plates to VREFN (int2 XMRPN, XMRNN)", [("XMrefn2", "int2", "XMRPN")], (600, 600), 0.25),
    ("trim", "trim bottom plates to the divider taps (trimdac XMP0A to XMN5B)",
     [("XMtrim", "trimdac", "XMP0A")], (1075, 1150), 0.3),
    ("cm1", "ota1 CMFB transmission gates (ota1 XMS1N/XMS1P to XMS8N/XMS8P)",
     [("XMcm1n", "ota1", "XMS1N"), ("XMcm1p", "ota1", "XMS1P")], (850, 950), 0.1),
    ("cm2", "ota2 CMFB transmission gates (ota2 XMS1N/XMS1P to XMS8N/XMS8P)",
     [("XMcm2n", "ota2", "XMS1N"), ("XMcm2p", "ota2", "XMS1P")], (850, 950), 0.1),
    ("tg", "plain 1.8 V transmission gate, not used", [("XMtgn", "", ""), ("XMtgp", "", "")], (850, 950), 0.0),
]
OFF = 1e6  # ohm; above this a switch counts as not conducting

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
    """Model files and parameters of one corner, as signoff writes them."""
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


def devices(path):
    """Instance name to (model, w, l) for every kit MOSFET in one netlist."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split("$")[0].split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5].startswith("sky130_fd_pr__"):
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            found[words[0]] = (words[5], float(values.get("w", "nan")), float(values.get("l", "nan")))
    return found


def check_sizes():
    """Stops the run when a device in the deck no longer matches its circuit."""
    deck = devices(ROOT / DECK)
    wrong = []
    for _, _, pairs, _, _ in KINDS:
        for mine, circuit, theirs in pairs:
            if not circuit:
                continue
            source = devices(ROOT / "circuits" / f"{circuit}.spice")
            if theirs not in source:
                wrong.append(f"{theirs} not found in circuits/{circuit}.spice")
            elif deck.get(mine) != source[theirs]:
                wrong.append(f"{mine} in {DECK} is {deck.get(mine)}, {circuit} {theirs} is {source[theirs]}")
    if wrong:
        sys.exit("switches: " + "; ".join(wrong))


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
    if done.returncode or ERROR.search(log):
        sys.exit(f"switches: {deck} failed at {name}; see {wrapped.with_suffix('.log').relative_to(ROOT)}")
    return [(match[1], float(match[2])) for match in map(FIGURE.match, log.splitlines()) if match]


def table(figures):
    """Figures named KIND_ron_LEVEL (ohm, level in mV) into {kind: {level: ohm}}."""
    found = {}
    for name, value in figures:
        match = re.fullmatch(r"(\w+?)_ron_(\d+)", name)
        if match:
            found.setdefault(match[1], {})[int(match[2])] = value
    return found


def worst(levels, span):
    low, high = span
    inside = [value for level, value in levels.items() if low <= level <= high]
    return max(inside) if inside else float("nan")


def ohms(value):
    if value != value:
        return "no run"
    if value > OFF:
        return "off"
    return f"{value / 1e3:.1f} k" if value >= 1e4 else f"{value:.0f}"


def size(pairs):
    if not pairs:
        return "bootsw" 
    parts = []
    for mine, circuit, theirs in pairs:
        path = ROOT / "circuits" / f"{circuit}.spice" if circuit else ROOT / DECK
        model, width, length = devices(path)[theirs or mine]
        parts.append(f"{model.replace('sky130_fd_pr__', '')} {width:g} / {length:g}")
    return ", ".join(parts)


def write(results, stress, corners, command):
    lines = ["# Switch on-resistance", "",
             "This file is generated by scripts/switches.py. Do not edit it by hand.", "",
             "Every switch kind of the modulator is simulated at the size used in circuits/. The deck",
             "benches/switches.sp forces 1 mV across each switch at a swept level, with the gate at the rail of",
             "the corner and the bulk at the other rail, and Ron is 1 mV over the current. The bootstrapped switch",
             "is clocked like SI with 2 pF on its output and the drawn int1's heaviest wire loads on its boosted",
             "nodes, and is read late in its on phase. Before the run, the",
             "script checks that each device in the deck has the model, width and length of the circuit device it",
             "copies. A switch counts as off above 1 Mohm.", "",
             "## Worst on-resistance", "",
             "Ron is the worst value over the level range. The time constant uses the worst Ron at ss_cold",
             "and the capacitor that the switch drives.", "",
             "| switch | device, W / L (um) | range (V) | " + " | ".join(f"Ron {corner} (ohm)" for corner in corners)
             + " | tau ss_cold (ns) |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for kind, what, pairs, (low, high), load in KINDS:
        span = f"{low / 1e3:.3f}" if low == high else f"{low / 1e3:.3f} to {high / 1e3:.3f}"
        row = [ohms(worst(results[corner].get(kind, {}), (low, high))) for corner in corners]
        slow = worst(results[corners[0]].get(kind, {}), (low, high))
        tau = f"{slow * load * 1e-3:.2f}" if load and slow == slow and slow < OFF else "-"
        lines.append(f"| {what} | {size(pairs)} | {span} | " + " | ".join(row) + f" | {tau} |")
    lines += ["", "The plain 1.8 V transmission gate is listed only to show why no switch near mid-supply uses it.", ""]
    kinds = list(dict.fromkeys(kind for kind, *_ in KINDS))
    first = corners[0]
    lines += [f"## On-resistance at {first} over the level", "",
              "| level (V) | " + " | ".join(kinds) + " |", "|---|" + "---|" * len(kinds)]
    levels = sorted({level for kind in results[first].values() for level in kind})
    for level in levels:
        cells = [ohms(results[first].get(kind, {}).get(level, float("nan"))) if level in results[first].get(kind, {})
                 else "" for kind in kinds]
        lines.append(f"| {level / 1e3:.3f} | " + " | ".join(cells) + " |")
    lines += ["", "## Bootstrapped switch stress", "",
              "The deck benches/bootsw_stress.sp samples 0.6 V to 1.2 V steps onto 2 pF with the light wire loads",
              "of int2, which give the largest boost. It records the largest voltage between any two terminals of",
              "each device inside bootsw, the edges included, and for each device and each of the eight clock edges",
              "the time during which the device sees more than the 1.98 V supply maximum (read at 1.985 V). The",
              "table gives the longest of those times, which must stay within 0.5 ns.", "",
              "| corner | worst device voltage (V) | device | longest time above 1.98 V in one edge (ns) | boosted gate above input (V) | settling error at 150 ns (%) |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        values = dict(stress[corner])
        device = max((name for name in values if name.startswith("vmax_")), key=lambda name: values[name])
        settle = max(value for name, value in stress[corner] if name == "settle_pct")
        edge = max(value for name, value in stress[corner] if name == "over_edge_ns")
        lines.append(f"| {corner} | {values[device]:.3f} | {device[5:]} | {edge:.2f} | {values['boost_v']:.2f} | {settle:.2g} |")
    lines += ["", "## Run", "", "```", command, "```", "",
              "Corners in order: " + ", ".join(corners) + ". Decks and logs are written under build/switches/.", ""]
    (ROOT / "doc" / "switches.md").write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="ss_cold,tt,ff_hot,ff_rc_high", help="comma-separated, the first one is tabled in full")
    args = parser.parse_args()
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"switches: unknown corner {unknown[0]}; choose from {', '.join(CORNERS)}")
    kit()
    check_sizes()
    results, stress = {}, {}
    for corner in corners:
        results[corner] = table(simulate(DECK, corner, ["bootsw"]))
        stress[corner] = simulate(STRESS, corner, ["bootsw"])
        print(f"switches: {corner} done")
    write(results, stress, corners, "python3 scripts/switches.py --corners " + ",".join(corners))
    print("switches: wrote doc/switches.md")


if __name__ == "__main__":
    main()
