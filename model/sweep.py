#!/usr/bin/env python3
# ---------------------------------------------------------------
# sweep.py  Model and transistor sweeps at every corner
# ---------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import bench  # noqa: E402
import dynamic_range  # noqa: E402
import fit  # noqa: E402

CONFIG = "signoff/preamp.toml"
CORNERS = ("typ", "slow", "fast", "cold", "hot")
DETECTORS_PF = (10, 20, 50, 100, 150, 200)
CHARGES_FC = (2, 5, 12, 20, 30, 40, 60, 80, 100, 130, 160, 200, 230, 260)
REFERENCE_FC = 12
DETECTOR_PF = 50

SLOTS = 6              # ngspice processes at any time
SIGNOFF_JOBS = 2
POINT_S = 300          # time-out of one ngspice run
SIGNOFF_S = 900        # time-out of a signoff call, plus POINT_S a point

UNITS = {"gain_mv_fc": "mV/fC", "rise_ns": "ns", "enc_e": "e rms"}
SUFFIX_UNITS = {"ms": "mS", "ff": "fF", "pf": "pF", "mv": "mV", "us": "uS", "ua": "uA"}

STEP_AT_S = 3.0e-6
BASELINE_S = (2.8e-6, 2.99e-6)
WINDOW_NS = (-20.0, 500.0)

POINT_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: (?P<at>[^:]+))?: (?P<text>.*)$")
FIGURE_PAIR = re.compile(r"^(\w+)=(\S+)$")
EXTRACTED_CORE = re.compile(r"^\* preamp(_core)?, extracted\b", re.M)

PARAM_COLUMNS = ("corner", "parameter", "value", "unit", "run")
CDET_COLUMNS = ("corner", "cdet_pf", "quantity", "value", "unit", "view", "run", "status")
CHARGE_COLUMNS = ("corner", "q_fc", "quantity", "value", "unit", "view", "run", "status")
RANGE_COLUMNS = ("corner", "view", "fall_pct", "q_fc", "gain_12fc_mv_fc", "run", "status")
STEP_COLUMNS = ("time_ns", "out_mv")
# Files of the fitted model testbench that every model deck includes
FIT_FILES = ("preamp_card.sp", "header.spice", "board.sp")


class SweepError(Exception):
    pass


# ---------------------------------------------------------------
# Printed lines
# ---------------------------------------------------------------

def finite_or_none(text):
    """A printed figure: a finite float, None for nan or inf, else an error."""
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"not a number: {text!r}") from None
    return value if math.isfinite(value) else None


def point_result(text):
    """Figures of one printed point, or the reason that it failed.

    Returns (figures, None) or (None, reason).
    """
    text = text.strip()
    if not text:
        raise SweepError("a point printed neither figures nor a reason")
    if not re.match(r"^\w+=", text):
        return None, text
    figures = {}
    for part in text.split(", "):
        match = FIGURE_PAIR.match(part.strip())
        if match is None:
            raise SweepError(f"garbled figure {part!r}")
        figures[match.group(1)] = finite_or_none(match.group(2))
    return figures, None


def read_points(output, bench_name, corner, points):
    """Result of each requested point, from the lines that signoff sim printed.

    points are the --at texts (q=12f), or "" for a run without one. Every
    point must appear exactly once, and no other point may appear.
    """
    found = {}
    for line in output.splitlines():
        match = POINT_LINE.match(line)
        if match is None or match["bench"] != bench_name or match["corner"] != corner:
            continue
        point = (match["at"] or "").strip()
        if point not in points:
            raise SweepError(f"{bench_name} {corner}: unexpected point {point!r}")
        if point in found:
            raise SweepError(f"{bench_name} {corner} {point}: printed twice")
        try:
            found[point] = point_result(match["text"])
        except SweepError as error:
            raise SweepError(f"{bench_name} {corner} {point}: {error}") from None
    if missing := [point for point in points if point not in found]:
        raise SweepError(f"{bench_name} {corner}: nothing printed for {', '.join(missing)}")
    return found


def quantity_of(result, name, where):
    """(value, status) of one quantity of a point."""
    figures, reason = result
    if reason is not None:
        return None, f"failed: {reason}"
    if name not in figures:
        raise SweepError(f"{where}: no {name} printed")
    if figures[name] is None:
        return None, f"failed: {name} is not a finite number"
    return figures[name], "ok"


def parameter_name(printed):
    """Printed parameter name split into name and unit (gm_ms is gm in mS)."""
    stem, _, suffix = printed.rpartition("_")
    if stem and suffix in SUFFIX_UNITS:
        return stem, SUFFIX_UNITS[suffix]
    return printed, ""


