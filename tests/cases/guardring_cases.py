# ------------------------------------------------------------------------------
# guardring_cases.py    layouts for the guard-ring check tests
# ------------------------------------------------------------------------------

import random

import klayout.db as db

from hokvane.layout import tech
from hokvane.layout.tech import ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD

# ------------------------------------------------------------------------------
# Dimensions (dbu)
# ------------------------------------------------------------------------------

UM         = 1000               # dbu per um
RING_W     = 360                # tap Activ width
CONT_W     = 160                # contact size
CONT_PITCH = 340                # contact pitch
CONT_IN    = 100                # contact inset from inner edge
PSD_OVER   = 30                 # pSD over ptap ring
NW_OVER    = 240                # NWell over ntap ring
NW_DEV     = 310                # NWell over PMOS Activ
GATE_L     = 130                # gate length
GATE_W     = 2000               # finger Activ height
ENDCAP     = 180                # GatPoly endcap
SD         = 340                # Activ beside the gate

# ------------------------------------------------------------------------------
# Drawing helpers (coordinates in dbu)
# ------------------------------------------------------------------------------

def new_layout(name="TOP"):
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell(name)


def layer(ly, spec):
    return ly.layer(*spec)


def save(ly, path):
    ly.write(str(path))
    return str(path)


def um(v):
    return int(round(v * UM))


def _hole_region(hole):
    if isinstance(hole, db.Box):
        return db.Region(hole)
    return db.Region(db.Polygon([db.Point(*p) for p in hole]))


def ring_contacts(hole, skip_side=None):
    """Contacts along every inner edge of the ring around hole except skip_side."""
    hole_region = _hole_region(hole)
    poly = next(iter(hole_region.each()))
    pts = list(poly.each_point_hull())

    # The hole is walked clockwise, so that the ring lies left of every edge.
    if _signed_area(pts) > 0:
        pts = pts[::-1]

    boxes = []
    for i, a in enumerate(pts):
        b = pts[(i + 1) % len(pts)]
        side = _side(a, b)
        if side == skip_side:
            continue
        length = abs(b.x - a.x) + abs(b.y - a.y)
        t = CONT_IN
        while t + CONT_W <= length - CONT_IN:
            boxes.append(_contact_at(a, b, t, side))
            t += CONT_PITCH

    # drop overlapping contacts
    ring = ring_region(hole)
    kept, placed = [], db.Region()
    for box in boxes:
        r = db.Region(box)
        if not (r - ring).is_empty():
            continue
        if not (r & placed.sized(180)).is_empty():
            continue
        kept.append(box)
        placed.insert(box)
    return kept


def _signed_area(pts):
    s = 0
    for i, a in enumerate(pts):
        b = pts[(i + 1) % len(pts)]
        s += a.x * b.y - b.x * a.y
    return s


def _side(a, b):
    # side of clockwise hole edge a->b
    if a.y == b.y:
        return "top" if b.x > a.x else "bottom"
    return "left" if b.y > a.y else "right"


def _contact_at(a, b, t, side):
    if side == "top":        # walked +x, ring above
        x = a.x + t
        return db.Box(x, a.y + CONT_IN, x + CONT_W, a.y + CONT_IN + CONT_W)
    if side == "bottom":     # walked -x, ring below
        x = a.x - t
        return db.Box(x - CONT_W, a.y - CONT_IN - CONT_W, x, a.y - CONT_IN)
    if side == "left":       # walked +y, ring to the left
        y = a.y + t
        return db.Box(a.x - CONT_IN - CONT_W, y, a.x - CONT_IN, y + CONT_W)
    y = a.y - t              # walked -y, ring to the right
    return db.Box(a.x + CONT_IN, y - CONT_W, a.x + CONT_IN + CONT_W, y)


def ring_region(hole):
    h = _hole_region(hole)
    return h.sized(RING_W) - h


