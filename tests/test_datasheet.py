# ---------------------------------------------------------------
# test_datasheet.py  Tests of the datasheet tables and plots
# ---------------------------------------------------------------

import hashlib
import json
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "tools" / "datasheet.py"
OUTPUTS = ("datasheet_results.rst", "datasheet_step.png", "datasheet_cdet.png", "datasheet_charge.png")

sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

# Model gains of the charge sweep at typ in tests/cases/datasheet
TYP_GAINS = [(2, 2.03), (5, 2.01), (12, 2.00), (20, 1.99), (40, 1.95), (100, 1.80), (260, 1.30)]


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path


def run(tree):
    cases = tree / "cases"
    command = [sys.executable, str(SCRIPT),
               "--configs", str(cases / "preamp.toml"), str(cases / "core.toml"),
               "--runs", str(cases / "signoff"),
               "--records", str(cases / "records"),
               "--steps", str(cases / "steps"),
               "--pending", str(cases / "pending"),
               "--out", str(tree / "out")]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def edit(tree, name, change):
    path = tree / "cases" / name
    path.write_text(change(path.read_text()))


def drop_lines(pattern):
    return lambda text: "".join(line for line in text.splitlines(True) if not re.search(pattern, line))


def replace(old, new):
    def change(text):
        assert old in text
        return text.replace(old, new, 1)
    return change


def part(tree, name):
    text = (tree / "out" / "datasheet_results.rst").read_text()
    return text.split(f".. begin {name}\n")[1].split(f".. end {name}\n")[0]


def tables(text):
    """Rows of each simple table in text, as {header: cell} dicts."""
    found, lines = [], text.splitlines()
    rules = [index for index, line in enumerate(lines) if line and set(line) <= {"=", " "}]
    for top, middle, bottom in zip(rules[0::3], rules[1::3], rules[2::3]):
        spans = [match.span() for match in re.finditer(r"=+", lines[top])]
        spans[-1] = (spans[-1][0], None)
        header = [lines[top + 1][start:end].strip() for start, end in spans]
        rows = [[line[start:end].strip() for start, end in spans] for line in lines[middle + 1:bottom]]
        found.append([dict(zip(header, row)) for row in rows])
    return found


def find(rows, **cells):
    chosen = [row for row in rows if all(row[key] == value for key, value in cells.items())]
    assert len(chosen) == 1, (cells, rows)
    return chosen[0]


def corners(row):
    return [row[corner] for corner in ("typ", "slow", "fast", "cold", "hot")]


def assert_fails(tree, result, words=""):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert words in result.stderr
    assert not (tree / "out").exists() or not any((tree / "out").iterdir())


# ---------------------------------------------------------------
# Known results
# ---------------------------------------------------------------

def test_results_table_known(tree):
    result = run(tree)
    assert result.returncode == 0, result.stderr
    main = tables(part(tree, "results"))[0]

    row = find(main, Figure="Charge gain, 12 fC, 50 pF, BW=00", View="extracted core")
    assert corners(row) == ["2.07", "1.88", "2.24", "1.92", "2.19"]
    assert (row["Limit"], row["Unit"], row["Run"]) == ("1.6 to 2.4", "mV/fC", "preamp")
    row = find(main, Figure="ENC at 50 pF, estimate from .noise")
    assert corners(row) == ["1505", "1584", "1389", "1371", "1634"]
    row = find(main, Figure="Gain deviation from 12 fC, 2 to 40 fC", View="extracted core")
    assert corners(row) == ["0.196", "0.830", "0.122", "0.505", "0.381"]
    assert row["Unit"] == "\\%"

    # Corners the row does not name stay empty
    assert corners(find(main, Figure="Channel and bias power, 1.2 V, 27 C")) == ["0.904", "", "", "", ""]
    row = find(main, Figure="ENC at 50 pF, typical")
    assert row["Limit"] == "at most 1800 (stretch)"
    row = find(main, Figure="Core with its bias, rise time, 50 pF")
    assert corners(row) == ["34.4", "", "", "32.6", "37.1"]
    assert (row["View"], row["Run"]) == ("extracted", "core")
    assert corners(find(main, Figure="LU.b violations")) == ["0", "", "", "0", "0"]

    row = find(main, Figure="Model against transistors, rise time")
    assert row["View"] == "not measured" and corners(row) == [""] * 5


SETTING_ROW = """
[[spec]]
name = "line_loop"
figure = "line_loop.loop_ohm"
min = 0
unit = "ohm"
at = {cpad = ["0", "1p"]}
about = "loop resistance"
"""
SETTING_VALUES = """line_loop,typ cpad=0,42.9,ohm,schematic
line_loop,hot cpad=0,40.9,ohm,schematic
line_loop,typ cpad=1p,19.8,ohm,schematic
line_loop,hot cpad=1p,20.4,ohm,schematic
"""


