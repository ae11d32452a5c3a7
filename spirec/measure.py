"""Efficiency-bench figures from a sampled waveform table."""

import numpy as np


class MeasureError(ValueError):
    pass


# Columns written by the efficiency bench
COLUMNS = ("time", "vsrc", "vinp", "vinn", "iin", "vout", "gate_a", "gate_b")


def read_table(path):
    """Read a wrdata table with one time column and a header of vector names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) != len(COLUMNS):
        raise MeasureError(f"{path}: expected {len(COLUMNS)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or data.shape[0] < 10:
        raise MeasureError(f"{path}: table is short or ragged")
    table = {name: data[:, k] for k, name in enumerate(COLUMNS)}
    check_table(table)
    return table


def check_table(table):
    for name in COLUMNS:
        if name not in table:
            raise MeasureError(f"column {name} is missing")
        if not np.all(np.isfinite(table[name])):
            raise MeasureError(f"column {name} holds a non-finite value")
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError("time does not increase")


def window(table, start, stop):
    """Samples from start to stop, with both ends interpolated in."""
    time = table["time"]
    slack = 1e-12
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:g}..{stop:g} s is outside the table")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return {name: np.interp(grid, time, values) for name, values in table.items()}


def integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def efficiency(table, start, stop, store_farad, load_ohm):
    """PCE in percent: load energy plus change of stored energy over input energy."""
    part = window(table, start, stop)
    time = part["time"]
    power_in = (part["vinp"] - part["vinn"]) * part["iin"]
    energy_in = integral(time, power_in)
    if energy_in <= 0:
        raise MeasureError("no input energy in the window")
    energy_load = integral(time, part["vout"] ** 2 / load_ohm)
    energy_store = 0.5 * store_farad * (part["vout"][-1] ** 2 - part["vout"][0] ** 2)
    return 100.0 * (energy_load + energy_store) / energy_in


def voltage_ratio(table, start, stop, peak):
    """Mean rail over the input peak."""
    part = window(table, start, stop)
    mean = integral(part["time"], part["vout"]) / (stop - start)
    return mean / peak


def reverse_share(table, cycles):
    """Worst cycle's reverse charge as a percentage of its forward charge.

    Forward current flows out of the source's positive terminal, so a current whose sign
    is opposite to the source voltage's sign is reverse.
    """
    shares = []
    for start, stop in cycles:
        part = window(table, start, stop)
        along = part["iin"] * np.sign(part["vsrc"])
        forward = integral(part["time"], np.clip(along, 0, None))
        reverse = integral(part["time"], np.clip(-along, 0, None))
        if forward <= 0:
            raise MeasureError(f"no forward charge in cycle {start:g}..{stop:g} s")
        shares.append(100.0 * reverse / forward)
    return max(shares)


def count_pulses(table, gate, start, stop):
    """On-pulses of a PMOS switch: intervals with the gate below half the rail."""
    part = window(table, start, stop)
    on = part[gate] < 0.5 * part["vout"]
    return int(on[0]) + int(np.count_nonzero(on[1:] & ~on[:-1]))


def cycles_of(frequency, first, count):
    period = 1.0 / frequency
    return [(first + k * period, first + (k + 1) * period) for k in range(count)]


def eff_figures(table, frequency, peak, store_farad, load_ohm, settle_cycles=1, cycles=2):
    period = 1.0 / frequency
    start = settle_cycles * period
    stop = start + cycles * period
    return {
        "pce_pct": efficiency(table, start, stop, store_farad, load_ohm),
        "vce": voltage_ratio(table, start, stop, peak),
        "reverse_pct": reverse_share(table, cycles_of(frequency, start, cycles)),
        "switch_pulses": count_pulses(table, "gate_a", start, stop)
        + count_pulses(table, "gate_b", start, stop),
    }
