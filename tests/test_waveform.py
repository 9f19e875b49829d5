import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tools import waveform  # noqa: E402
import foysar_run  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(path, time, **columns):
    names = ["time"] + [f"v({name})" for name in columns]
    rows = np.column_stack([time] + list(columns.values()))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_rising_and_falling_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waveform.crossings(time, values, 0.25, "rise") == pytest.approx([0.25])
    assert waveform.crossings(time, values, 0.25, "fall") == pytest.approx([2.75])
    assert len(waveform.crossings(time, values, 0.25, "rise", start=0.5)) == 0


def test_mean_over_a_known_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = 2.0 * time
    assert waveform.mean_over(time, values, 1.0, 3.0) == pytest.approx(4.0)
    assert waveform.mean_over(time, values, 0.5, 1.5) == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_short_row.txt", "waves_no_time.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / name)


def test_value_outside_the_record_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_codes_read_after_done(tmp_path):
    # period 1 finishes at 30 ns after sampling with code 0b1000000001 (513); period 2 never finishes
    vdd = 1.2
    time = np.linspace(0, foysar_run.rise_time(3), 30001)
    done = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in foysar_run.OUTPUTS}
    finish = foysar_run.sample_time(1) + 30e-9
    window = (time > finish) & (time < foysar_run.rise_time(2))
    done[window] = vdd
    bits["d9"][window] = vdd
    bits["d0"][window] = vdd
    late = (time > foysar_run.sample_time(2) + 5e-9) & (time < foysar_run.rise_time(3))
    bits["d8"][late] = vdd
    write(tmp_path / "w.txt", time, clk=np.zeros_like(time), done=done, **bits)
    waves = waveform.read(tmp_path / "w.txt")
    (code1, time1), (code2, time2) = foysar_run.read_codes(waves, [1, 2], vdd)
    assert code1 == 513
    assert time1 == pytest.approx(30e-9, abs=0.2e-9)
    assert code2 == 256
    assert time2 is None


def test_power_counts_both_supplies_with_sign():
    corner = foysar_run.Corner("typical", 1.2, 1.0, 27.0, Path("h"), Path("n"), Path("."))
    time = np.linspace(0, foysar_run.rise_time(3), 3001)

    # the sources deliver 100 uA from VDD and 20 uA from VREF (ngspice gives negative branch currents)
    currents = {"i(vvdd)": np.full_like(time, -100e-6), "i(vvref)": np.full_like(time, -20e-6)}
    power = foysar_run.supply_power(waveform.Waveforms(time, currents), corner, 1, 2)
    assert power == pytest.approx(1.2 * 100e-6 + 1.0 * 20e-6)
