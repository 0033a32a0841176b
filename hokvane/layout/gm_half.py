# ------------------------------------------------------------------------------
# gm_half.py    layout of the transconductor half hk_gm_half
# ------------------------------------------------------------------------------

# x runs from the outer edge to the bias edge, where the mirrored half abuts,
# and y from the pad side (RF) to the mixer side (GM). The VSS rail lies along
# the pad side and the VDD rail along the mixer side, both over the full width.
#
#   band B    MP | R1 over M1's drain | ZL over the CS pair's drain, under Cc2
#   upper     tongue pads of both Cc, GM and VBP tracks
#   lower     G2, G3, VBCG and VBCS tracks, under Cc1
#   band A    Rb1 Rb2 (turned) | M1 | CS pair, under Cc1
#
# Tracks are Metal4 and run along x. Every other join is a Metal3 column
# along y. The bottom plate of Cc1 (RF) is tapped over M1's source and that of
# Cc2 (V1) over R1's lower end, and each top plate leaves its cap on a
# TopMetal1 tongue, Cc1's up and Cc2's down, to a pad row between the caps.

from dataclasses import dataclass, field

import klayout.db as db

from . import cells, cmim, draw, guard, rppd, tech
from .bias import cuts, port_boxes, stack

# ------------------------------------------------------------------------------
# Floorplan in nm
# ------------------------------------------------------------------------------

EDGE          = 1000     # cell edge to the caps, the outer cells and the riser
RAIL_HEIGHT   = 3000     # VDD and VSS rails, Metal1 and Metal2
BAND_GAP      = 2000     # rail to band, cell to cell
CAP_BOTTOM    = RAIL_HEIGHT - 1000   # caps over the VSS rail
CAP_GAP       = 1000     # M1 sits where the gap of two 2 pF arrays lay
SPINE_SPACE   = 600      # between two columns over the spines of one array
TRACK_GAP     = 600      # between two Metal4 tracks
CHANNEL_GAP   = 800      # band to its first track
TONGUE_WIDTH  = 3000     # TopMetal1 tongue of a top plate
TONGUE_INSET  = 2000     # tongue over the plate
TM1_SPACE     = 1640     # TM1.b, between TopMetal1 of different nets
PAD_GAP       = 600      # Metal5 pad to the Metal5 sheet
PAD_HEIGHT    = 3000     # Metal5 pad of a tongue, six TopVia1
RISER_WIDTH   = 1500     # VSS riser to band B
STRAP_OVERLAP = 200      # strap into a ring's Metal1
SHEET_MARGIN  = 300      # Via4 inside a Metal5 sheet
PORT_LENGTH   = 1000     # labelled end of a bias track
RAIL_SEAM     = 120      # rail vias from the cell's sides, for V1.b across an abutment

# ------------------------------------------------------------------------------
# Widths in nm, for the currents of the layout document's wire table
# ------------------------------------------------------------------------------

WIDTH = {
    "RF":   3000,
    "V1":   3000,
    "GM":   3000,
    "G2":   3000,
    "G3":   3000,
    "VBCG": 1000,
    "VBCS": 1000,
    "VBP":  2000,
    "GATE": 2000,       # columns over the gate spines of M1 and MP
    "MPD":  2000,       # MP's drain column
    "SIDE": 2000,       # Metal2 strips on the ring sides of the CS pair and MP
}

LOWER_TRACKS = ("VBCS", "VBCG", "G3", "G2")   # from the bottom
UPPER_TRACKS = ("GM", "VBP")


@dataclass
class Placed:
    """An instance with its box and port boxes in the parent's frame."""
    name: str
    box: db.Box
    ports: dict = field(default_factory=dict)
    child: db.Cell = None
    trans: db.Trans = None
    result: object = None

    def port(self, net):
        boxes = self.ports.get(net)
        if not boxes:
            raise ValueError(f"{self.name} has no port {net}")
        return boxes[0][1]


@dataclass
class HalfResult:
    placed: dict
    tracks: dict
    width: int
    height: int


def place(cell, child, x, y, rotation=db.Trans.R0, result=None):
    """Instance of child, turned, with its box corner at (x, y)."""
    turned = child.bbox().transformed(rotation)
    trans = db.Trans(x - turned.left, y - turned.bottom) * rotation
    cell.insert(db.CellInstArray(child.cell_index(), trans))
    ports = {net: [(metal, box.transformed(trans)) for metal, box in boxes]
             for net, boxes in port_boxes(child).items()}
    return Placed(child.name, child.bbox().transformed(trans), ports, child, trans, result)


