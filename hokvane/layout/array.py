# ------------------------------------------------------------------------------
# array.py    multi-row finger arrays with dummies and ring
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import draw, guard, tech

FINGER_WIDTH   = 2000
STRIP_MARGIN   = 120
TRACK_MARGIN   = 200
TRACK_GAP      = 300
BAR_HEIGHT     = 300
BAR_OVERHANG   = 100
SPINE_WIDTH    = 600
RING_CLEARANCE = 500
GRID           = tech.GRID


@dataclass
class Device:
    gate: str
    drain: str


@dataclass
class ArraySpec:
    """One array of fingers in rows that share source diffusion.

    rows holds, for each row, the device label of each unit left to right.
    A unit is two fingers around one drain strip, so every row starts and
    ends on a source strip.
    """
    kind: str
    rows: list
    devices: dict
    source: str
    ring_net: str
    length: int = tech.GATE_L
    finger_width: int = FINGER_WIDTH
    labels: dict = field(default_factory=dict)
    row_sources: list = None


@dataclass
class ArrayResult:
    inner: tuple
    ring_kind: str
    off_dummies: int
    fingers: dict
    spines: dict = field(default_factory=dict)
    activ_x1: int = 0


def _pitch(length):
    return tech.CONT_SIZE + 2 * tech.CONT_GATE + length


def _strip_centre(index, length):
    return index * _pitch(length) + tech.CONT_ACTIV_ENC + tech.CONT_SIZE // 2


def _gate_span(index, length):
    x0 = index * _pitch(length) + tech.CONT_ACTIV_ENC + tech.CONT_SIZE + tech.CONT_GATE
    return x0, x0 + length


def _row_nets(units, devices, source):
    """Strip nets and gate nets of one row, dummies excluded."""
    strips = [source]
    gates = []
    for label in units:
        device = devices[label]
        gates += [device.gate, device.gate]
        strips += [device.drain, source]
    return strips, gates


