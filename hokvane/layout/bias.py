# ------------------------------------------------------------------------------
# bias.py    replicas, mirror, divider and bypasses of the core
# ------------------------------------------------------------------------------

import klayout.db as db

from . import cmim, draw, guard, rppd, tech
from .array import ArraySpec, Device, draw_array
from .cells import MP_LENGTH, ring_port


def _replicas(cell, kind, units, devices, length=tech.GATE_L):
    """One row of diode-connected replicas in their ring."""
    supply = "VSS" if kind == "nmos" else "VDD"
    spec = ArraySpec(kind=kind, rows=[units], devices=devices, source=supply,
                     ring_net=supply, length=length)
    result = draw_array(cell, spec)
    ring_port(cell, result, supply)
    return result


def cg_replica_array(cell):
    """CG replica, six fingers, diode-connected at VBCG."""
    return _replicas(cell, "nmos", ["G", "G", "G"], {"G": Device(gate="VBCG", drain="VBCG")})


def cs_replica_array(cell):
    """CS replica and the NMOS half of the mirror, ratioed 8:2 on VBCS.

    The mirror sinks a quarter of IBCS from the MP replica.
    """
    devices = {
        "A": Device(gate="VBCS", drain="VBCS"),
        "B": Device(gate="VBCS", drain="VBP"),
    }
    return _replicas(cell, "nmos", ["A", "A", "B", "A", "A"], devices)


def mp_replica_array(cell):
    """MP replica, four fingers of L = 0.5 um, diode-connected at VBP."""
    return _replicas(cell, "pmos", ["P", "P"], {"P": Device(gate="VBP", drain="VBP")},
                     length=MP_LENGTH)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

BUS_WIDTH  = 1000
BUS_PITCH  = 2000
CAP_GAP    = 2000
DEVICE_GAP = 2000
PAD_HEIGHT = 2000

# bus order from the bottom, under the bypass row
BUSES = ("VSS", "VBCG", "VBCS", "VBP", "VCM", "VDD")

# bypasses: top plate on the bias net, bottom plate on its supply
BYPASSES = (("VBCG", "VSS"), ("VBP", "VDD"), ("VCM", "VSS"))

METALS = (tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5)
VIAS = (tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4)


def cuts(cell, layer, box):
    """Via array in a box with V*.b1 spacing and end-cap enclosure."""
    count = draw.cut_array(cell, layer, *box, tech.VIA_SIZE, tech.VIA_ARRAY_SPACE,
                           tech.VIA_ENC_END)
    if count == 0:
        raise ValueError(f"no via fits in {box}")
    return count


def stack(cell, box, low, high):
    """Metal pads and vias from metal level low up to level high (1 to 5)."""
    for level in range(low, high + 1):
        draw.box(cell, METALS[level - 1], *box)
    for level in range(low, high):
        cuts(cell, VIAS[level - 1], box)


def port_boxes(child):
    """Pin boxes of a cell by label, on any metal."""
    layout = child.layout()
    boxes = {}
    for metal, (pin, text) in tech.PIN_LAYERS.items():
        pins = [shape.box for shape in child.shapes(layout.layer(*pin)).each() if shape.is_box()]
        for shape in child.shapes(layout.layer(*text)).each():
            point = shape.text.trans.disp
            for box in pins:
                if box.contains(db.Point(point.x, point.y)):
                    boxes.setdefault(shape.text.string, []).append((metal, box))
    return boxes


def bus_y(net, base):
    return base + BUSES.index(net) * BUS_PITCH


def rise(cell, x0, x1, y0, net, base):
    """Metal3 column from y0 up to the bus of net, with Via3 onto it."""
    y = bus_y(net, base)
    draw.box(cell, tech.METAL3, x0, min(y0, y), x1, max(y0, y + BUS_WIDTH))
    cuts(cell, tech.VIA3, (x0, y, x1, y + BUS_WIDTH))


def ring_tap(cell, ring_box, net, base):
    """Stack on the ring's left side up to Metal3, then a column to the bus."""
    x0 = ring_box[0]
    x1 = x0 + guard.RING_WIDTH
    top = ring_box[3]
    stack(cell, (x0, top - 1200, x1, top - guard.RING_WIDTH), 1, 3)
    rise(cell, x0, x1, top - 1200, net, base)


def place_array(cell, drawer, x, y):
    layout = cell.layout()
    child = layout.create_cell(f"{cell.name}_{drawer.__name__}")
    result = drawer(child)
    shift = draw.place(cell, child, x, y)
    layout.delete_cell(child.cell_index())
    ring = result.inner
    ring_box = db.Box(ring[0] - guard.RING_WIDTH, ring[1] - guard.RING_WIDTH,
                      ring[2] + guard.RING_WIDTH, ring[3] + guard.RING_WIDTH).transformed(shift)
    spines = {net: db.Box(*box).transformed(shift) for net, box in result.spines.items()}
    return result, ring_box, spines


