# ------------------------------------------------------------------------------
# rppd.py    rppd resistor cells with dummy segments and ptap ring
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from . import draw, guard, tech
from .cells import ring_port

# ------------------------------------------------------------------------------
# Kit figures of rppd (typical corner of the kit's ngspice model)
# ------------------------------------------------------------------------------

SHEET_OHMS     = 260.0    # rsh_rppd
WIDTH_GAIN_UM  = 0.012    # subcircuit weff adds 6 nm and the model's xw 6 nm more
END_OHM_UM     = 35.0     # rzspec, at each end
MIN_WIDTH_UM   = 0.5      # Rppd.a
MIN_LENGTH_UM  = 0.5      # rppd_minL of the PCell

# ------------------------------------------------------------------------------
# Placement in nm
# ------------------------------------------------------------------------------

# The gap lets the SalBlock of neighbours overlap by 40 nm. A gap between
# 0.4 and 0.82 um would leave a SalBlock notch below Sal.b.
SEGMENT_GAP    = 360
HEAD_METAL     = (130, 430)   # Metal1 of a head, out from the body's end
HEAD_INSET     = 20       # Metal1 of a head inside the body's sides
PAD_HEIGHT     = 800      # Metal1 pad of a port, for a Via1 from above
BUS_HEIGHT     = 3000     # ZL carries up to 2.11 mA in the core, Metal1 1 mA/um
RING_CLEARANCE = 400      # EXTB.c from the ring's pSD, with margin
STRAP_OVERLAP  = 100      # VSS strap into the ring's Metal1
PCELL_TEXT     = (63, 0)  # value label of the PCell

# ------------------------------------------------------------------------------
# Segments and plans
# ------------------------------------------------------------------------------

DUMMY = ("VSS", "VSS")


def snap(value_um):
    grid_um = tech.GRID / 1000
    return round(round(value_um / grid_um) * grid_um, 3)


@dataclass(frozen=True)
class Segment:
    width: float     # um
    length: float    # um

    def __post_init__(self):
        if self.width < MIN_WIDTH_UM:
            raise ValueError(f"segment width {self.width} um is below {MIN_WIDTH_UM} um")
        if self.length < MIN_LENGTH_UM:
            raise ValueError(f"segment length {self.length} um is below {MIN_LENGTH_UM} um")
        for name in ("width", "length"):
            value = getattr(self, name)
            if abs(snap(value) - value) > 1e-9:
                raise ValueError(f"segment {name} {value} um is off the {tech.GRID} nm grid")

    @property
    def ohms(self):
        """Resistance at the typical corner, body and both ends."""
        body = SHEET_OHMS * self.length / (self.width + WIDTH_GAIN_UM)
        return body + 2 * END_OHM_UM / self.width

    def pcell_parameters(self):
        return {"w": f"{self.width:g}u", "l": f"{self.length:g}u", "b": "0", "ps": "0.18u"}


def segment_for(ohms, width):
    """Straight segment of the given resistance at the typical corner."""
    if width < MIN_WIDTH_UM:
        raise ValueError(f"segment width {width} um is below {MIN_WIDTH_UM} um")
    body = ohms - 2 * END_OHM_UM / width
    if body <= 0:
        raise ValueError(f"{ohms} ohm is less than the end resistance of a {width} um segment")
    return Segment(width, snap(body * (width + WIDTH_GAIN_UM) / SHEET_OHMS))


UNIT    = segment_for(5000.0, 1.0)
WIDE    = segment_for(600.0, 2.0)
WIDE_R1 = segment_for(700.0, 2.0)


def chain(nodes):
    """(bottom, top) nets of segments in series, turning at alternate ends."""
    if len(nodes) < 2:
        raise ValueError("a chain needs at least two nodes")
    plan = []
    for index in range(len(nodes) - 1):
        start, end = nodes[index], nodes[index + 1]
        plan.append((start, end) if index % 2 == 0 else (end, start))
    return plan