def draw_ring(top, hole, kind="ptap", contacts=True, metal=True, gap=None,
              no_contacts_side=None, no_metal_side=None, well=None):
    """Tap ring around hole, which is a db.Box or a rectilinear point list in dbu.

    For an ntap ring, well='ring' draws the NWell as an annulus and well='fill'
    also covers the hole. The gap box is cut out of Activ and Metal1.
    """
    ly = top.layout()
    ring = ring_region(hole)
    activ = ring - db.Region(gap) if gap is not None else ring
    top.shapes(layer(ly, ACTIV)).insert(activ)
    if metal:
        m1 = activ
        if no_metal_side is not None:
            m1 = m1 - db.Region(_side_box(hole, no_metal_side))
        top.shapes(layer(ly, METAL1)).insert(m1)
    if contacts:
        for box in ring_contacts(hole, no_contacts_side):
            if gap is None or not box.overlaps(gap):
                top.shapes(layer(ly, CONT)).insert(box)
    if kind == "ptap":
        top.shapes(layer(ly, PSD)).insert(activ.sized(PSD_OVER))
    else:
        if (well or "fill") == "fill":
            outer = _hole_region(hole).sized(RING_W + NW_OVER)
            top.shapes(layer(ly, NWELL)).insert(outer)
        else:
            top.shapes(layer(ly, NWELL)).insert(ring.sized(NW_OVER))


def _side_box(hole, side):
    """Ring stretch along one side of a box hole, short of the corners."""
    b = hole
    w = RING_W
    if side == "left":
        return db.Box(b.left - w, b.bottom, b.left, b.top)
    if side == "right":
        return db.Box(b.right, b.bottom, b.right + w, b.top)
    if side == "bottom":
        return db.Box(b.left, b.bottom - w, b.right, b.bottom)
    return db.Box(b.left, b.top, b.right, b.top + w)


def draw_finger(top, x, y, kind="nmos"):
    """Draw one MOS finger with its gate's lower-left corner at (x, y) and return the gate box.

    The caller draws the NWell of a PMOS finger.
    """
    ly = top.layout()
    act = db.Box(x - SD, y, x + GATE_L + SD, y + GATE_W)
    top.shapes(layer(ly, ACTIV)).insert(act)
    top.shapes(layer(ly, GATPOLY)).insert(db.Box(x, y - ENDCAP, x + GATE_L, y + GATE_W + ENDCAP))
    for cx in (x - SD + 70, x + GATE_L + SD - 70 - CONT_W):
        top.shapes(layer(ly, METAL1)).insert(db.Box(cx, y, cx + CONT_W, y + GATE_W))
        cy = y + 70
        while cy + CONT_W <= y + GATE_W - 70:
            top.shapes(layer(ly, CONT)).insert(db.Box(cx, cy, cx + CONT_W, cy + CONT_W))
            cy += CONT_PITCH
    if kind == "pmos":
        top.shapes(layer(ly, PSD)).insert(act.enlarged(180, 300))
    return db.Box(x, y, x + GATE_L, y + GATE_W)

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

HOLE   = db.Box(0, 0, um(6), um(6))      # 6 um square hole
GX, GY = um(2.935), um(2.0)              # gate centred in HOLE


def nmos_cell(path, ring=True, **ring_kw):
    """NMOS finger centred in a 6 um ptap ring, or in the ring given by ring_kw."""
    ly, top = new_layout("NMOS_RING")
    draw_finger(top, GX, GY, "nmos")
    if ring:
        draw_ring(top, HOLE, **ring_kw)
    return save(ly, path)


def nested_rings(path):
    """Clean NMOS cell inside a second ptap ring about 15 um from the gate."""
    ly, top = new_layout("NESTED")
    draw_finger(top, GX, GY, "nmos")
    draw_ring(top, HOLE, "ptap")
    draw_ring(top, db.Box(um(-12), um(-12), um(18), um(18)), "ptap")
    return save(ly, path)


