# ------------------------------------------------------------------------------
# run.py    Volterra model on the files of the sweep deck
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hokvane.values import NUMBER
from hokvane.values import read_values as read_named_values
from hokvane.volterra import ModelError
from hokvane.volterra.device import fit
from hokvane.volterra.kernels import RS, Admittances, Half, Network, two_tone

# ------------------------------------------------------------------------------
# Files, devices and limits
# ------------------------------------------------------------------------------

SETUP = "volterra_setup.txt"
SETUP_KEYS = ["frf", "spacing", "ibcs_ref", "bias_points", "half_window", "grid_step",
              "perturb", "delta_vt"]
OP_KEYS = ["vdd_v", "ibcs_a", "vbcs", "vbcg", "v0", "v1", "vg2", "vg3", "vgm", "vbp", "shift",
           "id_m1", "gm_m1", "gmb_m1", "gds_m1", "gm_m2", "gds_m2", "gm_m3", "gds_m3", "gds_mp"]
AC_NODES = ["v0", "v1", "g2", "g3", "gm"]
EVEN_NODES = ["vg"] + AC_NODES

# perturbed devices of half P and the bias cell, in the deck's order
DEVICES = {
    "m1":  "nmos",      # CG device
    "m2":  "nmos",      # CS device from V0
    "m3":  "nmos",      # CS device from V1
    "mp":  "pmos",      # current source at GM
    "mn1": "nmos",      # CG replica in hk_bias
    "mn2": "nmos",      # CS replica in hk_bias
    "mn3": "nmos",      # NMOS mirror to the MP replica
    "mp1": "pmos",      # MP replica in hk_bias
}

MIN_BIAS_POINTS = 5          # a best bias needs neighbours on both sides
FIT_TOLERANCE   = 0.01       # fitted gm and gds against the simulator's, relative
EVEN_V0_LIMIT   = 1e-3       # V0 against V1 under the common-mode drive
HALF_EMF        = 1 / math.sqrt(2)   # EMF of one half for 1 V at the port, through the balun
MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_values(path, keys):
    return read_named_values(path, keys, ModelError)