def series_nodes(first, last, units, prefix):
    if units < 1:
        raise ValueError(f"{units} units in series")
    return [first] + [f"{prefix}{index}" for index in range(1, units)] + [last]


def units_between(plan, start, end):
    """Count of segments on the path from net start to net end."""
    links = {}
    for bottom, top in plan:
        if (bottom, top) == DUMMY:
            continue
        links.setdefault(bottom, []).append(top)
        links.setdefault(top, []).append(bottom)
    seen = {start: 0}
    queue = [start]
    while queue:
        net = queue.pop(0)
        for other in links.get(net, []):
            if other not in seen:
                seen[other] = seen[net] + 1
                queue.append(other)
    if end not in seen:
        raise ValueError(f"no path from {start} to {end}")
    return seen[end]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

@dataclass
class RppdResult:
    segment: Segment
    plan: list
    ports: dict = field(default_factory=dict)
    inner: tuple = ()
    outer: tuple = ()
    ring_kind: str = "ptap"

    @property
    def segments(self):
        return sum(1 for nets in self.plan if nets != DUMMY)

    @property
    def dummies(self):
        return sum(1 for nets in self.plan if nets == DUMMY)

    @property
    def resistor_width(self):
        """Width in um that carries the current of the widest port net."""
        return self.segment.width * max(
            sum(1 for nets in self.plan if nets != DUMMY and net in nets)
            for net in self.ports)

    def units_between(self, start, end):
        return units_between(self.plan, start, end)


def _runs(plan):
    """Contiguous runs of heads on the same net at the same end."""
    runs = []
    for end in (0, 1):
        current = None
        for index, nets in enumerate(plan):
            net = nets[end]
            if current and current[0] == net and current[3] == index - 1:
                current[3] = index
            else:
                current = [net, end, index, index]
                runs.append(current)
    # VSS runs are joined through the ring, every other net by one Metal1 box.
    seen = set()
    for net, _, _, _ in runs:
        if net != "VSS" and net in seen:
            raise ValueError(f"net {net} has heads apart in the row")
        seen.add(net)
    return [tuple(run) for run in runs]


def _place(cell, segment, count):
    layout = cell.layout()
    library = tech.load_pcells()
    variant = layout.create_cell("rppd", library.name(), segment.pcell_parameters())
    width = round(segment.width * 1000)
    pitch = width + SEGMENT_GAP
    for index in range(count):
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(index * pitch, 0)))

    # The PCell's own unlabelled pins and its value text are dropped, so that
    # the only pins in the cell are the labelled ports.
    cell.flatten(-1, True)
    for layer in (tech.METAL1PIN, PCELL_TEXT):
        index = layout.find_layer(db.LayerInfo(*layer))
        if index is not None:
            cell.shapes(index).clear()
    return [(index * pitch, index * pitch + width) for index in range(count)]


def _head_box(bodies, first, last, end, length, reach):
    x0 = bodies[first][0] + HEAD_INSET
    x1 = bodies[last][1] - HEAD_INSET
    if end == 0:
        return (x0, -HEAD_METAL[1] - reach, x1, -HEAD_METAL[0])
    return (x0, length + HEAD_METAL[0], x1, length + HEAD_METAL[1] + reach)


