"""Production offset trim of the two comparators through the test mux.

The tester holds both pads at the trim common mode with a half-LSB differential and runs a
5-step binary search over the code, MSB first, reading cmp_out over a few clock cycles at
each step. The trip point rises with the code, so a high read (trip below the pad
differential) keeps the bit. With the half-LSB differential the search stops at the last
code whose trip point lies below +LSB/2, which is the nearest code rather than the one below.
Noise flips single reads when a trial code sits close to the answer, and that can happen at
any step (code 16 is tried first), so every step votes: a unanimous opening decides at once,
and a split one keeps reading until one side leads.
"""

CODE_BITS = 5
MID_CODE = 1 << (CODE_BITS - 1)
MAX_CODE = (1 << CODE_BITS) - 1

# Nominal LSB at the trim common mode, extracted comparator, typical corner (cmp_lsb bench)
LSB_V = 2.857e-3

# Trim common mode of the pads: the specification's 1.6 V on a rail of 1.7 V or more, so that
# the offset rows hold at the specification's common mode, or 0.1 V under a lower rail. The pads
# must not go above the rail in test mode, because that turns the other comparator's off mux
# switch on, and the widest search step puts each pad 60 mV off the common mode.
TRIM_CM_V = 1.6
CM_BELOW_RAIL_V = 0.1

# Reads per search step when the vote is switched off, decided by majority
READS_PER_STEP = 3

# Every step opens with 6 reads, which decide if they agree. A split opening keeps reading one
# cycle at a time until one side leads by 12 or holds a majority of 128, and a 64-64 tie drops
# the bit. With the noise estimate at typical and an untrimmed sigma of 10 mV the model trims
# 99.13% of 10 000 macros within 1.5 mV this way (standard error 0.09 points), against 94.9%
# when only the last two steps voted (lead 8) and 83.5% with three reads a step, all on an
# ideal bank. With the kit's unit mismatch in the bank it trims 99.12%. A noiseless part takes
# 30 reads.
VOTING_STEPS = 5
OPENING_READS = 6
VOTE_LIMIT = 128
DECIDING_LEAD = 12

# A unit that is switched off keeps its bottom plate at ground until the next decision has
# pulled it below ground and the following precharge has lifted it, so the first decision
# after a code change is not used.
CODE_SETTLE_CYCLES = 1

# Logic thresholds of cmp_out as a share of the rail
LOW_SHARE = 0.3
HIGH_SHARE = 0.7


# Operating code: one step above the trimmed code, toward early turn-off
OPERATING_STEP = 1

# A trip point away from mid-code is first bisected in a 15 mV bracket about the place that
# the nominal LSB predicts, in 8 steps to the same 59 uV as 12 steps over the full bracket.
# A trip point outside it (a bank far from nominal, or wired wrongly) takes the full bracket.
NEAR_HALF_WIDTH_V = 7.5e-3
NEAR_STEPS = 8
FULL_HALF_WIDTH_V = 0.12

# Both brackets end in cells of 58.6 uV. A narrower bracket on the same grid that spans a power
# of two of cells ends in the same cell, so the sign-off bench bisects about the place that the
# search predicts and reads no bracket ends (characterise with narrow=True). The found code's
# trip point lies less than one step below +LSB/2, and mid-code about (16 - found) LSB from it.
# The drawn bank's steps shrink toward both ends, so the end codes' trip points lie below the
# line through mid-code, by 2.7 to 3.1 mV at code 0 and 1.1 to 1.7 mV at code 31 over 10
# comparators at tt, and their brackets are centred there.
GRID_CELL_V = 2 * NEAR_HALF_WIDTH_V / (1 << NEAR_STEPS)
FOUND_STEPS = 7
MID_STEPS = 7
END_STEPS = 6
END_BOW_V = {0: -2.9e-3, MAX_CODE: -1.4e-3}


class TrimError(RuntimeError):
    pass


class OutsideBracket(TrimError):
    pass


def operating_code(trimmed):
    """Code to program in operation, and whether the part must be flagged.

    A part trimmed at the top code has no step left toward early turn-off. It keeps the top
    code rather than wrapping round to 0, which would put its threshold some 30 LSB late, and
    it is flagged so that the tester can reject it.
    """
    if not 0 <= trimmed <= MAX_CODE:
        raise TrimError(f"trimmed code {trimmed} outside 0..{MAX_CODE}")
    code = trimmed + OPERATING_STEP
    if code > MAX_CODE:
        return MAX_CODE, True
    return code, False


