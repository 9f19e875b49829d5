"""Input-referred thresholds of the ten latches in one mismatch sample, from their own decisions.

The converter is rebuilt with its drivers wired for common-mode steps: once latch k has decided,
both arrays drop the bottom plate of the next smaller bit, so each top plate falls by as much as the
common mode falls in a real conversion. One conversion a round gives every latch one decision. A
small capacitor stepped with the common mode moves the difference that the next latch sees, so each
latch is bisected on its own, and the difference at every enable is read from the plates.
"""

import math
import sys

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import search, waveform  # noqa: E402

LATCHES = 10
MULTIPLIER = {8: 8, 7: 4, 6: 2}
RESOLUTION_LSB = 0.5
FINE_RESOLUTION_LSB = 0.08
# a little under the resolution, since the probe applied differs from the one asked for by up to
# 0.02 LSB: with a first step of 0.5, 8 of 20 samples at fast bracketed every latch in round 1 with
# 0.503 to 0.513 LSB and took a third round to halve it
FIRST_STEP_LSB = 0.45
MAX_ROUNDS = 14
SMALLEST_STEP_LSB = 0.002

# cap_cmim: area and edge capacitance, and the array's unit, which moves its plate by about
# 512/533 LSB with the measured parasitic
UNIT_SIDE = 2.3e-6
AREA_F_PER_M2 = 1.5e-3
EDGE_F_PER_M = 40e-12
LSB_PER_UNIT = 512 / 533


def cap_side(step_lsb):
    """Side of a square cap_cmim that moves one plate by step_lsb."""
    unit = AREA_F_PER_M2 * UNIT_SIDE ** 2 + 4 * EDGE_F_PER_M * UNIT_SIDE
    wanted = unit * step_lsb / LSB_PER_UNIT
    return (-4 * EDGE_F_PER_M + math.sqrt((4 * EDGE_F_PER_M) ** 2 + 4 * AREA_F_PER_M2 * wanted)) / (2 * AREA_F_PER_M2)


def harness(steps_lsb):
    """The converter with common-mode steps; steps_lsb[k - 1] is the difference step after decision k."""
    lines = [
        ".subckt steps INP INN CLK VREF VDD VSS",
        "xclk CLK PH PHB START VDD VSS clkbuf",
        "xclk_w CLK PH PHB START VDD VSS clkbuf_wires",
        "xswp INP INN TOPP PH PHB VDD VSS VREF bootswitch",
        "xswp_w INP INN TOPP PH PHB VDD VSS bootswitch_wires",
        "xswn INN INP TOPN PH PHB VDD VSS VREF bootswitch",
        "xswn_w INN INP TOPN PH PHB VDD VSS bootswitch_wires",
        "xdacp TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VSS dac",
        "xdacp_w TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VSS dac_wires",
        "xdacn TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS dac",
        "xdacn_w TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS dac_wires",
        "xq TOPP TOPN PH START " + " ".join(f"P{k} N{k}" for k in range(1, 10))
        + " D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS quantizer",
        "* the msb plates stay at vref",
        "xhold8 VSS BP8 VREF VSS driver m=8",
        "xhold8_w VSS BP8 VREF VSS driver_wires m=8",
        "xhold8n VSS BN8 VREF VSS driver m=8",
        "xhold8n_w VSS BN8 VREF VSS driver_wires m=8",
    ]
    for k in range(1, LATCHES):
        lines += [
            f"* decision {k} is done",
            f"xmnor{k}a NOR{k} P{k} VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
            f"xmnor{k}b NOR{k} N{k} VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
            f"xmnor{k}c NOR{k}M P{k} VDD VDD sg13_lv_pmos w=2u l=0.13u",
            f"xmnor{k}d NOR{k} N{k} NOR{k}M VDD sg13_lv_pmos w=2u l=0.13u",
            f"xminv{k}a STEP{k} NOR{k} VSS VSS sg13_lv_nmos w=1u l=0.13u",
            f"xminv{k}b STEP{k} NOR{k} VDD VDD sg13_lv_pmos w=2u l=0.13u",
        ]
        if k < 9:
            bit = 8 - k
            m = MULTIPLIER.get(bit, 1)
            lines += [
                f"* and lowers bit {bit} on both sides",
                f"xdrvp{bit} STEP{k} BP{bit} VREF VSS driver m={m}",
                f"xdrvp{bit}_w STEP{k} BP{bit} VREF VSS driver_wires m={m}",
                f"xdrvn{bit} STEP{k} BN{bit} VREF VSS driver m={m}",
                f"xdrvn{bit}_w STEP{k} BN{bit} VREF VSS driver_wires m={m}",
            ]

    # the steering capacitors come last, so every device above keeps its mismatch draw; each has a
    # twin on the other plate whose bottom stays at vref, because a lone one would unbalance the
    # common-mode steps by about 0.06 lsb per fF
    for k, step in enumerate(steps_lsb, 1):
        if abs(step) < SMALLEST_STEP_LSB:
            continue
        moved, held = ("TOPN", "TOPP") if step > 0 else ("TOPP", "TOPN")
        width = f"{cap_side(abs(step)):.4g}"
        lines += [
            f"xsteer{k} STEP{k} STEER{k} VREF VSS driver m=1",
            f"xcsteer{k} {moved} STEER{k} cap_cmim w={width} l={width} m=1",
            f"xtwin{k} VSS TWIN{k} VREF VSS driver m=1",
            f"xctwin{k} {held} TWIN{k} cap_cmim w={width} l={width} m=1",
        ]
    lines += [".ends", ""]
    return "\n".join(lines)


