"""Plots a staircase bench's codes and their distance from the least-squares line."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import fit  # noqa: E402


def read_levels(path):
    """The 'level input_v code' table that the staircase bench prints."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise fit.FitError(f"cannot read {path}: {error}") from None
    try:
        start = lines.index("level  input_v  code") + 1
    except ValueError:
        raise fit.FitError(f"{path}: no staircase table") from None
    inputs, codes = [], []
    for number, line in enumerate(lines[start:], start + 1):
        words = line.split()
        if len(words) != 3 or "=" in line:
            break
        try:
            inputs.append(float(words[1]))
            codes.append(int(words[2]))
        except ValueError:
            raise fit.FitError(f"{path}:{number}: not a staircase row") from None
    if len(inputs) < 3:
        raise fit.FitError(f"{path}: {len(inputs)} staircase rows")
    return inputs, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="command.log of a staircase run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="staircase")
    args = parser.parse_args(argv)
    try:
        inputs, codes = read_levels(args.log)
        line = fit.fit_line(inputs, codes)
    except fit.FitError as error:
        print(f"plot_staircase: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    residual = [code - (line.gain * x + line.offset) for x, code in zip(inputs, codes)]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(inputs, codes, "o", markersize=3)
    upper.set_ylabel("code")
    upper.set_title(args.title)
    upper.grid(True)
    lower.plot(inputs, residual, "o-", markersize=3)
    lower.axhline(2, color="grey", linestyle="--")
    lower.axhline(-2, color="grey", linestyle="--")
    lower.set_ylabel("error from fitted line (LSB)")
    lower.set_xlabel("differential input (V)")
    lower.grid(True)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
