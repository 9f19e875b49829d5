"""The threshold search checked against direct decisions of the same harness.

Each latch's threshold from the search is bracketed again by plain conversions, with no steering,
at the threshold and 0.05 LSB either side. The latch must decide 0 below and 1 above.
"""

import sys

import foysar_run as run
import mismatch
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import search, waveform  # noqa: E402

MARGIN_LSB = 0.05
CONVERSIONS_PER_DECK = 6


def direct_deck(corner, inputs_lsb, output):
    """Conversions of the unsteered harness, one input a period; the first period is discarded."""
    text = mismatch.round_deck(corner, inputs_lsb[0], [0.0] * (mismatch.LATCHES - 1), output)
    levels = [value * run.LSB for value in inputs_lsb]
    for sign, name in ((+1, "vinp"), (-1, "vinn")):
        start = text.index(f"{name} ")
        stop = text.index("\n", start)
        source = "inp_source" if sign > 0 else "inn_source"
        text = text[:start] + f"{name} {source} 0 pwl({run.levels_pwl(levels, sign)})" + text[stop:]
    return text.replace(f"tran 1n {run.rise_time(1) - 1e-9:.6g}", f"tran 1n {run.rise_time(len(levels)) - 1e-9:.6g}")


def direct_decisions(waves, periods, vdd):
    """Each latch's decision in each period, read before the next track phase."""
    result = []
    for period in periods:
        when = run.rise_time(period + 1) - 1.5e-9
        result.append([int(waveform.value_at(waves.time, waves[mismatch.decision_node(latch)], when) > vdd / 2)
                       for latch in range(1, mismatch.LATCHES + 1)])
    return result


def main():
    corner = run.Corner.from_environment()
    thresholds = mismatch.search_thresholds(corner, mismatch.FINE_RESOLUTION_LSB).thresholds()
    for latch, threshold in enumerate(thresholds, 1):
        print(f"threshold_latch{latch}_lsb = {threshold:.4f}")

    # one input a period; equal inputs are converted once
    inputs = sorted({round(threshold + offset, 4) for threshold in thresholds for offset in (-MARGIN_LSB, MARGIN_LSB)})
    decks = []
    for start in range(0, len(inputs), CONVERSIONS_PER_DECK):
        mine = inputs[start:start + CONVERSIONS_PER_DECK]
        path = corner.folder / f"direct{start // CONVERSIONS_PER_DECK}" / "direct.sp"
        decks.append((path, mine, direct_deck(corner, [0.0] + mine, path.with_name("waves.txt"))))
    run.run_decks([(path, text) for path, _, text in decks])

    decided = {}
    for path, mine, _ in decks:
        waves = waveform.read(path.with_name("waves.txt"))
        for value, row in zip(mine, direct_decisions(waves, range(1, len(mine) + 1), corner.vdd)):
            decided[value] = row

    agree = 0
    for latch, threshold in enumerate(thresholds, 1):
        below = decided[round(threshold - MARGIN_LSB, 4)][latch - 1]
        above = decided[round(threshold + MARGIN_LSB, 4)][latch - 1]
        print(f"latch {latch}: {below} at {threshold - MARGIN_LSB:+.4f} lsb, {above} at {threshold + MARGIN_LSB:+.4f} lsb")
        agree += below == 0 and above == 1
    print(f"direct_agree = {agree}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, search.SearchError) as error:
        print(f"threshold_check: {error}", file=sys.stderr)
        sys.exit(1)
