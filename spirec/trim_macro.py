"""Trim bench through the whole macro's pins: the production trim reads cmp_out."""

import os
import re
import sys
from pathlib import Path

from spirec import trim
from spirec.kit_cells import kit_library, missing_kit_cells
from spirec.ngspice import Session, SpiceError
from spirec.trim_bench import print_figures

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "trim_macro.sp"
HARNESS = ROOT / "benches" / "macro_pins.inc"

# Clock of the harness with clk_delay = 50 ns: rising edges at CLOCK_DELAY + n*PERIOD
PERIOD = 500e-9
CLOCK_DELAY = 50e-9

# cmp_out is registered on the falling edge, half a period after the decision, so the tester
# strobes it 50 ns later and changes its inputs there, before the next rising edge.
STROBE = CLOCK_DELAY + 300e-9

# Reset is released at 2 us. The reset and test_en synchronisers take two edges each and the
# mux select one more, so the pads reach comparator A after about 4.6 us.
RESET_CYCLES = 12

# test_sel passes a two-flop synchroniser, then the mux select register and the clock gate
SELECT_CYCLES = 6

# A code pin of the harness: source name, pin, reference node, value
CODE_PIN = re.compile(r"^(v\S+)\s+(t[ab][0-4])\s+(\S+)\s+(?:dc\s+)?(\S+)\s*$",
                      re.IGNORECASE | re.MULTILINE)


def code_sources(text):
    """{pin: (source, reference)} of the ten code pins in the harness text."""
    sources = {}
    for name, pin, reference, _ in CODE_PIN.findall(text):
        reference = reference.lower()
        if reference not in ("0", "vout"):
            raise trim.TrimError(f"code pin {pin} is referred to {reference}, not 0 or vout")
        sources[pin.lower()] = (name.lower(), reference)
    missing = [f"t{side}{bit}" for side in "ab" for bit in range(trim.CODE_BITS)
               if f"t{side}{bit}" not in sources]
    if missing:
        raise trim.TrimError(f"no source for code pins {', '.join(missing)}")
    return sources


def pin_level(reference, high, rail):
    """Source value for a logic level on a code pin; a source on vout is an offset from it."""
    if reference == "vout":
        return 0.0 if high else -rail
    return rail if high else 0.0


class MacroTester:
    """The tester's pins on the whole macro, as ngspice sources of benches/trim_macro.sp."""

    def __init__(self, session, rail, sources):
        self.session = session
        self.rail = rail
        self.sources = sources
        self.cycle = 0
        self.selected = "a"

    def advance(self, cycles):
        levels = []
        for _ in range(cycles):
            self.cycle += 1
            self.session.run_until(self.cycle * PERIOD + STROBE)
            levels.append(self.session.last("v(cmp_out)"))
        return levels

    def read(self, cycles):
        return self.advance(cycles)

    def select(self, comparator):
        if comparator not in ("a", "b"):
            raise trim.TrimError(f"no comparator {comparator}")
        if comparator == self.selected:
            return
        self.session.alter("vtest_sel", 1.0 if comparator == "b" else 0.0)
        self.selected = comparator
        self.advance(SELECT_CYCLES)

    def set_code(self, comparator, code):
        self.select(comparator)
        self.load_code(comparator, code)

    def load_code(self, comparator, code):
        if not 0 <= code <= trim.MAX_CODE:
            raise trim.TrimError(f"code {code} out of range")
        for bit in range(trim.CODE_BITS):
            source, reference = self.sources[f"t{comparator}{bit}"]
            self.session.alter(source, pin_level(reference, code >> bit & 1, self.rail))

    def set_pads(self, positive, negative):
        self.session.alter("vpad_p", positive)
        self.session.alter("vpad_n", negative)


def write_deck(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = TESTBENCH.read_text().replace("$ROOT", str(ROOT))
    drivers = missing_kit_cells(HARNESS.read_text(), netlist, kit_library().read_text())
    deck = folder / "trim_macro_run.sp"
    deck.write_text("* trim through the macro's pins, one sample\n" + header + "\n" + netlist
                    + "\n" + drivers + "\n" + body + "\n.end\n")
    return deck


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rail = float(os.environ["SIGNOFF_VRAIL"])
    try:
        sources = code_sources(HARNESS.read_text())
        common_mode = trim.common_mode(rail)
        session = Session(str(write_deck(folder)))
        tester = MacroTester(session, rail, sources)
        tester.set_pads(common_mode, common_mode)
        tester.load_code("a", trim.MID_CODE)
        tester.load_code("b", trim.MID_CODE)
        tester.advance(RESET_CYCLES)

        # the drivers must be off in test mode
        if session.last("v(active)") > trim.LOW_SHARE * rail:
            raise trim.TrimError("active is high in test mode")

        results = {}
        for comparator in ("a", "b"):
            results[comparator] = trim.characterise(tester, comparator,
                                                    common_mode=common_mode, neighbours=True)
    except (SpiceError, trim.TrimError, KeyError, OSError) as error:
        print(f"trim through the macro failed: {error}", file=sys.stderr)
        return 1

    print_figures(results, tester.cycle, ends=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
