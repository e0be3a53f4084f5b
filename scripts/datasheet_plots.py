#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

try:
    import numpy as np
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
except ImportError as error:
    sys.exit(f"datasheet_plots: error: the Python module {error.name} is missing "
             f"(install it with: python3 -m pip install {error.name})")

if not (ROOT / "measure" / "spectrum.py").is_file():
    sys.exit("datasheet_plots: error: measure/spectrum.py is missing")
import spectrum  # noqa: E402

FS = 2.56e6
BAND = 10e3
SINE_BITS = 131072
TRIM_STEPS = 7
TRIM_COUNT = 8192
SWING_LIMIT_V = 0.7  # int2 output, differential
DC_POINT_FS = 0.5  # dsm_dc's +300 mV against the 0.6 V reference

QUANT_CORNERS = ["tt", "ss_cold"]
QUANT_SIZES = ["10u", "30u", "100u", "300u", "1m", "3m", "10m"]
QUANT_FIGURES = ["dual_ns", "plain_ns", "lead_ns"]
QUANT_PARALLEL = 2

COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]
SIZE = (7.0, 4.5)  # inches at 100 dpi
DPI = 100
NOTE_STYLE = dict(fontsize=7, color="0.35", ha="left", va="bottom")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class PlotError(Exception):
    pass


# FILES

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing")
    print(f"read {shown(path)}")
    return path


def read_table(path, columns):
    path = need(path)
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{shown(path)} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{shown(path)} holds no rows")
    return rows


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not a finite number")
    return value


def row_values(rows, name, path):
    """Value of one spec row at each corner, from values.csv."""
    values = {}
    for index, row in enumerate(rows, start=2):
        if row["row"] == name:
            values[row["where"]] = number(row["value"], f"{shown(path)} line {index}")
    return values


def corner_sorted(names):
    return sorted(names, key=lambda name: (CORNER_ORDER.index(name) if name in CORNER_ORDER else 99, name))


def logged_figures(path, names):
    """Last `name = number` line of each name in a log."""
    text = need(path).read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise PlotError(f"{shown(path)} prints no '{name} = ...' line")
        figures[name] = number(found[-1], f"{shown(path)}, {name}")
    return figures


# FIGURES

def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=rows > 1,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, axes


