"""Staircase of 64 levels across +-0.95 V through the whole converter, in eight decks."""

import sys

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import fit, settling, waveform  # noqa: E402

LEVELS = 64
SPAN = 0.95
DECKS = 8


def main():
    corner = run.Corner.from_environment()
    levels = [-SPAN + 2 * SPAN * index / (LEVELS - 1) for index in range(LEVELS)]

    # deck k converts every n-th level, after one discarded conversion at midscale; eight decks even
    # when they run one at a time, because a deck that stalls is run again at reltol 1e-4 at three
    # times its cost, and an eighth of the staircase is cheaper to repeat than the whole
    count = DECKS
    decks = []
    for deck in range(count):
        mine = levels[deck::count]
        path = corner.folder / f"deck{deck}" / "staircase.sp"
        text = run.converter_deck(corner, [0.0] + mine, path.with_name("waves.txt"), f"staircase deck {deck}")
        decks.append((path, text))
    logs = run.run_decks(decks)

    codes = [None] * LEVELS
    times, powers, settle, irregular, points = [], [], [], 0, 0
    for deck, (path, _) in enumerate(decks):
        waves = waveform.read(path.with_name("waves.txt"))
        periods = range(1, len(levels[deck::count]) + 1)
        for index, (code, decided) in zip(range(deck, LEVELS, count), run.read_codes(waves, periods, corner.vdd)):
            codes[index] = code
            times.append(decided)
        powers.append(run.supply_power(waves, corner, periods[0], periods[-1]))
        errors, tails = run.settle_errors(waves, periods, corner.vdd)
        settle += errors
        irregular += tails
        points += run.run_statistics(logs[deck])[0]

    print("level  input_v  code")
    for index, (level, code) in enumerate(zip(levels, codes)):
        print(f"{index:5d}  {level:+.4f}  {code:4d}")
    line = fit.fit_line(levels, codes)
    abandoned = sum(decided is None for decided in times)
    print(f"error_lsb = {line.error_lsb:.4f}")
    print(f"gain_codes_per_v = {line.gain:.3f}")
    print(f"full_scale_vpp = {1024 / line.gain:.4f}")
    print(f"settle_error_lsb = {abs(settling.worst(settle)):.4f}")
    print(f"settle_tails_not_exponential = {irregular}")
    print(f"power_uw = {sum(powers) / len(powers) * 1e6:.2f}")
    print(f"abandoned = {abandoned}")
    finished = [decided for decided in times if decided is not None]
    if finished:
        print(f"slowest_ns = {max(finished) * 1e9:.3f}")
    print(f"time_points_per_conversion = {points / (LEVELS + count):.0f}")
    print(f"stalled_decks = {len(run.STALLED)}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, fit.FitError, settling.SettlingError) as error:
        print(f"staircase: {error}", file=sys.stderr)
        sys.exit(1)
