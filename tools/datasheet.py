#!/usr/bin/env python3
# ---------------------------------------------------------------
# datasheet.py  Datasheet tables and curves from runs and records
# ---------------------------------------------------------------

import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402
from dynamic_range import number  # noqa: E402

COMMAND = "make datasheet (tools/datasheet.py)"
ROOT = Path(__file__).resolve().parent.parent
CORE = "preamp_core"
VIEWS = ("model", "extracted")

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
PARAM_COLUMNS = ("corner", "parameter", "value", "unit", "run")
CDET_COLUMNS = ("corner", "cdet_pf", "quantity", "value", "unit", "view", "run")
CHARGE_COLUMNS = ("corner", "q_fc", "quantity", "value", "unit", "view", "run")
RANGE_COLUMNS = ("corner", "view", "fall_pct", "q_fc", "run", "status")
RANGE_GAIN_COLUMN = "gain_12fc_mv_fc"
STEP_COLUMNS = ("time_ns", "out_mv")

CORNER_WHERE = re.compile(r"^(\w+)$")
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
STATISTIC_WHERE = re.compile(r"^(\w+), (\S+) of (\d+) samples$")
SETTING_WHERE = re.compile(r"^(\w+)((?: \w+=\S+)+)$")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
EXTRACTED_CORE = re.compile(rf"^\* {CORE}, extracted\b", re.M)
EXTRACTED_CHANNEL = re.compile(r"^\* preamp, extracted\b", re.M)

# Points that the results table reads from the model's sweeps
DETECTOR_PF = 50.0
REFERENCE_FC = 12.0
LINEAR_RANGE_FC = (2.0, 40.0)

# Time between resets: the drift on In may use the range between the top of
# the linear range and the charge where the gain has fallen this far.
DRIFT_FIGURE = "linearity.ramp_mv_us"
RESET_FALL_PCT = 3.0

README_BEGIN = "<!-- begin results -->"
README_END = "<!-- end results -->"

LABELS = {
    "charge_gain":       "Charge gain, 12 fC, 50 pF, BW=00",
    "rise_time":         "Rise time 0 to 90 %, 50 pF, BW=00",
    "enc":               "ENC at 50 pF, estimate from .noise",
    "linearity":         "Gain deviation from 12 fC, 2 to 40 fC",
    "reset_recovery":    "Recovery to 1 mV of baseline",
    "power":             "Channel and bias power, 1.2 V, 27 C",
    "enc_typ":           "ENC at 50 pF, typical",
    "supply_gain":       "Gain change, 1.08 to 1.32 V",
    "function_typ":      "Out step from power-up, 12 fC, typical",
    "function":          "Out step from power-up, 12 fC",
    "stability":         "Overshoot with a 10 pF strip",
    "startup":           "Ready after a supply ramp",
    "model_rise":        "Model against transistors, rise time",
    "model_knee":        "Model against transistors, gain at 260 fC",
    "model_gain":        "Model charge gain, 12 fC, 50 pF, BW=00",
    "rise_bw01":         "Rise time, BW=01",
    "rise_bw10":         "Rise time, BW=10",
    "rise_bw11":         "Rise time, BW=11",
    "baseline_spread":   "Baseline, untrimmed",
    "release_pedestal":  "Pedestal at reset release",
    "reset_ringing":     "Swing back with reset held, 10 pF",
    "reset_damping":     "Swing back with reset held, 10 pF, damped loop",
    "recovery_100fc":    "Recovery to 1 mV after 100 fC, 50 pF",
    "supply_fc":         "10 mV supply step as input charge",
    "model_gain_error":  "Model against transistors, gain at 12 fC",
    "power_corners":     "Channel and bias power",
    "supply_current":    "Supply current",
    "linearity_raw":     "Gain deviation from 12 fC, leakage ramp kept",
    "drift":             "Drift of Out with reset open",
    "input_gm":          "Input device copy, gm",
    "bit_ratio":         "BW bit 1 over bit 0, capacitance",
    "bit0_cap":          "BW bit 0 capacitance",
    "bit1_cap":          "BW bit 1 capacitance",
    "paref_tracking":    "lvl mode, baseline against paref, slope",
    "positive_gain":     "lvl mode, charge gain, +12 fC, 50 pF",
    "positive_linearity": "lvl mode, gain deviation, +2 to +40 fC",
    "positive_rise":     "lvl mode, rise time, +12 fC, 50 pF",
    "paref_enc":         "lvl mode, ENC at 50 pF, estimate from .noise",
    "paref_dead_time":   "lvl mode, back to 1 mV of baseline after reset",
    "negative_range":    "lvl mode, negative charge within 3 % of the -12 fC gain",
    "startup_mismatch":  "Ready after a supply ramp",
    "function_mismatch": "Out step from power-up, 12 fC",
    "pedestal_mismatch": "Pedestal at reset release",
    "load_line_loop":    "vbp pin's loop resistance at resonance",
    "cascode_line_loop": "vbpc pin's loop resistance at resonance",
    "load_line_q":       "vbp pin's loop quality factor",
    "cascode_line_q":    "vbpc pin's loop quality factor",
    "line_ringing_open": "Out peak to peak, no charge, reset open",
    "line_ringing_held": "Out peak to peak, no charge, reset held",
    "core_rise":         "Core with its bias, rise time, 50 pF",
    "lu_b":              "LU.b violations",
    "metal_space":       "Wide-metal spacing violations",
}

