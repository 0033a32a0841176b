# ------------------------------------------------------------------------------
# cmim.py    cap_cmim unit arrays
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from . import draw, tech

# ------------------------------------------------------------------------------
# Rules in nm (SG13G2 Layout Rules) and model values
# ------------------------------------------------------------------------------

GRID         = 5
MIM_WIDTH    = 1140      # MIM.a
MIM_SPACE    = 600       # MIM.b
MIM_M5_ENC   = 600       # MIM.c
MIM_MIN_AREA = 1.3       # MIM.f, um2
MIM_MAX_AREA = 5625.0    # MIM.g, um2

CA = 1.5                 # fF/um2, cap_carea of the typical corner
CP = 0.04                # fF/um, CJSW of cmim_core

# 18.205 um is the square unit on the 5 nm grid nearest to 500 fF, so four
# units make 2 pF within 0.01 %
UNIT = 18205


@dataclass
class CmimArray:
    columns: int
    rows: int
    unit_w: int
    unit_l: int
    plus: tuple
    minus: tuple

    @property
    def units(self):
        return self.columns * self.rows

    @property
    def capacitance(self):
        """Nominal capacitance in fF from the area and perimeter terms."""
        return self.units * unit_capacitance(self.unit_w, self.unit_l)


def unit_capacitance(unit_w, unit_l):
    """Typical capacitance of one unit in fF; sizes in nm."""
    w, l = unit_w / 1000, unit_l / 1000
    return CA * w * l + CP * 2 * (w + l)


def _check(columns, rows, unit_w, unit_l):
    for key, value in (("columns", columns), ("rows", rows)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{key} must be a positive whole number, not {value!r}")
    for key, value in (("unit_w", unit_w), ("unit_l", unit_l)):
        if isinstance(value, bool) or not isinstance(value, int) or value < MIM_WIDTH:
            raise ValueError(f"{key} must be at least {MIM_WIDTH} nm (MIM.a), not {value!r}")
        if value % GRID:
            raise ValueError(f"{key} of {value} nm is off the {GRID} nm grid")
    area = unit_w * unit_l / 1e6
    if not MIM_MIN_AREA <= area <= MIM_MAX_AREA:
        raise ValueError(f"unit area {area:.2f} um2 is outside MIM.f and MIM.g")


def array_size(columns, rows, unit_w=UNIT, unit_l=UNIT):
    """Width and height in nm of the Metal5 sheet of an array."""
    return (columns * (unit_w + MIM_SPACE) - MIM_SPACE + 2 * MIM_M5_ENC,
            rows * (unit_l + MIM_SPACE) - MIM_SPACE + 2 * MIM_M5_ENC)


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def cmim_array(layout, name, columns, rows, unit_w, unit_l):
    """Parallel cap_cmim units in rows and columns; sizes in nm."""
    _check(columns, rows, unit_w, unit_l)
    library = tech.load_pcells()
    unit = layout.create_cell("cmim", library.name(),
                              {"w": f"{unit_w / 1000:g}u", "l": f"{unit_l / 1000:g}u"})
    pitch_x = unit_w + MIM_SPACE
    pitch_y = unit_l + MIM_SPACE
    origin = db.Trans(MIM_M5_ENC, MIM_M5_ENC)
    width, height = array_size(columns, rows, unit_w, unit_l)
    minus = (0, 0, width, height)
    plate = _unit_plate(unit).transformed(origin)
    plus = (plate.left, plate.bottom,
            (columns - 1) * pitch_x + plate.right, (rows - 1) * pitch_y + plate.top)
    result = CmimArray(columns, rows, unit_w, unit_l, plus, minus)

    # a block and its parts share one cell of each array
    if layout.has_cell(name):
        return layout.cell(name), result
    cell = layout.create_cell(name)

    # units at MIM.b spacing
    cell.insert(db.CellInstArray(unit.cell_index(), origin,
                                 db.Vector(pitch_x, 0), db.Vector(0, pitch_y),
                                 columns, rows))

    # bottom plates share one Metal5 sheet
    draw.box(cell, tech.METAL5, *minus)

    # The top plates are joined by one TopMetal1 sheet. It stays inside the
    # outer MIM edges (MIM.e) and fills the gaps between the unit plates,
    # which are narrower than TM1.b.
    draw.box(cell, tech.TOPMETAL1, *plus)

    # ports, top plate first
    draw.port(cell, tech.TOPMETAL1, "PLUS", *plus)
    draw.port(cell, tech.METAL5, "MINUS", 0, 0, MIM_M5_ENC, height)
    return cell, result


def _unit_plate(unit):
    layout = unit.layout()
    region = db.Region(unit.begin_shapes_rec(layout.layer(*tech.TOPMETAL1)))
    if region.is_empty():
        raise RuntimeError("the kit's cmim PCell drew no TopMetal1 plate")
    return region.bbox()


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def hk_cmim_array_2p(layout, name="hk_cmim_array_2p"):
    return cmim_array(layout, name, 2, 2, UNIT, UNIT)


def hk_cmim_array_4p(layout, name="hk_cmim_array_4p"):
    return cmim_array(layout, name, 4, 2, UNIT, UNIT)


def hk_cmim_row_2p(layout, name="hk_cmim_row_2p"):
    return cmim_array(layout, name, 4, 1, UNIT, UNIT)


CELLS = {
    "hk_cmim_array_2p": hk_cmim_array_2p,
    "hk_cmim_array_4p": hk_cmim_array_4p,
    "hk_cmim_row_2p":   hk_cmim_row_2p,
}
