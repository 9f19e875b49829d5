"""The settling estimate checked against plates that were given time to settle.

The same conversions run twice: as built, and with every ready delay stretched by a larger delay
capacitor, so each latch fires long after its step has settled and the preamplifier's kick has
gone. The difference of the plates at each enable is the direct settling error, printed beside the
estimate that the staircase and settling benches extrapolate from the tail.
"""

import re
import sys

import foysar_run as run
from foysar_run import BenchError
from quantizer_decisions import subckt

sys.path.insert(0, str(run.ROOT))
from tools import settling, waveform  # noqa: E402

# the delay capacitor's sides are stretched by this factor, 2.25 times its area
STRETCH = 1.5


def stretched(corner):
    """foysar_slow: foysar whose ready cells have a delay capacitor of 2.25 times the area, which
    still lets a typical conversion finish before CLK rises."""
    ready = subckt(corner.netlist.read_text(), "ready")
    found = re.findall(r"^XCD RC VSS cap_cmim w=(\S+) l=(\S+)", ready, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the ready cell has no single delay capacitor XCD")
    width, length = (STRETCH * float(value.replace("u", "e-6")) for value in found[0])
    ready = re.sub(r"^(XCD RC VSS cap_cmim) w=\S+ l=\S+", rf"\1 w={width:.3e} l={length:.3e}", ready, flags=re.MULTILINE)
    quantizer = subckt((run.ROOT / "spice" / "quantizer.spice").read_text(), "quantizer")
    converter = subckt((run.ROOT / "spice" / "foysar.spice").read_text(), "foysar")
    return "\n".join([
        re.sub(r"^\.subckt ready ", ".subckt ready_slow ", ready, flags=re.MULTILINE | re.IGNORECASE),
        re.sub(r" ready$", " ready_slow", quantizer.replace(".subckt quantizer ", ".subckt quantizer_slow "), flags=re.MULTILINE),
        converter.replace(".subckt foysar ", ".subckt foysar_slow ").replace("quantizer\n", "quantizer_slow\n"),
    ])


def main():
    corner = run.Corner.from_environment()
    decks = []
    for name, top, extra in (("built", "foysar", ""), ("stretched", "foysar_slow", stretched(corner))):
        path = corner.folder / name / "settling.sp"
        # at reltol 1e-3 a latch of the stretched run decided by itself at its enable, at 1e-4 it did not
        text = run.converter_deck(corner, run.SETTLING_LEVELS, path.with_name("waves.txt"), f"settling, {name}",
                                  top=top, extra=extra, option=run.TIGHT)
        decks.append((path, text))
    run.run_decks(decks)
    built, slow = (waveform.read(path.with_name("waves.txt")) for path, _ in decks)

    periods = range(1, len(run.SETTLING_LEVELS))
    estimates = [error for _, error in run.settle_errors(built, periods, corner.vdd)[0]]
    direct = []
    for period in periods:
        start, stop = run.sample_time(period), run.rise_time(period + 1)
        for latch in range(2, 11):
            node = f"v(xadc.xq.en{latch})"
            edges = [waveform.crossings(waves.time, waves[node], corner.vdd / 2, "rise", start, stop) for waves in (built, slow)]
            if not all(len(edge) for edge in edges):
                raise BenchError(f"latch {latch} was not enabled in period {period} of both runs")
            plates = [waveform.value_at(waves.time, waves[run.PLATES[0]] - waves[run.PLATES[1]], edge[0])
                      for waves, edge in zip((built, slow), edges)]
            direct.append((plates[0] - plates[1]) / run.LSB)
    if len(direct) != len(estimates):
        raise BenchError(f"{len(direct)} direct errors against {len(estimates)} estimates")

    for number, (measured, estimate) in enumerate(zip(direct, estimates)):
        print(f"edge {number}: direct {measured:+.4f} lsb, estimate {estimate:+.4f} lsb")
    print(f"settle_direct_lsb = {abs(settling.worst(direct)):.4f}")
    print(f"settle_estimate_lsb = {abs(settling.worst(estimates)):.4f}")
    print(f"estimate_miss_lsb = {max(abs(a - b) for a, b in zip(direct, estimates)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, settling.SettlingError) as error:
        print(f"settling_check: {error}", file=sys.stderr)
        sys.exit(1)