def centre_x(box):
    return (box.left + box.right) // 2


def column(cell, x, y0, y1, width, layer=tech.METAL3):
    x0 = x - width // 2
    x0 -= x0 % tech.GRID
    draw.box(cell, layer, x0, min(y0, y1), x0 + width, max(y0, y1))
    return (x0, min(y0, y1), x0 + width, max(y0, y1))


def land(cell, box, track):
    """Via3 where a Metal3 column crosses its own Metal4 track."""
    x0 = max(box[0], track[0])
    x1 = min(box[2], track[2])
    cuts(cell, tech.VIA3, (x0, track[1], x1, track[3]))


def pad_stack(cell, pad, high=3):
    """Via stack from a Metal1 pad up to Metal3."""
    stack(cell, (pad.left, pad.bottom, pad.right, pad.top), 1, high)


def tongue(cell, plate, x0, y0, net):
    """Top plate to a Metal5 pad at (x0, y0) beyond its sheet, down to Metal3."""
    x1 = x0 + TONGUE_WIDTH
    pad = (x0, y0, x1, y0 + PAD_HEIGHT)
    if pad[1] >= plate.top:
        draw.box(cell, tech.TOPMETAL1, x0, plate.top - TONGUE_INSET, x1, pad[3])
    else:
        draw.box(cell, tech.TOPMETAL1, x0, pad[1], x1, plate.bottom + TONGUE_INSET)
    inner = (pad[0] + tech.TOPVIA_TM1_ENC, pad[1] + tech.TOPVIA_TM1_ENC,
             pad[2] - tech.TOPVIA_TM1_ENC, pad[3] - tech.TOPVIA_TM1_ENC)
    if not draw.cut_array(cell, tech.TOPVIA1, *inner, tech.TOPVIA_SIZE, tech.TOPVIA_SPACE, 0):
        raise ValueError(f"no TopVia1 fits in the pad of {net}")
    stack(cell, pad, 3, 5)
    return pad


def ring_box(placed):
    """Outer box of an array's ring, from the array's plan, so that it holds
    whether the ring is drawn or not."""
    inner = db.Box(*placed.result.inner)
    return inner.enlarged(guard.RING_WIDTH, guard.RING_WIDTH).transformed(placed.trans)


def ring_strips(cell, placed, y0, y1, width):
    """Metal2 strips over both ring sides, where the ring net's tracks end."""
    ring = ring_box(placed)
    for x0, x1 in ((ring.left - width, ring.left + guard.RING_WIDTH),
                   (ring.right - guard.RING_WIDTH, ring.right + width)):
        draw.box(cell, tech.METAL2, x0, y0, x1, y1)


def room(placed, net, width):
    """Width of a column over a spine, narrowed where the array's spines are
    close, so that the columns over neighbouring spines keep SPINE_SPACE."""
    centre = centre_x(placed.port(net))
    others = [abs(centre_x(box) - centre) for other, boxes in placed.ports.items()
              if other != net for metal, box in boxes if metal == tech.METAL3]
    if others:
        width = min(width, min(others) - SPINE_SPACE)
    return width - width % (2 * tech.GRID)


def stitch(cell, placed, net, box):
    """Via2 across a widened spine column on every track of its net.

    A spine of the array has one Via2 on each of its tracks. The column over
    it gets more on both sides, so the current of a row is shared."""
    layout = cell.layout()
    child = placed.child
    spine = port_boxes(child)[net][0][1]
    tracks = db.Region(child.begin_shapes_rec(layout.layer(*tech.METAL2)))
    vias = db.Region(child.begin_shapes_rec(layout.layer(*tech.VIA2))) & db.Region(spine)
    spine = spine.transformed(placed.trans)
    keep = (tech.VIA_SIZE + 1) // 2 + tech.VIA_ARRAY_SPACE
    count = 0
    for track in tracks.interacting(vias).each():
        track = track.bbox().transformed(placed.trans)
        centre = centre_x(spine)
        for x0, x1 in ((box[0], centre - keep), (centre + keep, box[2])):
            x0 = max(x0, track.left)
            x1 = min(x1, track.right)
            if x1 - x0 >= tech.VIA_SIZE + 2 * tech.VIA_ENC_END:
                count += draw.cut_array(cell, tech.VIA2, x0, track.bottom, x1, track.top,
                                        tech.VIA_SIZE, tech.VIA_ARRAY_SPACE, tech.VIA_ENC_END)
    if count == 0:
        raise ValueError(f"no Via2 stitched onto the {net} spine of {placed.name}")
    return count


