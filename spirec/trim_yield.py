"""Trim yield of the production search on a model comparator with offset, bank and noise."""

import argparse
import math
import random

from spirec import trim

CLOCK_HZ = 2e6
OFFSET_LIMIT_V = 1.5e-3

# Mismatch of one 1 x 1 um trim unit (sky130_fd_pr__cap_mim_m3_1) as a share of its capacitance.
# The kit's libs.tech/combined models, which we simulate with, scale the unit by
# 1 + sw_mm_cmim * agauss(0, 1, 1) / sqrt(wc * lc) (continuous/models_capacitors.spice), with
# sw_mm_cmim = 4.7e-3 (continuous/models_global.spice) and wc = lc = w + sw_cap_mim_dw, where
# sw_cap_mim_dw is 0.15 um at the nominal cap corner (continuous/parameters_cap_nom.spice).
# That gives 0.47% / 1.15 = 0.41%, and 0.38% and 0.45% at cap high and cap low. The older
# libs.tech/ngspice set (libs.ref's sky130_fd_pr__cap_mim_m3_1.model.spice) writes
# 2.8% / sqrt(wc * lc) with wc = w + m3_dw + tol_m3 = 0.975 um, about seven times as much (2.87%).
UNIT_SIGMA = 4.7e-3 / 1.15

# Units of the code bank on fa in the generator's order: unit i switches with bit
# i.bit_length() - 1, so bit b owns units 2**b to 2**(b + 1) - 1
BANK_UNITS = trim.MAX_CODE


class ModelComparator:
    """The tester's pins on one comparator, read through the model instead of a simulation.

    The trip point is the offset plus one LSB a code about mid-code, held within the reach,
    and each read compares the pad differential plus Gaussian noise with it. units gives each
    code unit's error as a share of its nominal step, so that a code's trip point moves by the
    sum of its switched-on units' errors. The fixed side's own error is part of the offset.
    """

    rail = 1.0

    def __init__(self, offset, lsb, noise, draw, reach=None, units=None):
        self.offset = offset
        self.lsb = lsb
        self.noise = noise
        self.draw = draw
        self.reach = reach
        self.bit_errors = None
        if units is not None:
            units = list(units)
            if len(units) != BANK_UNITS or not all(math.isfinite(unit) for unit in units):
                raise ValueError(f"the bank needs {BANK_UNITS} finite unit errors")
            self.bit_errors = [sum(units[(1 << bit) - 1:(2 << bit) - 1])
                               for bit in range(trim.CODE_BITS)]
        self.differential = 0.0
        self.cycles = 0
        self.set_code(None, trim.MID_CODE)

    def trip(self, code):
        steps = code - trim.MID_CODE
        if self.bit_errors is not None:
            for bit, error in enumerate(self.bit_errors):
                if code >> bit & 1:
                    steps += error
        correction = steps * self.lsb
        if self.reach is not None:
            correction = max(-self.reach, min(self.reach, correction))
        return self.offset + correction

    def set_code(self, comparator, code):
        self.code = code
        self.code_trip = self.trip(code)

    def set_pads(self, positive, negative):
        self.differential = positive - negative

    def read(self, cycles):
        self.cycles += cycles
        trip = self.code_trip
        return [self.rail if self.differential + self.draw(0.0, self.noise) > trip else 0.0
                for _ in range(cycles)]


def trim_one(offset, lsb, noise, draw, reach=None, vote_limit=trim.VOTE_LIMIT,
             voting_steps=trim.VOTING_STEPS, lead=trim.DECIDING_LEAD,
             opening=trim.OPENING_READS, units=None, nearest_reads=None):
    """Post-trim offset and clock cycles of one comparator's search.

    With nearest_reads set, trim.nearest_code follows the search with that many reads a
    bisection step.
    """
    residual, cycles, _ = trim_counted(offset, lsb, noise, draw, reach, vote_limit, voting_steps,
                                       lead, opening, units, nearest_reads)
    return residual, cycles


def trim_counted(offset, lsb, noise, draw, reach=None, vote_limit=trim.VOTE_LIMIT,
                 voting_steps=trim.VOTING_STEPS, lead=trim.DECIDING_LEAD,
                 opening=trim.OPENING_READS, units=None, nearest_reads=None):
    """As trim_one, and the cycles discarded after code changes."""
    comparator = ModelComparator(offset, lsb, noise, draw, reach, units)
    code = trim.search(comparator, "a", vote_limit=vote_limit, voting_steps=voting_steps,
                       lead=lead, opening=opening)
    changes = trim.CODE_BITS
    if nearest_reads is not None:
        code, trips = trim.nearest_code(comparator, "a", code, lsb, reads=nearest_reads)
        changes += len(trips)
    return comparator.trip(code), comparator.cycles, changes * trim.CODE_SETTLE_CYCLES


