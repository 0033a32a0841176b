# ------------------------------------------------------------------------------
# array.py    multi-row finger arrays with dummies and ring
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import draw, guard, tech

FINGER_WIDTH   = 2000
STRIP_MARGIN   = 120      # strip contacts inside the Activ edge
TRACK_MARGIN   = 200      # Metal2 tracks inside the Activ edge
TRACK_GAP      = 300      # between two Metal2 tracks of a row
BAR_HEIGHT     = 300      # gate bar poly and Metal2
BAR_OVERHANG   = 100      # bar poly past the outer gates
SPINE_WIDTH    = 600      # Metal3 spine
RING_CLEARANCE = 500      # Activ and bars to the ring's inner edge
GRID           = tech.GRID

STRIP_METAL_HALF  = 105   # half width of a strip's Metal1
STRIP_METAL_END   = 50    # strip Metal1 past the strip's contact span
PSD_SIDE          = 180   # pSD past the row's Activ at its ends
PSD_EDGE          = 300   # pSD past the row's Activ above and below
BAR_METAL_HALF    = 110   # half height of a bar's Metal1
DUMMY_PAD_HALF    = 150   # half width of a dummy column's poly pad in a bar gap
TRACK_END         = 150   # track past the centre of the outer drawn strips
CONT_HALF         = tech.CONT_SIZE // 2
VIA_HALF          = tech.VIA_SIZE // 2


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

    track_order gives, for each row, its strip nets from the bottom up, and
    spine_order the spine nets left to right, where a net may take more than
    one column. Left out, each follows the order in which the nets first
    appear in the rows.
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
    track_order: list = None
    spine_order: list = None


@dataclass
class ArrayResult:
    inner: tuple
    ring_kind: str
    off_dummies: int
    fingers: dict
    spines: dict = field(default_factory=dict)
    activ_x1: int = 0
    columns: list = field(default_factory=list)


@dataclass
class ArrayPlan:
    """Where the steps draw: worked out once from the spec."""
    spec: ArraySpec
    row_nets: list
    fingers: int
    gate_nets: list
    strip_count: int
    activ_x1: int
    row_bottoms: list
    bars: list
    inner: tuple = None
    ring_box: tuple = None
    tracks: dict = field(default_factory=dict)
    track_nets: list = field(default_factory=list)

    @property
    def length(self):
        return self.spec.length

    @property
    def width(self):
        return self.spec.finger_width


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


def _square(cell, layer, x, y, half):
    draw.box(cell, layer, x - half, y - half, x + half, y + half)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def plan_array(spec):
    """Rows, strips and bars of the array; draws nothing."""
    length = spec.length
    pitch = _pitch(length)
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
    row_pitch = spec.finger_width + 2 * clear + BAR_HEIGHT
    row_bottoms = [index * row_pitch for index in range(len(spec.rows))]

    def bar_net(bar_index):
        if not shared:
            return gate_nets[0]
        return gate_nets[1] if bar_index % 2 == 0 else gate_nets[0]

    bars = []
    for bar_index in range(len(spec.rows) + 1):
        y1 = bar_index * row_pitch - clear
        bars.append((bar_net(bar_index), y1 - BAR_HEIGHT, y1))

    return ArrayPlan(spec=spec, row_nets=row_nets, fingers=fingers, gate_nets=gate_nets,
                     strip_count=strip_count, activ_x1=activ_x1,
                     row_bottoms=row_bottoms, bars=bars)


def draw_rows(cell, plan):
    """Activ, implant, strip contacts and Metal1, and the gate poly of each row."""
    length = plan.length
    for row, (strips, gates) in enumerate(plan.row_nets):
        y0 = plan.row_bottoms[row]
        y1 = y0 + plan.width
        draw.box(cell, tech.ACTIV, 0, y0, plan.activ_x1, y1)
        if plan.spec.kind == "pmos":
            draw.box(cell, tech.PSD, -PSD_SIDE, y0 - PSD_EDGE,
                     plan.activ_x1 + PSD_SIDE, y1 + PSD_EDGE)

        for strip in range(plan.strip_count):
            centre = _strip_centre(strip, length)
            draw.cut_array(cell, tech.CONT, centre - CONT_HALF, y0 + STRIP_MARGIN,
                           centre + CONT_HALF, y1 - STRIP_MARGIN,
                           tech.CONT_SIZE, tech.CONT_SPACE, 0)
            if 0 < strip < plan.strip_count - 1:
                draw.box(cell, tech.METAL1, centre - STRIP_METAL_HALF,
                         y0 + STRIP_MARGIN - STRIP_METAL_END,
                         centre + STRIP_METAL_HALF, y1 - STRIP_MARGIN + STRIP_METAL_END)

        # bars[row] lies below this row, bars[row + 1] above
        below_net, _, below_top = plan.bars[row]
        above_net, above_bottom, _ = plan.bars[row + 1]
        for finger, net in enumerate(gates):
            gx0, gx1 = _gate_span(finger + 1, length)
            bottom = y0 - tech.POLY_ENDCAP
            top = y1 + tech.POLY_ENDCAP
            if net == below_net:
                bottom = below_top
            if net == above_net:
                top = above_bottom
            draw.box(cell, tech.GATPOLY, gx0, bottom, gx1, top)