# Groups printed by tools/noise_sources.py, in table order
NOISE_GROUPS = [
    # figure           label
    ("enc_input_e",   "Input device"),
    ("enc_load_e",    "Load and cascodes"),
    ("enc_core_e",    "Core (amplifier and reset switch)"),
    ("enc_channel_e", "Channel (amplifier, switches and bias generator)"),
    ("enc_divider_e", "Injection divider, 10 ohm"),
    ("enc_bias_e",    "Bias lines"),
    ("enc_switch_e",  "Switches outside the core"),
    ("enc_other_e",   "Other"),
    ("enc_parts_e",   "Quadrature sum"),
    ("enc_e",         "ENC"),
]
NOISE_REQUIRED = ("enc_divider_e", "enc_bias_e", "enc_parts_e", "enc_e")
NOISE_AMPLIFIER = (("enc_input_e", "enc_load_e", "enc_switch_e"), ("enc_core_e", "enc_switch_e"), ("enc_channel_e",))

CORNER_COLOURS = {
    "typ":  "black",
    "slow": "tab:blue",
    "fast": "tab:red",
    "cold": "tab:purple",
    "hot":  "tab:orange",
}
SPARE_COLOURS = ("tab:green", "tab:brown", "tab:pink", "tab:olive", "tab:gray")

PNG_SIZE = (6.4, 4.0)
PNG_DPI = 100
PNG_NOTE = f"generated by {COMMAND}"


# ---------------------------------------------------------------
# Numbers and text
# ---------------------------------------------------------------

