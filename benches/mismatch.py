"""Input-referred thresholds of the ten latches in one mismatch sample, from their own decisions.

The harness holds every instance of the converter in the converter's order, so the sample draws the
converter's mismatch, with the drivers wired for common-mode steps: once latch k has decided, both
arrays drop the bottom plate of the next smaller bit, so each top plate falls by as much as the
common mode falls in a real conversion. One conversion a round gives every latch one decision. A
capacitor on each plate, stepped with the common mode from a supply set for the round, moves the
difference that the next latch sees, so each latch is bisected on its own, and the difference at
every enable is read from the plates. The rounds of a sample run in one ngspice session and stop
when DONE rises.
"""

import math
import re
import sys
from pathlib import Path

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import search, session, waveform  # noqa: E402

LATCHES = 10
RESOLUTION_LSB = 0.5
FINE_RESOLUTION_LSB = 0.08
# a little under the resolution, since the probe applied differs from the one asked for by up to
# 0.02 LSB: with a first step of 0.5, 8 of 20 samples at fast bracketed every latch in round 1 with
# 0.503 to 0.513 LSB and took a third round to halve it
FIRST_STEP_LSB = 0.45
MAX_ROUNDS = 14

# cap_cmim: area and edge capacitance, and the array's unit, which moves its plate by about
# 512/533 LSB with the measured parasitic
UNIT_SIDE = 2.3e-6
AREA_F_PER_M2 = 1.5e-3
EDGE_F_PER_M = 40e-12
LSB_PER_UNIT = 512 / 533

# steering: each plate has one capacitor per latch, whose bottom falls from its own supply to
# STEER_LOW when the latch has decided. Both ends stay well inside the rails, so that both devices of
# the inverter are on hard; with its PMOS at 0.2 V of gate drive the bottom floated, took the
# common-mode steps and gave three times the step asked for.
STEER_LOW = 0.45
STEER_SWING = 0.6
STEER_MAX_LSB = 1.2
LSB_PER_VOLT = STEER_MAX_LSB / STEER_SWING

CONVERTER = run.ROOT / "spice" / "foysar.spice"
QUANTIZER_NODES = 35
# an output nearer a rail than this share of VDD has decided
DECIDED = 0.25


def cap_side(step_lsb):
    """Side of a square cap_cmim that moves one plate by step_lsb for a 1 V step on its bottom."""
    unit = AREA_F_PER_M2 * UNIT_SIDE ** 2 + 4 * EDGE_F_PER_M * UNIT_SIDE
    wanted = unit * step_lsb / LSB_PER_UNIT
    return (-4 * EDGE_F_PER_M + math.sqrt((4 * EDGE_F_PER_M) ** 2 + 4 * AREA_F_PER_M2 * wanted)) / (2 * AREA_F_PER_M2)


def converter_instances(path=CONVERTER):
    """Instance lines of the foysar subckt in their order, continuation lines joined."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not inside:
            inside = line.lower().startswith(".subckt foysar ")
        elif line.lower().startswith(".ends"):
            break
        elif line.startswith("+"):
            if not lines:
                raise BenchError(f"{path}: continuation line before any instance")
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    else:
        raise BenchError(f"{path}: no complete .subckt foysar")
    return lines


def wire_for_steps(instances):
    """The converter's instances with bit 8's drivers held off and bit b's driven by decision 8 - b."""
    rewired, drivers, quantizers = [], set(), 0
    for line in instances:
        fields = line.split()
        name = fields[0].lower()
        match = re.fullmatch(r"xdrv([pn])([0-8])(_w)?", name)
        if match:
            bit = int(match.group(2))
            fields[1] = "VSS" if bit == 8 else f"STEP{8 - bit}"
            drivers.add(name)
        elif name == "xq":
            nodes = fields[1:-1]
            if fields[-1].lower() != "quantizer" or len(nodes) != QUANTIZER_NODES:
                raise BenchError(f"quantizer instance is not as expected: {line}")
            quantizers += 1
        rewired.append(" ".join(fields))
    missing = {f"xdrv{side}{bit}{wires}" for side in "pn" for bit in range(9) for wires in ("", "_w")} - drivers
    if missing or quantizers != 1:
        raise BenchError(f"the converter lacks {', '.join(sorted(missing)) or 'its quantizer'}")
    return rewired


