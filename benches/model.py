#!/usr/bin/env python3
"""Model bench: block runs at this corner, then the loop model's sine and DC runs."""

import math
import os
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockruns as blocks  # noqa: E402

ROOT = blocks.ROOT
FS = 2.56e6
OSR = 128
BAND = FS / (2 * OSR)
VREF = 0.6
SINE_CYCLES = 131072
SINE_SKIP = 1024
# One record's SNDR spreads by 0.3 dB to 0.5 dB (one sigma) with the noise seed at ff_hot, as
# much as the margin over the goal there, so each mode's figure is the mean noise power of four
# records with seeds 1 to 4.
SEEDS = (1, 2, 3, 4)
GOAL_DB = 81.0
# The quantizer's offset is held at three times its design sigma of 6 mV. The loop shapes it
# twice, so it barely moves the figures; the sine run takes it so that nothing assumes zero.
QOFFSET_MV = 18.0


# COEFFICIENTS
def pair_total(devices, values, plain, first, second):
    """MIM and plain capacitance between two nodes."""
    total = 0.0
    for a, b, width, length, count in devices:
        if {a, b} == {first, second}:
            total += count * values[(width, length)]
    for a, b, farads in plain:
        if {a, b} == {first, second}:
            total += farads
    return total


def node_total(plain, node, skip):
    return sum(farads for a, b, farads in plain
               if (a == node or b == node) and not ({a, b} & set(skip)))


def coefficients(env):
    with open(env["SIGNOFF_NETLIST"]) as source:
        netlist = source.read()
    with open(os.path.join(ROOT, "circuits/int2.spice")) as source:
        int2_text = source.read()
    int1 = blocks.subckt_lines(netlist, "int1")
    trimdac = blocks.subckt_lines(netlist, "trimdac")
    int2 = blocks.subckt_lines(int2_text, "int2")
    int1_mims, trim_mims, int2_mims = blocks.mims(int1), blocks.mims(trimdac), blocks.mims(int2)
    values = blocks.mim_values([(w, l) for _, _, w, l, _ in int1_mims + trim_mims + int2_mims],
                               env)
    int1_plain, int2_plain = blocks.plain_caps(int1), blocks.plain_caps(int2)

    caps = {}
    for side, (top, bottom, summing, output) in {"p": ("trp", "bp", "sump", "outp"),
                                                "n": ("trn", "bn", "sumn", "outn")}.items():
        caps["cs1_" + side] = pair_total(int1_mims, values, int1_plain, top, bottom)
        caps["ci1_" + side] = pair_total(int1_mims, values, int1_plain, summing, output)
        caps["cp1_" + side] = node_total(int1_plain, summing, [output])
        caps["ctop1_" + side] = node_total(int1_plain, top, [bottom, summing])
        caps["ctrim_" + side] = sum(count * values[(w, l)] for a, b, w, l, count in trim_mims
                                    if top in (a, b))
    for side, (top, bottom_a, bottom_b, summing, output) in {
            "p": ("topp", "bap", "bbp", "sump", "outp"),
            "n": ("topn", "ban", "bbn", "sumn", "outn")}.items():
        caps["cs2a_" + side] = pair_total(int2_mims, values, int2_plain, top, bottom_a)
        caps["cs2b_" + side] = pair_total(int2_mims, values, int2_plain, top, bottom_b)
        caps["ci2_" + side] = pair_total(int2_mims, values, int2_plain, summing, output)
        caps["cp2_" + side] = node_total(int2_plain, summing, [output])
    for name in ["cs1", "ci1", "ctrim", "cs2a", "cs2b", "ci2"]:
        if caps[name + "_p"] <= 0 or caps[name + "_n"] <= 0:
            raise blocks.BenchError("no %s found in the netlists" % name)
    mean = {name: (caps[name + "_p"] + caps[name + "_n"]) / 2
            for name in ["cs1", "ci1", "cp1", "ctop1", "ctrim", "cs2a", "cs2b", "ci2", "cp2"]}
    return {
        "a1": mean["cs1"] / mean["ci1"],
        "a2": (mean["cs2a"] + mean["cs2b"]) / mean["ci2"],
        "b2": mean["cs2b"] / mean["ci2"],
        "at1": (mean["ctrim"] + mean["ctop1"]) / mean["ci1"],
        "cp1": mean["cp1"] / mean["ci1"],
        "cp2": mean["cp2"] / mean["ci2"],
        "cs1": mean["cs1"],
        "ctrim": mean["ctrim"],
    }


