# ---------------------------------------------------------------
# test_model_fit.py  Tests of the model's parameter fit
# ---------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_fit"

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import fit  # noqa: E402

GM, A0, CF, CIN, CO = 15e-3, 500.0, 400e-15, 2e-12, 1.8e-12
LAW = {"vknee": 0.42, "wknee": 0.18, "vhi": 0.80, "khi": 0.04, "vlo": 0.26, "klo": 0.008}
VBASE = 0.33


# ---------------------------------------------------------------
# Synthetic block simulations
# ---------------------------------------------------------------

def admittances(gm=GM, a0=A0, cf=CF, cin=CIN, co=CO):
    freq = 10.0 ** np.arange(3, 8.01, 0.1)
    s = 2j * math.pi * freq
    y11 = s * (cin + cf)
    y12 = -s * cf
    y21 = gm - s * cf
    y22 = gm / a0 + s * (co + cf)
    return freq, y11, y12, y21, y22


def logistic(vrstb, gon=1e-3, vsw=0.55, vslope=0.02, goff=0.0):
    return goff + gon / (1 + np.exp((vrstb - vsw) / vslope))


def transfer(law=LAW, a0=A0, vbase=VBASE):
    vout = np.linspace(0.2, 1.0, 4001)
    vin = fit.transfer_of(law, a0, vbase, vout)
    return vin[::-1], vout[::-1]


def write_admittance(path, freq, first, second):
    with open(path, "w") as handle:
        for f, a, b in zip(freq, first, second):
            handle.write(f" {f:.10e} {a.real:.10e} {f:.10e} {a.imag:.10e} {f:.10e} {b.real:.10e} {f:.10e} {b.imag:.10e}\n")


def write_folder(folder):
    freq, y11, y12, y21, y22 = admittances()
    bw0 = y22 + 2j * math.pi * freq * 100e-15
    bw1 = y22 + 2j * math.pi * freq * 200e-15
    write_admittance(folder / "drive_in.txt", freq, y11, y21)
    write_admittance(folder / "drive_out.txt", freq, y12, y22)
    write_admittance(folder / "drive_out_bw0.txt", freq, y12, bw0)
    write_admittance(folder / "drive_out_bw1.txt", freq, y12, bw1)
    vin, vout = transfer()
    np.savetxt(folder / "transfer.txt", np.column_stack([vin, vout]))
    vrstb = np.arange(0, 1.2001, 0.005)
    np.savetxt(folder / "reset.txt", np.column_stack([vrstb, logistic(vrstb)]))
    (folder / "blocks_op.txt").write_text(f"base_v = {VBASE}\nvdd_v = 1.2\nrstb_v = 1.2\n"
                                          "idd_a = 7.5e-4\noffset_v = 1e-7\n")
    return folder


# ---------------------------------------------------------------
# Admittances
# ---------------------------------------------------------------

def test_small_signal_known_answer():
    got = fit.small_signal(*admittances())
    assert got["gm"] == pytest.approx(GM, rel=1e-3)
    assert got["a0"] == pytest.approx(A0, rel=1e-3)
    assert got["cf"] == pytest.approx(CF, rel=1e-3)
    assert got["cin"] == pytest.approx(CIN, rel=1e-3)
    assert got["co"] == pytest.approx(CO, rel=1e-3)


def test_small_signal_tracks_each_parameter():
    got = fit.small_signal(*admittances(gm=2 * GM, co=2 * CO))
    assert got["gm"] == pytest.approx(2 * GM, rel=1e-3)
    assert got["a0"] == pytest.approx(A0, rel=1e-3)
    assert got["co"] == pytest.approx(2 * CO, rel=1e-3)


def test_small_signal_refuses_a_non_inverting_amplifier():
    freq, y11, y12, y21, y22 = admittances()
    with pytest.raises(ValueError, match="not positive"):
        fit.small_signal(freq, y11, y12, -y21, y22)


def test_small_signal_refuses_swapped_ports():
    freq, y11, y12, y21, y22 = admittances()
    with pytest.raises(ValueError):
        fit.small_signal(freq, y11, y21, y12, y22)


def test_small_signal_refuses_a_short_sweep():
    freq, y11, y12, y21, y22 = admittances()
    keep = freq > 20e3
    with pytest.raises(ValueError, match="does not hold"):
        fit.small_signal(freq[keep], y11[keep], y12[keep], y21[keep], y22[keep])


def test_bandwidth_capacitance():
    freq, _, _, _, y22 = admittances()
    assert fit.bandwidth_capacitance(freq, y22, y22 + 2j * math.pi * freq * 100e-15) == pytest.approx(100e-15, rel=1e-3)
    with pytest.raises(ValueError):
        fit.bandwidth_capacitance(freq, y22 + 2j * math.pi * freq * 100e-15, y22)


# ---------------------------------------------------------------
# Reset switch
# ---------------------------------------------------------------

def test_reset_switch_known_answer():
    vrstb = np.arange(0, 1.2001, 0.005)
    got = fit.reset_switch(vrstb, logistic(vrstb, gon=1e-3, vsw=0.55, vslope=0.02))
    assert got["gon"] == pytest.approx(1e-3, rel=1e-3)
    assert got["vsw"] == pytest.approx(0.55, abs=1e-3)
    assert got["vslope"] == pytest.approx(0.02, rel=0.03)


