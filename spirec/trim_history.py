"""Trip point of comparator A against the decisions before it, in the trim bench's test path.

Each trial of a bisection is preceded by one decision at a set pad differential, so that the
trip point is measured after a high or a low decision of small or large drive. The deck is the
trim bench's, with one part replaced in some variants (--at variant=N):

0  as the trim bench
1  pads driven through 1 Ohm instead of the tester's 1 kOhm
2  comparator outputs loaded by 5 fF each instead of the active diode's SR latch
3  comparator inputs on 300 Ohm resistors instead of the test mux
4  as the trim bench, but the pads change 240 ns after the rising edge, before the precharge,
   instead of at the trim bench's strobe 50 ns into it
5  as the trim bench, with one decision at the centre discarded before the full-bracket steps
"""

import os
import re
import sys
from pathlib import Path

from spirec import trim
from spirec.ngspice import Session, SpiceError
from spirec.trim_bench import PATH_CELLS, PERIOD, CLOCK_DELAY, STROBE, TESTBENCH

# comparator outputs read 240 ns after the rising edge, before the falling one at 250 ns
READ_AT = CLOCK_DELAY + 240e-9

# nodes sampled just before each rising edge, as differences; the bottom plates of switched-off
# units are added from the netlist
FIXED_PROBES = {
    "input_mv": ("v(cp_a)", "v(cn_a)"),
    "latch_sources_mv": ("v(xcmpa.tp)", "v(xcmpa.tn)"),
    "pair_sources_mv": ("v(xcmpa.sa)", "v(xcmpa.sb)"),
}

MIM = re.compile(r"^X\S+\s+(fa|fb)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b", re.MULTILINE)
SWITCH = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+vss\s+sky130_fd_pr__nfet_01v8\b", re.MULTILINE)


def off_plates(netlist):
    """One bottom plate of a unit that is off at code 16 on fa (bit c0) and on fb (tied off)."""
    gates = {}
    for drain, gate, source in SWITCH.findall(netlist):
        if source == "vss":
            gates[drain] = gate
    plates = {}
    for node, plate in MIM.findall(netlist):
        wanted = "c0" if node == "fa" else "vss"
        if plate != "vss" and gates.get(plate) == wanted:
            plates.setdefault(node, plate)
    if sorted(plates) != ["fa", "fb"]:
        raise trim.TrimError(f"no switched-off unit found on {sorted({'fa', 'fb'} - set(plates))}")
    return plates

VARIANTS = {
    0: [],
    1: [(r"^Rpad_p pad_p_src pad_p 1k$", "Rpad_p pad_p_src pad_p 1"),
        (r"^Rpad_n pad_n_src pad_n 1k$", "Rpad_n pad_n_src pad_n 1")],
    2: [(r"^Xada .*$", "Cload_pa outp_a 0 5f\nCload_na outn_a 0 5f\nRq_a q_a 0 1Meg"),
        (r"^Xadb .*$", "Cload_pb outp_b 0 5f\nCload_nb outn_b 0 5f\nRq_b q_b 0 1Meg")],
    3: [(r"^Xmuxa .*$", "Rmux_pa pad_p cp_a 300\nRmux_na pad_n cn_a 300"),
        (r"^Xmuxb .*$", "Rmux_pb pad_p cp_b 300\nRmux_nb pad_n cn_b 300")],
    4: [],
    5: [],
}
EARLY_CHANGE = {4}
CENTRE_READ = {5}

# preceding decisions: pad differential about the trip point
CONDITIONS = {"after_high_small": 7.5e-3, "after_low_small": -7.5e-3,
              "after_high_large": 120e-3, "after_low_large": -120e-3}

SEARCH_HALF_WIDTH_V = 3e-3
SEARCH_STEPS = 12

# A full-bracket bisection (+-120 mV, 12 steps, as trim.trip_point) whose first step lies this
# far above the trip point found in the near bracket
FULL_FIRST_STEP_ABOVE_V = 0.3e-3


class HistoryTester:
    def __init__(self, session, rail, common_mode, probes, early=False):
        self.session = session
        self.early = early
        self.probes = probes
        self.rail = rail
        self.common_mode = common_mode
        self.cycle = 0
        self.samples = []

    def set_pads(self, differential):
        self.session.alter("vpad_p", self.common_mode + differential / 2)
        self.session.alter("vpad_n", self.common_mode - differential / 2)

    def level(self, node):
        return 0.0 if node == "v(0)" else self.session.last(node)

    def decide(self, differential):
        """Pads set in this cycle's precharge; the next decision, high or low."""
        self.set_pads(differential)
        self.cycle += 1
        edge = self.cycle * PERIOD + CLOCK_DELAY
        self.session.run_until(edge - 1e-9)
        sample = {name: 1e3 * (self.level(plus) - self.level(minus))
                  for name, (plus, minus) in self.probes.items()}
        sample["input_residue_mv"] = sample.get("input_mv", 0.0) - 1e3 * differential
        self.samples.append(sample)
        self.session.run_until(self.cycle * PERIOD + READ_AT)
        high = self.session.last("v(outp_a)")
        low = self.session.last("v(outn_a)")
        if not self.early:
            self.session.run_until(self.cycle * PERIOD + STROBE)
        if high > 0.7 * self.rail and low < 0.3 * self.rail:
            return 1
        if low > 0.7 * self.rail and high < 0.3 * self.rail:
            return 0
        raise trim.TrimError(f"cycle {self.cycle}: outputs at {high:.3f} and {low:.3f} V")