# SLEW RATE AND TIME CONSTANT
def step_figures(folder, tclk=390.625e-9):
    data = numpy.loadtxt(os.path.join(folder, "step.txt"))
    time, diff, phase2, clock = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    half = 0.5 * phase2.max()
    rises = numpy.flatnonzero((phase2[1:] > half) & (phase2[:-1] <= half))
    if len(rises) != 1:
        raise blocks.BenchError("the step run shows %d phase 2 starts, not one" % len(rises))
    start = time[rises[0] + 1]
    half = 0.5 * clock.max()
    clock_rises = [index for index in numpy.flatnonzero((clock[1:] > half) & (clock[:-1] <= half))
                   if time[index] > start]
    if not clock_rises:
        raise blocks.BenchError("the step run ends before CLK rises")
    end = time[clock_rises[0]] - 1e-9

    grid = numpy.arange(start, end, 0.1e-9)
    wave = numpy.interp(grid, time, diff)
    slope = numpy.abs(numpy.diff(wave)) / 0.1e-9
    slew = numpy.convolve(slope, numpy.ones(10) / 10, mode="valid").max()
    final = wave[-1]
    first = wave[0]

    # Three equally spaced points of the linear tail, from 8% of the step left to 1%, where
    # the run's own tolerance is still far below the distance left. A step that overshoots is
    # fitted after its last extremum, over the same factor of 8.
    error = wave - final
    left = numpy.abs(error) / abs(final - first)
    crossings = numpy.flatnonzero(numpy.sign(error[1:]) != numpy.sign(error[:-1]))
    # Crossings within the run's own tolerance of the final value are noise, not overshoot.
    crossings = crossings[crossings < numpy.flatnonzero(left > 0.002)[-1]]
    tail = 0
    if len(crossings):
        tail = crossings[-1] + 1 + int(numpy.argmax(left[crossings[-1] + 1:]))
    high = min(0.08, 0.9 * left[tail])
    low = high / 8
    after = numpy.arange(len(left)) > tail
    below_high = numpy.flatnonzero(after & (left <= high))
    below_low = numpy.flatnonzero(after & (left <= low))
    if not len(below_high) or not len(below_low):
        raise blocks.BenchError("the step's tail does not fall from %.3g%% to %.3g%% of the step"
                                % (100 * high, 100 * low))
    t_high = grid[below_high[0]]
    t_low = grid[below_low[0]]
    spacing = (t_low - t_high) / 2
    va, vb, vc = numpy.interp([t_high, t_high + spacing, t_low], grid, wave)
    ratio = (vc - vb) / (vb - va)
    if not 0 < ratio < 1:
        raise blocks.BenchError("the step's tail is no decaying exponential (ratio %g)" % ratio)
    tau = -spacing / math.log(ratio)
    settled = vc + (vc - vb) * ratio / (1 - ratio)
    step = settled - first

    # The error left at the sampling instant follows the fitted tail. The model's window is
    # the one that gives this step that error, so the slew and the kick before it are in it.
    error = abs(vc - settled) * math.exp(-(end - t_low) / tau)
    linear = slew * tau
    window = end - start
    if abs(step) > linear:
        effective = (abs(step) - linear) / slew + tau * math.log(linear / error)
    else:
        effective = tau * math.log(abs(step) / error)
    return {"slew": slew, "tau": tau, "step": step, "error": error, "window": window,
            "tset": effective}


# MODEL
def compile_model(folder, extra=()):
    binary = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, "model/dsm_model.sv")] + list(extra)
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise blocks.BenchError("iverilog: " + result.stderr.strip())
    return binary


def run_model(binary, plusargs, folder, timeout=600):
    args = ["vvp", "-n", binary] + ["+%s=%s" % item for item in plusargs.items()]
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in output.lower():
        raise blocks.BenchError("model run failed: " + output.strip()[-400:])
    figures = {}
    for line in result.stdout.split("\n"):
        match = blocks.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def spectrum_figures(bits):
    spectrum = subprocess.run([sys.executable, os.path.join(ROOT, "measure/spectrum.py"), bits,
                               "--fs", str(FS), "--band", str(BAND),
                               "--length", str(SINE_CYCLES)],
                              capture_output=True, text=True, timeout=300)
    if spectrum.returncode != 0:
        raise blocks.BenchError("spectrum: " + spectrum.stderr.strip())
    measured = {}
    for line in spectrum.stdout.split("\n"):
        match = blocks.FIGURE.match(line)
        if match:
            measured[match.group(1)] = float(match.group(2))
    if "sndr_db" not in measured:
        raise blocks.BenchError("spectrum printed no sndr_db")
    return measured


