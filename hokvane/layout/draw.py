# ------------------------------------------------------------------------------
# draw.py    boxes, contact and via arrays, port labels
# ------------------------------------------------------------------------------

import klayout.db as db

from . import tech


def box(cell, layer, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(
        db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut_positions(low, high, size, space, margin):
    """Centres of as many cuts of the given size as fit between low and high."""
    span = high - low - 2 * margin
    count = (span - size) // (size + space) + 1 if span >= size else 0
    while count > 0:
        used = count * size + (count - 1) * space
        # first edge on the grid, inside the margin on both sides
        edge = low + margin + (span - used) // 2
        for candidate in (edge + (-edge) % tech.GRID, edge - edge % tech.GRID):
            if candidate >= low + margin and candidate + used <= high - margin:
                start = candidate + size // 2
                return [start + index * (size + space) for index in range(count)]
        count -= 1
    return []


def cut_array(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fills a box with a centred array of square cuts; returns the count."""
    count = 0
    for x in cut_positions(x0, x1, size, space, margin):
        for y in cut_positions(y0, y1, size, space, margin):
            box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
            count += 1
    return count


def contacts(cell, x0, y0, x1, y1, margin=tech.CONT_ACTIV_ENC):
    return cut_array(cell, tech.CONT, x0, y0, x1, y1,
                     tech.CONT_SIZE, tech.CONT_SPACE, margin)


def via1(cell, x0, y0, x1, y1):
    return cut_array(cell, tech.VIA1, x0, y0, x1, y1,
                     tech.VIA_SIZE, tech.VIA_SPACE, tech.VIA_ENC_END)


def via2(cell, x0, y0, x1, y1):
    return cut_array(cell, tech.VIA2, x0, y0, x1, y1,
                     tech.VIA_SIZE, tech.VIA_SPACE, tech.VIA_ENC_END)


def port(cell, metal, name, x0, y0, x1, y1):
    """Pin shape and text label of a port on one metal."""
    pin, text = tech.PIN_LAYERS[metal]
    box(cell, pin, x0, y0, x1, y1)
    layout = cell.layout()
    label = db.Text(name, db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
    cell.shapes(layout.layer(*text)).insert(label)


def place(cell, child, x, y):
    """Places a flattened copy of child with its box corner at (x, y)."""
    box = child.bbox()
    shift = db.Trans(x - box.left, y - box.bottom)
    instance = cell.insert(db.CellInstArray(child.cell_index(), shift))
    instance.flatten()
    return shift
