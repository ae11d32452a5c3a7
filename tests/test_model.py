import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from spirec import model, model_phases

ROOT = Path(__file__).resolve().parent.parent

# A near-ideal rectifier: no delay, leakage or supply current, and a store so large that the
# rail stays at its pre-charge, so that the conduction angle has a closed form.
IDEAL = model.Blocks(rails_v=(1.5, 1.8), rp_ohm=(3.0, 3.0), rn_ohm=(1.0, 1.0),
                     leak_a=(0.0, 0.0), threshold_v=0.0, delay_1mv_s=0.0, delay_800mv_s=0.0,
                     turnon_s=0.0, turnoff_s=0.0, quiescent_s=0.0)
STIFF = model.Condition(peak_v=1.8, frequency_hz=1e6, store_f=1.0, precharge_v=1.5,
                        clock_hz=1e9, reset_s=0.0, enable_edges=1)
TOTAL_OHM = 10.0 + 3.0 + 1.0


def hand_window(peak, rail, start, stop, total_ohm, omega):
    """Charge and integral of i^2 over one half-cycle while the switch is closed."""
    charge = (peak * (math.cos(start) - math.cos(stop)) - rail * (stop - start)) \
        / (omega * total_ohm)
    square = (peak ** 2 * ((stop - start) / 2 - (math.sin(2 * stop) - math.sin(2 * start)) / 4)
              - 2 * peak * rail * (math.cos(start) - math.cos(stop))
              + rail ** 2 * (stop - start)) / (omega * total_ohm ** 2)
    return charge, square


def test_ideal_rectifier_known_answer():
    peak, rail = STIFF.peak_v, STIFF.precharge_v
    omega = 2 * math.pi * STIFF.frequency_hz
    start = math.asin(rail / peak)
    charge, square = hand_window(peak, rail, start, math.pi - start, TOTAL_OHM, omega)

    # the load and the store take rail x charge, the switches burn (R_p + R_n) i^2
    expected_pce = 100 * rail * charge / (rail * charge + 4.0 * square)
    result = model.figures(IDEAL, STIFF)
    assert result["pce_pct"] == pytest.approx(expected_pce, abs=0.02)
    assert result["vce"] == pytest.approx(rail / peak, rel=1e-4)
    assert result["reverse_pct"] < 0.05
    assert result["switch_pulses"] == 4


def test_late_threshold_reverse_charge_known_answer():
    # A threshold 30 mV on the late side closes the switch while the source is still below
    # the rail and opens it only once the reverse current reaches 30 mV / R_p.
    late = replace(IDEAL, threshold_v=-0.03)
    peak, rail = STIFF.peak_v, STIFF.precharge_v
    omega = 2 * math.pi * STIFF.frequency_hz
    close = math.asin((rail - 0.03) / peak)
    forward_start = math.asin(rail / peak)
    open_ = math.pi - math.asin((rail - 0.03 * TOTAL_OHM / 3.0) / peak)
    reverse = -hand_window(peak, rail, close, forward_start, TOTAL_OHM, omega)[0] \
        - hand_window(peak, rail, math.pi - forward_start, open_, TOTAL_OHM, omega)[0]
    forward = hand_window(peak, rail, forward_start, math.pi - forward_start, TOTAL_OHM,
                          omega)[0]

    result = model.figures(late, STIFF)
    assert result["reverse_pct"] == pytest.approx(100 * reverse / forward, rel=0.02)
    assert 2 < result["reverse_pct"] < 10


def test_reverse_current_sign():
    # the late threshold must raise the reverse charge and the early one remove it
    early = model.figures(replace(IDEAL, threshold_v=+0.01), STIFF)["reverse_pct"]
    late = model.figures(replace(IDEAL, threshold_v=-0.01), STIFF)["reverse_pct"]
    assert early < 0.01
    assert late > 0.2

    # forward current flows out of the positive terminal on both half-cycles
    table = model.simulate(IDEAL, STIFF)
    conducting = np.abs(table["iin"]) > 1e-3
    assert np.all(np.sign(table["iin"][conducting]) == np.sign(table["vsrc"][conducting]))


def test_load_and_store_accounting():
    # with the normal store the rail moves, and the load current follows the rail
    condition = replace(STIFF, store_f=1e-6, load_ohm=1600.0)
    table = model.simulate(IDEAL, condition)
    assert np.ptp(table["vout"]) > 1e-3
    result = model.figures(IDEAL, condition)
    mean_rail = result["vce"] * condition.peak_v
    assert result["load_ma"] == pytest.approx(1e3 * mean_rail / 1600.0, rel=1e-6)


