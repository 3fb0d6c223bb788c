# ---------------------------------------------------------------
# test_dynamic_range.py  Tests of the gain-fall charge tool
# ---------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dynamic_range"
SCRIPT = ROOT / "tools" / "dynamic_range.py"

sys.path.insert(0, str(ROOT / "tools"))
import dynamic_range  # noqa: E402

# linear_fall.csv falls 0.1 % of its 12 fC gain per fC
LINEAR = {1: 22.0, 3: 42.0, 10: 112.0}

# corners_*.csv: slow falls 0.25 %/fC up to 40 fC, then holds at 7 %
SLOW = {1: 16.0, 3: 24.0, 10: None}


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def lines_of(result):
    assert result.returncode == 0, result.stderr
    table = {}
    for line in result.stdout.splitlines():
        left, _, value = line.partition(" = ")
        corner, name = left.split()
        table[corner, name] = value
    return table


def linear_points(slope_pct):
    return [(q, 2.0 * (1 - slope_pct / 100 * (q - 12))) for q in (2, 5, 12, 20, 30, 40, 60, 80, 100, 130, 160, 200)]


def write_csv(path, rows, header="corner,q_fc,gain_mv_fc"):
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


# ---------------------------------------------------------------
# Known results
# ---------------------------------------------------------------

def test_linear_fall_gives_known_charges():
    charges, reference, largest = dynamic_range.gain_fall(linear_points(0.1))
    assert reference == pytest.approx(2.0)
    assert largest == 200
    for level, expected in LINEAR.items():
        assert charges[level] == pytest.approx(expected, abs=1e-9)


def test_linear_fall_from_file():
    table = lines_of(run(CASES / "linear_fall.csv"))
    assert float(table["typ", "gain_12fc_mv_fc"]) == pytest.approx(2.0)
    for level, expected in LINEAR.items():
        assert float(table["typ", f"range_{level}pct_fc"]) == pytest.approx(expected, abs=0.05)


def test_twice_the_slope_halves_the_distance():
    charges, _, _ = dynamic_range.gain_fall(linear_points(0.2))
    assert charges[1] == pytest.approx(17.0)
    assert charges[3] == pytest.approx(27.0)
    assert charges[10] == pytest.approx(62.0)


def test_rising_gain_never_falls():
    # A 1 % rise at 22 fC must not count as a 1 % fall.
    charges, _, largest = dynamic_range.gain_fall(linear_points(-0.1))
    assert all(charges[level] is None for level in (1, 3, 10))
    assert largest == 200


def test_fall_below_12fc_is_ignored():
    # 2 fC sits 1 % under the 12 fC gain, and only charges above 12 fC count
    points = [(2, 1.98), (12, 2.0), (40, 2.0), (60, 1.9)]
    charges, _, _ = dynamic_range.gain_fall(points)
    assert charges[1] == pytest.approx(44.0)


def test_interpolates_between_points():
    points = [(12, 2.0), (40, 2.0), (60, 1.9)]
    charges, _, largest = dynamic_range.gain_fall(points)
    assert charges[1] == pytest.approx(44.0)
    assert charges[3] == pytest.approx(52.0)
    assert charges[10] is None
    assert largest == 60


def test_first_crossing_wins():
    points = [(12, 2.0), (20, 1.9), (30, 2.0), (40, 1.7)]
    charges, _, _ = dynamic_range.gain_fall(points)
    assert charges[1] == pytest.approx(12 + 8 * 0.2)
    assert charges[10] == pytest.approx(30 + 10 * (10 / 15))


def test_row_order_does_not_matter(tmp_path):
    rows = (CASES / "linear_fall.csv").read_text().splitlines()
    shuffled = write_csv(tmp_path / "shuffled.csv", rows[1:][::2] + rows[1:][1::2], header=rows[0])
    assert lines_of(run(shuffled)) == lines_of(run(CASES / "linear_fall.csv"))


def test_extra_and_reordered_columns(tmp_path):
    rows = [f"{gain},{q},typ,1.0" for q, gain in linear_points(0.1)]
    path = write_csv(tmp_path / "columns.csv", rows, header="gain_mv_fc,q_fc,corner,step_mv")
    table = lines_of(run(path))
    assert float(table["typ", "range_3pct_fc"]) == pytest.approx(42.0, abs=0.05)


# ---------------------------------------------------------------
# Corners and worst
# ---------------------------------------------------------------

