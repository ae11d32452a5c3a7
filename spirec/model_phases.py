"""Model-only bench: the block benches at the corner into the model, over 20 clock phases.

The comparators carry the noise estimate, drawn with a fixed seed.
"""

import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from spirec import measure, model
from spirec.block_runs import BlockError, corner_files
from spirec.model_bench import (HARNESS, NOISE_SEED, PHASES, ModelError, harness_code,
                                measure_blocks, print_figures)

# One switch pulse a half-cycle over the two measured cycles, as in the function rows
PULSES = 4


def phase_sweep(blocks, condition, phases=PHASES, noise_seed=None):
    """Model figures at each phase, and the worst of each over the phases."""
    results = [model.figures(blocks, replace(condition, clock_phase=phase), noise_seed)
               for phase in phases]
    pce = np.array([result["pce_pct"] for result in results])
    vce = np.array([result["vce"] for result in results])
    reverse = np.array([result["reverse_pct"] for result in results])
    pulses = np.array([result["switch_pulses"] for result in results])
    worst = {
        "pce_worst_pct": pce.min(),
        "pce_worst_phase": phases[int(pce.argmin())],
        "vce_worst": vce.min(),
        "vce_worst_phase": phases[int(vce.argmin())],
        "reverse_worst_pct": reverse.max(),
        "reverse_worst_phase": phases[int(reverse.argmax())],
        "pulses_least": pulses.min(),
        "pulses_most": pulses.max(),
        "wrong_pulse_phases": int(np.count_nonzero(pulses != PULSES)),
    }
    return results, worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = corner_files()
        code = harness_code(HARNESS.read_text())
        condition = model.Condition(peak_v=float(os.environ["SIGNOFF_VDD"]))
        blocks, parameters = measure_blocks(folder, header, netlist, code)
        _, worst = phase_sweep(blocks, condition, noise_seed=NOISE_SEED)
    except (BlockError, ModelError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model phase bench failed: {error}", file=sys.stderr)
        return 1

    print_figures(parameters)
    print(f"operating_code = {code}")
    print(f"phases = {len(PHASES)}")
    print_figures(worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