def read_table(path, columns):
    """Rows that wrdata wrote, with a header line before each block; a complex vector has two columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    rows, header = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not any(NUMBER.match(field) for field in fields):
            header = fields
            continue
        if header is None:
            raise ModelError(f"{path}:{number}: data before a header")
        if len(fields) != len(header) or not all(NUMBER.match(field) for field in fields):
            raise ModelError(f"{path}:{number}: expected {len(header)} numbers, got {line.strip()!r}")
        rows.append((header, [float(field) for field in fields]))
    if not rows:
        raise ModelError(f"{path}: no data")

    table = {}
    for name in columns:
        values = []
        for header, row in rows:
            where = [index for index, title in enumerate(header) if title == name]
            if len(where) == 1:
                values.append(row[where[0]])
            elif len(where) == 2:
                values.append(complex(row[where[0]], row[where[1]]))
            else:
                raise ModelError(f"{path}: no column {name}")
        table[name] = np.array(values)
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: non-finite value in {name}")
    return table


def grid_points(setup):
    return 2 * round(setup["half_window"] / setup["grid_step"]) + 1


def read_sweep(path, setup):
    """A full grid of drain currents, as many points on each axis as the setup asks."""
    table = read_table(path, ["vx", "vy", "idrain"])
    points = grid_points(setup)
    for axis in ("vx", "vy"):
        # counted from the least value, so that a grid on odd half-steps does not
        # fold pairs of points together when rounded
        offsets = (table[axis] - table[axis].min()) / setup["grid_step"]
        distinct = np.unique(np.round(offsets).astype(int))
        if distinct.size != points:
            raise ModelError(f"{path}: {distinct.size} values of {axis}, expected {points}")
    if table["idrain"].size != points * points:
        raise ModelError(f"{path}: {table['idrain'].size} points, expected {points} x {points}")
    return table

# ------------------------------------------------------------------------------
# Model of one set
# ------------------------------------------------------------------------------

@dataclass
class Point:
    tag: str
    op: dict
    half: Half
    figures: dict


def device_fit(folder, setup, tag, name, centre):
    sweep = read_sweep(Path(folder) / f"volterra_{name}_{tag}.txt", setup)
    x, y = sweep["vx"] - centre[0], sweep["vy"] - centre[1]
    if name == "m1":
        # M1 in V0 and VDS, as the kernels of the CG stage take it
        y = sweep["vy"] - sweep["vx"] - (centre[1] - centre[0])
    try:
        return fit(x, y, sweep["idrain"])
    except ModelError as error:
        raise ModelError(f"volterra_{name}_{tag}.txt: {error}") from None


def check_fit(tag, name, fitted, simulated):
    for label, value, reference in zip(("gm", "gds"), fitted, simulated):
        if not abs(value - reference) <= FIT_TOLERANCE * abs(reference):
            raise ModelError(f"{tag}: fitted {label} of {name} is {value:.6g} S, the operating "
                             f"point gives {reference:.6g} S")


def network_from_ac(folder, op, tag, devices):
    """Admittances around the devices, from the small-signal response of the core.

    The differential set comes from 1 V at the port. The common-mode set comes
    from a current into the CG gate bias, which moves the drain current of M1
    in both halves at once while the balun holds V0, as a second-order current
    of M1 does.
    """
    m1, m2, m3, mp = (devices[name] for name in ("m1", "m2", "m3", "mp"))
    a_m1, b_m1 = m1[1, 0] - m1[0, 1], m1[0, 1]
    output_conductance = m2[0, 1] + m3[0, 1] + mp[0, 1]
    ys = 1 / RS

    table = read_table(Path(folder) / f"volterra_ac_{tag}.txt", ["frequency"] + AC_NODES)
    values = {}
    for index, frequency in enumerate(table["frequency"].real):
        a1 = table["v0"][index] / HALF_EMF
        b1 = table["v1"][index] / HALF_EMF
        k1 = table["gm"][index] / HALF_EMF
        t2 = table["g2"][index] / table["v0"][index]
        t3 = table["g3"][index] / table["v1"][index]
        y1 = -(a_m1 * a1 + b_m1 * b1) / b1
        y0 = (ys * (1 - a1) + a_m1 * a1 + b_m1 * b1) / a1
        yl = -(m2[1, 0] * t2 * a1 + m3[1, 0] * t3 * b1) / k1 - output_conductance
        values[float(frequency)] = Admittances(y0, y1, yl, t2, t3)

    table = read_table(Path(folder) / f"volterra_acc_{tag}.txt", ["frequency"] + EVEN_NODES)
    even = {}
    for index, frequency in enumerate(table["frequency"].real):
        v0, v1, gm = table["v0"][index], table["v1"][index], table["gm"][index]
        # A threshold moved in half P alone unbalances the halves, and V0 then
        # moves by about 1e-4 of V1. The model drops that A2, which is under 2 %
        # of the path through X2 at the limit.
        if not abs(v0) <= EVEN_V0_LIMIT * abs(v1):
            raise ModelError(f"{tag}: V0 moves by {abs(v0):.3g} V against {abs(v1):.3g} V at V1 "
                             f"under a common-mode drive at {frequency:.6g} Hz")
        drain = op["gm_m1"] * table["vg"][index] + a_m1 * v0 + b_m1 * v1
        x2 = table["g2"][index] / v1
        t3 = table["g3"][index] / v1
        yl = -(m2[1, 0] * x2 * v1 + m3[1, 0] * t3 * v1) / gm - output_conductance
        even[float(frequency)] = Admittances(0.0, -drain / v1, yl, 0.0, t3, x2)
    return Network(values, rs=RS, even_source=0.0, even_values=even)


def model_point(folder, setup, tag):
    op = read_values(Path(folder) / f"volterra_op_{tag}.txt", OP_KEYS)
    devices = {
        "m1": device_fit(folder, setup, tag, "m1", (op["v0"], op["v1"])),
        "m2": device_fit(folder, setup, tag, "m2", (op["vg2"], op["vgm"])),
        "m3": device_fit(folder, setup, tag, "m3", (op["vg3"], op["vgm"])),
        "mp": device_fit(folder, setup, tag, "mp", (op["vbp"], op["vgm"])),
    }
    check_fit(tag, "M1", (-devices["m1"][1, 0], devices["m1"][0, 1]),
              (op["gm_m1"] + op["gmb_m1"], op["gds_m1"]))
    check_fit(tag, "M2", (devices["m2"][1, 0], devices["m2"][0, 1]), (op["gm_m2"], op["gds_m2"]))
    check_fit(tag, "M3", (devices["m3"][1, 0], devices["m3"][0, 1]), (op["gm_m3"], op["gds_m3"]))
    check_fit(tag, "MP", (devices["mp"][0, 1],), (op["gds_mp"],))

    half = Half(network=network_from_ac(folder, op, tag, devices), **devices)
    tone1, tone2 = setup["frf"], setup["frf"] + setup["spacing"]
    figures = two_tone(half, tone1, tone2)
    kernels = figures.pop("kernels")

    # the kernels must give back the response that the core simulated
    table = read_table(Path(folder) / f"volterra_ac_{tag}.txt", ["frequency"] + AC_NODES)
    for index, frequency in enumerate(table["frequency"].real):
        node = kernels.first(float(frequency))
        simulated = table["gm"][index] / HALF_EMF
        if not abs(node.k - simulated) <= 1e-6 * abs(simulated):
            raise ModelError(f"{tag}: K1 at {frequency:.6g} Hz is {node.k:.6g}, the core "
                             f"gives {simulated:.6g}")
    return Point(tag, op, half, figures)

# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def best_bias(points):
    """Gate bias and IIP3 at the best of (vbcs, iip3_dbm) points, refined by a parabola."""
    points = sorted(points)
    if len(points) < MIN_BIAS_POINTS:
        raise ModelError(f"{len(points)} bias points, at least {MIN_BIAS_POINTS} needed")
    biases = [bias for bias, _ in points]
    if len(set(biases)) != len(biases):
        raise ModelError("two bias points at the same gate voltage")
    best = max(range(len(points)), key=lambda index: points[index][1])
    if best in (0, len(points) - 1):
        raise ModelError(f"best IIP3 at the edge of the sweep ({points[best][0]:.4f} V)")
    (x0, y0), (x1, y1), (x2, y2) = points[best - 1:best + 2]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    c = (x1 * x2 * (x1 - x2) * y0 + x2 * x0 * (x2 - x0) * y1 + x0 * x1 * (x0 - x1) * y2) / denominator
    vertex = -b / (2 * a)
    return vertex, c - b * b / (4 * a)


def pelgrom_sigma(kind, width, length, pdk_root=None):
    """Threshold sigma of one device, from the kit's mismatch library."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's mismatch library cannot be read")
    path = Path(root) / MISMATCH_LIBRARY
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    name = f"sg13g2_lv_{kind}_delvto_mm"
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", path.read_text(), re.M)
    if not found or not NUMBER.match(found.group(1)):
        raise ModelError(f"{path}: no {name}")
    return float(found.group(1)) / math.sqrt(width * length * 1e12)


