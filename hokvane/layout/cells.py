# ------------------------------------------------------------------------------
# cells.py    primitive cells of the downconverter core
# ------------------------------------------------------------------------------

import klayout.db as db

from . import draw, guard, tech
from .array import ArraySpec, Device, draw_array


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def ring_port(cell, result, net):
    """Closed guard ring at the array's inner box, labelled as a port."""
    box = guard.guard_ring(cell, result.ring_kind, *result.inner)
    draw.port(cell, tech.METAL1, net, box[0], result.inner[1],
              result.inner[0], result.inner[3])


def ratio_rows(ratio, units, rows):
    """Unit sequences of a ratioed pair, device "A" ratio times "B".

    Every row holds the same share of each device, and the B units of a row
    are spread symmetrically about its centre, so the pair is common-centroid
    in both directions.
    """
    if units % rows:
        raise ValueError(f"{units} units of B do not split into {rows} rows")
    per_row_b = units // rows
    per_row = per_row_b * (ratio + 1)
    places = set()
    for index in range(per_row_b):
        left = round((index + 0.5) * per_row / per_row_b - 0.5)
        places.add(left)
    sequence = ["B" if place in places else "A" for place in range(per_row)]
    if sequence != sequence[::-1]:
        mirrored = _mirror_fix(sequence)
        # an odd count of B in an even row has no mirror-symmetric place
        if mirrored.count("B") == per_row_b:
            sequence = mirrored
    return [list(sequence) for _ in range(rows)]


def _mirror_fix(sequence):
    half = len(sequence) // 2
    left = sequence[:half]
    middle = sequence[half:len(sequence) - half]
    return left + middle + left[::-1]


# ------------------------------------------------------------------------------
# hk_cg_device
# ------------------------------------------------------------------------------

def _one_device(layout, name, kind, device, fingers, rows, source, ring, length=tech.GATE_L):
    """One device in rows of 2 um fingers inside a tap ring on the net ring."""
    if fingers % (2 * rows):
        raise ValueError(f"{fingers} fingers do not fill {rows} rows of whole units")
    cell = layout.create_cell(name)
    spec = ArraySpec(
        kind=kind,
        rows=[[device] * (fingers // (2 * rows)) for _ in range(rows)],
        devices={device: Device(gate="G", drain="D")},
        source=source,
        ring_net=ring,
        length=length,
    )
    result = draw_array(cell, spec)
    ring_port(cell, result, ring)
    return cell, result


def hk_cg_device(layout, fingers=120, rows=5, name="hk_cg_device"):
    """Common-gate input device: one NMOS in rows of 2 um fingers."""
    return _one_device(layout, name, "nmos", "M1", fingers, rows, source="S", ring="VSS")


# ------------------------------------------------------------------------------
# hk_cs_pair
# ------------------------------------------------------------------------------

def hk_cs_pair(layout, kind="nmos", ratio=7, units=14, rows=7, name="hk_cs_pair",
               nets=None):
    """Ratioed common-source pair M2:M3 = ratio:1 in two-finger units."""
    nets = nets or {"drain": "D", "gate_a": "G2", "gate_b": "G3",
                    "source": "VSS", "ring": "VSS"}
    cell = layout.create_cell(name)
    spec = ArraySpec(
        kind=kind,
        rows=ratio_rows(ratio, units, rows),
        devices={
            "A": Device(gate=nets["gate_a"], drain=nets["drain"]),
            "B": Device(gate=nets["gate_b"], drain=nets["drain"]),
        },
        source=nets["source"],
        ring_net=nets["ring"],
    )
    result = draw_array(cell, spec)
    ring_port(cell, result, nets["ring"])
    return cell, result


# ------------------------------------------------------------------------------
# hk_pmos_source
# ------------------------------------------------------------------------------

MP_LENGTH = 500


def hk_pmos_source(layout, fingers=144, rows=6, length=MP_LENGTH, name="hk_pmos_source"):
    """PMOS current source MP: one device in rows of 2 um fingers, source and
    ring on VDD, so the end dummies are shorted on VDD."""
    return _one_device(layout, name, "pmos", "MP", fingers, rows, source="VDD", ring="VDD",
                       length=length)


CELLS = {
    "hk_cg_device":   hk_cg_device,
    "hk_cs_pair":     hk_cs_pair,
    "hk_pmos_source": hk_pmos_source,
}
