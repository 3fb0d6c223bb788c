# ---------------------------------------------------------------
# test_paref_plot.py  Tests of the reference mode's gain plot
# ---------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paref_plot"
SCRIPT = ROOT / "tools" / "paref_plot.py"

sys.path.insert(0, str(ROOT / "tools"))
import paref_plot  # noqa: E402


@pytest.fixture
def spec(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    return tmp_path / "spec"


def run(spec, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--runs", str(spec), "--out", str(out)],
                          capture_output=True, text=True)


def test_both_polarities_known(spec):
    (points,) = paref_plot.read_runs(spec).values()
    assert points[0] == (-40.0, pytest.approx(1.800))
    assert (12.0, pytest.approx(2.070)) in points
    assert (-12.0, pytest.approx(2.010)) in points
    # the +12 fC reference line of the negative sweep is not a negative point
    assert [charge for charge, _ in points].count(12.0) == 1
    assert len(points) == 9


def test_plot_written(spec, tmp_path):
    result = run(spec, tmp_path / "paref.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "paref.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name, old, new, words", [
    ("paref_linearity", "gain_5fc = 2.060", "gain_5fc = 2.O60", "not a number"),
    ("paref_negative", "gain_n40fc = -1.800", "gain_n12fc = -1.800", "twice"),
])
def test_garbled_log_fails(spec, tmp_path, name, old, new, words):
    log = spec / name / "typ" / "run.log"
    log.write_text(log.read_text().replace(old, new))
    result = run(spec, tmp_path / "paref.png")
    assert result.returncode == 1
    assert words in result.stderr


def test_missing_log_fails(spec, tmp_path):
    (spec / "paref_negative" / "typ" / "run.log").unlink()
    result = run(spec, tmp_path / "paref.png")
    assert result.returncode == 1
    assert "No such file" in result.stderr


def test_no_runs_fails(tmp_path):
    result = run(tmp_path, tmp_path / "paref.png")
    assert result.returncode == 1
    assert "no runs" in result.stderr
