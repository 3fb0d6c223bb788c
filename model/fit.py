#!/usr/bin/env python3
# ---------------------------------------------------------------
# fit.py  Model parameters from the block simulations
# ---------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SKNEE = 0.01          # V, rounding of the load knee, fixed
LOW_HZ = 10e3         # conductances
BAND_HZ = 1e6         # capacitances
OP_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------
# Input files
# ---------------------------------------------------------------

def read_columns(path, count):
    """A whitespace table of exactly count columns, every entry a finite number."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count:
                raise ValueError(f"{path}:{number}: expected {count} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(map(math.isfinite, values)):
                raise ValueError(f"{path}:{number}: not finite: {line.strip()!r}")
            rows.append(values)
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than 3 rows")
    return np.array(rows)


def read_operating_point(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = OP_LINE.match(line)
            try:
                values[match.group(1)] = float(match.group(2))
            except (AttributeError, ValueError):
                raise ValueError(f"{path}:{number}: expected 'name = number', found {line.strip()!r}") from None
    for name in ("base_v", "idd_a", "offset_v", "vdd_v", "rstb_v"):
        if name not in values or not math.isfinite(values[name]):
            raise ValueError(f"{path}: no value for {name}")
    return values


def read_admittance(path):
    """wrdata of two complex vectors: frequency, then re and im of each."""
    table = read_columns(path, 8)
    for column in (2, 4, 6):
        if not np.allclose(table[:, column], table[:, 0]):
            raise ValueError(f"{path}: the frequency columns differ")
    return table[:, 0], table[:, 1] + 1j * table[:, 3], table[:, 5] + 1j * table[:, 7]


# ---------------------------------------------------------------
# Two-port admittances
# ---------------------------------------------------------------

def at_frequency(freq, values, target):
    if not (freq[0] <= target <= freq[-1]) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"the sweep ({freq[0]:g} to {freq[-1]:g} Hz) does not hold {target:g} Hz in ascending order")
    real = np.interp(math.log(target), np.log(freq), values.real)
    imag = np.interp(math.log(target), np.log(freq), values.imag)
    return complex(real, imag)


def small_signal(freq, y11, y12, y21, y22):
    """gm, a0, cf, cin and co from the admittances with the other port grounded.

    Currents are taken into the channel's ports: y21 is +gm for an
    inverting amplifier, and y12 is -jwCf.
    """
    freq = np.asarray(freq, dtype=float)
    low, band = LOW_HZ, BAND_HZ
    omega = 2 * math.pi * band

    gm = at_frequency(freq, y21, low).real
    g22 = at_frequency(freq, y22, low).real
    cf = -at_frequency(freq, y12, band).imag / omega
    cin = at_frequency(freq, y11, band).imag / omega - cf
    co = at_frequency(freq, y22, band).imag / omega - cf

    if not gm > 0:
        raise ValueError(f"transconductance {gm:g} S is not positive: In and Out swapped or the amplifier is dead")
    if not g22 > 0:
        raise ValueError(f"output conductance {g22:g} S is not positive")
    if not gm / g22 > 1:
        raise ValueError(f"open-loop gain {gm / g22:g} is below 1")
    for name, value in (("cf", cf), ("cin", cin), ("co", co)):
        if not value > 0:
            raise ValueError(f"{name} {value:g} F is not positive")
    return {"gm": gm, "a0": gm / g22, "cf": cf, "cin": cin, "co": co}


def bandwidth_capacitance(freq, y22_off, y22_on):
    omega = 2 * math.pi * BAND_HZ
    added = (at_frequency(freq, y22_on, BAND_HZ).imag - at_frequency(freq, y22_off, BAND_HZ).imag) / omega
    if not added > 0:
        raise ValueError(f"the bandwidth bit adds {added:g} F to Out")
    return added


# ---------------------------------------------------------------
# Reset switch
# ---------------------------------------------------------------

def crossing(x, y, level):
    """First x at which a falling y passes level."""
    below = np.nonzero(y <= level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"the curve does not fall through {level:g}")
    k = below[0]
    return x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])


def reset_switch(vrstb, conductance):
    """Logistic fit gon/(1 + exp((v - vsw)/vslope)) of the switch against rstb."""
    vrstb = np.asarray(vrstb, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if np.any(np.diff(vrstb) <= 0):
        raise ValueError("rstb levels must be ascending")

    gon = conductance[0]
    goff = max(conductance[-1], 0.0)
    if not gon > 100 * max(goff, 1e-15):
        raise ValueError(f"the switch is not on at rstb low (gon {gon:g} S, goff {goff:g} S)")

    vsw = crossing(vrstb, conductance, 0.5 * gon)
    v90 = crossing(vrstb, conductance, 0.9 * gon)
    v10 = crossing(vrstb, conductance, 0.1 * gon)
    return {"gon": gon, "goff": goff, "vsw": vsw, "vslope": (v10 - v90) / (2 * math.log(9))}


# ---------------------------------------------------------------
# Load law from the open-loop DC transfer
# ---------------------------------------------------------------

def softplus(x, width):
    return np.maximum(x, 0) + width * np.log1p(np.exp(-np.abs(x) / width))


def sigmoid(x):
    return 0.5 * (1 + np.tanh(0.5 * x))


def excess(v, law):
    """Excess load current over gm/a0, in volts of Out (as in preamp.va)."""
    knee = softplus(v - law["vknee"], SKNEE) ** 3 / (3 * law["wknee"] ** 2)
    top = law["khi"] * np.exp(np.minimum((v - law["vhi"]) / law["khi"], 40))
    bottom = law["klo"] * np.exp(np.minimum((law["vlo"] - v) / law["klo"], 40))
    return knee + top - bottom


def excess_slope(v, law):
    """d excess/dv: the open-loop gain is a0/(1 + slope)."""
    x = v - law["vknee"]
    knee = softplus(x, SKNEE) ** 2 * sigmoid(x / SKNEE) / law["wknee"] ** 2
    top = np.exp(np.minimum((v - law["vhi"]) / law["khi"], 40))
    bottom = np.exp(np.minimum((law["vlo"] - v) / law["klo"], 40))
    return knee + top + bottom


def transfer_of(law, a0, vbase, vout):
    """In against Out for the model's open-loop DC transfer."""
    return vbase - (vout - vbase + excess(vout, law) - excess(vbase, law)) / a0


