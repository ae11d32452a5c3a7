"""One input cycle of the efficiency bench: source, terminal voltages, current, rail and gates.

Usage: python3 doc/plots/transient.py EFF_DAT OUT_PNG [TITLE]
EFF_DAT is the table that benches/eff.sp writes (eff.dat in the run folder).
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from spirec import measure

FREQUENCY = 20e3


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    table = measure.read_table(argv[1])
    title = argv[3] if len(argv) > 3 else "eff bench, one input cycle"

    # the second input cycle, the first one measured
    start, stop = 1 / FREQUENCY, 2 / FREQUENCY
    time = table["time"]
    window = (time >= start) & (time <= stop)
    t_us = (time[window] - start) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(t_us, table["vsrc"][window], label="source (inp - inn)")
    upper.plot(t_us, table["vinp"][window], label="inp")
    upper.plot(t_us, table["vinn"][window], label="inn")
    upper.plot(t_us, table["vout"][window], label="vout")
    upper.plot(t_us, table["gate_a"][window], ":", label="gate A")
    upper.plot(t_us, table["gate_b"][window], ":", label="gate B")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, ncol=3, loc="lower left")
    upper.grid(alpha=0.3)

    lower.plot(t_us, 1e3 * table["iin"][window])
    lower.set_ylabel("source current (mA)")
    lower.set_xlabel("time in the cycle (us)")
    lower.grid(alpha=0.3)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
