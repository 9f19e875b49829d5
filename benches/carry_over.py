"""Threshold of latch 2 in conversion, by direct decisions, after the first decision went either way.

Near +256 LSB the first decision is 1 and its DAC step lowers TOPP; near -256 LSB it is 0 and
TOPN steps. Whatever that step leaves on XP and XN moves latch 2's threshold with the sign of
the first decision, so it adds to the half difference of the two thresholds, together with the
DAC's own MSB weight. The same runs give XP - XN when the reset before latch 2 ends.
"""

import sys

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import search, waveform  # noqa: E402

BRACKETS_LSB = {"after_one": (248.5, 252.5), "after_zero": (-252.5, -248.5)}
RESOLUTION_LSB = 0.02


def latch2_decisions(corner, name, levels, first):
    """Latch 2's decision and the residue before it, for each level, in one deck per worker."""
    pre = f"v({run.quantizer_node(corner, 'xpre', 'pre')})"
    count = max(1, min(run.workers(), len(levels)))
    groups = [levels[index::count] for index in range(count)]
    decks = []
    for index, group in enumerate(groups):
        path = corner.folder / name / f"deck{index}" / "conversions.sp"
        text = run.converter_deck(corner, [0.0] + group, path.with_name("waves.txt"), f"latch 2 decisions {index}",
                                  extra_save=("v(xadc.xq.xp)", "v(xadc.xq.xn)", pre))
        decks.append((path, text))
    run.run_decks(decks)

    answers, residues = {}, []
    for (path, _), group in zip(decks, groups):
        waves = waveform.read(path.with_name("waves.txt"))
        codes = run.read_codes(waves, range(1, len(group) + 1), corner.vdd)
        difference = waves["v(xadc.xq.xp)"] - waves["v(xadc.xq.xn)"]
        for period, (level, (code, decided)) in enumerate(zip(group, codes), 1):
            if decided is None:
                raise BenchError(f"the conversion of {level / run.LSB:+.3f} lsb in {path} did not finish")
            if (code >> 9) != first:
                raise BenchError(f"the first decision at {level / run.LSB:+.3f} lsb was {code >> 9}, not {first}")
            answers[level] = (code >> 8) & 1
            ends = waveform.crossings(waves.time, waves[pre], corner.vdd / 2, "fall",
                                      run.sample_time(period), run.rise_time(period + 1))
            if len(ends) < 2:
                raise BenchError(f"no reset before latch 2 in period {period} of {path}")
            residues.append(waveform.value_at(waves.time, difference, ends[1]))
    return [answers[level] for level in levels], residues


def main():
    corner = run.Corner.from_environment()
    thresholds = {}
    for name, (low, high) in BRACKETS_LSB.items():
        first = 1 if low > 0 else 0
        residues = []
        rounds = [0]

        def decide_many(levels):
            rounds[0] += 1
            answers, seen = latch2_decisions(corner, f"{name}/round{rounds[0]}", levels, first)
            residues.extend(seen)
            return answers

        points = 5 * max(1, run.workers())
        level = search.parallel_bisect(decide_many, low * run.LSB, high * run.LSB, RESOLUTION_LSB * run.LSB,
                                       points, max_rounds=4)
        thresholds[name] = level / run.LSB
        print(f"threshold_{name}_lsb = {thresholds[name]:.4f}")
        print(f"residue_{name}_mv = {sum(residues) / len(residues) * 1e3:+.4f}")

    print(f"half_difference_lsb = {(thresholds['after_one'] - thresholds['after_zero']) / 2:.4f}")
    print(f"midpoint_lsb = {(thresholds['after_one'] + thresholds['after_zero']) / 2:.4f}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, search.SearchError) as error:
        print(f"carry_over: {error}", file=sys.stderr)
        sys.exit(1)