def with_setting_row(tree, values=SETTING_VALUES):
    edit(tree, "preamp.toml", lambda text: text + SETTING_ROW)
    edit(tree, "signoff/preamp/spec/values.csv", lambda text: text + values)


def test_row_with_settings_gives_a_line_each(tree):
    with_setting_row(tree)
    result = run(tree)
    assert result.returncode == 0, result.stderr
    main = tables(part(tree, "results"))[0]
    assert corners(find(main, Figure="Loop resistance (cpad=0)")) == ["42.9", "", "", "", "40.9"]
    assert corners(find(main, Figure="Loop resistance (cpad=1p)")) == ["19.8", "", "", "", "20.4"]
    assert not [row for row in main if row["Figure"] == "Loop resistance"]


@pytest.mark.parametrize("where, words", [
    ("typ vdd=1.0", "exactly the row's parameters"),
    ("typ cpad=0 vdd=1.0", "exactly the row's parameters"),
    ("typ cpad=", "neither a corner"),
])
def test_row_with_settings_refuses_other_parameters(tree, where, words):
    with_setting_row(tree, SETTING_VALUES + f"line_loop,{where},1.0,ohm,schematic\n")
    assert_fails(tree, run(tree), words)


def test_row_with_settings_refuses_a_second_value(tree):
    with_setting_row(tree, SETTING_VALUES + "line_loop,hot cpad=1p,20.5,ohm,schematic\n")
    assert_fails(tree, run(tree), "second value")


def test_view_follows_the_netlists_of_the_run(tree):
    assert run(tree).returncode == 0
    main = tables(part(tree, "results"))[0]
    assert find(main, Figure="Rise time 0 to 90 %, 50 pF, BW=00", View="extracted core")
    # The startup runs of the cases hold the schematic core
    assert find(main, Figure="Ready after a supply ramp")["View"] == "schematic"

    edit(tree, "signoff/preamp/spec/tran/hot/cells.spice", replace(", extracted by the project", ""))
    assert run(tree).returncode == 0
    main = tables(part(tree, "results"))[0]
    assert find(main, Figure="Rise time 0 to 90 %, 50 pF, BW=00", View="schematic")


def configured_channel(text):
    return re.sub(r"^rise_time,(\w+),([0-9.]+),ns,schematic$", r"rise_time,\1,\2,ns,configured", text, flags=re.M)


def test_configured_netlist_of_the_whole_channel(tree):
    # The channel's configuration names its extraction: rows run on it are
    # written as configured, and the decks say which netlist they hold.
    edit(tree, "signoff/preamp/spec/values.csv", configured_channel)
    for corner in ("typ", "hot"):
        edit(tree, f"signoff/preamp/spec/tran/{corner}/cells.spice",
             replace("* preamp_core, extracted by the project", "* preamp, extracted by the project"))
    assert run(tree).returncode == 0
    main = tables(part(tree, "results"))[0]
    assert find(main, Figure="Rise time 0 to 90 %, 50 pF, BW=00", Run="preamp")["View"] == "extracted channel"

    edit(tree, "signoff/preamp/spec/tran/hot/cells.spice", replace(", extracted by the project", ""))
    assert run(tree).returncode == 0
    main = tables(part(tree, "results"))[0]
    assert find(main, Figure="Rise time 0 to 90 %, 50 pF, BW=00", Run="preamp")["View"] == "configured netlist"


def test_model_rows_known(tree):
    assert run(tree).returncode == 0
    main = tables(part(tree, "results"))[0]
    row = find(main, Figure="Charge gain, 12 fC, 50 pF, BW=00", View="model")
    assert corners(row) == ["2.05", "1.86", "2.22", "1.90", "2.17"]
    row = find(main, Figure="Rise time 0 to 90 %, 50 pF, BW=00", View="model")
    assert corners(row) == ["33.1", "32.0", "33.0", "31.2", "35.9"]
    assert row["Limit"] == "at most 45"
    # typ worst at 40 fC below, slow at 2 fC above, 100 and 260 fC outside the range
    row = find(main, Figure="Gain deviation from 12 fC, 2 to 40 fC", View="model")
    assert corners(row) == ["2.50", "2.70", "1.00", "1.05", "1.00"]


def test_failed_sweep_points_are_listed(tree):
    assert run(tree).returncode == 0
    main, runs, failed = tables(part(tree, "results"))
    row = find(failed, Corner="typ", Point="150 pF")
    assert (row["Quantity"], row["View"]) == ("enc\\_e", "extracted")
    assert row["Status"] == "failed: noise: the charge gain is not flat from 10 kHz to 1 MHz"
    assert len(failed) == 1


