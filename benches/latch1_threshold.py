"""Threshold of latch 1 at 0.5 V common mode by direct decisions, for mismatch samples."""

import sys

import foysar_run as run
import quantizer_decisions as quantizer
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import search, waveform  # noqa: E402

BRACKET_LSB = 10.0
RESOLUTION_LSB = 0.1


def main():
    corner = run.Corner.from_environment()
    level = quantizer.threshold(corner, "latch1", 1, 0.5, -BRACKET_LSB * run.LSB, BRACKET_LSB * run.LSB,
                                RESOLUTION_LSB * run.LSB)
    print(f"threshold_lsb = {level / run.LSB:.4f}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, search.SearchError) as error:
        print(f"latch1_threshold: {error}", file=sys.stderr)
        sys.exit(1)