def common_mode(rail):
    """Pad common mode for the trim on a given rail (volts)."""
    if not rail > CM_BELOW_RAIL_V:
        raise TrimError(f"rail of {rail} V is too low for the trim")
    return min(TRIM_CM_V, rail - CM_BELOW_RAIL_V)


def read_bits(tester, cycles):
    """cmp_out over the next cycles as bits; an undefined level is an error."""
    levels = tester.read(cycles)
    if len(levels) != cycles:
        raise TrimError(f"tester returned {len(levels)} reads for {cycles} cycles")
    bits = []
    for level in levels:
        if level is None or level != level:
            raise TrimError("tester returned no level")
        if level >= HIGH_SHARE * tester.rail:
            bits.append(1)
        elif level <= LOW_SHARE * tester.rail:
            bits.append(0)
        else:
            raise TrimError(f"cmp_out at {level:.3f} V is neither low nor high")
    return bits


def read_bit(tester, cycles):
    """Majority of cmp_out over the next cycles."""
    bits = read_bits(tester, cycles)
    return 1 if 2 * sum(bits) > len(bits) else 0


def read_vote(tester, limit=VOTE_LIMIT, lead=DECIDING_LEAD, opening=OPENING_READS):
    """Reads cmp_out until the vote is decided; returns the bit and the reads taken."""
    bits = read_bits(tester, opening)
    ones = sum(bits)
    zeros = len(bits) - ones
    if ones and zeros:
        while ones + zeros < limit:
            if read_bits(tester, 1)[0]:
                ones += 1
            else:
                zeros += 1
            if abs(ones - zeros) >= lead or 2 * max(ones, zeros) > limit:
                break
    return (1 if ones > zeros else 0), ones + zeros


def apply_code(tester, comparator, code):
    tester.set_code(comparator, code)
    tester.read(CODE_SETTLE_CYCLES)


def apply_pads(tester, differential, common_mode=TRIM_CM_V):
    tester.set_pads(common_mode + differential / 2, common_mode - differential / 2)


def search(tester, comparator, lsb=LSB_V, common_mode=TRIM_CM_V, reads=READS_PER_STEP,
           vote_limit=VOTE_LIMIT, voting_steps=VOTING_STEPS, lead=DECIDING_LEAD,
           opening=OPENING_READS):
    """Binary search for the code nearest to zero offset; leaves that code applied.

    With vote_limit=None every step takes a plain majority of reads. voting_steps counts the
    voting steps from the last one.
    """
    apply_pads(tester, lsb / 2, common_mode)
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        apply_code(tester, comparator, trial)
        if vote_limit is not None and bit < voting_steps:
            high, _ = read_vote(tester, vote_limit, lead, opening)
        else:
            high = read_bit(tester, reads)
        if high:
            code = trial
    tester.set_code(comparator, code)
    return code


def trip_point(tester, comparator, code, low=-FULL_HALF_WIDTH_V, high=FULL_HALF_WIDTH_V,
               steps=12, common_mode=TRIM_CM_V, centre_reads=1, reads=1):
    """Pad differential at which the decision flips, by bisection (volts).

    The input pair's sources float in precharge and keep about 0.5% of the previous
    differential into the next decision, so after the end read of a wide bracket the first
    decision at the centre is discarded (centre_reads). Each bisection step takes the
    majority of reads.
    """
    apply_code(tester, comparator, code)
    apply_pads(tester, low, common_mode)
    if read_bit(tester, 1):
        raise OutsideBracket(f"comparator {comparator} code {code}: trip point below {low} V")
    apply_pads(tester, high, common_mode)
    if not read_bit(tester, 1):
        raise OutsideBracket(f"comparator {comparator} code {code}: trip point above {high} V")
    if centre_reads:
        apply_pads(tester, 0.5 * (low + high), common_mode)
        read_bits(tester, centre_reads)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        apply_pads(tester, middle, common_mode)
        if read_bit(tester, reads):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def trip_point_near(tester, comparator, code, expected, common_mode=TRIM_CM_V, reads=1):
    """Trip point bisected about an expected value, over the full bracket if it lies outside."""
    try:
        return trip_point(tester, comparator, code, expected - NEAR_HALF_WIDTH_V,
                          expected + NEAR_HALF_WIDTH_V, NEAR_STEPS, common_mode, centre_reads=0,
                          reads=reads)
    except OutsideBracket:
        return trip_point(tester, comparator, code, common_mode=common_mode, reads=reads)


