#!/usr/bin/env python3
# ---------------------------------------------------------------
# dynamic_range.py  Charge where the gain falls below 12 fC
# ---------------------------------------------------------------

import argparse
import csv
import math
import sys

import numpy as np

REFERENCE_FC = 12.0
LEVELS_PCT = (1, 3, 10)
COLUMNS = ("corner", "q_fc", "gain_mv_fc")

EPILOG = """\
Every line is prefixed by its corner, in the order the corners first appear
in the file, and a last group prefixed 'worst' gives the smallest charge over
the corners with the corner's name:

  typ   gain_12fc_mv_fc = 2.071
  typ   range_1pct_fc = 57.3
  typ   range_10pct_fc = beyond the sweep (> 260)
  worst range_1pct_fc = 41.0 slow

Each level is the first charge above 12 fC at which the gain has fallen that
far below its 12 fC value, interpolated linearly between sweep points. A
level the sweep never reaches is printed as 'beyond the sweep' with the
largest charge swept. Any unreadable input ends with exit status 1.
"""


# ---------------------------------------------------------------
# Sweep file
# ---------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: not a finite number: {text!r}")
    return value


def read_sweep(path):
    """Points of each corner as {corner: [(q_fc, gain_mv_fc), ...]}."""
    sweep = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: missing column {', '.join(missing)}")
        for row in reader:
            where = f"{path}:{reader.line_num}"
            if None in row or None in row.values():
                raise ValueError(f"{where}: expected {len(reader.fieldnames)} fields")
            corner = row["corner"].strip()
            if not corner:
                raise ValueError(f"{where}: no corner name")
            point = (number(row["q_fc"], where), number(row["gain_mv_fc"], where))
            sweep.setdefault(corner, []).append(point)
    if not sweep:
        raise ValueError(f"{path}: no sweep points")
    return sweep


# ---------------------------------------------------------------
# Gain fall
# ---------------------------------------------------------------

def gain_fall(points, levels=LEVELS_PCT):
    """Charge in fC at each level, or None where the sweep never gets there.

    Also returns the gain at 12 fC and the largest charge swept.
    """
    table = np.array(sorted(points), dtype=float)
    charge, gain = table[:, 0], table[:, 1]
    if np.any(charge <= 0):
        raise ValueError("charges must be positive")
    if np.any(np.diff(charge) == 0):
        raise ValueError("a charge appears twice in one corner")

    at_reference = np.flatnonzero(np.isclose(charge, REFERENCE_FC, rtol=1e-9, atol=1e-9))
    if at_reference.size != 1:
        raise ValueError(f"the sweep needs exactly one point at {REFERENCE_FC:g} fC")
    start = int(at_reference[0])
    reference = gain[start]
    if reference <= 0:
        raise ValueError(f"gain at {REFERENCE_FC:g} fC must be positive, got {reference:g}")

    # Fall in percent, positive when the gain is below its 12 fC value
    fall = (reference - gain) / reference * 100

    # First point at or past each level, then back to the one before it
    charges = {}
    for level in levels:
        if not level > 0:
            raise ValueError(f"level must be a positive percentage, got {level!r}")
        past = np.flatnonzero(fall[start:] >= level)
        if past.size == 0:
            charges[level] = None
            continue
        k = start + int(past[0])
        share = (level - fall[k - 1]) / (fall[k] - fall[k - 1])
        charges[level] = float(charge[k - 1] + share * (charge[k] - charge[k - 1]))
    return charges, float(reference), float(charge[-1])


def worst(results, level):
    """Corner with the smallest charge at a level.

    A corner beyond its sweep counts at its largest charge, and loses a tie
    against a measured one, because its own level lies above that charge.
    """
    def key(corner):
        charges, _, largest = results[corner]
        value = charges[level]
        return (largest, 1) if value is None else (value, 0)
    return min(results, key=key)


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def charge_text(charges, largest, level):
    value = charges[level]
    return f"beyond the sweep (> {largest:g})" if value is None else f"{value:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Charge at which the charge gain falls 1, 3 and 10 %% below its %g fC value." % REFERENCE_FC,
        epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("sweep", help="CSV with columns corner, q_fc, gain_mv_fc (others are ignored)")
    args = parser.parse_args(argv)

    try:
        sweep = read_sweep(args.sweep)
        results = {}
        for corner, points in sweep.items():
            try:
                results[corner] = gain_fall(points)
            except ValueError as error:
                raise ValueError(f"{args.sweep}: corner {corner}: {error}") from None
    except (OSError, ValueError) as error:
        print(f"dynamic_range.py: error: {error}", file=sys.stderr)
        return 1

    width = max(len(name) for name in [*results, "worst"])
    for corner, (charges, reference, largest) in results.items():
        print(f"{corner:<{width}} gain_12fc_mv_fc = {reference:.3f}")
        for level in LEVELS_PCT:
            print(f"{corner:<{width}} range_{level}pct_fc = {charge_text(charges, largest, level)}")

    for level in LEVELS_PCT:
        corner = worst(results, level)
        charges, _, largest = results[corner]
        print(f"{'worst':<{width}} range_{level}pct_fc = {charge_text(charges, largest, level)} {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