def format_value(value):
    """Three significant digits, never in exponent form."""
    if value == 0:
        return "0"
    decimals = min(3, max(0, 2 - math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def rst_text(text):
    return re.sub(r"([\\*`|_])", r"\\\1", text)


def sample_range(values):
    """Least and greatest of a row's samples."""
    if not values:
        raise ValueError("no samples")
    return min(values), max(values)


def gain_deviation(points):
    """Largest deviation in % of the gain from its 12 fC value over 2 to 40 fC."""
    gains = dict(points)
    if REFERENCE_FC not in gains:
        raise ValueError(f"no gain at {REFERENCE_FC:g} fC")
    reference = gains[REFERENCE_FC]
    if not reference > 0:
        raise ValueError(f"gain at {REFERENCE_FC:g} fC is not positive: {reference!r}")
    for edge in LINEAR_RANGE_FC:
        if edge not in gains:
            raise ValueError(f"no gain at {edge:g} fC")
    low, high = LINEAR_RANGE_FC
    return max(abs(gain / reference - 1) * 100 for charge, gain in gains.items() if low <= charge <= high)


# ---------------------------------------------------------------
# Input files
# ---------------------------------------------------------------

def read_table(path, columns):
    """Data lines of a CSV file as (place, {column: text})."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header:
            raise ValueError(f"{path}: no header line")
        header = [name.strip() for name in header]
        missing = [name for name in columns if name not in header]
        if missing:
            raise ValueError(f"{path}: missing column {', '.join(missing)}")
        rows = []
        for fields in reader:
            place = f"{path}:{reader.line_num}"
            if not any(field.strip() for field in fields):
                continue
            if len(fields) != len(header):
                raise ValueError(f"{place}: expected {len(header)} fields, found {len(fields)}")
            rows.append((place, {name: field.strip() for name, field in zip(header, fields)}))
    if not rows:
        raise ValueError(f"{path}: no data lines")
    return rows


def read_config(path):
    """Corners, rows and bench names of a signoff configuration and its includes."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    config = {"name": data.get("name", Path(path).stem), "path": str(path), "corners": [], "rows": {}, "benches": []}
    for include in [includes] if isinstance(includes, str) else includes:
        part = read_config(include)
        config["corners"] += part["corners"]
        config["rows"].update(part["rows"])
        config["benches"] += part["benches"]
    config["corners"] += [corner["name"] for corner in data.get("corner", [])]
    for entry in data.get("spec", []):
        config["rows"][entry["name"]] = entry
    config["benches"] += [bench["name"] for bench in data.get("bench", [])]
    if not config["corners"]:
        raise ValueError(f"{path}: no [[corner]] entries")
    return config


def read_values(path, config):
    """Values of one signoff run, by row: corners, samples or a statistic."""
    measured = {}
    for place, line in read_table(path, VALUE_COLUMNS):
        name = line["row"]
        if name not in config["rows"]:
            raise ValueError(f"{place}: row {name!r} is not in {config['path']}")
        value = number(line["value"], place)
        if line["netlist"] not in ("schematic", "layout", "configured"):
            raise ValueError(f"{place}: unknown netlist {line['netlist']!r}")
        entry = measured.setdefault(name, {"unit": line["unit"], "netlist": line["netlist"],
                                           "corners": {}, "settings": {}, "samples": {}, "statistic": None})
        if (line["unit"], line["netlist"]) != (entry["unit"], entry["netlist"]):
            raise ValueError(f"{place}: unit or netlist differs from the row's first line")

        # A row with at = {...} holds one value for each setting at each
        # corner, and only such a row may name its own parameters.
        where = line["where"]
        own = config["rows"][name].get("at", {})
        if match := CORNER_WHERE.match(where):
            corner, slot, key = match.group(1), entry["corners"], match.group(1)
        elif own and (match := SETTING_WHERE.match(where)):
            setting = match.group(2).strip()
            if {pair.split("=")[0] for pair in setting.split()} != set(own):
                raise ValueError(f"{place}: {where!r} does not set exactly the row's parameters ({', '.join(own)})")
            corner, slot, key = match.group(1), entry["settings"].setdefault(setting, {}), match.group(1)
        elif match := SAMPLE_WHERE.match(where):
            corner, slot, key = match.group(1), entry["samples"], (match.group(1), int(match.group(2)))
        elif match := STATISTIC_WHERE.match(where):
            corner, slot, key = match.group(1), None, None
        else:
            raise ValueError(f"{place}: where {where!r} is neither a corner nor a sample")
        if corner not in config["corners"]:
            raise ValueError(f"{place}: {corner!r} is not a corner of {config['path']}")

        if slot is None:
            if entry["statistic"] is not None:
                raise ValueError(f"{place}: row {name} has a second statistic")
            entry["statistic"] = (match.group(2), int(match.group(3)), corner, value)
        elif key in slot:
            raise ValueError(f"{place}: row {name} has a second value at {where}")
        else:
            slot[key] = value

    for name, entry in measured.items():
        # A row run at several corners holds its samples at each of them.
        samples = config["rows"][name].get("samples", 0)
        counts = {}
        for corner, _ in entry["samples"]:
            counts[corner] = counts.get(corner, 0) + 1
        if entry["statistic"]:
            counts[entry["statistic"][2]] = entry["statistic"][1]
        for corner, count in counts.items():
            if samples and count != samples:
                raise ValueError(f"{path}: row {name} has {count} samples at {corner}, its configuration {samples}")
        if samples and not counts:
            raise ValueError(f"{path}: row {name} has no samples, its configuration {samples}")
        if not samples and (entry["samples"] or entry["statistic"]):
            raise ValueError(f"{path}: row {name} has samples, its configuration none")
    return measured


def read_run(folder, config):
    """One signoff run: its values, report and the date of its values."""
    values_path = folder / "spec" / "values.csv"
    report_path = folder / "report.json"
    measured = read_values(values_path, config)
    with open(report_path) as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{report_path}: {error}") from None
    for key in ("verdict", "inputs"):
        if key not in report:
            raise ValueError(f"{report_path}: no {key!r}")

    # Built files are skipped: every make extract redraws the GDS, which
    # carries its own write date, so its digest never repeats.
    changed = []
    for name, digest in report["inputs"].items():
        if name.startswith("build/"):
            continue
        try:
            current = hashlib.sha256(Path(name).read_bytes()).hexdigest()
        except OSError:
            current = None
        if current != digest:
            changed.append(name)
    if changed:
        raise ValueError(f"{folder} is from a run on other sources ({', '.join(changed)}): "
                         f"rerun signoff run {config['path']}")

    figures = report.get("figures", {})
    if not isinstance(figures, dict):
        raise ValueError(f"{report_path}: figures is not a table")
    date = datetime.fromtimestamp(values_path.stat().st_mtime, timezone.utc)
    return {
        "name": config["name"],
        "config": config,
        "folder": folder,
        "measured": measured,
        "figures": figures,
        "verdict": report["verdict"],
        "version": report.get("version", ""),
        "date": date.strftime("%Y-%m-%d %H:%M UTC"),
        "commit": source_commit(report["inputs"]),
    }


def source_commit(inputs):
    """The commit of the sources, marked where a run's input differs from it."""
    def git(*words):
        try:
            done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        except OSError as error:
            raise ValueError(f"git: {error}") from None
        if done.returncode != 0:
            raise ValueError(f"git {words[0]}: {done.stderr.strip() or 'failed'}")
        return done.stdout

    commit = git("rev-parse", "--short=10", "HEAD").strip()
    sources = [Path(name).resolve() for name in inputs if not name.startswith("build/")]
    inside = [str(path) for path in sources if path.is_relative_to(ROOT)]
    if inside and git("status", "--porcelain", "--", *inside).strip():
        return f"{commit} with local changes"
    if len(inside) < len(sources):
        return f"{commit} with inputs outside the repository"
    return commit


def view_of(run, name):
    """How a signoff row was simulated, from the netlists of its runs."""
    netlist = run["measured"][name]["netlist"]
    if netlist == "layout":
        return "extracted"
    bench = run["config"]["rows"][name].get("figure", "").split(".")[0]
    decks = sorted((run["folder"] / "spec" / bench).glob("*/cells.spice"))
    if netlist == "configured":
        # The configuration names the netlist: the channel's own extraction.
        if decks and all(EXTRACTED_CHANNEL.search(deck.read_text()) for deck in decks):
            return "model and extracted channel" if bench == "model" else "extracted channel"
        return "configured netlist"
    if decks and all(EXTRACTED_CORE.search(deck.read_text()) for deck in decks):
        # The model testbench fits the model to the channel and runs both.
        return "model and extracted core" if bench == "model" else "extracted core"
    return "schematic"


def read_records(path, columns, axis):
    """Model records by (corner, quantity, view): points sorted on the axis.

    A point whose status is other than ok carries no value. It is kept apart
    with its status, to be listed, and is left out of every curve and figure.
    """
    series, units, failed = {}, {}, []
    for place, line in read_table(path, columns):
        if not line["run"]:
            raise ValueError(f"{place}: no run")
        if line["view"] not in VIEWS:
            raise ValueError(f"{place}: view {line['view']!r} is not one of {', '.join(VIEWS)}")
        position = number(line[axis], place)
        if not position > 0:
            raise ValueError(f"{place}: {axis} must be positive")
        quantity = line["quantity"]
        if units.setdefault(quantity, line["unit"]) != line["unit"]:
            raise ValueError(f"{place}: {quantity} in {line['unit']!r}, elsewhere in {units[quantity]!r}")
        key = (line["corner"], quantity, line["view"])
        points = series.setdefault(key, {})
        if position in points or (*key, position) in [entry[:4] for entry in failed]:
            raise ValueError(f"{place}: a second {quantity} at {axis} {position:g}")

        status = line.get("status", "ok")
        if status == "ok":
            points[position] = (number(line["value"], place), line["run"])
        elif status:
            failed.append((*key, position, status, line["run"]))
        else:
            raise ValueError(f"{place}: no status")
    return {key: sorted(points.items()) for key, points in series.items()}, units, failed


def read_params(path):
    table = {}
    for place, line in read_table(path, PARAM_COLUMNS):
        if not line["run"] or not line["parameter"]:
            raise ValueError(f"{place}: no parameter or run")
        entry = table.setdefault(line["parameter"], {"unit": line["unit"], "values": {}})
        if entry["unit"] != line["unit"]:
            raise ValueError(f"{place}: unit differs from the parameter's first line")
        if line["corner"] in entry["values"]:
            raise ValueError(f"{place}: a second {line['parameter']} at {line['corner']}")
        entry["values"][line["corner"]] = (number(line["value"], place), line["run"])
    return table


def read_range(path):
    """Charge at each gain fall, by (fall, view) and corner, as table cells."""
    table = {}
    for place, line in read_table(path, RANGE_COLUMNS):
        if not line["run"]:
            raise ValueError(f"{place}: no run")
        if line["view"] not in VIEWS:
            raise ValueError(f"{place}: view {line['view']!r} is not one of {', '.join(VIEWS)}")
        status = line["status"]
        if status == "ok":
            cell = format_value(number(line["q_fc"], place))
        elif status.startswith("beyond the sweep"):
            cell = "beyond"
        elif status.startswith("failed"):
            cell = "failed"
        else:
            raise ValueError(f"{place}: unknown status {status!r}")
        entry = table.setdefault((number(line["fall_pct"], place), line["view"]), {})
        if line["corner"] in entry:
            raise ValueError(f"{place}: a second {line['fall_pct']} % fall at {line['corner']}")
        entry[line["corner"]] = (cell, line["run"])
    return table


def read_range_values(path):
    """Charge and 12 fC gain at each gain fall, by (fall, view, corner)."""
    table = {}
    for place, line in read_table(path, (*RANGE_COLUMNS, RANGE_GAIN_COLUMN)):
        key = (number(line["fall_pct"], place), line["view"], line["corner"])
        status = line["status"]
        charge = number(line["q_fc"], place) if status == "ok" else None
        table[key] = (charge, number(line[RANGE_GAIN_COLUMN], place), status)
    return table


def read_step(path):
    if not path.is_file():
        raise ValueError(f"{path} is missing: run make model first")
    times, levels = [], []
    for place, line in read_table(path, STEP_COLUMNS):
        times.append(number(line["time_ns"], place))
        levels.append(number(line["out_mv"], place))
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than 2 points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time is not strictly ascending")
    return times, levels


def read_figures(path):
    """'name = number' lines that a bench's script printed."""
    figures = {}
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = FIGURE_LINE.match(line.strip())
            if match is None:
                raise ValueError(f"{path}:{count}: expected 'name = number': {line.strip()!r}")
            if match.group(1) in figures:
                raise ValueError(f"{path}:{count}: {match.group(1)} printed twice")
            figures[match.group(1)] = number(match.group(2), f"{path}:{count}")
    return figures


def read_pending(path):
    items = []
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            key, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise ValueError(f"{path}:{count}: {key} has no reason")
            items.append((key, reason.strip()))
    return items


# ---------------------------------------------------------------
# Collection and checks
# ---------------------------------------------------------------

def require(series, key, where, least=2):
    points = series.get(key, [])
    if len(points) < least:
        corner, quantity, view = key
        raise ValueError(f"{where}: {quantity} of the {view} at {corner} has {len(points)} points, needs {least}")
    return points


def point_at(points, failed, key, position):
    """(value, run) at a sweep point, with no value where the sweep recorded it as failed."""
    for at, found in points:
        if math.isclose(at, position, rel_tol=1e-9):
            return found
    for entry in failed:
        if entry[:3] == key and math.isclose(entry[3], position, rel_tol=1e-9):
            return None, entry[5]
    corner, quantity, view = key
    raise ValueError(f"{quantity} of the {view} at {corner}: no point at {position:g}")


def noise_table(run, corners):
    """Per-source ENC at each corner, from the noise bench's post logs."""
    enc_rows = [name for name, entry in run["config"]["rows"].items()
                if entry.get("figure") == "noise.enc_e" and name in run["measured"]]
    if not enc_rows:
        raise ValueError(f"{run['folder']}: no row holds noise.enc_e")
    table = {}
    for corner in corners:
        path = run["folder"] / "spec" / "noise" / corner / "post.log"
        figures = read_figures(path)
        missing = [name for name in NOISE_REQUIRED if name not in figures]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}")
        if not any(all(name in figures for name in names) for names in NOISE_AMPLIFIER):
            raise ValueError(f"{path}: no amplifier group (enc_channel_e, enc_core_e and enc_switch_e, "
                             "or enc_input_e, enc_load_e and enc_switch_e)")
        # Both files hold the figure as the script printed it, to 0.1 e.
        for name in enc_rows:
            value = run["measured"][name]["corners"].get(corner)
            if value is not None and abs(value - figures["enc_e"]) > 0.051:
                raise ValueError(f"{path}: enc_e {figures['enc_e']:g} differs from row {name} ({value:g})")
        table[corner] = figures
    return table


def collect(args):
    configs = [read_config(path) for path in args.configs]
    corners = list(dict.fromkeys(corner for config in configs for corner in config["corners"]))
    runs = [read_run(Path(args.runs) / config["name"], config) for config in configs]

    # Noise bench of the channel
    noisy = [run for run in runs if "noise" in run["config"]["benches"]]
    if not noisy:
        raise ValueError("no configuration has a noise bench")
    enc_corners = [corner for corner in corners
                   if any(corner in entry["corners"] for name, entry in noisy[0]["measured"].items()
                          if noisy[0]["config"]["rows"][name].get("figure") == "noise.enc_e")]
    noise = noise_table(noisy[0], enc_corners)

    # Model records
    records = Path(args.records)
    for name in ("params.csv", "cdet_sweep.csv", "charge_sweep.csv", "dynamic_range.csv"):
        if not (records / name).is_file():
            raise ValueError(f"{records / name} is missing: run make model first")
    params = read_params(records / "params.csv")
    ranges = read_range(records / "dynamic_range.csv")
    range_values = read_range_values(records / "dynamic_range.csv")
    for (fall, view), entry in ranges.items():
        if missing := [corner for corner in corners if corner not in entry]:
            raise ValueError(f"{records / 'dynamic_range.csv'}: {fall:g} % fall of the {view} lacks {', '.join(missing)}")
        if strange := [corner for corner in entry if corner not in corners]:
            raise ValueError(f"{records / 'dynamic_range.csv'}: unknown corner {', '.join(strange)}")
    cdet, cdet_units, cdet_failed = read_records(records / "cdet_sweep.csv", CDET_COLUMNS, "cdet_pf")
    charge, charge_units, charge_failed = read_records(records / "charge_sweep.csv", CHARGE_COLUMNS, "q_fc")
    for name, series, failed in (("cdet_sweep.csv", cdet, cdet_failed), ("charge_sweep.csv", charge, charge_failed)):
        strange = sorted(({corner for corner, _, _ in series} | {entry[0] for entry in failed}) - set(corners))
        if strange:
            raise ValueError(f"{records / name}: unknown corner {', '.join(strange)}")
    for parameter, entry in params.items():
        if missing := [corner for corner in corners if corner not in entry["values"]]:
            raise ValueError(f"{records / 'params.csv'}: {parameter} lacks {', '.join(missing)}")
        if strange := [corner for corner in entry["values"] if corner not in corners]:
            raise ValueError(f"{records / 'params.csv'}: {parameter} at unknown corner {', '.join(strange)}")

    where = records / "cdet_sweep.csv"
    for corner in corners:
        require(cdet, (corner, "rise_ns", "model"), where)
        require(cdet, (corner, "enc_e", "extracted"), where)
        require(cdet, (corner, "gain_mv_fc", "model"), where, least=1)
        require(charge, (corner, "gain_mv_fc", "model"), records / "charge_sweep.csv")
    if not any(key[1:] == ("rise_ns", "extracted") for key in cdet):
        raise ValueError(f"{where}: no extracted rise time")
    if not any(key[1:] == ("gain_mv_fc", "extracted") for key in charge):
        raise ValueError(f"{records / 'charge_sweep.csv'}: no extracted gain")

    steps = {(corner, view): read_step(Path(args.steps) / f"{corner}_{view}.csv")
             for corner in corners for view in VIEWS}

    return {
        "corners": corners,
        "runs": runs,
        "noise": noise,
        "params": params,
        "ranges": ranges,
        "range_values": range_values,
        "cdet": cdet,
        "cdet_units": cdet_units,
        "charge": charge,
        "charge_units": charge_units,
        "failed": {"cdet": cdet_failed, "charge": charge_failed},
        "steps": steps,
        "pending": read_pending(args.pending),
    }


# ---------------------------------------------------------------
# Tables
# ---------------------------------------------------------------

def simple_table(header, rows):
    # A cell of punctuation alone (a unit of %) would read as a title line.
    rows = [[f"\\{cell}" if re.fullmatch(r"[^\w\s]+", cell) else cell for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def limit_text(entry):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        return "none"
    return text + " (stretch)" if entry.get("stretch") else text


def label_of(name, entry):
    about = entry.get("about", "").split(";")[0].strip()
    return LABELS.get(name) or (about[:1].upper() + about[1:]) or name


def run_keys(data):
    keys = {run["name"]: run["name"] for run in data["runs"]}
    texts = []
    for entry in data["params"].values():
        texts += [run for _, run in entry["values"].values()]
    for entry in data["ranges"].values():
        texts += [run for _, run in entry.values()]
    for series in (data["cdet"], data["charge"]):
        texts += [run for points in series.values() for _, (_, run) in points]
    texts = list(dict.fromkeys(texts))
    model = {text: "model" if len(texts) == 1 else f"model {index}" for index, text in enumerate(texts, 1)}
    return keys, model


def results_rows(data):
    corners = data["corners"]
    keys, model_keys = run_keys(data)
    rows = []

    # Sign-off rows at the corners
    for run in data["runs"]:
        for name, entry in run["config"]["rows"].items():
            if entry.get("samples"):
                continue
            label, limit = label_of(name, entry), limit_text(entry)
            measured = run["measured"].get(name)
            if measured is None:
                rows.append([label, entry.get("unit", ""), limit, *[""] * len(corners), "not measured", keys[run["name"]]])
                continue
            variants = [(label, measured["corners"])] if measured["corners"] else []
            variants += [(f"{label} ({setting})", values) for setting, values in measured["settings"].items()]
            for text, values in variants:
                cells = [format_value(values[corner]) if corner in values else "" for corner in corners]
                rows.append([text, measured["unit"], limit, *cells, view_of(run, name), keys[run["name"]]])

    # Model rows from the sweeps
    limits = {}
    for run in data["runs"]:
        limits.update(run["config"]["rows"])
    for row, label, quantity in (("charge_gain", "Charge gain, 12 fC, 50 pF, BW=00", "gain_mv_fc"),
                                 ("rise_time", "Rise time 0 to 90 %, 50 pF, BW=00", "rise_ns")):
        cells, runs = [], set()
        for corner in corners:
            key = (corner, quantity, "model")
            value, run = point_at(data["cdet"][key], data["failed"]["cdet"], key, DETECTOR_PF)
            cells.append("failed" if value is None else format_value(value))
            runs.add(run)
        rows.append([label, data["cdet_units"][quantity], limit_text(limits.get(row, {})), *cells,
                     "model", ", ".join(model_keys[run] for run in sorted(runs))])
    cells, runs = [], set()
    low, high = LINEAR_RANGE_FC
    for corner in corners:
        key = (corner, "gain_mv_fc", "model")
        points = data["charge"][key]
        if any(entry[:3] == key and low <= entry[3] <= high for entry in data["failed"]["charge"]):
            cells.append("failed")
        else:
            cells.append(format_value(gain_deviation([(charge, value) for charge, (value, _) in points])))
        runs.update(run for _, (_, run) in points)
    rows.append([LABELS["linearity"], "%", limit_text(limits.get("linearity", {})), *cells,
                 "model", ", ".join(model_keys[run] for run in sorted(runs))])
    return rows


def failed_rows(data):
    rows = []
    for sweep, axis in (("cdet", "pF"), ("charge", "fC")):
        for corner, quantity, view, position, status, run in data["failed"][sweep]:
            rows.append([corner, f"{position:g} {axis}", rst_text(quantity), view, rst_text(status)])
    return rows


def failed_lines(data):
    rows = failed_rows(data)
    if not rows:
        return ["Every point of the model's sweeps finished.", ""]
    return ["The points below were recorded as failed by the model's sweeps and are left out of the curves.",
            "", *simple_table(["Corner", "Point", "Quantity", "View", "Status"], rows), ""]


def runs_rows(data):
    _, model_keys = run_keys(data)
    rows = []
    for run in data["runs"]:
        version = f" (signoff {run['version']})" if run["version"] else ""
        rows.append([run["name"], f"signoff run {run['config']['path']}, {run['date']}, commit {run['commit']}",
                     f"verdict {run['verdict']}{version}"])
    for text, key in model_keys.items():
        rows.append([key, rst_text(text), "records in model/records"])
    return rows


def mismatch_rows(data):
    rows = []
    for run in data["runs"]:
        for name, entry in run["config"]["rows"].items():
            if not entry.get("samples"):
                continue
            measured = run["measured"].get(name)
            label, limit = label_of(name, entry), limit_text(entry)
            if measured is None:
                rows.append([label, entry.get("unit", ""), limit, str(entry["samples"]), "", "", "not measured", run["name"]])
            elif measured["statistic"]:
                statistic, count, corner, value = measured["statistic"]
                rows.append([label, measured["unit"], limit, f"{count} at {corner}", statistic,
                             format_value(value), view_of(run, name), run["name"]])
            else:
                corners = list(dict.fromkeys(corner for corner, _ in measured["samples"]))
                for corner in corners:
                    values = [value for (where, _), value in measured["samples"].items() if where == corner]
                    least, greatest = sample_range(values)
                    rows.append([label, measured["unit"], limit, f"{len(values)} at {corner}",
                                 "range", f"{format_value(least)} to {format_value(greatest)}",
                                 view_of(run, name), run["name"]])
    return rows


def format_electrons(value):
    return f"{value:.0f}" if value >= 10 else f"{value:.1f}"


def noise_rows(data):
    corners = list(data["noise"])
    core = all("enc_core_e" in figures for figures in data["noise"].values())
    channel = all("enc_channel_e" in figures for figures in data["noise"].values())
    rows = []
    for figure, label in NOISE_GROUPS:
        if not any(figure in figures for figures in data["noise"].values()):
            continue
        if figure == "enc_switch_e" and not core:
            label = "Reset and bandwidth switches"
        if figure == "enc_bias_e" and channel:
            label = "Bias resistor Rset (board)"
        rows.append([label, *[format_electrons(data["noise"][corner][figure]) if figure in data["noise"][corner] else ""
                              for corner in corners]])
    return corners, rows


def params_rows(data):
    _, model_keys = run_keys(data)
    rows = []
    for parameter, entry in data["params"].items():
        runs = sorted({run for _, run in entry["values"].values()})
        rows.append([rst_text(parameter), rst_text(entry["unit"]),
                     *[format_value(entry["values"][corner][0]) for corner in data["corners"]],
                     ", ".join(model_keys[run] for run in runs)])
    return rows


def range_rows(data):
    _, model_keys = run_keys(data)
    rows = []
    for (fall, view), entry in sorted(data["ranges"].items(), key=lambda item: (item[0][0], VIEWS.index(item[0][1]))):
        runs = sorted({run for _, run in entry.values()})
        rows.append([f"{fall:g} %", "extracted channel" if view == "extracted" else view,
                     *[entry[corner][0] for corner in data["corners"]], ", ".join(model_keys[run] for run in runs)])
    return rows


def pending_lines(data):
    if not data["pending"]:
        return ["Nothing is pending."]
    return [f"* {rst_text(reason[0].upper() + reason[1:])} (``{key}``)." for key, reason in data["pending"]]


def row_of_figure(run, figure):
    names = [name for name, entry in run["config"]["rows"].items()
             if entry.get("figure") == figure and not entry.get("samples") and name in run["measured"]]
    if not names:
        raise ValueError(f"{run['config']['path']}: no measured row holds {figure}")
    return run["measured"][names[0]]


def reset_rows(data):
    """Drift on In and the longest time between resets at each corner."""
    drift = row_of_figure(data["runs"][0], DRIFT_FIGURE)
    charges = [charge for (corner, quantity, view), points in data["charge"].items()
               if view == "extracted" for charge, _ in points]
    sweep_end = max(charges) if charges else None
    low, high = LINEAR_RANGE_FC
    rows = []
    for corner in data["corners"]:
        if corner not in drift["corners"]:
            raise ValueError(f"no drift on In at {corner}")
        rate = drift["corners"][corner]
        if not rate > 0:
            raise ValueError(f"drift on In at {corner} is not positive: {rate!r}")
        key = (RESET_FALL_PCT, "extracted", corner)
        if key not in data["range_values"]:
            raise ValueError(f"no {RESET_FALL_PCT:g} % gain fall of the extracted channel at {corner}")
        charge, gain, status = data["range_values"][key]
        if status.startswith("failed"):
            rows.append([corner, format_value(rate), "failed", "failed"])
            continue
        prefix = ""
        if charge is None:
            if sweep_end is None:
                raise ValueError(f"{RESET_FALL_PCT:g} % fall at {corner} is beyond a sweep with no extracted points")
            charge, prefix = sweep_end, "more than "
        headroom = (charge - high) * gain
        if not headroom > 0:
            rows.append([corner, format_value(rate), format_value(headroom), "0"])
            continue
        rows.append([corner, format_value(rate), prefix + format_value(headroom),
                     prefix + format_value(headroom / rate)])
    return rows


def detector_rows(data):
    """Gain of the extracted channel against the strip, with A0*Cf at each corner."""
    for parameter in ("a0", "cf"):
        if parameter not in data["params"]:
            raise ValueError(f"no fitted {parameter} in the model's parameters")
    scale = {"fF": 1e-3, "pF": 1.0}.get(data["params"]["cf"]["unit"])
    if scale is None:
        raise ValueError(f"cf in {data['params']['cf']['unit']!r}, expected fF or pF")
    points = sorted({at for (corner, quantity, view), series in data["cdet"].items()
                     if quantity == "gain_mv_fc" and view == "extracted" for at, _ in series})
    if not points:
        raise ValueError("no extracted gain in the detector sweep")
    rows = []
    for corner in data["corners"]:
        a0 = data["params"]["a0"]["values"][corner][0]
        cf = data["params"]["cf"]["values"][corner][0] * scale
        series = dict(data["cdet"].get((corner, "gain_mv_fc", "extracted"), []))
        cells = [format_value(series[at][0]) if at in series else "" for at in points]
        rows.append([corner, format_value(a0 * cf), *cells])
    return [f"{at:g} pF" for at in points], rows


def area_rows(data):
    rows, seen = [], set()
    for run in data["runs"]:
        for name, value in run["figures"].items():
            if not name.endswith(".area_um2"):
                continue
            cell = name[:-len(".area_um2")]
            if cell in seen:
                continue
            seen.add(cell)
            rows.append([rst_text(cell), f"{float(value):.0f}", run["name"]])
    if not rows:
        raise ValueError("no run gives a cell's area")
    return rows


def readme_text(data, text):
    """README with its results block replaced by the sign-off table."""
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise ValueError(f"README needs one {README_BEGIN!r} and one {README_END!r} line")
    head, rest = text.split(README_BEGIN, 1)
    _, tail = rest.split(README_END, 1)

    def line(cells):
        return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"

    header = ["Figure", "Unit", "Limit", *data["corners"], "View", "Run"]
    lines = [README_BEGIN,
             f"<!-- generated by {COMMAND}; do not edit -->",
             "",
             line(header),
             "|" + "---|" * len(header)]
    lines += [line(row) for row in results_rows(data)]
    lines += ["", "The runs named in the table are listed below.", "",
              line(["Run", "Made by", "Result"]), "|---|---|---|"]
    lines += [line(row) for row in runs_rows(data)]
    lines += ["", README_END]
    return head + "\n".join(lines) + tail


def results_text(data):
    corners = data["corners"]
    noise_corners, noise = noise_rows(data)
    lines = [
        f".. Generated by {COMMAND} from the sign-off runs under build/signoff,",
        ".. the model's records and signoff/pending. Do not edit: rerun make datasheet.",
        "",
        ".. begin results",
        "",
        *simple_table(["Figure", "Unit", "Limit", *corners, "View", "Run"], results_rows(data)),
        "",
        "The runs named in the table are listed below.",
        "",
        *simple_table(["Run", "Made by", "Result"], runs_rows(data)),
        "",
        *failed_lines(data),
        ".. end results",
        "",
        ".. begin noise",
        "",
        *simple_table(["Source (e rms)", *noise_corners], noise),
        "",
        ".. end noise",
        "",
        ".. begin mismatch",
        "",
        *simple_table(["Figure", "Unit", "Limit", "Samples", "Statistic", "Value", "View", "Run"], mismatch_rows(data)),
        "",
        ".. end mismatch",
        "",
        ".. begin model",
        "",
        *simple_table(["Parameter", "Unit", *corners, "Run"], params_rows(data)),
        "",
        ".. end model",
        "",
        ".. begin range",
        "",
        *simple_table(["Gain fall", "View", *corners, "Run"], range_rows(data)),
        "",
        ".. end range",
        "",
        ".. begin resets",
        "",
        *simple_table(["Corner", "Drift on In (mV/us)", "Room for drift (mV)", "Time between resets (us)"],
                      reset_rows(data)),
        "",
        ".. end resets",
        "",
        ".. begin detector",
        "",
        *simple_table(["Corner", "A0*Cf (pF)", *detector_rows(data)[0]], detector_rows(data)[1]),
        "",
        ".. end detector",
        "",
        ".. begin areas",
        "",
        *simple_table(["Cell", "Area (um2)", "Run"], area_rows(data)),
        "",
        ".. end areas",
        "",
        ".. begin pending",
        "",
        *pending_lines(data),
        "",
        ".. end pending",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------
# Plots
# ---------------------------------------------------------------

def colour(corner, corners):
    if corner in CORNER_COLOURS:
        return CORNER_COLOURS[corner]
    return SPARE_COLOURS[corners.index(corner) % len(SPARE_COLOURS)]


def model_runs(data, *series):
    texts = {run for group in series for points in group.values() for _, (_, run) in points}
    return "; ".join(sorted(texts))


def save(figure, path, footer, note=PNG_NOTE):
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.4", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PNG_DPI)

    # A 64-colour palette keeps each picture near a third of its RGBA size.
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", note)
    image.save(path, optimize=True, pnginfo=info)


def plot_step(data, path):
    figure, axes = plt.subplots(figsize=PNG_SIZE)
    handles = []
    for corner in data["corners"]:
        tint = colour(corner, data["corners"])
        for view, style in (("extracted", "-"), ("model", "--")):
            times, levels = data["steps"][(corner, view)]
            axes.plot(times, levels, style, color=tint, linewidth=1.2)
        handles.append(Line2D([], [], color=tint, label=corner))
    handles.append(Line2D([], [], color="0.4", label="extracted channel"))
    handles.append(Line2D([], [], color="0.4", linestyle="--", label="model"))
    axes.set_xlabel("time after the charge step (ns)")
    axes.set_ylabel("Out above baseline (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(handles=handles, fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path, f"12 fC, 50 pF, BW=00. Solid: extracted channel, dashed: model.\n"
                       f"Waveforms in build/model/steps from make model. {PNG_NOTE}")
    plt.close(figure)


def plot_cdet(data, path):
    figure, (noise, rise) = plt.subplots(2, 1, sharex=True, figsize=PNG_SIZE)
    for corner in data["corners"]:
        tint = colour(corner, data["corners"])
        points = data["cdet"][(corner, "enc_e", "extracted")]
        noise.plot([at for at, _ in points], [value for _, (value, _) in points], "o-", color=tint,
                   markersize=3, linewidth=1, label=corner)
        points = data["cdet"][(corner, "rise_ns", "model")]
        rise.plot([at for at, _ in points], [value for _, (value, _) in points], "-", color=tint, linewidth=1)
        points = data["cdet"].get((corner, "rise_ns", "extracted"), [])
        rise.plot([at for at, _ in points], [value for _, (value, _) in points], "o", color=tint, markersize=4)
    for axes in (noise, rise):
        axes.axvline(DETECTOR_PF, color="0.5", linestyle=":", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    noise.set_ylabel(f"ENC ({data['cdet_units']['enc_e']})")
    rise.set_ylabel(f"rise time ({data['cdet_units']['rise_ns']})")
    rise.set_xlabel("detector capacitance (pF)")
    noise.legend(fontsize=6, ncol=5, loc="upper left")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path, f"12 fC, BW=00. ENC: extracted channel, noise bench. Rise: model (lines), extracted channel (points).\n"
                       f"{model_runs(data, data['cdet'])}. {PNG_NOTE}")
    plt.close(figure)


def plot_charge(data, path):
    figure, axes = plt.subplots(figsize=PNG_SIZE)
    for corner in data["corners"]:
        tint = colour(corner, data["corners"])
        points = data["charge"][(corner, "gain_mv_fc", "model")]
        axes.plot([at for at, _ in points], [value for _, (value, _) in points], "-", color=tint,
                  linewidth=1.2, label=corner)
        points = data["charge"].get((corner, "gain_mv_fc", "extracted"), [])
        axes.plot([at for at, _ in points], [value for _, (value, _) in points], "o", color=tint, markersize=4)
    axes.axvline(LINEAR_RANGE_FC[1], color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xticks([2, 5, 10, 20, 50, 100, 200])
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel(f"charge gain ({data['charge_units']['gain_mv_fc']})")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path, f"50 pF, BW=00. Lines: model, points: extracted channel.\n"
                       f"{model_runs(data, data['charge'])}. {PNG_NOTE}")
    plt.close(figure)


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables and curves from the sign-off runs and the model's records.")
    parser.add_argument("--configs", nargs="+", default=["signoff/preamp.toml", "signoff/core.toml", "signoff/bw.toml",
                                                     "signoff/bias.toml", "signoff/channel.toml"],
                        help="signoff configurations; the channel's first")
    parser.add_argument("--runs", default="build/signoff", help="folder of the signoff runs, one per configuration name")
    parser.add_argument("--records", default="model/records", help="folder of the model's CSV records")
    parser.add_argument("--steps", default="build/model/steps", help="folder of the step waveforms, CORNER_VIEW.csv")
    parser.add_argument("--pending", default="signoff/pending", help="open items list")
    parser.add_argument("--out", default="doc", help="folder for datasheet_results.rst and the PNGs")
    parser.add_argument("--readme", help="README whose results block is rewritten")
    args = parser.parse_args(argv)

    # Everything is read and checked before the first file is written.
    try:
        data = collect(args)
        results = results_text(data)
        readme = readme_text(data, Path(args.readme).read_text()) if args.readme else None
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_step(data, out / "datasheet_step.png")
    plot_cdet(data, out / "datasheet_cdet.png")
    plot_charge(data, out / "datasheet_charge.png")
    (out / "datasheet_results.rst").write_text(results)
    for name in ("datasheet_results.rst", "datasheet_step.png", "datasheet_cdet.png", "datasheet_charge.png"):
        print(f"datasheet.py: wrote {out / name}")
    if readme is not None:
        Path(args.readme).write_text(readme)
        print(f"datasheet.py: wrote {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
