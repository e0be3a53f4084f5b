#!/usr/bin/env python3
"""Writes the results table from sign-off runs into the README and the datasheet.

    python3 scripts/results_table.py --run-name "CI, commit abc1234" build/signoff/dsm build/signoff/int1
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
TARGETS = [ROOT / "README.md", ROOT / "doc" / "datasheet.md"]
BEGIN = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"
# Benches whose figures come from no netlist of the circuit itself.
OWN_VIEWS = {"model": "model", "trim": "model and logic", "cal_sim": "logic", "cal_flow": "routed logic"}


class TableError(Exception):
    pass


# CONFIGURATIONS
def read_config(config):
    """Spec rows of a configuration and its includes in file order, its benches and drawn cells."""
    data = tomllib.loads(config.read_text())
    rows, benches, drawn = [], {}, set()
    include = data.get("include")
    if include:
        rows, benches, drawn = read_config(ROOT / include)
    # Rows of a locked file are the specification's; the configuration's own rows are the project's.
    origin = "specification" if config.name.endswith(".limits.toml") else "own"
    rows += [dict(row, origin=origin) for row in data.get("spec", [])]
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    for cell in data.get("cell", []):
        if cell.get("layout"):
            drawn.add(cell["name"])
    return rows, benches, drawn


def view_of(bench_name, benches, drawn, netlists):
    """The view a bench's figures come from: model, logic, or the netlists it simulates."""
    if bench_name in OWN_VIEWS:
        return OWN_VIEWS[bench_name]
    bench = benches.get(bench_name)
    if bench is None:
        return ", ".join(sorted(netlists)) or "none"
    held = set()
    if bench.get("deck"):
        text = (ROOT / bench["deck"]).read_text().lower()
        for cell in drawn:
            # A deck holds a drawn cell when it instantiates it, not when it only includes its
            # file for another subcircuit there (int1.spice also holds int1_network). The
            # instance's last line may be a continuation.
            instance = re.search(r"^(x\S*\s.*|\+.*)\s%s\s*$" % re.escape(cell), text, re.M)
            if instance or "circuits/dsm.spice" in text:
                held.add(cell)
    cells = bench.get("cell", [])
    held |= drawn & set([cells] if isinstance(cells, str) else cells)
    if held:
        return "extracted " + ", ".join(sorted(held))
    return ", ".join(sorted(netlists)) or "none"


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    parts = []
    if "min" in row and "max" in row:
        parts.append("%g to %g%s" % (row["min"], row["max"], unit))
    elif "min" in row:
        parts.append("at least %g%s" % (row["min"], unit))
    elif "max" in row:
        parts.append("at most %g%s" % (row["max"], unit))
    if row.get("stretch"):
        parts.insert(0, "stretch")
    if row.get("samples"):
        parts.append("%d samples" % row["samples"])
    if row.get("corners") and len(row["corners"]) == 1:
        parts.append("at " + row["corners"][0])
    return ", ".join(parts) or "reported"


# VALUES
def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError("%s is missing" % path)
    values = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        needed = {"row", "where", "value", "netlist"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise TableError("%s lacks the columns %s" % (path, ", ".join(sorted(needed))))
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError("%s line %d: value %r is no number" % (path, number, line["value"]))
            corner = line["where"].split()[0].split("/")[0].split(":")[0]
            # A layout figure has no corner; it is shown in the first column.
            if corner not in CORNERS:
                corner = CORNERS[0]
            entry = values.setdefault(line["row"], {}).setdefault(corner, {"values": [], "views": set()})
            entry["values"].append(value)
            entry["views"].add(line["netlist"])
    return values


def shown(numbers, samples, unit):
    unit = (" " + unit) if unit else ""
    if samples and len(numbers) > 1:
        return "%.4g to %.4g%s" % (min(numbers), max(numbers), unit)
    if len(numbers) > 4:
        return "%.4g to %.4g%s (%d values)" % (min(numbers), max(numbers), unit, len(numbers))
    return ", ".join("%.4g" % number for number in numbers) + unit


def table(configs, runs, run_name):
    lines = ["| row | of | limit | tt | ss_cold | ff_hot | view | bench |",
             "|---|---|---|---|---|---|---|---|"]
    for config, run in zip(configs, runs):
        values = read_values(run)
        rows, benches, drawn = read_config(config)
        for row in rows:
            name = row["name"]
            cells, views = [], set()
            for corner in CORNERS:
                entry = values.get(name, {}).get(corner)
                if entry:
                    cells.append(shown(entry["values"], row.get("samples"), row.get("unit", "")))
                    views |= entry["views"]
                else:
                    cells.append("")
            if not any(cells):
                cells[0] = "no value in this run"
            bench = row["figure"].split(".")[0]
            if bench in drawn:
                view = "layout of " + bench
            else:
                view = view_of(bench, benches, drawn, views)
            lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
                name, row["origin"], limit_text(row), cells[0], cells[1], cells[2], view, bench))
    lines.append("")
    lines.append("Figures from %s." % run_name)
    return "\n".join(lines)


def write(target, text):
    content = target.read_text()
    if BEGIN not in content or END not in content:
        raise TableError("%s has no results table markers" % target)
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    target.write_text(head + BEGIN + "\n" + text + "\n" + END + tail)
    print("wrote the results table into %s" % target.relative_to(ROOT))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-name", required=True, help="the run that made the figures")
    parser.add_argument("runs", nargs="+", help="build/signoff/NAME folders of signoff run")
    args = parser.parse_args()
    runs = [Path(run) for run in args.runs]
    configs = []
    for run in runs:
        config = ROOT / "signoff" / (run.name + ".toml")
        if not config.is_file():
            raise TableError("no configuration %s for the run %s" % (config, run))
        configs.append(config)
    text = table(configs, runs, args.run_name)
    for target in TARGETS:
        write(target, text)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, tomllib.TOMLDecodeError) as problem:
        sys.exit("results_table.py: error: %s" % problem)
