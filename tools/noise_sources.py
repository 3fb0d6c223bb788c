#!/usr/bin/env python3
# ---------------------------------------------------------------
# noise_sources.py  ENC share of each noise source group
# ---------------------------------------------------------------

import argparse
import math
import re
import sys

from enc import enc_electrons, read_gain

TOTAL = "onoise_total"
ENTRY_LINE = re.compile(r"^([^=]+?)\s*=\s*(\S+)$")
DEVICE_LETTER = re.compile(r"^[a-zA-Z]\.")
TOLERANCE = 0.03

# Instance path prefixes, the longest match wins
GROUPS = [
    # group     prefix
    ("input",   "xdut.xcore.xamp.xm1"),
    ("load",    "xdut.xcore.xamp"),
    ("switch",  "xdut.xcore.xfb"),
    ("switch",  "xdut.xbw"),
    ("bias",    "xdut.xbias"),
    ("bias",    "xdut.xrisp"),
    ("bias",    "xdut.xrispc"),
    ("bias",    "rset"),
    ("divider", "rdiv1"),
    ("divider", "rdiv2"),
    ("core",    "xdut.xcore"),
]
# Magic numbers the devices of an extraction, so a numbered instance right
# under the channel belongs to a flat extraction of the whole channel.
FLAT_CHANNEL = re.compile(r"^xdut\.x\d+\.")
REQUIRED = ("bias", "divider")
# The schematic core splits into input and load; an extracted core is flat,
# so its devices all land in core. An extracted channel is flat as a whole,
# so its amplifier, switches and bias generator all land in channel, and
# bias then holds only the board's Rset.
AMPLIFIER = (("input", "load", "switch"), ("core", "switch"), ("channel",))
ORDER = ("input", "load", "switch") + REQUIRED + ("core", "channel", "other")


# ---------------------------------------------------------------
# Dump reader
# ---------------------------------------------------------------

def read_parts(path):
    """onoise_total entries as (name after onoise_total_, V rms) pairs."""
    entries = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            match = ENTRY_LINE.match(line)
            try:
                name, value = match.group(1), float(match.group(2))
            except (AttributeError, ValueError):
                raise ValueError(f"{path}:{number}: expected 'name = number': {line!r}") from None
            if name != TOTAL and not name.startswith(TOTAL + "_"):
                continue
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{path}:{number}: noise must be finite and not negative: {line!r}")
            entries.append((name[len(TOTAL) + 1:], value))
    return entries


# ---------------------------------------------------------------
# Grouping
# ---------------------------------------------------------------

def instance_path(name):
    return name[2:] if DEVICE_LETTER.match(name) else name


def matches(path, prefix):
    if not path.startswith(prefix):
        return False
    rest = path[len(prefix):]
    # A bare bench element carries its component after an underscore
    return rest == "" or rest[0] == "." or (rest[0] == "_" and "." not in path)


def group_of(name):
    path = instance_path(name)
    found = [(len(prefix), group) for group, prefix in GROUPS if matches(path, prefix)]
    if found:
        return max(found)[1]
    return "channel" if FLAT_CHANNEL.match(path) else "other"


def group_powers(entries):
    """Output noise power in V^2 per group, and the sum of all components."""
    totals = [value for name, value in entries if name == ""]
    if len(totals) != 1:
        raise ValueError(f"expected one {TOTAL} entry, found {len(totals)}")

    # Device totals are skipped wherever components exist, because an OSDI
    # device total holds the input-referred value of its first component
    # instead. A bare element whose name begins another one (rset, rset_b)
    # is skipped too, and the consistency check then fails.
    parents = {name[:index] for name, _ in entries for index, char in enumerate(name) if char == "_"}
    powers = {}
    for name, value in entries:
        if name and name not in parents:
            group = group_of(name)
            powers[group] = powers.get(group, 0.0) + value**2

    missing = [group for group in REQUIRED if group not in powers]
    if missing:
        raise ValueError(f"no noise entries for group {', '.join(missing)}")
    if not any(all(group in powers for group in groups) for groups in AMPLIFIER):
        raise ValueError("no noise entries for the amplifier and its switches: "
                         "need input, load and switch, or core and switch, or channel")

    parts = sum(powers.values())
    total = totals[0] ** 2
    if abs(math.sqrt(parts) - math.sqrt(total)) > TOLERANCE * math.sqrt(total):
        raise ValueError(f"sum of components {math.sqrt(parts):.4e} V differs from "
                         f"{TOTAL} {math.sqrt(total):.4e} V by more than {TOLERANCE:.0%}")
    return powers, parts, total


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC share of each noise source group from an ngspice noise dump.")
    parser.add_argument("--parts", required=True, help="'print all' dump of the integrated noise plot")
    parser.add_argument("--gain", required=True, help="file holding 'gain_mv_fc = <mV/fC>'")
    args = parser.parse_args(argv)

    try:
        gain_mv_fc = read_gain(args.gain)
        powers, parts, total = group_powers(read_parts(args.parts))
        figures = [(f"enc_{group}_e", enc_electrons(powers[group], gain_mv_fc))
                   for group in ORDER if group in powers]
        figures.append(("enc_parts_e", enc_electrons(parts, gain_mv_fc)))
        figures.append(("enc_total_e", enc_electrons(total, gain_mv_fc)))
    except (OSError, ValueError) as error:
        print(f"noise_sources.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