def study(folder):
    folder = Path(folder)
    setup = read_values(folder / SETUP, SETUP_KEYS)
    nominal = model_point(folder, setup, "nominal")
    figures = {
        "vbcs_v":               nominal.op["vbcs"],
        "vgm_v":                nominal.op["vgm"],
        "iip3_model_dbm":       nominal.figures["iip3_dbm"],
        "iip3_model_lower_dbm": nominal.figures["iip3_lower_dbm"],
        "iip3_model_upper_dbm": nominal.figures["iip3_upper_dbm"],
    }
    sweep = [model_point(folder, setup, f"bias{index}") for index in range(int(setup["bias_points"]))]
    if sweep:
        vbcs, iip3 = best_bias([(point.op["vbcs"], point.figures["iip3_dbm"]) for point in sweep])
        figures["best_vbcs_v"] = vbcs
        figures["best_iip3_model_dbm"] = iip3

    shifts = {}
    if setup["perturb"]:
        sizes = read_values(folder / SETUP, [f"{side}_{name}" for name in DEVICES for side in "wl"])
        for name, kind in DEVICES.items():
            plus = model_point(folder, setup, f"{name}_plus")
            minus = model_point(folder, setup, f"{name}_minus")
            sigma = pelgrom_sigma(kind, sizes[f"w_{name}"], sizes[f"l_{name}"])
            slope = (plus.figures["iip3_dbm"] - minus.figures["iip3_dbm"]) / (2 * setup["delta_vt"])
            shifts[name] = (sigma, slope * sigma, plus, minus)
            figures[f"sigma_{name}_mv"] = sigma * 1e3
            figures[f"iip3_shift_{name}_db"] = slope * sigma
    return figures, nominal, sweep, shifts

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def coefficient_lines(point):
    lines = ["device  c10          c01          c20          c11          c02"
             "          c30          c21          c12          c03"]
    for name in ("m1", "m2", "m3", "mp"):
        device = getattr(point.half, name)
        values = [device[j, k] for j, k in
                  ((1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3))]
        lines.append(f"{name:<7} " + " ".join(f"{value:12.5g}" for value in values))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.volterra",
        description="IIP3 of the transconductor half from the Volterra sweep deck's files")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default $SIGNOFF_DIR)")
    parser.add_argument("--table", action="store_true",
                        help="also write volterra_model.txt with coefficients and the bias sweep")
    args = parser.parse_args(argv)
    if not args.folder:
        print("volterra: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, nominal, sweep, shifts = study(args.folder)
    except (ModelError, OSError, UnicodeDecodeError, np.linalg.LinAlgError) as error:
        print(f"volterra: {error}", file=sys.stderr)
        return 1

    if args.table:
        lines = [f"# coefficients at the present bias, {args.folder}"] + coefficient_lines(nominal)
        lines += ["", "ibcs_ua  vbcs_v   vgm_v    iip3_model_dbm"]
        lines += [f"{point.op['ibcs_a'] * 1e6:7.2f}  {point.op['vbcs']:.4f}  {point.op['vgm']:.4f}  "
                  f"{point.figures['iip3_dbm']:8.3f}" for point in sweep]
        if shifts:
            lines += ["", "device  sigma_mv  iip3_plus_dbm  iip3_minus_dbm  shift_per_sigma_db"]
            lines += [f"{name:<7} {sigma * 1e3:8.3f}  {plus.figures['iip3_dbm']:13.3f}  "
                      f"{minus.figures['iip3_dbm']:14.3f}  {shift:18.3f}"
                      for name, (sigma, shift, plus, minus) in shifts.items()]
        Path(args.folder, "volterra_model.txt").write_text("\n".join(lines) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
