# ------------------------------------------------------------------------------
# test_celllist.py    the one cell list and what reads it
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from hokvane import celllist
from hokvane.celllist import CellListError
from hokvane.layout import build

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "celllist"
CONFIG = ROOT / "signoff" / "downconverter.toml"


def test_drawn_cells_leave_out_empty_layouts():
    path = CASES / "two_drawn.toml"
    assert celllist.cells(path) == ["hk_a", "hk_b", "hk_top"]
    assert celllist.cells(path, drawn=True) == ["hk_a", "hk_b"]


@pytest.mark.parametrize("name, message", [
    ("unlisted.toml", "unlisted cells"),
    ("twice.toml", "listed twice"),
    ("no_library.toml", "no \\[library\\] cells list"),
    ("garbled.toml", "garbled.toml"),
    ("missing.toml", "no such configuration"),
])
def test_bad_configurations_fail(name, message):
    with pytest.raises(CellListError, match=message):
        celllist.cells(CASES / name, drawn=True)


def test_command_fails_on_a_bad_configuration(capsys):
    assert celllist.main([str(CASES / "garbled.toml")]) == 1
    assert capsys.readouterr().out == ""


def test_every_drawn_cell_has_a_generator_and_every_generator_a_cell():
    drawn = set(celllist.cells(CONFIG, drawn=True))
    assert drawn == set(build.registry())


def test_every_cell_has_a_schematic_and_a_symbol():
    for name in celllist.cells(CONFIG):
        assert (ROOT / "xschem" / f"{name}.sch").is_file(), name
        assert (ROOT / "xschem" / f"{name}.sym").is_file(), name
