"""Model bench: block benches at the corner into the rectifier model, against the transistor eff."""

import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from spirec import measure, model, trim_yield
from spirec.block_runs import (BENCHES, BlockError, corner_files, deck_body, deck_text,
                               read_figures, run_bench, run_deck)
from spirec.kit_cells import kit_library, missing_kit_cells
from spirec.trim_macro import CODE_PIN

HARNESS = BENCHES / "macro_pins.inc"

# switch_ron runs at both ends of the specification's rail range
SWITCH_RAILS = (1.5, 1.8)

# Clock phases of the model's sweep, and the seed of its comparator noise
PHASES = np.arange(20) / 20
NOISE_SEED = 1

# Trim yield over macro samples. The untrimmed offset's sigma is the budget of the
# architecture's Budgets table, which the trim bench's 40 mismatch samples stay under.
SIGMA_OFFSET_V = 10e-3
TRIM_SAMPLES = 10000
TRIM_SEED = 1


class ModelError(RuntimeError):
    pass


def harness_code(text, side="a"):
    """Code that the efficiency harness ties on one comparator: a pin tied to vout is a one."""
    code = 0
    for _, pin, reference, value in CODE_PIN.findall(text):
        if pin.lower().startswith(f"t{side}"):
            if float(value) != 0 or reference.lower() not in ("0", "vout"):
                raise ModelError(f"code pin {pin} is not a plain tie")
            code |= (reference.lower() == "vout") << int(pin[-1])
    return code


def retie(text, code):
    """The harness text with both comparators' code pins tied to another code."""
    def tie(match):
        source, pin = match.group(1), match.group(2)
        level = "vout" if code >> int(pin[-1]) & 1 else "0"
        return f"{source} {pin} {level} 0"

    text, count = CODE_PIN.subn(tie, text)
    if count != 10:
        raise ModelError(f"found {count} code pins in the harness, not 10")
    return text


def measure_blocks(folder, header, netlist, code, echo=sys.stdout):
    """Model parameters from the block benches at this corner, and their figures."""
    rails = {}
    for rail in SWITCH_RAILS:
        rails[rail] = run_bench(folder, "switch_ron",
                                ["rp_ohm", "rn_ohm", "leak_ua", "static_ua"], header, netlist,
                                {"vrail": rail}, f"switch_ron_{rail}", echo)
    driver = run_bench(folder, "adiode_turnoff", ["turnon_ns", "turnoff_ns"], header, netlist,
                       {"model_run": 1}, echo=echo)
    delay = run_bench(folder, "cmp_delay", ["delay_1mv_ns", "delay_800mv_ns", "energy_idle_pj",
                                            "energy_clock_pj", "errors"],
                      header, netlist, {"model_run": 1}, echo=echo)
    trips = run_bench(folder, "cmp_lsb", ["model_trip_mv", "model_lsb_mv", "undecided"], header,
                      netlist, {"model_code": code}, echo=echo)
    noise = run_bench(folder, "cmp_noise", ["noise_mv_rms"], header, netlist, echo=echo)
    if delay["errors"] or trips["undecided"]:
        raise ModelError(f"comparator: {delay['errors']:g} wrong decisions in cmp_delay, "
                         f"{trips['undecided']:g} undecided in cmp_lsb")

    # Both comparators are clocked at 2 MHz. Their rail charge per decision scales with the
    # rail, as does the latches' and drivers' static current, so all of it enters the model as
    # a conductance.
    bench_rail = float(os.environ["SIGNOFF_VRAIL"])
    clock_hz = model.Condition().clock_hz
    nearest = min(SWITCH_RAILS, key=lambda rail: abs(rail - bench_rail))
    quiescent = 2 * (delay["energy_idle_pj"] + delay["energy_clock_pj"]) * 1e-12 * clock_hz \
        / bench_rail ** 2 + 2e-6 * rails[nearest]["static_ua"] / nearest

    blocks = model.Blocks(
        rails_v=SWITCH_RAILS,
        rp_ohm=tuple(rails[rail]["rp_ohm"] for rail in SWITCH_RAILS),
        rn_ohm=tuple(rails[rail]["rn_ohm"] for rail in SWITCH_RAILS),
        leak_a=tuple(1e-6 * rails[rail]["leak_ua"] for rail in SWITCH_RAILS),
        threshold_v=1e-3 * trips["model_trip_mv"],
        delay_1mv_s=1e-9 * delay["delay_1mv_ns"],
        delay_800mv_s=1e-9 * delay["delay_800mv_ns"],
        turnon_s=1e-9 * driver["turnon_ns"],
        turnoff_s=1e-9 * driver["turnoff_ns"],
        quiescent_s=quiescent,
        noise_v_rms=1e-3 * noise["noise_mv_rms"],
    )
    for name, value in vars(blocks).items():
        values = np.atleast_1d(value)
        if not np.all(np.isfinite(values)) or (name != "threshold_v" and np.any(values < 0)):
            raise ModelError(f"model parameter {name} = {value}")
    if min(blocks.leak_a) <= 0:
        raise ModelError(f"open switch leakage {blocks.leak_a} A is not positive")
    figures = {
        "rp_ohm": blocks.switch_ohm(bench_rail),
        "rn_ohm": blocks.clamp_ohm(bench_rail),
        "leak_na": 1e9 * blocks.leakage(bench_rail),
        "threshold_mv": trips["model_trip_mv"],
        "lsb_mv": trips["model_lsb_mv"],
        "delay_1mv_ns": delay["delay_1mv_ns"],
        "delay_800mv_ns": delay["delay_800mv_ns"],
        "turnon_ns": driver["turnon_ns"],
        "turnoff_ns": driver["turnoff_ns"],
        "quiescent_ua": 1e6 * quiescent * bench_rail,
        "noise_estimate_mv_rms": noise["noise_mv_rms"],
    }
    return blocks, figures


