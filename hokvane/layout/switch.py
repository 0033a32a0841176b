# ------------------------------------------------------------------------------
# switch.py    NMOS-PMOS switch quad of the ring mixer
# ------------------------------------------------------------------------------

from . import draw, tech
from .array import ArraySpec, Device, draw_array
from .guard import RING_WIDTH
from .cells import ring_port

ARRAY_GAP = 2000

# Switch nodes and LO phases of the ring. Each transmission gate joins an
# XP/XN node to an IF node, and its PMOS takes the LO phase opposite to its NMOS.
SWITCHES = {
    "S1": ("XP", "IFP", "LOP"),
    "S2": ("XN", "IFN", "LOP"),
    "S3": ("XP", "IFN", "LON"),
    "S4": ("XN", "IFP", "LON"),
}
OPPOSITE = {"LOP": "LON", "LON": "LOP"}

# Metal2 tracks of a row from the bottom up, by the row's IF node, and the
# Metal3 spines from the left. Each IF track and spine has XP and XN beside
# it at equal gaps, so the RF on XP and XN cancels on each IF node. IFN
# takes two spines for that. The LO spines stay on the right, away from the
# bias columns that the core runs up beside the quad's left edge, because LO
# coupled onto the CG bias brings the RF back out at the IF pins.
ROW_TRACKS = {"IFP": ("XP", "IFP", "XN"), "IFN": ("XP", "IFN", "XN")}
SPINES     = ("IFN", "XP", "IFP", "XN", "IFN", "LON", "LOP")


def interleave(first, second, count):
    """Units of two devices alternated in pairs, count of each."""
    sequence = []
    for index in range(count):
        pair = [first, second] if index % 2 == 0 else [second, first]
        sequence += pair
    return sequence


def switch_rows(units, rows):
    """Rows of units, alternating between the IFP and IFN diffusions.

    Each row shares one IF node as its source diffusion and holds the two
    switches of that node, so the row ends sit on the IF node.
    """
    if rows % 2:
        raise ValueError(f"{rows} rows do not split between IFP and IFN")
    if units % (rows // 2):
        raise ValueError(f"{units} units of each switch do not fill {rows} rows")
    per_row = units // (rows // 2)
    layout_rows = []
    sources = []
    for row in range(rows):
        if row % 2 == 0:
            layout_rows.append(interleave("S1", "S4", per_row))
            sources.append("IFP")
        else:
            layout_rows.append(interleave("S3", "S2", per_row))
            sources.append("IFN")
    return layout_rows, sources


def switch_devices(kind):
    devices = {}
    for name, (node, _, phase) in SWITCHES.items():
        gate = phase if kind == "nmos" else OPPOSITE[phase]
        devices[name] = Device(gate=gate, drain=node)
    return devices


def switch_spec(kind, fingers, rows):
    """Array of one row type of the quad, each switch of the given finger count."""
    if fingers % 2:
        raise ValueError(f"{fingers} fingers do not make whole two-finger units")
    layout_rows, sources = switch_rows(fingers // 2, rows)
    return ArraySpec(
        kind=kind,
        rows=layout_rows,
        devices=switch_devices(kind),
        source=sources[0],
        ring_net="VSS" if kind == "nmos" else "VDD",
        row_sources=sources,
        track_order=[ROW_TRACKS[source] for source in sources],
        spine_order=SPINES,
    )


def switch_array(cell, kind, fingers, rows):
    """One row type of the quad in its ring."""
    spec = switch_spec(kind, fingers, rows)
    result = draw_array(cell, spec)
    ring_port(cell, result, spec.ring_net)
    return result


# ------------------------------------------------------------------------------
# hk_switch_quad
# ------------------------------------------------------------------------------

def hk_switch_quad(layout, nmos_fingers=10, pmos_fingers=20, nmos_rows=2, pmos_rows=4,
                   name="hk_switch_quad"):
    """Four transmission gates, NMOS row below and PMOS row above in its NWell."""
    cell = layout.create_cell(name)
    nmos = switch_array(cell, "nmos", nmos_fingers, nmos_rows)

    pmos_cell = layout.create_cell(f"{name}_pmos")
    pmos = switch_array(pmos_cell, "pmos", pmos_fingers, pmos_rows)
    columns = [(net, x0, x1) for net, (x0, _, x1, _) in nmos.columns]
    if columns != [(net, x0, x1) for net, (x0, _, x1, _) in pmos.columns]:
        raise ValueError("the NMOS and PMOS arrays must put their spines in the same columns")

    # PMOS array above the NMOS ring, its NWell clear of the ptap ring
    nmos_top = nmos.inner[3] + RING_WIDTH
    shift = draw.place(cell, pmos_cell, pmos_cell.bbox().left, nmos_top + ARRAY_GAP).disp.y
    layout.delete_cell(pmos_cell.cell_index())

    # Every spine runs from the lowest bar to the highest, so that XP and XN
    # cross the same IF tracks and run alike beside each IF spine.
    low = min(box[1] for _, box in nmos.columns)
    high = max(box[3] for _, box in pmos.columns) + shift
    for _, (x0, _, x1, _) in nmos.columns:
        draw.box(cell, tech.METAL3, x0, low, x1, high)

    nmos.fingers.update({f"p{net}": count for net, count in pmos.fingers.items()})
    nmos.off_dummies += pmos.off_dummies
    return cell, nmos


CELLS = {
    "hk_switch_quad": hk_switch_quad,
}
