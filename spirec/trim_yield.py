"""Trim yield of the production search on a model comparator with offset, bank and noise."""

import argparse
import math
import random

from spirec import trim

CLOCK_HZ = 2e6
OFFSET_LIMIT_V = 1.5e-3


class ModelComparator:
    """The tester's pins on one comparator, read through the model instead of a simulation.

    The trip point is the offset plus one LSB a code about mid-code, held within the reach,
    and each read compares the pad differential plus Gaussian noise with it.
    """

    rail = 1.0

    def __init__(self, offset, lsb, noise, draw, reach=None):
        self.offset = offset
        self.lsb = lsb
        self.noise = noise
        self.draw = draw
        self.reach = reach
        self.code = trim.MID_CODE
        self.differential = 0.0
        self.cycles = 0

    def trip(self, code):
        correction = (code - trim.MID_CODE) * self.lsb
        if self.reach is not None:
            correction = max(-self.reach, min(self.reach, correction))
        return self.offset + correction

    def set_code(self, comparator, code):
        self.code = code

    def set_pads(self, positive, negative):
        self.differential = positive - negative

    def read(self, cycles):
        self.cycles += cycles
        trip = self.trip(self.code)
        return [self.rail if self.differential + self.draw(0.0, self.noise) > trip else 0.0
                for _ in range(cycles)]


def trim_one(offset, lsb, noise, draw, reach=None, vote_limit=trim.VOTE_LIMIT,
             voting_steps=trim.VOTING_STEPS, lead=trim.DECIDING_LEAD,
             opening=trim.OPENING_READS):
    """Post-trim offset and clock cycles of one comparator's search."""
    comparator = ModelComparator(offset, lsb, noise, draw, reach)
    code = trim.search(comparator, "a", vote_limit=vote_limit, voting_steps=voting_steps,
                       lead=lead, opening=opening)
    return comparator.trip(code), comparator.cycles


def simulate(lsb_v, sigma_offset_v, noise_v_rms, samples=10000, seed=1, reach_v=None,
             vote_limit=trim.VOTE_LIMIT, voting_steps=trim.VOTING_STEPS,
             lead=trim.DECIDING_LEAD, opening=trim.OPENING_READS):
    """Yield over macro samples of two comparators, with the reads and time that trims take.

    yield_pct counts a sample when both comparators end within 1.5 mV, as the post-trim
    offset row takes the worse of the two. Reads and times are per comparator trim, and the
    time includes the cycle discarded after every code change.
    """
    checks = {"lsb_v": lsb_v, "sigma_offset_v": sigma_offset_v, "noise_v_rms": noise_v_rms}
    if reach_v is not None:
        checks["reach_v"] = reach_v
    for name, value in checks.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value!r} is not a finite, non-negative number")
    if lsb_v == 0:
        raise ValueError("lsb_v is zero")
    if samples < 1:
        raise ValueError(f"samples = {samples}")

    draw = random.Random(seed).gauss
    passed = 0
    comparators_passed = 0
    cycles = []
    residuals = []
    for _ in range(samples):
        worst = 0.0
        for _ in range(2):
            residual, used = trim_one(draw(0.0, sigma_offset_v), lsb_v, noise_v_rms, draw,
                                      reach_v, vote_limit, voting_steps, lead, opening)
            cycles.append(used)
            residuals.append(residual)
            comparators_passed += abs(residual) <= OFFSET_LIMIT_V
            worst = max(worst, abs(residual))
        passed += worst <= OFFSET_LIMIT_V

    settle = trim.CODE_BITS * trim.CODE_SETTLE_CYCLES
    mean_cycles = sum(cycles) / len(cycles)
    return {
        "yield_pct": 100.0 * passed / samples,
        "yield_comparator_pct": 100.0 * comparators_passed / len(residuals),
        "mean_reads": mean_cycles - settle,
        "mean_cycles": mean_cycles,
        "trim_time_us": 1e6 * mean_cycles / CLOCK_HZ,
        "trim_time_max_us": 1e6 * max(cycles) / CLOCK_HZ,
        "residual_rms_mv": 1e3 * math.sqrt(sum(r * r for r in residuals) / len(residuals)),
        "residual_max_mv": 1e3 * max(abs(r) for r in residuals),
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
    arguments = parser.parse_args()
    result = simulate(arguments.lsb_mv * 1e-3, arguments.sigma_mv * 1e-3,
                      arguments.noise_mv * 1e-3, arguments.samples, arguments.seed,
                      None if arguments.reach_mv is None else arguments.reach_mv * 1e-3,
                      None if arguments.three_reads else trim.VOTE_LIMIT,
                      arguments.voting_steps, arguments.lead, arguments.opening)
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