@pytest.mark.parametrize("name", ["corners_typ_first.csv", "corners_slow_first.csv"])
def test_unequal_corners_in_both_orders(name):
    table = lines_of(run(CASES / name))
    for level in (1, 3, 10):
        key = f"range_{level}pct_fc"
        assert float(table["typ", key]) == pytest.approx(LINEAR[level], abs=0.05)
        if SLOW[level] is None:
            assert table["slow", key] == "beyond the sweep (> 200)"
        else:
            assert float(table["slow", key]) == pytest.approx(SLOW[level], abs=0.05)

    # slow is worst at 1 and 3 %, typ at 10 %, where slow lies beyond 200 fC
    assert table["worst", "range_1pct_fc"] == "16.0 slow"
    assert table["worst", "range_3pct_fc"] == "24.0 slow"
    assert table["worst", "range_10pct_fc"] == "112.0 typ"


def test_worst_in_both_orders():
    low = ({1: 16.0, 3: 24.0, 10: None}, 1.9, 200.0)
    high = ({1: 22.0, 3: 42.0, 10: 112.0}, 2.0, 200.0)
    for results in ({"slow": low, "typ": high}, {"typ": high, "slow": low}):
        assert dynamic_range.worst(results, 1) == "slow"
        assert dynamic_range.worst(results, 10) == "typ"


def test_measured_beats_beyond_at_the_same_charge():
    beyond = ({1: None}, 2.0, 60.0)
    measured = ({1: 60.0}, 2.0, 200.0)
    assert dynamic_range.worst({"a": beyond, "b": measured}, 1) == "b"
    assert dynamic_range.worst({"b": measured, "a": beyond}, 1) == "b"


# ---------------------------------------------------------------
# Levels beyond the sweep
# ---------------------------------------------------------------

def test_level_never_reached_names_largest_charge():
    result = run(CASES / "short_sweep.csv")
    table = lines_of(result)
    assert float(table["typ", "range_3pct_fc"]) == pytest.approx(42.0, abs=0.05)
    assert table["typ", "range_10pct_fc"] == "beyond the sweep (> 60)"
    with pytest.raises(ValueError):
        float(table["typ", "range_10pct_fc"])


# ---------------------------------------------------------------
# Failures
# ---------------------------------------------------------------

def assert_fails(result):
    assert result.returncode != 0
    assert "range_" not in result.stdout
    assert result.stderr.strip()


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.csv"))


def test_missing_12fc_point_fails():
    assert_fails(run(CASES / "no_12fc.csv"))
    with pytest.raises(ValueError):
        dynamic_range.gain_fall([(q, g) for q, g in linear_points(0.1) if q != 12])


def test_garbled_value_fails():
    assert_fails(run(CASES / "garbled.csv"))


@pytest.mark.parametrize("rows, header", [
    ([], "corner,q_fc,gain_mv_fc"),
    (["typ,12,2.0"], "corner,q,gain_mv_fc"),
    (["typ,12,nan", "typ,40,1.9"], "corner,q_fc,gain_mv_fc"),
    (["typ,12,2.0", "typ,inf,1.9"], "corner,q_fc,gain_mv_fc"),
    (["typ,12,2.0", "typ,40"], "corner,q_fc,gain_mv_fc"),
    (["typ,12,2.0", "typ,40,1.9,extra"], "corner,q_fc,gain_mv_fc"),
    (["typ,12,2.0", ",40,1.9"], "corner,q_fc,gain_mv_fc"),
    (["typ,12,2.0", "typ,12,1.9"], "corner,q_fc,gain_mv_fc"),
    (["typ,12,0", "typ,40,1.9"], "corner,q_fc,gain_mv_fc"),
    (["typ,12,-2.0", "typ,40,-1.9"], "corner,q_fc,gain_mv_fc"),
    (["typ,-5,2.0", "typ,12,2.0"], "corner,q_fc,gain_mv_fc"),
    (["typ,12,2.0", "slow,40,1.9"], "corner,q_fc,gain_mv_fc"),
], ids=["header_only", "wrong_column", "nan_gain", "infinite_charge", "short_row", "long_row",
        "no_corner", "repeated_charge", "zero_gain", "negative_gain", "negative_charge",
        "corner_without_12fc"])
def test_bad_sweep_fails(tmp_path, rows, header):
    assert_fails(run(write_csv(tmp_path / "sweep.csv", rows, header)))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")
    assert_fails(run(path))
