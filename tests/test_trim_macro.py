import re

import pytest

from spirec import trim, trim_macro

RAIL = 1.8


class FakeSession:
    """Records alters and stop times; cmp_out follows a function of the stop time."""

    def __init__(self, level=lambda time: 0.0):
        self.level = level
        self.values = {}
        self.alters = []
        self.stops = []

    def alter(self, source, value):
        self.values[source] = value
        self.alters.append((source, value))

    def run_until(self, time):
        self.stops.append(time)

    def last(self, name):
        assert name == "v(cmp_out)"
        return self.level(self.stops[-1])


def harness_sources():
    return trim_macro.code_sources(trim_macro.HARNESS.read_text())


def test_harness_code_pins():
    sources = harness_sources()
    assert len(sources) == 10
    assert sources["ta0"] == ("vta0", "vout")
    assert sources["tb3"] == ("vtb3", "0")


def test_missing_code_pin_fails():
    text = trim_macro.HARNESS.read_text().replace("Vtb2 tb2 0 0\n", "")
    with pytest.raises(trim.TrimError):
        trim_macro.code_sources(text)


def test_code_pin_on_other_node_fails():
    text = trim_macro.HARNESS.read_text().replace("Vtb2 tb2 0 0", "Vtb2 tb2 vdd 0")
    with pytest.raises(trim.TrimError):
        trim_macro.code_sources(text)


def pin_voltages(session, sources, side):
    """Pin voltages with vout at the rail, from the values the tester left on the sources."""
    voltages = []
    for bit in range(trim.CODE_BITS):
        source, reference = sources[f"t{side}{bit}"]
        offset = RAIL if reference == "vout" else 0.0
        voltages.append(offset + session.values[source])
    return voltages


@pytest.mark.parametrize("code", [2, 17, 24])
def test_code_reaches_pins_in_bit_order(code):
    sources = harness_sources()
    session = FakeSession()
    tester = trim_macro.MacroTester(session, RAIL, sources)
    tester.load_code("a", code)
    expected = [RAIL if code >> bit & 1 else 0.0 for bit in range(trim.CODE_BITS)]
    assert pin_voltages(session, sources, "a") == pytest.approx(expected)


def test_code_out_of_range_fails():
    tester = trim_macro.MacroTester(FakeSession(), RAIL, harness_sources())
    with pytest.raises(trim.TrimError):
        tester.set_code("a", 32)


def test_strobe_after_falling_edge():
    session = FakeSession()
    tester = trim_macro.MacroTester(session, RAIL, harness_sources())
    tester.read(3)
    for cycle, stop in enumerate(session.stops, start=1):
        rising = trim_macro.CLOCK_DELAY + cycle * trim_macro.PERIOD
        assert rising + trim_macro.PERIOD / 2 < stop < rising + trim_macro.PERIOD


def test_read_returns_cmp_out_at_each_strobe():
    # high on odd cycles only
    def level(time):
        cycle = round((time - trim_macro.STROBE) / trim_macro.PERIOD)
        return RAIL if cycle % 2 else 0.0

    tester = trim_macro.MacroTester(FakeSession(level), RAIL, harness_sources())
    assert tester.read(4) == [RAIL, 0.0, RAIL, 0.0]


def test_switching_comparator_waits_for_the_select():
    session = FakeSession()
    tester = trim_macro.MacroTester(session, RAIL, harness_sources())
    tester.set_code("a", 5)
    assert session.stops == []
    tester.set_code("b", 5)
    assert ("vtest_sel", 1.0) in session.alters
    assert len(session.stops) == trim_macro.SELECT_CYCLES
    first_code_alter = next(k for k, (source, _) in enumerate(session.alters)
                            if source.startswith("vtb"))
    assert session.alters.index(("vtest_sel", 1.0)) < first_code_alter
    tester.set_code("a", 5)
    assert session.alters[-6] == ("vtest_sel", 0.0)


def test_test_pins_go_through_the_harness():
    # the tester alters the deck's 0/1 level sources, which the harness buffers onto the pins
    deck = trim_macro.TESTBENCH.read_text()
    harness = trim_macro.HARNESS.read_text()
    assert re.search(r"^Vtest_en test_en_level 0 dc 1$", deck, re.MULTILINE)
    assert re.search(r"^Vtest_sel test_sel_level 0 dc 0$", deck, re.MULTILINE)
    assert re.search(r"^Xdut .* test_en test_sel$", deck, re.MULTILINE)
    for pin in ("test_en", "test_sel"):
        assert re.search(rf"^B{pin}_mcu {pin}_mcu 0 v = v\({pin}_level\) \* v\(vout\)",
                         harness, re.MULTILINE)
        assert re.search(rf"^X{pin}_pin {pin}_mcu 0 0 vout vout {pin} sky130_fd_sc_hd__buf_2$",
                         harness, re.MULTILINE)


class PipelinedComparator(FakeSession):
    """cmp_out shows the decision on the pads and code set before the previous strobe."""

    def __init__(self, offset, sources):
        super().__init__()
        self.offset = offset
        self.sources = sources
        self.history = []

    def run_until(self, time):
        super().run_until(time)
        self.history.append(dict(self.values))

    def last(self, name):
        if len(self.history) < 2:
            return 0.0
        seen = self.history[-2]
        code = 0
        for bit in range(trim.CODE_BITS):
            source, reference = self.sources[f"ta{bit}"]
            level = seen.get(source, 0.0) + (RAIL if reference == "vout" else 0.0)
            code |= (level > RAIL / 2) << bit
        differential = seen.get("vpad_p", 0.0) - seen.get("vpad_n", 0.0)
        trip = self.offset + (code - trim.MID_CODE) * trim.LSB_V
        return RAIL if differential > trip else 0.0


@pytest.mark.parametrize("steps, code", [(6.2, 10), (-5.8, 22), (0.0, 16)])
def test_search_through_the_pipeline(steps, code):
    sources = harness_sources()
    session = PipelinedComparator(steps * trim.LSB_V, sources)
    tester = trim_macro.MacroTester(session, RAIL, sources)
    tester.load_code("a", trim.MID_CODE)
    tester.advance(2)
    assert trim.search(tester, "a") == code


LIBRARY = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_pin_drivers_taken_from_the_kit():
    harness = trim_macro.HARNESS.read_text()
    drivers = trim_macro.missing_kit_cells(harness, ".subckt spirec_ctrl clk\n.ends\n", LIBRARY)
    assert drivers.startswith(".subckt sky130_fd_sc_hd__buf_2 ")
    assert drivers.rstrip().endswith(".ends")
    assert "inv_1" not in drivers


def test_pin_drivers_already_in_the_netlist_are_not_repeated():
    harness = "Xpin a 0 0 vout vout b sky130_fd_sc_hd__buf_2\n"
    netlist = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
    assert trim_macro.missing_kit_cells(harness, netlist, LIBRARY) == ""


def test_pin_driver_missing_from_the_kit_fails():
    harness = "Xpin a 0 0 vout vout b sky130_fd_sc_hd__buf_16\n"
    with pytest.raises(trim.TrimError):
        trim_macro.missing_kit_cells(harness, "", LIBRARY)
