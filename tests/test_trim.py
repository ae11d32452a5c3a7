import random

import pytest

from spirec import trim


class ModelTester:
    """A deterministic comparator: trip(code) = offset + (code - 16) * step."""

    def __init__(self, offset, step=trim.LSB_V, rail=1.8):
        self.offset = offset
        self.step = step
        self.rail = rail
        self.code = {}
        self.pads = (trim.TRIM_CM_V, trim.TRIM_CM_V)
        self.comparator = None
        self.reads = 0

    def trip(self, code):
        return self.offset + (code - trim.MID_CODE) * self.step

    def set_code(self, comparator, code):
        self.comparator = comparator
        self.code[comparator] = code

    def set_pads(self, positive, negative):
        self.pads = (positive, negative)

    def read(self, cycles):
        self.reads += cycles
        differential = self.pads[0] - self.pads[1]
        high = differential > self.trip(self.code[self.comparator])
        return [self.rail if high else 0.0] * cycles


def offset_for(fractional_code, step=trim.LSB_V):
    """Offset whose ideal (real-valued) code is fractional_code."""
    return (trim.MID_CODE - fractional_code) * step


@pytest.mark.parametrize("edge", [5, 12, 16, 23])
def test_rounds_to_nearer_code(edge):
    assert trim.search(ModelTester(offset_for(edge + 0.9)), "a") == edge + 1
    assert trim.search(ModelTester(offset_for(edge + 0.1)), "a") == edge


def test_sign_only_search_would_truncate():
    tester = ModelTester(offset_for(9.9))
    assert trim.search(tester, "a", lsb=0.0) == 9
    assert trim.search(tester, "a") == 10


def test_known_codes_and_sign():
    assert trim.search(ModelTester(+20e-3), "a") == 9
    assert trim.search(ModelTester(-20e-3), "a") == 23
    assert trim.search(ModelTester(0.0), "a") == 16


def test_saturates_at_ends():
    assert trim.search(ModelTester(+80e-3), "a") == 0
    assert trim.search(ModelTester(-80e-3), "a") == 31


def test_trip_point_known_answer():
    tester = ModelTester(12.3e-3)
    assert trim.trip_point(tester, "a", 16) == pytest.approx(12.3e-3, abs=0.06e-3)
    assert trim.trip_point(tester, "a", 20) == pytest.approx(12.3e-3 + 4 * trim.LSB_V,
                                                            abs=0.06e-3)


def test_trip_point_outside_bracket_fails():
    with pytest.raises(trim.TrimError):
        trim.trip_point(ModelTester(0.2), "a", 16)


def test_characterise_known_trip_points():
    tester = ModelTester(12.3e-3)
    code, trips = trim.characterise(tester, "a")
    assert code == 12
    assert sorted(trips) == [0, 12, 16, 31]
    for each, trip in trips.items():
        assert trip == pytest.approx(tester.trip(each), abs=0.06e-3)


def test_characterise_with_the_neighbours():
    tester = ModelTester(12.3e-3)
    code, trips = trim.characterise(tester, "a", neighbours=True)
    assert code == 12
    assert sorted(trips) == [0, 11, 12, 13, 16, 31]
    for each, trip in trips.items():
        assert trip == pytest.approx(tester.trip(each), abs=0.06e-3)
    assert abs(trips[12]) < min(abs(trips[11]), abs(trips[13]))


def test_near_bracket_saves_reads():
    near = ModelTester(12.3e-3)
    trim.characterise(near, "a")
    full = ModelTester(12.3e-3)
    trim.search(full, "a")
    for code in (0, 12, 16, 31):
        trim.trip_point(full, "a", code)
    assert near.reads < full.reads - 12


@pytest.mark.parametrize("step", [2 * trim.LSB_V, 0.5 * trim.LSB_V, -trim.LSB_V])
def test_trip_points_far_from_the_nominal_step(step):
    # ends 16 steps from mid-code, well outside the near bracket, so the full one is used
    tester = ModelTester(-3e-3, step)
    code, trips = trim.characterise(tester, "a")
    for end in (0, trim.MAX_CODE):
        assert trips[end] == pytest.approx(tester.trip(end), abs=0.06e-3)


def test_trip_point_near_rejects_a_trip_outside_both_brackets():
    with pytest.raises(trim.TrimError):
        trim.trip_point_near(ModelTester(0.2), "a", 16, expected=0.0)