def save(figure, note, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, note, **NOTE_STYLE)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {shown(path)} ({path.stat().st_size // 1024 + 1} kB)")


# MODEL SPECTRUM

def model_spectrum(run, values, values_path, run_name, out):
    sndr = row_values(values, "sndr", values_path)
    if not sndr:
        raise PlotError(f"{shown(values_path)} has no sndr row")
    corner = min(sndr, key=sndr.get)
    bits_path = need(run / "spec" / "model" / corner / "sine.txt")
    try:
        bits = spectrum.read_bits(bits_path, SINE_BITS)
        figures = spectrum.measure_bits(bits, FS, BAND)
    except spectrum.MeasureError as error:
        raise PlotError(str(error)) from None
    print(f"model sine at {corner}: sndr row {sndr[corner]:.2f} dB, measured from the bits "
          f"{figures['sndr_db']:.2f} dB at {figures['tone_hz']:.1f} Hz")

    # A full-scale sine centred on a bin reads 0 dBFS at its peak bin.
    samples = 2.0 * bits - 1.0
    window = spectrum._window(SINE_BITS)
    transform = np.fft.rfft(window * samples)
    power = np.abs(transform) ** 2 / (np.sum(window) / 2) ** 2
    frequency = np.arange(power.size) * FS / SINE_BITS
    shown_bins = slice(2, power.size)

    figure, axis = new_figure()
    axis.semilogx(frequency[shown_bins], 10 * np.log10(np.maximum(power[shown_bins], 1e-20)),
                  color="tab:blue", linewidth=0.6)
    axis.axvline(BAND, color="0.3", linestyle="--", linewidth=1)
    axis.text(BAND * 1.08, -12, "10 kHz band edge", fontsize=9, color="0.3", va="top")
    axis.set_xlim(40, FS / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS)")
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.text(0.02, 0.04, f"{corner}, SNDR {sndr[corner]:.2f} dB\n"
              f"{figures['tone_hz'] / 1e3:.2f} kHz tone, amplitude {figures['amplitude']:.3f} FS",
              transform=axis.transAxes, fontsize=9, va="bottom",
              bbox=dict(facecolor="white", edgecolor="0.7"))
    note = (f"run: {run_name}; {SINE_BITS} bits at 2.56 MHz, 7-term Blackman-Harris window, "
            f"{FS / SINE_BITS:.1f} Hz bins")
    save(figure, note, out / "model_spectrum.png")


# ONES DENSITY AND SWING

def ones_vs_input(sweep_path, values, values_path, run_name, out):
    rows = read_table(sweep_path, ["corner", "input_fs", "ones", "int1_peak_v", "int2_peak_v"])
    curves = {}
    for index, row in enumerate(rows, start=2):
        where = f"{shown(sweep_path)} line {index}"
        point = [number(row[name], where) for name in ("input_fs", "ones", "int2_peak_v")]
        curves.setdefault(row["corner"], []).append(point)
    ones = row_values(values, "ones", values_path)
    for corner, value in row_values(values, "ones_tt", values_path).items():
        ones.setdefault(corner, value)
    missing = [corner for corner in curves if corner not in ones]
    if missing:
        raise PlotError(f"{shown(values_path)} has no dsm_dc ones row at {', '.join(missing)}")

    figure, (upper, lower) = new_figure(2, heights=[3, 2])
    line = np.linspace(-1, 1, 3)
    upper.plot(line, 0.5 + line / 2, color="0.8", linewidth=5, label="ideal, 0.5 + x/2")
    for corner in corner_sorted(curves):
        points = np.array(sorted(curves[corner]))
        colour = COLOURS.get(corner)
        upper.plot(points[:, 0], points[:, 1], color=colour, linewidth=1.2, label=f"model {corner}")
        lower.plot(points[:, 0], points[:, 2], color=colour, linewidth=1.2, label=corner)
    for corner in corner_sorted(ones):
        upper.plot(DC_POINT_FS, ones[corner], marker="os^D"[corner_sorted(ones).index(corner) % 4],
                   markersize=7, markerfacecolor="none", markeredgewidth=1.4, linestyle="none",
                   color=COLOURS.get(corner), label=f"dsm_dc {corner}: {ones[corner]:.3f}")
    upper.set_ylabel("ones density")
    upper.set_ylim(-0.02, 1.02)
    upper.grid(True, color="0.88", linewidth=0.6)
    upper.legend(fontsize=7.5, loc="upper left", ncol=2)

    lower.axhline(SWING_LIMIT_V, color="0.3", linestyle="--", linewidth=1)
    lower.text(0, SWING_LIMIT_V + 0.02, "design limit 0.7 V", fontsize=8, color="0.3", ha="center")
    lower.set_xlabel("DC input (fraction of full scale)")
    lower.set_ylabel("int2 peak (V diff.)")
    lower.set_xlim(-1, 1)
    lower.set_ylim(0, 0.85)
    lower.grid(True, color="0.88", linewidth=0.6)
    note = f"run: make model-sweep ({shown(sweep_path)}); dsm_dc points: {run_name}"
    save(figure, note, out / "ones_vs_input.png")


# TRIM SEARCH

def trim_search(run, run_name, out):
    folder = run / "spec" / "trim" / "tt_sample_1"
    trace_path = need(folder / "trace.txt")
    steps = []
    for index, line in enumerate(trace_path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise PlotError(f"{shown(trace_path)} line {index}: {line!r} is not 'step trial_code ones_count'")
        steps.append([int(field) for field in fields])
    if [step for step, _, _ in steps] != list(range(1, TRIM_STEPS + 1)):
        raise PlotError(f"{shown(trace_path)} holds steps {[step for step, _, _ in steps]}, "
                        f"not 1 to {TRIM_STEPS}")
    log = logged_figures(folder / "command.log", ["code", "offset_before_mv", "offset_after_mv"])

    steps = np.array(steps)
    figure, (upper, lower) = new_figure(2, heights=[3, 2])
    upper.step(steps[:, 0], steps[:, 1], where="mid", color="tab:blue", linewidth=1)
    upper.plot(steps[:, 0], steps[:, 1], "o", color="tab:blue", markersize=6)
    for step, code, _ in steps:
        upper.annotate(str(code), (step, code), textcoords="offset points", xytext=(0, 7),
                       ha="center", fontsize=8)
    upper.axhline(log["code"], color="0.5", linestyle=":", linewidth=1)
    upper.set_ylabel("trial code")
    upper.set_ylim(-2, 70)
    upper.set_yticks([0, 16, 32, 48, 63])
    upper.grid(True, color="0.88", linewidth=0.6)
    upper.text(0.98, 0.06, f"code {int(log['code'])}\noffset {log['offset_before_mv']:.3f} mV before trim, "
               f"{log['offset_after_mv']:.3f} mV after", transform=upper.transAxes, ha="right",
               va="bottom", fontsize=9, bbox=dict(facecolor="white", edgecolor="0.7"))

    lower.axhline(TRIM_COUNT // 2, color="0.3", linestyle="--", linewidth=1)
    lower.plot(steps[:, 0], steps[:, 2], "s-", color="tab:orange", markersize=5, linewidth=1)
    lower.set_ylabel(f"ones in {TRIM_COUNT}")
    lower.set_xlabel("search step")
    lower.set_xticks(steps[:, 0])
    lower.grid(True, color="0.88", linewidth=0.6)
    half = TRIM_COUNT // 2
    tick = 10 ** math.floor(math.log10(max(4, int(np.max(np.abs(steps[:, 2] - half))))))
    spread = tick * math.ceil(np.max(np.abs(steps[:, 2] - half)) / tick + 0.2)
    lower.set_ylim(half - 1.15 * spread, half + 1.15 * spread)
    lower.set_yticks([half - spread, half, half + spread])
    note = f"run: {run_name}; trim bench, tt, sample 1"
    save(figure, note, out / "trim_search.png")


# QUANTIZER DECISION TIME

def size_volts(text):
    match = re.fullmatch(r"([0-9.]+)([fpnum]?)", text)
    if not match:
        raise PlotError(f"input size {text!r} is not a number with an optional f, p, n, u or m")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def quant_run(corner, size, base):
    folder = base / "quant" / f"{corner}_{size}"
    command = ["signoff", "sim", "signoff/dsm.toml", "quant_compare", "--corner", corner,
               "--at", f"vin={size}", "--out", shown(folder), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = {}
    for name in QUANT_FIGURES:
        # Either `name = x` once a sign, or signoff's summary `name=x` or `name=low..high`.
        found = re.findall(rf"(?<![\w.]){name}\s*=\s*(-?[0-9.eE+-]+(?:\.\.-?[0-9.eE+-]+)?)", output)
        values = [float(part) for text in found for part in text.split("..") if part]
        if not values:
            tail = "\n".join(output.strip().splitlines()[-8:])
            raise PlotError(f"'{' '.join(command)}' printed no {name} (exit {result.returncode}):\n{tail}")
        figures[name] = max(values)
    print(f"quant_compare {corner} vin={size}: " + ", ".join(f"{name} = {figures[name]:.4g}" for name in QUANT_FIGURES))
    return [corner, size_volts(size)] + [figures[name] for name in QUANT_FIGURES]


def quant_sweep(base):
    jobs = [(corner, size) for corner in QUANT_CORNERS for size in QUANT_SIZES]
    with ThreadPoolExecutor(max_workers=QUANT_PARALLEL) as pool:
        rows = list(pool.map(lambda job: quant_run(job[0], job[1], base), jobs))
    table = base / "quant.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as target:
        writer = csv.writer(target)
        writer.writerow(["corner", "vin_v"] + QUANT_FIGURES)
        for row in rows:
            writer.writerow([row[0], f"{row[1]:g}"] + [f"{value:.6g}" for value in row[2:]])
    print(f"wrote {shown(table)}")


def quant_decision(base, out):
    table = base / "quant.csv"
    rows = read_table(table, ["corner", "vin_v"] + QUANT_FIGURES)
    data = {}
    for index, row in enumerate(rows, start=2):
        where = f"{shown(table)} line {index}"
        data.setdefault(row["corner"], []).append(
            [number(row[name], where) for name in ["vin_v", "dual_ns", "plain_ns"]])

    figure, axis = new_figure()
    for corner in corner_sorted(data):
        points = np.array(sorted(data[corner]))
        colour = COLOURS.get(corner)
        axis.semilogx(points[:, 0] * 1e3, points[:, 1], "o-", color=colour, linewidth=1.4,
                      markersize=4, label=f"dual strong-arm (quant), {corner}")
        axis.semilogx(points[:, 0] * 1e3, points[:, 2], "s--", color=colour, linewidth=1.2,
                      markersize=4, markerfacecolor="none", label=f"plain strong-arm, {corner}")
    axis.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("decision time (ns)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", color="0.88", linewidth=0.6)
    axis.legend(fontsize=8, loc="upper right")
    note = (f"run: signoff sim signoff/dsm.toml quant_compare --corner {'|'.join(corner_sorted(data))} "
            f"--at vin={QUANT_SIZES[0]} to {QUANT_SIZES[-1]}; schematic; slower sign of each pair")
    save(figure, note, out / "quant_decision.png")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG plots for the datasheet.")
    parser.add_argument("--run", default="build/signoff/dsm", help="folder that a sign-off run left")
    parser.add_argument("--run-name", required=True, help="the run, as named in each figure's note")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--sweep", default="doc/model_sweep.csv", help="table written by make model-sweep")
    parser.add_argument("--quant-dir", default="build/datasheet",
                        help="folder of the quantizer runs and their quant.csv")
    parser.add_argument("--quant", action="store_true",
                        help="run the quantizer sweep before plotting it, rather than re-plot quant.csv")
    arguments = parser.parse_args(argv)

    run, out = Path(arguments.run), Path(arguments.out)
    base = Path(arguments.quant_dir)
    try:
        values_path = run / "spec" / "values.csv"
        values = read_table(values_path, ["row", "where", "value", "unit", "netlist"])
        model_spectrum(run, values, values_path, arguments.run_name, out)
        ones_vs_input(Path(arguments.sweep), values, values_path, arguments.run_name, out)
        trim_search(run, arguments.run_name, out)
        if arguments.quant:
            quant_sweep(base)
        quant_decision(base, out)
        layout = need(ROOT / "doc" / "int1_layout.png")
        print(f"int1 layout picture: {shown(layout)}")
    except PlotError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
