"""Least-squares line through a converter's (input, code) points."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    pass


@dataclass
class LineFit:
    error_lsb: float
    gain: float
    offset: float
    worst_index: int


def fit_line(inputs, codes):
    """Gain and offset of the least-squares line, and the largest distance of a code from it."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError("inputs and codes must be two lists of equal length")
    if len(x) < 3:
        raise FitError(f"{len(x)} points, a line needs at least 3")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("a point is not finite")
    if np.ptp(x) == 0:
        raise FitError("every input is the same")
    spread = x - x.mean()

    gain = float(np.dot(spread, y - y.mean()) / np.dot(spread, spread))
    offset = float(y.mean() - gain * x.mean())
    residual = y - (gain * x + offset)
    worst = int(np.argmax(np.abs(residual)))
    return LineFit(float(abs(residual[worst])), gain, offset, worst)


def read_points(path):
    """Two numeric columns (input, code); blank lines and '#' comments are skipped."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None

    inputs, codes = [], []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].replace(",", " ").split()
        if not text:
            continue
        if len(text) != 2:
            raise FitError(f"{path}:{number}: {len(text)} fields, expected 2")
        try:
            inputs.append(float(text[0]))
            codes.append(float(text[1]))
        except ValueError:
            raise FitError(f"{path}:{number}: not a number") from None
    if not inputs:
        raise FitError(f"{path}: no points")
    return inputs, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", help="file of input and code columns")
    args = parser.parse_args(argv)
    try:
        result = fit_line(*read_points(args.points))
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print(f"error_lsb = {result.error_lsb:.6g}")
    print(f"gain = {result.gain:.9g}")
    print(f"offset = {result.offset:.9g}")
    print(f"worst_index = {result.worst_index}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
