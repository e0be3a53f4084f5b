#!/usr/bin/env python3
"""Trim bench: one part's offset and trim weights, then the start-up search around the model."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockruns as blocks  # noqa: E402
import model  # noqa: E402

ROOT = blocks.ROOT


def main():
    env = blocks.environment()
    folder = env["SIGNOFF_DIR"]
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # BLOCK RUNS
    # Both decks draw this sample's mismatch: ota1 and bias for the offset, the divider and
    # the array for the weights.
    offset, _ = blocks.run_deck("benches/int1_offset.sp", "int1_offset", env)
    weights, _ = blocks.run_deck("benches/trim_weights.sp", "trim_weights", env)
    noise, _ = blocks.run_deck("benches/ota1_noise.sp", "ota1_noise", env)
    # The sampled noise is an estimate from .noise of int1's network held in each phase.
    sampled, _ = blocks.run_deck("benches/int1_sampled_noise.sp", "int1_sampled_noise", env)
    offset_mv = blocks.one(offset, "offset_mv", "int1_offset")
    code0 = blocks.one(weights, "code0_mv", "trim_weights")
    weight = [blocks.one(weights, "weight%d_mv" % bit, "trim_weights") for bit in range(6)]
    cs1 = 1e-12 * blocks.one(weights, "cs1_pf", "trim_weights")
    sampled_uv = blocks.one(sampled, "sampled_uv", "int1_sampled_noise")

    with open(env["SIGNOFF_NETLIST"]) as source:
        trim_mims = blocks.mims(blocks.subckt_lines(source.read(), "trimdac"))
    values = blocks.mim_values([(w, l) for _, _, w, l, _ in trim_mims], env)
    ctrim = sum(count * values[(w, l)] for a, b, w, l, count in trim_mims if "trp" in (a, b))

    # TRIM TABLE
    # The array is linear in its bits, so each code is code 0 plus the weights of its bits.
    table = [code0 + sum(weight[bit] for bit in range(6) if code >> bit & 1) for code in range(64)]
    table_path = os.path.join(folder, "trim_table.txt")
    with open(table_path, "w") as target:
        for code, value in enumerate(table):
            target.write("%d %.6f\n" % (code, value))

    # SEARCH
    binary = model.compile_model(folder, [os.path.join(ROOT, "rtl/cal.sv"),
                                          os.path.join(ROOT, "benches/trim_tb.sv")])
    parameters = {
        "offset_mv": offset_mv, "trim_table": table_path, "cs1": cs1, "ctrim": ctrim,
        "temp": float(env["SIGNOFF_TEMP"]),
        "thermal_uv": blocks.one(noise, "thermal_uv", "ota1_noise"),
        "flicker_uv": blocks.one(noise, "flicker_uv", "ota1_noise"),
        "sampled_uv": sampled_uv,
        "seed": seed,
    }
    result = model.run_model(binary, parameters, folder)
    code = int(result["code"])
    if result.get("cycles") != 57792:
        raise blocks.BenchError("the search took %s cycles, not 57,792" % result.get("cycles"))

    print("code = %d" % code)
    print("lsb_mv = %.4f" % ((table[63] - table[0]) / 63))
    print("sampled_uv = %.3f" % sampled_uv)
    print("offset_before_mv = %.4f" % offset_mv)
    print("offset_after_mv = %.4f" % (offset_mv + table[code]))


if __name__ == "__main__":
    try:
        main()
    except (blocks.BenchError, OSError, ValueError, KeyError,
            subprocess.TimeoutExpired) as problem:
        blocks.fail(problem)
