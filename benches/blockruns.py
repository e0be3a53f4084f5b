"""Block runs for the model and trim benches: decks through signoff's header and netlist."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
MIM = "sky130_fd_pr__cap_mim_m3_1"


class BenchError(Exception):
    pass


def environment():
    """The paths and corner that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def other_subckts(path, cells):
    """Lines of a netlist file less the subcircuits named in cells."""
    with open(path) as source:
        lines = source.read().split("\n")
    kept, inside = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() in cells
        if not inside:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            inside = False
    return kept


def run_deck(deck, name, env, minutes=30):
    """Runs a bench deck with this corner's header and netlist, returns its printed figures."""
    with open(os.path.join(ROOT, deck)) as source:
        lines = source.read().split("\n")
    with open(env["SIGNOFF_NETLIST"]) as source:
        cells = {words[1].lower() for words in (line.split() for line in source)
                 if len(words) > 1 and words[0].lower() == ".subckt"}
    # The netlist brings the listed cells, so the deck's own copies of them are dropped. A file
    # that holds more than its cell keeps the rest (int1.spice also holds int1_network).
    kept = []
    for line in lines[1:]:
        target = line.split()[-1].replace("$ROOT", ROOT) if line.lower().startswith(".include") else ""
        if os.path.basename(target).lower().replace(".spice", "") in cells:
            kept += other_subckts(target, cells)
        else:
            kept.append(line)
    body = "\n".join(kept).replace("$ROOT", ROOT)
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as target:
        target.write(lines[0] + "\n")
        target.write(".include %s\n.include %s\n" % (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
        target.write(body)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError("%s timed out after %d minutes" % (deck, minutes))
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).split("\n")
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError("%s failed (exit %d): %s" % (deck, result.returncode,
                                                      "; ".join(errors[:3]) or "see " + folder))
    figures = {}
    for line in result.stdout.split("\n"):
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, folder


def one(figures, key, deck):
    values = figures.get(key)
    if not values or len(values) != 1 or values[0] != values[0]:
        raise BenchError("%s printed no single value of %s" % (deck, key))
    return values[0]


# CAPACITORS
def subckt_lines(netlist_text, name):
    """Device and capacitor lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in netlist_text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise BenchError("no subcircuit %s in the netlist" % name)


def mims(lines):
    """(node a, node b, w, l, count) of each MIM device."""
    found = []
    for words in lines:
        if not words[0].lower().startswith("x") or MIM not in words:
            continue
        at = words.index(MIM)
        params = dict(word.lower().split("=", 1) for word in words[at + 1:] if "=" in word)
        count = int(float(params.get("m", "1")))
        found.append((words[1].lower(), words[2].lower(), float(params["w"]),
                      float(params["l"]), count))
    return found


def plain_caps(lines):
    """(node a, node b, farads) of each plain capacitor, as the extraction writes them."""
    found = []
    for words in lines:
        if words[0][0] in "cC" and len(words) >= 4:
            value = words[3].lower()
            scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
            if value[-1] in scale:
                farads = float(value[:-1]) * scale[value[-1]]
            else:
                farads = float(value)
            found.append((words[1].lower(), words[2].lower(), farads))
    return found


def mim_values(sizes, env, name="mim"):
    """Capacitance of one MIM of each (w, l) at this corner, read by AC."""
    sizes = sorted(set(sizes))
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as deck:
        deck.write("Capacitance of each MIM size at this corner\n")
        deck.write(".include %s\n" % env["SIGNOFF_HEADER"])
        for index, (width, length) in enumerate(sizes):
            deck.write("V%d n%d 0 dc 0 ac 1\n" % (index, index))
            deck.write("X%d n%d 0 %s w=%g l=%g\n" % (index, index, MIM, width, length))
        deck.write(".control\nset num_threads=1\nac lin 1 1e6 1e6\n")
        for index in range(len(sizes)):
            deck.write("let c%d = abs(imag(i(v%d)))/(2*pi*1e6)\necho \"c%d = $&c%d\"\n"
                       % (index, index, index, index))
        deck.write(".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    values = {}
    for line in result.stdout.split("\n"):
        match = FIGURE.match(line)
        if match and match.group(1).startswith("c"):
            values[sizes[int(match.group(1)[1:])]] = float(match.group(2))
    if result.returncode != 0 or len(values) != len(sizes):
        raise BenchError("the MIM capacitance run failed, see " + folder)
    return values


def fail(message):
    print("error: " + str(message), file=sys.stderr)
    sys.exit(1)
