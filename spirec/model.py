"""Sampled switch model of the rectifier, with its parameters from the block benches."""

import math
from dataclasses import dataclass

import numpy as np

from spirec import measure


@dataclass(frozen=True)
class Blocks:
    """Block figures at one corner.

    The switch figures are taken at two rails, and the model interpolates each conductance
    linearly in the rail, which is the gate drive of both switches.
    """

    rails_v: tuple            # the two rails of switch_ron
    rp_ohm: tuple             # PMOS switch, at those rails
    rn_ohm: tuple             # NVC NMOS, at those rails
    leak_a: tuple             # open PMOS switch, terminal at 0 V and vout at those rails
    threshold_v: float        # comparator trip point at the operating code
    delay_1mv_s: float        # clk to decision at 1 mV of overdrive
    delay_800mv_s: float      # and at 800 mV
    turnon_s: float           # decision to switch gate, closing
    turnoff_s: float          # and opening
    quiescent_s: float        # rail current per volt of rail (comparators, clocks, latches)
    noise_v_rms: float = 0.0  # input-referred comparator noise, an estimate from .noise

    def interpolate(self, conductances, rail):
        low, high = self.rails_v
        share = (rail - low) / (high - low)
        return (1 - share) * conductances[0] + share * conductances[1]

    def switch_ohm(self, rail):
        return 1 / self.interpolate([1 / r for r in self.rp_ohm], rail)

    def clamp_ohm(self, rail):
        return 1 / self.interpolate([1 / r for r in self.rn_ohm], rail)

    def leakage(self, drop):
        """Current of an open switch from vout into its terminal, with vout - v_x = drop.

        The gate and the well sit on vout, so the two leakage points differ only in the
        drain voltage. Between them and below them the current follows the drain-induced
        barrier lowering as an exponential, and it vanishes with the drop.
        """
        low, high = self.leak_a
        if drop <= 0 or low <= 0 or high <= 0:
            return 0.0
        growth = math.log(high / low) / (self.rails_v[1] - self.rails_v[0])
        return high * math.exp(growth * (drop - self.rails_v[1])) \
            * (1 - math.exp(-drop / THERMAL_V))

    def decision_delay(self, overdrive):
        """Regenerative delay, linear in log overdrive through the two measured points."""
        overdrive = min(max(abs(overdrive), 1e-6), 0.8)
        slope = (self.delay_1mv_s - self.delay_800mv_s) / math.log(800)
        return self.delay_800mv_s + slope * math.log(0.8 / overdrive)


@dataclass(frozen=True)
class Condition:
    """The efficiency bench's source, store, load and clock."""

    peak_v: float = 1.8
    frequency_hz: float = 20e3
    source_ohm: float = 10.0
    store_f: float = 1e-6
    load_ohm: float = 1600.0
    precharge_v: float = 1.58
    clock_hz: float = 2e6
    clock_phase: float = 0.0
    threshold_shift_v: float = 0.0
    cycles: int = 3

    # The bench clock starts its 2 ns rising edge at phase x 500 ns, and its reset is
    # released at 2 us. The logic then needs two synchroniser edges and two comparator
    # edges before the drivers are enabled.
    edge_s: float = 1e-9
    reset_s: float = 2.002e-6
    enable_edges: int = 4


# kT/q at room temperature, for the leakage's fall at small drain voltage
THERMAL_V = 0.0259

# Sub-step inside a clock period, and the gap that keeps the table's time increasing
# across an event
STEP_S = 5e-9
GAP_S = 1e-12


def source(condition, time):
    return condition.peak_v * np.sin(2 * math.pi * condition.frequency_hz * time)


def network(blocks, condition, rail, closed_a, closed_b, positive, leak_a=0.0, leak_b=0.0):
    """Terminal voltages and currents, each affine in (v_s, v_out), for one switch state.

    The NVC clamps the lower terminal to vss through R_n, the source with its 10 ohm sits
    between the terminals, a closed switch joins its terminal to vout through R_p, and an
    open one passes its leakage from vout into the terminal. Returns coefficient rows on
    (v_s, v_out, 1) for v_inp, v_inn, the source current into inp and the current into vout.
    """
    g_s = 1 / condition.source_ohm
    g_p = 1 / blocks.switch_ohm(rail)
    g_n = 1 / blocks.clamp_ohm(rail)
    g_a = g_p if closed_a else 0.0
    g_b = g_p if closed_b else 0.0
    leak_a = 0.0 if closed_a else leak_a
    leak_b = 0.0 if closed_b else leak_b
    clamp_p = 0.0 if positive else g_n
    clamp_n = g_n if positive else 0.0

    # nodal equations in (v_inp, v_inn), solved by hand for speed
    own_p, own_n = g_s + g_a + clamp_p, g_s + g_b + clamp_n
    determinant = own_p * own_n - g_s * g_s
    drive_p = (g_s, g_a, leak_a)
    drive_n = (-g_s, g_b, leak_b)
    v_inp = tuple((own_n * p + g_s * n) / determinant for p, n in zip(drive_p, drive_n))
    v_inn = tuple((g_s * p + own_p * n) / determinant for p, n in zip(drive_p, drive_n))
    current_in = (g_s * (v_inn[0] + 1 - v_inp[0]), g_s * (v_inn[1] - v_inp[1]),
                  g_s * (v_inn[2] - v_inp[2]))
    current_out = (g_a * v_inp[0] + g_b * v_inn[0],
                   g_a * (v_inp[1] - 1) + g_b * (v_inn[1] - 1),
                   g_a * v_inp[2] + g_b * v_inn[2] - leak_a - leak_b)
    return v_inp, v_inn, current_in, current_out