def pmos_cell(path, ring_kind="ntap"):
    """PMOS finger centred in a 6 um ntap ring, or in a ptap ring for ring_kind='ptap'."""
    ly, top = new_layout("PMOS_RING")
    draw_finger(top, GX, GY, "pmos")
    if ring_kind == "ntap":
        draw_ring(top, HOLE, "ntap", well="fill")
    else:
        act = db.Box(GX - SD, GY, GX + GATE_L + SD, GY + GATE_W)
        top.shapes(layer(ly, NWELL)).insert(act.enlarged(NW_DEV, NW_DEV))
        draw_ring(top, HOLE, "ptap")
    return save(ly, path)


def nmos_gap(path):
    """Clean ptap ring with a 0.5 um gap in its right side."""
    gap = db.Box(HOLE.right - 10, um(2.75), HOLE.right + RING_W + 10, um(3.25))
    return nmos_cell(path, gap=gap)


def nmos_at_distance(path, d_um):
    """Gate whose top edge is d_um above the bottom side of a 30 x 25 um ptap ring.

    Every other side of the ring is farther from the gate.
    """
    ly, top = new_layout("NMOS_FAR")
    hole = db.Box(um(-15), 0, um(15), um(25))
    gate_top = um(d_um)
    draw_finger(top, -GATE_L // 2, gate_top - GATE_W, "nmos")
    draw_ring(top, hole, "ptap")
    return save(ly, path)


def two_gates(path, far_first):
    """Two NMOS fingers in a 20 x 8 um ptap ring, 3.0 um and 4.0 um from it.

    The far gate is drawn first when far_first is set.
    """
    ly, top = new_layout("TWO_GATES")
    hole = db.Box(0, 0, um(20), um(8))
    near = (um(5), um(1))
    far  = (um(14), um(2))
    for x, y in ((far, near) if far_first else (near, far)):
        draw_finger(top, x, y, "nmos")
    draw_ring(top, hole, "ptap")
    return save(ly, path)


TWO_GATES_WORST_UM = 4.0


# The L-shaped hole puts a reflex ring corner at (5, 5) um. The gate's far corner
# (8, 9) um is 5.0 um from it, nearer than any straight side (8 to 12 um).
HAND_DISTANCE_UM = 5.0
L_HOLE           = [(um(5), 0), (um(20), 0), (um(20), um(20)),
                    (0, um(20)), (0, um(5)), (um(5), um(5))]


def hand_distance(path):
    ly, top = new_layout("HAND_DISTANCE")
    draw_finger(top, um(8) - GATE_L, um(7), "nmos")
    draw_ring(top, L_HOLE, "ptap")
    return save(ly, path)


def rppd_cell(path, ring=True):
    """Kit rppd PCell (body 0..1 x 0..4 um) in a ptap ring with a 5 x 8 um hole."""
    tech.load_pcells()
    ly, top = new_layout("RPPD_RING")
    res = ly.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "4u"})
    top.insert(db.CellInstArray(res.cell_index(), db.Trans(0, 0)))
    if ring:
        draw_ring(top, db.Box(um(-2), um(-2), um(3), um(6)), "ptap")
    return save(ly, path)


def no_device(path):
    """Lone ptap ring with no gate or rppd body."""
    ly, top = new_layout("RING_ONLY")
    draw_ring(top, HOLE, "ptap")
    return save(ly, path)


def empty_top(path):
    ly, top = new_layout("EMPTY")
    return save(ly, path)


def two_tops(path):
    ly, top = new_layout("TOP_A")
    draw_finger(top, GX, GY, "nmos")
    other = ly.create_cell("TOP_B")
    draw_ring(other, HOLE, "ptap")
    return save(ly, path)


def garbled(path):
    """4 KiB of random bytes from a fixed seed."""
    with open(path, "wb") as f:
        f.write(random.Random(20240611).randbytes(4096))
    return str(path)