def test_residual_after_trim_is_half_lsb():
    # offsets over the bank's reach, 15 LSB either side of mid-code
    for step in range(-40, 41, 3):
        offset = step / 40 * 15 * trim.LSB_V
        tester = ModelTester(offset)
        code, trips = trim.characterise(tester, "a")
        assert abs(trips[code]) <= trim.LSB_V / 2 + 0.1e-3


def figures_of(offset_a, offset_b, step_a=trim.LSB_V, step_b=trim.LSB_V):
    results = {}
    for name, offset, step in (("a", offset_a, step_a), ("b", offset_b, step_b)):
        results[name] = trim.characterise(ModelTester(offset, step), name)
    return trim.figures(results)


def test_figures_known_answers():
    result = figures_of(10e-3, -4e-3)
    assert result["untrimmed_mv"] == pytest.approx(10.0, abs=0.1)
    assert result["reach_mv"] == pytest.approx(15 * trim.LSB_V * 1e3, abs=0.2)


def test_figures_take_the_worse_comparator_in_either_order():
    first = figures_of(10e-3 + 1.4e-3, 0.2e-3, step_a=3.3e-3, step_b=2.9e-3)
    second = figures_of(0.2e-3, 10e-3 + 1.4e-3, step_a=2.9e-3, step_b=3.3e-3)
    assert first["offset_mv"] == pytest.approx(second["offset_mv"], abs=0.1)
    assert first["offset_mv"] > 1.0
    assert first["reach_mv"] == pytest.approx(15 * 2.9, abs=0.2)
    assert second["reach_mv"] == pytest.approx(15 * 2.9, abs=0.2)


def test_reversed_bank_gives_negative_reach():
    # code 0 lies 16 steps below mid-code, on the wrong side
    assert figures_of(0.0, 0.0, step_a=-3.3e-3)["reach_mv"] == pytest.approx(-16 * 3.3,
                                                                              abs=0.2)


class GarbledTester(ModelTester):
    def __init__(self, levels):
        super().__init__(0.0)
        self.levels = levels

    def read(self, cycles):
        return self.levels[:cycles]


@pytest.mark.parametrize("levels", [[0.9, 0.9, 0.9], [], [None, None, None],
                                    [float("nan")] * 3])
def test_garbled_or_missing_read_fails(levels):
    with pytest.raises(trim.TrimError):
        trim.search(GarbledTester(levels), "a")


class OneGarbleTester(ModelTester):
    """Reads well except for one cycle, where cmp_out sits between the levels."""

    def __init__(self, offset, garbled_cycle):
        super().__init__(offset)
        self.garbled_cycle = garbled_cycle

    def read(self, cycles):
        first = self.reads + 1
        levels = super().read(cycles)
        if first <= self.garbled_cycle < first + cycles:
            levels[self.garbled_cycle - first] = 0.5 * self.rail
        return levels


def test_one_garbled_read_in_the_near_bracket_fails_rather_than_falling_back():
    # cycle 1 settles the code and is not read; cycle 2 is the bracket's low check
    with pytest.raises(trim.TrimError):
        trim.trip_point_near(OneGarbleTester(0.0, 2), "a", 16, expected=0.0)
    assert trim.trip_point_near(OneGarbleTester(0.0, 1), "a", 16, expected=0.0) == \
        pytest.approx(0.0, abs=0.06e-3)


def test_operating_code_steps_toward_early_turn_off():
    assert trim.operating_code(16) == (17, False)
    assert trim.operating_code(0) == (1, False)


def test_operating_code_at_top_code_is_flagged_not_wrapped():
    assert trim.operating_code(trim.MAX_CODE) == (trim.MAX_CODE, True)


@pytest.mark.parametrize("code", [-1, 32])
def test_operating_code_rejects_codes_off_the_bus(code):
    with pytest.raises(trim.TrimError):
        trim.operating_code(code)


class NoisyTester(ModelTester):
    """Each read sees the pad differential plus Gaussian noise."""

    def __init__(self, offset, noise, seed=1):
        super().__init__(offset)
        self.noise = noise
        self.random = random.Random(seed)

    def read(self, cycles):
        self.reads += cycles
        levels = []
        for _ in range(cycles):
            differential = self.pads[0] - self.pads[1] + self.random.gauss(0.0, self.noise)
            high = differential > self.trip(self.code[self.comparator])
            levels.append(self.rail if high else 0.0)
        return levels