def test_failed_point_shows_in_its_cell(tree):
    edit(tree, "records/cdet_sweep.csv",
         replace("hot,50,rise_ns,35.9,ns,model,\"make model, 2026-12-24\",ok",
                 "hot,50,rise_ns,,ns,model,\"make model, 2026-12-24\",failed: ngspice: timestep too small"))
    edit(tree, "records/charge_sweep.csv",
         replace("slow,20,gain_mv_fc,1.84,mV/fC,model,\"make model, 2026-12-24\",ok",
                 "slow,20,gain_mv_fc,,mV/fC,model,\"make model, 2026-12-24\",failed: ngspice: timestep too small"))
    result = run(tree)
    assert result.returncode == 0, result.stderr
    main, runs, failed = tables(part(tree, "results"))
    row = find(main, Figure="Rise time 0 to 90 %, 50 pF, BW=00", View="model")
    assert corners(row) == ["33.1", "32.0", "33.0", "31.2", "failed"]
    row = find(main, Figure="Gain deviation from 12 fC, 2 to 40 fC", View="model")
    assert corners(row) == ["2.50", "failed", "1.00", "1.05", "1.00"]
    assert len(failed) == 3


def test_failed_point_outside_linear_range_leaves_figure(tree):
    edit(tree, "records/charge_sweep.csv",
         replace("slow,100,gain_mv_fc,1.6,mV/fC,model,\"make model, 2026-12-24\",ok",
                 "slow,100,gain_mv_fc,,mV/fC,model,\"make model, 2026-12-24\",failed: ngspice: timestep too small"))
    assert run(tree).returncode == 0
    row = find(tables(part(tree, "results"))[0], Figure="Gain deviation from 12 fC, 2 to 40 fC", View="model")
    assert corners(row) == ["2.50", "2.70", "1.00", "1.05", "1.00"]


def test_records_without_status_column(tree):
    for name in ("cdet_sweep.csv", "charge_sweep.csv"):
        edit(tree, f"records/{name}",
             lambda text: "".join(line.rsplit(",", 1)[0] + "\n" for line in text.splitlines() if "failed" not in line))
    result = run(tree)
    assert result.returncode == 0, result.stderr
    assert "Every point of the model's sweeps finished." in part(tree, "results")


def test_runs_table_names_each_run(tree):
    assert run(tree).returncode == 0
    runs = tables(part(tree, "results"))[1]
    preamp = find(runs, Run="preamp")
    assert preamp["Made by"].startswith(f"signoff run {tree / 'cases' / 'preamp.toml'}, ")
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=10", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    assert re.search(rf", \d{{4}}-\d\d-\d\d \d\d:\d\d UTC, commit {commit}$", preamp["Made by"])
    assert preamp["Result"] == "verdict OPEN (signoff 1.6c)"
    assert find(runs, Run="core")["Result"] == "verdict PASS (signoff 1.6c)"
    assert find(runs, Run="model")["Made by"] == "make model, 2026-12-24"


def test_noise_table_known(tree):
    assert run(tree).returncode == 0
    (rows,) = tables(part(tree, "noise"))
    assert [row["Source (e rms)"] for row in rows] == [
        "Core (amplifier and reset switch)", "Injection divider, 10 ohm", "Bias lines",
        "Switches outside the core", "Other", "Quadrature sum", "ENC"]
    assert corners(rows[0]) == ["1403", "1480", "1288", "1275", "1528"]
    assert corners(rows[3]) == ["0.4", "0.3", "0.3", "0.2", "2.1"]
    assert corners(rows[-1]) == ["1505", "1584", "1389", "1371", "1634"]


def test_schematic_noise_groups(tree):
    for corner in ("typ", "slow", "fast", "cold", "hot"):
        edit(tree, f"signoff/preamp/spec/noise/{corner}/post.log",
             replace("enc_core_e = ", "enc_input_e = 1300.0\nenc_load_e = "))
    assert run(tree).returncode == 0
    names = [row["Source (e rms)"] for row in tables(part(tree, "noise"))[0]]
    assert names[:2] == ["Input device", "Load and cascodes"]
    assert "Reset and bandwidth switches" in names


def test_extracted_channel_noise_groups(tree):
    for corner in ("typ", "slow", "fast", "cold", "hot"):
        edit(tree, f"signoff/preamp/spec/noise/{corner}/post.log",
             lambda text: text.replace("enc_core_e = ", "enc_channel_e = ").replace("enc_switch_e", "unused"))
    assert run(tree).returncode == 0
    names = [row["Source (e rms)"] for row in tables(part(tree, "noise"))[0]]
    assert names[0] == "Channel (amplifier, switches and bias generator)"
    assert "Bias resistor Rset (board)" in names
    assert not any("switch" in name.lower() for name in names[1:])