def simulate(lsb_v, sigma_offset_v, noise_v_rms, samples=10000, seed=1, reach_v=None,
             vote_limit=trim.VOTE_LIMIT, voting_steps=trim.VOTING_STEPS,
             lead=trim.DECIDING_LEAD, opening=trim.OPENING_READS, unit_sigma=UNIT_SIGMA,
             nearest_reads=None):
    """Yield over macro samples of two comparators, with the reads and time that trims take.

    yield_pct counts a sample when both comparators end within 1.5 mV, as the post-trim
    offset row takes the worse of the two. Reads and times are per comparator trim, and the
    time includes the cycle discarded after every code change. unit_sigma is the code units'
    mismatch as a share of one unit. nearest_reads switches on trim.nearest_code after the
    search.
    """
    checks = {"lsb_v": lsb_v, "sigma_offset_v": sigma_offset_v, "noise_v_rms": noise_v_rms,
              "unit_sigma": unit_sigma}
    if reach_v is not None:
        checks["reach_v"] = reach_v
    for name, value in checks.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value!r} is not a finite, non-negative number")
    if lsb_v == 0:
        raise ValueError("lsb_v is zero")
    if samples < 1:
        raise ValueError(f"samples = {samples}")
    if nearest_reads is not None and (not isinstance(nearest_reads, int) or nearest_reads < 1):
        raise ValueError(f"nearest_reads = {nearest_reads!r}")

    # The banks draw from a stream of their own, so that an ideal bank leaves the sequence of
    # offsets and reads as it was.
    draw = random.Random(seed).gauss
    bank_draw = random.Random(f"trim bank {seed}").gauss
    passed = 0
    comparators_passed = 0
    cycles = []
    discarded = 0
    residuals = []
    for _ in range(samples):
        worst = 0.0
        for _ in range(2):
            units = None
            if unit_sigma:
                units = [bank_draw(0.0, unit_sigma) for _ in range(BANK_UNITS)]
            residual, used, settled = trim_counted(draw(0.0, sigma_offset_v), lsb_v,
                                                   noise_v_rms, draw, reach_v, vote_limit,
                                                   voting_steps, lead, opening, units,
                                                   nearest_reads)
            cycles.append(used)
            discarded += settled
            residuals.append(residual)
            comparators_passed += abs(residual) <= OFFSET_LIMIT_V
            worst = max(worst, abs(residual))
        passed += worst <= OFFSET_LIMIT_V

    mean_cycles = sum(cycles) / len(cycles)
    return {
        "yield_pct": 100.0 * passed / samples,
        "yield_comparator_pct": 100.0 * comparators_passed / len(residuals),
        "mean_reads": mean_cycles - discarded / len(cycles),
        "mean_cycles": mean_cycles,
        "trim_time_us": 1e6 * mean_cycles / CLOCK_HZ,
        "trim_time_max_us": 1e6 * max(cycles) / CLOCK_HZ,
        "residual_rms_mv": 1e3 * math.sqrt(sum(r * r for r in residuals) / len(residuals)),
        "residual_max_mv": 1e3 * max(abs(r) for r in residuals),
        "unit_sigma_pct": 100.0 * unit_sigma,
        "samples": samples,
        "comparators": len(residuals),
    }


def main():
    parser = argparse.ArgumentParser(description="trim yield of the model comparator")
    parser.add_argument("--lsb-mv", type=float, required=True)
    parser.add_argument("--sigma-mv", type=float, required=True)
    parser.add_argument("--noise-mv", type=float, required=True)
    parser.add_argument("--reach-mv", type=float)
    parser.add_argument("--samples", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--three-reads", action="store_true",
                        help="every step takes a three-read majority")
    parser.add_argument("--voting-steps", type=int, default=trim.VOTING_STEPS,
                        help="steps, counted from the last, that vote")
    parser.add_argument("--lead", type=int, default=trim.DECIDING_LEAD,
                        help="lead of reads that decides a split vote")
    parser.add_argument("--opening", type=int, default=trim.OPENING_READS,
                        help="reads that decide a vote when they agree")
    parser.add_argument("--unit-sigma-pct", type=float,
                        help="mismatch of one code unit in percent, 0 for an ideal bank "
                             f"(default the kit's {100 * UNIT_SIGMA:.2f})")
    parser.add_argument("--nearest-reads", type=int,
                        help="after the search, keep the nearest of the found code and its "
                             "neighbours, bisecting with this many reads a step")
    arguments = parser.parse_args()
    result = simulate(arguments.lsb_mv * 1e-3, arguments.sigma_mv * 1e-3,
                      arguments.noise_mv * 1e-3, arguments.samples, arguments.seed,
                      None if arguments.reach_mv is None else arguments.reach_mv * 1e-3,
                      None if arguments.three_reads else trim.VOTE_LIMIT,
                      arguments.voting_steps, arguments.lead, arguments.opening,
                      UNIT_SIGMA if arguments.unit_sigma_pct is None
                      else arguments.unit_sigma_pct / 100, arguments.nearest_reads)
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