# ---------------------------------------------------------------
# Model decks and steps
# ---------------------------------------------------------------

def model_deck(charge_fc, detector_pf, osdi, name):
    """The tran testbench on the model at one charge and detector capacitance."""
    text = bench.step_deck(f"{charge_fc:g}f", True, osdi)
    text, count = re.subn(r"(?m)^(\.param q=\S+ )cdet=50p ", rf"\g<1>cdet={detector_pf:g}p ", text)
    if count != 1:
        raise SweepError("the tran testbench has no '.param q=... cdet=50p' line")
    text, count = re.subn(r"(?m)^wrdata step_model_\S+ ", f"wrdata {name}.txt ", text)
    if count != 1:
        raise SweepError("the model step deck has no wrdata line")
    return text


def baseline(time_s, level):
    """Time average of level over the baseline window, as meas avg takes it."""
    start, stop = BASELINE_S
    if time_s[0] > start or time_s[-1] < stop:
        raise SweepError("the waveform does not cover the baseline window")
    inside = (time_s > start) & (time_s < stop)
    times = np.concatenate(([start], time_s[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time_s, level)], level[inside], [np.interp(stop, time_s, level)]))
    return float(np.sum(np.diff(times) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def step_table(path):
    """Out against time around the step, in ns from the step and mV from the baseline."""
    try:
        table = fit.read_columns(path, 2)
    except (OSError, ValueError) as error:
        raise SweepError(str(error)) from None
    time_s, level = table[:, 0], table[:, 1]
    if np.any(np.diff(time_s) < 0):
        raise SweepError(f"{path}: time runs backwards")
    base = baseline(time_s, level)

    time_ns = (time_s - STEP_AT_S) * 1e9
    first, last = WINDOW_NS
    if time_ns[-1] < last:
        raise SweepError(f"{path}: the waveform ends before {last:g} ns")
    inside = (time_ns > first) & (time_ns < last)
    times = np.concatenate(([first], time_ns[inside], [last]))
    levels = np.concatenate(([np.interp(first, time_ns, level)], level[inside], [np.interp(last, time_ns, level)]))
    rows, previous = [], -math.inf
    for moment, value in zip(np.round(times, 4), (levels - base) * 1e3):
        if moment > previous:
            rows.append((f"{moment:.4f}", f"{value:.4f}"))
            previous = moment
    return rows


# ---------------------------------------------------------------
# Processes
# ---------------------------------------------------------------

class Slots:
    """Counting semaphore that takes several slots at once."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    @contextmanager
    def hold(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count
        try:
            yield
        finally:
            with self.condition:
                self.free += count
                self.condition.notify_all()


def environment(spice_init=None):
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if spice_init is not None:
        env["SPICE_USERINIT_DIR"] = str(spice_init)
    return env


def run_command(command, folder, log, timeout, env):
    """Run command in its own process group; on a time-out the whole group is stopped."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None
    return process.returncode


def at_points(name, values):
    """--at argument and the point texts that signoff prints for it."""
    if name is None:
        return None, [""]
    return f"{name}={','.join(values)}", [f"{name}={value}" for value in values]


def signoff_sim(bench_name, corner, folder, name=None, values=(), jobs=SIGNOFF_JOBS):
    """One signoff sim call over the values of parameter name; each point must print a line."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", corner, "--out", str(folder), "-j", str(jobs)]
    at, points = at_points(name, values)
    if at is not None:
        command += ["--at", at]
    log = folder.parent / f"{folder.name}.log"
    timeout = SIGNOFF_S + POINT_S * len(points)
    status = run_command(command, ROOT, log, timeout, environment())
    where = f"signoff sim {bench_name} --corner {corner}"
    if status is None:
        raise SweepError(f"{where}: timed out after {timeout} s; see {log}")
    # Exit 1 only says that a point missed a row of the specification.
    if status not in (0, 1):
        raise SweepError(f"{where}: exit status {status}; see {log}")
    results = read_points(log.read_text(errors="replace"), bench_name, corner, points)

    decks = sorted((folder / "spec" / bench_name).glob("*/cells.spice"))
    if not decks or not all(EXTRACTED_CORE.search(deck.read_text()) for deck in decks):
        raise SweepError(f"{where}: the runs in {folder} did not simulate the extracted core")

    # The bench's own refusal is more telling than the post script's missing file.
    for point, (figures, reason) in results.items():
        if reason is None or not point:
            continue
        run_log = folder / "spec" / bench_name / f"{corner}_{point.replace('=', '_')}" / "run.log"
        if run_log.is_file():
            own = [line.strip() for line in run_log.read_text(errors="replace").splitlines()
                   if line.startswith(f"{bench_name}: ")]
            if own:
                reason = "; ".join(own)
        results[point] = (None, reason.replace(f"{ROOT}/", ""))
    return results


def model_point(folder, osdi, charge_fc, detector_pf, env):
    """gain_mv_fc and rise_ns of the model at one point, as a point result."""
    name = f"step_q{charge_fc:g}f_cdet{detector_pf:g}p"
    (folder / f"{name}.sp").write_text(model_deck(charge_fc, detector_pf, osdi, name))
    log = folder / f"{name}.log"
    status = run_command(["ngspice", "-b", f"{name}.sp"], folder, log, POINT_S, env)
    if status is None:
        return None, f"ngspice timed out after {POINT_S} s"
    text = log.read_text(errors="replace")
    failure = bench.FAILURE.search(text)
    if status != 0 or failure:
        return None, f"ngspice: {failure.group(0).strip() if failure else f'exit status {status}'}"
    figures = {key: finite_or_none(value) for key, value in bench.FIGURE.findall(text)}
    if missing := [quantity for quantity in ("gain_mv_fc", "rise_ns") if quantity not in figures]:
        raise SweepError(f"{log}: no {', '.join(missing)} printed")
    return figures, None


# ---------------------------------------------------------------
# One corner
# ---------------------------------------------------------------

def model_sweeps(corner, work, slots, steps):
    """Fit at the corner, then the model sweeps and the 12 fC steps."""
    with slots.hold(1):
        folder = work / corner / "model"
        (results,) = signoff_sim("model", corner, folder, jobs=1).values()
        figures, reason = results
        if reason is not None:
            raise SweepError(f"model testbench at {corner}: {reason}")
        params = []
        for printed, _, _ in fit.PRINTED:
            if figures.get(printed) is None:
                raise SweepError(f"model testbench at {corner}: no finite {printed} printed")
            params.append((*parameter_name(printed), figures[printed]))

        fitted = folder / "spec" / "model" / corner
        spice_init = folder / "spice"
        for needed in (fitted / "preamp.osdi", *(fitted / name for name in FIT_FILES),
                       spice_init / ".spiceinit"):
            if not needed.is_file():
                raise SweepError(f"model testbench at {corner}: {needed} is missing")

        sweep = work / corner / "model_sweep"
        if sweep.exists():
            shutil.rmtree(sweep)
        sweep.mkdir(parents=True)
        for name in FIT_FILES:
            shutil.copy(fitted / name, sweep / name)
        env = environment(spice_init)
        osdi = fitted / "preamp.osdi"
        detector = {f"cdet={pf:g}p": model_point(sweep, osdi, REFERENCE_FC, pf, env) for pf in DETECTORS_PF}
        charge = {f"q={fc:g}f": model_point(sweep, osdi, fc, DETECTOR_PF, env) for fc in CHARGES_FC}

    steps.mkdir(parents=True, exist_ok=True)
    for view, source in (("model", "step_model_12f.txt"), ("extracted", "step_transistors_12f.txt")):
        rows = step_table(fitted / source)
        write_csv(steps / f"{corner}_{view}.csv", STEP_COLUMNS, rows)
    return {"params": params, "detector": detector, "charge": charge}


def transistor_sweep(bench_name, corner, name, work, slots):
    values = {"q": [f"{fc:g}f" for fc in CHARGES_FC], "cdet": [f"{pf:g}p" for pf in DETECTORS_PF]}[name]
    with slots.hold(SIGNOFF_JOBS):
        return signoff_sim(bench_name, corner, work / corner / f"{bench_name}_{name}", name, values)


# ---------------------------------------------------------------
# Records
# ---------------------------------------------------------------

def number_text(value):
    return "" if value is None else f"{value:.5g}"


def write_csv(path, columns, rows):
    """rows of strings or numbers; a None cell is written empty."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            if len(row) != len(columns):
                raise SweepError(f"{path}: row {row!r} does not have {len(columns)} fields")
            writer.writerow(["" if cell is None else cell for cell in row])


def sweep_rows(corner, axis, results, quantity, view, run):
    """Rows of one quantity of one view; a failed point keeps its row with an empty value."""
    name, values, suffix = axis
    rows = []
    for value in values:
        point = f"{name}={value:g}{suffix}"
        if point not in results:
            raise SweepError(f"{view} {corner}: no result at {point}")
        result, status = quantity_of(results[point], quantity, f"{view} {corner} {point}")
        rows.append([corner, f"{value:g}", quantity, number_text(result), UNITS[quantity], view, run, status])
    return rows


def range_rows(corner, view, charge_rows, run):
    """Charges where the gain falls 1, 3 and 10 % below its 12 fC value."""
    failed = [row[1] for row in charge_rows if row[-1] != "ok"]
    points = [(float(row[1]), float(row[3])) for row in charge_rows if row[-1] == "ok"]
    rows = []
    try:
        if failed:
            raise ValueError(f"no gain at {', '.join(failed)} fC")
        charges, reference, largest = dynamic_range.gain_fall(points)
    except ValueError as error:
        for level in dynamic_range.LEVELS_PCT:
            rows.append([corner, view, level, "", "", run, f"failed: {error}"])
        return rows
    for level in dynamic_range.LEVELS_PCT:
        charge = charges[level]
        status = "ok" if charge is not None else f"beyond the sweep, above {largest:g} fC"
        rows.append([corner, view, level, number_text(charge), number_text(reference), run, status])
    return rows


def records(results, corners, run):
    params, detector, charge, ranges = [], [], [], []
    for index in range(len(fit.PRINTED)):
        for corner in corners:
            name, unit, value = results[corner]["params"][index]
            params.append([corner, name, number_text(value), unit, run])

    detectors, charges = ("cdet", DETECTORS_PF, "p"), ("q", CHARGES_FC, "f")
    for corner in corners:
        result = results[corner]
        for quantity in ("gain_mv_fc", "rise_ns"):
            detector += sweep_rows(corner, detectors, result["detector"], quantity, "model", run)
            detector += sweep_rows(corner, detectors, result["tran_detector"], quantity, "extracted", run)
        detector += sweep_rows(corner, detectors, result["noise_detector"], "enc_e", "extracted", run)

        for view, points in (("model", result["charge"]), ("extracted", result["tran_charge"])):
            rows = sweep_rows(corner, charges, points, "gain_mv_fc", view, run)
            charge += rows
            ranges += range_rows(corner, view, rows, run)
    return params, detector, charge, ranges


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------

def run_corners(corners, work, steps):
    slots = Slots(SLOTS)
    tasks = []
    with ThreadPoolExecutor(max_workers=4 * len(corners)) as pool:
        # longest first
        for corner in corners:
            tasks.append((corner, "tran_charge",
                          pool.submit(transistor_sweep, "tran", corner, "q", work, slots)))
        for corner in corners:
            tasks.append((corner, "model", pool.submit(model_sweeps, corner, work, slots, steps)))
            tasks.append((corner, "tran_detector",
                          pool.submit(transistor_sweep, "tran", corner, "cdet", work, slots)))
            tasks.append((corner, "noise_detector",
                          pool.submit(transistor_sweep, "noise", corner, "cdet", work, slots)))

        results, errors = {corner: {} for corner in corners}, []
        for corner, part, task in tasks:
            try:
                value = task.result()
            except (OSError, ValueError, RuntimeError, SweepError) as error:
                errors.append(f"{corner} {part}: {error}")
                continue
            if part == "model":
                results[corner].update(value)
            else:
                results[corner][part] = value
    if errors:
        raise SweepError("\n".join(errors))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model and extracted-core sweeps of detector capacitance "
                                                 "and charge at every corner, written as records.")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="run this corner only (repeatable; default all)")
    parser.add_argument("--records", default=str(ROOT / "model" / "records"), help="folder of the CSV records")
    parser.add_argument("--work", default=str(ROOT / "build" / "model"), help="folder of the runs")
    args = parser.parse_args(argv)
    corners = [corner for corner in CORNERS if corner in (args.corner or CORNERS)]
    work = Path(args.work).resolve()
    run = f"make model, {date.today().isoformat()}"

    started = time.monotonic()
    try:
        results = run_corners(corners, work, work / "steps")
        params, detector, charge, ranges = records(results, corners, run)
    except (OSError, ValueError, SweepError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        print("sweep: no records written", file=sys.stderr)
        return 1

    folder = Path(args.records)
    write_csv(folder / "params.csv", PARAM_COLUMNS, params)
    write_csv(folder / "cdet_sweep.csv", CDET_COLUMNS, detector)
    write_csv(folder / "charge_sweep.csv", CHARGE_COLUMNS, charge)
    write_csv(folder / "dynamic_range.csv", RANGE_COLUMNS, ranges)

    failed = [row for row in detector + charge if row[-1] != "ok"]
    for row in failed:
        print(f"sweep: failed point {row[0]} {row[1]} {row[2]} {row[5]}: {row[-1]}", file=sys.stderr)
    print(f"sweep: {len(detector) + len(charge)} points at {', '.join(corners)}, {len(failed)} failed, "
          f"{time.monotonic() - started:.0f} s; records in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