def test_mismatch_table_known(tree):
    assert run(tree).returncode == 0
    (rows,) = tables(part(tree, "mismatch"))
    row = find(rows, Figure="Ready after a supply ramp")
    assert (row["Samples"], row["Statistic"], row["Value"]) == ("4 at typ", "range", "566 to 570")
    row = find(rows, Figure="Baseline, untrimmed")
    assert (row["Samples"], row["Statistic"], row["Value"], row["Limit"]) == ("4 at typ", "sigma", "2.59", "none")
    assert row["View"] == "extracted core"


COLD_SAMPLES = "".join(f"startup_mismatch,cold sample {n},{value},us,schematic\n"
                       for n, value in ((1, 704.5), (2, 700.2), (3, 702.0), (4, 701.1)))


def test_mismatch_rows_at_two_corners(tree):
    edit(tree, "signoff/preamp/spec/values.csv", lambda text: text + COLD_SAMPLES)
    assert run(tree).returncode == 0
    (rows,) = tables(part(tree, "mismatch"))
    ready = [row for row in rows if row["Figure"] == "Ready after a supply ramp"]
    assert [(row["Samples"], row["Value"]) for row in ready] == [("4 at typ", "566 to 570"),
                                                                 ("4 at cold", "700 to 704")]


def test_mismatch_sample_missing_at_second_corner_fails(tree):
    edit(tree, "signoff/preamp/spec/values.csv", lambda text: text + COLD_SAMPLES.split("\n", 1)[1])
    assert_fails(tree, run(tree), "3 samples at cold")


def test_model_parameters_known(tree):
    assert run(tree).returncode == 0
    (rows,) = tables(part(tree, "model"))
    assert corners(find(rows, Parameter="a0")) == ["700", "560", "880", "640", "760"]
    assert find(rows, Parameter="gm")["Unit"] == "mS"


def test_dynamic_range_known(tree):
    assert run(tree).returncode == 0
    (rows,) = tables(part(tree, "range"))
    assert [(row["Gain fall"], row["View"]) for row in rows] == [
        ("1 %", "model"), ("1 %", "extracted channel"), ("3 %", "model"), ("3 %", "extracted channel"),
        ("10 %", "model"), ("10 %", "extracted channel")]
    assert corners(rows[0]) == ["77.5", "60.1", "120", "70.3", "84.6"]
    assert corners(rows[5]) == ["196", "156", "beyond", "failed", "211"]


@pytest.mark.parametrize("change, words", [
    (replace("typ,model,1,77.502", "typ,model,1,77.5.02"), "not a number"),
    (replace("hot,model,3,126.3,2.17,\"make model, 2026-12-24\",ok", "hot,model,3,,2.17,\"make model, 2026-12-24\",ok"),
     "not a number"),
    (replace("typ,model,1,77.502,2.0664,\"make model, 2026-12-24\",ok",
             "typ,model,1,77.502,2.0664,\"make model, 2026-12-24\",done"), "unknown status"),
    (drop_lines(r"^slow,model,3,"), "lacks slow"),
    (replace("slow,model,3,", "slow,model,1,"), "second 1 % fall"),
    (replace("corner,view,fall_pct,", "corner,view,fall,"), "fall_pct"),
], ids=["garbled", "ok_without_value", "unknown_status", "corner_missing", "duplicate", "no_fall_column"])
def test_bad_dynamic_range_fails(tree, change, words):
    edit(tree, "records/dynamic_range.csv", change)
    assert_fails(tree, run(tree), words)


def test_pending_list(tree):
    assert run(tree).returncode == 0
    lines = part(tree, "pending").strip().splitlines()
    assert lines == ["* The model and its command bench are not built yet (``preamp:spec:model_rise``).",
                     "* The port note is not written yet (``port_note``)."]


