#!/usr/bin/env python3
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"

FS = 2.56e6
BAND = 1e4
LENGTH = 2**16
TONE_HZ = 1000.0  # 25.6 bins, so the tone is not coherent with the record
AMPLITUDE = 0.5
PHASE_DEG = 30.0
OFFSET = 0.25  # moves the ones density to 0.625, so a swapped polarity shows in it too
SEED = 1
LINE = 64  # bits a line

GARBLED = {
    "garbled_digit.txt": ("2", 300, 17),  # character, line, column
    "garbled_letter.txt": ("x", 1000, 64),
}


def source():
    """The input in full-scale units, before the 1-bit quantizer."""
    n = np.arange(LENGTH)
    return OFFSET + AMPLITUDE * np.sin(2 * np.pi * TONE_HZ * n / FS + np.radians(PHASE_DEG))


def dithered_bits():
    # A 1-bit quantizer with uniform dither over [-1, 1] makes the mean of each bit, read
    # as -1 or +1, equal to its input, with white error of variance 1 - x^2.
    rng = np.random.default_rng(SEED)
    return (source() > rng.uniform(-1.0, 1.0, LENGTH)).astype(int)


def lines(bits):
    text = "".join("01"[bit] for bit in bits)
    return [text[start:start + LINE] for start in range(0, len(text), LINE)]


def write(name, rows):
    (CASES / name).write_text("\n".join(rows) + "\n")


def main():
    CASES.mkdir(exist_ok=True)
    rows = lines(dithered_bits())
    write("sine_dither.txt", rows)

    truncated = lines(dithered_bits()[:LENGTH - 1])
    write("truncated.txt", truncated)

    for name, (character, line, column) in GARBLED.items():
        garbled = list(rows)
        text = garbled[line - 1]
        garbled[line - 1] = text[:column - 1] + character + text[column:]
        write(name, garbled)


if __name__ == "__main__":
    main()
