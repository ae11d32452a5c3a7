"""Figures of the efficiency bench from the table that the deck wrote."""

import argparse
import os
import sys
from pathlib import Path

from spirec import measure


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--store", type=float, required=True)
    parser.add_argument("--load", type=float, required=True)
    parser.add_argument("--table", default="eff.dat")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        peak = float(os.environ["SIGNOFF_VDD"])
        table = measure.read_table(folder / args.table)
        result = measure.eff_figures(table, args.frequency, peak, args.store, args.load)
    except (KeyError, ValueError, measure.MeasureError) as error:
        print(f"eff post-processing failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