def test_generated_files_say_so(tree):
    assert run(tree).returncode == 0
    text = (tree / "out" / "datasheet_results.rst").read_text()
    assert text.startswith(".. Generated by make datasheet (tools/datasheet.py)")
    for name in OUTPUTS[1:]:
        data = (tree / "out" / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", data[16:24]) == (640, 400)
        assert len(data) < 60_000
        assert b"generated by make datasheet (tools/datasheet.py)" in data[:200]


# ---------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------

def test_gain_deviation_known():
    assert datasheet.gain_deviation(TYP_GAINS) == pytest.approx(2.5)


@pytest.mark.parametrize("points, expected", [
    ([(2, 2.06), (12, 2.0), (40, 1.98)], 3.0),
    ([(2, 1.98), (12, 2.0), (40, 2.06)], 3.0),
    ([(2, 2.02), (12, 2.0), (40, 1.94)], 3.0),
    ([(2, 1.94), (12, 2.0), (40, 2.02)], 3.0),
], ids=["high_first", "high_last", "low_last", "low_first"])
def test_gain_deviation_worst_in_either_order(points, expected):
    assert datasheet.gain_deviation(points) == pytest.approx(expected)
    assert datasheet.gain_deviation(points[::-1]) == pytest.approx(expected)


def test_gain_deviation_ignores_points_outside_range():
    points = [(1, 3.0), (2, 2.0), (12, 2.0), (40, 2.0), (41, 1.0), (260, 1.0)]
    assert datasheet.gain_deviation(points) == 0


@pytest.mark.parametrize("points", [
    [(2, 2.0), (40, 2.0)],
    [(12, 2.0), (40, 2.0)],
    [(2, 2.0), (12, 2.0)],
    [(2, 2.0), (12, 0.0), (40, 2.0)],
], ids=["no_reference", "no_low_edge", "no_high_edge", "zero_reference"])
def test_gain_deviation_refuses(points):
    with pytest.raises(ValueError):
        datasheet.gain_deviation(points)


@pytest.mark.parametrize("values", [[566.1, 570.1, 567.0], [570.1, 567.0, 566.1]])
def test_sample_range_in_either_order(values):
    assert datasheet.sample_range(values) == (566.1, 570.1)


def test_sample_range_refuses_empty():
    with pytest.raises(ValueError):
        datasheet.sample_range([])


@pytest.mark.parametrize("value, text", [
    (2.07218, "2.07"), (34.663, "34.7"), (1504.9, "1505"), (0.195775, "0.196"),
    (0.0967, "0.097"), (0.0, "0"), (-1.234, "-1.23"), (568.165, "568"),
])
def test_format_value(value, text):
    assert datasheet.format_value(value) == text


@pytest.mark.parametrize("entry, text", [
    ({"min": 1.6, "max": 2.4}, "1.6 to 2.4"),
    ({"max": 45}, "at most 45"),
    ({"min": 19.2}, "at least 19.2"),
    ({"max": 1800, "stretch": True}, "at most 1800 (stretch)"),
    ({"stretch": True}, "none"),
])
def test_limit_text(entry, text):
    assert datasheet.limit_text(entry) == text


# ---------------------------------------------------------------
# Failures: sign-off runs
# ---------------------------------------------------------------

@pytest.mark.parametrize("name, change, words", [
    ("signoff/preamp/spec/values.csv", replace("2.07218", "2.07x"), "not a number"),
    ("signoff/preamp/spec/values.csv", replace("34.663", "nan"), "not a finite number"),
    ("signoff/preamp/spec/values.csv", replace("34.663", ""), "not a number"),
    ("signoff/preamp/spec/values.csv", replace("row,where,value,unit,netlist", "row,where,value,unit"), "netlist"),
    ("signoff/preamp/spec/values.csv", replace("enc,hot,1633.6,e rms,schematic", "enc,hot,1633.6,e rms"), "fields"),
    ("signoff/preamp/spec/values.csv", replace("rise_time,typ,", "rise_time,typ vdd=1.0,"), "neither a corner"),
    ("signoff/preamp/spec/values.csv", replace("rise_time,slow,", "rise_time,ss,"), "not a corner"),
    ("signoff/preamp/spec/values.csv", replace("rise_time,slow,", "rise_time,typ,"), "second value"),
    ("signoff/preamp/spec/values.csv", replace("rise_time,slow,", "rise_slow,slow,"), "not in"),
    ("signoff/preamp/spec/values.csv", replace(",ns,schematic", ",ns,drawn"), "unknown netlist"),
    ("signoff/preamp/spec/values.csv", replace("rise_time,hot,37.336,ns", "rise_time,hot,37.336,us"), "unit"),
    ("signoff/preamp/spec/values.csv", drop_lines("typ sample 3"), "samples"),
    ("signoff/preamp/spec/values.csv", lambda text: text.splitlines(True)[0], "no data lines"),
    ("signoff/preamp/spec/values.csv", lambda text: "", "no header"),
    ("signoff/core/spec/values.csv", replace("34.402", "thirty"), "not a number"),
    ("signoff/preamp/report.json", lambda text: text[:-5], "report.json"),
    ("signoff/preamp/report.json", replace('"verdict": "OPEN", ', ""), "verdict"),
], ids=["garbled_number", "nan", "empty_value", "no_netlist_column", "short_line", "unknown_where",
        "unknown_corner", "duplicate", "unknown_row", "unknown_netlist", "unit_changes", "sample_missing",
        "header_only", "empty", "core_garbled", "report_garbled", "report_no_verdict"])
def test_bad_run_fails(tree, name, change, words):
    edit(tree, name, change)
    assert_fails(tree, run(tree), words)


@pytest.mark.parametrize("name", [
    "signoff/preamp/spec/values.csv",
    "signoff/core/spec/values.csv",
    "signoff/preamp/report.json",
    "signoff/core/report.json",
])
def test_missing_run_file_fails(tree, name):
    (tree / "cases" / name).unlink()
    assert_fails(tree, run(tree), "No such file")


def write_inputs(tree, digest):
    source = tree / "cell.sp"
    source.write_text(".subckt cell a b\n.ends cell\n")
    report = tree / "cases" / "signoff" / "preamp" / "report.json"
    data = json.loads(report.read_text())
    data["inputs"] = {str(source): digest(source), "build/layout/any.gds": "0" * 64}
    report.write_text(json.dumps(data))


def test_run_on_the_same_sources_passes(tree):
    write_inputs(tree, lambda path: hashlib.sha256(path.read_bytes()).hexdigest())
    result = run(tree)
    assert result.returncode == 0, result.stderr


def test_run_on_other_sources_fails(tree):
    write_inputs(tree, lambda path: "0" * 64)
    assert_fails(tree, run(tree), "other sources")


@pytest.mark.parametrize("change, words", [
    (replace("enc_bias_e = 209.4\n", ""), "enc_bias_e"),
    (replace("enc_core_e = 1403.0\n", ""), "amplifier group"),
    (replace("enc_e = 1504.9", "enc_e = 1505.9"), "differs"),
    (replace("enc_other_e = 0.1", "enc_other_e 0.1"), "name = number"),
    (replace("enc_divider_e = 496.7", "enc_divider_e = x"), "not a number"),
    (lambda text: text + "enc_bias_e = 209.4\n", "twice"),
], ids=["no_bias", "no_amplifier", "enc_differs", "garbled_line", "garbled_number", "repeated"])
def test_bad_noise_log_fails(tree, change, words):
    edit(tree, "signoff/preamp/spec/noise/typ/post.log", change)
    assert_fails(tree, run(tree), words)


def test_missing_noise_log_fails(tree):
    (tree / "cases" / "signoff/preamp/spec/noise/hot/post.log").unlink()
    assert_fails(tree, run(tree), "post.log")


# ---------------------------------------------------------------
# Failures: model records and waveforms
# ---------------------------------------------------------------

@pytest.mark.parametrize("name", ["params.csv", "cdet_sweep.csv", "charge_sweep.csv", "dynamic_range.csv"])
def test_missing_record_fails(tree, name):
    (tree / "cases" / "records" / name).unlink()
    assert_fails(tree, run(tree), "run make model first")


@pytest.mark.parametrize("name, change, words", [
    ("cdet_sweep.csv", replace("typ,50,rise_ns,33.1", "typ,50,rise_ns,33.1.1"), "not a number"),
    ("cdet_sweep.csv", replace("typ,50,rise_ns,33.1", "typ,5O,rise_ns,33.1"), "not a number"),
    ("cdet_sweep.csv", replace("corner,cdet_pf,", "corner,cdet,"), "cdet_pf"),
    ("cdet_sweep.csv", replace("typ,50,rise_ns,33.1,ns,model", "typ,50,rise_ns,33.1,ns,schematic"), "view"),
    ("cdet_sweep.csv", replace("typ,50,rise_ns,33.1", "typ,0,rise_ns,33.1"), "positive"),
    ("cdet_sweep.csv", replace("typ,20,rise_ns", "typ,50,rise_ns"), "second rise_ns"),
    ("cdet_sweep.csv", replace("typ,50,rise_ns,33.1,ns", "typ,50,rise_ns,33.1,us"), "rise_ns in"),
    ("cdet_sweep.csv", replace("typ,10,gain", "tt,10,gain"), "unknown corner"),
    ("cdet_sweep.csv", drop_lines(r"^cold,\d+,rise_ns"), "rise_ns of the model at cold"),
    ("cdet_sweep.csv", drop_lines(r"^hot,\d+,enc_e"), "enc_e of the extracted at hot"),
    ("cdet_sweep.csv", drop_lines(r"^fast,50,gain_mv_fc"), "no point at 50"),
    ("cdet_sweep.csv", drop_lines(r"rise_ns,.*,extracted"), "no extracted rise"),
    ("cdet_sweep.csv", replace(',"make model, 2026-12-24"', ",", ), "no run"),
    ("cdet_sweep.csv", replace("typ,50,rise_ns,33.1,ns,model,\"make model, 2026-12-24\",ok",
                               "typ,50,rise_ns,,ns,model,\"make model, 2026-12-24\",ok"), "not a number"),
    ("cdet_sweep.csv", replace("typ,50,rise_ns,33.1,ns,model,\"make model, 2026-12-24\",ok",
                               "typ,50,rise_ns,33.1,ns,model,\"make model, 2026-12-24\","), "no status"),
    ("cdet_sweep.csv", replace("typ,200,enc_e,", "typ,150,enc_e,"), "second enc_e"),
    ("charge_sweep.csv", replace("corner,q_fc,quantity,value,unit,view,run", "corner,q_fc,quantity,value,unit,run"),
     "view"),
    ("charge_sweep.csv", drop_lines(r"^slow,12,gain_mv_fc,[\d.]+,mV/fC,model"), "no gain at 12"),
    ("charge_sweep.csv", drop_lines(r"^slow,40,gain_mv_fc,[\d.]+,mV/fC,model"), "no gain at 40"),
    ("charge_sweep.csv", drop_lines(r"gain_mv_fc,.*,extracted"), "no extracted gain"),
    ("charge_sweep.csv", replace("hot,100,gain_mv_fc,2.0", "hot,100,gain_mv_fc,inf"), "not a finite"),
    ("params.csv", drop_lines(r"^hot,gm,"), "gm lacks hot"),
    ("params.csv", replace("typ,a0,700", "typ,a0,seven hundred"), "not a number"),
    ("params.csv", replace("slow,a0,", "typ,a0,"), "second a0"),
], ids=["garbled_value", "garbled_cdet", "no_cdet_column", "unknown_view", "zero_cdet", "duplicate_point",
        "unit_changes", "unknown_corner", "no_model_rise", "no_enc", "no_50pf_gain", "no_extracted_rise",
        "no_run", "ok_without_value", "empty_status", "failed_twice", "no_view_column", "no_12fc", "no_40fc", "no_extracted_gain", "infinite_gain",
        "parameter_lacks_corner", "garbled_parameter", "duplicate_parameter"])
def test_bad_record_fails(tree, name, change, words):
    edit(tree, f"records/{name}", change)
    assert_fails(tree, run(tree), words)


@pytest.mark.parametrize("name", ["typ_model.csv", "hot_extracted.csv"])
def test_missing_step_fails(tree, name):
    (tree / "cases" / "steps" / name).unlink()
    assert_fails(tree, run(tree), "run make model first")


@pytest.mark.parametrize("change, words", [
    (replace("20,", "twenty,"), "not a number"),
    (replace("time_ns,out_mv", "time_ns,out_v"), "out_mv"),
    (replace("\n100,", "\n10,"), "ascending"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "fewer than 2"),
], ids=["garbled", "wrong_column", "descending", "one_point"])
def test_bad_step_fails(tree, change, words):
    edit(tree, "steps/cold_model.csv", change)
    assert_fails(tree, run(tree), words)


# ---------------------------------------------------------------
# Failures: open items
# ---------------------------------------------------------------

def test_missing_pending_fails(tree):
    (tree / "cases" / "pending").unlink()
    assert_fails(tree, run(tree), "pending")


def test_pending_without_reason_fails(tree):
    edit(tree, "pending", lambda text: text + "model_fault\n")
    assert_fails(tree, run(tree), "no reason")


# ---------------------------------------------------------------
# Time between resets, detector table, areas and README
# ---------------------------------------------------------------

def test_reset_table_known(tree):
    result = run(tree)
    assert result.returncode == 0, result.stderr
    (rows,) = tables(part(tree, "resets"))
    # (3 % fall charge - 40 fC) * 12 fC gain, over the drift
    typ = find(rows, Corner="typ")
    assert (typ["Room for drift (mV)"], typ["Time between resets (us)"]) == ("145", "3545")
    slow = find(rows, Corner="slow")
    assert (slow["Room for drift (mV)"], slow["Time between resets (us)"]) == ("89.9", "999")
    assert find(rows, Corner="fast")["Time between resets (us)"] == "2742"
    assert find(rows, Corner="hot")["Time between resets (us)"] == "1185"
    assert find(rows, Corner="cold")["Time between resets (us)"] == "failed"


def test_reset_table_beyond_the_sweep(tree):
    edit(tree, "records/dynamic_range.csv",
         replace('fast,extracted,3,176.5,2.21,"make model, 2026-12-24",ok',
                 'fast,extracted,3,,2.21,"make model, 2026-12-24","beyond the sweep, above 260 fC"'))
    assert run(tree).returncode == 0
    row = find(tables(part(tree, "resets"))[0], Corner="fast")
    # the largest extracted charge of the sweep, 260 fC, as a lower bound
    assert row["Room for drift (mV)"] == "more than 486"
    assert row["Time between resets (us)"] == "more than 4420"


def test_reset_table_follows_the_drift(tree):
    edit(tree, "signoff/preamp/spec/values.csv", replace("drift,typ,0.041,", "drift,typ,0.082,"))
    assert run(tree).returncode == 0
    assert find(tables(part(tree, "resets"))[0], Corner="typ")["Time between resets (us)"] == "1773"


@pytest.mark.parametrize("change, words", [
    (drop_lines(r"^drift,"), "linearity.ramp_mv_us"),
    (drop_lines(r"^drift,hot,"), "no drift on In at hot"),
    (replace("drift,typ,0.041,", "drift,typ,0,"), "not positive"),
    (replace("drift,typ,0.041,", "drift,typ,-0.041,"), "not positive"),
])
def test_bad_drift_fails(tree, change, words):
    edit(tree, "signoff/preamp/spec/values.csv", change)
    assert_fails(tree, run(tree), words)


def test_missing_reset_fall_fails(tree):
    edit(tree, "records/dynamic_range.csv", drop_lines(r"^slow,extracted,3,"))
    assert_fails(tree, run(tree), "lacks slow")


def test_detector_table_known(tree):
    assert run(tree).returncode == 0
    (rows,) = tables(part(tree, "detector"))
    # A0 * Cf in pF
    assert [find(rows, Corner=corner)["A0*Cf (pF)"] for corner in ("typ", "slow", "fast", "cold", "hot")] == \
        ["280", "246", "317", "282", "274"]
    typ = find(rows, Corner="typ")
    assert (typ["10 pF"], typ["200 pF"]) == ("2.35", "1.42")
    hot = find(rows, Corner="hot")
    assert (hot["10 pF"], hot["200 pF"]) == ("2.57", "")


@pytest.mark.parametrize("change, words", [
    (drop_lines(r"^\w+,cf,"), "no fitted cf"),
    (lambda text: re.sub(r"(,cf,[^,]*),fF,", r"\1,nF,", text), "nF"),
])
def test_bad_feedback_capacitance_fails(tree, change, words):
    edit(tree, "records/params.csv", change)
    assert_fails(tree, run(tree), words)


def test_detector_table_needs_extracted_gain(tree):
    edit(tree, "records/cdet_sweep.csv", drop_lines(r"gain_mv_fc,[^,]*,[^,]*,extracted,"))
    assert_fails(tree, run(tree), "no extracted gain in the detector sweep")


def test_area_table_known(tree):
    assert run(tree).returncode == 0
    (rows,) = tables(part(tree, "areas"))
    assert rows == [{"Cell": "preamp\\_core", "Area (um2)": "5824", "Run": "core"}]


def test_no_area_fails(tree):
    report = tree / "cases" / "signoff" / "core" / "report.json"
    data = json.loads(report.read_text())
    del data["figures"]
    report.write_text(json.dumps(data))
    assert_fails(tree, run(tree), "area")


def run_readme(tree, text):
    readme = tree / "README.md"
    readme.write_text(text)
    cases = tree / "cases"
    command = [sys.executable, str(SCRIPT),
               "--configs", str(cases / "preamp.toml"), str(cases / "core.toml"),
               "--runs", str(cases / "signoff"), "--records", str(cases / "records"),
               "--steps", str(cases / "steps"), "--pending", str(cases / "pending"),
               "--out", str(tree / "out"), "--readme", str(readme)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT), readme


def test_readme_block_is_rewritten(tree):
    text = "# Title\n\nBefore.\n\n<!-- begin results -->\nold table\n<!-- end results -->\n\nAfter.\n"
    result, readme = run_readme(tree, text)
    assert result.returncode == 0, result.stderr
    written = readme.read_text()
    assert written.startswith("# Title\n\nBefore.\n\n<!-- begin results -->\n")
    assert written.endswith("<!-- end results -->\n\nAfter.\n")
    assert "old table" not in written
    row = next(line for line in written.splitlines() if line.startswith("| Charge gain, 12 fC, 50 pF, BW=00 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:8] == ["mV/fC", "1.6 to 2.4", "2.07", "1.88", "2.24", "1.92", "2.19"]
    assert any(line.startswith("| preamp | signoff run ") and ", commit " in line for line in written.splitlines())


@pytest.mark.parametrize("text", [
    "# Title\n\nNo block.\n",
    "<!-- begin results -->\n<!-- end results -->\n<!-- begin results -->\n<!-- end results -->\n",
    "<!-- begin results -->\nno end\n",
])
def test_readme_without_one_block_fails(tree, text):
    result, readme = run_readme(tree, text)
    assert_fails(tree, result, "README")
    assert readme.read_text() == text
