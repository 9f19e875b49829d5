import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import fft  # noqa: E402

CASES = ROOT / "tests" / "cases"
COUNT = 128
BIN = 63


def tone(bin_, amplitude, phase=0.0):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * bin_ * n / COUNT + phase)


def test_third_harmonic_at_minus_70_dbc():
    result = fft.analyse(fft.load_samples(CASES / "fft_hd3_70dbc.txt"), BIN)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert result["spur_dbc"] == pytest.approx(-70.0, abs=0.1)
    # 3 x 63 = 189 folds to bin 61
    assert result["spur_bin"] == 61
    assert result["amplitude"] == pytest.approx(0.9, rel=1e-6)


def test_sndr_of_known_noise():
    # eight tones of 1 mV beside a 0.5 V tone: 10 log10(0.25 / (8 x 1e-6)) = 44.95 dB
    samples = tone(BIN, 0.5) + 0.3
    for bin_ in (3, 9, 17, 25, 33, 41, 49, 57):
        samples += tone(bin_, 1e-3, phase=bin_)
    result = fft.analyse(samples, BIN)
    assert result["sndr_db"] == pytest.approx(10 * np.log10(0.25 / 8e-6), abs=0.01)
    assert result["sfdr_db"] == pytest.approx(20 * np.log10(500), abs=0.01)


@pytest.mark.parametrize("larger, smaller", [(10, 40), (40, 10)])
def test_larger_spur_wins_in_either_order(larger, smaller):
    samples = tone(BIN, 1.0) + tone(larger, 10 ** (-60 / 20)) + tone(smaller, 10 ** (-72 / 20))
    result = fft.analyse(samples, BIN)
    assert result["spur_bin"] == larger
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.01)


def test_indexed_record_reads_like_a_plain_one():
    plain = fft.load_samples(CASES / "fft_hd3_70dbc.txt")
    indexed = fft.load_samples(CASES / "fft_hd3_indexed.txt")
    assert indexed == pytest.approx(plain, rel=1e-8)


@pytest.mark.parametrize("name", ["fft_missing.txt", "fft_empty.txt", "fft_garbled.txt", "fft_ragged.txt"])
def test_bad_file_fails(name):
    with pytest.raises(fft.SpectrumError):
        fft.load_samples(CASES / name)


def test_non_coherent_length_fails():
    with pytest.raises(fft.SpectrumError):
        fft.analyse(fft.load_samples(CASES / "fft_short.txt"), BIN)


def test_bin_sharing_a_factor_with_the_length_fails():
    with pytest.raises(fft.SpectrumError):
        fft.analyse(tone(32, 1.0), 32)


@pytest.mark.parametrize("name, code", [("fft_hd3_70dbc.txt", 0), ("fft_garbled.txt", 1), ("fft_missing.txt", 1)])
def test_command_line(name, code):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "fft.py"), str(CASES / name), "--bin", str(BIN)],
                         capture_output=True, text=True)
    assert run.returncode == code
    if code == 0:
        assert "sfdr_db = 70.0" in run.stdout


def run_post(directory, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sample_hold_fft.py"), *arguments],
                          capture_output=True, text=True, env=environment)


RECORDS = ("full", "half", "late_full")


def test_sample_hold_post_reads_every_record(tmp_path):
    for record in RECORDS:
        shutil.copy(CASES / "fft_hd3_indexed.txt", tmp_path / f"held_{record}.txt")
    run = run_post(tmp_path, "--half")
    assert run.returncode == 0
    assert "sfdr_db = 70.00" in run.stdout
    assert "spur_fall_db = 0.00" in run.stdout


def test_sample_hold_post_needs_no_half_record_unless_asked(tmp_path):
    for record in ("full", "late_full"):
        shutil.copy(CASES / "fft_hd3_indexed.txt", tmp_path / f"held_{record}.txt")
    run = run_post(tmp_path)
    assert run.returncode == 0
    assert "sfdr_db = 70.00" in run.stdout
    assert "spur_fall_db" not in run.stdout
    assert run_post(tmp_path, "--half").returncode != 0
    assert run_post(tmp_path, "--quarter").returncode != 0


@pytest.mark.parametrize("record", RECORDS)
@pytest.mark.parametrize("case", [None, "fft_short.txt", "fft_garbled.txt"])
def test_sample_hold_post_fails_on_a_bad_record(tmp_path, record, case):
    for other in RECORDS:
        if other != record:
            shutil.copy(CASES / "fft_hd3_indexed.txt", tmp_path / f"held_{other}.txt")
    if case:
        shutil.copy(CASES / case, tmp_path / f"held_{record}.txt")
    run = run_post(tmp_path, "--half")
    assert run.returncode != 0
    assert "sfdr_db" not in run.stdout
