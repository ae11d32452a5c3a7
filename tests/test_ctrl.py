"""Icarus runs of the control logic's testbench, on the RTL and on the synthesised netlist."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST = ROOT / "build/ctrl/spirec_ctrl.v"


def run_bench(design, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = tmp_path / "ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary),
                    str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"),
                    str(design), str(ROOT / "tests/ctrl_tb.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True, timeout=300)
    return [line for line in result.stdout.splitlines() if "$finish" not in line]


def test_rtl(tmp_path):
    lines = run_bench(ROOT / "rtl/spirec_ctrl.sv", tmp_path)
    assert lines and lines[-1].strip() == "PASS" and "0 failures" in lines[-2], "\n".join(lines[-20:])


def test_synthesised_netlist(tmp_path):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make build first")
    lines = run_bench(NETLIST, tmp_path)
    assert lines and lines[-1].strip() == "PASS" and "0 failures" in lines[-2], "\n".join(lines[-20:])
