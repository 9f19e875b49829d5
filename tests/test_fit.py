import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 2.0 / 1024


def staircase(levels, gain=1.0):
    inputs = np.linspace(-0.95, 0.95, levels)
    return inputs, gain * (511.5 + inputs / LSB)


@pytest.mark.parametrize("position", [0, 100, 255])
@pytest.mark.parametrize("error", [1.5, -1.5])
def test_one_level_off(position, error):
    inputs, codes = staircase(256)
    codes[position] += error
    result = fit.fit_line(inputs, codes)
    assert result.error_lsb == pytest.approx(1.5, abs=0.05)
    assert result.worst_index == position


def test_end_level_pulls_the_line_by_its_leverage():
    # with 64 levels the fitted line moves toward an end outlier by its leverage
    inputs, codes = staircase(64)
    codes[-1] += 1.5
    spread = inputs - inputs.mean()
    leverage = 1 / 64 + spread[-1] ** 2 / np.dot(spread, spread)
    assert fit.fit_line(inputs, codes).error_lsb == pytest.approx(1.5 * (1 - leverage), rel=1e-9)


def test_gain_error_alone_is_no_error():
    inputs, codes = staircase(64)
    single = fit.fit_line(inputs, codes)
    double = fit.fit_line(inputs, 2 * codes)
    assert double.error_lsb < 1e-9
    assert single.gain == pytest.approx(1 / LSB, rel=1e-9)
    assert double.gain == pytest.approx(2 / LSB, rel=1e-9)
    assert double.offset == pytest.approx(2 * 511.5, rel=1e-9)


def test_inverted_transfer_gives_negative_gain():
    inputs, codes = staircase(64)
    result = fit.fit_line(inputs, 1023 - codes)
    assert result.gain == pytest.approx(-1 / LSB, rel=1e-9)
    assert result.error_lsb < 1e-9


@pytest.mark.parametrize("first, second, worst", [(0.8, -1.6, 40), (-1.6, 0.8, 20)])
def test_larger_of_two_errors_wins(first, second, worst):
    inputs, codes = staircase(256)
    codes[20] += first
    codes[40] += second
    result = fit.fit_line(inputs, codes)
    assert result.worst_index == worst
    assert result.error_lsb == pytest.approx(1.6, abs=0.1)


def test_command_line_reads_a_staircase(capsys):
    assert fit.main([str(CASES / "fit_outlier.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["error_lsb"]) == pytest.approx(1.5, abs=0.05)
    assert float(figures["gain"]) == pytest.approx(1 / LSB, rel=1e-3)
    assert int(figures["worst_index"]) == 100


def test_script_runs_on_its_own():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "fit.py"), str(CASES / "fit_outlier.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["error_lsb"]) == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("name", ["fit_absent.txt", "fit_empty.txt", "fit_one_point.txt", "fit_garbled.txt",
                                  "fit_short_row.txt"])
def test_bad_input_fails(name, capsys):
    with pytest.raises(fit.FitError):
        fit.fit_line(*fit.read_points(CASES / name))
    assert fit.main([str(CASES / name)]) == 1
    assert "fit:" in capsys.readouterr().err


def test_degenerate_points_fail():
    with pytest.raises(fit.FitError):
        fit.fit_line([0.1, 0.1, 0.1], [1, 2, 3])
    with pytest.raises(fit.FitError):
        fit.fit_line([0.0, 0.5, 1.0], [1, float("nan"), 3])
    with pytest.raises(fit.FitError):
        fit.fit_line([0.0, 0.5, 1.0], [1, 2])
