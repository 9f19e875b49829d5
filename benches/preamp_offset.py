"""Offset shared by all ten latches, from each preamplifier device's threshold sensitivity.

A source of +5 mV and then -5 mV is put in series with the gate of one cross-pair device in a
copy of the preamplifier, and the thresholds of latch 1 (0.5 V common mode) and latch 10 (0.02 V)
are bisected by direct decisions. The input pair's gates are the top plates, so an offset there
moves every threshold by exactly as much. The resets, the tail and the equaliser are off or common
to both outputs while the stage integrates, and add no offset of their own.

Each sensitivity times the kit's Pelgrom sigma of its pair gives the offset sigma, together with
the latches' own offsets divided as measured by the latch_division bench.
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

INJECTED = 0.005
RESOLUTION_LSB = 0.03
CASES = ((1, 0.5), (10, 0.02))
BRACKET_LSB = 8.0
MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# the latch's own offset reaches the input divided at least this far (latch_division, fast corner)
LATCH_DIVISION = 13.0


def kit_coefficient(kind):
    """The kit's threshold mismatch coefficient in V um for sg13_lv_nmos or _pmos."""
    try:
        text = MISMATCH.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's mismatch parameters: {error}") from None
    match = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text)
    if not match:
        raise BenchError(f"no threshold mismatch coefficient for {kind} in {MISMATCH}")
    return float(match.group(1))


def device_sigma(netlist, cell, device, kind):
    body = quantizer.subckt(netlist, cell)
    match = re.search(rf"^{device} .* w=(\S+?)u l=(\S+?)u ng=\S+ m=(\S+)", body, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"no size for {device} in {cell}")
    width, length, multiplier = (float(value) for value in match.groups())
    return offset.pelgrom_sigma(kit_coefficient(kind), width * 1e-6, length * 1e-6, multiplier)


def main():
    corner = run.Corner.from_environment()
    netlist = corner.netlist.read_text()

    # pair sigmas: two independent devices
    input_pair = math.sqrt(2) * device_sigma(netlist, "preamp", "XMP1", "pmos")
    cross_pair = math.sqrt(2) * device_sigma(netlist, "preamp", "XMC1", "nmos")
    latch_pair = math.sqrt(2) * device_sigma(netlist, "latch", "XMI1", "nmos")
    print(f"sigma_input_pair_mv = {input_pair * 1e3:.3f}")
    print(f"sigma_cross_pair_mv = {cross_pair * 1e3:.3f}")
    print(f"sigma_latch_pair_mv = {latch_pair * 1e3:.3f}")

    sensitivities = []
    for latch, common_mode in CASES:
        levels = {}
        for sign, name in ((1, "plus"), (-1, "minus")):
            variant = f"preamp_{name}"
            extra = "\n".join([
                quantizer.gate_offset_variant(netlist, "preamp", "XMC1", sign * INJECTED, variant),
                quantizer.quantizer_variant(preamp=variant),
            ])
            levels[name] = quantizer.threshold(
                corner, f"latch{latch}_{name}", latch, common_mode, -BRACKET_LSB * run.LSB,
                BRACKET_LSB * run.LSB, RESOLUTION_LSB * run.LSB, extra, top="quantizer_variant",
            )
            print(f"threshold_latch{latch}_{name}_lsb = {levels[name] / run.LSB:.4f}")
        gain = offset.sensitivity(INJECTED, levels["plus"], levels["minus"])
        sensitivities.append(gain)
        print(f"cross_pair_sensitivity_latch{latch} = {gain:.4f}")

        sigma = offset.combined_sigma([(1.0, input_pair), (gain, cross_pair), (1 / LATCH_DIVISION, latch_pair)])
        print(f"offset_sigma_latch{latch}_lsb = {sigma / run.LSB:.4f}")

    # the ten latches decide between the two common modes; their own offsets average over ten
    shared = sum(sensitivities) / len(sensitivities)
    terms = [(1.0, input_pair), (shared, cross_pair), (1 / LATCH_DIVISION / math.sqrt(10), latch_pair)]
    print(f"offset_sigma_lsb = {offset.combined_sigma(terms) / run.LSB:.4f}")
    print(f"cpu_min = {run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, search.SearchError, offset.OffsetError) as error:
        print(f"preamp_offset: {error}", file=sys.stderr)
        sys.exit(1)
