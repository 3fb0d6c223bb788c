# ---------------------------------------------------------------
# test_layout_rules.py  Tests of the LU.b and wide-metal script
# ---------------------------------------------------------------

import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)

FIGURES = {
    "lu_b_violations",
    "metal_space_violations",
    "metal1_space_violations",
    "metal2_space_violations",
    "metal3_space_violations",
    "metal4_space_violations",
    "metal5_space_violations",
    "topmetal2_space_violations",
}
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\d+)$")


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

def nm(value_um):
    return round(value_um * 1000)


def write_gds(path, shapes, cell="top"):
    """shapes: (layer, x1, y1, x2, y2) in um, all in one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def figures(path, *args):
    result = run(path, *args)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = int(match.group(2))
    assert set(values) == FIGURES
    return values


def refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def line_pair(layer, width_a, width_b, gap, run_length, offset=0.0):
    """Two upright lines side by side, the second shifted up by offset."""
    return [
        (layer, 0.0, 0.0, width_a, run_length),
        (layer, width_a + gap, offset, width_a + gap + width_b, offset + run_length),
    ]


def only(values, name, count):
    expected = {key: 0 for key in FIGURES}
    expected[name] = count
    expected["metal_space_violations"] = count
    assert values == expected


# ---------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------

def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def nplus_right_of_tie(far_edge):
    """Tie at x -1 to 0, N+ area 2 um long ending far_edge um to its right."""
    return tie(-1.0, 0.0, 0.0, 2.0) + [(ACTIV, far_edge - 2.0, 0.0, far_edge, 2.0)]


@pytest.mark.parametrize("far_edge, count", [(19.0, 0), (21.0, 1)])
def test_lu_b_straight(tmp_path, far_edge, count):
    gds = write_gds(tmp_path / "lu.gds", nplus_right_of_tie(far_edge))
    assert figures(gds)["lu_b_violations"] == count


@pytest.mark.parametrize("reach, count", [(19.0, 0), (21.0, 1)])
def test_lu_b_diagonal(tmp_path, reach, count):
    # Far corner at reach um on the diagonal, about 13.4 or 14.8 um along
    # each axis, so a square measure of distance would pass both.
    corner = reach / math.sqrt(2)
    shapes = tie(-1.0, -1.0, 0.0, 0.0) + [(ACTIV, corner - 0.3, corner - 0.3, corner, corner)]
    gds = write_gds(tmp_path / "lu.gds", shapes)
    assert figures(gds)["lu_b_violations"] == count


def test_lu_b_part_beyond_reach(tmp_path):
    # Near end 10 um from the tie, far end 21 um: one area, one violation
    shapes = tie(-1.0, 0.0, 0.0, 2.0) + [(ACTIV, 10.0, 0.0, 21.0, 2.0)]
    gds = write_gds(tmp_path / "lu.gds", shapes)
    assert figures(gds)["lu_b_violations"] == 1


def test_lu_b_counts_areas(tmp_path):
    shapes = tie(-1.0, 0.0, 0.0, 2.0) + [
        (ACTIV, 5.0, 0.0, 7.0, 2.0),
        (ACTIV, 25.0, 0.0, 27.0, 2.0),
        (ACTIV, 30.0, 0.0, 32.0, 2.0),
        (ACTIV, 31.0, 1.0, 33.0, 3.0),
    ]
    gds = write_gds(tmp_path / "lu.gds", shapes)
    assert figures(gds)["lu_b_violations"] == 2


@pytest.mark.parametrize("in_well, count", [(True, 0), (False, 1)])
def test_lu_b_nplus_in_nwell(tmp_path, in_well, count):
    shapes = tie(-1.0, 0.0, 0.0, 2.0) + [(ACTIV, 40.0, 0.0, 42.0, 2.0)]
    if in_well:
        shapes.append((NWELL, 38.0, -2.0, 44.0, 4.0))
    gds = write_gds(tmp_path / "lu.gds", shapes)
    assert figures(gds)["lu_b_violations"] == count


def test_lu_b_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = tie(-1.0, 0.0, 0.0, 2.0) + [
        (NWELL, -3.0, -2.0, 2.0, 4.0),
        (ACTIV, 5.0, 0.0, 7.0, 2.0),
    ]
    gds = write_gds(tmp_path / "lu.gds", shapes)
    assert figures(gds)["lu_b_violations"] == 1


def test_lu_b_nsd_block_is_no_nplus(tmp_path):
    shapes = tie(-1.0, 0.0, 0.0, 2.0) + [
        (ACTIV, 40.0, 0.0, 42.0, 2.0),
        (NSD_BLOCK, 39.0, -1.0, 43.0, 3.0),
    ]
    gds = write_gds(tmp_path / "lu.gds", shapes)
    assert figures(gds)["lu_b_violations"] == 0


def test_lu_b_no_tie(tmp_path):
    gds = write_gds(tmp_path / "lu.gds", [(ACTIV, 0.0, 0.0, 2.0, 2.0)])
    assert figures(gds)["lu_b_violations"] == 1


# ---------------------------------------------------------------
# Wide-line spacing, Metal1 to Metal5
# ---------------------------------------------------------------

@pytest.mark.parametrize("gap, count", [(0.23, 0), (0.21, 1)])
def test_metal1_wide(tmp_path, gap, count):
    gds = write_gds(tmp_path / "m.gds", line_pair(METAL1, 0.5, 0.5, gap, 2.0))
    only(figures(gds), "metal1_space_violations", count)


def test_metal1_one_wide_line(tmp_path):
    gds = write_gds(tmp_path / "m.gds", line_pair(METAL1, 0.5, 0.25, 0.21, 2.0))
    only(figures(gds), "metal1_space_violations", 1)


def test_metal1_narrow_lines(tmp_path):
    # 0.21 um is legal for narrow lines (M1.b is 0.18 um)
    gds = write_gds(tmp_path / "m.gds", line_pair(METAL1, 0.25, 0.25, 0.21, 2.0))
    only(figures(gds), "metal1_space_violations", 0)


@pytest.mark.parametrize("width, count", [(0.29, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, width, count):
    gds = write_gds(tmp_path / "m.gds", line_pair(METAL1, width, width, 0.21, 2.0))
    only(figures(gds), "metal1_space_violations", count)


@pytest.mark.parametrize("run_length, count", [(0.9, 0), (1.1, 1)])
def test_metal1_run_threshold(tmp_path, run_length, count):
    # Lines 2 um long, shifted so that they face each other over run_length
    shapes = line_pair(METAL1, 0.5, 0.5, 0.21, 2.0, offset=2.0 - run_length)
    gds = write_gds(tmp_path / "m.gds", shapes)
    only(figures(gds), "metal1_space_violations", count)


@pytest.mark.parametrize("gap, count", [(0.25, 0), (0.23, 1)])
def test_metal2_wide(tmp_path, gap, count):
    gds = write_gds(tmp_path / "m.gds", line_pair(METAL2, 0.5, 0.5, gap, 2.0))
    only(figures(gds), "metal2_space_violations", count)


@pytest.mark.parametrize("layer, name, count", [
    (METAL1, "metal1_space_violations", 1),
    (METAL2, "metal2_space_violations", 0),
])
def test_width_threshold_per_layer(tmp_path, layer, name, count):
    # 0.35 um is wide on Metal1 (over 0.3 um) but not on Metal2 (0.39 um)
    gds = write_gds(tmp_path / "m.gds", line_pair(layer, 0.35, 0.35, 0.215, 2.0))
    only(figures(gds), name, count)


@pytest.mark.parametrize("layer, name", [
    (METAL3, "metal3_space_violations"),
    (METAL4, "metal4_space_violations"),
    (METAL5, "metal5_space_violations"),
])
def test_upper_metals(tmp_path, layer, name):
    gds = write_gds(tmp_path / "m.gds", line_pair(layer, 0.5, 0.5, 0.23, 2.0))
    only(figures(gds), name, 1)


@pytest.mark.parametrize("gap, count", [(0.5, 1), (0.62, 0)])
def test_metal2_very_wide(tmp_path, gap, count):
    gds = write_gds(tmp_path / "m.gds", line_pair(METAL2, 10.5, 10.5, gap, 12.0))
    only(figures(gds), "metal2_space_violations", count)


def test_metal2_very_wide_short_run(tmp_path):
    gds = write_gds(tmp_path / "m.gds", line_pair(METAL2, 10.5, 10.5, 0.5, 9.0))
    only(figures(gds), "metal2_space_violations", 0)


def test_metal1_very_wide_both_tiers(tmp_path):
    # Under 0.22 um both M1.e and M1.f are broken, one pair each
    gds = write_gds(tmp_path / "m.gds", line_pair(METAL1, 10.5, 10.5, 0.2, 12.0))
    only(figures(gds), "metal1_space_violations", 2)


def test_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("line")
    child.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, nm(0.5), nm(2.0)))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(nm(0.71), 0))))
    top.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, nm(0.5), nm(2.0)))
    gds = tmp_path / "m.gds"
    layout.write(str(gds))
    only(figures(gds), "metal1_space_violations", 1)


# ---------------------------------------------------------------
# Wide-line spacing, TopMetal2
# ---------------------------------------------------------------

@pytest.mark.parametrize("gap, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide(tmp_path, gap, count):
    gds = write_gds(tmp_path / "m.gds", line_pair(TOPMETAL2, 5.5, 5.5, gap, 60.0))
    only(figures(gds), "topmetal2_space_violations", count)


def test_topmetal2_narrow(tmp_path):
    gds = write_gds(tmp_path / "m.gds", line_pair(TOPMETAL2, 4.5, 4.5, 4.9, 60.0))
    only(figures(gds), "topmetal2_space_violations", 0)


def test_topmetal1_not_checked(tmp_path):
    gds = write_gds(tmp_path / "m.gds", line_pair(TOPMETAL1, 5.5, 5.5, 4.9, 60.0))
    only(figures(gds), "topmetal2_space_violations", 0)


# ---------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------

def test_missing_file(tmp_path):
    refused(run(tmp_path / "absent.gds"))


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    refused(run(gds))


def test_empty_file(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    refused(run(gds))


def test_truncated_file(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", line_pair(METAL1, 0.5, 0.5, 0.21, 2.0))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:100])
    refused(run(cut))


def test_no_cells(tmp_path):
    gds = tmp_path / "none.gds"
    db.Layout().write(str(gds))
    refused(run(gds))


def test_cell_without_shapes(tmp_path):
    refused(run(write_gds(tmp_path / "blank.gds", [])))


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, gap in (("first", 0.21), ("second", 0.23)):
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in line_pair(METAL1, 0.5, 0.5, gap, 2.0):
            cell.shapes(layout.layer(*layer)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))

    refused(run(gds))
    refused(run(gds, "--cell", "third"))
    only(figures(gds, "--cell", "first"), "metal1_space_violations", 1)
    only(figures(gds, "--cell", "second"), "metal1_space_violations", 0)


# ---------------------------------------------------------------
# Netlist of the same cell
# ---------------------------------------------------------------

def labelled_core(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("preamp_core")
    metal = layout.layer(*METAL1)
    for index, port in enumerate(("in", "out")):
        x = index * 2000
        top.shapes(metal).insert(db.Box(x, 0, x + 500, 2000))
        top.shapes(layout.layer(8, 25)).insert(db.Text(port, db.Trans(db.Vector(x + 250, 1000))))
    layout.write(str(path))
    return path


def test_netlist_matches(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt preamp_core in\n+ out\nC1 in out 1f\n.ends preamp_core\n")
    values = figures(labelled_core(tmp_path / "core.gds"), "--netlist", netlist)
    assert values["metal_space_violations"] == 0


@pytest.mark.parametrize("text", [
    ".subckt preamp_amp in out\n.ends\n",
    ".subckt preamp_core in out rstb\n.ends\n",
])
def test_netlist_mismatch(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    refused(run(labelled_core(tmp_path / "core.gds"), "--netlist", netlist))


def test_netlist_missing(tmp_path):
    refused(run(labelled_core(tmp_path / "core.gds"), "--netlist", tmp_path / "absent.spice"))