def operating_network(blocks, condition, rail, closed, v_s, positive):
    """The network with each open switch's leakage taken at its present drop."""
    plain = network(blocks, condition, rail, closed["a"], closed["b"], positive)
    drops = [rail - (row[0] * v_s + row[1] * rail) for row in plain[:2]]
    return network(blocks, condition, rail, closed["a"], closed["b"], positive,
                   blocks.leakage(drops[0]), blocks.leakage(drops[1]))


def value(row, v_s, v_out):
    return row[0] * v_s + row[1] * v_out + row[2]


def clock_edges(condition, stop):
    period = 1 / condition.clock_hz
    first = condition.clock_phase * period + condition.edge_s
    edges = first + period * np.arange(int((stop - first) / period) + 1)
    return edges[edges < stop]


def store_step(rows, condition, blocks, grid, v_s, start):
    """Store voltage over a segment: C dv/dt = i_out - v/R_L - G_q v, trapezoidal."""
    coupling, own, constant = rows[3]
    decay = (own - 1 / condition.load_ohm - blocks.quiescent_s) / condition.store_f
    gain = coupling / condition.store_f
    h = grid[1] - grid[0]
    ratio = (1 + 0.5 * h * decay) / (1 - 0.5 * h * decay)
    forcing = (0.5 * h * gain * (v_s[1:] + v_s[:-1]) + h * constant / condition.store_f) \
        / (1 - 0.5 * h * decay)
    powers = ratio ** np.arange(1, len(grid))
    v_out = np.empty(len(grid))
    v_out[0] = start
    v_out[1:] = powers * (start + np.cumsum(forcing / powers))
    return v_out


def simulate(blocks, condition=Condition(), noise_seed=None):
    """Waveform table of the efficiency bench, in the columns that measure.py reads."""
    rng = np.random.default_rng(noise_seed) if noise_seed is not None else None
    noise = blocks.noise_v_rms if rng is not None else 0.0
    threshold = blocks.threshold_v + condition.threshold_shift_v

    half_period = 0.5 / condition.frequency_hz
    stop = 2 * condition.cycles * half_period
    edges = clock_edges(condition, stop)
    enable = float(edges[np.searchsorted(edges, condition.reset_s) + condition.enable_edges - 1])
    edge_set = set(edges.tolist())
    queue = sorted({*edge_set, *(half_period * np.arange(1, 2 * condition.cycles)).tolist(),
                    enable, stop})

    latch = {"a": False, "b": False}
    closed = {"a": False, "b": False}
    enabled = False
    pending = []
    parts = {name: [] for name in measure.COLUMNS}
    now, rail = 0.0, condition.precharge_v

    def decide(time, rail):
        """Each comparator decides on its terminal against vout at the rising edge."""
        v_now = float(source(condition, time))
        rows = operating_network(blocks, condition, rail, closed, v_now, v_now >= 0)
        for side, row in (("a", rows[0]), ("b", rows[1])):
            overdrive = value(row, v_now, rail) - rail - threshold
            if noise:
                overdrive -= noise * rng.standard_normal()
            decision = bool(overdrive > 0)
            if decision != latch[side]:
                latch[side] = decision
                driver = blocks.turnon_s if decision else blocks.turnoff_s
                pending.append((time + blocks.decision_delay(overdrive) + driver, side,
                                decision))

    def apply_due():
        while pending and pending[0][0] <= now + 2 * GAP_S:
            _, side, state = pending.pop(0)
            if enabled:
                closed[side] = state

    while now < stop:
        # events due now; a decision with no delay takes effect at once
        pending.sort()
        apply_due()
        while queue[0] <= now + 2 * GAP_S:
            queue_time = queue.pop(0)
            if queue_time == enable:
                enabled = True
                closed.update(latch)
            if queue_time in edge_set:
                decide(now, rail)
        pending.sort()
        apply_due()

        until = min(queue[0], pending[0][0]) if pending else queue[0]
        positive = source(condition, 0.5 * (now + until)) >= 0
        rows = operating_network(blocks, condition, rail, closed, float(source(condition, now)),
                                 positive)

        # store over the segment
        count = max(1, math.ceil((until - now) / STEP_S))
        grid = np.linspace(now, until, count + 1)
        v_s = source(condition, grid)
        v_out = store_step(rows, condition, blocks, grid, v_s, rail)

        # the segment's own state starts a picosecond after the event before it
        stamps = grid.copy()
        if now > 0:
            stamps[0] += GAP_S
        parts["time"].append(stamps)
        parts["vsrc"].append(v_s)
        for name, row in zip(("vinp", "vinn", "iin"), rows[:3]):
            parts[name].append(value(row, v_s, v_out))
        parts["vout"].append(v_out)
        parts["gate_a"].append(np.zeros_like(v_out) if closed["a"] else v_out)
        parts["gate_b"].append(np.zeros_like(v_out) if closed["b"] else v_out)
        now, rail = until, float(v_out[-1])

    return {name: np.concatenate(values) for name, values in parts.items()}


def figures(blocks, condition=Condition(), noise_seed=None):
    """PCE, VCE, reverse charge and switch pulses, as measure.py takes them from a bench."""
    table = simulate(blocks, condition, noise_seed)
    result = measure.eff_figures(table, condition.frequency_hz, condition.peak_v,
                                 condition.store_f, condition.load_ohm)
    result["load_ma"] = 1e3 * mean_load(table, condition)
    return result


def mean_load(table, condition):
    period = 1 / condition.frequency_hz
    part = measure.window(table, period, condition.cycles * period)
    return measure.integral(part["time"], part["vout"]) / (part["time"][-1] - part["time"][0]) \
        / condition.load_ohm
