"""Charge taken by each top plate against its voltage while tracking, and the third harmonic it gives.

The converter tracks with CLK held high while INP sweeps from 0 to 1 V and INN from 1 to 0 V. The
current through a zero-volt probe between each switch cell and its plate, integrated, is the
plate's charge: DAC units, preamplifier gates, the dummy switch and wiring together. Its odd
nonlinearity about 0.5 V sets the distortion of a -0.5 dBFS sine.
"""

import sys

import numpy as np

import foysar_run as run
from foysar_run import BenchError
from hold_droop import probed_converter

sys.path.insert(0, str(run.ROOT))
from tools import charge, waveform  # noqa: E402

SWEEP_START = 40e-9
SWEEP = 200e-9
AMPLITUDE = 0.944


def sweep_deck(corner, output):
    end = SWEEP_START + SWEEP
    saves = ["v(xadc.topp)", "v(xadc.topn)", "v.xadc.vleakp#branch", "v.xadc.vleakn#branch"]
    lines = run.deck_head(corner, "top-plate charge while tracking", probed_converter()) + [
        f"vclk clk_source 0 pwl(0 0 {run.FIRST_RISE:.6g} 0 {run.FIRST_RISE + run.EDGE:.6g} {corner.vdd})",
        "rclk clk_source clk 50",
        f"vinp inp_source 0 pwl(0 0 {SWEEP_START:.6g} 0 {end:.6g} 1)",
        "rinp inp_source inp 100",
        f"vinn inn_source 0 pwl(0 0 {run.RAMP:.6g} 1 {SWEEP_START:.6g} 1 {end:.6g} 0)",
        "rinn inn_source inn 100",
        "xadc inp inn clk vref " + " ".join(run.OUTPUTS) + " done vdd 0 foysar_probe",
        *[f"cload_{name} {name} 0 20f" for name in run.OUTPUTS + ["done"]],
    ]
    return "\n".join(lines + run.deck_tail(saves, end, output, ".option method=gear reltol=1e-5", "0.2n", 12))


def main():
    corner = run.Corner.from_environment()
    path = corner.folder / "sweep" / "sweep.sp"
    run.run_decks([(path, sweep_deck(corner, path.with_name("waves.txt")))])
    waves = waveform.read(path.with_name("waves.txt"))

    sweeping = waves.time >= SWEEP_START
    time = waves.time[sweeping]
    sides = {}
    for side in "pn":
        current = waves[f"v.xadc.vleak{side}#branch"][sweeping]
        plate = waves[f"v(xadc.top{side})"][sweeping]
        stored = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2)))
        sides[side] = charge.odd_coefficients(plate, stored, 0.5, AMPLITUDE / 2)
        c1, c3 = sides[side]
        print(f"c_plate_{side}_ff = {c1 * 1e15:.2f}")
        print(f"c3_{side}_ff_per_v2 = {c3 * 1e15:.4f}")
    if sides["p"][0] <= 0 or sides["n"][0] <= 0:
        raise BenchError("a plate took charge against its voltage")
    print(f"hd3_dbc = {charge.differential_hd3_dbc(sides['p'], sides['n'], AMPLITUDE):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, charge.ChargeError) as error:
        print(f"topplate_charge: {error}", file=sys.stderr)
        sys.exit(1)
