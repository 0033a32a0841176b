# ------------------------------------------------------------------------------
# test_layout.py    tests of the primitive generators
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from hokvane.layout import cells, tech


def gates(cell):
    layout = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.GATPOLY)))
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*tech.ACTIV)))
    return (poly & activ).merged()


def test_ratio_rows_keep_ratio_and_symmetry():
    rows = cells.ratio_rows(6, 10, 5)
    assert len(rows) == 5
    for row in rows:
        assert row.count("A") == 6 * row.count("B") == 12
        assert row == row[::-1]


def test_ratio_rows_refuse_uneven_split():
    with pytest.raises(ValueError):
        cells.ratio_rows(6, 10, 3)


def test_cg_device_gate_count():
    layout = cells.new_layout()
    cell, result = cells.hk_cg_device(layout)
    assert result.fingers == {"G": 80}
    assert result.off_dummies == 8
    # 80 device gates and two dummies in each of 4 rows, each 2 um wide
    assert gates(cell).count() == 88
    assert all(abs(polygon.bbox().height() - 2000) == 0 for polygon in gates(cell).each())


def test_cg_device_refuses_partial_rows():
    with pytest.raises(ValueError):
        cells.hk_cg_device(cells.new_layout(), fingers=42, rows=4)


def test_cs_pair_gate_count():
    layout = cells.new_layout()
    cell, result = cells.hk_cs_pair(layout)
    assert result.fingers == {"G2": 120, "G3": 20}
    assert result.off_dummies == 0
    assert gates(cell).count() == 150
