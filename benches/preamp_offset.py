"""Offset shared by all ten latches, from each preamplifier device's threshold sensitivity.

Each mismatch the kit draws is applied at one sigma, both ways, to one device in a copy of the
preamplifier, and the threshold of latch 1 (0.5 V common mode) or latch 10 (0.02 V) is bisected
by direct decisions. A threshold offset is a source in series with the gate; a length offset
changes that device's l. The input pair's gates are the top plates, so a threshold offset there
moves every threshold by exactly as much. The resets, the tail and the equaliser are off or common
to both outputs while the stage integrates, and add no offset of their own.

Each shift is doubled in power for the pair and added in quadrature, together with the latches'
own offsets divided as the latch_division bench measured.
"""

import math
import os
import re
import sys
from pathlib import Path

import foysar_run as run
import quantizer_decisions as quantizer
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import offset, search, waveform  # noqa: E402

RESOLUTION_LSB = 0.06
CASES = ((1, 0.5), (10, 0.02))
BRACKET_LSB = 10.0
MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# (device, kind, mismatch) searched at every latch; length offsets only at latch 1, where decisions are cheap
SOURCES = (("XMP1", "pmos", "dl"), ("XMC1", "nmos", "delvto"), ("XMC1", "nmos", "dl"))
LATCH10_SOURCES = (("XMC1", "nmos", "delvto"),)

# the latch's own offset reaches the input divided at least this far (latch_division, fast corner)
LATCH_DIVISION = 1000.0


def kit_parameter(kind, name):
    """One of the kit's mismatch parameters for sg13_lv_nmos or _pmos (delvto in V um, dl in m)."""
    try:
        text = MISMATCH.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's mismatch parameters: {error}") from None
    match = re.search(rf"sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text)
    if not match:
        raise BenchError(f"no {name} mismatch parameter for {kind} in {MISMATCH}")
    return float(match.group(1))


def device_size(netlist, cell, device):
    body = quantizer.subckt(netlist, cell)
    match = re.search(rf"^{device} .* w=(\S+?)u l=(\S+?)u ng=\S+ m=(\S+)", body, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"no size for {device} in {cell}")
    width, length, multiplier = (float(value) for value in match.groups())
    return width * 1e-6, length * 1e-6, multiplier


def threshold_sigma(netlist, cell, device, kind):
    return offset.pelgrom_sigma(kit_parameter(kind, "delvto"), *device_size(netlist, cell, device))


def shift(corner, netlist, latch, common_mode, device, kind, mismatch):
    """Threshold shift for one sigma of one device's mismatch, from thresholds at +sigma and -sigma."""
    sigma = threshold_sigma(netlist, "preamp", device, kind) if mismatch == "delvto" else kit_parameter(kind, "dl")
    levels = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        variant = f"preamp_{name}"
        if mismatch == "delvto":
            cell = quantizer.gate_offset_variant(netlist, "preamp", device, sign * sigma, variant)
        else:
            cell = quantizer.length_variant(netlist, "preamp", device, sign * sigma, variant)
        extra = "\n".join([cell, quantizer.quantizer_variant(preamp=variant)])
        levels[name] = quantizer.threshold(
            corner, f"latch{latch}_{device.lower()}_{mismatch}_{name}", latch, common_mode,
            -BRACKET_LSB * run.LSB, BRACKET_LSB * run.LSB, RESOLUTION_LSB * run.LSB, extra, top="quantizer_variant",
        )
    return offset.sensitivity(sigma, levels["plus"], levels["minus"]) * sigma


def main():
    corner = run.Corner.from_environment()
    netlist = corner.netlist.read_text()
    latches = [word for word in sys.argv[1:] if not word.upper().startswith("XM")]
    devices = [word.upper() for word in sys.argv[1:] if word.upper().startswith("XM")]
    cases = [case for case in CASES if not latches or str(case[0]) in latches]
    if not cases:
        raise BenchError(f"no latch among {latches}; the cases are latches 1 and 10")

    input_pair = math.sqrt(2) * threshold_sigma(netlist, "preamp", "XMP1", "pmos")
    latch_pair = math.sqrt(2) * threshold_sigma(netlist, "latch", "XMI1", "nmos")
    print(f"sigma_input_pair_mv = {input_pair * 1e3:.3f}")
    print(f"sigma_latch_pair_mv = {latch_pair * 1e3:.3f}")

    shifts = {}
    for latch, common_mode in cases:
        terms = [(1.0, input_pair), (1 / LATCH_DIVISION, latch_pair)]
        for device, kind, mismatch in (SOURCES if latch == 1 else LATCH10_SOURCES):
            if devices and device not in devices:
                continue
            one = shift(corner, netlist, latch, common_mode, device, kind, mismatch)
            shifts[latch, device, mismatch] = one
            print(f"shift_latch{latch}_{device.lower()}_{mismatch}_mv = {one * 1e3:+.4f}")
            terms.append((math.sqrt(2), abs(one)))
        print(f"offset_sigma_latch{latch}_lsb = {offset.combined_sigma(terms) / run.LSB:.4f}")

    # the ten latches decide between the two common modes; length terms are taken from latch 1
    if len(cases) == len(CASES) and not devices:
        terms = [(1.0, input_pair), (1 / LATCH_DIVISION / math.sqrt(10), latch_pair)]
        terms.append((math.sqrt(2), abs(shifts[1, "XMC1", "delvto"] + shifts[10, "XMC1", "delvto"]) / 2))
        for (latch, _, mismatch), value in shifts.items():
            if latch == 1 and mismatch == "dl":
                terms.append((math.sqrt(2), abs(value)))
        print(f"offset_sigma_lsb = {offset.combined_sigma(terms) / run.LSB:.4f}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, search.SearchError, offset.OffsetError) as error:
        print(f"preamp_offset: {error}", file=sys.stderr)
        sys.exit(1)