def eff_text(header, netlist, phase, code):
    """The efficiency bench as signoff runs it, at a clock phase and an operating code."""
    body = retie(deck_body(BENCHES / "eff.sp"), code)
    drivers = missing_kit_cells(body, netlist, kit_library().read_text())
    return deck_text("eff, run by the rectifier model", header, netlist, body,
                     {"clk_phase": phase}, drivers)


def run_eff(folder, header, netlist, condition, code, echo=sys.stdout):
    run_deck(folder, "eff", eff_text(header, netlist, condition.clock_phase, code), echo)
    table = measure.read_table(Path(folder) / "eff" / "eff.dat")
    return measure.eff_figures(table, condition.frequency_hz, condition.peak_v,
                               condition.store_f, condition.load_ohm)


def worst_phase(blocks, condition, key="reverse_pct"):
    """Phase of the sweep with the largest reverse charge (or the least of another figure)."""
    results = [model.figures(blocks, replace(condition, clock_phase=phase))
               for phase in PHASES]
    values = [result[key] for result in results]
    index = int(np.argmax(values)) if key == "reverse_pct" else int(np.argmin(values))
    return float(PHASES[index]), results[index]


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {float(value):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--worst-phase", action="store_true",
                        help="run the transistors at the model's worst phase, not at phase 0")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = corner_files()
        operating = harness_code(HARNESS.read_text())
        code = int(float(os.environ.get("SIGNOFF_OPERATING_CODE", operating)))
        condition = model.Condition(peak_v=float(os.environ["SIGNOFF_VDD"]),
                                    clock_phase=float(os.environ.get("SIGNOFF_CLK_PHASE", 0)))
        blocks, parameters = measure_blocks(folder, header, netlist, code)

        # cmp_lsb's model run steps from code - 2 to code, so only at the operating code is
        # its LSB the trim's, about mid-code
        trimmed = None
        if code == operating:
            trimmed = trim_yield.simulate(1e-3 * parameters["lsb_mv"], SIGMA_OFFSET_V,
                                          blocks.noise_v_rms, TRIM_SAMPLES, TRIM_SEED,
                                          unit_sigma=trim_yield.UNIT_SIGMA)
        if args.worst_phase:
            phase, _ = worst_phase(blocks, condition)
            condition = replace(condition, clock_phase=phase)
        predicted = model.figures(blocks, condition)
        noisy = model.figures(blocks, condition, NOISE_SEED)
        measured = run_eff(folder, header, netlist, condition, code)
    except (BlockError, ModelError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print_figures(parameters)
    print(f"operating_code = {code}")
    print(f"clk_phase = {condition.clock_phase:g}")
    print_figures({name: predicted[name] for name in measure_names()}, "model_")
    print_figures({name: noisy[name] for name in ("pce_pct", "reverse_pct")}, "model_noisy_")
    print_figures(measured, "eff_")
    print(f"vce_diff = {predicted['vce'] - measured['vce']:.5f}")
    print(f"reverse_diff_pp = {predicted['reverse_pct'] - measured['reverse_pct']:.4f}")
    difference = predicted["pce_pct"] - measured["pce_pct"]
    print(f"pce_diff_pp = {difference:.4f}")
    print(f"pce_error_pp = {abs(difference):.4f}")
    if trimmed is None:
        return 0
    print(f"trim_yield_pct = {trimmed['yield_pct']:.2f}")
    print(f"trim_sigma_mv = {1e3 * SIGMA_OFFSET_V:g}")
    print(f"trim_unit_sigma_pct = {trimmed['unit_sigma_pct']:.3f}")
    print(f"trim_samples = {trimmed['samples']}")
    print(f"trim_mean_reads = {trimmed['mean_reads']:.2f}")
    print(f"trim_time_us = {trimmed['trim_time_us']:.2f}")
    print(f"trim_residual_max_mv = {trimmed['residual_max_mv']:.3f}")
    return 0


def measure_names():
    return ("pce_pct", "vce", "reverse_pct", "switch_pulses")


if __name__ == "__main__":
    sys.exit(main())
