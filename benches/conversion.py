"""Conversion time next to the midscale threshold: slowest of three conversions around it."""

import sys

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import search, waveform  # noqa: E402

BRACKET_LSB = (-16.0, 16.0)
RESOLUTION_LSB = 0.01
# latch 1 decides about 6 ns after the sampling edge at slow (9.3 ns to EN2), so each bisection deck stops
# at 14 ns and is refused if EN2 has not risen by then
FIRST_DECISION_NS = 14e-9


def first_decisions(corner, round_number, inputs_lsb):
    """D9 of the first conversion after the supply ramp, for each input, read once latch 1 is done."""
    decks = []
    for index, value in enumerate(inputs_lsb):
        path = corner.folder / f"round{round_number}" / f"point{index}" / "first.sp"
        text = run.converter_deck(
            corner, [value * run.LSB], path.with_name("waves.txt"), f"msb threshold point {index}",
            stop=run.sample_time(0) + FIRST_DECISION_NS,
        )
        decks.append((path, text))
    run.run_decks(decks)
    results = []
    for path, _ in decks:
        waves = waveform.read(path.with_name("waves.txt"))
        if not len(waveform.crossings(waves.time, waves["v(xadc.xq.en2)"], corner.vdd / 2, "rise", run.sample_time(0))):
            raise BenchError(f"{path}: latch 1 had not decided when the deck stopped")
        results.append(waveform.value_at(waves.time, waves["v(d9)"], waves.time[-1]) > corner.vdd / 2)
    return results


def main():
    corner = run.Corner.from_environment()
    rounds = iter(range(100))

    # one deck a round when decks run one at a time; else a round fills the cores
    threshold = search.parallel_bisect(
        lambda points: first_decisions(corner, next(rounds), points),
        *BRACKET_LSB, RESOLUTION_LSB, max(1, run.workers() - 1), max_rounds=16,
    )
    print(f"msb_threshold_lsb = {threshold:.4f}")

    inputs = [threshold, threshold - 0.25, threshold + 0.25]
    decks = []
    for index, value in enumerate(inputs):
        path = corner.folder / "convert" / f"input{index}" / "convert.sp"
        text = run.converter_deck(corner, [value * run.LSB], path.with_name("waves.txt"), f"conversion at {value:+.3f} lsb")
        decks.append((path, text))
    logs = run.run_decks(decks)

    slowest = 0.0
    for (path, _), value, log in zip(decks, inputs, logs):
        waves = waveform.read(path.with_name("waves.txt"))
        (code, decided), = run.read_codes(waves, [0], corner.vdd)
        points, elapsed = run.run_statistics(log)
        shown = f"{decided * 1e9:.3f} ns" if decided is not None else "not finished"
        print(f"input {value:+.3f} lsb: code {code}, {shown}, {points} time points, {elapsed:.1f} s elapsed")
        if decided is None:
            # unfinished when CLK rose: the time is at least the whole conversion window
            decided = run.rise_time(1) - run.sample_time(0)
        slowest = max(slowest, decided)
    print(f"time_ns = {slowest * 1e9:.3f}")
    print(f"stalled_decks = {len(run.STALLED)}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, search.SearchError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
