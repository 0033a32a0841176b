# ------------------------------------------------------------------------------
# guard.py    ptap and ntap guard rings
# ------------------------------------------------------------------------------

from . import draw, tech

RING_WIDTH = 360


def guard_ring(cell, kind, x0, y0, x1, y1, width=RING_WIDTH):
    """Closed tap ring whose inner edge is the box (x0, y0, x1, y1).

    kind is "ptap" (p substrate, for NMOS and rppd) or "ntap" (in NWell,
    for PMOS). Returns the outer box of the ring's Activ.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind}")
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for side in sides:
        draw.box(cell, tech.ACTIV, *side)
        draw.box(cell, tech.METAL1, *side)

    # contacts along each side, corners on the horizontal sides
    draw.contacts(cell, outer[0], outer[1], outer[2], y0, margin=100)
    draw.contacts(cell, outer[0], y1, outer[2], outer[3], margin=100)
    draw.contacts(cell, outer[0], y0, x0, y1, margin=100)
    draw.contacts(cell, x1, y0, outer[2], y1, margin=100)

    if kind == "ptap":
        grow = tech.PSD_ACTIV_ENC
        for side in sides:
            draw.box(cell, tech.PSD, side[0] - grow, side[1] - grow,
                     side[2] + grow, side[3] + grow)
    else:
        grow = tech.NWELL_NTAP_ENC
        draw.box(cell, tech.NWELL, outer[0] - grow, outer[1] - grow,
                 outer[2] + grow, outer[3] + grow)
    return outer