def draw_plan(layout, name, segment, plan, ports, dummies=1, pad=PAD_HEIGHT):
    """Row of rppd segments joined in Metal1 as the plan says, in a ptap ring.

    plan holds the (bottom, top) nets of each segment, left to right. Heads on
    the same net at the same end must be neighbours. Dummies are added at
    both ends of the row, and every head on VSS is strapped to the ring.
    """
    if dummies < 1:
        raise ValueError(f"{dummies} dummies at each end of the row")
    if not plan:
        raise ValueError("no segments in the plan")
    missing = [port for port in ports if not any(port in nets for nets in plan)]
    if missing:
        raise ValueError(f"ports {missing} are on no segment")
    plan = [DUMMY] * dummies + list(plan) + [DUMMY] * dummies
    runs = _runs(plan)

    cell = layout.create_cell(name)
    result = RppdResult(segment, plan)
    bodies = _place(cell, segment, len(plan))
    length = round(segment.length * 1000)

    # joins and port pads
    for net, end, first, last in runs:
        if net == "VSS":
            continue
        reach = pad if net in ports else 0
        box = _head_box(bodies, first, last, end, length, reach)
        draw.box(cell, tech.METAL1, *box)
        if net in ports:
            result.ports[net] = box

    # ring
    extent = cell.bbox()
    inner = (extent.left - RING_CLEARANCE, extent.bottom - RING_CLEARANCE,
             extent.right + RING_CLEARANCE, extent.top + RING_CLEARANCE)
    result.inner = inner
    result.outer = (inner[0] - guard.RING_WIDTH, inner[1] - guard.RING_WIDTH,
                    inner[2] + guard.RING_WIDTH, inner[3] + guard.RING_WIDTH)
    ring_port(cell, result, "VSS")

    # VSS heads to the ring
    for net, end, first, last in runs:
        if net != "VSS":
            continue
        if first != 0 and last != len(plan) - 1:
            raise ValueError(f"VSS heads {first} to {last} do not reach a row end")
        x0, y0, x1, y1 = _head_box(bodies, first, last, end, length, 0)
        if first == 0:
            x0 = inner[0] - STRAP_OVERLAP
        if last == len(plan) - 1:
            x1 = inner[2] + STRAP_OVERLAP
        draw.box(cell, tech.METAL1, x0, y0, x1, y1)

    for net, box in result.ports.items():
        draw.port(cell, tech.METAL1, net, *box)
    return cell, result

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def hk_rppd_series(layout, units, segment=UNIT, name=None):
    """Units of one segment in series between PLUS and MINUS."""
    name = name or f"hk_rppd_{units}x"
    plan = chain(series_nodes("PLUS", "MINUS", units, "n"))
    return draw_plan(layout, name, segment, plan, ("PLUS", "MINUS"))


def hk_rppd_parallel(layout, count, segment=WIDE, name=None, bus=BUS_HEIGHT):
    """Segments side by side between two Metal1 buses."""
    if count < 1:
        raise ValueError(f"{count} segments in parallel")
    name = name or f"hk_rppd_{count}p"
    plan = [("MINUS", "PLUS")] * count
    return draw_plan(layout, name, segment, plan, ("PLUS", "MINUS"), pad=bus)


def hk_rppd_300(layout):
    return hk_rppd_parallel(layout, 2, WIDE, "hk_rppd_300")


def hk_rppd_350(layout):
    return hk_rppd_parallel(layout, 2, WIDE_R1, "hk_rppd_350")


def hk_rppd_20k(layout):
    return hk_rppd_series(layout, 4, UNIT, "hk_rppd_20k")


def hk_rppd_10k(layout):
    return hk_rppd_series(layout, 2, UNIT, "hk_rppd_10k")


def hk_rppd_divider(layout, top=5, bottom=1, segment=UNIT, name="hk_rppd_divider"):
    """VDD to VCM through top units and VCM to VSS through bottom units."""
    if top < 1 or bottom < 1:
        raise ValueError(f"divider of {top} over {bottom} units")
    nodes = series_nodes("VDD", "VCM", top, "t")[:-1] + series_nodes("VCM", "VSS", bottom, "b")
    return draw_plan(layout, name, segment, chain(nodes), ("VDD", "VCM"))


CELLS = {
    "hk_rppd_300":     hk_rppd_300,
    "hk_rppd_350":     hk_rppd_350,
    "hk_rppd_20k":     hk_rppd_20k,
    "hk_rppd_10k":     hk_rppd_10k,
    "hk_rppd_divider": hk_rppd_divider,
}