def draw_bars(cell, plan):
    """Gate bars: poly, contacts over their own gates, Metal1, Metal2, Via1."""
    length = plan.length
    rows = len(plan.row_nets)
    first_gate = _gate_span(1, length)[0] - BAR_OVERHANG
    last_gate = _gate_span(plan.fingers, length)[1] + BAR_OVERHANG
    for bar_index, (net, y0, y1) in enumerate(plan.bars):
        draw.box(cell, tech.GATPOLY, first_gate, y0, last_gate, y1)
        centre_y = (y0 + y1) // 2
        touching = []
        if bar_index > 0:
            touching.append(plan.row_nets[bar_index - 1][1])
        if bar_index < rows:
            touching.append(plan.row_nets[bar_index][1])
        contacted = set()
        for gates in touching:
            for finger, gate_net in enumerate(gates):
                if gate_net == net:
                    contacted.add(finger)
        for finger in sorted(contacted):
            gx0, gx1 = _gate_span(finger + 1, length)
            _square(cell, tech.CONT, (gx0 + gx1) // 2, centre_y, CONT_HALF)
        draw.box(cell, tech.METAL1, first_gate, centre_y - BAR_METAL_HALF,
                 last_gate, centre_y + BAR_METAL_HALF)
        draw.box(cell, tech.METAL2, first_gate, y0, last_gate, y1)
        for strip in range(2, plan.fingers + 1):
            _square(cell, tech.VIA1, _strip_centre(strip, length), centre_y, VIA_HALF)


def draw_dummies(cell, plan):
    """Dummy gates: continuous poly columns with a pad in every bar gap,
    contacted to the outer strip beside them."""
    length = plan.length
    bottom_y = plan.bars[0][1]
    top_y = plan.bars[-1][2]
    for finger in (0, plan.fingers + 1):
        gx0, gx1 = _gate_span(finger, length)
        centre_x = (gx0 + gx1) // 2
        draw.box(cell, tech.GATPOLY, gx0, bottom_y, gx1, top_y)
        outer = 0 if finger == 0 else plan.strip_count - 1
        outer_x = _strip_centre(outer, length)
        for _, y0, y1 in plan.bars:
            centre_y = (y0 + y1) // 2
            draw.box(cell, tech.GATPOLY, centre_x - DUMMY_PAD_HALF, y0,
                     centre_x + DUMMY_PAD_HALF, y1)
            _square(cell, tech.CONT, centre_x, centre_y, CONT_HALF)
            pad_x0 = min(outer_x - STRIP_METAL_HALF, centre_x - DUMMY_PAD_HALF)
            pad_x1 = max(outer_x + STRIP_METAL_HALF, centre_x + DUMMY_PAD_HALF)
            draw.box(cell, tech.METAL1, pad_x0, centre_y - BAR_METAL_HALF,
                     pad_x1, centre_y + BAR_METAL_HALF)


def plan_ring(cell, plan):
    """The ring's inner and outer box; the dummies' outer strips run to its
    top and bottom. The ring itself is drawn by the cell (guard.guard_ring)."""
    bottom_y = plan.bars[0][1]
    top_y = plan.bars[-1][2]
    inner = (-RING_CLEARANCE, bottom_y - RING_CLEARANCE,
             plan.activ_x1 + RING_CLEARANCE, top_y + RING_CLEARANCE)
    for outer in (0, plan.strip_count - 1):
        centre = _strip_centre(outer, plan.length)
        draw.box(cell, tech.METAL1, centre - STRIP_METAL_HALF, inner[1],
                 centre + STRIP_METAL_HALF, inner[3])
    plan.inner = inner
    plan.ring_box = (inner[0] - guard.RING_WIDTH, inner[1] - guard.RING_WIDTH,
                     inner[2] + guard.RING_WIDTH, inner[3] + guard.RING_WIDTH)


def track_orders(plan):
    """Track nets of each row from the bottom up."""
    order = plan.spec.track_order
    if order is None:
        first_seen = list(dict.fromkeys(net for strips, _ in plan.row_nets for net in strips))
        return [[net for net in first_seen if net in strips] for strips, _ in plan.row_nets]
    if len(order) != len(plan.row_nets):
        raise ValueError("track_order must give one order for each row")
    for row, ((strips, _), nets) in enumerate(zip(plan.row_nets, order)):
        if sorted(nets) != sorted(set(strips)):
            raise ValueError(f"track_order of row {row} must name each strip net of the row once")
    return [list(nets) for nets in order]


def draw_tracks(cell, plan):
    """One Metal2 strap for each strip net of a row, vias on its own strips;
    the ring net's strap runs onto the ring on both sides."""
    spec = plan.spec
    length = plan.length
    track_span = (TRACK_MARGIN, plan.width - TRACK_MARGIN)
    orders = track_orders(plan)
    track_nets = list(dict.fromkeys(net for row_tracks in orders for net in row_tracks))
    tracks = {}
    inner = plan.inner
    ring_box = plan.ring_box
    for row, (strips, _) in enumerate(plan.row_nets):
        base = plan.row_bottoms[row] + track_span[0]
        row_tracks = orders[row]
        count = len(row_tracks)
        height = (track_span[1] - track_span[0] - (count - 1) * TRACK_GAP) // count
        height -= height % (2 * GRID)
        if height < tech.VIA_SIZE + 2 * tech.VIA_ENC_END:
            raise ValueError(f"{count} tracks do not fit in a row of {plan.width} nm")
        for order, net in enumerate(row_tracks):
            y0 = base + order * (height + TRACK_GAP)
            y1 = y0 + height
            x0 = _strip_centre(1, length) - TRACK_END
            x1 = _strip_centre(plan.strip_count - 2, length) + TRACK_END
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
                    _square(cell, tech.VIA1, centre, via_y, VIA_HALF)

    for net, y0, y1 in plan.bars:
        tracks.setdefault(net, []).append((y0, y1))
    plan.tracks = tracks
    plan.track_nets = track_nets


def spine_columns(plan):
    """Net and centre of each Metal3 column, left to right."""
    spec = plan.spec
    spine_nets = [net for net in plan.track_nets + plan.gate_nets
                  if net != spec.ring_net]
    spine_nets = list(dict.fromkeys(spine_nets))
    span = plan.activ_x1
    if spec.spine_order is None:
        centres = []
        for order in range(len(spine_nets)):
            centre = (2 * order + 1) * span // (2 * len(spine_nets))
            centres.append(centre - centre % GRID)
        return list(zip(spine_nets, centres))

    nets = list(spec.spine_order)
    if set(nets) != set(spine_nets):
        raise ValueError(f"spine_order must name exactly the nets {', '.join(spine_nets)}")
    # An own order is laid out at one even pitch about the centre of the
    # Activ, so that a column's gaps to its two neighbours are equal. The
    # outer columns keep their Via2 the Metal2 end cap inside the gate bars.
    middle = span // 2 - span // 2 % GRID
    first_via = _gate_span(1, plan.length)[0] - BAR_OVERHANG + tech.VIA_ENC_END + VIA_HALF
    pitch = 2 * (middle - first_via) // max(len(nets) - 1, 1)
    pitch -= pitch % (2 * GRID)
    return [(net, middle + (2 * order + 1 - len(nets)) * pitch // 2)
            for order, net in enumerate(nets)]


def draw_spines(cell, plan):
    """One Metal3 column for each net that leaves the cell, with Via2 on
    each of its tracks and bars and a port label; returns the columns as
    (net, box) from left to right."""
    spec = plan.spec
    columns = []
    for net, centre in spine_columns(plan):
        x0 = centre - SPINE_WIDTH // 2
        x1 = centre + SPINE_WIDTH // 2
        spans = plan.tracks[net]
        low = min(y0 for y0, _ in spans)
        high = max(y1 for _, y1 in spans)
        draw.box(cell, tech.METAL3, x0, low, x1, high)
        for y0, y1 in spans:
            draw.via2(cell, x0, y0, x1, y1)
        draw.port(cell, tech.METAL3, spec.labels.get(net, net), x0, low, x1, high)
        columns.append((net, (x0, low, x1, high)))
    return columns


def summarise(plan, columns):
    """Off dummies, finger counts per gate net and the ring's kind. spines
    holds the nets drawn as one column, columns every column."""
    spec = plan.spec
    off_dummies = 0
    for strips, _ in plan.row_nets:
        off_dummies += (strips[0] != spec.ring_net) + (strips[-1] != spec.ring_net)
    counts = {}
    for _, gates in plan.row_nets:
        for net in gates:
            counts[net] = counts.get(net, 0) + 1
    ring_kind = "ptap" if spec.kind == "nmos" else "ntap"
    nets = [net for net, _ in columns]
    spines = {net: box for net, box in columns if nets.count(net) == 1}
    return ArrayResult(inner=plan.inner, ring_kind=ring_kind, off_dummies=off_dummies,
                       fingers=counts, spines=spines, activ_x1=plan.activ_x1,
                       columns=columns)


def draw_array(cell, spec):
    """Every step in order; the cell draws the ring at result.inner."""
    plan = plan_array(spec)
    draw_rows(cell, plan)
    draw_bars(cell, plan)
    draw_dummies(cell, plan)
    plan_ring(cell, plan)
    draw_tracks(cell, plan)
    columns = draw_spines(cell, plan)
    return summarise(plan, columns)
