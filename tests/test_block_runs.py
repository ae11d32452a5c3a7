import os
import re
import shutil
from pathlib import Path

import pytest

from spirec import block_runs, model_bench, model_phases
from spirec.block_runs import BlockError

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["rp_ohm", "rn_ohm"]

GOOD = """
Circuit: switch_ron
rp_ohm              =  3.369700e+00
rn_ohm              =  1.05187e+00 from=  2.5e-07 to=  3.0e-07
trip at code 15: -3.81 mV
"""


def test_reads_figures():
    figures = block_runs.read_figures(GOOD.splitlines(), NAMES)
    assert figures == {"rp_ohm": pytest.approx(3.3697), "rn_ohm": pytest.approx(1.05187)}


@pytest.mark.parametrize("text, message", [
    ("rp_ohm = 3.37\n", "no rn_ohm"),
    ("", "no rp_ohm, rn_ohm"),
    ("rp_ohm = 3.37\nrn_ohm = failed\n", "not a number"),
    ("rp_ohm = 3.37\nrn_ohm = nan\n", "rn_ohm is nan"),
    ("rp_ohm = 3.37\nrp_ohm = 3.38\nrn_ohm = 1.0\n", "printed twice"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(BlockError, match=message):
        block_runs.read_figures(text.splitlines(), NAMES)


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice")


@needs_ngspice
def test_deck_run_reads_its_figure(tmp_path):
    text = block_runs.deck_text("divider", "", "", "V1 a 0 {vrail}\nR1 a b 1k\nR2 b 0 3k\n"
                                ".tran 1n 10n\n.meas tran half avg v(b)", {"vrail": 2.0})
    figures = block_runs.read_figures(block_runs.run_deck(tmp_path, "divider", text, echo=None),
                                      ["half"])
    assert figures["half"] == pytest.approx(1.5)


@needs_ngspice
def test_failing_deck_fails(tmp_path):
    text = block_runs.deck_text("broken", "", "", "X1 a b no_such_cell\n.op")
    with pytest.raises(BlockError, match="broken"):
        block_runs.run_deck(tmp_path, "broken", text, echo=None)


@needs_ngspice
def test_failed_measure_fails(tmp_path):
    text = block_runs.deck_text("flat", "", "", "V1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n"
                                ".meas tran edge when v(a)=2 rise=1")
    with pytest.raises(BlockError, match="edge"):
        block_runs.run_deck(tmp_path, "flat", text, echo=None)


def test_includes_are_read_in(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text("R1 a 0 1k\n")
    outer = tmp_path / "outer.sp"
    outer.write_text(f"title\n.include {inner}\nV1 a 0 1\n.end\n")
    assert block_runs.deck_body(outer) == "R1 a 0 1k\n\nV1 a 0 1"
    outer.write_text(f"title\n.include {tmp_path / 'gone.inc'}\n.end\n")
    with pytest.raises(BlockError, match="missing"):
        block_runs.deck_body(outer)


def test_harness_code_and_retie():
    harness = (ROOT / "benches" / "macro_pins.inc").read_text()
    assert model_bench.harness_code(harness, "a") == model_bench.harness_code(harness, "b") == 17
    for code in (16, 18):
        tied = model_bench.retie(harness, code)
        assert model_bench.harness_code(tied, "a") == model_bench.harness_code(tied, "b") == code
    with pytest.raises(model_bench.ModelError):
        model_bench.retie("no pins here", 16)


@pytest.mark.skipif("PDK_ROOT" not in os.environ, reason="no PDK_ROOT")
def test_eff_deck_at_phase_and_code():
    text = model_bench.eff_text("* header", "* cells", 0.35, 16)
    assert ".param clk_phase=0.35" in text
    assert "$ROOT" not in text and ".include $ROOT" not in text
    assert "Vta0 ta0 0 0" in text and "Vta4 ta4 vout 0" in text
    assert "Vtb0 tb0 0 0" in text and "Vtb4 tb4 vout 0" in text
    for cell in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"):
        assert re.search(rf"^\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE)
    assert text.rstrip().endswith(".end")


def test_benches_fail_without_the_corner(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model_bench.main([]) == 1
    assert model_phases.main() == 1


@needs_ngspice
def test_bench_fails_on_a_broken_block(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VRAIL", "1.8")
    assert model_phases.main() == 1


DRIVER_DECK = """* bench with a kit clock driver
V1 a 0 2
Xdriver a 0 0 a a b sky130_fd_sc_hd__clkbuf_4
R2 b 0 3k
.tran 1n 10n
.meas tran half avg v(b)
.end
"""

STAND_IN_LIBRARY = """.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
R1 A X 1k
.ends
"""


@needs_ngspice
@pytest.mark.parametrize("library, works", [(STAND_IN_LIBRARY, True), ("* no cells\n", False)])
def test_bench_gets_its_kit_driver(monkeypatch, tmp_path, library, works):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "driven.sp").write_text(DRIVER_DECK)
    (tmp_path / "library.spice").write_text(library)
    monkeypatch.setattr(block_runs, "BENCHES", benches)
    monkeypatch.setattr(block_runs, "kit_library", lambda: tmp_path / "library.spice")
    if works:
        figures = block_runs.run_bench(tmp_path, "driven", ["half"], "", "", echo=None)
        assert figures["half"] == pytest.approx(1.5)
    else:
        with pytest.raises(BlockError, match="clkbuf_4"):
            block_runs.run_bench(tmp_path, "driven", ["half"], "", "", echo=None)