def draw_array(cell, spec):
    length = spec.length
    width = spec.finger_width
    pitch = _pitch(length)
    half_metal = 105

    sources = spec.row_sources or [spec.source] * len(spec.rows)
    if len(sources) != len(spec.rows):
        raise ValueError("row_sources must name one source net for each row")
    row_nets = [_row_nets(units, spec.devices, source)
                for units, source in zip(spec.rows, sources)]
    fingers = len(row_nets[0][1])
    if any(len(gates) != fingers for _, gates in row_nets):
        raise ValueError("every row must hold the same number of fingers")
    gate_nets = sorted({net for _, gates in row_nets for net in gates})
    if len(gate_nets) > 2:
        raise ValueError("a row holds at most two gate nets, one per bar side")

    # strips 0 and fingers + 2 are the dummies' outer strips
    strip_count = fingers + 3
    activ_x1 = (strip_count - 1) * pitch + 2 * tech.CONT_ACTIV_ENC + tech.CONT_SIZE

    # bar levels: one net per bar, alternating so that rows share bars
    shared = len(gate_nets) == 2
    if shared:
        clear = tech.POLY_ENDCAP + tech.POLY_SPACE
    else:
        clear = tech.POLY_ACTIV
    row_pitch = width + 2 * clear + BAR_HEIGHT
    row_bottoms = [index * row_pitch for index in range(len(spec.rows))]

    def bar_net(bar_index):
        if not shared:
            return gate_nets[0]
        first = gate_nets[0]
        second = gate_nets[1]
        return second if bar_index % 2 == 0 else first

    bars = []
    for bar_index in range(len(spec.rows) + 1):
        y1 = bar_index * row_pitch - clear
        bars.append((bar_net(bar_index), y1 - BAR_HEIGHT, y1))

    # rows: Activ, implants, strips, gates
    for row, (strips, gates) in enumerate(row_nets):
        y0 = row_bottoms[row]
        y1 = y0 + width
        draw.box(cell, tech.ACTIV, 0, y0, activ_x1, y1)
        if spec.kind == "pmos":
            draw.box(cell, tech.PSD, -180, y0 - 300, activ_x1 + 180, y1 + 300)

        for strip in range(strip_count):
            centre = _strip_centre(strip, length)
            draw.cut_array(cell, tech.CONT, centre - 80, y0 + STRIP_MARGIN,
                           centre + 80, y1 - STRIP_MARGIN,
                           tech.CONT_SIZE, tech.CONT_SPACE, 0)
            if 0 < strip < strip_count - 1:
                draw.box(cell, tech.METAL1, centre - half_metal, y0 + STRIP_MARGIN - 50,
                         centre + half_metal, y1 - STRIP_MARGIN + 50)

        # bars[row] lies below this row, bars[row + 1] above
        below_net, _, below_top = bars[row]
        above_net, above_bottom, _ = bars[row + 1]
        for finger, net in enumerate(gates):
            gx0, gx1 = _gate_span(finger + 1, length)
            bottom = y0 - tech.POLY_ENDCAP
            top = y1 + tech.POLY_ENDCAP
            if net == below_net:
                bottom = below_top
            if net == above_net:
                top = above_bottom
            draw.box(cell, tech.GATPOLY, gx0, bottom, gx1, top)

    # bars: poly, contacts over their own gates, Metal1 and Metal2
    first_gate = _gate_span(1, length)[0] - BAR_OVERHANG
    last_gate = _gate_span(fingers, length)[1] + BAR_OVERHANG
    for bar_index, (net, y0, y1) in enumerate(bars):
        draw.box(cell, tech.GATPOLY, first_gate, y0, last_gate, y1)
        centre_y = (y0 + y1) // 2
        touching = []
        if bar_index > 0:
            touching.append(row_nets[bar_index - 1][1])
        if bar_index < len(spec.rows):
            touching.append(row_nets[bar_index][1])
        contacted = set()
        for gates in touching:
            for finger, gate_net in enumerate(gates):
                if gate_net == net:
                    contacted.add(finger)
        for finger in sorted(contacted):
            gx0, gx1 = _gate_span(finger + 1, length)
            centre_x = (gx0 + gx1) // 2
            draw.box(cell, tech.CONT, centre_x - 80, centre_y - 80, centre_x + 80, centre_y + 80)
        draw.box(cell, tech.METAL1, first_gate, centre_y - 110, last_gate, centre_y + 110)
        draw.box(cell, tech.METAL2, first_gate, y0, last_gate, y1)
        for strip in range(2, fingers + 1):
            centre_x = _strip_centre(strip, length)
            draw.box(cell, tech.VIA1, centre_x - 95, centre_y - 95, centre_x + 95, centre_y + 95)

    # dummy gates: continuous poly columns with a pad in every bar gap
    dummy_fingers = (0, fingers + 1)
    bottom_y = bars[0][1]
    top_y = bars[-1][2]
    for finger in dummy_fingers:
        gx0, gx1 = _gate_span(finger, length)
        centre_x = (gx0 + gx1) // 2
        draw.box(cell, tech.GATPOLY, gx0, bottom_y, gx1, top_y)
        outer = 0 if finger == 0 else strip_count - 1
        outer_x = _strip_centre(outer, length)
        for _, y0, y1 in bars:
            centre_y = (y0 + y1) // 2
            draw.box(cell, tech.GATPOLY, centre_x - 150, y0, centre_x + 150, y1)
            draw.box(cell, tech.CONT, centre_x - 80, centre_y - 80, centre_x + 80, centre_y + 80)
            pad_x0 = min(outer_x - half_metal, centre_x - 150)
            pad_x1 = max(outer_x + half_metal, centre_x + 150)
            draw.box(cell, tech.METAL1, pad_x0, centre_y - 110, pad_x1, centre_y + 110)

    # ring inner edge; dummy outer strips run to its top and bottom
    inner = (-RING_CLEARANCE, bottom_y - RING_CLEARANCE,
             activ_x1 + RING_CLEARANCE, top_y + RING_CLEARANCE)
    for outer in (0, strip_count - 1):
        centre = _strip_centre(outer, length)
        draw.box(cell, tech.METAL1, centre - half_metal, inner[1], centre + half_metal, inner[3])
    ring_box = (inner[0] - guard.RING_WIDTH, inner[1] - guard.RING_WIDTH,
                inner[2] + guard.RING_WIDTH, inner[3] + guard.RING_WIDTH)

    # tracks: one Metal2 strap for each strip net of a row, vias on its own strips
    track_span = (TRACK_MARGIN, width - TRACK_MARGIN)
    track_nets = []
    for strips, _ in row_nets:
        for net in strips:
            if net not in track_nets:
                track_nets.append(net)
    tracks = {}
    for row, (strips, _) in enumerate(row_nets):
        base = row_bottoms[row] + track_span[0]
        row_tracks = [net for net in track_nets if net in strips]
        count = len(row_tracks)
        height = (track_span[1] - track_span[0] - (count - 1) * TRACK_GAP) // count
        height -= height % (2 * GRID)
        if height < tech.VIA_SIZE + 2 * tech.VIA_ENC_END:
            raise ValueError(f"{count} tracks do not fit in a row of {width} nm")
        for order, net in enumerate(row_tracks):
            y0 = base + order * (height + TRACK_GAP)
            y1 = y0 + height
            x0 = _strip_centre(1, length) - 150
            x1 = _strip_centre(strip_count - 2, length) + 150
            if net == spec.ring_net:
                x0, x1 = ring_box[0], ring_box[2]
                for side_x0, side_x1 in ((ring_box[0], inner[0]), (inner[2], ring_box[2])):
                    draw.via1(cell, side_x0, y0, side_x1, y1)
            draw.box(cell, tech.METAL2, x0, y0, x1, y1)
            tracks.setdefault(net, []).append((y0, y1))
            for strip, strip_net in enumerate(strips):
                if strip_net != net:
                    continue
                centre = _strip_centre(strip + 1, length)
                for via_y in draw.cut_positions(y0, y1, tech.VIA_SIZE, tech.VIA_SPACE,
                                                tech.VIA_ENC_END):
                    draw.box(cell, tech.VIA1, centre - 95, via_y - 95, centre + 95, via_y + 95)

    for net, y0, y1 in bars:
        tracks.setdefault(net, []).append((y0, y1))

    # spines: one Metal3 column for each net that leaves the cell
    spine_nets = [net for net in track_nets + gate_nets
                  if net != spec.ring_net]
    spine_nets = list(dict.fromkeys(spine_nets))
    span = activ_x1
    spines = {}
    for order, net in enumerate(spine_nets):
        centre = (2 * order + 1) * span // (2 * len(spine_nets))
        centre -= centre % GRID
        x0 = centre - SPINE_WIDTH // 2
        x1 = centre + SPINE_WIDTH // 2
        spans = tracks[net]
        low = min(y0 for y0, _ in spans)
        high = max(y1 for _, y1 in spans)
        draw.box(cell, tech.METAL3, x0, low, x1, high)
        for y0, y1 in spans:
            draw.via2(cell, x0, y0, x1, y1)
        draw.port(cell, tech.METAL3, spec.labels.get(net, net), x0, low, x1, high)
        spines[net] = (x0, low, x1, high)

    off_dummies = 0
    for strips, _ in row_nets:
        off_dummies += (strips[0] != spec.ring_net) + (strips[-1] != spec.ring_net)
    counts = {}
    for _, gates in row_nets:
        for net in gates:
            counts[net] = counts.get(net, 0) + 1
    ring_kind = "ptap" if spec.kind == "nmos" else "ntap"
    return ArrayResult(inner=inner, ring_kind=ring_kind, off_dummies=off_dummies,
                       fingers=counts, spines=spines, activ_x1=activ_x1)
