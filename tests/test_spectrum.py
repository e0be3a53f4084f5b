import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
SCRIPT = ROOT / "measure" / "spectrum.py"
CASES = TESTS / "cases"
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(TESTS))

import make_cases as case  # noqa: E402
import spectrum  # noqa: E402

FIGURES = ["sndr_db", "amplitude", "phase_deg", "tone_hz", "ones"]
LONG = 2**20  # 4096 bins in the band, for the float records


def run(path, band=case.BAND, length=case.LENGTH):
    command = [sys.executable, str(SCRIPT), str(path), "--fs", str(case.FS), "--band", str(band), "--length", str(length)]
    return subprocess.run(command, capture_output=True, text=True)


def parse(stdout):
    names, values = [], {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        names.append(name)
        values[name] = float(value)
    return names, values


def phase_difference(first, second):
    return (first - second + 180.0) % 360.0 - 180.0


def dither_sndr_db(band):
    # Error variance 1 - x^2 averaged over the record, spread evenly up to fs/2.
    noise = (1 - case.OFFSET**2 - case.AMPLITUDE**2 / 2) * band / (case.FS / 2)
    return 10 * np.log10(case.AMPLITUDE**2 / 2 / noise)


def tone(length, amplitude, frequency, phase_deg=0.0):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * frequency * n / case.FS + np.radians(phase_deg))


# The SNDR's noise term sums M bins, each a chi-square power with 2 degrees of freedom that
# the window correlates with its neighbours, so its relative sigma is sqrt(3.67 / M), where 3.67
# is the sum of the squared bin correlations of the 7-term Blackman-Harris. That is 0.53 dB for
# the 234 noise bins of 2^16 bits in 10 kHz, 0.18 dB in 80 kHz and 0.13 dB for 2^20 samples in
# 10 kHz. The sigmas quoted below were taken over 100 to 200 seeds and agree with these figures.
# Each tolerance is about 4 to 5 sigma unless said otherwise.