class ScriptedTester(ModelTester):
    """Returns the given bits, one a cycle, and counts the cycles read."""

    def __init__(self, bits):
        super().__init__(0.0)
        self.bits = list(bits)

    def read(self, cycles):
        levels = [self.rail if bit else 0.0 for bit in self.bits[self.reads:self.reads + cycles]]
        self.reads += cycles
        return levels


# a settle cycle and the opening reads at each step
STEP_CYCLES = trim.CODE_SETTLE_CYCLES + trim.OPENING_READS


def test_noiseless_vote_stops_after_the_opening():
    assert trim.read_vote(ScriptedTester([1] * 200)) == (1, 6)
    assert trim.read_vote(ScriptedTester([0] * 200)) == (0, 6)
    tester = ModelTester(offset_for(10.2))
    assert trim.search(tester, "a") == 10
    assert tester.reads == trim.CODE_BITS * STEP_CYCLES


def test_split_opening_reads_on_to_the_lead():
    # 5 to 1 after the opening, then eight more ones give a lead of 12
    bits = [1, 0, 1, 1, 1, 1] + [1] * 20
    assert trim.read_vote(ScriptedTester(bits)) == (1, 14)
    bits = [0, 0, 1, 0, 0, 0] + [0] * 20
    assert trim.read_vote(ScriptedTester(bits)) == (0, 14)


def test_lead_is_counted_over_mixed_reads():
    # a split opening, then reads that reach a lead of 12 only at the 22nd
    bits = [1, 0, 1, 0, 1, 0] + [1, 1, 0] * 4 + [1] * 8
    assert trim.read_vote(ScriptedTester(bits)) == (1, 26)


def test_longer_lead_and_opening_take_more_reads():
    assert trim.read_vote(ScriptedTester([0] * 200), opening=8) == (0, 8)
    assert trim.read_vote(ScriptedTester([1, 0] + [1] * 40), lead=16, opening=2) == (1, 18)


def test_noisy_part_near_the_trip_reads_more():
    # ideal code 10.5, so the last step's trial (11) sits exactly on its trip point
    quiet = ModelTester(offset_for(10.5) + 0.05 * trim.LSB_V)
    trim.search(quiet, "a")
    reads = []
    for seed in range(20):
        noisy = NoisyTester(offset_for(10.5), 0.5 * trim.LSB_V, seed)
        assert trim.search(noisy, "a") in (10, 11)
        reads.append(noisy.reads)
    assert sum(reads) / len(reads) > quiet.reads + 30


def test_noisy_part_away_from_the_trip_finds_its_code():
    for seed in range(20):
        assert trim.search(NoisyTester(offset_for(12.0), 0.3 * trim.LSB_V, seed), "a") == 12


def test_close_call_at_the_first_step_is_voted():
    # ideal code 15.5, so the first trial (16) sits on its trip point
    for seed in range(20):
        noisy = NoisyTester(offset_for(15.5), 0.5 * trim.LSB_V, seed)
        assert trim.search(noisy, "a") in (15, 16)


def test_vote_decided_by_majority():
    # alternating reads never give a lead of 12, so the 65th read of one side decides
    assert trim.read_vote(ScriptedTester([1, 0] * 62 + [1, 1, 1, 1])) == (1, 127)
    assert trim.read_vote(ScriptedTester([0, 1] * 62 + [0, 0, 0, 0])) == (0, 127)


def test_tied_vote_drops_the_bit():
    assert trim.read_vote(ScriptedTester([1, 0] * 64 + [1] * 10)) == (0, 128)


def test_only_the_last_steps_vote_when_asked():
    tester = ModelTester(offset_for(10.2))
    assert trim.search(tester, "a", voting_steps=2) == 10
    assert tester.reads == (3 * (trim.CODE_SETTLE_CYCLES + trim.READS_PER_STEP)
                            + 2 * STEP_CYCLES)


def test_three_read_majority_when_the_vote_is_off():
    tester = ModelTester(offset_for(10.2))
    assert trim.search(tester, "a", vote_limit=None) == 10
    assert tester.reads == trim.CODE_BITS * (trim.CODE_SETTLE_CYCLES + trim.READS_PER_STEP)


