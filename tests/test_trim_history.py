import pytest

from spirec import trim, trim_history


class HysteresisTester:
    """A comparator whose trip point moves by shift after a high decision."""

    def __init__(self, trip, shift):
        self.trip = trip
        self.shift = shift
        self.last = 0
        self.samples = []

    def decide(self, differential):
        threshold = self.trip + (self.shift if self.last else 0.0)
        self.last = 1 if differential > threshold else 0
        self.samples.append({"input_mv": differential})
        return self.last


@pytest.mark.parametrize("shift", [0.5e-3, -0.3e-3])
def test_bisection_after_a_decision_finds_the_conditioned_trip(shift):
    tester = HysteresisTester(1e-3, shift)
    after_high, _ = trim_history.bisect(tester, -2e-3, 4e-3, 14, before=0.1)
    after_low, trials = trim_history.bisect(tester, -2e-3, 4e-3, 14, before=-0.1)
    assert after_high == pytest.approx(1e-3 + shift, abs=1e-6)
    assert after_low == pytest.approx(1e-3, abs=1e-6)
    # only the trials' own cycles are kept, not the preceding decisions
    assert len(trials) == 14
    assert all(abs(sample["input_mv"]) < 0.01 for sample in trials)


NETLIST = """.subckt spirec_cmp inp inn clk c0 c1 c2 c3 c4 outp outn vdd vss
X1 fa plate_on sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 plate_on c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 fa plate_lsb sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 plate_lsb c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 fb plate_tied sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 plate_tied vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 fb plate_fixed sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X8 plate_fixed vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 fa vss sky130_fd_pr__cap_mim_m3_1 l=9.45 w=9.45
.ends
"""


def test_off_plates_known_answer():
    assert trim_history.off_plates(NETLIST) == {"fa": "plate_lsb", "fb": "plate_tied"}


def test_off_plates_missing_side_fails():
    with pytest.raises(trim.TrimError):
        trim_history.off_plates(NETLIST.replace("X6 plate_tied vss", "X6 plate_tied vdd"))


class OutputSession:
    def __init__(self, outp, outn):
        self.levels = {"v(outp_a)": outp, "v(outn_a)": outn}

    def alter(self, source, value):
        pass

    def run_until(self, time):
        pass

    def last(self, name):
        return self.levels.get(name, 0.9)


@pytest.mark.parametrize("outp, outn, bit", [(1.8, 0.0, 1), (0.0, 1.8, 0)])
def test_decision_read_from_the_outputs(outp, outn, bit):
    tester = trim_history.HistoryTester(OutputSession(outp, outn), 1.8, 1.6, {})
    assert tester.decide(0.0) == bit


@pytest.mark.parametrize("outp, outn", [(0.9, 0.9), (1.8, 1.8), (0.0, 0.0)])
def test_undecided_outputs_fail(outp, outn):
    tester = trim_history.HistoryTester(OutputSession(outp, outn), 1.8, 1.6, {})
    with pytest.raises(trim.TrimError):
        tester.decide(0.0)


class TimedSession(OutputSession):
    def __init__(self):
        super().__init__(1.8, 0.0)
        self.events = []

    def alter(self, source, value):
        self.events.append(("alter", source))

    def run_until(self, time):
        self.events.append(("run", time))


@pytest.mark.parametrize("early, change_after_edge", [(False, 300e-9), (True, 240e-9)])
def test_pads_change_at_the_strobe_or_before_the_precharge(early, change_after_edge):
    session = TimedSession()
    tester = trim_history.HistoryTester(session, 1.8, 1.6, {}, early)
    tester.decide(0.0)
    tester.decide(1e-3)
    second_alter = [k for k, event in enumerate(session.events) if event[0] == "alter"][2]
    last_run = session.events[second_alter - 1][1]
    edge = trim_history.PERIOD + trim_history.CLOCK_DELAY
    assert last_run - edge == pytest.approx(change_after_edge, abs=1e-12)
    assert last_run < edge + 250e-9 if early else last_run > edge + 250e-9


def test_full_bracket_reads_both_ends_then_bisects():
    tester = HysteresisTester(-0.8e-3, 0.0)
    assert trim_history.full_bracket(tester, 0.0) == pytest.approx(-0.8e-3, abs=0.06e-3)
    assert [sample["input_mv"] for sample in tester.samples[:3]] == pytest.approx([-0.12, 0.12, 0.0])


class ResidueTester(HysteresisTester):
    """A trip point moved by a share of the differential of the decision before."""

    def __init__(self, trip, share):
        super().__init__(trip, 0.0)
        self.share = share
        self.previous = 0.0

    def decide(self, differential):
        self.last = 1 if differential > self.trip + self.share * self.previous else 0
        self.previous = differential
        self.samples.append({"input_mv": differential})
        return self.last


def test_full_bracket_after_a_high_end_read_is_led_astray():
    # the +120 mV end read lifts the first step's trip point over it, so the search ends there
    tester = ResidueTester(-0.8e-3, 0.005)
    assert trim_history.full_bracket(tester, -0.5e-3) == pytest.approx(-0.5e-3, abs=0.06e-3)
    assert trim_history.full_bracket(ResidueTester(-0.8e-3, 0.0), -0.5e-3) == \
        pytest.approx(-0.8e-3, abs=0.06e-3)


def test_centre_read_before_the_steps_keeps_the_full_bracket_on_track():
    tester = ResidueTester(-0.8e-3, 0.005)
    assert trim_history.full_bracket(tester, -0.5e-3, centre_read=True) == \
        pytest.approx(-0.8e-3, abs=0.06e-3)


def test_full_bracket_outside_fails():
    with pytest.raises(trim.TrimError):
        trim_history.full_bracket(HysteresisTester(0.2, 0.0), 0.0)
