#!/usr/bin/env python3
import argparse
import sys

import numpy as np

# 7-term Blackman-Harris, side lobes at -180 dB, main lobe 7 bins either side.
# Its side lobes must sit far below the shaped quantization noise beyond the band,
# which a 4-term window (-92 dB) does not manage for a 1-bit stream.
WINDOW_TERMS = (
    0.27105140069342,
    0.43329793923448,
    0.21812299954311,
    0.06592544638803,
    0.01081174209837,
    0.00077658482522,
    0.00001388721735,
)
LOBE = len(WINDOW_TERMS)  # first zero of the main lobe, in bins

MIN_BAND_BINS = 32  # room for DC's lobe, the tone's lobe and noise bins
NEIGHBOURS = 8  # noise bins each side used to fill a skipped lobe
TONE_MARGIN = 10.0  # tone power over the noise under its lobe
POWER_FLOOR = 1e-16  # -160 dBFS, below which a bin holds only rounding

WHITESPACE = b" \t\n\r\v\f"


class MeasureError(ValueError):
    pass


# INPUT

def read_bits(path, length):
    """Return the first `length` bits of a text file of 0 and 1 as an int8 array."""
    try:
        with open(path, "rb") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None

    codes = np.frombuffer(text, dtype=np.uint8)
    is_bit = (codes == ord("0")) | (codes == ord("1"))
    is_space = np.isin(codes, np.frombuffer(WHITESPACE, dtype=np.uint8))
    bad = np.flatnonzero(~(is_bit | is_space))
    if bad.size:
        raise MeasureError(_bad_character(path, text, int(bad[0])))

    bits = (codes[is_bit] - ord("0")).astype(np.int8)
    if bits.size < length:
        raise MeasureError(f"{path} holds {bits.size} bits, fewer than the {length} that --length asks for")
    return bits[:length]


def _bad_character(path, text, index):
    line = text.count(b"\n", 0, index) + 1
    column = index - (text.rfind(b"\n", 0, index) + 1) + 1
    byte = text[index]
    shown = repr(chr(byte)) if 0x20 < byte < 0x7F else f"byte 0x{byte:02x}"
    return f"{path}: character {shown} at line {line}, column {column} is not 0, 1 or whitespace"


# WINDOW

def _window(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** m * term * np.cos(m * phase) for m, term in enumerate(WINDOW_TERMS))


def _window_taps():
    """Offsets and weights of the window's DFT, which is nonzero at 2 LOBE - 1 bins only."""
    offsets = np.arange(-(LOBE - 1), LOBE)
    weights = np.array([WINDOW_TERMS[abs(m)] * (-1) ** abs(m) * (1.0 if m == 0 else 0.5) for m in offsets])
    return offsets, weights


def _dirichlet(theta, length):
    half = theta / 2
    denominator = np.sin(half)
    small = np.abs(denominator) < 1e-12
    ratio = np.where(
        small,
        length * np.cos(length * half) / np.where(small, np.cos(half), 1.0),
        np.sin(length * half) / np.where(small, 1.0, denominator),
    )
    return np.exp(1j * half * (length - 1)) * ratio


def _windowed_exponential(frequency, bins, length):
    """DFT at `bins` of w[n] exp(j 2 pi frequency n / length), frequency in bins."""
    offsets, weights = _window_taps()
    theta = 2 * np.pi * (frequency + offsets[None, :] - bins[:, None]) / length
    return _dirichlet(theta, length) @ weights


# SINE FIT

def _sine_columns(frequency, bins, length):
    """Windowed spectra of cos and sin at `bins`, split into real and imaginary rows."""
    positive = _windowed_exponential(frequency, bins, length)
    negative = _windowed_exponential(-frequency, bins, length)
    matrix = np.array([(positive + negative) / 2, (positive - negative) / 2j]).T
    return np.vstack([matrix.real, matrix.imag])


def _fit(spectrum, frequency, bins, length):
    matrix = _sine_columns(frequency, bins, length)
    target = np.concatenate([spectrum[bins].real, spectrum[bins].imag])
    coefficients = np.linalg.lstsq(matrix, target, rcond=None)[0]
    residual = target - matrix @ coefficients
    return coefficients, float(residual @ residual)


def _golden_minimum(function, low, high, tolerance):
    ratio = (np.sqrt(5) - 1) / 2
    left = high - ratio * (high - low)
    right = low + ratio * (high - low)
    value_left, value_right = function(left), function(right)
    while high - low > tolerance:
        if value_left < value_right:
            high, right, value_right = right, left, value_left
            left = high - ratio * (high - low)
            value_left = function(left)
        else:
            low, left, value_left = left, right, value_right
            right = low + ratio * (high - low)
            value_right = function(right)
    return (low + high) / 2


def _interpolated_peak(power, peak):
    """Peak position in bins from a parabola through the log power of three bins."""
    below, centre, above = np.log(np.maximum(power[peak - 1:peak + 2], 1e-300))
    curvature = below - 2 * centre + above
    if curvature >= 0:
        return float(peak)
    return peak + 0.5 * (below - above) / curvature