class KnownSine(unittest.TestCase):
    def test_dithered_bits_from_file(self):
        result = run(CASES / "sine_dither.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        names, values = parse(result.stdout)
        self.assertEqual(names, FIGURES)

        # 0.58 dB sigma in 10 kHz, so only a factor of 2 in amplitude (6 dB) is sure to show here
        self.assertAlmostEqual(values["sndr_db"], dither_sndr_db(case.BAND), delta=2.4)

        # white error of 0.81 over 2^16 bits gives an amplitude sigma of
        # sqrt(2 x 0.81 x 2.63 / 2^16) = 0.008, with 2.63 bins the window's noise bandwidth
        self.assertAlmostEqual(values["amplitude"], case.AMPLITUDE, delta=0.04)

        # the frequency sigma of 1.2 Hz (0.031 bins) moves the phase at the first bit by
        # pi x 0.031 rad, so the phase sigma is 5.6 degrees
        self.assertAlmostEqual(phase_difference(values["phase_deg"], case.PHASE_DEG), 0.0, delta=25.0)
        self.assertAlmostEqual(values["tone_hz"], case.TONE_HZ, delta=5.0)

        # the bits' error variance of 0.81 gives the density a sigma of sqrt(0.81 / 2^16) / 2 = 0.0018
        ones = (1 + np.mean(case.source())) / 2
        self.assertAlmostEqual(values["ones"], ones, delta=0.008)

    def test_dithered_bits_wide_band(self):
        # 0.25 dB sigma in 80 kHz, so a factor of 2 in power shows
        result = run(CASES / "sine_dither.txt", band=8e4)
        self.assertEqual(result.returncode, 0, result.stderr)
        _, values = parse(result.stdout)
        self.assertAlmostEqual(values["sndr_db"], dither_sndr_db(8e4), delta=1.1)

    def test_sine_in_white_noise(self):
        rng = np.random.default_rng(2)
        signal = case.AMPLITUDE**2 / 2
        variance = signal / 1e8 / (case.BAND / (case.FS / 2))  # 80 dB in band
        samples = tone(LONG, case.AMPLITUDE, case.TONE_HZ, case.PHASE_DEG) + rng.normal(0, np.sqrt(variance), LONG)
        result = spectrum.measure(samples, case.FS, case.BAND)

        # sigmas 0.13 dB, 1.0e-6, 0.0006 degrees and 8e-6 Hz
        self.assertAlmostEqual(result["sndr_db"], 80.0, delta=0.6)
        self.assertAlmostEqual(result["amplitude"], case.AMPLITUDE, delta=5e-6)
        self.assertAlmostEqual(phase_difference(result["phase_deg"], case.PHASE_DEG), 0.0, delta=0.003)
        self.assertAlmostEqual(result["tone_hz"], case.TONE_HZ, delta=5e-5)

    def test_sine_in_shaped_noise(self):
        # Second-order shaped noise, (1 - z^-1)^2 on white noise of 0.1, puts 0.6 of full-scale
        # power beyond the band as a 1-bit loop does. A window with -92 dB side lobes reads
        # 84.5 dB here instead of 93.4 dB.
        rng = np.random.default_rng(3)
        variance = 0.1
        white = rng.normal(0, np.sqrt(variance), LONG + 2)
        samples = tone(LONG, case.AMPLITUDE, case.TONE_HZ, case.PHASE_DEG) + white[2:] - 2 * white[1:-1] + white[:-2]
        result = spectrum.measure(samples, case.FS, case.BAND)

        # |1 - exp(-jw)|^4 = 6 - 8 cos(w) + 2 cos(2w), integrated from 0 to the band edge
        edge = 2 * np.pi * case.BAND / case.FS
        noise = variance / np.pi * (6 * edge - 8 * np.sin(edge) + np.sin(2 * edge))
        expected = 10 * np.log10(case.AMPLITUDE**2 / 2 / noise)

        # The noise rises as f^4, so fewer bins carry it and the sigma is 0.21 dB. The amplitude
        # and phase spread only 5e-9 and 3e-6 degrees, so their bounds are loose on purpose.
        self.assertAlmostEqual(result["sndr_db"], expected, delta=1.0)
        self.assertAlmostEqual(result["amplitude"], case.AMPLITUDE, delta=1e-6)
        self.assertAlmostEqual(phase_difference(result["phase_deg"], case.PHASE_DEG), 0.0, delta=0.001)


class Record(unittest.TestCase):
    def test_first_bits_used(self):
        half = case.LENGTH // 2
        result = run(CASES / "sine_dither.txt", length=half)
        self.assertEqual(result.returncode, 0, result.stderr)
        _, values = parse(result.stdout)
        text = (CASES / "sine_dither.txt").read_text()
        bits = np.array([int(character) for character in text if character in "01"][:half])
        self.assertAlmostEqual(values["ones"], np.mean(bits), places=6)

        # the second half starts 12.8 cycles later, 288 degrees away
        expected = spectrum.measure_bits(bits, case.FS, case.BAND)
        self.assertAlmostEqual(phase_difference(values["phase_deg"], expected["phase_deg"]), 0.0, delta=0.01)


class Polarity(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        bits = spectrum.read_bits(CASES / "sine_dither.txt", case.LENGTH)
        cls.original = spectrum.measure_bits(bits, case.FS, case.BAND)
        cls.swapped = spectrum.measure_bits(1 - bits, case.FS, case.BAND)

    def check_phase(self, result):
        self.assertAlmostEqual(phase_difference(result["phase_deg"], case.PHASE_DEG), 0.0, delta=25.0)

    def check_ones(self, result):
        self.assertAlmostEqual(result["ones"], (1 + np.mean(case.source())) / 2, delta=0.008)

    def test_swapped_polarity(self):
        # inverting every bit negates the record, which the fit follows exactly
        self.assertAlmostEqual(phase_difference(self.swapped["phase_deg"], self.original["phase_deg"] + 180.0), 0.0, places=6)
        self.assertAlmostEqual(self.swapped["ones"], 1 - self.original["ones"], places=12)
        self.assertAlmostEqual(self.swapped["amplitude"], self.original["amplitude"], places=9)
        self.assertAlmostEqual(self.swapped["sndr_db"], self.original["sndr_db"], places=6)

    def test_original_polarity_expected(self):
        self.check_phase(self.original)
        self.check_ones(self.original)
        with self.assertRaises(AssertionError):
            self.check_phase(self.swapped)
        with self.assertRaises(AssertionError):
            self.check_ones(self.swapped)


class TonePick(unittest.TestCase):
    length = case.LENGTH

    def pick(self, samples):
        rng = np.random.default_rng(4)
        return spectrum.measure(samples + rng.normal(0, 1e-4, self.length), case.FS, case.BAND)

    def test_larger_tone_in_both_orders(self):
        for low_amplitude, high_amplitude in ((0.3, 0.1), (0.1, 0.3)):
            with self.subTest(low=low_amplitude, high=high_amplitude):
                samples = tone(self.length, low_amplitude, 1000.0) + tone(self.length, high_amplitude, 3300.0)
                result = self.pick(samples)
                larger = 1000.0 if low_amplitude > high_amplitude else 3300.0
                self.assertAlmostEqual(result["tone_hz"], larger, delta=0.01)
                self.assertAlmostEqual(result["amplitude"], 0.3, delta=1e-4)

                # the smaller tone counts as distortion
                self.assertAlmostEqual(result["sndr_db"], 20 * np.log10(3), delta=0.01)

    def test_dc_and_tones_beyond_the_band_are_skipped(self):
        cases = {
            "dc": 0.6 + tone(self.length, 0.05, 2000.0),
            "above band": tone(self.length, 0.4, 15000.0) + tone(self.length, 0.05, 2000.0),
        }
        for name, samples in cases.items():
            with self.subTest(name):
                result = self.pick(samples)
                self.assertAlmostEqual(result["tone_hz"], 2000.0, delta=0.01)
                self.assertAlmostEqual(result["amplitude"], 0.05, delta=1e-4)


class Refusals(unittest.TestCase):
    def assertRefused(self, result, *words):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertNotIn("Traceback", result.stderr)
        lines = result.stderr.splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        for word in words:
            self.assertIn(word, lines[0])

    def test_truncated_record(self):
        self.assertRefused(run(CASES / "truncated.txt"), "65535", "65536")

        # the record itself is sound
        self.assertEqual(run(CASES / "truncated.txt", length=case.LENGTH - 1).returncode, 0)

    def test_garbled_record(self):
        for name, (character, line, column) in case.GARBLED.items():
            with self.subTest(name):
                self.assertRefused(run(CASES / name), f"'{character}'", f"line {line}", f"column {column}")

    def test_missing_file(self):
        self.assertRefused(run(CASES / "missing.txt"), "missing.txt")

    def test_band_at_or_above_half_fs(self):
        for band in (case.FS / 2, case.FS):
            with self.subTest(band=band):
                self.assertRefused(run(CASES / "sine_dither.txt", band=band), "fs/2")

    def test_no_tone_in_band(self):
        rng = np.random.default_rng(5)
        records = {
            "dc": np.full(case.LENGTH, 0.3),
            "white noise": rng.normal(0, 0.3, case.LENGTH),
            "tone above band": tone(case.LENGTH, 0.5, 50e3) + rng.normal(0, 1e-4, case.LENGTH),
            "alternating bits": np.resize([1.0, -1.0], case.LENGTH),
        }
        for name, samples in records.items():
            with self.subTest(name):
                with self.assertRaisesRegex(spectrum.MeasureError, "no tone"):
                    spectrum.measure(samples, case.FS, case.BAND)


if __name__ == "__main__":
    unittest.main()