@pytest.mark.parametrize("level", [0.9, None, float("nan")])
@pytest.mark.parametrize("step", [0, 4])
def test_garbled_vote_read_fails(level, step):
    # the third read of the given step's opening
    garbled_cycle = step * STEP_CYCLES + trim.CODE_SETTLE_CYCLES + 3

    class Garble(ModelTester):
        def read(self, cycles):
            first = self.reads + 1
            levels = super().read(cycles)
            if first <= garbled_cycle < first + cycles:
                levels[garbled_cycle - first] = level
            return levels

    with pytest.raises(trim.TrimError):
        trim.search(Garble(offset_for(10.2)), "a")


def test_missing_vote_read_fails():
    with pytest.raises(trim.TrimError):
        trim.read_vote(ScriptedTester([1, 1, 1]))
    with pytest.raises(trim.TrimError):
        trim.read_vote(ScriptedTester([1, 0, 1, 1, 1, 1, 1]))


def test_common_mode_keeps_the_specification_on_a_full_rail():
    assert trim.common_mode(1.8) == pytest.approx(1.6)
    assert trim.common_mode(1.7) == pytest.approx(1.6)


def test_common_mode_follows_a_lower_rail():
    assert trim.common_mode(1.5) == pytest.approx(1.4)
    assert trim.common_mode(1.65) == pytest.approx(1.55)


@pytest.mark.parametrize("rail", [0.0, -1.5, float("nan")])
def test_common_mode_rejects_a_garbled_rail(rail):
    with pytest.raises(trim.TrimError):
        trim.common_mode(rail)


class PadRecorder(ModelTester):
    def __init__(self, offset):
        super().__init__(offset, rail=1.5)
        self.highest = 0.0
        self.lowest = 10.0

    def set_pads(self, positive, negative):
        super().set_pads(positive, negative)
        self.highest = max(self.highest, positive, negative)
        self.lowest = min(self.lowest, positive, negative)


@pytest.mark.parametrize("offset", [-30e-3, 0.0, 30e-3])
def test_pads_stay_inside_a_low_rail(offset):
    tester = PadRecorder(offset)
    common_mode = trim.common_mode(tester.rail)
    code, trips = trim.characterise(tester, "a", common_mode=common_mode)
    assert abs(trips[code]) <= trim.LSB_V / 2 + 0.1e-3
    # the full bracket's +-60 mV about 1.4 V
    assert tester.highest == pytest.approx(1.46, abs=1e-6)
    assert tester.lowest == pytest.approx(1.34, abs=1e-6)


class HistoryTester(ModelTester):
    """Each decision sees 0.5% of the previous decision's differential against it."""

    def __init__(self, offset):
        super().__init__(offset)
        self.previous = 0.0

    def read(self, cycles):
        levels = []
        for _ in range(cycles):
            self.reads += 1
            differential = self.pads[0] - self.pads[1]
            high = differential - 0.005 * self.previous > self.trip(self.code[self.comparator])
            self.previous = differential
            levels.append(self.rail if high else 0.0)
        return levels


def test_centre_read_cancels_the_history_of_the_bracket_end():
    # trip 0.3 mV below the centre: after the +120 mV end read the first centre decision sees
    # -0.6 mV and reads low
    trip = -0.3e-3
    offset = trip
    found = trim.trip_point(HistoryTester(offset), "a", trim.MID_CODE)
    assert found == pytest.approx(trip, abs=0.1e-3)
    skewed = trim.trip_point(HistoryTester(offset), "a", trim.MID_CODE, centre_reads=0)
    assert skewed > 0


def test_centre_read_costs_one_cycle():
    plain = ModelTester(0.0)
    trim.trip_point(plain, "a", trim.MID_CODE, centre_reads=0)
    tester = ModelTester(0.0)
    trim.trip_point(tester, "a", trim.MID_CODE)
    assert tester.reads == plain.reads + 1
    near = ModelTester(0.0)
    trim.trip_point_near(near, "a", trim.MID_CODE + 1, trim.LSB_V)
    assert near.reads == trim.CODE_SETTLE_CYCLES + 2 + trim.NEAR_STEPS


class CurvedTester(ModelTester):
    """Steps that shrink toward both ends, which lie the given amounts below the line."""

    def __init__(self, offset, bottom=trim.END_BOW_V[0], top=trim.END_BOW_V[trim.MAX_CODE]):
        super().__init__(offset)
        self.bottom = bottom
        self.top = top

    def trip(self, code):
        distance = code - trim.MID_CODE
        if distance < 0:
            bow = self.bottom * (distance / trim.MID_CODE) ** 2
        else:
            bow = self.top * (distance / (trim.MAX_CODE - trim.MID_CODE)) ** 2
        return self.offset + distance * self.step + bow