# MEASUREMENT

def measure(samples, fs, band):
    """Spectrum figures of a record in full-scale units (bits read as -1 and +1)."""
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    _check_rates(fs, band)
    band_bins = int(np.floor(band * length / fs + 1e-9))
    if band_bins < MIN_BAND_BINS:
        raise MeasureError(
            f"a record of {length} samples holds {band_bins} bins in the band, where at least {MIN_BAND_BINS} are needed"
        )
    bin_width = fs / length

    window = _window(length)
    spectrum = np.fft.rfft(window * samples)
    power = 2 * np.abs(spectrum) ** 2 / (length * np.sum(window**2))

    # tone bin, beyond DC's lobe
    peak = LOBE + int(np.argmax(power[LOBE:band_bins + 1]))
    tone_low = max(LOBE, peak - LOBE)
    tone_high = min(power.size - 1, peak + LOBE)
    tone_bins = np.arange(tone_low, tone_high + 1)
    signal = float(np.sum(power[tone_bins]))

    # noise and distortion
    # DC's lobe and the tone's lobe are filled with the mean of the nearest noise bins, so white
    # noise reads over the whole band and shaped noise keeps its low floor next to DC.
    in_band = np.arange(1, band_bins + 1)
    is_noise = (in_band >= LOBE) & ((in_band < tone_low) | (in_band > tone_high))
    noise_bins = in_band[is_noise]
    dc_fill = (LOBE - 1) * _neighbour_mean(power, noise_bins, 0, LOBE - 1)
    tone_in_band = int(np.count_nonzero((in_band >= tone_low) & (in_band <= tone_high)))
    tone_fill = tone_in_band * _neighbour_mean(power, noise_bins, tone_low, tone_high)
    noise = float(np.sum(power[noise_bins])) + dc_fill + tone_fill

    lobe_noise = tone_bins.size * _neighbour_mean(power, noise_bins, tone_low, tone_high)
    if signal < POWER_FLOOR or signal < TONE_MARGIN * lobe_noise:
        raise MeasureError(f"no tone in the band from 0 to {band:g} Hz")

    # amplitude and phase
    # The sine is fitted to the tone's lobe in the windowed spectrum rather than to the samples,
    # because the shaped noise beyond the band would otherwise set the fit's error. The frequency
    # is the one with the least residual near the interpolated peak.
    start = _interpolated_peak(power, peak)
    frequency = _golden_minimum(
        lambda trial: _fit(spectrum, trial, tone_bins, length)[1],
        start - 0.5,
        start + 0.5,
        1e-7,
    )
    coefficients, _ = _fit(spectrum, frequency, tone_bins, length)
    cosine, sine = coefficients[:2]

    sndr_db = 10 * np.log10(signal / noise) if noise > 0 else float("inf")
    return {
        "sndr_db": float(sndr_db),
        "amplitude": float(np.hypot(cosine, sine)),
        "phase_deg": float(np.degrees(np.arctan2(cosine, sine))),
        "tone_hz": float(frequency * bin_width),
        "ones": float((1 + np.mean(samples)) / 2),
    }


def _check_rates(fs, band):
    if not fs > 0 or not band > 0:
        raise MeasureError("--fs and --band must be positive")
    if band >= fs / 2:
        raise MeasureError(f"--band {band:g} Hz is at or above fs/2 ({fs / 2:g} Hz)")


def _neighbour_mean(power, noise_bins, low, high):
    """Mean power of the noise bins nearest to either side of the bins low to high."""
    below = noise_bins[noise_bins < low][-NEIGHBOURS:]
    above = noise_bins[noise_bins > high][:NEIGHBOURS]
    nearest = np.concatenate([below, above])
    if nearest.size == 0:
        nearest = noise_bins
    return float(np.mean(power[nearest]))


def measure_bits(bits, fs, band):
    return measure(2.0 * np.asarray(bits, dtype=float) - 1.0, fs, band)


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"spectrum: {message}\n")


def main(argv=None):
    parser = _Parser(description="SNDR, tone amplitude and phase, and ones density of a bit stream.")
    parser.add_argument("file", help="bits as the characters 0 and 1, whitespace ignored")
    parser.add_argument("--fs", type=float, required=True, help="sampling rate in Hz")
    parser.add_argument("--band", type=float, required=True, help="upper edge of the signal band in Hz")
    parser.add_argument("--length", type=int, required=True, help="number of bits used from the start")
    arguments = parser.parse_args(argv)

    try:
        if arguments.length <= 0:
            raise MeasureError("--length must be positive")
        _check_rates(arguments.fs, arguments.band)
        bits = read_bits(arguments.file, arguments.length)
        result = measure_bits(bits, arguments.fs, arguments.band)
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"amplitude = {result['amplitude']:.6f}")
    print(f"phase_deg = {result['phase_deg']:.3f}")
    print(f"tone_hz = {result['tone_hz']:.4f}")
    print(f"ones = {result['ones']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
