# ------------------------------------------------------------------------------
# downconverter.py    layout of the core hk_downconverter
# ------------------------------------------------------------------------------

# Three rows from the pad side up:
#
#   row 1     hk_gm_half (RFP, GMP) | mirrored hk_gm_half (RFN, GMN)
#   row 2     Cm over Rm (XP) | bias columns | switch quad | Cm over Rm (XN)
#   channel   VSS, IFP, IFN, VSS, LOP, LON tracks
#   row 3     hk_bias | LO columns up to the top edge
#
# The quad and the two Cm sit symmetric about the axis between the XP and XN
# spines of the quad, so XP and XN are mirror images. The halves abut at their
# bias edge, left of that axis, where the VBCG, VBCS and VBP tracks of both
# halves meet and three Metal3 columns take them up to the buses of hk_bias.
# Pins: RF on the bottom edge, bias and supplies on the left edge, LO on the top
# edge and IF on the right edge.

from dataclasses import dataclass

import klayout.db as db

from . import bias, cmim, draw, gm_half, rppd, switch, tech
from .bias import cuts, port_boxes, stack
from .gm_half import centre_x, pad_stack, place

# ------------------------------------------------------------------------------
# Floorplan in nm
# ------------------------------------------------------------------------------

ROW_GAP        = 600      # halves' top edge to the Cm sheets (Metal5 pad to sheet)
COLUMN_WIDTH   = 1000     # bias columns and supply columns, Metal3
COLUMN_GAP     = 600
COLUMN_LEFT    = 79500    # first bias column, over the VSS risers of the halves
STRAP_WIDTH    = 1200     # Metal2 supply straps of the quad and the Rm rings
STRAP_INSET    = 100      # strap beyond the outer edge of a ring side
STRAP_SPACE    = 600      # strap's Metal3 to a bias column
SHEET_GAP      = 1000     # quad to the sheet of Cm
SHEET_CLEAR    = 200      # sheet of Cm short of the first bias column
QUAD_DROP      = 600      # quad's top below the top of the Cm row
RM_LIFT        = 450      # Rm above the bottom of the Cm row
RM_GAP         = 1000     # Rm to the inner edge of its sheet
X_Y            = 76500    # bottom of the XP and XN tracks
X_WIDTH        = 2000
X_OVERHANG     = 500      # XP track beyond the Rm pad
TRACK_WIDTH    = 800      # channel tracks
TRACK_GAP      = 500
CHANNEL_GAP    = 600      # Cm row to the first track, last track to hk_bias
BIAS_X         = 4000     # hk_bias from the left edge; its buses run out to it
SUPPLY_VSS     = (0, 800)             # left-edge VSS column
SUPPLY_VDD     = (1400, 3000)         # left-edge VDD column
LO_COLUMN_GAP  = 1500     # hk_bias to the first LO column
PIN_LENGTH     = 1000
RAIL_HEIGHT    = gm_half.RAIL_HEIGHT

BIAS_COLUMNS   = ("VBP", "VBCS", "VBCG")
CHANNEL        = ("VSS", "IFP", "IFN", "VSS2", "LOP", "LON")

# VDD and VSS rails of the halves get Metal3 on the left, where the whole
# supply current enters, up to the first Metal3 column of the left half
RAIL_METAL3    = {"VSS": 0, "VDD": 1400}
RAIL_M3_GAP    = 600

# Pins of the core on the left edge, from the buses of hk_bias. VDD and VSS
# are pinned on the rails of the halves alone, because a second pin on the
# supply buses of hk_bias would let the 9 mA of the halves flow through the
# narrow left-edge columns.
BIAS_PINS      = {"VBCG": "IBCG", "VBCS": "IBCS", "VCM": "VCM"}


@dataclass
class CoreResult:
    placed: dict
    axis: int
    width: int
    height: int
    tracks: dict


def snap(value):
    return value - value % tech.GRID


def hbox(cell, layer, x0, x1, y0, y1):
    draw.box(cell, layer, x0, y0, x1, y1)
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


def via3_on(cell, column_box, track_box):
    cuts(cell, tech.VIA3, overlap(column_box, track_box))


def spine(placed, net):
    """Whole Metal3 spine of a net of the quad, from its port boxes."""
    return spine_of(placed.ports, net, placed.name)


def spine_of(ports, net, name):
    found = columns_of(ports, net, name)
    if len(found) != 1:
        raise ValueError(f"{name} has {len(found)} Metal3 spines for {net}")
    return found[0]


