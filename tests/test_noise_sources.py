# ---------------------------------------------------------------
# test_noise_sources.py  Tests of the noise source breakdown
# ---------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise_sources"
SCRIPT = ROOT / "tools" / "noise_sources.py"
KNOWN = CASES / "known.txt"
GAIN = CASES / "gain_2mv.txt"

sys.path.insert(0, str(ROOT / "tools"))
import noise_sources  # noqa: E402

Q = 1.602176634e-19
GAIN_V_PER_C = 2e12

# Group amplitudes of known.txt in V rms
KNOWN_RMS = {
    "input":   math.hypot(3e-4, 4e-4),
    "load":    math.hypot(1.2e-4, 9e-5, 8e-5),
    "switch":  math.hypot(3e-5, 4e-5),
    "bias":    math.hypot(5e-5, 1.2e-4, 2e-5),
    "divider": math.hypot(7e-5, 2.4e-4),
    "other":   2.1e-5,
}
KNOWN_TOTAL = 6.0136594516e-04
XM1_IDID = "onoise_total_n.xdut.xcore.xamp.xm1.nsg13_lv_nmos_idid = 3.0000000000e-04"
XN1_IDID = "onoise_total_n.xdut.xbias.xn1.nsg13_lv_nmos_idid = 5.0000000000e-05"
TOTAL_LINE = "onoise_total = 6.0136594516e-04"


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

def electrons(rms):
    return rms / GAIN_V_PER_C / Q


def run(parts, gain=GAIN):
    command = [sys.executable, str(SCRIPT), "--parts", str(parts), "--gain", str(gain)]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


def variant(tmp_path, edits=(), extra=(), total=None, name="variant.txt"):
    """known.txt with lines replaced or added, and onoise_total set to total."""
    text = KNOWN.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    if total is not None:
        text = text.replace(TOTAL_LINE, f"onoise_total = {total:.10e}")
    path = tmp_path / name
    path.write_text(text + "".join(line + "\n" for line in extra))
    return path


def assert_shares(values, rms):
    for group, amplitude in rms.items():
        assert values[f"enc_{group}_e"] == pytest.approx(electrons(amplitude), abs=0.06)


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# ---------------------------------------------------------------
# Known shares
# ---------------------------------------------------------------

def test_known_dump_gives_known_shares():
    values = figures(run(KNOWN))
    assert list(values) == [f"enc_{group}_e" for group in KNOWN_RMS] + ["enc_parts_e", "enc_total_e"]
    assert_shares(values, KNOWN_RMS)
    assert values["enc_total_e"] == pytest.approx(electrons(KNOWN_TOTAL), abs=0.06)
    assert values["enc_parts_e"] == pytest.approx(values["enc_total_e"], abs=0.1)


