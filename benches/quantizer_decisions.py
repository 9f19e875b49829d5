"""Direct decisions of one latch of the quantizer, on a held input, for threshold searches.

Variants of the cells (an offset source in series with one gate) are built here from the
netlist that signoff supplies, never in the product.
"""

import re
import sys

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import search, waveform  # noqa: E402

START = 30.5e-9
TRACK_END = 30e-9


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subckt {name} in the netlist")
    return match.group(0)


def gate_offset_variant(text, cell, device, offset, new_name):
    """A copy of a cell with a source of `offset` volts in series with one device's gate."""
    body = subckt(text, cell).replace(f".subckt {cell} ", f".subckt {new_name} ", 1)
    pattern = rf"^({device} \S+ )(\S+)( .*)$"
    match = re.search(pattern, body, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"no device {device} in {cell}")
    gate = match.group(2)
    inner = f"{gate}_{device.lower()}_offset"
    body = body[:match.start()] + match.group(1) + inner + match.group(3) + body[match.end():]
    return body.replace(".ends", f"v{device.lower()}_offset {inner} {gate} {offset:.9g}\n.ends", 1)


def length_variant(text, cell, device, delta, new_name):
    """A copy of a cell with one device's channel length changed by `delta` metres."""
    body = subckt(text, cell).replace(f".subckt {cell} ", f".subckt {new_name} ", 1)
    pattern = rf"^({device} .* l=)(\S+?)u( .*)$"
    match = re.search(pattern, body, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"no device {device} with a length in um in {cell}")
    length = float(match.group(2)) + delta * 1e6
    if not length > 0:
        raise BenchError(f"{device} would have a length of {length:g} um")
    return body[:match.start()] + f"{match.group(1)}{length:.6g}u{match.group(3)}" + body[match.end():]


def quantizer_variant(preamp=None, latch10=None):
    """The quantizer with its preamplifier or its tenth latch swapped for named variants."""
    text = (run.ROOT / "spice" / "quantizer.spice").read_text()
    body = subckt(text, "quantizer").replace(".subckt quantizer ", ".subckt quantizer_variant ", 1)
    if preamp:
        body, count = re.subn(r"^(xpre TOPP TOPN START IDLE XP XN VDD VSS) preamp$", rf"\1 {preamp}", body,
                              flags=re.MULTILINE)
        if count != 1:
            raise BenchError("quantizer.spice has no single xpre instance")
    if latch10:
        body, count = re.subn(r"^(xl10 .* VDD VSS) latch$", rf"\1 {latch10}", body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError("quantizer.spice has no single xl10 instance")
    return body


def decision_deck(corner, latch, level, common_mode, output, extra="", top="quantizer"):
    """One conversion on a held differential level; the run stops once latch `latch` has decided."""
    stop = START + (12e-9 if latch == 1 else 65e-9)
    vdd = corner.vdd
    pin = f"d{10 - latch}"
    lines = [
        f"latch {latch} decision, {level * 1e3:+.5f} mV at {common_mode:.3f} V",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {run.ROOT / 'spice' / 'quantizer.spice'}",
        extra,
        "",
        f"vvdd vdd 0 pwl(0 0 1n {vdd})",
        f"vvref vref_source 0 {corner.vref}",
        "rvref vref_source vref 50",
        f"vrst rst_source 0 pwl(0 0 1n {vdd} {TRACK_END:.6g} {vdd} {TRACK_END + 0.2e-9:.6g} 0)",
        "rrst rst_source rst 50",
        f"vstart start_source 0 pwl(0 0 {START:.6g} 0 {START + 0.2e-9:.6g} {vdd})",
        "rstart start_source start 50",
        f"vinp inp_source 0 pwl(0 0 2n {common_mode + level / 2:.9g})",
        f"vinn inn_source 0 pwl(0 0 2n {common_mode - level / 2:.9g})",
        "rinp inp_source topp 100",
        "rinn inn_source topn 100",
        "",
        "* top-plate stand-in, 4 pF a side",
    ]
    for side in ("p", "n"):
        lines += [f"xc{side}{index} top{side} 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1" for index in range(1, 5)]
    lines += [
        "",
        "xq topp topn rst start " + " ".join(f"p{k} n{k}" for k in range(1, 10))
        + f" d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 {top}",
        "",
        "* dac drivers, each on a slice of bottom plate, and pin loads",
    ]
    for k in range(1, 10):
        for side in ("p", "n"):
            lines += [f"xd{side}{k} {side}{k} b{side}{k} vref 0 driver",
                      f"xb{side}{k} b{side}{k} 0 cap_cmim w=8e-6 l=8e-6 m=1"]
    lines += [f"xl{name} {name} 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1"
              for name in ["d9", "d8", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "done"]]
    lines += [
        run.TIGHT,
        ".control",
        "set num_threads=1",
        f"save {pin} xq.rdyb{latch}",
        f"tran 0.1n {stop:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {output} {pin} xq.rdyb{latch}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def decisions(corner, name, latch, common_mode, levels, extra="", top="quantizer"):
    """1 where latch `latch` found TOPP above TOPN, for each level; a missing decision is an error."""
    decks = []
    for index, level in enumerate(levels):
        path = corner.folder / name / f"{index:03d}_{level * 1e6:+.1f}uv" / "decide.sp"
        decks.append((path, decision_deck(corner, latch, level, common_mode, path.with_name("waves.txt"),
                                          extra, top)))
    run.run_decks(decks)
    results = []
    for path, _ in decks:
        waves = waveform.read(path.with_name("waves.txt"))
        if not len(waveform.crossings(waves.time, waves[f"xq.rdyb{latch}"], corner.vdd / 2, "fall", START)):
            raise BenchError(f"latch {latch} did not decide in {path}")
        results.append(int(waves[f"d{10 - latch}"][-1] > corner.vdd / 2))
    return results


def threshold(corner, name, latch, common_mode, low, high, resolution, extra="", top="quantizer"):
    """Differential input at which latch `latch` changes its decision, in volts."""
    rounds = [0]

    def decide_many(levels):
        rounds[0] += 1
        return decisions(corner, f"{name}/round{rounds[0]}", latch, common_mode, levels, extra, top)

    # plain bisection when decks run one at a time, the fewest decks; else a round fills the cores
    return search.parallel_bisect(decide_many, low, high, resolution, run.workers(), max_rounds=16)
