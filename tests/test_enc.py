# ---------------------------------------------------------------
# test_enc.py  Tests of the equivalent noise charge tool
# ---------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "enc"
SCRIPT = ROOT / "tools" / "enc.py"

sys.path.insert(0, str(ROOT / "tools"))
import enc  # noqa: E402

Q = 1.602176634e-19
FLAT = 1e-7
FLAT_ENC = math.sqrt(FLAT**2 * (1e8 - 1e4)) / 2e12 / Q


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

def log_grid(first_decade, last_decade, per_decade):
    count = (last_decade - first_decade) * per_decade + 1
    return np.array([10.0 ** (first_decade + k / per_decade) for k in range(count)])


def write_spectrum(path, freq, density):
    with open(path, "w") as handle:
        for f, d in zip(freq, density):
            handle.write(f" {f:.8e}  {d:.8e} \n")
    return path


def run(spectrum, gain, *extra):
    command = [sys.executable, str(SCRIPT), "--spectrum", str(spectrum), "--gain", str(gain), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


def bumped(freq, index, height):
    density = np.full(freq.size, FLAT)
    density[index] = height
    return density


# ---------------------------------------------------------------
# Known results
# ---------------------------------------------------------------

def test_flat_spectrum_gives_known_enc():
    result = run(CASES / "flat_1k_1g.txt", CASES / "gain_2mv.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert sum(line.startswith("enc_e = ") for line in lines) == 1
    values = figures(result.stdout)
    assert values["enc_e"] == pytest.approx(FLAT_ENC, rel=0.01)
    assert values["onoise_uv"] == pytest.approx(math.sqrt(FLAT**2 * (1e8 - 1e4)) * 1e6, rel=0.01)


def test_enc_scales_with_amplitude_and_gain():
    v2 = FLAT**2 * (1e8 - 1e4)
    assert enc.enc_electrons(v2, 2.0) == pytest.approx(FLAT_ENC, rel=1e-12)
    assert enc.enc_electrons(4 * v2, 2.0) == pytest.approx(2 * FLAT_ENC, rel=1e-12)
    assert enc.enc_electrons(v2, 4.0) == pytest.approx(FLAT_ENC / 2, rel=1e-12)


def test_single_pole_matches_closed_form():
    corner, amplitude = 1e6, 1e-7
    freq = log_grid(3, 9, 50)
    density = amplitude / np.sqrt(1 + (freq / corner) ** 2)
    fmin, fmax = 1.5e4, 7e7
    exact = amplitude**2 * corner * (math.atan(fmax / corner) - math.atan(fmin / corner))
    assert enc.integrate_band(freq, density, fmin, fmax) == pytest.approx(exact, rel=0.02)


def test_single_pole_from_file(tmp_path):
    corner, amplitude = 1e6, 1e-7
    freq = log_grid(3, 9, 50)
    spectrum = write_spectrum(tmp_path / "pole.txt", freq, amplitude / np.sqrt(1 + (freq / corner) ** 2))
    result = run(spectrum, CASES / "gain_2mv.txt")
    assert result.returncode == 0, result.stderr
    exact = amplitude**2 * corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    assert figures(result.stdout)["enc_e"] == pytest.approx(math.sqrt(exact) / 2e12 / Q, rel=0.02)


def test_edges_interpolated_in_log_log():
    # One decade per sample, so linear interpolation at the edges would be far off.
    freq = np.array([1e3, 1e4, 1e5, 1e6])
    density = 1e-3 / freq
    fmin, fmax = 2e4, 5e4
    low, high = 1e-3 / fmin, 1e-3 / fmax
    expected = 0.5 * (low**2 + high**2) * (fmax - fmin)
    assert enc.integrate_band(freq, density, fmin, fmax) == pytest.approx(expected, rel=1e-9)


# ---------------------------------------------------------------
# Band edges
# ---------------------------------------------------------------

def test_noise_outside_band_adds_nothing(tmp_path):
    freq = log_grid(3, 9, 20)
    density = np.where((freq < 1e4) | (freq > 1e8), 1e-3, FLAT)
    spectrum = write_spectrum(tmp_path / "walls.txt", freq, density)
    result = run(spectrum, CASES / "gain_2mv.txt")
    assert result.returncode == 0, result.stderr
    reference = figures(run(CASES / "flat_1k_1g.txt", CASES / "gain_2mv.txt").stdout)["enc_e"]
    assert figures(result.stdout)["enc_e"] == pytest.approx(reference, rel=1e-6)


@pytest.mark.parametrize("edge", ["fmin", "fmax"])
def test_bump_just_inside_and_just_outside_edge(edge):
    freq = log_grid(3, 9, 20)
    flat = enc.integrate_band(freq, np.full(freq.size, FLAT), 1e4, 1e8)
    at = int(np.flatnonzero(freq == (1e4 if edge == "fmin" else 1e8))[0])
    inward = at + 1 if edge == "fmin" else at - 1
    outward = at - 1 if edge == "fmin" else at + 1
    height = 1e-5

    inside = enc.integrate_band(freq, bumped(freq, inward, height), 1e4, 1e8)
    extra = 0.5 * (height**2 - FLAT**2) * (freq[inward + 1] - freq[inward - 1])
    assert inside == pytest.approx(flat + extra, rel=1e-9)

    outside = enc.integrate_band(freq, bumped(freq, outward, height), 1e4, 1e8)
    assert outside == pytest.approx(flat, rel=1e-12)


def test_bumps_at_both_edges_count_separately():
    freq = log_grid(3, 9, 20)
    low = int(np.flatnonzero(freq == 1e4)[0]) + 1
    high = int(np.flatnonzero(freq == 1e8)[0]) - 1
    flat = enc.integrate_band(freq, np.full(freq.size, FLAT), 1e4, 1e8)

    # Different heights at each edge, so a swap of the edges shows
    density = np.full(freq.size, FLAT)
    density[low], density[high] = 1e-5, 3e-6
    extra_low = 0.5 * (1e-5**2 - FLAT**2) * (freq[low + 1] - freq[low - 1])
    extra_high = 0.5 * (3e-6**2 - FLAT**2) * (freq[high + 1] - freq[high - 1])
    assert extra_high > 10 * extra_low
    result = enc.integrate_band(freq, density, 1e4, 1e8)
    assert result == pytest.approx(flat + extra_low + extra_high, rel=1e-9)


def test_band_between_samples_uses_no_outside_point():
    freq = log_grid(3, 9, 20)
    below = int(np.flatnonzero(freq == 1e4)[0])
    density = np.full(freq.size, FLAT)
    density[below - 1] = 1e-3
    # fmin between two flat samples, the bump one sample further down
    fmin = math.sqrt(freq[below] * freq[below + 1])
    expected = FLAT**2 * (1e8 - fmin)
    assert enc.integrate_band(freq, density, fmin, 1e8) == pytest.approx(expected, rel=1e-9)


def test_options_override_band():
    result = run(CASES / "flat_1k_1g.txt", CASES / "gain_2mv.txt", "--fmin", "1e5", "--fmax", "1e7")
    assert result.returncode == 0, result.stderr
    expected = math.sqrt(FLAT**2 * (1e7 - 1e5)) / 2e12 / Q
    assert figures(result.stdout)["enc_e"] == pytest.approx(expected, rel=0.01)


# ---------------------------------------------------------------
# Failures on the command line
# ---------------------------------------------------------------

def assert_fails(result):
    assert result.returncode != 0
    assert "enc_e" not in result.stdout
    assert result.stderr.strip()


@pytest.mark.parametrize("band", [
    ("1e8", "1e4"),
    ("1e6", "1e6"),
    ("0", "1e8"),
    ("-1e4", "1e8"),
    ("1e4", "-1e8"),
    ("nan", "1e8"),
    ("1e4", "nan"),
    ("100", "1e8"),
    ("1e4", "1e10"),
    ("1e4", "inf"),
], ids=["swapped", "equal", "zero", "negative_fmin", "negative_fmax", "nan_fmin", "nan_fmax",
        "below_spectrum", "above_spectrum", "infinite_fmax"])
def test_bad_band_fails(band):
    fmin, fmax = band
    assert_fails(run(CASES / "flat_1k_1g.txt", CASES / "gain_2mv.txt", "--fmin", fmin, "--fmax", fmax))


def test_missing_spectrum_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.txt", CASES / "gain_2mv.txt"))


def test_missing_gain_fails(tmp_path):
    assert_fails(run(CASES / "flat_1k_1g.txt", tmp_path / "absent.txt"))


def test_garbled_spectrum_line_fails():
    assert_fails(run(CASES / "garbled_line.txt", CASES / "gain_2mv.txt"))


def test_garbled_gain_fails():
    assert_fails(run(CASES / "flat_1k_1g.txt", CASES / "gain_garbled.txt"))


def set_density(text, index=50):
    def change(lines):
        lines[index] = f" {lines[index].split()[0]}  {text} "
        return lines
    return change


def set_line(text, index=50):
    def change(lines):
        lines[index] = text
        return lines
    return change


@pytest.mark.parametrize("change", [
    lambda lines: [],
    lambda lines: ["", "  "],
    set_line(" 3.16227766e+05 "),
    set_density("1.00000000e-07  0.0"),
    set_density("nan"),
    set_density("-1.00000000e-07"),
    set_density("0.00000000e+00"),
    set_line(" 1.00000000e+03  1.00000000e-07 "),
    lambda lines: lines[:50] + [lines[49]] + lines[51:],
    set_line("frequency onoise_spectrum", index=0),
    lambda lines: lines[:1],
], ids=["empty", "blank", "one_column", "three_columns", "nan_density", "negative_density",
        "zero_density", "descending", "repeated", "header", "single_point"])
def test_bad_spectrum_fails(tmp_path, change):
    lines = (CASES / "flat_1k_1g.txt").read_text().splitlines()
    spectrum = tmp_path / "spectrum.txt"
    spectrum.write_text("\n".join(change(lines)) + "\n")
    assert_fails(run(spectrum, CASES / "gain_2mv.txt"))


@pytest.mark.parametrize("text", [
    "",
    "gain_mv_fc = 0\n",
    "gain_mv_fc = -2.03\n",
    "gain_mv_fc = inf\n",
    "gain_mv_fc = nan\n",
    "gain_mv_fc =\n",
    "gain = 2.03\n",
    "gain_mv_fc = 2.03\ngain_mv_fc = 2.03\n",
], ids=["empty", "zero", "negative", "infinite", "nan", "no_value", "wrong_name", "twice"])
def test_bad_gain_fails(tmp_path, text):
    gain = tmp_path / "gain.txt"
    gain.write_text(text)
    assert_fails(run(CASES / "flat_1k_1g.txt", gain))


def test_gain_as_ngspice_writes_it(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("gain_mv_fc = 2.000000e+00\n")
    result = run(CASES / "flat_1k_1g.txt", gain)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["enc_e"] == pytest.approx(FLAT_ENC, rel=0.01)
