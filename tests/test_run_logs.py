import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import foysar_run as run  # noqa: E402
from foysar_run import BenchError  # noqa: E402

STALLED = ROOT / "tests" / "cases" / "stalled_deck.log"


def test_stall_time_read():
    assert run.stall_time(STALLED) == pytest.approx(7.5433e-07)
    assert run.run_statistics(STALLED) == (7261, pytest.approx(628.336))


def test_finished_run_has_no_stall(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Transient timepoints = 100\nTransient analysis time = 1.5\n")
    assert run.stall_time(log) is None


def test_garbled_stall_line_fails(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = seven, timestep = 1e-21\n")
    with pytest.raises(BenchError):
        run.stall_time(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.stall_time(tmp_path / "none.log")


def test_ramp_is_straight_with_corners():
    points = [float(value) for value in run.ramp(1.2).split()]
    times, levels = points[0::2], points[1::2]
    assert len(times) == round(run.RAMP / run.RAMP_STEP) + 1
    assert times[-1] == pytest.approx(run.RAMP) and levels[-1] == pytest.approx(1.2)
    assert all(level == pytest.approx(1.2 * t / run.RAMP) for t, level in zip(times, levels))


def test_fallback_steps_through_the_options():
    deck = f"title\n{run.LOOSE}\n.control\n"
    pivoted = run.fallback(deck)
    assert f"\n{run.PIVOTED}\n" in pivoted and f"\n{run.LOOSE}\n" not in pivoted
    tight = run.fallback(pivoted)
    assert f"\n{run.TIGHT}\n" in tight and run.PIVOTED not in tight
    last = run.fallback(tight)
    assert f"\n{run.TIGHT_PIVOTED}\n" in last and f"\n{run.TIGHT}\n" not in last
    assert run.fallback(last) is None
