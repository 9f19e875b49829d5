import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import fit, plot_staircase  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_table_is_read_in_order():
    inputs, codes = plot_staircase.read_levels(CASES / "staircase_log.txt")
    assert inputs == [-0.95, 0.0, 0.95]
    assert codes == [26, 512, 1010]


@pytest.mark.parametrize("name", ["staircase_log_garbled.txt", "waves_garbled.txt", "absent.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(fit.FitError):
        plot_staircase.read_levels(CASES / name)
