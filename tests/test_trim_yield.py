import random

import pytest

from spirec import trim, trim_yield

LSB = 2.849e-3


def test_zero_noise_and_zero_offset():
    result = trim_yield.simulate(LSB, 0.0, 0.0, samples=50)
    assert result["yield_pct"] == 100.0
    assert result["residual_max_mv"] == 0.0
    # five unanimous openings of 6 reads, a settle cycle after each code
    assert result["mean_reads"] == 30
    assert result["mean_cycles"] == 35
    assert result["trim_time_us"] == pytest.approx(17.5)


def test_uniform_residual_gives_the_known_yield():
    # A 4 mV bank rounds at the production half-LSB (1.42 mV), so the residual is uniform over
    # -2.58 to +1.42 mV and 73% of comparators, 53% of pairs, end within 1.5 mV.
    result = trim_yield.simulate(4e-3, 10e-3, 0.0, samples=10000)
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
