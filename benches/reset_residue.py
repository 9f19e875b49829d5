"""Difference that the preamplifier outputs still hold when each reset ends, in four conversions.

The DAC step after a decision kicks XP and XN through the input pair's gate-drain capacitance
while the resets hold them, and whatever is left when PRE falls starts the next integration.
"""

import sys

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import offset, waveform  # noqa: E402

LEVELS_LSB = (0.0, 0.3, -0.3, 100.3, -200.7)

# the residue is input-referred through the integrating gain before the cross pair engages, taken as
# 4, the lowest the pair reached alone at the fast corner; direct decisions of latch 2 give 4.4
INTEGRATING_GAIN = 4.0


def main():
    corner = run.Corner.from_environment()
    path = corner.folder / "residue" / "residue.sp"
    levels = [level * run.LSB for level in LEVELS_LSB]
    pre = f"v({run.quantizer_node(corner, 'xpre', 'pre')})"
    saves = ("v(xadc.xq.xp)", "v(xadc.xq.xn)", pre)
    text = run.converter_deck(corner, levels, path.with_name("waves.txt"), "reset residue", extra_save=saves)
    run.run_decks([(path, text)])
    waves = waveform.read(path.with_name("waves.txt"))

    residues = []
    for period in range(1, len(levels)):
        start, stop = run.sample_time(period), run.rise_time(period + 1)
        ends = waveform.crossings(waves.time, waves[pre], corner.vdd / 2, "fall", start, stop)
        if len(ends) != 10:
            raise BenchError(f"period {period}: {len(ends)} integrations, expected 10")
        difference = waves["v(xadc.xq.xp)"] - waves["v(xadc.xq.xn)"]
        residues += [waveform.value_at(waves.time, difference, end) for end in ends[1:]]

    worst = offset.largest_magnitude(residues)
    print(f"residue_mv = {abs(worst) * 1e3:.4f}")
    print(f"residue_lsb = {abs(worst) / INTEGRATING_GAIN / run.LSB:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, offset.OffsetError) as error:
        print(f"reset_residue: {error}", file=sys.stderr)
        sys.exit(1)