def mosfet(name, drain, gate, source, body, kind, width):
    """An sg13_lv device of one finger at 0.13 um, with its junctions."""
    area = width * 0.34e-6
    perimeter = 2 * (width + 0.34e-6)
    junctions = f"as={area * 1e12:.4g}p ad={area * 1e12:.4g}p ps={perimeter * 1e6:.4g}u pd={perimeter * 1e6:.4g}u"
    return f"{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={width * 1e6:.4g}u l=0.13u ng=1 m=1 {junctions}"


def harness(instances=None):
    """The converter wired for common-mode steps, then the bench's gates and steering capacitors."""
    instances = converter_instances() if instances is None else instances
    supplies = " ".join(f"SP{k} SN{k}" for k in range(1, LATCHES))
    lines = [f".subckt steps INP INN CLK VREF VLOW {supplies} VDD VSS"] + wire_for_steps(instances)

    # decision k is done
    for k in range(1, LATCHES):
        lines += [
            mosfet(f"xmnor{k}a", f"NOR{k}", f"P{k}", "VSS", "VSS", "nmos", 0.5e-6),
            mosfet(f"xmnor{k}b", f"NOR{k}", f"N{k}", "VSS", "VSS", "nmos", 0.5e-6),
            mosfet(f"xmnor{k}c", f"NOR{k}M", f"P{k}", "VDD", "VDD", "pmos", 2e-6),
            mosfet(f"xmnor{k}d", f"NOR{k}", f"N{k}", f"NOR{k}M", "VDD", "pmos", 2e-6),
            mosfet(f"xminv{k}a", f"STEP{k}", f"NOR{k}", "VSS", "VSS", "nmos", 1e-6),
            mosfet(f"xminv{k}b", f"STEP{k}", f"NOR{k}", "VDD", "VDD", "pmos", 2e-6),
        ]

    # steering, the same capacitance on both plates in every round
    width = f"{cap_side(LSB_PER_VOLT):.4g}"
    for k in range(1, LATCHES):
        for side, plate in (("p", "TOPP"), ("n", "TOPN")):
            supply, bottom = f"S{side.upper()}{k}", f"SB{side.upper()}{k}"
            lines += [
                mosfet(f"xmsteer{side}{k}a", bottom, f"STEP{k}", "VLOW", "VSS", "nmos", 2e-6),
                mosfet(f"xmsteer{side}{k}b", bottom, f"STEP{k}", supply, supply, "pmos", 4e-6),
                f"xcsteer{side}{k} {plate} {bottom} cap_cmim w={width} l={width} m=1",
            ]
    lines += [".ends", ""]
    return "\n".join(lines)


def steering(probes):
    """Steps after decisions 1 to 9 that bring each latch to its probe, each held to STEER_MAX_LSB.

    A step that is cut short leaves the next latch short too, so each step aims from where the
    previous latch was actually put.
    """
    steps, placed = [], probes[0]
    for probe in probes[1:]:
        step = max(-STEER_MAX_LSB, min(STEER_MAX_LSB, probe - placed))
        steps.append(step)
        placed += step
    return steps


def supply_levels(steps_lsb):
    """Supplies of the steering inverters on TOPP and TOPN for each step; a positive step lowers TOPN."""
    levels = []
    for step in steps_lsb:
        if abs(step) > STEER_MAX_LSB * (1 + 1e-9):
            raise BenchError(f"a step of {step:g} lsb is beyond the steering range of {STEER_MAX_LSB} lsb")
        swing = abs(step) / LSB_PER_VOLT
        levels.append((STEER_LOW + swing * (step < 0), STEER_LOW + swing * (step > 0)))
    return levels


def enable_node(latch):
    return "v(xsteps.start)" if latch == 1 else f"v(xsteps.xq.en{latch})"


def decision_node(latch):
    return "v(xsteps.d0)" if latch == LATCHES else f"v(xsteps.p{latch})"