def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt with a numerical Jacobian."""
    point = np.array(start, dtype=float)
    error = residual(point)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, point.size))
        for k in range(point.size):
            step = 1e-6 * max(abs(point[k]), 1e-3)
            shifted = point.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e12:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = point + change
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                point, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        else:
            break
        if np.max(np.abs(change)) < 1e-9:
            break
    return point


KNEE_RISE = 1e-4   # V, least height of the knee over the baseline


def load_law(vin, vout, vbase):
    """Knee and clip levels of Out from its open-loop DC transfer against In."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.size < 50:
        raise ValueError("the transfer needs at least 50 points of In and Out")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("In must be swept in ascending order")
    if np.any(np.diff(vout) >= 0):
        raise ValueError("Out must fall as In rises: the amplifier inverts")
    if not vout[-1] + 0.05 < vbase < vout[0] - 0.05:
        raise ValueError(f"the transfer ({vout[-1]:.3f} to {vout[0]:.3f} V) does not span the baseline {vbase:.3f} V")

    # gain on an even grid of Out
    grid = np.arange(vout[-1], vout[0], 0.002)
    gain = np.interp(grid, vout[::-1], -np.gradient(vout, vin)[::-1])
    a0_dc = float(np.interp(vbase, grid, gain))
    ratio = gain / a0_dc

    # lower clip: ln(slope) falls linearly in Out
    lower = (grid < vbase) & (ratio > 0.1) & (ratio < 0.9)
    if np.count_nonzero(lower) < 3:
        raise ValueError("the transfer shows no lower clip")
    incline, offset = np.polyfit(grid[lower], np.log(1 / ratio[lower] - 1), 1)
    if not incline < 0:
        raise ValueError("the lower clip does not steepen toward vss")
    klo = -1 / incline
    vlo = offset * klo

    # knee and upper clip
    upper = (grid > vbase + 0.02) & (ratio > 0.02)
    falling = grid[upper & (ratio < 0.95)]
    half = grid[upper & (ratio < 0.5)]
    tenth = grid[upper & (ratio < 0.1)]
    if falling.size == 0 or half.size == 0 or tenth.size == 0:
        raise ValueError("the transfer does not reach the upper clip")
    # The knee is fitted as its height over the baseline, at least KNEE_RISE,
    # because the model takes a0 as the gain at the baseline. Where the gain
    # falls slowly from the baseline up (fast corner) a free knee went below
    # the baseline.
    start = [math.log(max(falling[0] - vbase - KNEE_RISE, 0.001)), math.log(max(half[0] - falling[0], 0.01)),
             tenth[0], math.log(0.03)]

    def unpack(point):
        return {"vknee": vbase + KNEE_RISE + math.exp(point[0]), "wknee": math.exp(point[1]), "vhi": point[2],
                "khi": math.exp(point[3]), "vlo": vlo, "klo": klo}

    def residual(point):
        return np.log(ratio[upper]) + np.log1p(excess_slope(grid[upper], unpack(point)))

    law = unpack(least_squares(residual, start))
    law["sknee"] = SKNEE
    law["a0_dc"] = a0_dc
    if not vlo < vbase < law["vknee"] < law["vhi"]:
        raise ValueError(f"load law out of order: vlo {vlo:.3f}, vbase {vbase:.3f}, "
                         f"vknee {law['vknee']:.3f}, vhi {law['vhi']:.3f} V")
    return law


