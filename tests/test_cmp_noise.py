import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cmp_noise.sp"
STANDIN = Path(__file__).parent / "cases" / "cmp_noise_standin.spice"

BOLTZMANN_T = 1.380649e-23 * 300.15

# stand-in constants: 0.4 mS and 0.4 pF, 0.5 ns to the latch (plus 10.5 ps for the output
# to reach a tenth of the rail), 5 fF across the latch pair, 2 kOhm in each input
WINDOW = 0.5e-9 + 10.5e-12
GAIN = 0.4e-3 * WINDOW / 0.4e-12
INPUT_DENSITY = 4 * BOLTZMANN_T * 4e3
LATCH_C = 5e-15


def run_deck(tmp_path, standin):
    cells = tmp_path / "standin.spice"
    cells.write_text(standin)
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "run.sp"
    deck.write_text(f"{title}\n.param vrail=1.8\n.temp 27\n.include {cells}\n{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(noise_\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures


def test_known_answer(tmp_path):
    code, figures = run_deck(tmp_path, STANDIN.read_text())
    assert code == 0
    assert figures["noise_gain"] == pytest.approx(GAIN, rel=0.01)
    assert figures["noise_window_ns"] == pytest.approx(1e9 * WINDOW, rel=0.01)
    assert figures["noise_latch_ff"] == pytest.approx(1e15 * LATCH_C, rel=0.01)
    assert figures["noise_balance_mv"] == pytest.approx(0.0, abs=0.01)
    preamp = 1e3 * math.sqrt(INPUT_DENSITY / (2 * WINDOW))
    latch = 1e3 * math.sqrt(BOLTZMANN_T / LATCH_C) / GAIN
    assert figures["noise_preamp_mv_rms"] == pytest.approx(preamp, rel=0.01)
    assert figures["noise_latch_mv_rms"] == pytest.approx(latch, rel=0.01)
    assert figures["noise_mv_rms"] == pytest.approx(math.hypot(preamp, latch), rel=0.01)


def test_swapped_inputs_fail(tmp_path):
    swapped = STANDIN.read_text().replace("v(inp)", "v(in_other)") \
        .replace("v(inn)", "v(inp)").replace("v(in_other)", "v(inn)")
    code, figures = run_deck(tmp_path, swapped)
    assert code != 0
    assert "noise_mv_rms" not in figures


def test_latch_that_never_decides_fails(tmp_path):
    code, figures = run_deck(tmp_path, STANDIN.read_text().replace("drop = 0.5", "drop = 2.5"))
    assert code != 0
    assert "noise_mv_rms" not in figures


def test_comparator_holds_no_device_that_reads_low_in_noise():
    # The body of the kit's poly resistors is a voltage-dependent resistor, which ngspice
    # leaves noiseless, and a fully-on nfet_g5v0d10v5 has negative thermal noise, so the
    # estimate holds only while the comparator has neither.
    for cell in ("spirec_cmp.spice", "spirec_trim.spice"):
        text = (ROOT / "cells" / cell).read_text()
        assert "sky130_fd_pr__res_" not in text
        assert "g5v0d10v5" not in text