def main():
    env = blocks.environment()
    folder = env["SIGNOFF_DIR"]
    temp = float(env["SIGNOFF_TEMP"])

    # BLOCK RUNS
    caps = coefficients(env)
    gain, _ = blocks.run_deck("benches/ota_gain.sp", "ota_gain", env)
    # ngspice has no periodic noise analysis, so ota1's thermal and flicker figures are
    # estimates from .noise of ota1 in its integrating-phase network.
    noise, _ = blocks.run_deck("benches/ota1_noise.sp", "ota1_noise", env)
    trim, _ = blocks.run_deck("benches/trim_weights.sp", "trim_weights", env)
    _, step_folder = blocks.run_deck("benches/int1_step.sp", "int1_step", env)
    # The sampled noise is an estimate from .noise of int1's network held in each phase.
    sampled, _ = blocks.run_deck("benches/int1_sampled_noise.sp", "int1_sampled_noise", env)
    step = step_figures(step_folder)
    thermal = blocks.one(noise, "thermal_uv", "ota1_noise")
    flicker = blocks.one(noise, "flicker_uv", "ota1_noise")
    lsb = blocks.one(trim, "lsb_mv", "trim_weights")
    sampled_uv = blocks.one(sampled, "sampled_uv", "int1_sampled_noise")

    parameters = {
        "a1": caps["a1"], "a2": caps["a2"], "b2": caps["b2"],
        "at1": caps["at1"], "cp1": caps["cp1"], "cp2": caps["cp2"],
        "gain1": blocks.one(gain, "gain1", "ota_gain"),
        "gain2": blocks.one(gain, "gain2", "ota_gain"),
        "sr": step["slew"], "tau": step["tau"], "tset": step["tset"],
        "cs1": caps["cs1"], "ctrim": caps["ctrim"], "temp": temp,
        "thermal_uv": thermal, "flicker_uv": flicker, "sampled_uv": sampled_uv,
        "trim_lsb_mv": lsb, "qoffset_mv": QOFFSET_MV, "seed": 1,
    }
    # The sweep outside CI reruns the model with this corner's parameters.
    with open(os.path.join(folder, "parameters.txt"), "w") as target:
        for name, value in parameters.items():
            target.write("%s %s\n" % (name, value if isinstance(value, int) else repr(float(value))))

    # MODEL RUNS
    binary = compile_model(folder, [os.path.join(ROOT, "model/tb_model.sv")])
    sine = {}
    measured = {}
    sndr = {}
    for mode, chop in (("plain", 0), ("chop", 1)):
        noise = []
        for seed in SEEDS:
            name = "sine" if mode == "plain" else "sine_chop"
            bits = os.path.join(folder, name + (".txt" if seed == 1 else "_%d.txt" % seed))
            figures = run_model(binary, dict(parameters, amplitude=0.5 * VREF, frequency=1e3,
                                             cycles=SINE_CYCLES, skip=SINE_SKIP, bits=bits,
                                             chop=chop, seed=seed), folder)
            spectrum = spectrum_figures(bits)
            noise.append(10 ** (-spectrum["sndr_db"] / 10))
            if seed == 1:
                sine[mode], measured[mode] = figures, spectrum
            else:
                for peak in ("int1_peak_v", "int2_peak_v"):
                    sine[mode][peak] = max(sine[mode][peak], figures[peak])
            print("%s = %.2f" % ("sndr_record_db" if mode == "plain" else "sndr_chop_record_db",
                                 spectrum["sndr_db"]))
        sndr[mode] = -10 * math.log10(sum(noise) / len(noise))
    dc = run_model(binary, dict(parameters, dc=0.3, cycles=224, first=33, last=224), folder)

    # FIGURES
    print("a1 = %.5f" % caps["a1"])
    print("a2 = %.5f" % caps["a2"])
    print("b2 = %.5f" % caps["b2"])
    print("cs1_pf = %.4f" % (1e12 * caps["cs1"]))
    print("gain1_db = %.2f" % (20 * math.log10(parameters["gain1"])))
    print("gain2_db = %.2f" % (20 * math.log10(parameters["gain2"])))
    print("slew_v_per_us = %.3f" % (1e-6 * step["slew"]))
    print("tau_ns = %.3f" % (1e9 * step["tau"]))
    print("step_v = %.4f" % step["step"])
    print("window_ns = %.2f" % (1e9 * step["window"]))
    print("tset_ns = %.2f" % (1e9 * step["tset"]))
    print("thermal_uv = %.3f" % thermal)
    print("flicker_uv = %.3f" % flicker)
    print("sampled noise: estimate from .noise of int1_network in each phase (int1_sampled_noise)")
    print("sampled_uv = %.3f" % sampled_uv)
    print("trim_lsb_mv = %.4f" % lsb)
    print("sndr_db = %.2f" % sndr["plain"])
    print("goal_margin_db = %.2f" % (sndr["plain"] - GOAL_DB))
    print("amplitude = %.5f" % measured["plain"]["amplitude"])
    print("int1_peak_v = %.4f" % sine["plain"]["int1_peak_v"])
    print("int2_peak_v = %.4f" % sine["plain"]["int2_peak_v"])
    # Chop mode: ota1's offset and flicker leave at 40 kHz and its odd harmonics, and int1 loses
    # toggle_loss of its output at each toggle.
    print("sndr_chop_db = %.2f" % sndr["chop"])
    print("goal_margin_chop_db = %.2f" % (sndr["chop"] - GOAL_DB))
    print("ones_dc = %.6f" % dc["ones_dc"])


if __name__ == "__main__":
    try:
        main()
    except (blocks.BenchError, OSError, ValueError, KeyError,
            subprocess.TimeoutExpired) as problem:
        blocks.fail(problem)
