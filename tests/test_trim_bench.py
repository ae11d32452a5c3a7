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


KIT_LIBRARY = """* stand-in kit library
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def deck_inputs(tmp_path, monkeypatch, library_text):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt spirec_cmp inp inn clk c0 c1 c2 c3 c4 outp outn vdd vss\n.ends\n")
    library = tmp_path / "library.spice"
    library.write_text(library_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(trim_bench, "kit_library", lambda: library)


def test_deck_carries_the_clock_driver_once(tmp_path, monkeypatch):
    deck_inputs(tmp_path, monkeypatch, KIT_LIBRARY)
    text = trim_bench.write_deck(tmp_path).read_text().lower()
    assert text.count(".subckt sky130_fd_sc_hd__clkbuf_4 ") == 1
    assert ".subckt sky130_fd_sc_hd__buf_2 " not in text
    assert text.count("sky130_fd_sc_hd__clkbuf_4\n") == 2


def test_deck_without_the_clock_driver_fails(tmp_path, monkeypatch):
    deck_inputs(tmp_path, monkeypatch, "* no cells\n")
    with pytest.raises(trim.TrimError):
        trim_bench.write_deck(tmp_path)
