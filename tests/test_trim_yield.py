import functools
import random

import pytest

from spirec import trim, trim_yield

LSB = 2.849e-3


def test_zero_noise_and_zero_offset():
    result = trim_yield.simulate(LSB, 0.0, 0.0, samples=50, unit_sigma=0)
    assert result["yield_pct"] == 100.0
    assert result["residual_max_mv"] == 0.0
    # five unanimous openings of 6 reads, a settle cycle after each code
    assert result["mean_reads"] == 30
    assert result["mean_cycles"] == 35
    assert result["trim_time_us"] == pytest.approx(17.5)


def test_uniform_residual_gives_the_known_yield():
    # A 4 mV bank rounds at the production half-LSB (1.42 mV), so the residual is uniform over
    # -2.58 to +1.42 mV and 73% of comparators, 53% of pairs, end within 1.5 mV.
    result = trim_yield.simulate(4e-3, 10e-3, 0.0, samples=10000, unit_sigma=0)
    high = trim.LSB_V / 2
    share = (1.5e-3 + high) / 4e-3
    assert result["yield_comparator_pct"] == pytest.approx(100 * share, abs=1.5)
    assert result["yield_pct"] == pytest.approx(100 * share ** 2, abs=2.0)
    assert result["residual_max_mv"] == pytest.approx(1e3 * (4e-3 - high), abs=0.05)
    assert result["comparators"] == 2 * result["samples"]


def test_noise_of_many_lsb_gives_a_low_yield():
    result = trim_yield.simulate(LSB, 5e-3, 10 * LSB, samples=500)
    assert result["yield_pct"] < 20
    assert result["mean_reads"] > 40


def test_offset_beyond_reach():
    draw = random.Random(1).gauss
    residual, cycles = trim_yield.trim_one(60e-3, LSB, 0.0, draw)
    assert residual == pytest.approx(60e-3 - 16 * LSB)
    assert cycles == 35
    residual, _ = trim_yield.trim_one(-60e-3, LSB, 0.0, draw)
    assert residual == pytest.approx(-60e-3 + 15 * LSB)
    residual, _ = trim_yield.trim_one(60e-3, LSB, 0.0, draw, reach=40e-3)
    assert residual == pytest.approx(20e-3)


def test_offset_inside_reach_trims_to_the_nearer_code():
    draw = random.Random(1).gauss
    residual, _ = trim_yield.trim_one(20e-3, LSB, 0.0, draw)
    assert residual == pytest.approx(20e-3 - 7 * LSB)


def test_offsets_far_beyond_reach_give_no_yield():
    assert trim_yield.simulate(LSB, 1.0, 0.0, samples=300)["yield_pct"] < 2


def test_reads_grow_with_noise_and_votes_beat_three():
    quiet = trim_yield.simulate(LSB, 10e-3, 0.0, samples=2000)
    noisy = trim_yield.simulate(LSB, 10e-3, 0.7e-3, samples=2000)
    three = trim_yield.simulate(LSB, 10e-3, 0.7e-3, samples=2000, vote_limit=None)
    assert noisy["mean_reads"] > quiet["mean_reads"] + 5
    assert three["mean_reads"] == trim.CODE_BITS * trim.READS_PER_STEP
    assert noisy["yield_pct"] > three["yield_pct"] + 3


def test_fixed_seed_repeats():
    first = trim_yield.simulate(LSB, 10e-3, 0.7e-3, samples=200, seed=3)
    assert trim_yield.simulate(LSB, 10e-3, 0.7e-3, samples=200, seed=3) == first
    assert trim_yield.simulate(LSB, 10e-3, 0.7e-3, samples=200, seed=4) != first


@pytest.mark.parametrize("arguments", [
    (0.0, 10e-3, 0.7e-3), (-LSB, 10e-3, 0.7e-3), (float("nan"), 10e-3, 0.7e-3),
    (LSB, -1e-3, 0.7e-3), (LSB, 10e-3, float("inf")), (LSB, 10e-3, None), ("2.8e-3", 10e-3, 0.0),
])
def test_garbled_inputs_fail(arguments):
    with pytest.raises(ValueError):
        trim_yield.simulate(*arguments, samples=10)


def test_garbled_reach_fails():
    with pytest.raises(ValueError):
        trim_yield.simulate(LSB, 10e-3, 0.7e-3, samples=10, reach_v=float("nan"))


# bank mismatch

def test_ideal_bank_repeats_the_earlier_model_exactly(monkeypatch):
    # figures of the model before the bank carried mismatch, same inputs and seed; the search
    # then rounded with a half LSB of 2.849 mV
    monkeypatch.setattr(trim, "search", functools.partial(trim.search, lsb=2.849e-3))
    earlier = {"yield_pct": 99.33333333333333, "yield_comparator_pct": 99.66666666666667,
               "mean_reads": 44.443333333333335, "mean_cycles": 49.443333333333335,
               "trim_time_us": 24.721666666666668, "trim_time_max_us": 78.5,
               "residual_rms_mv": 0.8112721736498234, "residual_max_mv": 1.5835184773002955,
               "samples": 300, "comparators": 600}
    result = trim_yield.simulate(2.849e-3, 10e-3, 0.589e-3, samples=300, seed=5, unit_sigma=0)
    assert result.pop("unit_sigma_pct") == 0
    assert result == earlier


