#!/usr/bin/env python3
# ---------------------------------------------------------------
# enc.py  Equivalent noise charge from an ngspice spectrum
# ---------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19
GAIN_LINE = re.compile(r"^\s*gain_mv_fc\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------
# Input files
# ---------------------------------------------------------------

def read_spectrum(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no spectrum points")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def read_gain(path):
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    match = GAIN_LINE.match(lines[0]) if len(lines) == 1 else None
    if match is None:
        raise ValueError(f"{path}: expected exactly one line 'gain_mv_fc = <number>'")
    try:
        return float(match.group(1))
    except ValueError:
        raise ValueError(f"{path}: gain is not a number: {match.group(1)!r}") from None


# ---------------------------------------------------------------
# Band integral and ENC
# ---------------------------------------------------------------

def integrate_band(freq, density, fmin, fmax):
    """Output noise power in V^2 between fmin and fmax (Hz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)

    # Spectrum checks
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("spectrum needs at least 2 points of frequency and density")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise ValueError("spectrum frequencies must be finite and positive")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("spectrum frequencies must be strictly ascending")
    # Zero density is refused as well as negative, because the edges are
    # interpolated in log-log and an all-zero spectrum would read as a pass.
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("noise density must be finite and positive")

    # Band checks
    if not (fmin > 0 and fmax > 0):
        raise ValueError(f"band edges must be positive (fmin {fmin:g}, fmax {fmax:g})")
    if not fmin < fmax:
        raise ValueError(f"fmin {fmin:g} Hz must be below fmax {fmax:g} Hz")
    if fmin < freq[0] or fmax > freq[-1]:
        raise ValueError(f"band {fmin:g} to {fmax:g} Hz is not covered by the "
                         f"spectrum ({freq[0]:g} to {freq[-1]:g} Hz)")

    # Edge densities in log-log
    edges = np.exp(np.interp(np.log([fmin, fmax]), np.log(freq), np.log(density)))

    # Trapezoid on the power
    inside = (freq > fmin) & (freq < fmax)
    points = np.concatenate(([fmin], freq[inside], [fmax]))
    power = np.concatenate(([edges[0]], density[inside], [edges[1]])) ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points)))


def enc_electrons(v2, gain_mv_fc):
    """ENC in electrons rms from output noise power and charge gain."""
    if not (math.isfinite(gain_mv_fc) and gain_mv_fc > 0):
        raise ValueError(f"charge gain must be finite and positive, got {gain_mv_fc!r} mV/fC")
    if not (math.isfinite(v2) and v2 >= 0):
        raise ValueError(f"noise power must be finite and not negative, got {v2!r} V^2")
    gain_v_per_c = gain_mv_fc * 1e-3 / 1e-15
    return math.sqrt(v2) / gain_v_per_c / ELECTRON_CHARGE


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Equivalent noise charge from an ngspice output-noise spectrum.")
    parser.add_argument("--spectrum", required=True, help="wrdata file: frequency (Hz), density (V/sqrt(Hz))")
    parser.add_argument("--gain", required=True, help="file holding 'gain_mv_fc = <mV/fC>'")
    parser.add_argument("--fmin", type=float, default=1e4, help="lower band edge in Hz (default 1e4)")
    parser.add_argument("--fmax", type=float, default=1e8, help="upper band edge in Hz (default 1e8)")
    args = parser.parse_args(argv)

    try:
        freq, density = read_spectrum(args.spectrum)
        gain_mv_fc = read_gain(args.gain)
        v2 = integrate_band(freq, density, args.fmin, args.fmax)
        enc = enc_electrons(v2, gain_mv_fc)
    except (OSError, ValueError) as error:
        print(f"enc.py: error: {error}", file=sys.stderr)
        return 1

    print(f"enc_e = {enc:.1f}")
    print(f"onoise_uv = {math.sqrt(v2) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
