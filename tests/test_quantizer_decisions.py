import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import quantizer_decisions as quantizer  # noqa: E402
from foysar_run import BenchError  # noqa: E402

CELLS = (ROOT / "tests" / "cases" / "offset_cells.spice").read_text()


def test_offset_source_sits_in_series_with_the_gate():
    variant = quantizer.gate_offset_variant(CELLS, "preamp", "XMC1", -0.005, "preamp_minus")
    lines = variant.splitlines()
    assert lines[0].startswith(".subckt preamp_minus ")
    assert "XMC1 XP XN_xmc1_offset VSS VSS sg13_lv_nmos w=12u" in variant
    assert "vxmc1_offset XN_xmc1_offset XN -0.005" in lines
    assert "XMC2 XN XP VSS VSS" in variant
    assert lines[-1].startswith(".ends")


def test_only_the_named_cell_is_copied():
    variant = quantizer.gate_offset_variant(CELLS, "latch", "XMI1", 0.01, "latch_plus")
    assert "XMP1" not in variant
    assert "XMI1 DA XP_xmi1_offset S VSS" in variant
    assert "vxmi1_offset XP_xmi1_offset XP 0.01" in variant


@pytest.mark.parametrize("cell, device", [("preamp", "XMI1"), ("bias", "XMC1")])
def test_a_missing_cell_or_device_fails(cell, device):
    with pytest.raises(BenchError):
        quantizer.gate_offset_variant(CELLS, cell, device, 0.01, "variant")


def test_quantizer_variant_swaps_one_instance_each():
    body = quantizer.quantizer_variant(preamp="preamp_plus", latch10="latch_plus")
    assert body.startswith(".subckt quantizer_variant ")
    assert "xpre TOPP TOPN START IDLE XP XN VDD VSS preamp_plus" in body
    assert body.count(" latch_plus") == 1
    assert "xl10 XP XN EN10 P10 N10 D0 RDY10 RDYB10 IDLE VDD VSS latch_plus" in body
    assert "xl9 XP XN EN9 P9 N9 D1 RDY9 RDYB9 IDLE VDD VSS latch\n" in body


def test_length_variant_changes_one_device():
    variant = quantizer.length_variant(CELLS, "preamp", "XMP1", 2e-9, "preamp_long")
    assert "XMP1 XP TOPP TAIL VDD sg13_lv_pmos w=60u l=0.132u ng=6" in variant
    assert "XMC1 XP XN VSS VSS sg13_lv_nmos w=12u l=0.2u" in variant
    shorter = quantizer.length_variant(CELLS, "preamp", "XMC1", -2e-9, "preamp_short")
    assert "XMC1 XP XN VSS VSS sg13_lv_nmos w=12u l=0.198u" in shorter


@pytest.mark.parametrize("device, delta", [("XMI1", 2e-9), ("XMP1", -1e-6)])
def test_length_variant_rejects_a_missing_device_or_a_negative_length(device, delta):
    with pytest.raises(BenchError):
        quantizer.length_variant(CELLS, "preamp", device, delta, "variant")