def columns(placed, net):
    """Each Metal3 spine of a net of the quad, left to right."""
    return columns_of(placed.ports, net, placed.name)


def columns_of(ports, net, name):
    """Port boxes of a net on Metal3 joined into one box for each column."""
    joined = {}
    for metal, box in ports[net]:
        if metal == tech.METAL3:
            key = (box.left, box.right)
            joined[key] = joined.get(key, db.Box()) + box
    if not joined:
        raise ValueError(f"{name} has no Metal3 spine for {net}")
    return [joined[key] for key in sorted(joined)]


def full_bus(placed, net):
    """A Metal4 bus of hk_bias over the width of the cell."""
    box = next(box for metal, box in placed.ports[net] if metal == tech.METAL4)
    return (placed.box.left, box.bottom, placed.box.right, box.top)


def land_on_track(cell, strap, track):
    """Metal3 landing of a Metal2 strap on a Metal4 track."""
    landing = (strap[0], track[1], strap[2], track[3])
    draw.box(cell, tech.METAL3, *landing)
    cuts(cell, tech.VIA2, landing)
    cuts(cell, tech.VIA3, landing)


def mirror_x(axis, box):
    return (2 * axis - box[2], box[1], 2 * axis - box[0], box[3])


# ------------------------------------------------------------------------------
# hk_downconverter
# ------------------------------------------------------------------------------

def first_column(half, rail, start):
    """Left edge of the first Metal3 shape of the left half across a rail."""
    band = db.Region(db.Box(start, rail[1], half.bbox().right, rail[3]))
    shapes = db.Region(half.begin_shapes_rec(half.layout().layer(*tech.METAL3))) & band
    lefts = [polygon.bbox().left for polygon in shapes.merged().each()]
    if not lefts:
        raise ValueError(f"no Metal3 column of the half crosses the rail at y = {rail[1]}")
    return min(lefts)


