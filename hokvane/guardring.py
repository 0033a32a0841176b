# ------------------------------------------------------------------------------
# guardring.py    guard-ring check of generated layouts
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np
import klayout.db as db

from hokvane.layout.tech import (
    ACTIV, CONT, GATPOLY, METAL1, NSD, NWELL, POLYRES, PSD, SALBLOCK,
)

# ------------------------------------------------------------------------------
# Limits and names
# ------------------------------------------------------------------------------

DEFAULT_DISTANCE_UM = 10.0
CONTACT_REACH_UM    = 1.0     # loop point to nearest Cont
SAMPLE_STEP_UM      = 0.05    # device sample grid
CIRCLE_SIDES        = 64      # contact-reach disk polygon

RING_OF = {"nmos": "ptap", "pmos": "ntap", "rppd": "ptap"}
WHAT    = {"nmos": "nmos gate", "pmos": "pmos gate", "rppd": "rppd body"}
OTHER   = {"ptap": "ntap", "ntap": "ptap"}
ARTICLE = {"ptap": "a ptap", "ntap": "an ntap"}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Device:
    kind: str                     # nmos, pmos or rppd
    x: float                      # centre in um
    y: float
    ring: str                     # ptap or ntap needed
    distance: float | None        # um to nearest usable ring
    wrong_ring: bool = False      # enclosed by other type only
    ok: bool = False


@dataclass
class Result:
    path: str
    distance_um: float
    cell: str | None = None
    error: str | None = None      # reason the check cannot run
    devices: list = field(default_factory=list)
    findings: list = field(default_factory=list)   # FAIL line per device
    lines: list = field(default_factory=list)      # printed lines

    @property
    def ran(self):
        return self.error is None

    @property
    def passed(self):
        return self.error is None and not self.findings

    @property
    def exit_code(self):
        if self.error is not None:
            return 2
        return 1 if self.findings else 0

    @property
    def worst_distance(self):
        measured = [d.distance for d in self.devices if d.distance is not None]
        return max(measured) if measured else None

    @property
    def gates(self):
        return sum(1 for d in self.devices if d.kind in ("nmos", "pmos"))

    @property
    def bodies(self):
        return sum(1 for d in self.devices if d.kind == "rppd")


class CantRun(Exception):
    pass

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _read(path):
    if not os.path.exists(path):
        raise CantRun("no such file")
    if not os.path.isfile(path):
        raise CantRun("not a regular file")
    layout = db.Layout()

    # Every exception is caught, because klayout raises RuntimeError on a garbled stream.
    try:
        layout.read(path)
    except Exception as exc:
        reason = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise CantRun(f"unreadable GDS ({reason})")

    tops = layout.top_cells()
    if not tops:
        raise CantRun("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise CantRun(f"{len(tops)} top cells ({names}), expected exactly one")
    top = tops[0]
    if top.bbox().empty():
        raise CantRun(f"top cell {top.name} has no shapes")
    return layout, top


def _flat(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

@dataclass
class Loop:
    ring: str                     # ptap or ntap
    holes: list                   # (hole, bbox, edges in dbu)


def _usable_loops(taps, cont, reach_dbu, ring):
    """Closed tap and Metal1 loops that are contacted within reach all round."""
    r = reach_dbu / math.cos(math.pi / CIRCLE_SIDES)   # polygon circumscribes the disk
    r = int(math.ceil(r))
    disk = db.Polygon.ellipse(db.Box(-r, -r, r, r), CIRCLE_SIDES)

    loops = []
    for poly in taps.each():
        if poly.holes() == 0:
            continue
        loop = db.Region(poly)
        on_loop = cont & loop
        if on_loop.is_empty():
            continue
        covered = on_loop.minkowski_sum(disk)
        if not (loop - covered).is_empty():
            continue

        holes = []
        for i in range(poly.holes()):
            hole = db.Polygon(list(poly.each_point_hole(i)))
            edges = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in hole.each_edge()],
                             dtype=float)
            holes.append((hole, hole.bbox(), edges))
        loops.append(Loop(ring, holes))
    return loops


def _samples(poly, step_dbu):
    """Grid points of poly, plus its right and top edges and vertices (dbu)."""
    box = poly.bbox()
    xs = np.unique(np.append(np.arange(box.left, box.right, step_dbu), box.right))
    ys = np.unique(np.append(np.arange(box.bottom, box.top, step_dbu), box.top))
    gx, gy = np.meshgrid(xs, ys)
    pts = np.column_stack([gx.ravel(), gy.ravel()])
    if not poly.is_box():
        keep = [poly.inside(db.Point(int(x), int(y))) for x, y in pts]
        pts = pts[np.array(keep, dtype=bool)] if len(pts) else pts
    corners = np.array([[p.x, p.y] for p in poly.each_point_hull()], dtype=float)
    return np.vstack([pts.astype(float), corners])


