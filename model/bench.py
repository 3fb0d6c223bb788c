#!/usr/bin/env python3
# ---------------------------------------------------------------
# bench.py  Model testbench: fit, then compare with transistors
# ---------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"failed!|unable to open|undefined parameter", re.I | re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
CHARGES = ("12f", "260f")


# ---------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------

def simulate(folder, deck):
    """Run one deck in folder; any ngspice error, or a failed measure, stops the bench."""
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {done.returncode}"
        raise RuntimeError(f"{deck}: {reason}; see {log}")
    return text


def figures(text, names):
    found = {name: float(value) for name, value in FIGURE.findall(text) if name in names}
    if missing := [name for name in names if name not in found]:
        raise RuntimeError(f"no value printed for {', '.join(missing)}")
    return found


# ---------------------------------------------------------------
# Step decks from the tran testbench
# ---------------------------------------------------------------

def step_deck(charge, model, osdi):
    """The tran testbench at one charge, on the transistors or on the model."""
    text = (ROOT / "benches" / "tran.sp").read_text()
    if (not re.search(r"(?m)^\.param q=12f ", text) or ".include cells/preamp.sp" not in text
            or ".include benches/board.sp" not in text):
        raise RuntimeError("benches/tran.sp no longer has the lines that the model testbench replaces")
    text = re.sub(r"(?m)^\.param q=12f ", f".param q={charge} ", text)
    text = text.replace(".include benches/board.sp", ".include board.sp")
    if model:
        text = text.replace(".include cells/preamp.sp", ".include header.spice\n.include preamp_card.sp")
        text = re.sub(r"(?m)^(xdut .*) preamp$", r"\1 preamp_model", text)
        text = text.replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
    else:
        # cells.spice holds the channel as signoff supplies it (the extracted
        # layout, or the schematic with --schematic). A copy of cells/preamp.sp
        # after it would replace the extraction with the schematic.
        text = text.replace(".include cells/preamp.sp", ".include header.spice\n.include cells.spice")
    view = "model" if model else "transistors"
    return text.replace("\n.endc", f"\nwrdata step_{view}_{charge}.txt v(out)\n.endc", 1)


# ---------------------------------------------------------------
# Bench
# ---------------------------------------------------------------

def run(folder):
    folder = Path(folder).resolve()
    osdi = folder / "preamp.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "preamp.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.exists():
        raise RuntimeError(f"openvaf failed: {compiled.stdout[-400:]}{compiled.stderr[-400:]}")

    # block simulations and fit
    for deck in ("blocks_ac.sp", "blocks_dc.sp"):
        shutil.copy(ROOT / "model" / deck, folder / deck)
    shutil.copy(ROOT / "benches" / "board.sp", folder / "board.sp")
    simulate(folder, "blocks_ac.sp")
    point = fit.read_operating_point(folder / "blocks_op.txt")
    (folder / "base.spice").write_text(f".param base={point['base_v']:.9g}\n")
    simulate(folder, "blocks_dc.sp")
    params = fit.fit(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    (folder / "preamp_card.sp").write_text(fit.card(params, f"preamp_card.sp  Model card at corner {corner}"))
    print("\n".join(fit.printed_lines(params)))

    # tran case on both views
    result = {}
    for charge in CHARGES:
        for model in (False, True):
            view = "model" if model else "transistors"
            deck = f"step_{view}_{charge}.sp"
            (folder / deck).write_text(step_deck(charge, model, osdi))
            result[view, charge] = figures(simulate(folder, deck), ("gain_mv_fc", "rise_ns"))

    small, large = CHARGES
    rise, rise_model = result["transistors", small]["rise_ns"], result["model", small]["rise_ns"]
    gain, gain_model = result["transistors", small]["gain_mv_fc"], result["model", small]["gain_mv_fc"]
    knee, knee_model = result["transistors", large]["gain_mv_fc"], result["model", large]["gain_mv_fc"]
    print(f"rise_ns = {rise:.6g}")
    print(f"model_rise_ns = {rise_model:.6g}")
    print(f"rise_err_pct = {abs(rise_model - rise) / rise * 100:.4g}")
    print(f"gain_mv_fc = {gain:.6g}")
    print(f"model_gain_mv_fc = {gain_model:.6g}")
    print(f"gain_err_pct = {abs(gain_model - gain) / gain * 100:.4g}")
    print(f"gain260_mv_fc = {knee:.6g}")
    print(f"model_gain260_mv_fc = {knee_model:.6g}")
    print(f"gain260_err_pct = {abs(knee_model - knee) / knee * 100:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at one corner and compare it with the transistors.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding header.spice and cells.spice (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("bench: no run folder (set SIGNOFF_DIR or give one)", file=sys.stderr)
        return 1
    try:
        run(args.folder)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
