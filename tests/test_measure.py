from pathlib import Path

import numpy as np
import pytest

from spirec import measure

CASES = Path(__file__).parent / "cases"
FREQUENCY = 20e3
PERIOD = 1 / FREQUENCY


def table(time, **columns):
    base = {name: np.zeros_like(time) for name in measure.COLUMNS}
    base["time"] = time
    base.update(columns)
    return base


def grid(cycles=3, points=6000):
    return np.linspace(0, cycles * PERIOD, points * cycles + 1)


def test_efficiency_known_answer():
    time = grid()
    vout = np.full_like(time, 1.6)
    # 2 mW in, 1.6 mW in the load, store unchanged
    result = measure.efficiency(table(time, vinp=np.full_like(time, 2.0),
                                      iin=np.full_like(time, 1e-3), vout=vout),
                                PERIOD, 3 * PERIOD, 1e-6, 1600.0)
    assert result == pytest.approx(80.0, rel=1e-6)


def test_efficiency_counts_stored_energy():
    time = grid()
    vout = 1.58 + 0.02 * time / time[-1]
    part = table(time, vinp=np.full_like(time, 2.0), iin=np.full_like(time, 1e-3), vout=vout)
    start, stop = PERIOD, 3 * PERIOD
    stored = 0.5e-6 * (np.interp(stop, time, vout) ** 2 - np.interp(start, time, vout) ** 2)
    load = np.mean(vout[(time >= start) & (time <= stop)] ** 2) / 1600 * (stop - start)
    expected = 100 * (stored + load) / (2e-3 * (stop - start))
    assert measure.efficiency(part, start, stop, 1e-6, 1600.0) == pytest.approx(expected,
                                                                                 rel=1e-3)


def test_efficiency_uses_terminal_difference():
    time = grid()
    part = table(time, vinp=np.full_like(time, 1.0), vinn=np.full_like(time, -1.0),
                 iin=np.full_like(time, 1e-3), vout=np.full_like(time, 1.6))
    assert measure.efficiency(part, PERIOD, 3 * PERIOD, 1e-6, 1600.0) == pytest.approx(80.0)


def test_voltage_ratio_known_answer():
    time = grid()
    vout = 1.6 + 0.1 * np.sin(2 * np.pi * FREQUENCY * time)
    assert measure.voltage_ratio(table(time, vout=vout), PERIOD, 3 * PERIOD, 1.8) == \
        pytest.approx(1.6 / 1.8, rel=1e-4)


def lagging(time, lag):
    omega = 2 * np.pi * FREQUENCY
    return np.sin(omega * time), 1e-3 * np.sin(omega * time - lag)


def test_reverse_share_known_answer():
    time = grid()
    vsrc, iin = lagging(time, np.pi / 3)
    share = measure.reverse_share(table(time, vsrc=vsrc, iin=iin), [(PERIOD, 2 * PERIOD)])
    assert share == pytest.approx(100 / 3, rel=3e-3)


def test_reverse_share_sign():
    time = grid()
    vsrc, iin = lagging(time, 0.0)
    assert measure.reverse_share(table(time, vsrc=vsrc, iin=iin),
                                 [(PERIOD, 2 * PERIOD)]) == pytest.approx(0.0, abs=1e-6)
    vsrc, iin = lagging(time, np.pi / 3)
    assert measure.reverse_share(table(time, vsrc=vsrc, iin=-iin),
                                 [(PERIOD, 2 * PERIOD)]) == pytest.approx(300.0, rel=3e-3)


def test_reverse_only_fails():
    time = grid()
    vsrc, iin = lagging(time, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.reverse_share(table(time, vsrc=vsrc, iin=-iin), [(PERIOD, 2 * PERIOD)])


@pytest.mark.parametrize("lags", [(0.2, 0.6), (0.6, 0.2)])
def test_reverse_share_takes_worse_cycle(lags):
    time = grid()
    first = time < 2 * PERIOD
    vsrc, iin_a = lagging(time, lags[0])
    _, iin_b = lagging(time, lags[1])
    iin = np.where(first, iin_a, iin_b)
    worst = max((1 - np.cos(lag)) / (1 + np.cos(lag)) for lag in lags)
    share = measure.reverse_share(table(time, vsrc=vsrc, iin=iin),
                                  measure.cycles_of(FREQUENCY, PERIOD, 2))
    assert share == pytest.approx(100 * worst, rel=5e-3)


def test_pulses_counted_per_gate():
    time = grid()
    vout = np.full_like(time, 1.6)
    phase = (time * FREQUENCY) % 1
    gate_a = np.where((phase > 0.1) & (phase < 0.4), 0.0, 1.6)
    gate_b = np.where((phase > 0.6) & (phase < 0.9), 0.0, 1.6)
    part = table(time, vout=vout, gate_a=gate_a, gate_b=gate_b)
    assert measure.count_pulses(part, "gate_a", PERIOD, 3 * PERIOD) == 2
    assert measure.count_pulses(part, "gate_b", PERIOD, 3 * PERIOD) == 2


def test_pulse_already_on_counts_and_chatter_shows():
    time = grid()
    vout = np.full_like(time, 1.6)
    phase = (time * FREQUENCY) % 1
    gate = np.where((phase < 0.2) | ((phase > 0.3) & (phase < 0.35)), 0.0, 1.6)
    part = table(time, vout=vout, gate_a=gate)
    assert measure.count_pulses(part, "gate_a", PERIOD, 2.9 * PERIOD) == 4


def test_window_outside_table_fails():
    time = grid(cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.eff_figures(table(time, vout=np.full_like(time, 1.6)), FREQUENCY, 1.8,
                            1e-6, 1600.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.dat")


def test_short_header_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "eff_short_header.dat")


def test_unparsed_value_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "eff_unparsed.dat")


def test_time_must_increase():
    time = grid()
    time[100] = time[99]
    with pytest.raises(measure.MeasureError):
        measure.check_table(table(time))
