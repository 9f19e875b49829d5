"""Converter runs for the command benches: decks, parallel ngspice jobs and code reading."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import settling, waveform  # noqa: E402

PERIOD = 100e-9
TRACK = 30e-9
EDGE = 200e-12
RAMP = 10e-9
RAMP_STEP = 0.5e-9
FIRST_RISE = 20e-9
LSB = 2.0 / 1024
OUTPUTS = [f"d{bit}" for bit in range(9, -1, -1)]
PLATES = ["v(xadc.topp)", "v(xadc.topn)"]
ENABLES = [f"v(xadc.xq.en{latch})" for latch in range(2, 11)]
SETTLE_SPACING = 100e-12

# settling runs: near both ends of the range and one inside, after the discarded first conversion
SETTLING_LEVELS = [0.0, 0.93, -0.93, 0.31]
LOOSE = ".option method=gear reltol=1e-3"
# a deck that stalls is run again with wider pivoting, which takes another path through the same
# circuit, and at reltol 1e-4 only if that stalls too
PIVOTED = ".option method=gear reltol=1e-3 pivrel=1e-2"
TIGHT = ".option method=gear reltol=1e-4"
TIGHT_PIVOTED = ".option method=gear reltol=1e-4 pivrel=1e-2"


# decks of this bench run that stalled and were run again, for its stalled_decks figure
STALLED = []


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    vref: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                vref=float(os.environ["SIGNOFF_VREF"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
            )
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def quantizer_node(corner, instance, node):
    """Name of a node inside one of the quantizer's cells, below the converter instance xadc. The
    extracted quantizer is flat and names it instance_node; the schematic keeps the cells as
    subcircuits and names it instance.node."""
    hierarchical = re.search(r"^\.subckt preamp ", corner.netlist.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    return f"xadc.xq.{instance}.{node}" if hierarchical else f"xadc.xq.{instance}_{node}"


def rise_time(period):
    return FIRST_RISE + period * PERIOD


def sample_time(period):
    """The sampling edge of a period: CLK falling through VDD/2."""
    return rise_time(period) + EDGE + TRACK + EDGE / 2


def levels_pwl(levels, sign):
    """One side of the differential input, a level for each period, changed early in each track phase."""
    points = [(0.0, 0.0), (RAMP, 0.5 + sign * levels[0] / 2)]
    for period, level in enumerate(levels):
        if period:
            start = rise_time(period) + 1e-9
            points.append((start, 0.5 + sign * levels[period - 1] / 2))
            points.append((start + 1e-9, 0.5 + sign * level / 2))
    return " ".join(f"{t:.6g} {v:.9g}" for t, v in points)


def ramp(level):
    """A straight ramp from 0 to level over RAMP, with a corner every RAMP_STEP.

    Each corner is a breakpoint that restarts the step control. Drawn as one segment, the ramp let
    the integrator take 125 ps steps while devices turned on, and every deck at slow and -40 C
    stalled at 6.26 ns ('Timestep too small ... trouble with node "vref"').
    """
    steps = round(RAMP / RAMP_STEP)
    return " ".join(f"{RAMP * k / steps:.6g} {level * k / steps:.6g}" for k in range(steps + 1))


def deck_head(corner, title, extra=""):
    """Title, models, cells and the converter's netlists, and the supplies behind their impedances.

    VREF ramps with VDD: held at 0 V while VDD ramped, the drivers' wells stalled the integrator
    near 5 ns with 'trouble with node vref'.
    """
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'quantizer.spice'}",
        f".include {ROOT / 'spice' / 'foysar.spice'}",
        extra,
        "",
        f"vvdd vdd 0 pwl({ramp(corner.vdd)})",
        f"vvref vref_source 0 pwl({ramp(corner.vref)})",
        "rref vref_source vref 50",
    ]


def clock_lines(corner, clock_high=TRACK):
    return [
        f"vclk clk_source 0 pulse(0 {corner.vdd} {FIRST_RISE:.6g} {EDGE:.6g} {EDGE:.6g} {clock_high:.6g} {PERIOD:.6g})",
        "rclk clk_source clk 50",
    ]


def deck_tail(saves, stop, output, option=LOOSE, step="1n", digits=9):
    return [
        "",
        option,
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"tran {step} {stop:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option numdgt={digits}",
        f"wrdata {output} " + " ".join(saves),
        "rusage tranpoints trantime",
        ".endc",
        ".end",
        "",
    ]


def converter_deck(corner, levels, output, title, stop=None, extra_save=(), clock_high=TRACK, top="foysar", extra="",
                   option=LOOSE):
    """A deck converting one differential level per period; levels[0] is discarded by the callers.

    top names the converter subckt and extra adds netlist text, for benches that probe a variant.
    """
    stop = stop if stop is not None else rise_time(len(levels)) + 1e-9
    saves = ["v(clk)", "v(done)"] + [f"v({name})" for name in OUTPUTS]
    saves += ["i(vvdd)", "i(vvref)"] + PLATES + ENABLES + list(extra_save)
    lines = deck_head(corner, title, extra) + clock_lines(corner, clock_high) + [
        f"vinp inp_source 0 pwl({levels_pwl(levels, +1)})",
        "rinp inp_source inp 100",
        f"vinn inn_source 0 pwl({levels_pwl(levels, -1)})",
        "rinn inn_source inn 100",
        "",
        "xadc inp inn clk vref " + " ".join(OUTPUTS) + f" done vdd 0 {top}",
    ]
    lines += [f"cload_{name} {name} 0 20f" for name in OUTPUTS + ["done"]]
    if option == LOOSE:
        lines += ["* reltol 1e-3: a whole typical staircase differed from reltol 1e-4 by one code at 3 of 64 levels (failure note on loose-tolerance codes)"]
    return "\n".join(lines + deck_tail(saves, stop, output, option))


def spiceinit():
    """ngspice start-up for a deck folder: the kit's compiled models, one thread, project-relative includes."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise BenchError(f"no compiled device models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {model}" for model in models]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    return "\n".join(lines) + "\n"