def test_reset_switch_slope_doubles():
    vrstb = np.arange(0, 1.2001, 0.005)
    got = fit.reset_switch(vrstb, logistic(vrstb, vslope=0.04))
    assert got["vslope"] == pytest.approx(0.04, rel=0.03)


def test_reset_switch_refuses_a_switch_on_at_rstb_high():
    vrstb = np.arange(0, 1.2001, 0.005)
    with pytest.raises(ValueError):
        fit.reset_switch(vrstb, logistic(vrstb)[::-1])


def test_reset_switch_refuses_descending_levels():
    vrstb = np.arange(0, 1.2001, 0.005)
    with pytest.raises(ValueError, match="ascending"):
        fit.reset_switch(vrstb[::-1], logistic(vrstb))


# ---------------------------------------------------------------
# Load law
# ---------------------------------------------------------------

def test_load_law_known_answer():
    vin, vout = transfer()
    got = fit.load_law(vin, vout, VBASE)
    assert got["a0_dc"] == pytest.approx(A0, rel=0.01)
    for name, value in LAW.items():
        assert got[name] == pytest.approx(value, rel=0.05), name


def test_load_law_tracks_the_knee():
    moved = dict(LAW, vknee=0.50, wknee=0.09)
    vin, vout = transfer(moved)
    got = fit.load_law(vin, vout, VBASE)
    assert got["vknee"] == pytest.approx(0.50, rel=0.05)
    assert got["wknee"] == pytest.approx(0.09, rel=0.05)


def test_load_law_keeps_the_knee_over_the_baseline():
    # The gain falls from below the baseline on: the fitted knee stays at
    # least KNEE_RISE over it, while the rest of the law still follows.
    low = dict(LAW, vknee=0.30, wknee=0.40)
    vin, vout = transfer(low)
    got = fit.load_law(vin, vout, VBASE)
    assert VBASE + fit.KNEE_RISE <= got["vknee"] < VBASE + 0.01
    assert got["vhi"] == pytest.approx(0.80, rel=0.05)


def test_load_law_refuses_a_non_inverting_transfer():
    vin, vout = transfer()
    with pytest.raises(ValueError, match="inverts"):
        fit.load_law(vin, vout[::-1], VBASE)


def test_load_law_refuses_a_baseline_outside_the_sweep():
    vin, vout = transfer()
    with pytest.raises(ValueError, match="span"):
        fit.load_law(vin, vout, 0.98)


def test_model_transfer_holds_the_baseline():
    assert fit.transfer_of(LAW, A0, VBASE, np.array([VBASE]))[0] == pytest.approx(VBASE, abs=1e-12)


# ---------------------------------------------------------------
# Files and command line
# ---------------------------------------------------------------

def test_fit_of_a_folder(tmp_path, capsys):
    write_folder(tmp_path)
    assert fit.main([str(tmp_path), "--card", str(tmp_path / "card.sp")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gm_ms"]) == pytest.approx(15.0, rel=1e-3)
    assert float(printed["cbw1_ff"]) == pytest.approx(200.0, rel=1e-3)
    assert float(printed["reset_half_mv"]) == pytest.approx(550.0, abs=1)
    card = (tmp_path / "card.sp").read_text()
    assert ".model preamp_card preamp_va gm=0.015" in card
    assert ".subckt preamp_model in out rstb bw0 bw1 lvl paref rset vbp vbpc vdd vss" in card


def test_fit_fails_on_a_missing_file(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "reset.txt").unlink()
    assert fit.main([str(tmp_path)]) == 1


def test_fit_fails_on_a_garbled_transfer(tmp_path):
    write_folder(tmp_path)
    shutil.copy(CASES / "garbled_transfer.txt", tmp_path / "transfer.txt")
    assert fit.main([str(tmp_path)]) == 1


def test_fit_fails_on_a_missing_operating_point_value(tmp_path):
    write_folder(tmp_path)
    shutil.copy(CASES / "op_without_supply.txt", tmp_path / "blocks_op.txt")
    assert fit.main([str(tmp_path)]) == 1


def test_fit_fails_on_a_displaced_operating_point(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "blocks_op.txt").write_text("base_v = 0.33\nvdd_v = 1.2\nrstb_v = 1.2\nidd_a = 7.5e-4\noffset_v = 0.02\n")
    assert fit.main([str(tmp_path)]) == 1


def test_fit_fails_with_reset_left_closed(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "blocks_op.txt").write_text("base_v = 0.33\nvdd_v = 1.2\nrstb_v = 1e-8\nidd_a = 7.5e-4\noffset_v = 1e-7\n")
    assert fit.main([str(tmp_path)]) == 1


# ---------------------------------------------------------------
# Step decks
# ---------------------------------------------------------------

def test_step_decks():
    transistors = bench.step_deck("260f", False, "/tmp/preamp.osdi")
    model = bench.step_deck("12f", True, "/tmp/preamp.osdi")
    assert ".param q=260f " in transistors and ".include cells.spice" in transistors
    assert "pre_osdi /tmp/preamp.osdi" in model and "preamp_model" in model
    assert ".include cells.spice" not in model
    assert "wrdata step_model_12f.txt v(out)" in model
