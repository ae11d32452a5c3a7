"""Model sweeps at one corner: peak, frequency, load, clock phase and operating threshold.

Every point is the worst of the 20 clock phases, without comparator noise. The results go to
sweeps.json in the run folder, for spirec.model_plots.
"""

import json
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from spirec import measure, model
from spirec.block_runs import BlockError, corner_files
from spirec.model_bench import (HARNESS, NOISE_SEED, PHASES, ModelError, harness_code,
                                measure_blocks, print_figures)
from spirec.model_phases import phase_sweep

PEAKS_V = np.round(np.linspace(1.7, 1.9, 9), 4)
FREQUENCIES_HZ = np.array([5e3, 10e3, 20e3, 30e3, 50e3, 70e3, 100e3])
LOADS_MA = np.round(np.linspace(0.1, 1.0, 10), 3)
SHIFTS_V = np.round(np.linspace(-6e-3, 6e-3, 13), 6)

# The efficiency bench's 1.6 kOhm is the 1 mA load; other loads are resistors in proportion
LOAD_SCALE_V = 1.6


def worst(blocks, condition):
    _, figures = phase_sweep(blocks, condition)
    return {name: float(value) for name, value in figures.items()}


def sweep(blocks, condition, field, values):
    return [worst(blocks, replace(condition, **{field: float(value)})) for value in values]


def run_sweeps(blocks, condition):
    phases = [model.figures(blocks, replace(condition, clock_phase=float(phase)))
              for phase in PHASES]
    loads = [worst(blocks, replace(condition, load_ohm=LOAD_SCALE_V / (1e-3 * load)))
             for load in LOADS_MA]
    return {
        "peak_v": {"values": PEAKS_V.tolist(),
                   "points": sweep(blocks, condition, "peak_v", PEAKS_V)},
        "frequency_hz": {"values": FREQUENCIES_HZ.tolist(),
                         "points": sweep(blocks, condition, "frequency_hz", FREQUENCIES_HZ)},
        "load_ma": {"values": LOADS_MA.tolist(), "points": loads},
        "clock_phase": {"values": PHASES.tolist(),
                        "points": [{name: float(value) for name, value in point.items()}
                                   for point in phases]},
        "threshold_shift_v": {"values": SHIFTS_V.tolist(),
                              "points": sweep(blocks, condition, "threshold_shift_v", SHIFTS_V)},
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    try:
        header, netlist = corner_files()
        code = harness_code(HARNESS.read_text())
        condition = model.Condition(peak_v=float(os.environ["SIGNOFF_VDD"]))
        blocks, parameters = measure_blocks(folder, header, netlist, code)
        results = run_sweeps(blocks, condition)
        nominal = worst(blocks, condition)
        noisy = model.figures(blocks, replace(condition,
                                              clock_phase=nominal["reverse_worst_phase"]),
                              noise_seed=NOISE_SEED)
    except (BlockError, ModelError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model sweeps failed: {error}", file=sys.stderr)
        return 1

    record = {"corner": corner, "parameters": parameters, "noise_v_rms": blocks.noise_v_rms,
              "nominal": nominal, "sweeps": results}
    (folder / "sweeps.json").write_text(json.dumps(record, indent=1) + "\n")

    print_figures(parameters)
    print_figures(nominal)
    print(f"worst_phase = {nominal['reverse_worst_phase']:g}")
    print_figures({"pce_pct": noisy["pce_pct"], "reverse_pct": noisy["reverse_pct"]},
                  "noisy_worst_phase_")
    for field in ("peak_v", "frequency_hz", "load_ma", "threshold_shift_v"):
        points = results[field]["points"]
        print(f"{field}_sweep_pce_least_pct = {min(p['pce_worst_pct'] for p in points):.6g}")
        print(f"{field}_sweep_vce_least = {min(p['vce_worst'] for p in points):.6g}")
        print(f"{field}_sweep_reverse_most_pct = "
              f"{max(p['reverse_worst_pct'] for p in points):.6g}")
        print(f"{field}_sweep_pulses_least = {min(p['pulses_least'] for p in points):g}")
        print(f"{field}_sweep_pulses_most = {max(p['pulses_most'] for p in points):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