def workers():
    """Decks run at once: FOYSAR_WORKERS, or every core when a bench runs alone.

    signoff run already runs one bench per core, so make check sets FOYSAR_WORKERS=1.
    """
    value = os.environ.get("FOYSAR_WORKERS", "")
    if not value:
        return os.cpu_count() or 1
    try:
        count = int(value)
    except ValueError:
        raise BenchError(f"FOYSAR_WORKERS is not a count: {value!r}") from None
    if count < 1:
        raise BenchError(f"FOYSAR_WORKERS must be at least 1, not {count}")
    return count


def stall_time(log):
    """Time at which a run stopped with 'Timestep too small', or None if it did not."""
    for line in Path(log).read_text(errors="replace").splitlines():
        if "Timestep too small" in line:
            try:
                return float(line.split("time =")[1].split(",")[0])
            except (IndexError, ValueError):
                raise BenchError(f"{log}: unreadable stall line: {line.strip()}") from None
    return None


def fallback(deck):
    """The deck text with its option one step along LOOSE, PIVOTED, TIGHT, TIGHT_PIVOTED, or None
    after that. A deck that starts at TIGHT steps to TIGHT_PIVOTED only."""
    for option, next_option in ((LOOSE, PIVOTED), (PIVOTED, TIGHT), (TIGHT, TIGHT_PIVOTED)):
        if option + "\n" in deck:
            return deck.replace(option + "\n", next_option + "\n")
    return None


def run_decks(decks, resume=()):
    """Runs each (path, text) deck in its own ngspice process and folder, workers() at once.

    A deck whose path is in resume returns its partial log when it stalls, for the caller to go on
    from there; any other deck that stalls is run again.
    """
    init = spiceinit()

    def one(item):
        path, text = item
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        (path.parent / ".spiceinit").write_text(init)
        log = path.with_suffix(".log")
        with open(log, "w") as handle:
            result = subprocess.run(
                ["ngspice", "-b", str(path)],
                cwd=path.parent,
                stdout=handle,
                stderr=subprocess.STDOUT,
                env=dict(os.environ, OMP_NUM_THREADS="1"),
            )
        text = log.read_text(errors="replace")
        if "Timestep too small" in text:
            # stalls at node vref (failure note): each is counted and its log kept
            if path in resume:
                STALLED.append(path)
                return log
            again = fallback(path.read_text())
            if again is not None:
                number = len(list(path.parent.glob(f"{path.stem}.stalled*.log")))
                log.replace(path.with_suffix(f".stalled{number}.log"))
                STALLED.append(path)
                return one((path, again))
        if result.returncode != 0 or "simulation interrupted" in text or "\nError" in text:
            raise BenchError(f"ngspice failed on {path}, see {log}")
        return log

    with ThreadPoolExecutor(max_workers=max(1, min(workers(), len(decks)))) as pool:
        return list(pool.map(one, decks))


def cpu_minutes():
    """CPU time of every ngspice process this bench has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def run_statistics(log):
    """Time points and analysis seconds (elapsed, so shared cores stretch it) of a run, from ngspice's rusage lines."""
    points = cpu = None
    for line in Path(log).read_text(errors="replace").splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() == "Transient timepoints":
            points = int(value)
        elif name.strip() == "Transient analysis time":
            cpu = float(value)
    if points is None or cpu is None:
        raise BenchError(f"{log}: no rusage figures")
    return points, cpu


def read_codes(waves, periods, vdd):
    """Code and decision time of each period; an abandoned conversion reads as the pins show it."""
    time = waves.time
    done = waves["v(done)"]
    results = []
    for period in periods:
        start = sample_time(period)
        stop = rise_time(period + 1)
        edges = waveform.crossings(time, done, vdd / 2, "rise", start, stop)
        finished = len(edges) > 0
        when = edges[0] + 1e-9 if finished else stop - 0.3e-9
        code = 0
        for name in OUTPUTS:
            code = 2 * code + (waveform.value_at(time, waves[f"v({name})"], when) > vdd / 2)
        results.append((code, (edges[0] - start) if finished else None))
    return results


def supply_power(waves, corner, first_period, last_period):
    """Average power from VDD and VREF over whole periods, the reference counted at its source."""
    start, stop = rise_time(first_period), rise_time(last_period + 1)
    vdd_current = -waveform.mean_over(waves.time, waves["i(vvdd)"], start, stop)
    vref_current = -waveform.mean_over(waves.time, waves["i(vvref)"], start, stop)
    return corner.vdd * vdd_current + corner.vref * vref_current


def settle_errors(waves, periods, vdd):
    """Differential top-plate settling error in LSB at each enable of latches 2 to 10, as (latch,
    error) pairs, and the number of tails that were not exponential.

    The preamplifier kicks the plates once it integrates, so the settled level is extrapolated
    from the tail before the enable, while the preamplifier is still in reset.
    """
    time = waves.time
    difference = (waves[PLATES[0]] - waves[PLATES[1]]) / LSB
    errors, irregular = [], 0
    for period in periods:
        start, stop = sample_time(period), rise_time(period + 1)
        for latch in range(2, 11):
            fired = waveform.crossings(time, waves[f"v(xadc.xq.en{latch})"], vdd / 2, "rise", start, stop)
            if not len(fired):
                break
            error, exponential = settling.tail_error(time, difference, float(fired[0]), SETTLE_SPACING)
            errors.append((latch, error))
            irregular += not exponential
    return errors, irregular