SAVES = (["v(xsteps.topp)", "v(xsteps.topn)", "v(xsteps.done)", "v(timer)"]
         + [enable_node(latch) for latch in range(1, LATCHES + 1)]
         + [decision_node(latch) for latch in range(1, LATCHES + 1)])


def input_pwl(input_lsb, sign):
    level = input_lsb * run.LSB
    return f"0 0 {run.RAMP:.6g} {0.5 + sign * level / 2:.9g}"


def source_values(input_lsb, steps_lsb):
    """PWL points of every bench source that changes between rounds, by source name."""
    values = {"vinp": input_pwl(input_lsb, +1), "vinn": input_pwl(input_lsb, -1)}
    for k, (topp, topn) in enumerate(supply_levels(steps_lsb), 1):
        values[f"vsteerp{k}"] = run.ramp(topp)
        values[f"vsteern{k}"] = run.ramp(topn)
    return values


# ngspice puts a breakpoint at the time of a 'stop when time > t', which restarts the step control
# there and moved a stall to another deck, so the time is read from a source that follows it
TIMER = "vtimer timer 0 pwl(0 0 1 1)"


def stop_condition(corner, done="v(xsteps.done)"):
    """Stops the analysis once DONE rises after the sampling edge, when the conversion is over."""
    return f"stop when v(timer) > {run.sample_time(0):.6g} when {done} > {corner.vdd / 2:.6g}"


def round_body(corner, input_lsb, steps_lsb):
    values = source_values(input_lsb, steps_lsb)
    supplies = " ".join(f"steerp{k} steern{k}" for k in range(1, LATCHES))
    lines = run.deck_head(corner, f"latch thresholds, input {input_lsb:+.4f} lsb", harness())
    lines += run.clock_lines(corner) + [
        f"vinp inp_source 0 pwl({values['vinp']})",
        "rinp inp_source inp 100",
        f"vinn inn_source 0 pwl({values['vinn']})",
        "rinn inn_source inn 100",
        f"vlow vlow 0 pwl({run.ramp(STEER_LOW)})",
        TIMER,
    ]
    lines += [f"{name} {name[1:]} 0 pwl({values[name]})" for name in values if name.startswith("vsteer")]
    lines += [f"xsteps inp inn clk vref vlow {supplies} vdd 0 steps"]
    return lines


def round_deck(corner, input_lsb, steps_lsb, output, stop_at_done=False, option=run.LOOSE):
    """One round in a deck of its own; without stop_at_done it runs to just before the next period."""
    tail = run.deck_tail(SAVES, run.rise_time(1) - 1e-9, output, option)
    if stop_at_done:
        tail.insert(tail.index(".control") + 1, stop_condition(corner))
    return "\n".join(round_body(corner, input_lsb, steps_lsb) + tail)


def read_round(waves, vdd):
    """Difference at each latch's enable, in LSB, and each latch's decision (1 when TOPP was higher),
    read where the waveform ends."""
    time = waves.time
    difference = waves["v(xsteps.topp)"] - waves["v(xsteps.topn)"]
    start, stop = run.sample_time(0), time[-1]
    if waves["v(xsteps.done)"][-1] < vdd / 2:
        raise BenchError(f"the conversion was not over at {stop:g} s")
    seen, decisions = [], []
    for latch in range(1, LATCHES + 1):
        edges = waveform.crossings(time, waves[enable_node(latch)], vdd / 2, "rise", start)
        if not len(edges):
            raise BenchError(f"latch {latch} was never enabled")
        seen.append(waveform.value_at(time, difference, edges[0]) / run.LSB)
        level = waves[decision_node(latch)][-1] / vdd
        if abs(level - 0.5) < 0.5 - DECIDED:
            raise BenchError(f"latch {latch} stood at {level * vdd:.3f} V when the conversion ended")
        decisions.append(int(level > 0.5))
    return seen, decisions


