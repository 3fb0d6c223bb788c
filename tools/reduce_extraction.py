#!/usr/bin/env python3
# ---------------------------------------------------------------
# reduce_extraction.py  Fingers as m, floating bodies tied, for simulation
# ---------------------------------------------------------------

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
OPPOSITE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
FLOAT_MARK = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+\S+\s*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------
# Reading
# ---------------------------------------------------------------

def value_of(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.rstrip("\n")
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}:{number}: continuation with nothing before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            else:
                lines.append((number, line))
    return lines


def parse_mos(number, line, path):
    """(name, [d, g, s, b], model, {param: text}) of a MOS instance, else None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, sign, text = field.partition("=")
        if not sign or not key or not text:
            raise NetlistError(f"{path}:{number}: expected name=value: {field!r}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}:{number}: MOS without {key}: {line!r}")
        value_of(params[key], f"{path}:{number}")
    return fields[0], fields[1:5], fields[5], params


# ---------------------------------------------------------------
# Floating bodies
# ---------------------------------------------------------------

def tie_floating(lines, path):
    """Each net marked Rfloat joins the net it couples to most strongly.

    Magic leaves a resistor's body as a node of its own, held only by its
    wiring capacitance and a 1e15 ohm mark. Such nodes stall ngspice's
    default solver. The body sits mostly over the substrate, so joining it to
    its strongest neighbour moves the others' capacitance by at most the
    share that the weaker couplings hold.
    """
    floating = set()
    kept = []
    for number, line in lines:
        match = FLOAT_MARK.match(line)
        if match:
            floating.add(match.group(1))
        else:
            kept.append((number, line))

    coupling = {net: {} for net in floating}
    for number, line in kept:
        fields = line.split()
        if not fields or fields[0][0] not in "cC" or len(fields) < 4:
            continue
        value = value_of(fields[3], f"{path}:{number}")
        for here, there in ((fields[1], fields[2]), (fields[2], fields[1])):
            if here in coupling and there not in floating:
                coupling[here][there] = coupling[here].get(there, 0.0) + value

    target = {}
    for net, neighbours in coupling.items():
        if not neighbours:
            raise NetlistError(f"{path}: floating net {net} couples to no fixed net")
        target[net] = max(neighbours, key=lambda name: (neighbours[name], name))

    tied = []
    for number, line in kept:
        fields = line.split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4:
            ends = [target.get(net, net) for net in fields[1:3]]
            if ends[0] == ends[1]:
                continue
            line = " ".join([fields[0], *ends, *fields[3:]])
        elif fields and fields[0][0] not in "*." and any(net in target for net in fields[1:]):
            raise NetlistError(f"{path}:{number}: floating net on a device: {line!r}")
        tied.append((number, line))
    return tied, len(floating)


# ---------------------------------------------------------------
# Parallel fingers
# ---------------------------------------------------------------

def merge_fingers(lines, path):
    # Identical fingers in parallel become one instance with m. PSP's
    # junction model counts a merged device's edges differently from its
    # fingers (980 fF against 1378 fF of drain capacitance on the input
    # device), so fingers are never summed into a wider device. The kit
    # scales each instance's mismatch with m*w*l, so m keeps it right.
    groups = {}
    order = []
    fingers = 0
    for number, line in lines:
        device = parse_mos(number, line, path)
        if device is None:
            order.append(("line", line))
            continue
        fingers += 1
        name, (drain, gate, source, bulk), model, params = device
        if "m" in params:
            raise NetlistError(f"{path}:{number}: MOS already has m: {line!r}")

        # A finger drawn the other way round is the same device with its
        # drain and source values exchanged.
        if drain > source:
            drain, source = source, drain
            params = {OPPOSITE.get(key, key): text for key, text in params.items()}
        key = (model, drain, gate, source, bulk, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0}
            order.append(("mos", key))
        groups[key]["count"] += 1

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        model, drain, gate, source, bulk, params = item
        group = groups[item]
        values = [f"{key}={text}" for key, text in params] + [f"m={group['count']}"]
        out.append(" ".join([group["name"], drain, gate, source, bulk, model, *values]))
    return out, fingers, len(groups)


def reduce(path):
    lines = logical_lines(path)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError(f"{path}: no .subckt")
    lines, floating = tie_floating(lines, path)
    out, fingers, devices = merge_fingers(lines, path)
    if fingers == 0:
        raise NetlistError(f"{path}: no MOS devices")
    return out, fingers, devices, floating


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduce an extracted netlist for simulation.")
    parser.add_argument("netlist", help="flat netlist written by signoff extract")
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args(argv)

    try:
        lines, fingers, devices, floating = reduce(args.netlist)
    except (OSError, NetlistError) as error:
        print(f"reduce_extraction.py: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write("* generated by tools/reduce_extraction.py from the extracted netlist\n")
        handle.write("\n".join(lines) + "\n")
    print(f"reduce_extraction.py: {fingers} fingers as {devices} devices, {floating} floating nets tied")
    return 0


if __name__ == "__main__":
    sys.exit(main())