def sheet_cuts(cell, strap, sheet, y0, y1):
    """Via4 from a Metal4 strap into the part of a Metal5 sheet over it."""
    x0 = max(strap[0], sheet.left + SHEET_MARGIN)
    x1 = min(strap[2], sheet.right - SHEET_MARGIN)
    cuts(cell, tech.VIA4, (x0, max(y0, sheet.bottom + SHEET_MARGIN),
                           x1, min(y1, sheet.top - SHEET_MARGIN)))


def rail(cell, net, y0, width):
    for layer in (tech.METAL1, tech.METAL2):
        draw.box(cell, layer, 0, y0, width, y0 + RAIL_HEIGHT)
    cuts(cell, tech.VIA1, (RAIL_SEAM, y0, width - RAIL_SEAM, y0 + RAIL_HEIGHT))
    draw.port(cell, tech.METAL2, net, 0, y0, width, y0 + RAIL_HEIGHT)

# ------------------------------------------------------------------------------
# hk_gm_half
# ------------------------------------------------------------------------------

def hk_gm_half(layout, name="hk_gm_half"):
    cell = layout.create_cell(name)
    cg, cg_result = cells.hk_cg_device(layout)
    cs, cs_result = cells.hk_cs_pair(layout)
    mp, mp_result = cells.hk_pmos_source(layout)
    r1, _ = rppd.hk_rppd_350(layout)
    zl, _ = rppd.hk_rppd_300(layout)
    rb, _ = rppd.hk_rppd_20k(layout)
    cap_g2, _ = cmim.hk_cmim_array_4p(layout)
    cap_g3, _ = cmim.hk_cmim_row_2p(layout)
    cap_size = cmim.array_size(2, 2)[0]

    # band A: M1 where it stood under the gap of two 2 pF arrays, so that
    # band A and band B keep the layout they had then
    band_a = RAIL_HEIGHT + BAND_GAP
    cg_ports = port_boxes(cg)
    gap = (cg_ports["S"][0][1].right + cg_ports["D"][0][1].left) // 2
    cc1_right = EDGE + cap_size
    m1_x = cc1_right + CAP_GAP // 2 - gap + cg.bbox().left
    m1_x -= m1_x % tech.GRID
    m1 = place(cell, cg, m1_x, band_a, result=cg_result)

    rb1 = place(cell, rb, EDGE + BAND_GAP, band_a, db.Trans.R180)
    rb2 = place(cell, rb, rb1.box.right + BAND_GAP, band_a, db.Trans.R180)
    # R1 stands over M1's drain and ZL over the CS drain, so the CS pair
    # moves out where a narrow M1 would bring ZL onto R1
    r1_minus = port_boxes(r1)["MINUS"][0][1]
    r1_x = centre_x(m1.port("D")) - centre_x(r1_minus) + r1.bbox().left
    zl_minus = port_boxes(zl)["MINUS"][0][1]
    cs_drain = port_boxes(cs)["D"][0][1]
    zl_left = r1_x + r1.bbox().width() + BAND_GAP
    cs_x = max(m1.box.right + BAND_GAP,
               zl_left + centre_x(zl_minus) - zl.bbox().left - centre_x(cs_drain) + cs.bbox().left)
    cs_pair = place(cell, cs, cs_x, band_a, result=cs_result)
    if rb2.box.right + BAND_GAP > m1.box.left:
        raise ValueError("Rb1 and Rb2 overlap M1")

    cc1 = place(cell, cap_g2, EDGE, CAP_BOTTOM)

    # lower tracks, under the caps
    band_a_top = max(p.box.top for p in (m1, rb1, rb2, cs_pair))
    y = band_a_top + CHANNEL_GAP
    tracks = {}
    for net in LOWER_TRACKS:
        tracks[net] = [y, y + WIDTH[net]]
        y += WIDTH[net] + TRACK_GAP
    if y > cc1.box.top:
        raise ValueError("the lower tracks reach out from under the caps")

    # upper tracks, above the tongue pads
    y = cc1.box.top + PAD_GAP + PAD_HEIGHT + TRACK_GAP
    for net in UPPER_TRACKS:
        tracks[net] = [y, y + WIDTH[net]]
        y += WIDTH[net] + TRACK_GAP

    # band B: MP at the outer edge, R1 over M1's drain, ZL over the CS drain
    band_b = y + CHANNEL_GAP - TRACK_GAP
    mp_cell = place(cell, mp, EDGE + WIDTH["SIDE"], band_b, result=mp_result)
    res1 = place(cell, r1, r1_x, band_b)
    zl_x = centre_x(cs_pair.port("D")) - centre_x(zl_minus) + zl.bbox().left
    load = place(cell, zl, zl_x, band_b)
    if res1.box.left < mp_cell.box.right + BAND_GAP or load.box.left < res1.box.right + BAND_GAP:
        raise ValueError("band B cells overlap")

    riser_x = max(cc1.box.right, cs_pair.box.right, load.box.right) + BAND_GAP
    width = riser_x + RISER_WIDTH + EDGE
    band_b_top = max(p.box.top for p in (mp_cell, res1, load))
    vdd_y = band_b_top + BAND_GAP
    height = vdd_y + RAIL_HEIGHT

    # Cc2 over band B, clear of the Metal5 pad and the TopMetal1 tongue that
    # the core puts on the GM port at the top edge
    sheet = cap_g3.bbox()
    plate = port_boxes(cap_g3)["PLUS"][0][1]
    top = min(vdd_y - PAD_GAP, vdd_y - TM1_SPACE + sheet.top - plate.top)
    cc2_y = top - sheet.height()
    cc2_y -= cc2_y % tech.GRID
    if cc2_y < tracks["GM"][1]:
        raise ValueError("Cc2 reaches down over the GM track")
    cc2 = place(cell, cap_g3, EDGE, cc2_y)

    # track extents: from the first column to the last, bias tracks to the edge
    columns = {
        "G2":   [centre_x(rb1.port("MINUS")), centre_x(cs_pair.port("G2"))],
        "G3":   [centre_x(rb2.port("MINUS")), centre_x(cs_pair.port("G3"))],
        "VBCS": [centre_x(rb1.port("PLUS")), width],
        "VBCG": [centre_x(m1.port("G")), width],
        "GM":   [centre_x(mp_cell.port("D")), centre_x(cs_pair.port("D"))],
        "VBP":  [centre_x(mp_cell.port("G")), width],
    }
    g2_x = (rb2.box.right + m1.box.left) // 2
    g3_x = (cs_pair.box.right + cc1.box.right) // 2
    gm_x = (mp_cell.box.right + res1.box.left) // 2
    columns["G2"].append(g2_x)
    columns["G3"].append(g3_x)
    columns["GM"].append(gm_x)

    boxes = {}
    for net, (y0, y1) in tracks.items():
        xs = columns[net]
        half = WIDTH[net] // 2
        x0 = min(xs) - max(half, 300)
        x1 = max(xs) + max(half, 300)
        x1 = min(x1, width)
        draw.box(cell, tech.METAL4, x0, y0, x1, y1)
        boxes[net] = (x0, y0, x1, y1)
        if x1 == width:
            draw.port(cell, tech.METAL4, net, x1 - PORT_LENGTH, y0, x1, y1)

    # rails
    rail(cell, "VSS", 0, width)
    rail(cell, "VDD", vdd_y, width)

    # band A columns up to the lower tracks
    for placed, port, net in ((rb1, "MINUS", "G2"), (rb1, "PLUS", "VBCS"),
                              (rb2, "MINUS", "G3"), (rb2, "PLUS", "VBCS")):
        pad = placed.port(port)
        pad_stack(cell, pad)
        box = column(cell, centre_x(pad), pad.bottom, boxes[net][3], pad.width())
        land(cell, box, boxes[net])
    for net in ("G2", "G3"):
        spine = cs_pair.port(net)
        box = column(cell, centre_x(spine), spine.bottom, boxes[net][3],
                     room(cs_pair, net, WIDTH[net]))
        stitch(cell, cs_pair, net, box)
        land(cell, box, boxes[net])
    spine = m1.port("G")
    box = column(cell, centre_x(spine), spine.bottom, boxes["VBCG"][3],
                 room(m1, "G", WIDTH["GATE"]))
    stitch(cell, m1, "G", box)
    land(cell, box, boxes["VBCG"])

    # tongues: Cc1 up to G2, Cc2 down to G3, both pads in the row above Cc1
    pad_y = cc1.box.top + PAD_GAP
    lowest = cc1.port("PLUS").top + TM1_SPACE
    for cap_placed, net, x, y in ((cc1, "G2", g2_x, pad_y),
                                  (cc2, "G3", g3_x, max(pad_y, lowest))):
        plate = cap_placed.port("PLUS")
        pad = tongue(cell, plate, x - TONGUE_WIDTH // 2, y, net)
        box = column(cell, x, pad[1], boxes[net][1], WIDTH[net])
        land(cell, box, boxes[net])

    # RF: M1's source down to the pad side, Metal4 over it into Cc1's sheet
    spine = m1.port("S")
    across = room(m1, "S", WIDTH["RF"])
    rf = column(cell, centre_x(spine), 0, spine.top, across)
    stitch(cell, m1, "S", rf)
    strap = column(cell, centre_x(spine), 0, spine.top, across, tech.METAL4)
    cuts(cell, tech.VIA3, (spine.left, spine.bottom, spine.right, spine.top))
    sheet_cuts(cell, strap, cc1.box, band_a, strap[3])
    draw.port(cell, tech.METAL4, "RF", strap[0], 0, strap[2], RAIL_HEIGHT)

    # V1: M1's drain up to R1, whose lower end taps Cc2's sheet
    spine = m1.port("D")
    minus = res1.port("MINUS")
    pad_stack(cell, minus)
    across = room(m1, "D", WIDTH["V1"])
    v1 = column(cell, centre_x(spine), spine.bottom, minus.top, across)
    stitch(cell, m1, "D", v1)
    stack(cell, (minus.left, minus.bottom, minus.right, minus.top), 3, 4)
    sheet_cuts(cell, (minus.left, minus.bottom, minus.right, minus.top), cc2.box,
               minus.bottom, minus.top)

    # GM: CS drain up to ZL, MP's drain and the port over band B
    spine = cs_pair.port("D")
    minus = load.port("MINUS")
    pad_stack(cell, minus)
    gm = column(cell, centre_x(spine), spine.bottom, minus.top, room(cs_pair, "D", WIDTH["GM"]))
    stitch(cell, cs_pair, "D", gm)
    land(cell, gm, boxes["GM"])
    spine = mp_cell.port("D")
    box = column(cell, centre_x(spine), boxes["GM"][1], spine.top, room(mp_cell, "D", WIDTH["MPD"]))
    stitch(cell, mp_cell, "D", box)
    land(cell, box, boxes["GM"])
    riser = column(cell, gm_x, boxes["GM"][1], height, WIDTH["GM"])
    land(cell, riser, boxes["GM"])
    draw.port(cell, tech.METAL3, "GM", riser[0], vdd_y, riser[2], height)

    # VBP: MP's gate down to its track
    spine = mp_cell.port("G")
    box = column(cell, centre_x(spine), boxes["VBP"][1], spine.top,
                 room(mp_cell, "G", WIDTH["GATE"]))
    stitch(cell, mp_cell, "G", box)
    land(cell, box, boxes["VBP"])

    # VDD: R1 and ZL tops, MP's ring sides
    for placed in (res1, load):
        plus = placed.port("PLUS")
        cuts(cell, tech.VIA1, (plus.left, plus.bottom, plus.right, plus.top))
        draw.box(cell, tech.METAL2, plus.left, plus.bottom, plus.right, vdd_y + RAIL_HEIGHT // 2)
    ring_strips(cell, mp_cell, mp_cell.box.bottom, vdd_y + RAIL_HEIGHT // 2,
                WIDTH["SIDE"])

    # VSS: band A rings down to the rail, CS ring sides, riser to band B rings
    for placed in (m1, rb1, rb2):
        ring = placed.box
        draw.box(cell, tech.METAL1, ring.left + 500, RAIL_HEIGHT // 2,
                 ring.right - 500, ring.bottom + STRAP_OVERLAP + tech.PSD_ACTIV_ENC)
    ring_strips(cell, cs_pair, RAIL_HEIGHT // 2, cs_pair.box.top, WIDTH["SIDE"])
    draw.box(cell, tech.METAL1, riser_x, RAIL_HEIGHT // 2, riser_x + RISER_WIDTH, band_b + 500)
    draw.box(cell, tech.METAL1, res1.box.left + 500, band_b - BAND_GAP // 2,
             riser_x + RISER_WIDTH, band_b + STRAP_OVERLAP + tech.PSD_ACTIV_ENC)

    return cell, HalfResult(
        placed={"M1": m1, "Rb1": rb1, "Rb2": rb2, "CS": cs_pair, "Cc1": cc1, "Cc2": cc2,
                "MP": mp_cell, "R1": res1, "ZL": load},
        tracks=boxes, width=width, height=height)


CELLS = {
    "hk_gm_half": hk_gm_half,
}