def bisect(tester, low, high, steps, before=None):
    """Trip point in [low, high]; before, if given, is the differential of the decision that
    precedes every trial. Returns the trip point and the probes of the trials' cycles."""
    first = len(tester.samples)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if before is not None:
            tester.decide(before)
        if tester.decide(middle):
            high = middle
        else:
            low = middle
    trials = tester.samples[first:]
    if before is not None:
        trials = trials[1::2]
    return 0.5 * (low + high), trials


def full_bracket(tester, centre, centre_read=False):
    """trim.trip_point's sequence: both bracket ends read, then 12 steps from the centre."""
    low, high = centre - 0.12, centre + 0.12
    if tester.decide(low) or not tester.decide(high):
        raise trim.TrimError(f"trip point outside {low:.4f} .. {high:.4f} V")
    if centre_read:
        tester.decide(centre)
    trip, _ = bisect(tester, low, high, 12)
    return trip


def write_deck(folder, variant):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = TESTBENCH.read_text()
    for pattern, replacement in VARIANTS[variant]:
        body, count = re.subn(pattern, replacement, body, flags=re.MULTILINE)
        if count != 1:
            raise trim.TrimError(f"variant {variant}: {pattern} matched {count} lines")
    plates = off_plates(netlist)
    probes = dict(FIXED_PROBES)
    probes["plates_mv"] = (f"v(xcmpa.{plates['fa']})", f"v(xcmpa.{plates['fb']})")
    probes["plate_fa_mv"] = (f"v(xcmpa.{plates['fa']})", "v(0)")
    body = body.replace(".save v(q_a) v(q_b)", ".save v(outp_a) v(outn_a) "
                        + " ".join(node for pair in probes.values() for node in pair
                                   if node != "v(0)"))
    cells = "\n".join(path.read_text() for path in PATH_CELLS)
    deck = folder / "trim_history_run.sp"
    deck.write_text("* trim history, one sample\n" + header + "\n" + netlist + "\n" + cells
                    + "\n" + body + "\n.end\n")
    return deck, probes


def mean(values):
    return sum(values) / len(values)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rail = float(os.environ["SIGNOFF_VRAIL"])
    variant = int(float(os.environ.get("SIGNOFF_VARIANT", "0")))
    try:
        if variant not in VARIANTS:
            raise trim.TrimError(f"no variant {variant}")
        common_mode = trim.common_mode(rail)
        deck, probes = write_deck(folder, variant)
        session = Session(str(deck))
        tester = HistoryTester(session, rail, common_mode, probes, variant in EARLY_CHANGE)
        session.alter("vpad_p", common_mode)
        session.alter("vpad_n", common_mode)
        for _ in range(2):
            tester.decide(0.0)

        full, _ = bisect(tester, -0.12, 0.12, 12)
        near, _ = bisect(tester, full - 7.5e-3, full + 7.5e-3, 8)
        shifted = full_bracket(tester, near + FULL_FIRST_STEP_ABOVE_V, variant in CENTRE_READ)
        figures = {"trip_full_mv": full, "trip_near_mv": near, "trip_full_shifted_mv": shifted}
        averages = {}
        for name, before in CONDITIONS.items():
            trip, trials = bisect(tester, full - SEARCH_HALF_WIDTH_V, full + SEARCH_HALF_WIDTH_V,
                                  SEARCH_STEPS, full + before)
            figures[f"trip_{name}_mv"] = trip
            averages[name] = {probe: mean([trial[probe] for trial in trials])
                              for probe in trials[0]}
    except (SpiceError, trim.TrimError, KeyError, OSError) as error:
        print(f"trim history failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {1e3 * value:.4f}")
    print(f"full_shifted_error_mv = {1e3 * (shifted - near):.4f}")
    for size in ("small", "large"):
        shift = figures[f"trip_after_high_{size}_mv"] - figures[f"trip_after_low_{size}_mv"]
        print(f"history_{size}_mv = {1e3 * shift:.4f}")
    for name, values in averages.items():
        for probe, value in values.items():
            print(f"{probe}_{name} = {value:.4f}")
    print(f"cycles = {tester.cycle}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
