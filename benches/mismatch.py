"""Input-referred thresholds of the ten latches in one mismatch sample.

The converter is rebuilt with its drivers wired for common-mode steps: once latch k has decided,
both arrays drop the bottom plate of the next smaller bit, so each top plate falls by as much as the
common mode falls in a real conversion while the difference stays where the input put it. Two runs,
one a little above and one a little below midscale, give each latch's early regeneration imbalance
at the same time after its enable, and the threshold is the zero of the line through the two.
"""

import sys

import numpy as np

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import search, waveform  # noqa: E402

LATCHES = 10
PROBE_INPUT_LSB = 3.0
IMBALANCE_V = 0.1
MULTIPLIER = {8: 8, 7: 4, 6: 2}


def harness():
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
        "xhold8n VSS BN8 VREF VSS driver m=8",
    ]
    for k in range(1, 9):
        bit = 8 - k
        m = MULTIPLIER.get(bit, 1)
        lines += [
            f"* decision {k} lowers bit {bit} on both sides",
            f"xmnor{k}a NOR{k} P{k} VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
            f"xmnor{k}b NOR{k} N{k} VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
            f"xmnor{k}c NOR{k}M P{k} VDD VDD sg13_lv_pmos w=2u l=0.13u",
            f"xmnor{k}d NOR{k} N{k} NOR{k}M VDD sg13_lv_pmos w=2u l=0.13u",
            f"xminv{k}a STEP{k} NOR{k} VSS VSS sg13_lv_nmos w=1u l=0.13u",
            f"xminv{k}b STEP{k} NOR{k} VDD VDD sg13_lv_pmos w=2u l=0.13u",
            f"xdrvp{bit} STEP{k} BP{bit} VREF VSS driver m={m}",
            f"xdrvn{bit} STEP{k} BN{bit} VREF VSS driver m={m}",
        ]
    lines += [".ends", ""]
    return "\n".join(lines)


def enable_node(latch):
    return "v(xsteps.start)" if latch == 1 else f"v(xsteps.xq.en{latch})"


def probe_deck(corner, input_lsb, output):
    saves = ["v(xsteps.topp)", "v(xsteps.topn)"]
    for latch in range(1, LATCHES + 1):
        saves += [enable_node(latch), f"v(xsteps.xq.xl{latch}.a)", f"v(xsteps.xq.xl{latch}.b)"]
    level = input_lsb * run.LSB
    stop = run.rise_time(1) - 1e-9
    lines = [
        f"latch thresholds, input {input_lsb:+.2f} lsb",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {run.ROOT / 'spice' / 'quantizer.spice'}",
        f".include {run.ROOT / 'spice' / 'foysar.spice'}",
        harness(),
        f"vvdd vdd 0 pwl(0 0 {run.RAMP:.6g} {corner.vdd})",
        f"vvref vref_source 0 pwl(0 0 {run.RAMP:.6g} 0 {1.5 * run.RAMP:.6g} {corner.vref})",
        "rref vref_source vref 50",
        f"vclk clk_source 0 pulse(0 {corner.vdd} {run.FIRST_RISE:.6g} {run.EDGE:.6g} {run.EDGE:.6g} {run.TRACK:.6g} {run.PERIOD:.6g})",
        "rclk clk_source clk 50",
        f"vinp inp_source 0 pwl(0 0 {run.RAMP:.6g} {0.5 + level / 2:.9g})",
        "rinp inp_source inp 100",
        f"vinn inn_source 0 pwl(0 0 {run.RAMP:.6g} {0.5 - level / 2:.9g})",
        "rinn inn_source inn 100",
        "xsteps inp inn clk vref vdd 0 steps",
        run.LOOSE,
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"tran 1n {stop:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {output} " + " ".join(saves),
        "rusage tranpoints trantime",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def imbalance_probe(waves, latch, vdd):
    """Enable time, top-plate difference at enable, and the latch's imbalance against time from enable."""
    start = run.sample_time(0)
    edges = waveform.crossings(waves.time, waves[enable_node(latch)], vdd / 2, "rise", start)
    if not len(edges):
        raise BenchError(f"latch {latch} was never enabled")
    enabled = edges[0]
    difference = waves["v(xsteps.topp)"] - waves["v(xsteps.topn)"]
    imbalance = waves[f"v(xsteps.xq.xl{latch}.a)"] - waves[f"v(xsteps.xq.xl{latch}.b)"]
    return enabled, waveform.value_at(waves.time, difference, enabled), imbalance


def latch_line(above, below, latch, vdd):
    """Two (top-plate difference, early imbalance) points, read at the same time after enable."""
    probes = [imbalance_probe(waves, latch, vdd) for waves in (above, below)]

    # the earliest time after enable at which either imbalance reaches the probe level
    delays = []
    for waves, (enabled, _, imbalance) in zip((above, below), probes):
        late = waves.time >= enabled
        reached = np.nonzero(late & (np.abs(imbalance) >= IMBALANCE_V))[0]
        if len(reached):
            delays.append(waves.time[reached[0]] - enabled)
    if not delays:
        raise BenchError(f"latch {latch} never regenerated")
    delay = min(delays)

    points = []
    for waves, (enabled, difference, imbalance) in zip((above, below), probes):
        points += [difference, waveform.value_at(waves.time, imbalance, enabled + delay)]
    return points


def probe_pair(corner, center_lsb, name):
    decks = []
    for side, value in (("above", center_lsb + PROBE_INPUT_LSB), ("below", center_lsb - PROBE_INPUT_LSB)):
        path = corner.folder / name / side / "probe.sp"
        decks.append((path, probe_deck(corner, value, path.with_name("waves.txt"))))
    run.run_decks(decks)
    waves = [waveform.read(path.with_name("waves.txt")) for path, _ in decks]
    return [latch_line(*waves, latch, corner.vdd) for latch in range(1, LATCHES + 1)]


def bracketed(points):
    return points[1] * points[3] <= 0


def main():
    corner = run.Corner.from_environment()
    lines = probe_pair(corner, 0.0, "first")

    # the shared preamplifier offset can carry every threshold past the probes; probe again around them
    if not all(bracketed(points) for points in lines):
        guesses = sorted(search.zero_crossing(*points, extrapolate=True) / run.LSB for points in lines)
        center = guesses[len(guesses) // 2]
        print(f"second probe pair around {center:+.3f} lsb")
        again = probe_pair(corner, center, "second")
        lines = [first if bracketed(first) else second for first, second in zip(lines, again)]

    thresholds = []
    for latch, points in enumerate(lines, 1):
        threshold = search.zero_crossing(*points) / run.LSB
        thresholds.append(threshold)
        print(f"threshold_latch{latch}_lsb = {threshold:.4f}")
    print(f"spread_lsb = {max(thresholds) - min(thresholds):.4f}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, search.SearchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