@pytest.mark.parametrize("offset, bottom, top", [(12.3e-3, -2.9e-3, -1.4e-3),
                                                 (-7.9e-3, -2.6e-3, -1.7e-3),
                                                 (1.1e-3, -3.2e-3, -1.1e-3),
                                                 (0.0, -2.9e-3, -1.4e-3),
                                                 (30e-3, -2.9e-3, -1.4e-3)])
def test_narrow_brackets_end_in_the_same_cells(offset, bottom, top):
    plain = CurvedTester(offset, bottom, top)
    narrow = CurvedTester(offset, bottom, top)
    code, trips = trim.characterise(plain, "a")
    narrow_code, narrow_trips = trim.characterise(narrow, "a", narrow=True)
    assert narrow_code == code
    assert narrow_trips == pytest.approx(trips, abs=1e-9)
    assert narrow.reads < plain.reads - 12


def test_straight_bank_falls_back_to_the_same_cells():
    # ends 2.9 and 1.4 mV above the narrow brackets' centres, outside their 64 cells
    plain = CurvedTester(4e-3, 0.0, 0.0)
    narrow = CurvedTester(4e-3, 0.0, 0.0)
    code, trips = trim.characterise(plain, "a")
    narrow_code, narrow_trips = trim.characterise(narrow, "a", narrow=True)
    assert narrow_code == code
    assert narrow_trips == pytest.approx(trips, abs=1e-9)


def test_narrow_brackets_read_no_ends():
    # search, then a settle cycle and the steps at mid-code, both ends and the found code
    tester = CurvedTester(offset_for(10.2))
    code, _ = trim.characterise(tester, "a", narrow=True)
    assert code == 10
    assert tester.reads == (trim.CODE_BITS * STEP_CYCLES + 4 * trim.CODE_SETTLE_CYCLES
                            + trim.MID_STEPS + 2 * trim.END_STEPS + trim.FOUND_STEPS)


def test_grid_bracket_known_answer():
    # 8 cells of a grid through 0, about 1 mV: 0.762 to 1.230 mV, and the trip in the cell
    # from 0.879 to 0.938 mV
    tester = ModelTester(0.9e-3)
    found = trim.trip_point_on_grid(tester, "a", 16, 0.0, 1e-3, 3)
    assert found == pytest.approx(15.5 * trim.GRID_CELL_V, abs=1e-9)
    assert tester.reads == trim.CODE_SETTLE_CYCLES + 3


@pytest.mark.parametrize("outside, inside", [(0.7e-3, 0.78e-3), (1.25e-3, 1.2e-3)])
def test_grid_bracket_checks_an_end_cell(outside, inside):
    # the same bracket, 0.762 to 1.230 mV, with the trip beyond an end or in an end cell
    with pytest.raises(trim.OutsideBracket):
        trim.trip_point_on_grid(ModelTester(outside), "a", 16, 0.0, 1e-3, 3)
    tester = ModelTester(inside)
    found = trim.trip_point_on_grid(tester, "a", 16, 0.0, 1e-3, 3)
    assert found == pytest.approx(inside, abs=0.5 * trim.GRID_CELL_V)
    assert tester.reads == trim.CODE_SETTLE_CYCLES + 3 + 1


@pytest.mark.parametrize("step", [2 * trim.LSB_V, 0.5 * trim.LSB_V])
def test_narrow_falls_back_outside_its_brackets(step):
    tester = ModelTester(-3e-3, step)
    code, trips = trim.characterise(tester, "a", narrow=True)
    for each in (0, code, trim.MID_CODE, trim.MAX_CODE):
        assert trips[each] == pytest.approx(tester.trip(each), abs=0.03e-3)


class SwappedPadsTester(ModelTester):
    def set_pads(self, positive, negative):
        super().set_pads(negative, positive)


def test_narrow_with_swapped_pads_fails():
    with pytest.raises(trim.TrimError):
        trim.characterise(SwappedPadsTester(4e-3), "a", narrow=True)


def test_garbled_read_in_a_narrow_bracket_fails_rather_than_falling_back():
    # the search takes 35 cycles, mid-code then settles in cycle 36 and bisects from 37
    with pytest.raises(trim.TrimError) as error:
        trim.characterise(OneGarbleTester(offset_for(10.2), 38), "a", narrow=True)
    assert not isinstance(error.value, trim.OutsideBracket)