def enable_node(latch):
    return "v(xsteps.start)" if latch == 1 else f"v(xsteps.xq.en{latch})"


def decision_node(latch):
    return "v(xsteps.d0)" if latch == LATCHES else f"v(xsteps.p{latch})"


def round_deck(corner, input_lsb, steps_lsb, output):
    saves = ["v(xsteps.topp)", "v(xsteps.topn)"]
    saves += [enable_node(latch) for latch in range(1, LATCHES + 1)]
    saves += [decision_node(latch) for latch in range(1, LATCHES + 1)]
    level = input_lsb * run.LSB
    lines = run.deck_head(corner, f"latch thresholds, input {input_lsb:+.4f} lsb", harness(steps_lsb))
    lines += run.clock_lines(corner) + [
        f"vinp inp_source 0 pwl(0 0 {run.RAMP:.6g} {0.5 + level / 2:.9g})",
        "rinp inp_source inp 100",
        f"vinn inn_source 0 pwl(0 0 {run.RAMP:.6g} {0.5 - level / 2:.9g})",
        "rinn inn_source inn 100",
        "xsteps inp inn clk vref vdd 0 steps",
    ]
    return "\n".join(lines + run.deck_tail(saves, run.rise_time(1) - 1e-9, output))


def read_round(waves, vdd):
    """Difference at each latch's enable, in LSB, and each latch's decision (1 when TOPP was higher)."""
    time = waves.time
    difference = waves["v(xsteps.topp)"] - waves["v(xsteps.topn)"]
    start, stop = run.sample_time(0), time[-1] - 0.5e-9
    seen, decisions = [], []
    for latch in range(1, LATCHES + 1):
        edges = waveform.crossings(time, waves[enable_node(latch)], vdd / 2, "rise", start)
        if not len(edges):
            raise BenchError(f"latch {latch} was never enabled")
        seen.append(waveform.value_at(time, difference, edges[0]) / run.LSB)
        decisions.append(int(waveform.value_at(time, waves[decision_node(latch)], stop) > vdd / 2))
    return seen, decisions


def first_guess(corner):
    """Threshold centre in LSB from one conversion of the converter at zero input.

    The ten thresholds lie close together, so the code of a zero input finds them to about 1 LSB
    and saves the search its walk out to a large shared offset.
    """
    path = corner.folder / "guess" / "guess.sp"
    run.run_decks([(path, run.converter_deck(corner, [0.0], path.with_name("waves.txt"), "threshold centre"))])
    ((code, decided),) = run.read_codes(waveform.read(path.with_name("waves.txt")), [0], corner.vdd)
    if decided is None:
        raise BenchError("the conversion at zero input did not finish")
    return 511.5 - code


def search_thresholds(corner, resolution=RESOLUTION_LSB):
    """Brackets of each latch's threshold in LSB of differential input, one conversion a round."""
    found = search.BracketSearch(LATCHES, first_guess(corner), FIRST_STEP_LSB, resolution)

    # the first round steers nothing, and gives the difference each latch sees for the input itself
    kick = None
    for number in range(MAX_ROUNDS):
        probes = found.probes() if kick is not None else [found.probes()[0]] * LATCHES
        steps = [probes[k] - probes[k - 1] for k in range(1, LATCHES)]
        path = corner.folder / f"round{number}" / "round.sp"
        run.run_decks([(path, round_deck(corner, probes[0], steps, path.with_name("waves.txt")))])
        seen, decisions = read_round(waveform.read(path.with_name("waves.txt")), corner.vdd)
        if kick is None:
            kick = [value - probes[0] for value in seen]
        found.record([value - offset for value, offset in zip(seen, kick)], decisions)
        if found.done():
            break
    else:
        raise BenchError(f"thresholds not found within {resolution} lsb in {MAX_ROUNDS} rounds: {found.widths()}")
    print(f"rounds = {number + 1}")
    print(f"contradictions = {found.contradictions}")
    return found


def main():
    corner = run.Corner.from_environment()
    found = search_thresholds(corner)
    thresholds = found.thresholds()
    for latch, threshold in enumerate(thresholds, 1):
        print(f"threshold_latch{latch}_lsb = {threshold:.4f}")
    print(f"bracket_lsb = {max(found.widths()):.4f}")
    print(f"offset_lsb = {sum(thresholds) / LATCHES:.4f}")

    # the spread is bounded from the brackets' outer ends, so it can only read high
    print(f"spread_lsb = {max(found.high) - min(found.low):.4f}")
    print(f"stalled_decks = {len(run.STALLED)}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, search.SearchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
