import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import foysar_run as run  # noqa: E402
import mismatch  # noqa: E402
from foysar_run import BenchError  # noqa: E402
from tools import waveform  # noqa: E402

VDD = 1.2
NAMES = [line.split()[0] for line in mismatch.converter_instances()]


def test_converter_instances_keep_the_netlist_order():
    assert NAMES[:11] == ["xclk", "xclk_w", "xswp", "xswp_w", "xswn", "xswn_w",
                          "xdacp", "xdacp_w", "xdacn", "xdacn_w", "xq"]
    assert NAMES[11:15] == ["xdrvp8", "xdrvp8_w", "xdrvn8", "xdrvn8_w"]
    assert NAMES[-2:] == ["xdrvn0", "xdrvn0_w"]
    quantizer = mismatch.converter_instances()[10].split()
    assert len(quantizer) == 2 + mismatch.QUANTIZER_NODES and quantizer[-4:] == ["DONE", "VDD", "VSS", "quantizer"]


SMALL = """* comment
.subckt foysar A B
x1 A B cell
* inside
x2 A
+ B cell
.ends
x3 A B cell
"""


def test_continuation_lines_are_joined(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text(SMALL)
    assert mismatch.converter_instances(path) == ["x1 A B cell", "x2 A B cell"]


@pytest.mark.parametrize("text", [
    SMALL.replace(".ends\n", ""),
    SMALL.replace(".subckt foysar", ".subckt other"),
    ".subckt foysar A B\n+ B cell\n.ends\n",
    ""])
def test_garbled_converter_netlist_fails(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(BenchError):
        mismatch.converter_instances(path)


def test_missing_converter_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.converter_instances(tmp_path / "none.spice")


def driver_inputs(lines):
    return {line.split()[0]: line.split()[1] for line in lines if line.startswith("xdrv")}


def test_drivers_are_wired_for_common_mode_steps():
    inputs = driver_inputs(mismatch.wire_for_steps(mismatch.converter_instances()))
    assert inputs["xdrvp8"] == inputs["xdrvn8_w"] == "VSS"
    # decision 1 lowers bit 7 on both sides, decision 8 bit 0
    assert inputs["xdrvp7"] == inputs["xdrvn7"] == inputs["xdrvn7_w"] == "STEP1"
    assert inputs["xdrvp0"] == inputs["xdrvn0"] == "STEP8"
    assert inputs["xdrvp5"] == "STEP3"
    assert len(inputs) == 36


def test_other_instances_are_untouched():
    instances = mismatch.converter_instances()
    rewired = mismatch.wire_for_steps(instances)
    for before, after in zip(instances, rewired):
        if not before.startswith("xdrv"):
            assert before.split() == after.split()
        else:
            assert before.split()[2:] == after.split()[2:]


def test_missing_driver_fails():
    instances = [line for line in mismatch.converter_instances() if not line.startswith("xdrvn3_w ")]
    with pytest.raises(BenchError, match="xdrvn3_w"):
        mismatch.wire_for_steps(instances)


def test_changed_quantizer_ports_fail():
    instances = [line.replace(" DONE ", " ") if line.startswith("xq ") else line for line in mismatch.converter_instances()]
    with pytest.raises(BenchError):
        mismatch.wire_for_steps(instances)


def test_harness_keeps_the_converter_first_and_in_order():
    names = [line.split()[0] for line in mismatch.harness().splitlines()[1:] if line and not line.startswith(".")]
    assert names[:len(NAMES)] == NAMES
    added = names[len(NAMES):]
    assert added[0] == "xmnor1a" and all(name.startswith(("xmnor", "xminv", "xmsteer", "xcsteer")) for name in added)


def test_bench_devices_have_junctions_and_no_multiplier():
    for line in mismatch.harness().splitlines():
        if "sg13_lv_" in line:
            for key in ("as=", "ad=", "ps=", "pd="):
                assert key in line
            assert " m=1 " in line + " "


def test_steering_capacitance_is_the_same_on_both_plates():
    lines = mismatch.harness().splitlines()
    plates = [line.split()[1] for line in lines if line.startswith("xcsteer")]
    sizes = {re.search(r"w=(\S+)", line).group(1) for line in lines if line.startswith("xcsteer")}
    assert plates.count("TOPP") == plates.count("TOPN") == mismatch.LATCHES - 1
    assert len(sizes) == 1


def test_mosfet_junctions():
    line = mismatch.mosfet("xm", "d", "g", "s", "b", "nmos", 2e-6)
    assert line == ("xm d g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u")


def test_cap_side_moves_the_plate_by_the_step():
    unit = mismatch.AREA_F_PER_M2 * mismatch.UNIT_SIDE ** 2 + 4 * mismatch.EDGE_F_PER_M * mismatch.UNIT_SIDE
    side = mismatch.cap_side(2.0)
    capacitance = mismatch.AREA_F_PER_M2 * side ** 2 + 4 * mismatch.EDGE_F_PER_M * side
    assert capacitance / unit * mismatch.LSB_PER_UNIT == pytest.approx(2.0, rel=1e-9)


def test_steering_reaches_each_probe_within_range():
    probes = [1.0, 1.5, 1.2, 1.2, 0.4, 0.9, 0.9, 1.0, 1.1, 0.95]
    steps = mismatch.steering(probes)
    assert steps == pytest.approx([0.5, -0.3, 0.0, -0.8, 0.5, 0.0, 0.1, 0.1, -0.15])
    assert np.cumsum([probes[0]] + steps) == pytest.approx(probes)


def test_steering_is_cut_at_its_range_and_aims_from_where_it_landed():
    steps = mismatch.steering([0.0, 3.0, 3.0, -2.0])
    limit = mismatch.STEER_MAX_LSB
    assert steps == pytest.approx([limit, min(limit, 3.0 - limit), -limit])


def test_supply_levels_sign_and_size():
    (up, down, none) = mismatch.supply_levels([0.6, -0.3, 0.0])
    low, per_volt = mismatch.STEER_LOW, mismatch.LSB_PER_VOLT
    # a positive step lowers TOPN, so the TOPN capacitor's supply is raised
    assert up == pytest.approx((low, low + 0.6 / per_volt))
    assert down == pytest.approx((low + 0.3 / per_volt, low))
    assert none == pytest.approx((low, low))


@pytest.mark.parametrize("step", [mismatch.STEER_MAX_LSB * 1.01, -mismatch.STEER_MAX_LSB * 1.5])
def test_step_beyond_range_fails(step):
    with pytest.raises(BenchError):
        mismatch.supply_levels([0.0, step])


def test_supplies_stay_within_the_rails():
    for topp, topn in mismatch.supply_levels([mismatch.STEER_MAX_LSB, -mismatch.STEER_MAX_LSB]):
        assert 0.4 <= topp <= 1.08 and 0.4 <= topn <= 1.08


def test_source_values_name_every_source_of_the_deck():
    corner = run.Corner("typical", VDD, 1.0, 27, Path("h.spice"), Path("n.spice"), Path("."))
    deck = mismatch.round_deck(corner, 1.5, [0.5] * 9, Path("w.txt"))
    values = mismatch.source_values(1.5, [0.5] * 9)
    assert len(values) == 2 + 18
    for name, points in values.items():
        assert f"\n{name} " in deck and f"pwl({points})" in deck
    assert values["vinp"] == f"0 0 {run.RAMP:.6g} {0.5 + 1.5 * run.LSB / 2:.9g}"
    assert values["vinn"] == f"0 0 {run.RAMP:.6g} {0.5 - 1.5 * run.LSB / 2:.9g}"


def test_round_deck_stops_at_done_only_when_asked():
    corner = run.Corner("typical", VDD, 1.0, 27, Path("h.spice"), Path("n.spice"), Path("."))
    plain = mismatch.round_deck(corner, 0.0, [0.0] * 9, Path("w.txt"))
    stopped = mismatch.round_deck(corner, 0.0, [0.0] * 9, Path("w.txt"), stop_at_done=True)
    assert "stop when" not in plain
    # a time condition would put a breakpoint into the analysis
    assert "stop when time" not in stopped and "\nvtimer timer 0 pwl(0 0 1 1)\n" in stopped
    assert f"tran 1n {run.rise_time(1) - 1e-9:.6g}" in plain
    assert stopped.index(".control") < stopped.index("stop when v(timer) > 5.03e-08 when v(xsteps.done) > 0.6") < stopped.index("tran ")


def test_guess_deck_stops_at_done():
    corner = run.Corner("typical", VDD, 1.0, 27, Path("h.spice"), Path("n.spice"), Path("."))
    deck = mismatch.guess_deck(corner, Path("guess/guess.sp"))
    assert deck.index(".control\nstop when v(timer) > 5.03e-08 when v(done) > 0.6\n") < deck.index("tran ")


ENABLES = [52e-9 + 3e-9 * latch for latch in range(mismatch.LATCHES)]


def synthetic_round(decisions, end_level=None, done=VDD, skip_enable=None):
    """Plates whose difference is 0.1 LSB times the nanoseconds since 50 ns, each enable rising at
    its own time, and each latch's output at its decision."""
    time = np.linspace(0, 85e-9, 8501)
    columns = {}
    difference = np.where(time > 50e-9, (time - 50e-9) * 1e9 * 0.1 * run.LSB, 0.0)
    columns["v(xsteps.topp)"] = 0.5 + difference / 2
    columns["v(xsteps.topn)"] = 0.5 - difference / 2
    columns["v(xsteps.done)"] = np.where(time > 84e-9, done, 0.0)
    for latch, (edge, decision) in enumerate(zip(ENABLES, decisions), 1):
        enable = np.where((time > edge) & (latch != skip_enable), VDD, 0.0)
        # an enable that pulsed at power-up, before sampling, must be ignored
        enable[(time > 5e-9) & (time < 6e-9)] = VDD
        columns[mismatch.enable_node(latch)] = enable
        level = VDD * decision if end_level is None or latch != mismatch.LATCHES else end_level
        columns[mismatch.decision_node(latch)] = np.where(time > edge + 1e-9, level, 0.0)
    return waveform.Waveforms(time, columns)


def test_read_round_known_answer():
    decisions = [1, 0, 0, 1, 1, 0, 1, 0, 0, 1]
    seen, read = mismatch.read_round(synthetic_round(decisions), VDD)
    assert read == decisions
    expected = [(edge - 50e-9) * 1e9 * 0.1 for edge in ENABLES]
    # each enable is read halfway between two points of the 10 ps grid
    assert seen == pytest.approx(expected, abs=1e-3)


def test_read_round_not_over_fails():
    with pytest.raises(BenchError, match="not over"):
        mismatch.read_round(synthetic_round([1] * 10, done=0.0), VDD)


def test_read_round_undecided_latch_fails():
    with pytest.raises(BenchError, match="latch 10"):
        mismatch.read_round(synthetic_round([1] * 10, end_level=0.55), VDD)


def test_read_round_missing_enable_fails():
    with pytest.raises(BenchError, match="latch 4"):
        mismatch.read_round(synthetic_round([1] * 10, skip_enable=4), VDD)


def test_read_round_missing_vector_fails():
    waves = synthetic_round([1] * 10)
    del waves.columns["v(xsteps.topn)"]
    with pytest.raises(waveform.WaveformError):
        mismatch.read_round(waves, VDD)


def guess_waves(code, done=VDD, stuck=None):
    time = np.array([0.0, 80e-9])
    columns = {"v(done)": np.array([0.0, done])}
    for index, name in enumerate(run.OUTPUTS):
        bit = (code >> (9 - index)) & 1
        columns[f"v({name})"] = np.array([0.0, stuck if name == "d4" and stuck is not None else VDD * bit])
    return waveform.Waveforms(time, columns)


def test_read_guess_known_answer():
    # d9 is the most significant bit: 0b1000000101 = 517
    assert mismatch.read_guess(guess_waves(517), VDD) == pytest.approx(511.5 - 517)
    assert mismatch.read_guess(guess_waves(508), VDD) == pytest.approx(3.5)


def test_read_guess_unfinished_or_undecided_fails():
    with pytest.raises(BenchError):
        mismatch.read_guess(guess_waves(517, done=0.1), VDD)
    with pytest.raises(BenchError, match="d4"):
        mismatch.read_guess(guess_waves(517, stuck=0.7), VDD)