def test_shares_scale_with_gain(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("gain_mv_fc = 4.0\n")
    values = figures(run(KNOWN, gain))
    assert values["enc_input_e"] == pytest.approx(electrons(KNOWN_RMS["input"]) / 2, abs=0.06)


def test_line_order_changes_nothing(tmp_path):
    lines = KNOWN.read_text().splitlines()
    reversed_dump = tmp_path / "reversed.txt"
    reversed_dump.write_text("\n".join(reversed(lines)) + "\n")
    assert figures(run(reversed_dump)) == figures(run(KNOWN))


@pytest.mark.parametrize("first, second", [("0.0000000000e+00", "4.0000000000e-04"),
                                           ("4.0000000000e-04", "0.0000000000e+00")])
def test_repeated_component_counts_once_in_either_order(tmp_path, first, second):
    flicker = "onoise_total_n.xdut.xcore.xamp.xm1.nsg13_lv_nmos_flicker = "
    pair = f"{flicker}0.0000000000e+00\n{flicker}4.0000000000e-04"
    dump = variant(tmp_path, edits=[(pair, f"{flicker}{first}\n{flicker}{second}")])
    assert_shares(figures(run(dump)), KNOWN_RMS)


@pytest.mark.parametrize("swap", [False, True])
def test_devices_swapped_between_groups(tmp_path, swap):
    input_idid, bias_idid = (5e-5, 3e-4) if swap else (3e-4, 5e-5)
    dump = variant(tmp_path, edits=[
        (XM1_IDID, XM1_IDID.replace("3.0000000000e-04", f"{input_idid:.10e}")),
        (XN1_IDID, XN1_IDID.replace("5.0000000000e-05", f"{bias_idid:.10e}")),
    ])
    values = figures(run(dump))
    assert values["enc_input_e"] == pytest.approx(electrons(math.hypot(input_idid, 4e-4)), abs=0.06)
    assert values["enc_bias_e"] == pytest.approx(electrons(math.hypot(bias_idid, 1.2e-4, 2e-5)), abs=0.06)


# ---------------------------------------------------------------
# Device totals
# ---------------------------------------------------------------

def test_osdi_device_total_is_ignored(tmp_path):
    dump = variant(tmp_path, edits=[
        ("xm1.nsg13_lv_nmos = 2.5000000000e-03", "xm1.nsg13_lv_nmos = 1.0000000000e+03"),
        ("xra.nr1 = 3.0000000000e-04", "xra.nr1 = 5.0000000000e+02"),
        ("onoise_total_rdiv2 = 2.4000000000e-04", "onoise_total_rdiv2 = 7.0000000000e+02"),
    ])
    assert figures(run(dump)) == figures(run(KNOWN))


def test_element_with_only_a_total_is_used(tmp_path):
    dump = variant(tmp_path, edits=[
        ("onoise_total_rdiv2_1overf = 0.0000000000e+00\n", ""),
        ("onoise_total_rdiv2_thermal = 2.4000000000e-04\n", ""),
    ])
    assert_shares(figures(run(dump)), KNOWN_RMS)


# ---------------------------------------------------------------
# Group matching
# ---------------------------------------------------------------

def test_unknown_instances_land_in_other(tmp_path):
    extra = ["onoise_total_n.xdut.xmystery.xm9.nsg13_lv_nmos_idid = 6.0000000000e-05",
             "onoise_total_rdiv10_thermal = 3.0000000000e-05"]
    dump = variant(tmp_path, extra=extra, total=math.hypot(KNOWN_TOTAL, 6e-5, 3e-5))
    values = figures(run(dump))
    assert_shares(values, {**KNOWN_RMS, "other": math.hypot(KNOWN_RMS["other"], 6e-5, 3e-5)})


def test_prefix_needs_whole_instance_name(tmp_path):
    extra = ["onoise_total_n.xdut.xcore.xamp.xm10.nsg13_lv_nmos_idid = 6.0000000000e-05"]
    dump = variant(tmp_path, extra=extra, total=math.hypot(KNOWN_TOTAL, 6e-5))
    values = figures(run(dump))
    assert_shares(values, {**KNOWN_RMS, "load": math.hypot(KNOWN_RMS["load"], 6e-5)})


def test_damping_resistors_land_in_bias(tmp_path):
    extra = ["onoise_total_r.xdut.xrisp.nr1_thermal = 6.0000000000e-05",
             "onoise_total_r.xdut.xrispc.nr1_thermal = 2.0000000000e-05"]
    dump = variant(tmp_path, extra=extra, total=math.hypot(KNOWN_TOTAL, 6e-5, 2e-5))
    values = figures(run(dump))
    assert_shares(values, {**KNOWN_RMS, "bias": math.hypot(KNOWN_RMS["bias"], 6e-5, 2e-5)})


def test_flat_names_under_core_land_in_core(tmp_path):
    extra = ["onoise_total_n.xdut.xcore.xm7.nsg13_lv_nmos_idid = 7.0000000000e-05",
             "onoise_total_n.xdut.xcore.xamp_xm1.nsg13_lv_nmos_idid = 2.0000000000e-05"]
    dump = variant(tmp_path, extra=extra, total=math.hypot(KNOWN_TOTAL, 7e-5, 2e-5))
    values = figures(run(dump))
    assert_shares(values, {**KNOWN_RMS, "core": math.hypot(7e-5, 2e-5)})
    assert list(values).index("enc_core_e") < list(values).index("enc_other_e")


def test_longest_prefix_wins_in_any_table_order(monkeypatch):
    names = ["n.xdut.xcore.xamp.xm1.nsg13_lv_nmos_idid", "n.xdut.xcore.xamp.xm4.nsg13_lv_pmos_idid",
             "n.xdut.xcore.xm7.nsg13_lv_nmos_idid", "r.xdut.xcore.xfb.xcf.r1_thermal", "rdiv1_thermal"]
    expected = ["input", "load", "core", "switch", "divider"]
    assert [noise_sources.group_of(name) for name in names] == expected
    monkeypatch.setattr(noise_sources, "GROUPS", list(reversed(noise_sources.GROUPS)))
    assert [noise_sources.group_of(name) for name in names] == expected


# ---------------------------------------------------------------
# Consistency with onoise_total
# ---------------------------------------------------------------

@pytest.mark.parametrize("scale, passes", [(1.02, True), (0.98, True), (1.04, False), (0.96, False)])
def test_total_must_agree_within_3_percent(tmp_path, scale, passes):
    result = run(variant(tmp_path, total=KNOWN_TOTAL * scale))
    if passes:
        assert figures(result)["enc_total_e"] == pytest.approx(electrons(KNOWN_TOTAL * scale), abs=0.06)
    else:
        assert_fails(result)


def test_missing_required_group_fails(tmp_path):
    dump = variant(tmp_path, edits=[
        ("onoise_total_n.xdut.xbw.xn0.nsg13_lv_nmos = 2.0000000000e-04\n", ""),
        ("onoise_total_n.xdut.xbw.xn0.nsg13_lv_nmos_idid = 4.0000000000e-05\n", ""),
        ("onoise_total_r.xdut.xcore.xfb.xcf.r1 = 3.0000000000e-05\n", ""),
        ("onoise_total_r.xdut.xcore.xfb.xcf.r1_1overf = 0.0000000000e+00\n", ""),
        ("onoise_total_r.xdut.xcore.xfb.xcf.r1_thermal = 3.0000000000e-05\n", ""),
    ], total=math.sqrt(KNOWN_TOTAL**2 - KNOWN_RMS["switch"]**2))
    result = run(dump)
    assert_fails(result)
    assert "switch" in result.stderr


def test_extracted_core_reports_one_core_group(tmp_path):
    # The extracted core is flat: x1/n becomes x1_n and devices are numbered.
    dump = variant(tmp_path, edits=[
        ("n.xdut.xcore.xamp.xm1.", "n.xdut.xcore.x17."),
        ("n.xdut.xcore.xamp.xm4.", "n.xdut.xcore.x205."),
        ("n.xdut.xcore.xamp.xra.", "n.xdut.xcore.x3."),
    ])
    values = figures(run(dump))
    core = math.hypot(KNOWN_RMS["input"], KNOWN_RMS["load"])
    assert_shares(values, {"core": core, "switch": KNOWN_RMS["switch"], "bias": KNOWN_RMS["bias"],
                           "divider": KNOWN_RMS["divider"]})
    assert "enc_input_e" not in values and "enc_load_e" not in values


def test_extracted_channel_reports_one_channel_group(tmp_path):
    # The extracted channel is flat as a whole: every device is numbered
    # right under xdut, and only the board's Rset is left in bias.
    dump = variant(tmp_path, edits=[
        ("n.xdut.xcore.xamp.xm1.", "n.xdut.x17."),
        ("n.xdut.xcore.xamp.xm4.", "n.xdut.x205."),
        ("n.xdut.xcore.xamp.xra.", "n.xdut.x3."),
        ("r.xdut.xcore.xfb.xcf.", "r.xdut.x40."),
        ("n.xdut.xbw.xn0.", "n.xdut.x9."),
        ("n.xdut.xbias.xn1.", "n.xdut.x120."),
    ])
    values = figures(run(dump))
    channel = math.hypot(KNOWN_RMS["input"], KNOWN_RMS["load"], KNOWN_RMS["switch"], 5e-5, 1.2e-4)
    assert_shares(values, {"channel": channel, "bias": 2e-5, "divider": KNOWN_RMS["divider"],
                           "other": KNOWN_RMS["other"]})
    for group in ("input", "load", "switch", "core"):
        assert f"enc_{group}_e" not in values


@pytest.mark.parametrize("name, group", [
    ("n.xdut.x17.nsg13_lv_nmos_idid", "channel"),
    ("n.xdut.x0.nr1_body thermal noise", "channel"),
    ("n.xdut.x17a.nsg13_lv_nmos_idid", "other"),
    ("n.xdut.xmystery.xm9.nsg13_lv_nmos_idid", "other"),
    ("n.xdut.xcore.x17.nsg13_lv_nmos_idid", "core"),
])
def test_only_numbered_devices_under_the_channel_are_flat(name, group):
    assert noise_sources.group_of(name) == group


def test_amplifier_needs_input_and_load_or_core(tmp_path):
    dump = variant(tmp_path, edits=[
        ("n.xdut.xcore.xamp.xm4.", "n.xdut.xcore.xamp_xm4."),
        ("n.xdut.xcore.xamp.xra.", "n.xdut.xcore.xamp_xra."),
    ])
    values = figures(run(dump))
    assert "enc_core_e" in values
    dump = variant(tmp_path, name="no_amplifier.txt", edits=[
        ("n.xdut.xcore.xamp.xm4.", "n.xdut.xbias.xm4."),
        ("n.xdut.xcore.xamp.xra.", "n.xdut.xbias.xra."),
    ])
    result = run(dump)
    assert_fails(result)
    assert "amplifier" in result.stderr


# ---------------------------------------------------------------
# Failures on the command line
# ---------------------------------------------------------------

def test_missing_parts_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.txt"))


def test_missing_gain_file_fails(tmp_path):
    assert_fails(run(KNOWN, tmp_path / "absent.txt"))


@pytest.mark.parametrize("gain", ["gain_garbled.txt", "gain_negative.txt"])
def test_bad_gain_fails(gain):
    assert_fails(run(KNOWN, CASES / gain))


@pytest.mark.parametrize("line", ["onoise_total_rset_thermal 2.0e-05",
                                  "onoise_total_rset_thermal = 2.0e-05 V",
                                  "onoise_total_rset_thermal = ",
                                  "= 2.0e-05"])
def test_garbled_line_fails(tmp_path, line):
    assert_fails(run(variant(tmp_path, edits=[("onoise_total_rset_thermal = 2.0000000000e-05", line)])))


def test_missing_onoise_total_fails(tmp_path):
    assert_fails(run(variant(tmp_path, edits=[(TOTAL_LINE + "\n", "")])))


def test_repeated_onoise_total_fails(tmp_path):
    assert_fails(run(variant(tmp_path, extra=[TOTAL_LINE])))


@pytest.mark.parametrize("value", ["-3.0000000000e-04", "nan", "inf"])
def test_bad_value_fails(tmp_path, value):
    assert_fails(run(variant(tmp_path, edits=[(XM1_IDID, XM1_IDID.replace("3.0000000000e-04", value))])))