# ---------------------------------------------------------------
# Parameter set and model card
# ---------------------------------------------------------------

CARD_ORDER = ["gm", "a0", "co", "vbase", "vknee", "wknee", "sknee", "vhi", "khi", "vlo", "klo",
              "cf", "cin", "gon", "goff", "vsw", "vslope", "cbw0", "cbw1", "vbw", "idd"]

PRINTED = [("gm_ms", "gm", 1e3), ("a0", "a0", 1), ("a0_dc", "a0_dc", 1), ("co_ff", "co", 1e15),
           ("cf_ff", "cf", 1e15), ("cin_pf", "cin", 1e12), ("base_mv", "vbase", 1e3),
           ("knee_mv", "vknee", 1e3), ("knee_width_mv", "wknee", 1e3), ("clip_high_mv", "vhi", 1e3),
           ("clip_high_width_mv", "khi", 1e3), ("clip_low_mv", "vlo", 1e3), ("clip_low_width_mv", "klo", 1e3),
           ("reset_on_us", "gon", 1e6), ("reset_half_mv", "vsw", 1e3), ("reset_slope_mv", "vslope", 1e3),
           ("cbw0_ff", "cbw0", 1e15), ("cbw1_ff", "cbw1", 1e15), ("idd_ua", "idd", 1e6)]


def fit(folder):
    folder = Path(folder)
    point = read_operating_point(folder / "blocks_op.txt")
    if point["rstb_v"] < 0.9 * point["vdd_v"]:
        raise ValueError(f"rstb is {point['rstb_v']:.3f} V in the released operating point, so reset is still closed")
    if abs(point["offset_v"]) > 0.005:
        raise ValueError(f"the released operating point is {point['offset_v'] * 1e3:.1f} mV off the baseline")

    freq, y11, y21 = read_admittance(folder / "drive_in.txt")
    freq_out, y12, y22 = read_admittance(folder / "drive_out.txt")
    freq_bw0, _, y22_bw0 = read_admittance(folder / "drive_out_bw0.txt")
    freq_bw1, _, y22_bw1 = read_admittance(folder / "drive_out_bw1.txt")
    if not (np.allclose(freq, freq_out) and np.allclose(freq, freq_bw0) and np.allclose(freq, freq_bw1)):
        raise ValueError("the AC sweeps have different frequencies")

    params = small_signal(freq, y11, y12, y21, y22)
    params["cbw0"] = bandwidth_capacitance(freq, y22, y22_bw0)
    params["cbw1"] = bandwidth_capacitance(freq, y22, y22_bw1)
    params["vbase"] = point["base_v"]
    params["idd"] = point["idd_a"]
    params["vbw"] = point["vdd_v"] / 2

    # The first point of the DC sweep is dropped: blocks_dc.sp starts one
    # step early because that point is not on the curve of the others.
    transfer = read_columns(folder / "transfer.txt", 2)[1:]
    params.update(load_law(transfer[:, 0], transfer[:, 1], params["vbase"]))
    reset = read_columns(folder / "reset.txt", 2)
    params.update(reset_switch(reset[:, 0], reset[:, 1]))
    return params


def printed_lines(params):
    return [f"{printed} = {params[name] * scale:.6g}" for printed, name, scale in PRINTED]


def card(params, title):
    values = " ".join(f"{name}={params[name]:.6g}" for name in CARD_ORDER)
    return (f"* {title}\n"
            "* Generated by model/fit.py from block simulations; do not edit.\n"
            f".model preamp_card preamp_va {values}\n"
            ".subckt preamp_model in out rstb bw0 bw1 lvl paref rset vbp vbpc vdd vss\n"
            "npre in out rstb bw0 bw1 vdd vss preamp_card\n"
            "* the bias lines' pins, held at vdd for the operating point\n"
            "rvbp vbp vdd 1g\n"
            "rvbpc vbpc vdd 1g\n"
            ".ends preamp_model\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the channel's model to its block simulations.")
    parser.add_argument("folder", help="folder holding the outputs of model/blocks_ac.sp and blocks_dc.sp")
    parser.add_argument("--card", help="write the model card here")
    parser.add_argument("--title", default="preamp_card.sp  Model card of the channel")
    args = parser.parse_args(argv)
    try:
        params = fit(args.folder)
    except (OSError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    if args.card:
        Path(args.card).write_text(card(params, args.title))
    print("\n".join(printed_lines(params)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
