import pytest

from spirec import trim, trim_bench


class FakeSession:
    """The trim deck's sources; q of the selected comparator follows a model trip point."""

    def __init__(self, rail, offsets):
        self.rail = rail
        self.offsets = offsets
        self.values = {}
        self.pads = []
        self.started = False
        self.clocked = []

    def alter(self, source, value):
        self.values[source] = value
        if source in ("vpad_p", "vpad_n"):
            self.pads.append((source, value, self.started))

    def run_until(self, time):
        self.started = True

    def last(self, name):
        comparator = name[len("v(q_"):-1]
        self.clocked.append(sorted(each for each in "ab" if self.values[f"ven_{each}"]))
        code = sum(1 << bit for bit in range(trim.CODE_BITS)
                   if self.values.get(f"vt{comparator}{bit}", 0.0) > 0.5 * self.rail)
        trip = self.offsets[comparator] + (code - trim.MID_CODE) * trim.LSB_V
        differential = self.values["vpad_p"] - self.values["vpad_n"]
        return self.rail if differential > trip else 0.0


@pytest.mark.parametrize("rail, common_mode", [(1.8, 1.6), (1.5, 1.4)])
def test_pads_at_the_rails_common_mode_from_the_start(rail, common_mode):
    session = FakeSession(rail, {"a": 10e-3, "b": -4e-3})
    results, _ = trim_bench.trim_sample(session, rail)
    before_run = [value for _, value, started in session.pads if not started]
    assert before_run == pytest.approx([common_mode, common_mode])
    means = [0.5 * (session.pads[k][1] + session.pads[k + 1][1])
             for k in range(0, len(session.pads), 2)]
    assert means == pytest.approx([common_mode] * len(means))
    assert max(value for _, value, _ in session.pads) < rail
    assert results["a"][0] == 12
    assert results["b"][0] == 17


def test_only_the_comparator_under_test_is_clocked():
    session = FakeSession(1.8, {"a": 10e-3, "b": -4e-3})
    _, cycles = trim_bench.trim_sample(session, 1.8)
    assert len(session.clocked) == cycles
    first_b = next(index for index, each in enumerate(session.clocked) if each == ["b"])
    assert session.clocked[:first_b] == [["a"]] * first_b
    assert session.clocked[first_b:] == [["b"]] * (cycles - first_b)


def test_trips_file_lists_every_trip_point(tmp_path):
    session = FakeSession(1.8, {"a": 10e-3, "b": -4e-3})
    results, _ = trim_bench.trim_sample(session, 1.8)
    path = tmp_path / "trips.csv"
    trim_bench.write_trips(results, path)
    lines = path.read_text().splitlines()
    assert lines[0] == "comparator,code,trip_mv"
    rows = {(row.split(",")[0], int(row.split(",")[1])): float(row.split(",")[2])
            for row in lines[1:]}
    assert sorted(rows) == [("a", 0), ("a", 12), ("a", 16), ("a", 31),
                            ("b", 0), ("b", 16), ("b", 17), ("b", 31)]
    assert rows[("a", 16)] == pytest.approx(10.0, abs=0.03)
    assert rows[("b", 17)] == pytest.approx(-4.0 + trim.LSB_V * 1e3, abs=0.03)
