"""Post-trim offset over the model's samples, for three read rules of the production search.

Usage (from the repository root): PYTHONPATH=. python3 doc/plots/trim_yield.py CMP_LSB_LOG CMP_NOISE_LOG OUT_PNG [SIGMA_MV]
The logs are the output of `signoff sim benches/blocks.toml cmp_lsb` and `cmp_noise` at one
corner; the LSB, reach and noise estimate are read from their figure lines.
"""

import random
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from spirec import trim, trim_yield

SAMPLES = 10000


def figure(log_path, bench, name):
    """One figure from the line 'BENCH CORNER: a=1, b=2' of a signoff sim log."""
    with open(log_path) as handle:
        lines = [line for line in handle if re.match(rf"{bench} \w+: ", line)]
    if len(lines) != 1:
        raise SystemExit(f"{log_path}: expected one '{bench}' figure line, found {len(lines)}")
    match = re.search(rf"\b{name}=([-+0-9.eE]+)(?:,|$)", lines[0].strip())
    if not match:
        raise SystemExit(f"{log_path}: no figure {name}")
    return float(match.group(1))


def residuals(lsb, reach, noise, sigma, rule):
    draw = random.Random(1).gauss
    values = []
    for _ in range(2 * SAMPLES):
        residual, _ = trim_yield.trim_one(draw(0.0, sigma), lsb, noise, draw, reach, **rule)
        values.append(1e3 * residual)
    return values


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    lsb = 1e-3 * figure(argv[1], "cmp_lsb", "lsb_mv")
    reach = 1e-3 * figure(argv[1], "cmp_lsb", "reach_mv")
    noise = 1e-3 * figure(argv[2], "cmp_noise", "noise_mv_rms")
    sigma = 1e-3 * float(argv[4]) if len(argv) > 4 else 10e-3

    rules = {
        "three reads a step": {"vote_limit": None},
        "last two steps vote": {"voting_steps": 2},
        "every step votes (built)": {},
    }
    figure_, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    bins = [x / 20 for x in range(-50, 51)]
    for label, rule in rules.items():
        values = residuals(lsb, reach, noise, sigma, rule)
        inside = sum(abs(v) <= 1e3 * trim_yield.OFFSET_LIMIT_V for v in values) / len(values)
        axes.hist(values, bins=bins, histtype="step",
                  label=f"{label}: {100 * inside:.1f}% of comparators within 1.5 mV")
    for edge in (-1.5, 1.5):
        axes.axvline(edge, color="grey", linestyle=":")
    axes.set_xlabel("offset after trim (mV)")
    axes.set_ylabel("comparators")
    axes.set_title(f"model, {2 * SAMPLES} comparators: LSB {1e3 * lsb:.3f} mV, noise estimate "
                   f"{1e3 * noise:.3f} mV rms, sigma {1e3 * sigma:.1f} mV", fontsize=8)
    axes.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