def _farthest(points, edges):
    """Largest Euclidean distance from a point to its nearest edge."""
    worst = 0.0
    ax, ay, bx, by = (edges[:, i][None, :] for i in range(4))
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    length2[length2 == 0] = 1.0
    for chunk in range(0, len(points), 4096):
        p = points[chunk:chunk + 4096]
        px, py = p[:, 0:1], p[:, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        ex, ey = ax + t * dx - px, ay + t * dy - py
        nearest = np.sqrt(ex * ex + ey * ey).min(axis=1)
        worst = max(worst, float(nearest.max()))
    return worst


def _enclosing(poly, loops):
    """Edges of every loop hole that holds poly wholly inside."""
    found = []
    box = poly.bbox()
    shape = db.Region(poly)
    for loop in loops:
        for hole, hbox, edges in loop.holes:
            if not hbox.contains(box.p1) or not hbox.contains(box.p2):
                continue
            if (shape - db.Region(hole)).is_empty():
                found.append(edges)
    return found

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def _fmt(value):
    return f"{value:.3f}"


def _limit(value):
    return f"{value:g}"


def check_layout(path, distance_um=DEFAULT_DISTANCE_UM):
    """Check one GDS file and return a Result, also for a bad file."""
    result = Result(path=str(path), distance_um=float(distance_um))
    try:
        layout, top = _read(str(path))
    except CantRun as exc:
        result.error = str(exc)
        result.lines.append(f"ERROR {path}: {exc}")
        return result
    result.cell = top.name
    dbu = layout.dbu

    # flat layers
    activ    = _flat(layout, top, ACTIV)
    gatpoly  = _flat(layout, top, GATPOLY)
    cont     = _flat(layout, top, CONT)
    nsd      = _flat(layout, top, NSD)
    metal1   = _flat(layout, top, METAL1)
    psd      = _flat(layout, top, PSD)
    salblock = _flat(layout, top, SALBLOCK)
    nwell    = _flat(layout, top, NWELL)
    polyres  = _flat(layout, top, POLYRES)

    # devices
    gate  = activ & gatpoly
    nmos  = gate - nwell
    pmos  = gate & nwell

    # The rppd body is taken from PolyRes as the kit's DRC deck does, because the kit's
    # rppd PCell draws GatPoly only on the contact heads, which lie outside PolyRes.
    rppd  = ((gatpoly | polyres) & polyres & psd & salblock) - nsd

    # usable tap loops
    ptap  = ((activ & psd) - nwell) - gatpoly
    ntap  = ((activ & nwell) - psd) - gatpoly
    reach = CONTACT_REACH_UM / dbu
    loops = {
        "ptap": _usable_loops((ptap & metal1).merged(), cont, reach, "ptap"),
        "ntap": _usable_loops((ntap & metal1).merged(), cont, reach, "ntap"),
    }

    # each device against its ring
    step  = max(1, int(round(SAMPLE_STEP_UM / dbu)))
    limit = float(distance_um)
    for kind, region in (("nmos", nmos), ("pmos", pmos), ("rppd", rppd)):
        polys = sorted(region.each(), key=lambda p: (p.bbox().center().y, p.bbox().center().x))
        for poly in polys:
            c = poly.bbox().center()
            need = RING_OF[kind]
            device = Device(kind, c.x * dbu, c.y * dbu, need, None)
            holes = _enclosing(poly, loops[need])
            if holes:
                # The distance is that of the worst sampled point, taken to the nearest loop.
                points = _samples(poly, step)
                device.distance = min(_farthest(points, e) for e in holes) * dbu
            else:
                device.wrong_ring = bool(_enclosing(poly, loops[OTHER[need]]))
            result.devices.append(device)

            where = f"{WHAT[kind]} at ({device.x:.2f}, {device.y:.2f}) um"
            if device.distance is None:
                line = f"FAIL {top.name}: {where} has no closed {need} ring"
                if device.wrong_ring:
                    line += f" (only {ARTICLE[OTHER[need]]} ring encloses it)"
            elif device.distance > limit + 1e-9:
                line = (f"FAIL {top.name}: {where} is {_fmt(device.distance)} um "
                        f"from its {need} ring, beyond {_limit(limit)} um")
            else:
                device.ok = True
                continue
            result.findings.append(line)

    # summary line
    result.lines.extend(result.findings)
    if not result.devices:
        result.lines.append(f"PASS {top.name}: no gate or rppd body, nothing to enclose")
    elif not result.findings:
        result.lines.append(
            f"PASS {top.name}: {result.gates} gates and {result.bodies} rppd bodies "
            f"enclosed, worst distance {_fmt(result.worst_distance)} um")
    else:
        result.lines.append(
            f"FAIL {top.name}: {len(result.findings)} of {len(result.devices)} gates and "
            f"rppd bodies not enclosed within {_limit(limit)} um")
    return result

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _distance(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"distance must be a positive number of um: {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hokvane.guardring",
        description="Fails when a MOS gate or rppd body is not enclosed by a closed, "
                    "contacted, Metal1-strapped tap ring of the right type within a distance.",
        epilog="Each GDS must hold exactly one top cell, which is read flat. The exit status "
               "is 0 when every file passes, 1 when a gate or rppd body fails and 2 when a "
               "file cannot be checked.")
    parser.add_argument("--distance", type=_distance, default=DEFAULT_DISTANCE_UM,
                        metavar="UM", help="largest gate-to-ring distance in um (default 10.0)")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    args = parser.parse_args(argv)

    code = 0
    for path in args.gds:
        result = check_layout(path, args.distance)
        for line in result.lines:
            print(line)
        code = max(code, result.exit_code)
    sys.stdout.flush()
    return code


if __name__ == "__main__":
    sys.exit(main())
