import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))

import cell_areas  # noqa: E402

KIT_TEXT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends
.subckt sky130_fd_sc_hd__tap_1 VGND VPWR
.ends
"""


def parameters(line):
    return dict(field.split("=", 1) for field in line.split() if "=" in field)


def test_kit_width_in_um():
    assert cell_areas.width_um("420000u") == pytest.approx(0.42)
    assert cell_areas.width_um("0.42") == pytest.approx(0.42)


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        cell_areas.width_um("wide")


def test_areas_follow_the_width():
    narrow = parameters(cell_areas.with_areas(
        "X0 d g s b sky130_fd_pr__nfet_01v8 w=650000u l=150000u"))
    wide = parameters(cell_areas.with_areas(
        "X1 d g s b sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15"))
    assert float(narrow["ad"]) == pytest.approx(0.217 * 0.65)
    assert float(narrow["as"]) == pytest.approx(0.217 * 0.65)
    assert float(narrow["pd"]) == pytest.approx(0.65 + 0.588)
    assert float(wide["ad"]) == pytest.approx(2 * float(narrow["ad"]))


def test_special_nfet_gets_areas():
    line = cell_areas.with_areas("X7 a g b VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u")
    assert float(parameters(line)["ps"]) == pytest.approx(0.36 + 0.588)


def test_other_lines_unchanged():
    for line in ("C1 a b 1f", "Xsub a b sky130_fd_sc_hd__inv_1", "* comment fet w=1"):
        assert cell_areas.with_areas(line) == line


def test_existing_areas_fail():
    with pytest.raises(ValueError):
        cell_areas.with_areas("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3")


def test_copy_renamed_and_every_transistor_covered():
    cells = cell_areas.kit_cells(KIT_TEXT)
    lines = cell_areas.copy_with_areas(cells, "sky130_fd_sc_hd__inv_1")
    assert lines[0].split()[:2] == [".subckt", "spirec_cell__inv_1"]
    transistors = [line for line in lines if line.startswith("X")]
    assert len(transistors) == 2
    assert all("ad=" in line and "ps=" in line for line in transistors)


def test_missing_cell_fails():
    with pytest.raises(KeyError):
        cell_areas.copy_with_areas(cell_areas.kit_cells(KIT_TEXT), "sky130_fd_sc_hd__nokit_1")
