# ------------------------------------------------------------------------------
# test_celllist.py    the one cell list and what reads it
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from hokvane import celllist
from hokvane.celllist import CellListError
from hokvane.layout import build

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "celllist"
CONFIG   = ROOT / "signoff" / "downconverter.toml"
FRONTEND = ROOT / "signoff" / "frontend.toml"


def test_drawn_cells_leave_out_empty_layouts():
    path = CASES / "two_drawn.toml"
    assert celllist.cells(path) == ["hk_a", "hk_b", "hk_top"]
    assert celllist.cells(path, drawn=True) == ["hk_a", "hk_b"]


def test_union_lists_each_cell_once_in_first_order():
    paths = [CASES / "two_drawn.toml", CASES / "block.toml"]
    assert celllist.union(paths) == ["hk_a", "hk_b", "hk_top", "hk_path", "hk_block"]
    assert celllist.union(paths, drawn=True) == ["hk_a", "hk_b"]
    assert celllist.union(paths[::-1]) == ["hk_b", "hk_top", "hk_path", "hk_block", "hk_a"]


def test_command_prints_the_union(capsys):
    assert celllist.main([str(CASES / "two_drawn.toml"), str(CASES / "block.toml")]) == 0
    assert capsys.readouterr().out == "hk_a hk_b hk_top hk_path hk_block\n"


def test_union_fails_on_either_bad_configuration():
    with pytest.raises(CellListError, match="listed twice"):
        celllist.union([CASES / "two_drawn.toml", CASES / "twice.toml"])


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
    drawn = set(celllist.union([CONFIG, FRONTEND], drawn=True))
    assert drawn == set(build.registry())


@pytest.mark.parametrize("config", [CONFIG, FRONTEND])
def test_every_cell_has_a_schematic_and_a_symbol(config):
    for name in celllist.cells(config):
        assert (ROOT / "xschem" / f"{name}.sym").is_file(), name
        assert (ROOT / "xschem" / f"{name}.sch").is_file(), name
