"""Top-plate settling error at every latch enable, in a few conversions with large early steps."""

import sys

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import settling, waveform  # noqa: E402

LATE_LATCH = 7


def main():
    corner = run.Corner.from_environment()
    path = corner.folder / "settling" / "settling.sp"

    # at reltol 1e-3 the plates' tails carry about 0.1 lsb of integration error, which the estimate
    # reads as settling
    deck = run.converter_deck(corner, run.SETTLING_LEVELS, path.with_name("waves.txt"), "settling", option=run.TIGHT)
    (log,) = run.run_decks([(path, deck)])
    waves = waveform.read(path.with_name("waves.txt"))
    periods = range(1, len(run.SETTLING_LEVELS))
    for level, (code, decided) in zip(run.SETTLING_LEVELS[1:], run.read_codes(waves, periods, corner.vdd)):
        shown = f"{decided * 1e9:.3f} ns" if decided is not None else "not finished"
        print(f"input {level:+.3f} V: code {code}, {shown}")
    errors, irregular = run.settle_errors(waves, periods, corner.vdd)
    print(f"settle_error_lsb = {abs(settling.worst([error for _, error in errors])):.4f}")

    # latches 7 to 10 hold most of the thresholds, and a residue there shifts all of them
    print(f"settle_error_late_lsb = {abs(settling.worst_from(errors, LATE_LATCH)):.4f}")
    print(f"settle_tails_not_exponential = {irregular}")
    print(f"time_points = {run.run_statistics(log)[0]}")
    print(f"stalled_decks = {len(run.STALLED)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, settling.SettlingError) as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)