def test_resistances_interpolate_as_conductance():
    blocks = replace(IDEAL, rp_ohm=(4.0, 2.0))
    assert blocks.switch_ohm(1.5) == pytest.approx(4.0)
    assert blocks.switch_ohm(1.8) == pytest.approx(2.0)
    assert blocks.switch_ohm(1.65) == pytest.approx(1 / 0.375)


def test_leakage_through_measured_points():
    blocks = replace(IDEAL, leak_a=(10e-6, 20e-6))
    assert blocks.leakage(1.8) == pytest.approx(20e-6, rel=1e-6)
    assert blocks.leakage(1.5) == pytest.approx(10e-6, rel=1e-6)
    assert blocks.leakage(1.2) == pytest.approx(5e-6, rel=1e-6)
    assert blocks.leakage(0.0) == blocks.leakage(-0.1) == 0.0
    assert blocks.leakage(0.01) < 0.4 * blocks.leakage(0.1)


def test_decision_delay_through_measured_points():
    blocks = replace(IDEAL, delay_1mv_s=2e-9, delay_800mv_s=1e-9)
    assert blocks.decision_delay(1e-3) == pytest.approx(2e-9)
    assert blocks.decision_delay(-0.8) == pytest.approx(1e-9)
    assert blocks.decision_delay(2.0) == pytest.approx(1e-9)
    assert blocks.decision_delay(1e-4) > blocks.decision_delay(1e-3) > \
        blocks.decision_delay(1e-2)


def test_leakage_drains_the_rail():
    # about 50 uW lost from a 1.7 mW load
    quiet = model.figures(IDEAL)
    leaky = model.figures(replace(IDEAL, leak_a=(20e-6, 30e-6)))
    assert 1.0 < quiet["pce_pct"] - leaky["pce_pct"] < 5.0


def test_noise_is_seeded():
    noisy = replace(IDEAL, noise_v_rms=2e-3)
    condition = replace(STIFF, frequency_hz=2e5, clock_hz=2e7)
    first = model.figures(noisy, condition, noise_seed=3)
    again = model.figures(noisy, condition, noise_seed=3)
    assert first == again


def si_value(text):
    scale = {"k": 1e3, "u": 1e-6, "n": 1e-9, "": 1.0}
    number, suffix = re.fullmatch(r"([0-9.]+)([a-z]*)", text.lower()).groups()
    return float(number) * scale[suffix]


def test_condition_is_the_efficiency_bench():
    setup = (ROOT / "benches" / "eff_setup.inc").read_text()
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param fin=.*$", setup,
                                                        re.MULTILINE).group(0)))
    condition = model.Condition()
    assert si_value(params["fin"]) == condition.frequency_hz
    assert si_value(params["cstore"]) == condition.store_f
    assert si_value(params["rload"]) == condition.load_ohm
    assert re.search(r"^Rsrc sp rp (\S+)$", setup, re.MULTILINE).group(1) == "10"
    assert float(re.search(r"\.ic v\(vout\)=(\S+)", setup).group(1)) == condition.precharge_v
    pins = (ROOT / "benches" / "macro_pins.inc").read_text()
    assert "pulse(0 1 {clk_delay} 2n 2n 248n 500n)" in pins
    assert condition.clock_hz == 2e6 and condition.edge_s == 1e-9


def test_phase_sweep_picks_worst_in_either_order(monkeypatch):
    values = {0.0: (97.0, 0.93, 0.5), 0.5: (96.0, 0.92, 1.5)}

    def fake(blocks, condition, noise_seed=None):
        pce, vce, reverse = values[condition.clock_phase]
        pulses = 4 if condition.clock_phase == 0.0 else 6
        return {"pce_pct": pce, "vce": vce, "reverse_pct": reverse, "switch_pulses": pulses}

    monkeypatch.setattr(model, "figures", fake)
    _, worst = model_phases.phase_sweep(IDEAL, STIFF, phases=np.array([0.0, 0.5]))
    assert (worst["pce_worst_pct"], worst["pce_worst_phase"]) == (96.0, 0.5)
    assert (worst["reverse_worst_pct"], worst["reverse_worst_phase"]) == (1.5, 0.5)
    _, worst = model_phases.phase_sweep(IDEAL, STIFF, phases=np.array([0.5, 0.0]))
    assert worst["vce_worst"] == 0.92 and worst["vce_worst_phase"] == 0.5

    assert worst["wrong_pulse_phases"] == 1
    assert (worst["pulses_least"], worst["pulses_most"]) == (4, 6)

    values[0.0], values[0.5] = values[0.5], values[0.0]
    _, worst = model_phases.phase_sweep(IDEAL, STIFF, phases=np.array([0.0, 0.5]))
    assert (worst["pce_worst_pct"], worst["pce_worst_phase"]) == (96.0, 0.0)
    assert (worst["reverse_worst_pct"], worst["reverse_worst_phase"]) == (1.5, 0.0)
