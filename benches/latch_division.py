"""How far the preamplifier divides latch 10's own offset, from its threshold by direct decisions.

A source of +10 mV and then -10 mV is put in series with the gate of one input device of latch 10
in a copy of the latch, and the threshold of that latch is bisected at 0.02 V common mode.
"""

import sys

import foysar_run as run
import quantizer_decisions as quantizer
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import offset, search, waveform  # noqa: E402

INJECTED = 0.010
COMMON_MODE = 0.02
LATCH = 10
BRACKET_LSB = 1.5
# a shift below 0.1 LSB already bounds the division at 51, over twice the row's 19
RESOLUTION_LSB = 0.1


def main():
    corner = run.Corner.from_environment()
    netlist = corner.netlist.read_text()

    thresholds = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        variant = f"latch_{name}"
        extra = "\n".join([
            quantizer.gate_offset_variant(netlist, "latch", "XMI1", sign * INJECTED, variant),
            quantizer.quantizer_variant(latch10=variant),
        ])
        level = quantizer.threshold(
            corner, name, LATCH, COMMON_MODE, -BRACKET_LSB * run.LSB, BRACKET_LSB * run.LSB,
            RESOLUTION_LSB * run.LSB, extra, top="quantizer_variant",
        )
        thresholds[name] = level
        print(f"threshold_{name}_lsb = {level / run.LSB:.4f}")

    # a shift within the search resolution only bounds the division from below
    half = abs(thresholds["plus"] - thresholds["minus"]) / 2
    resolution = RESOLUTION_LSB * run.LSB
    print(f"shift_per_10mv_lsb = {half / run.LSB:.4f}")
    if half >= resolution:
        division = offset.division(INJECTED, thresholds["plus"], thresholds["minus"])
    else:
        division = INJECTED / resolution
    print(f"division_bounded = {int(half < resolution)}")
    print(f"division = {division:.2f}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, search.SearchError, offset.OffsetError) as error:
        print(f"latch_division: {error}", file=sys.stderr)
        sys.exit(1)
