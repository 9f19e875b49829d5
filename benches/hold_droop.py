"""Charge that the off sampling switches move between the top plates during a conversion.

The converter is run with a zero-volt probe between each switch cell and its plate, near midscale
with INP a little above and then a little below INN, so that the first decision goes either way.
The difference of the two probe charges from 1 ns after the sampling edge to DONE, over the charge
of one DAC step (VREF times a unit capacitor), is the droop in LSB at the comparator.
"""

import re
import sys

import numpy as np

import foysar_run as run
from foysar_run import BenchError

sys.path.insert(0, str(run.ROOT))
from tools import waveform  # noqa: E402

OFFSET_LSB = 0.3
UNIT = "w=2.3e-6 l=2.3e-6"


def probed_converter():
    """foysar with a zero-volt source between each switch cell and its top plate."""
    text = (run.ROOT / "spice" / "foysar.spice").read_text()
    body = text[text.index(".subckt foysar"):text.index(".ends") + len(".ends")]
    body = body.replace(".subckt foysar ", ".subckt foysar_probe ", 1)
    for side in "pn":
        pattern = rf"^(xsw{side} \S+ \S+ )TOP{side.upper()} "
        body, count = re.subn(pattern, rf"\g<1>SW{side.upper()} ", body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"foysar.spice has no single xsw{side} instance to probe")
        body = body.replace(".ends", f"vleak{side} SW{side.upper()} TOP{side.upper()} 0\n.ends", 1)
    return body


def unit_deck(corner, output):
    return "\n".join([
        "one dac unit",
        f".include {corner.header}",
        "vstep a 0 pwl(0 0 1n 1)",
        f"xunit a 0 cap_cmim {UNIT}",
        ".control",
        "tran 10p 2n",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {output} i(vstep)",
        ".endc",
        ".end",
        "",
    ])


def main():
    corner = run.Corner.from_environment()
    extra = probed_converter()
    decks = [(corner.folder / "unit" / "unit.sp", unit_deck(corner, corner.folder / "unit" / "waves.txt"))]
    # at reltol 1e-3 the probe charges carry integration error, 0.03 to 0.05 lsb on the schematic and
    # about 0.1 lsb on the extracted quantizer
    for name, offset in (("above", OFFSET_LSB), ("below", -OFFSET_LSB)):
        path = corner.folder / name / "droop.sp"
        text = run.converter_deck(
            corner, [offset * run.LSB], path.with_name("waves.txt"), f"hold droop, inp {name} inn",
            extra_save=("v.xadc.vleakp#branch", "v.xadc.vleakn#branch"), top="foysar_probe", extra=extra,
            option=run.TIGHT,
        )
        decks.append((path, text))
    run.run_decks(decks)

    unit = waveform.read(corner.folder / "unit" / "waves.txt")
    charge_per_volt = -np.trapezoid(unit["i(vstep)"], unit.time)
    if not charge_per_volt > 0:
        raise BenchError("the unit capacitor took no charge")
    step_charge = corner.vref * charge_per_volt
    print(f"unit_ff = {charge_per_volt * 1e15:.3f}")

    worst = 0.0
    for name in ("above", "below"):
        waves = waveform.read(corner.folder / name / "waves.txt")
        (code, decided), = run.read_codes(waves, [0], corner.vdd)
        if decided is None:
            raise BenchError(f"the conversion with inp {name} inn did not finish")
        start = run.sample_time(0) + 1e-9
        stop = run.sample_time(0) + decided
        leak = waves["v.xadc.vleakp#branch"] - waves["v.xadc.vleakn#branch"]
        charge = waveform.mean_over(waves.time, leak, start, stop) * (stop - start)
        droop = charge / step_charge
        print(f"droop_{name}_lsb = {droop:.4f}")
        print(f"code_{name} = {code}")
        worst = max(worst, abs(droop))
    print(f"droop_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError) as error:
        print(f"hold_droop: {error}", file=sys.stderr)
        sys.exit(1)