class Rounds:
    """The guess and the rounds of one sample in one ngspice session, with a deck of its own for any
    run that stalls.

    Each circuit sourced into the session draws its mismatch again from the header's seed, so the
    harness loaded after the guess holds the same draws as in a process of its own.
    """

    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder / "rounds"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0
        self.spice = session.Session(self.folder / "session.log")
        for line in run.spiceinit().splitlines():
            self.spice.command(line)

    def first_guess(self):
        """Threshold centre in LSB from one conversion of the converter at zero input.

        The ten thresholds lie close together, so the code of a zero input finds them to about 1 LSB
        and saves the search its walk out to a large shared offset.
        """
        path = self.corner.folder / "guess" / "guess.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        text = guess_deck(self.corner, path)
        path.write_text(text)
        if session.stalled(self.spice.command(f"source {path}")):
            run.STALLED.append(path)
            run.run_decks([(path, run.fallback(text))])
        self.spice.command("remcirc")
        self.spice.command("destroy all")
        return read_guess(waveform.read(path.with_name("waves.txt")), self.corner.vdd)

    def load_harness(self):
        deck = self.folder / "harness.sp"
        deck.write_text("\n".join(round_body(self.corner, 0.0, [0.0] * (LATCHES - 1)) + ["", run.LOOSE, ".end", ""]))
        self.spice.command(f"source {deck}")
        self.spice.command("save " + " ".join(SAVES))
        self.spice.command(stop_condition(self.corner))

    def convert(self, input_lsb, steps_lsb):
        """Differences at the enables and decisions of one round."""
        folder = self.folder / f"round{self.count}"
        folder.mkdir(exist_ok=True)
        output = folder / "waves.txt"
        self.count += 1

        # the same round as a deck of its own, to be run again alone
        (folder / "round.sp").write_text(round_deck(self.corner, input_lsb, steps_lsb, output, True))

        for name, points in source_values(input_lsb, steps_lsb).items():
            self.spice.command(f"alter @{name}[pwl] = [ {points} ]")
        if session.stalled(self.spice.command(f"tran 1n {run.rise_time(1) - 1e-9:.6g}")):
            # a stall at node vref (failure note) sends the round to a deck of its own
            run.STALLED.append(folder)
            path = folder / "pivoted.sp"
            run.run_decks([(path, round_deck(self.corner, input_lsb, steps_lsb, output, True, run.PIVOTED))])
        else:
            for line in ("set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                         f"wrdata {output} " + " ".join(SAVES), "destroy all"):
                self.spice.command(line)
        return read_round(waveform.read(output), self.corner.vdd)


def guess_deck(corner, path):
    """The converter at zero input, stopped once its conversion is over."""
    text = run.converter_deck(corner, [0.0], path.with_name("waves.txt"), "threshold centre",
                              extra_save=["v(timer)"], extra=TIMER)
    return text.replace("\n.control\n", f"\n.control\n{stop_condition(corner, 'v(done)')}\n", 1)


def read_guess(waves, vdd):
    """Threshold centre from the code of the conversion at zero input, read where the waveform ends."""
    if waves["v(done)"][-1] < vdd / 2:
        raise BenchError("the conversion at zero input did not finish")
    code = 0
    for name in run.OUTPUTS:
        level = waves[f"v({name})"][-1] / vdd
        if abs(level - 0.5) < 0.5 - DECIDED:
            raise BenchError(f"{name} stood at {level * vdd:.3f} V when the conversion at zero input ended")
        code = 2 * code + (level > 0.5)
    return 511.5 - code


def search_thresholds(corner, resolution=RESOLUTION_LSB):
    """Brackets of each latch's threshold in LSB of differential input, one conversion a round."""
    rounds = Rounds(corner)
    found = search.BracketSearch(LATCHES, rounds.first_guess(), FIRST_STEP_LSB, resolution)
    rounds.load_harness()

    # the first round steers nothing, and gives the difference each latch sees for the input itself
    kick = None
    for number in range(MAX_ROUNDS):
        probes = found.probes() if kick is not None else [found.probes()[0]] * LATCHES
        seen, decisions = rounds.convert(probes[0], steering(probes))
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
    except (BenchError, waveform.WaveformError, search.SearchError, session.SessionError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
