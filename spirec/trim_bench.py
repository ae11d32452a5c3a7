"""Trim bench: the production trim on the comparators' test path, one ngspice session a sample.

The deck holds the test mux, the comparator with its trim bank and the SR latch of each active
diode, and the tester reads the latch state q. The control logic's readout register (cmp_out)
is left out to keep the bench inside the CI time, and its function is checked in Icarus.
Only the comparator under test is clocked, as in test mode. Every trip point measured is left
in trips.csv beside the log.
"""

import os
import sys
from pathlib import Path

from spirec import trim
from spirec.ngspice import Session, SpiceError
from spirec.kit_cells import kit_library, missing_kit_cells

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "trim.sp"

# Blocks of the test path beside the comparator, which signoff supplies as the bench's cell
PATH_CELLS = [ROOT / "cells" / "spirec_tmux.spice", ROOT / "cells" / "spirec_adiode.spice"]

# Clock of benches/trim.sp: rising edges at CLOCK_DELAY + n*PERIOD, falling half a period later
PERIOD = 500e-9
CLOCK_DELAY = 50e-9

# Tester strobes q and changes inputs 300 ns after a rising edge, in the precharge phase,
# once the decision stands in the latch and before the next one.
STROBE = CLOCK_DELAY + 300e-9

# Cycles with the latches held in reset at the start
RESET_CYCLES = 2


class SpiceTester:
    """The tester's pins, as ngspice sources of benches/trim.sp."""

    def __init__(self, session, rail):
        self.session = session
        self.rail = rail
        self.cycle = 0
        self.selected = "a"

    def advance(self, cycles):
        levels = []
        for _ in range(cycles):
            self.cycle += 1
            self.session.run_until(self.cycle * PERIOD + STROBE)
            levels.append(self.session.last(f"v(q_{self.selected})"))
        return levels

    def read(self, cycles):
        return self.advance(cycles)

    def select(self, comparator):
        """Clock the selected comparator only, as test mode does."""
        for each in ("a", "b"):
            self.session.alter(f"ven_{each}", 1.0 if each == comparator else 0.0)
        self.selected = comparator

    def set_code(self, comparator, code):
        if comparator != self.selected:
            self.select(comparator)
        if not 0 <= code <= trim.MAX_CODE:
            raise trim.TrimError(f"code {code} out of range")
        for bit in range(trim.CODE_BITS):
            level = self.rail if code >> bit & 1 else 0.0
            self.session.alter(f"vt{comparator}{bit}", level)

    def set_pads(self, positive, negative):
        self.session.alter("vpad_p", positive)
        self.session.alter("vpad_n", negative)


def write_deck(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    testbench = TESTBENCH.read_text()
    deck = folder / "trim_run.sp"
    cells = "\n".join(path.read_text() for path in PATH_CELLS)
    # the comparator clock drivers are kit cells, which signoff does not supply to a command
    drivers = missing_kit_cells(testbench, netlist + cells, kit_library().read_text())
    deck.write_text("* trim bench, one sample\n" + header + "\n" + netlist + "\n" + cells
                    + "\n" + drivers + "\n" + testbench + "\n.end\n")
    return deck


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rail = float(os.environ["SIGNOFF_VRAIL"])
    try:
        session = Session(str(write_deck(folder)))
        results, cycles = trim_sample(session, rail)
    except (SpiceError, trim.TrimError, KeyError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    print_figures(results, cycles)
    write_trips(results, folder / "trips.csv")
    return 0


def trim_sample(session, rail):
    """Both comparators of one sample, pads at the rail's trim common mode from the start."""
    common_mode = trim.common_mode(rail)
    tester = SpiceTester(session, rail)
    tester.select("a")
    tester.set_pads(common_mode, common_mode)
    tester.advance(RESET_CYCLES)
    results = {}
    for comparator in ("a", "b"):
        results[comparator] = trim.characterise(tester, comparator, common_mode=common_mode,
                                                narrow=True)
    return results, tester.cycle


def write_trips(results, path):
    lines = ["comparator,code,trip_mv"]
    for comparator, (_, trips) in sorted(results.items()):
        for code, trip in sorted(trips.items()):
            lines.append(f"{comparator},{code},{1e3 * trip:.4f}")
    path.write_text("\n".join(lines) + "\n")


def print_figures(results, cycles, ends=False):
    """Found codes, trip points beside them (and at both ends), row figures, cycles used."""
    for comparator, (code, trips) in sorted(results.items()):
        print(f"code_{comparator} = {code}")
        for step in (-1, 0, 1):
            if code + step in trips:
                label = {-1: "below", 0: "at", 1: "above"}[step]
                print(f"trip_{comparator}_{label}_mv = {1e3 * trips[code + step]:.3f}")
        if ends:
            for code_end in (0, trim.MAX_CODE):
                print(f"trip_{comparator}_code{code_end}_mv = {1e3 * trips[code_end]:.3f}")
    for name, value in trim.figures(results).items():
        print(f"{name} = {value:.3f}")
    print(f"cycles = {cycles}")


if __name__ == "__main__":
    sys.exit(main())
