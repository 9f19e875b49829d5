"""Coherent FFT of a sampled sine: SFDR, SNDR and the largest spur."""

import argparse
import math
import sys

import numpy as np


class SpectrumError(ValueError):
    pass


def load_samples(path):
    """Samples one to a line, each optionally after an index or time column."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}") from error
    if not rows:
        raise SpectrumError(f"{path}: no samples")
    width = len(rows[0])
    if width not in (1, 2) or any(len(row) != width for row in rows):
        raise SpectrumError(f"{path}: rows must all hold one value or an index and a value")
    try:
        samples = np.array([float(row[-1]) for row in rows])
    except ValueError as error:
        raise SpectrumError(f"{path}: {error}") from error
    if not np.all(np.isfinite(samples)):
        raise SpectrumError(f"{path}: samples that are not finite")
    return samples


def analyse(samples, signal_bin):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or count & (count - 1):
        raise SpectrumError(f"{count} samples, a coherent record needs a power of two")
    if not 0 < signal_bin < count // 2 or math.gcd(signal_bin, count) != 1:
        raise SpectrumError(f"bin {signal_bin} is not coherent with {count} samples")

    # one-sided power, DC left out
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:-1] *= 2
    power[0] = 0.0
    signal = power[signal_bin]
    if signal <= 0:
        raise SpectrumError("no signal in the signal bin")
    others = power.copy()
    others[signal_bin] = 0.0
    spur_bin = int(np.argmax(others))
    spur = others[spur_bin]
    noise_and_distortion = others.sum()

    spur_dbc = 10 * math.log10(spur / signal) if spur > 0 else -math.inf
    sndr_db = 10 * math.log10(signal / noise_and_distortion) if noise_and_distortion > 0 else math.inf
    return {
        "sfdr_db": -spur_dbc,
        "sndr_db": sndr_db,
        "spur_dbc": spur_dbc,
        "spur_bin": spur_bin,
        "amplitude": math.sqrt(2 * signal) / count,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="samples separated by white space")
    parser.add_argument("--bin", type=int, required=True, help="signal bin")
    arguments = parser.parse_args(argv)
    try:
        result = analyse(load_samples(arguments.file), arguments.bin)
    except SpectrumError as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
