#!/usr/bin/env python3
# ---------------------------------------------------------------
# rules.py  Substrate-tie distance and wide-metal spacing on a GDS
# ---------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db

# Kit layers (GDS layer, datatype), as the kit's KLayout deck reads them
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

# LU.b reach, as a disc inscribed in the circle (under 2 nm short of it)
TIE_REACH_UM = 20.0
DISC_POINTS  = 256

# Wide-line spacing in um: a line wider than width, facing another over
# a parallel run above run, needs at least space.
WIDE_RULES = (
    # rule      metal        width   run    space
    ("M1.e",    "metal1",     0.30,   1.0,  0.22),
    ("M1.f",    "metal1",    10.00,  10.0,  0.60),
    ("M2.e",    "metal2",     0.39,   1.0,  0.24),
    ("M2.f",    "metal2",    10.00,  10.0,  0.60),
    ("M3.e",    "metal3",     0.39,   1.0,  0.24),
    ("M3.f",    "metal3",    10.00,  10.0,  0.60),
    ("M4.e",    "metal4",     0.39,   1.0,  0.24),
    ("M4.f",    "metal4",    10.00,  10.0,  0.60),
    ("M5.e",    "metal5",     0.39,   1.0,  0.24),
    ("M5.f",    "metal5",    10.00,  10.0,  0.60),
    ("TM2.bR",  "topmetal2",  5.00,  50.0,  5.00),
)


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------
# Reading
# ---------------------------------------------------------------

def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "read failed"
        raise LayoutError(f"{path}: unreadable: {message}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path}: no cell named {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def subcircuit_ports(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"{path}: unreadable: {error.strerror}") from None

    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [field for field in fields[2:] if "=" not in field and not field.endswith(":")]
    raise LayoutError(f"{path}: no subcircuit {name}")


def check_labels(path, layout, top, netlist):
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string.lower())

    missing = [port for port in subcircuit_ports(netlist, top.name) if port.lower() not in labels]
    if missing:
        raise LayoutError(f"{path}: cell {top.name} has no label for port {', '.join(missing)} of {netlist}")


def flat(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ---------------------------------------------------------------
# LU.b, substrate ties
# ---------------------------------------------------------------

def lu_b_violations(layout, top):
    dbu = layout.dbu
    chip = db.Region(top.bbox())
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    digisub = flat(layout, top, DIGISUB)

    # Kit derivations
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - flat(layout, top, PWELL_BLOCK) - nwell - digisub_gap
    nactiv = activ - (psd + flat(layout, top, NSD_BLOCK))
    ties = (activ & psd) & pwell
    nplus = (nactiv & pwell).merged()
    if nplus.is_empty():
        return 0

    # The kit's deck flags only N+ areas that touch no grown tie at all.
    # Every part must be within reach here, so the uncovered remainder is
    # taken and the N+ areas holding any of it are counted.
    radius = round(TIE_REACH_UM / dbu)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISC_POINTS)
    reach = ties.minkowski_sum(disc).merged() if not ties.is_empty() else db.Region()
    beyond = nplus - reach
    return nplus.overlapping(beyond).count()


# ---------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------

def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def wide_space_violations(metal, lines, dbu, width, run, space):
    if metal.is_empty():
        return 0

    half = round(width / dbu) // 2
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # The separation is unshielded because the shielded form misses a gap
    # between two wide lines (each line's own edge shields the other's).
    # That finds such a gap twice, once from either side, so mirrored
    # pairs are counted once.
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Metrics.Projection, None,
        round(run / dbu) + 1, None, False)
    found = {frozenset((edge_key(pair.first), edge_key(pair.second))) for pair in pairs.each()}
    return len(found)


def metal_space_violations(layout, top):
    counts = {name: 0 for name in METALS}
    for _rule, name, width, run, space in WIDE_RULES:
        metal = flat(layout, top, METALS[name])

        # Inductor turns are no wide lines of their own (kit's TM2.bR)
        lines = metal - flat(layout, top, IND) if name == "topmetal2" else metal

        counts[name] += wide_space_violations(metal, lines, layout.dbu, width, run, space)
    return counts


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing counts of one GDS.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.add_argument("--netlist", help="netlist whose subcircuit of the same name this cell must be")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
        if args.netlist is not None:
            check_labels(args.gds, layout, top, args.netlist)
        lu_b = lu_b_violations(layout, top)
        metals = metal_space_violations(layout, top)
    except LayoutError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_violations = {lu_b}")
    print(f"metal_space_violations = {sum(metals.values())}")
    for name, count in metals.items():
        print(f"{name}_space_violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