def hk_downconverter(layout, name="hk_downconverter"):
    cell = layout.create_cell(name)
    half, half_result = gm_half.hk_gm_half(layout)
    cm, _ = cmim.hk_cmim_array_4p(layout)
    rm, _ = rppd.hk_rppd_10k(layout)
    quad, _ = switch.hk_switch_quad(layout)
    core_bias, _ = bias.hk_bias(layout)

    half_width = half.bbox().width()
    half_height = half.bbox().height()
    cm_width = cm.bbox().width()
    cm_height = cm.bbox().height()

    # quad frame: the axis lies midway between its XP and XN spines
    quad_ports = port_boxes(quad)
    spine_mid = (centre_x(spine_of(quad_ports, "XP", quad.name))
                 + centre_x(spine_of(quad_ports, "XN", quad.name))) // 2
    quad_box = quad.bbox()
    ring_side = quad_ports["VSS"][0][1]
    strap_left = ring_side.left - STRAP_INSET
    bias_right = COLUMN_LEFT + len(BIAS_COLUMNS) * COLUMN_WIDTH + (len(BIAS_COLUMNS) - 1) * COLUMN_GAP
    axis = snap(bias_right + STRAP_SPACE + spine_mid - strap_left + tech.GRID)

    # row 1: halves abut at their bias edge
    left = place(cell, half, 0, 0)
    right = place(cell, half, half_width, 0, db.Trans.M90)

    # row 2: Cm sheets symmetric about the axis, quad between them, the left
    # sheet clear of the bias columns
    cm_bottom = half_height + ROW_GAP
    sheet_inner = max(quad_box.right - spine_mid + SHEET_GAP, axis - COLUMN_LEFT + SHEET_CLEAR)
    cm_left = place(cell, cm, axis - sheet_inner - cm_width, cm_bottom)
    cm_right = place(cell, cm, axis + sheet_inner, cm_bottom)
    cm_top = cm_bottom + cm_height
    width = cm_right.box.right
    if cm_left.box.left < SUPPLY_VDD[1] + tech.MN_SPACE:
        raise ValueError("the left Cm covers the supply columns")

    quad_top = cm_top - QUAD_DROP
    quad_x = axis - (spine_mid - quad_box.left)
    switches = place(cell, quad, quad_x, quad_top - quad_box.height(), db.Trans.M0)

    rm_x = cm_left.box.right - RM_GAP - rm.bbox().width()
    rm_p = place(cell, rm, rm_x, cm_bottom + RM_LIFT)
    rm_n = place(cell, rm, 2 * axis - rm_x - rm.bbox().width(), cm_bottom + RM_LIFT, db.Trans.M90)
    if rm_p.box.right >= COLUMN_LEFT:
        raise ValueError("Rm of XP reaches the bias columns")

    # channel tracks
    y = cm_top + CHANNEL_GAP
    tracks = {}
    for net in CHANNEL:
        tracks[net] = [y, y + TRACK_WIDTH]
        y += TRACK_WIDTH + TRACK_GAP
    bias_bottom = y - TRACK_GAP + CHANNEL_GAP

    # row 3: hk_bias, its buses run out to the left edge
    biased = place(cell, core_bias, BIAS_X, bias_bottom)
    height = biased.box.top
    buses = {}
    for net, boxes in biased.ports.items():
        for metal, box in boxes:
            if metal == tech.METAL4:
                buses[net] = hbox(cell, tech.METAL4, 0, box.right, box.bottom, box.top)
    for net, pin in BIAS_PINS.items():
        bus = buses[net]
        draw.port(cell, tech.METAL4, pin, 0, bus[1], PIN_LENGTH, bus[3])

    # ------------------------------------------------------------------------------
    # Transconductor to Cm
    # ------------------------------------------------------------------------------

    # GM: TopMetal1 tongue from the top plate down to a pad on the GM port
    for placed, cap in ((left, cm_left), (right, cm_right)):
        gm = placed.port("GM")
        pad = (gm.left, gm.bottom, gm.right, gm.top)
        stack(cell, pad, 3, 5)
        inner = (pad[0] + tech.TOPVIA_TM1_ENC, pad[1] + tech.TOPVIA_TM1_ENC,
                 pad[2] - tech.TOPVIA_TM1_ENC, pad[3] - tech.TOPVIA_TM1_ENC)
        if not draw.cut_array(cell, tech.TOPVIA1, *inner, tech.TOPVIA_SIZE, tech.TOPVIA_SPACE, 0):
            raise ValueError("no TopVia1 fits in the GM pad")
        plate = cap.port("PLUS")
        draw.box(cell, tech.TOPMETAL1, pad[0], pad[1], pad[2], plate.bottom + gm_half.TONGUE_INSET)

    # RF pins
    for placed, pin in ((left, "RFP"), (right, "RFN")):
        rf = placed.port("RF")
        draw.port(cell, tech.METAL4, pin, rf.left, rf.bottom, rf.right, rf.top)

    # ------------------------------------------------------------------------------
    # XP and XN: spine of the quad, Rm and the bottom plate of Cm
    # ------------------------------------------------------------------------------

    xp_box = spine(switches, "XP")
    minus = rm_p.port("MINUS")
    x_track = hbox(cell, tech.METAL4, minus.left - X_OVERHANG, xp_box.right, X_Y, X_Y + X_WIDTH)
    x_tracks = {"XP": x_track, "XN": mirror_x(axis, x_track)}
    draw.box(cell, tech.METAL4, *x_tracks["XN"])
    for net, placed, cap in (("XP", rm_p, cm_left), ("XN", rm_n, cm_right)):
        track = x_tracks[net]
        spine_box = spine(switches, net)
        drop = hbox(cell, tech.METAL3, spine_box.left, spine_box.right, track[1], spine_box.bottom)
        via3_on(cell, drop, track)
        pad = placed.port("MINUS")
        pad_stack(cell, pad)
        riser = hbox(cell, tech.METAL3, pad.left, pad.right, pad.bottom, track[3])
        via3_on(cell, riser, track)
        gm_half.sheet_cuts(cell, track, cap.box, track[1], track[3])

    # ------------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------------

    spans = {"VSS": (0, width), "VSS2": (0, width)}
    lo_columns = {}
    x = biased.box.right + LO_COLUMN_GAP
    for net in ("LON", "LOP"):
        lo_columns[net] = (x, x + COLUMN_WIDTH)
        x += COLUMN_WIDTH + COLUMN_GAP
    for net in ("IFP", "IFN", "LOP", "LON"):
        end = width if net.startswith("IF") else lo_columns[net][1]
        spans[net] = (columns(switches, net)[0].left, end)
    boxes = {}
    for net, (y0, y1) in tracks.items():
        x0, x1 = spans[net]
        boxes[net] = hbox(cell, tech.METAL4, x0, x1, y0, y1)

    # quad spines up to their tracks
    for net in ("IFP", "IFN", "LOP", "LON"):
        for spine_box in columns(switches, net):
            rise = hbox(cell, tech.METAL3, spine_box.left, spine_box.right, spine_box.top,
                        boxes[net][3])
            via3_on(cell, rise, boxes[net])

    # IF pins on the right edge
    for net in ("IFP", "IFN"):
        track = boxes[net]
        draw.port(cell, tech.METAL4, net, width - PIN_LENGTH, track[1], width, track[3])

    # LO columns up to the top edge
    for net, (x0, x1) in lo_columns.items():
        rise = hbox(cell, tech.METAL3, x0, x1, boxes[net][1], height)
        via3_on(cell, rise, boxes[net])
        draw.port(cell, tech.METAL3, net, x0, height - PIN_LENGTH, x1, height)

    # ------------------------------------------------------------------------------
    # Bias columns: tracks of the halves up to the buses of hk_bias
    # ------------------------------------------------------------------------------

    # The left half sits at the origin, so its tracks are in the core's frame,
    # and the mirrored half continues each track past the abutment.
    x = COLUMN_LEFT
    for net in BIAS_COLUMNS:
        x0, y0, _, y1 = half_result.tracks[net]
        track = (x0, y0, 2 * half_width - x0, y1)
        bus = full_bus(biased, net)
        rise = hbox(cell, tech.METAL3, x, x + COLUMN_WIDTH, track[1], bus[3])
        via3_on(cell, rise, track)
        via3_on(cell, rise, bus)
        x += COLUMN_WIDTH + COLUMN_GAP

    # VCM down to the PLUS end of both Rm
    vcm_bus = full_bus(biased, "VCM")
    for placed in (rm_p, rm_n):
        pad = placed.port("PLUS")
        pad_stack(cell, pad)
        rise = hbox(cell, tech.METAL3, pad.left, pad.right, pad.bottom, vcm_bus[3])
        via3_on(cell, rise, vcm_bus)

    # ------------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------------

    vss_rail = (0, 0, width, RAIL_HEIGHT)
    vdd_rail = (0, half_height - RAIL_HEIGHT, width, half_height)
    for net, rail in (("VSS", vss_rail), ("VDD", vdd_rail)):
        x0 = RAIL_METAL3[net]
        x1 = first_column(half, rail, x0) - RAIL_M3_GAP
        box = hbox(cell, tech.METAL3, x0, x1, rail[1], rail[3])
        cuts(cell, tech.VIA2, box)
        draw.port(cell, tech.METAL2, net, 0, rail[1], PIN_LENGTH, rail[3])

    # left-edge columns to the supply buses of hk_bias
    vss = hbox(cell, tech.METAL3, *SUPPLY_VSS, 0, buses["VSS"][3])
    for track in (boxes["VSS"], boxes["VSS2"], buses["VSS"]):
        via3_on(cell, vss, track)
    vdd = hbox(cell, tech.METAL3, *SUPPLY_VDD, vdd_rail[1], buses["VDD"][3])
    via3_on(cell, vdd, buses["VDD"])

    # quad: NMOS ring up to the VSS track, PMOS ring down to the VDD rail
    for net, target in (("VSS", boxes["VSS"]), ("VDD", vdd_rail)):
        side = switches.port(net)
        strap = (side.left - STRAP_INSET, min(side.bottom, target[1]),
                 side.left - STRAP_INSET + STRAP_WIDTH, max(side.top, target[3]))
        draw.box(cell, tech.METAL2, *strap)
        cuts(cell, tech.VIA1, (side.left, side.bottom, side.right, side.top))
        if net == "VSS":
            land_on_track(cell, strap, target)

    # Rm rings up to the VSS track
    for placed in (rm_p, rm_n):
        side = placed.port("VSS")
        centre = centre_x(side)
        strap = (centre - STRAP_WIDTH // 2, side.bottom, centre + STRAP_WIDTH // 2,
                 boxes["VSS"][3])
        strap = tuple(snap(value) for value in strap)
        draw.box(cell, tech.METAL2, *strap)
        cuts(cell, tech.VIA1, (side.left, side.bottom, side.right, side.top))
        land_on_track(cell, strap, boxes["VSS"])

    return cell, CoreResult(
        placed={"half_p": left, "half_n": right, "cm_p": cm_left, "cm_n": cm_right,
                "rm_p": rm_p, "rm_n": rm_n, "quad": switches, "bias": biased},
        axis=axis, width=width, height=height, tracks=boxes)


CELLS = {
    "hk_downconverter": hk_downconverter,
}