def nearest_code(tester, comparator, found, lsb=LSB_V, common_mode=TRIM_CM_V, reads=1):
    """Code nearest to zero offset among the found one and its neighbours; leaves it applied.

    Not part of the production trim unless the tester calls it after search. The trip points
    are bisected about the found code's, and the code whose trip point lies nearest zero wins.
    Returns the code and the trip points measured.
    """
    trips = {found: trip_point_near(tester, comparator, found, 0.0, common_mode, reads)}
    for code in (found - 1, found + 1):
        if 0 <= code <= MAX_CODE:
            expected = trips[found] + (code - found) * lsb
            trips[code] = trip_point_near(tester, comparator, code, expected, common_mode, reads)
    best = min(sorted(trips), key=lambda code: abs(trips[code]))
    tester.set_code(comparator, best)
    return best, trips


def trip_point_on_grid(tester, comparator, code, anchor, expected, steps,
                       common_mode=TRIM_CM_V):
    """Trip point bisected over 2**steps grid cells about an expected value (volts).

    The grid runs through anchor in steps of GRID_CELL_V. The code settles with the pads at
    the bracket's centre, so the first step carries no history from a distant differential.
    No end is read first. A bisection that ends in an end cell reads that end once, and a trip
    point beyond it raises OutsideBracket.
    """
    cells = 1 << steps
    first = round((expected - anchor) / GRID_CELL_V) - cells // 2
    low = anchor + first * GRID_CELL_V
    high = low + cells * GRID_CELL_V
    apply_pads(tester, 0.5 * (low + high), common_mode)
    apply_code(tester, comparator, code)

    bottom, top = low, high
    for _ in range(steps):
        middle = 0.5 * (bottom + top)
        apply_pads(tester, middle, common_mode)
        if read_bit(tester, 1):
            top = middle
        else:
            bottom = middle

    if bottom == low:
        apply_pads(tester, low, common_mode)
        if read_bit(tester, 1):
            raise OutsideBracket(f"comparator {comparator} code {code}: trip point below {low} V")
    elif top == high:
        apply_pads(tester, high, common_mode)
        if not read_bit(tester, 1):
            raise OutsideBracket(f"comparator {comparator} code {code}: trip point above {high} V")
    return 0.5 * (bottom + top)


def characterise(tester, comparator, lsb=LSB_V, common_mode=TRIM_CM_V, neighbours=False,
                 narrow=False):
    """Search, then trip points at mid-code, the found code and both ends.

    With neighbours=True the codes either side of the found one are measured too, which shows
    on a circuit that the search rounded to the nearer code. The sign-off trim bench leaves
    them out to stay inside its share of the CI time, and it sets narrow=True, which bisects
    each trip point on the same grid about the place that the search predicts
    (trip_point_on_grid). A trip point outside that bracket is measured as without narrow.
    """
    found = search(tester, comparator, lsb, common_mode)
    codes = {0, MAX_CODE, found}
    if neighbours:
        codes |= {c for c in (found - 1, found + 1) if 0 <= c <= MAX_CODE}
    codes = sorted(codes)

    if narrow:
        try:
            middle = trip_point_on_grid(tester, comparator, MID_CODE, -FULL_HALF_WIDTH_V,
                                        (MID_CODE - found) * lsb, MID_STEPS, common_mode)
        except OutsideBracket:
            middle = trip_point(tester, comparator, MID_CODE, common_mode=common_mode)
    else:
        middle = trip_point(tester, comparator, MID_CODE, common_mode=common_mode)
    trips = {MID_CODE: middle}

    for code in codes:
        if code == MID_CODE:
            continue
        expected = middle + (code - MID_CODE) * lsb
        if not narrow:
            trips[code] = trip_point_near(tester, comparator, code, expected, common_mode)
            continue

        centre, steps = expected, NEAR_STEPS
        if code in END_BOW_V:
            centre, steps = expected + END_BOW_V[code], END_STEPS
        elif code == found:
            centre, steps = 0.0, FOUND_STEPS
        try:
            trips[code] = trip_point_on_grid(tester, comparator, code,
                                             expected - NEAR_HALF_WIDTH_V, centre, steps,
                                             common_mode)
        except OutsideBracket:
            trips[code] = trip_point_near(tester, comparator, code, expected, common_mode)

    tester.set_code(comparator, found)
    return found, trips


def figures(results):
    """Row figures in mV from {comparator: (code, trips)}; worst of the comparators."""
    offset = max(abs(trips[code]) for code, trips in results.values())
    reach = min(min(trips[MID_CODE] - trips[0], trips[MAX_CODE] - trips[MID_CODE])
                for _, trips in results.values())
    first = sorted(results)[0]
    return {
        "offset_mv": 1e3 * offset,
        "reach_mv": 1e3 * reach,
        "untrimmed_mv": 1e3 * results[first][1][MID_CODE],
    }
