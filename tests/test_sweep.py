# ---------------------------------------------------------------
# test_sweep.py  Tests of the model and transistor sweeps
# ---------------------------------------------------------------

import csv
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweep"

sys.path.insert(0, str(ROOT / "model"))
import sweep  # noqa: E402

CHARGE_POINTS = ["q=2f", "q=12f", "q=260f"]
RUN = "make model, 2026-12-24"

# step_wrdata.txt: Out holds 0.30 V to 2.85 us, ramps to 0.31 V at 2.99 us,
# and settles at 0.334 V after the step. Averaged over time, the baseline is
# (0.05 * 0.30 + 0.14 * 0.305) / 0.19 V; a plain mean of the samples would
# give 0.30333 V.
BASELINE = (0.05 * 0.30 + 0.14 * 0.305) / 0.19


def output(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------
# Printed lines
# ---------------------------------------------------------------

def test_tran_points_known_answer():
    points = sweep.read_points(output("tran_charge.txt"), "tran", "typ", CHARGE_POINTS)
    assert list(points) == CHARGE_POINTS
    figures, reason = points["q=12f"]
    assert reason is None
    assert figures["gain_mv_fc"] == pytest.approx(2.0707)
    assert figures["rise_ns"] == pytest.approx(35.322)
    assert points["q=260f"][0]["gain_mv_fc"] == pytest.approx(1.7108)


def test_failed_point_keeps_its_reason():
    points = sweep.read_points(output("noise_detector.txt"), "noise", "typ", ["cdet=50p", "cdet=200p"])
    assert points["cdet=50p"][0]["enc_e"] == pytest.approx(1481.2)
    figures, reason = points["cdet=200p"]
    assert figures is None
    assert reason.startswith("the post of bench noise exited with 1")
    assert sweep.quantity_of(points["cdet=200p"], "enc_e", "noise") == (None, f"failed: {reason}")


def test_model_line_without_point():
    points = sweep.read_points(output("model_fit.txt"), "model", "typ", [""])
    figures, _ = points[""]
    assert figures["gm_ms"] == pytest.approx(16.56)
    assert figures["reset_on_us"] == pytest.approx(391.18)


def test_missing_point_fails():
    with pytest.raises(sweep.SweepError, match="q=12f"):
        sweep.read_points(output("tran_missing.txt"), "tran", "typ", CHARGE_POINTS)


def test_garbled_figure_fails():
    with pytest.raises(sweep.SweepError, match="q=12f: not a number: '2.07.07'"):
        sweep.read_points(output("tran_garbled.txt"), "tran", "typ", CHARGE_POINTS)


def test_other_corner_is_not_read():
    with pytest.raises(sweep.SweepError, match="nothing printed"):
        sweep.read_points(output("tran_charge.txt"), "tran", "slow", CHARGE_POINTS)


def test_point_printed_twice_fails():
    text = output("tran_charge.txt")
    first = text.splitlines()[0]
    with pytest.raises(sweep.SweepError, match="twice"):
        sweep.read_points(f"{first}\n{text}", "tran", "typ", CHARGE_POINTS)


def test_unrequested_point_fails():
    with pytest.raises(sweep.SweepError, match="unexpected"):
        sweep.read_points(output("tran_charge.txt"), "tran", "typ", ["q=2f", "q=12f"])


def test_missing_quantity_fails():
    points = sweep.read_points(output("tran_charge.txt"), "tran", "typ", CHARGE_POINTS)
    with pytest.raises(sweep.SweepError, match="enc_e"):
        sweep.quantity_of(points["q=12f"], "enc_e", "tran typ q=12f")


def test_figure_without_value_fails():
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.point_result("base=0.347, gain_mv_fc 2.07, rise_ns=35.3")


def test_nan_figure_is_a_failed_point():
    figures, reason = sweep.point_result("base=0.347, gain_mv_fc=nan, rise_ns=35.3")
    assert reason is None
    assert sweep.quantity_of((figures, None), "gain_mv_fc", "tran") == (None, "failed: gain_mv_fc is not a finite number")
    assert sweep.quantity_of((figures, None), "rise_ns", "tran") == (35.3, "ok")


def test_at_argument():
    assert sweep.at_points("cdet", ["10p", "200p"]) == ("cdet=10p,200p", ["cdet=10p", "cdet=200p"])
    assert sweep.at_points(None, []) == (None, [""])


def test_parameter_units():
    assert sweep.parameter_name("gm_ms") == ("gm", "mS")
    assert sweep.parameter_name("reset_on_us") == ("reset_on", "uS")
    assert sweep.parameter_name("clip_high_width_mv") == ("clip_high_width", "mV")
    assert sweep.parameter_name("a0_dc") == ("a0_dc", "")
    assert sweep.parameter_name("a0") == ("a0", "")


# ---------------------------------------------------------------
# Model deck
# ---------------------------------------------------------------

def test_model_deck_point():
    text = sweep.model_deck(5, 100, Path("/fit/preamp.osdi"), "step_q5f_cdet100p")
    assert ".param q=5f cdet=100p bw0=0 bw1=0\n" in text
    assert "cdet=50p" not in text
    assert "pre_osdi /fit/preamp.osdi\n" in text
    assert "preamp_model\n" in text
    assert "\nwrdata step_q5f_cdet100p.txt v(out)\n" in text


def test_model_deck_includes_only_copied_files():
    text = sweep.model_deck(12, 50, Path("/fit/preamp.osdi"), "step_q12f_cdet50p")
    included = re.findall(r"(?m)^\.include (\S+)$", text)
    assert "board.sp" in included
    assert sorted(included) == sorted(sweep.FIT_FILES)


def test_model_deck_without_detector_fails(monkeypatch):
    monkeypatch.setattr(sweep.bench, "step_deck", lambda charge, model, osdi: ".param q=5f bw0=0\n")
    with pytest.raises(sweep.SweepError, match="cdet=50p"):
        sweep.model_deck(5, 100, Path("/fit/preamp.osdi"), "step")


# ---------------------------------------------------------------
# Step waveform
# ---------------------------------------------------------------

def test_step_known_answer():
    rows = sweep.step_table(CASES / "step_wrdata.txt")
    table = {float(time): float(level) for time, level in rows}
    assert list(table)[0] == -20.0 and list(table)[-1] == 500.0
    assert table[-20.0] == pytest.approx((0.30 + 0.01 * 13 / 14 - BASELINE) * 1e3, abs=1e-4)
    assert table[0.0] == pytest.approx((0.31 - BASELINE) * 1e3, abs=1e-4)
    assert table[500.0] == pytest.approx((0.334 - BASELINE) * 1e3, abs=1e-4)
    assert table[500.0] > table[0.0] > 0
    times = [float(time) for time, _ in rows]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_step_ending_early_fails():
    with pytest.raises(sweep.SweepError, match="ends before"):
        sweep.step_table(CASES / "step_short.txt")


def test_step_garbled_fails():
    with pytest.raises(sweep.SweepError, match="not finite"):
        sweep.step_table(CASES / "step_garbled.txt")


def test_step_missing_fails():
    with pytest.raises(sweep.SweepError):
        sweep.step_table(CASES / "no_such_step.txt")


# ---------------------------------------------------------------
# Records
# ---------------------------------------------------------------

def linear_points(failed=None):
    """Gain falling 0.1 % of its 12 fC value per fC, as printed points."""
    points = {}
    for charge in sweep.CHARGES_FC:
        gain = 2.0 * (1 - 0.001 * (charge - 12))
        points[f"q={charge}f"] = ({"gain_mv_fc": gain}, None)
    if failed:
        points[failed] = (None, "timestep too small")
    return points


def test_sweep_rows_keep_failed_points():
    charges = ("q", sweep.CHARGES_FC, "f")
    rows = sweep.sweep_rows("slow", charges, linear_points("q=30f"), "gain_mv_fc", "extracted", RUN)
    assert len(rows) == len(sweep.CHARGES_FC)
    failed = [row for row in rows if row[-1] != "ok"]
    assert failed == [["slow", "30", "gain_mv_fc", "", "mV/fC", "extracted", RUN, "failed: timestep too small"]]
    assert rows[2][1:4] == ["12", "gain_mv_fc", "2"]


def test_sweep_rows_missing_point_fails():
    points = linear_points()
    del points["q=40f"]
    with pytest.raises(sweep.SweepError, match="q=40f"):
        sweep.sweep_rows("typ", ("q", sweep.CHARGES_FC, "f"), points, "gain_mv_fc", "model", RUN)


def test_range_rows_known_answer():
    rows = sweep.sweep_rows("typ", ("q", sweep.CHARGES_FC, "f"), linear_points(), "gain_mv_fc", "model", RUN)
    ranges = sweep.range_rows("typ", "model", rows, RUN)
    assert [(row[2], float(row[3]), row[-1]) for row in ranges] == [(1, 22.0, "ok"), (3, 42.0, "ok"),
                                                                    (10, 112.0, "ok")]
    assert all(row[4] == "2" for row in ranges)


def test_range_rows_with_failed_point():
    rows = sweep.sweep_rows("typ", ("q", sweep.CHARGES_FC, "f"), linear_points("q=12f"), "gain_mv_fc", "model", RUN)
    ranges = sweep.range_rows("typ", "model", rows, RUN)
    assert all(row[3] == "" and row[-1].startswith("failed: no gain at 12") for row in ranges)


def test_write_csv_round_trip(tmp_path):
    path = tmp_path / "cdet_sweep.csv"
    row = ["typ", "200", "enc_e", "", "e rms", "extracted", RUN, "failed: noise: not flat, 3 %"]
    sweep.write_csv(path, sweep.CDET_COLUMNS, [row])
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    assert lines == [list(sweep.CDET_COLUMNS), row]


def test_write_csv_short_row_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="fields"):
        sweep.write_csv(tmp_path / "params.csv", sweep.PARAM_COLUMNS, [["typ", "gm", "16.5", "mS"]])
