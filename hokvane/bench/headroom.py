# ------------------------------------------------------------------------------
# headroom.py    VDS over VDSAT of every biased device, from the operating point
# ------------------------------------------------------------------------------

# PSP prints vds and vdss in the device's own polarity, so for a PMOS device
# they are VSD and VSDSAT.

import argparse
import math
import os
import sys
from pathlib import Path

from hokvane.values import read_values

FILE   = "oppoint_headroom.txt"
AIM_MV = 50.0

# device name in the file -> where it is
DEVICES = {
    "m1_p":  "hk_gm_half x1, M1",
    "m2_p":  "hk_gm_half x1, M2",
    "m3_p":  "hk_gm_half x1, M3",
    "mp_p":  "hk_gm_half x1, MP",
    "m1_n":  "hk_gm_half x2, M1",
    "m2_n":  "hk_gm_half x2, M2",
    "m3_n":  "hk_gm_half x2, M3",
    "mp_n":  "hk_gm_half x2, MP",
    "mn1":   "hk_bias, MN1",
    "mn2":   "hk_bias, MN2",
    "mn3":   "hk_bias, MN3",
    "mp1":   "hk_bias, MP1",
}

# MN3's printed parameters, for the hand figure of its VDSAT
HAND_KEYS = ["temp_c", "ids_mn3", "gm_mn3", "vgt_mn3"]

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


class HeadroomError(Exception):
    pass

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def keys():
    names = []
    for device in DEVICES:
        names += [f"vds_{device}", f"vdss_{device}"]
    return names + HAND_KEYS


def read(path):
    return read_values(path, keys(), HeadroomError, absent="no operating-point file")


def headroom_mv(values):
    """VDS - VDSAT of each device in mV, in the order of DEVICES."""
    return {device: 1e3 * (values[f"vds_{device}"] - values[f"vdss_{device}"])
            for device in DEVICES}


def least(headrooms):
    """Device of the least headroom and its value; the first of equals."""
    if not headrooms:
        raise HeadroomError("no device to compare")
    device = min(headrooms, key=lambda name: headrooms[name])
    return device, headrooms[device]


def hand_vdsat(vgt, gm, ids, temp_c):
    """VDSAT from the EKV model, 2 Ut sqrt(IC + 1/4) + 3 Ut.

    The slope factor n and the inversion coefficient IC are the pair that
    gives both the printed gm/ID, (1/(n Ut)) 2/(1 + sqrt(1 + 4 IC)), and the
    printed overdrive vgt, IC = ln^2(1 + exp(vgt/(2 n Ut))).
    """
    if ids <= 0 or gm <= 0:
        raise HeadroomError(f"hand VDSAT needs positive ids and gm, got {ids} and {gm}")
    ut = BOLTZMANN * (temp_c + 273.15) / CHARGE
    target = gm * ut / ids

    def inversion(n):
        return math.log1p(math.exp(vgt / (2 * n * ut))) ** 2

    def error(n):
        return 2 / (n * (1 + math.sqrt(1 + 4 * inversion(n)))) - target

    low, high = 1.0, 3.0
    if error(low) * error(high) > 0:
        raise HeadroomError(f"no slope factor from 1 to 3 fits gm/ID = {gm / ids:.4g} /V")
    for _ in range(60):
        middle = (low + high) / 2
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    coefficient = inversion((low + high) / 2)
    return 2 * ut * math.sqrt(coefficient + 0.25) + 3 * ut


def figures(values):
    rooms = headroom_mv(values)
    out = {f"headroom_{device}_mv": value for device, value in rooms.items()}
    _, out["headroom_least_mv"] = least(rooms)
    return out


def hand(values):
    """MN3's printed VDSAT and the hand figure, both in mV."""
    printed = 1e3 * values["vdss_mn3"]
    figure = 1e3 * hand_vdsat(values["vgt_mn3"], values["gm_mn3"], values["ids_mn3"],
                              values["temp_c"])
    return printed, figure

# ------------------------------------------------------------------------------
# Table of a sim run
# ------------------------------------------------------------------------------

def corner_files(folder):
    """Corner name -> headroom file, for each run folder of the oppoint bench."""
    base = Path(folder) / "spec" / "oppoint"
    if not base.is_dir():
        raise HeadroomError(f"{base}: no oppoint runs")
    runs = sorted(path for path in base.iterdir() if path.is_dir())
    if not runs:
        raise HeadroomError(f"{base}: no oppoint runs")
    return {run.name: run / FILE for run in runs}


def table(folder, aim_mv=AIM_MV):
    """Lines of the table, and the corners whose least is under the aim."""
    files = corner_files(folder)
    rows = {corner: headroom_mv(read(path)) for corner, path in files.items()}
    corners = list(rows)
    width = max(len(corner) for corner in corners)
    lines = ["device".ljust(8) + "  " + "  ".join(c.rjust(width) for c in corners)]
    for device in DEVICES:
        cells = "  ".join(f"{rows[c][device]:{width}.1f}" for c in corners)
        lines.append(device.ljust(8) + "  " + cells)
    under = []
    lines.append("")
    for corner in corners:
        device, value = least(rows[corner])
        note = ""
        if value < aim_mv:
            note = f"  under the aim of {aim_mv:g} mV"
            under.append(corner)
        lines.append(f"least at {corner}: {value:.1f} mV, {device} ({DEVICES[device]}){note}")
    worst_corner = min(corners, key=lambda c: least(rows[c])[1])
    device, value = least(rows[worst_corner])
    lines.append(f"least of all: {value:.1f} mV, {device} at {worst_corner}")
    return lines, under

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.bench.headroom",
        description="VDS over VDSAT of every biased device of the core",
        epilog="--table exits 1 when the least headroom of a corner is under the aim of "
               f"{AIM_MV:g} mV; every mode exits 2 on a missing or garbled file")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default $SIGNOFF_DIR)")
    parser.add_argument("--table", metavar="DIR",
                        help="output folder of a signoff sim run of the oppoint bench")
    parser.add_argument("--hand", metavar="FOLDER",
                        help="run folder of one corner: MN3's VDSAT by hand")
    args = parser.parse_args(argv)

    try:
        if args.table:
            lines, under = table(args.table)
            print("\n".join(lines))
            return 1 if under else 0
        if args.hand:
            printed, figure = hand(read(Path(args.hand) / FILE))
            print(f"vdsat_mn3_mv = {printed:.6g}")
            print(f"vdsat_mn3_hand_mv = {figure:.6g}")
            print(f"hand_over_printed = {figure / printed:.6g}")
            return 0
        if not args.folder:
            print("headroom: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        values = read(Path(args.folder) / FILE)
        out = figures(values)
    except (HeadroomError, OSError, UnicodeDecodeError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    device, value = least(headroom_mv(values))
    print(f"least headroom: {device} ({DEVICES[device]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
