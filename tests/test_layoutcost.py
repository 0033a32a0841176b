# ------------------------------------------------------------------------------
# test_layoutcost.py    tests of the layout cost table and decks
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hokvane.bench import layoutcost, layoutdeck

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layoutcost"

# bench -> (case file, name in the run folder)
LOGS = {
    "noise":   [("noise_run.log", "run.log")],
    "match":   [("match_run.log", "run.log")],
    "twotone": [("twotone_run.log", "run.log"), ("twotone_post.log", "post.log")],
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def sim_folder(base, side, changed=None):
    """A signoff sim output folder of one side, from the case logs, with figures set."""
    changed = changed or {}
    for bench, files in LOGS.items():
        for corner in layoutcost.CORNERS:
            folder = base / "spec" / (bench + layoutcost.SIDES[side]) / corner
            folder.mkdir(parents=True)
            for case, name in files:
                text = (CASES / case).read_text()
                for figure, value in changed.items():
                    text = re.sub(rf"(?m)^{figure} = .*$", f"{figure} = {value!r}", text)
                (folder / name).write_text(text)
    return base


def run(*args):
    return subprocess.run([sys.executable, "-m", "hokvane.bench.layoutcost", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def row(stdout, figure, corner):
    for line in stdout.splitlines():
        words = line.split()
        if words[:2] == [figure, corner]:
            return words
    raise AssertionError(f"no row {figure} {corner} in\n{stdout}")


@pytest.fixture
def runs(tmp_path):
    schematic = sim_folder(tmp_path / "schematic", "schematic")
    extracted = sim_folder(tmp_path / "layout", "extracted")
    return schematic, extracted

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_case_logs_give_their_printed_figures(runs):
    table = layoutcost.values(*runs)
    assert table[("noise", "nf_db", "dB", "slow_lowres", True)] == (4.4757986757, 4.4757986757)
    assert table[("twotone", "iip3_dbm", "dBm", "slow", True)] == (0.832497, 0.832497)
    assert len(table) == len(layoutcost.FIGURES) * len(layoutcost.CORNERS)


def test_unequal_values_in_both_orders(tmp_path):
    low = sim_folder(tmp_path / "low", "schematic", {"nf_db": 4.25, "s11_db": -12.5})
    high = sim_folder(tmp_path / "high", "extracted", {"nf_db": 4.75, "s11_db": -11.0})
    result = run(low, high)
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "noise.nf_db", "slow_lowres")[2:6] == ["*", "4.2500", "4.7500", "+0.5000"]
    assert row(result.stdout, "match.s11_db", "slow")[2:6] == ["*", "-12.5000", "-11.0000", "+1.5000"]

    low = sim_folder(tmp_path / "low_layout", "extracted", {"nf_db": 4.25, "s11_db": -12.5})
    high = sim_folder(tmp_path / "high_schematic", "schematic", {"nf_db": 4.75, "s11_db": -11.0})
    result = run(high, low)
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "noise.nf_db", "typical")[2:5] == ["4.7500", "4.2500", "-0.5000"]
    assert row(result.stdout, "match.s11_db", "slow")[2:6] == ["*", "-11.0000", "-12.5000", "-1.5000"]


def test_missing_run_folder_fails(runs, tmp_path):
    schematic, extracted = runs
    result = run(schematic, tmp_path / "never_run")
    assert result.returncode == 2
    assert "no run folder" in result.stderr
    assert result.stdout == ""

    shutil.rmtree(extracted / "spec" / "match_layout" / "slow")
    result = run(schematic, extracted)
    assert result.returncode == 2
    assert "no run of match_layout at slow" in result.stderr
    assert result.stdout == ""


def test_garbled_figure_file_fails(runs):
    schematic, extracted = runs
    shutil.copy(CASES / "garbled_post.log", extracted / "spec" / "twotone_layout" / "slow" / "post.log")
    result = run(schematic, extracted)
    assert result.returncode == 2
    assert "iip3_dbm is '0.83249tone1_mv = 62.6756', not a number" in result.stderr
    assert result.stdout == ""


def test_missing_figure_fails(runs):
    schematic, extracted = runs
    log = schematic / "spec" / "noise_schematic" / "slow_lowres" / "run.log"
    log.write_text(re.sub(r"(?m)^gain_db = .*\n", "", log.read_text()))
    result = run(schematic, extracted)
    assert result.returncode == 2
    assert "no figure gain_db" in result.stderr
    assert result.stdout == ""

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_deck_takes_the_extracted_cell_under_renamed_parents():
    text = layoutdeck.substitute((CASES / "bench.spice").read_text(),
                                 (CASES / "leaf_cell.spice").read_text(), "leaf_cell")
    lines = text.splitlines()
    assert lines[0] == "* layout cost case bench"
    assert lines[1] == "xdut IN OUT VDD 0 top_cell_layoutcost"
    assert lines[-1] == ".end"
    assert "x1 IN MID VDD VSS middle_cell_layoutcost" in lines
    assert "x1 B A VSS leaf_cell_layoutcost" in lines
    assert "x2 MID OUT VDD VSS other_cell" in lines
    assert ".subckt leaf_cell_layoutcost D G VSS" in lines
    assert "R0 D D__1 2.5" in lines
    assert "print v(xdut.mid)" in lines


def test_deck_refuses_other_ports():
    extracted = (CASES / "leaf_cell.spice").read_text().replace("leaf_cell D G VSS", "leaf_cell G D VSS")
    with pytest.raises(layoutdeck.DeckError, match="ports g d vss of leaf_cell"):
        layoutdeck.substitute((CASES / "bench.spice").read_text(), extracted, "leaf_cell")


# ------------------------------------------------------------------------------
# Split options of the deck writer
# ------------------------------------------------------------------------------

def split_deck(drop_c=None, short_r=None, extracted=None):
    extracted = extracted or (CASES / "split_cell.spice").read_text()
    text = layoutdeck.substitute((CASES / "bench.spice").read_text(), extracted, "leaf_cell",
                                 drop_c=drop_c, short_r=short_r)
    return text.splitlines()


def test_split_drops_the_capacitors_on_a_net_only():
    lines = split_deck(drop_c={"D"})
    assert "Cw0 D__1 VSS 1.2e-15" not in lines
    assert "Cw2 D__1 G__1 0.3e-15" not in lines
    assert "Cw1 G__1 VSS 0.8e-15" in lines
    assert "Rw0 D D__1 2.5" in lines


def test_split_drops_every_capacitor_with_all():
    lines = split_deck(drop_c="all")
    assert not [line for line in lines if line.startswith("Cw")]
    assert "X0 D__1 G__1 VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0" in lines


def test_split_shorts_the_resistors_inside_a_net_only():
    lines = split_deck(short_r={"G"})
    assert f"Rw1 G G__1 {layoutdeck.SHORT_OHM}" in lines
    assert "Rw0 D D__1 2.5" in lines
    assert "Rw2 D__1 G__1 1e6" in lines
    lines = split_deck(short_r="all")
    assert f"Rw0 D D__1 {layoutdeck.SHORT_OHM}" in lines
    assert "Rw2 D__1 G__1 1e6" not in lines
    assert "Cw0 D__1 VSS 1.2e-15" in lines


def test_split_refuses_a_net_the_cell_does_not_have():
    with pytest.raises(layoutdeck.DeckError, match="no net XQ"):
        split_deck(drop_c={"XQ"})


def test_split_refuses_a_wire_element_without_a_value():
    extracted = (CASES / "split_cell.spice").read_text().replace("Cw1 G__1 VSS 0.8e-15", "Cw1 G__1 VSS")
    with pytest.raises(layoutdeck.DeckError, match="has no value"):
        split_deck(drop_c={"D"}, extracted=extracted)


def test_split_command_line_refuses_an_empty_net_list(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hokvane.bench.layoutdeck", CASES / "bench.spice",
                             CASES / "split_cell.spice", "leaf_cell", "--out", tmp_path / "deck.spice",
                             "--drop-capacitance", ","], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "no net given" in result.stderr
    assert not (tmp_path / "deck.spice").exists()


def test_split_takes_no_value_or_model_for_a_net():
    for name in ("2.5", "sg13_lv_nmos"):
        with pytest.raises(layoutdeck.DeckError, match=f"no net {name}"):
            split_deck(short_r={name})