def plate_drop(cell, plate, cap_top, x0, net, base):
    """Top plate down to its bus: TopMetal1 strap, TopVia1, Metal5 pad, Via4, Via3."""
    width = 3000
    pad = (x0, cap_top + 600, x0 + width, cap_top + 600 + PAD_HEIGHT)
    draw.box(cell, tech.TOPMETAL1, x0, plate.top - 2000, x0 + width, pad[3])
    draw.box(cell, tech.METAL5, *pad)
    inner = (pad[0] + tech.TOPVIA_TM1_ENC, pad[1] + tech.TOPVIA_TM1_ENC,
             pad[2] - tech.TOPVIA_TM1_ENC, pad[3] - tech.TOPVIA_TM1_ENC)
    if not draw.cut_array(cell, tech.TOPVIA1, *inner, tech.TOPVIA_SIZE, tech.TOPVIA_SPACE, 0):
        raise ValueError("no TopVia1 fits in the plate pad")
    stack(cell, pad, 3, 5)
    rise(cell, pad[0], pad[2], pad[1], net, base)


# ------------------------------------------------------------------------------
# hk_bias
# ------------------------------------------------------------------------------

def hk_bias(layout, name="hk_bias"):
    """Replicas, mirror, common-mode divider and three bypasses.

    The bypasses lie over the devices and the Metal4 buses, and each top
    plate drops to its bus from a pad above the bypass row.
    """
    cell = layout.create_cell(name)
    capacitor, _ = cmim.hk_cmim_array_2p(layout)
    divider, _ = rppd.hk_rppd_divider(layout)
    cap_box = capacitor.bbox()
    cap_pitch = cap_box.width() + CAP_GAP

    # devices along the bottom, under the first two bypasses
    x = 5000
    y = 1000
    arrays = []
    for drawer in (cg_replica_array, cs_replica_array, mp_replica_array):
        result, ring_box, spines = place_array(cell, drawer, x, y)
        arrays.append((result, ring_box, spines))
        # an ntap ring's NWell reaches NW.e beyond it
        x = ring_box.right + DEVICE_GAP + tech.NWELL_NTAP_ENC

    divider_box = divider.bbox()
    divider_x = cap_pitch + 5000
    divider_shift = db.Trans(divider_x - divider_box.left, y - divider_box.bottom)
    cell.insert(db.CellInstArray(divider.cell_index(), divider_shift))
    divider_ports = {net: [box.transformed(divider_shift) for _, box in boxes]
                     for net, boxes in port_boxes(divider).items()}

    devices_top = max(divider_box.transformed(divider_shift).top,
                      *(ring_box.top for _, ring_box, _ in arrays))
    base = devices_top + DEVICE_GAP
    width = 3 * cap_pitch - CAP_GAP

    # buses
    for net in BUSES:
        y0 = bus_y(net, base)
        draw.box(cell, tech.METAL4, 0, y0, width, y0 + BUS_WIDTH)
        draw.port(cell, tech.METAL4, net, 0, y0, 2000, y0 + BUS_WIDTH)

    # replica spines and rings to the buses
    for result, ring_box, spines in arrays:
        for net, box in spines.items():
            rise(cell, box.left, box.right, box.top, net, base)
        ring_net = "VSS" if result.ring_kind == "ptap" else "VDD"
        ring_tap(cell, (ring_box.left, ring_box.bottom, ring_box.right, ring_box.top),
                 ring_net, base)

    # divider taps
    for net in ("VDD", "VCM"):
        box = divider_ports[net][0]
        stack(cell, (box.left, box.bottom, box.right, box.top), 1, 3)
        rise(cell, box.left, box.right, box.bottom, net, base)
    ring = divider_ports["VSS"][0]
    ring_tap(cell, (ring.left, ring.bottom, ring.right, ring.top), "VSS", base)

    # bypass row over everything
    cap_y = 0
    plate = port_boxes(capacitor)["PLUS"][0][1]
    for index, (top_net, bottom_net) in enumerate(BYPASSES):
        cap_x = index * cap_pitch
        shift = db.Trans(cap_x - cap_box.left, cap_y - cap_box.bottom)
        cell.insert(db.CellInstArray(capacitor.cell_index(), shift))
        sheet = cap_box.transformed(shift)
        y0 = bus_y(bottom_net, base)
        cuts(cell, tech.VIA4, (sheet.left + 600, y0, sheet.right - 600, y0 + BUS_WIDTH))
        plate_drop(cell, plate.transformed(shift), sheet.top, cap_x + 1000, top_net, base)

    if bus_y(BUSES[-1], base) + BUS_WIDTH > cap_box.height() - 600:
        raise ValueError("the buses reach out from under the bypass row")
    return cell, arrays


CELLS = {
    "hk_bias": hk_bias,
}