def test_zero_unit_errors_change_nothing():
    offsets = random.Random(2)
    for _ in range(50):
        offset = offsets.gauss(0.0, 10e-3)
        plain = trim_yield.trim_one(offset, LSB, 0.589e-3, random.Random(7).gauss)
        zeros = trim_yield.trim_one(offset, LSB, 0.589e-3, random.Random(7).gauss,
                                    units=[0.0] * 31)
        assert zeros == plain


@pytest.mark.parametrize("unit, bit", [(1, 0), (3, 1), (5, 2), (12, 3), (31, 4)])
@pytest.mark.parametrize("error", [0.3, -0.2])
def test_one_unit_off_moves_only_the_codes_that_switch_it(unit, bit, error):
    units = [0.0] * 31
    units[unit - 1] = error
    ideal = trim_yield.ModelComparator(1e-3, LSB, 0.0, None)
    skewed = trim_yield.ModelComparator(1e-3, LSB, 0.0, None, units=units)
    for code in range(32):
        moved = error * LSB if code >> bit & 1 else 0.0
        assert skewed.trip(code) - ideal.trip(code) == pytest.approx(moved, abs=1e-12)


def test_wide_carry_step_leaves_the_search_at_the_code_below():
    # unit 16 is 7% large, so code 16 sits 1.07 LSB above code 15; with the offset putting 15
    # at -1.6 mV, code 16 lies at +1.45 mV, above the search's half LSB, and the search stays
    units = [0.0] * 31
    units[15] = 0.0705
    offset = LSB - 1.6e-3
    draw = random.Random(1).gauss
    comparator = trim_yield.ModelComparator(offset, LSB, 0.0, draw, units=units)
    assert comparator.trip(15) == pytest.approx(-1.6e-3)
    assert comparator.trip(16) == pytest.approx(1.45e-3, abs=1e-6)
    residual, _ = trim_yield.trim_one(offset, LSB, 0.0, draw, units=units)
    assert residual == pytest.approx(-1.6e-3)

    # the nearest-code step moves it up to 16
    code, trips = trim.nearest_code(comparator, "a", 15, LSB)
    assert code == 16 and comparator.code == 16
    assert sorted(trips) == [14, 15, 16]
    assert trips[15] == pytest.approx(-1.6e-3, abs=0.06e-3)
    assert trips[16] == pytest.approx(1.45e-3, abs=0.06e-3)
    residual, _ = trim_yield.trim_one(offset, LSB, 0.0, draw, units=units, nearest_reads=1)
    assert residual == pytest.approx(1.45e-3, abs=1e-6)


def test_reach_still_holds_the_correction():
    units = [0.01] * 31
    comparator = trim_yield.ModelComparator(0.0, LSB, 0.0, None, reach=30e-3, units=units)
    assert comparator.trip(31) == pytest.approx(30e-3)
    assert comparator.trip(0) == pytest.approx(-30e-3)


def test_mismatch_spreads_the_residual():
    # a bank whose LSB is the search's own, so an ideal one rounds within half of it
    lsb = trim.LSB_V
    ideal = trim_yield.simulate(lsb, 10e-3, 0.0, samples=2000, unit_sigma=0)
    wide = trim_yield.simulate(lsb, 10e-3, 0.0, samples=2000, unit_sigma=0.05)
    assert ideal["residual_max_mv"] <= 1e3 * lsb / 2 + 1e-9
    assert wide["residual_max_mv"] > 1e3 * lsb / 2 + 0.2
    assert wide["yield_pct"] < ideal["yield_pct"]
    assert wide["unit_sigma_pct"] == 5.0


def test_banks_do_not_disturb_the_offsets():
    # a noiseless search reads 30 times at any offset, so both runs draw the same offsets
    ideal = trim_yield.simulate(LSB, 10e-3, 0.0, samples=300, unit_sigma=0)
    kit = trim_yield.simulate(LSB, 10e-3, 0.0, samples=300)
    assert kit["unit_sigma_pct"] == pytest.approx(100 * 4.7e-3 / 1.15)
    assert kit["residual_rms_mv"] == pytest.approx(ideal["residual_rms_mv"], rel=0.02)


def test_nearest_code_reads():
    # 30 search reads, then three 8-step bisections with both ends read, a settle cycle each
    result = trim_yield.simulate(LSB, 0.0, 0.0, samples=20, unit_sigma=0, nearest_reads=1)
    assert result["residual_max_mv"] == 0.0
    assert result["mean_reads"] == 30 + 3 * (2 + 8)
    assert result["mean_cycles"] == 35 + 3 * (1 + 2 + 8)
    triple = trim_yield.simulate(LSB, 0.0, 0.0, samples=20, unit_sigma=0, nearest_reads=3)
    assert triple["mean_reads"] == 30 + 3 * (2 + 3 * 8)


@pytest.mark.parametrize("unit_sigma", [-0.004, float("nan"), float("inf"), None, "0.004"])
def test_garbled_unit_sigma_fails(unit_sigma):
    with pytest.raises(ValueError):
        trim_yield.simulate(LSB, 10e-3, 0.7e-3, samples=10, unit_sigma=unit_sigma)


@pytest.mark.parametrize("units", [[0.0] * 30, [0.0] * 32, [0.0] * 30 + [float("nan")]])
def test_garbled_bank_fails(units):
    with pytest.raises(ValueError):
        trim_yield.ModelComparator(0.0, LSB, 0.0, None, units=units)


@pytest.mark.parametrize("reads", [0, -1, 1.5])
def test_garbled_nearest_reads_fail(reads):
    with pytest.raises(ValueError):
        trim_yield.simulate(LSB, 10e-3, 0.7e-3, samples=10, nearest_reads=reads)
