"""Staircase of 64 levels across +-0.95 V through the whole converter, in four decks."""

import sys

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import fit, waveform  # noqa: E402

LEVELS = 64
SPAN = 0.95
DECKS = 4


def convert(corner, levels, jobs):
    """Codes of the levels that each (name, indices) job converts in one deck, after a discarded
    conversion at midscale, with decision times, powers and run statistics.

    A deck that stalls keeps the conversions it finished, and its other levels go to a new deck. A
    deck that stalls before finishing any is run again from the start with wider pivoting.
    """
    codes = [None] * LEVELS
    times, powers, points, conversions = [], [], 0, 0
    fresh = set()
    while jobs:
        decks = []
        for name, indices in jobs:
            path = corner.folder / name / "staircase.sp"
            text = run.converter_deck(corner, [0.0] + [levels[index] for index in indices], path.with_name("waves.txt"), f"staircase {name}")
            if name in fresh:
                # it stalled before finishing a conversion and would stall there again
                text = run.fallback(text)
            decks.append((path, text))
        resume = [path for (path, _), (name, _) in zip(decks, jobs) if name not in fresh]
        logs = run.run_decks(decks, resume)

        remaining = []
        for (name, indices), (path, _), log in zip(jobs, decks, logs):
            stopped = run.stall_time(log)
            done = len(indices)
            if stopped is not None:
                done = sum(run.rise_time(period + 1) <= stopped for period in range(1, len(indices) + 1))
            waves = waveform.read(path.with_name("waves.txt"))
            periods = range(1, done + 1)
            for index, (code, decided) in zip(indices, run.read_codes(waves, periods, corner.vdd)):
                codes[index] = code
                times.append(decided)
            if done:
                powers.append(run.supply_power(waves, corner, periods[0], periods[-1]))
            points += run.run_statistics(log)[0]
            conversions += done + 1
            if done < len(indices):
                follow = f"{name}_{indices[done]}"
                remaining.append((follow, indices[done:]))
                if not done:
                    fresh.add(follow)
        jobs = remaining

    return codes, times, powers, points, conversions


def main():
    corner = run.Corner.from_environment()
    levels = [-SPAN + 2 * SPAN * index / (LEVELS - 1) for index in range(LEVELS)]

    # deck k converts every n-th level after its discarded conversion; the decks run one at a time
    # under make check, and four discard four conversions where eight decks discarded eight; a deck
    # that stalls keeps what it finished
    jobs = [(f"deck{deck}", list(range(deck, LEVELS, DECKS))) for deck in range(DECKS)]
    codes, times, powers, points, conversions = convert(corner, levels, jobs)

    print("level  input_v  code")
    for index, (level, code) in enumerate(zip(levels, codes)):
        print(f"{index:5d}  {level:+.4f}  {code:4d}")
    line = fit.fit_line(levels, codes)
    abandoned = sum(decided is None for decided in times)
    print(f"error_lsb = {line.error_lsb:.4f}")
    print(f"gain_codes_per_v = {line.gain:.3f}")
    print(f"full_scale_vpp = {1024 / line.gain:.4f}")
    print(f"power_uw = {sum(powers) / len(powers) * 1e6:.2f}")
    print(f"abandoned = {abandoned}")
    finished = [decided for decided in times if decided is not None]
    if finished:
        print(f"slowest_ns = {max(finished) * 1e9:.3f}")
    print(f"time_points_per_conversion = {points / conversions:.0f}")
    print(f"stalled_decks = {len(run.STALLED)}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, fit.FitError) as error:
        print(f"staircase: {error}", file=sys.stderr)
        sys.exit(1)
