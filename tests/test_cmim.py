# ------------------------------------------------------------------------------
# test_cmim.py    tests of the cap_cmim array generator
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hokvane.layout import cells, cmim, tech

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "studies" / "cmim_capacitance.spice"
HAND = {"hk_cmim_array_2p": 2000.183, "hk_cmim_array_4p": 4000.367}


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def texts(cell, layer):
    layout = cell.layout()
    return [(item.shape().text_string, item.trans() * db.Point() + item.shape().text.trans.disp)
            for item in cell.begin_shapes_rec(layout.layer(*layer)) if item.shape().is_text()]


# the layout is kept in the table, because klayout frees its cells with it
@pytest.fixture(scope="module")
def arrays():
    layout = cells.new_layout()
    table = {name: make(layout) for name, make in cmim.CELLS.items()}
    table["layout"] = layout
    return table


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, units", [("hk_cmim_array_2p", 4), ("hk_cmim_array_4p", 8),
                                         ("hk_cmim_row_2p", 4)])
def test_unit_count_and_size(arrays, name, units):
    cell, result = arrays[name]
    plates = region(cell, tech.MIM)
    assert result.units == units
    assert plates.count() == units
    for plate in plates.each():
        assert plate.bbox().width() == plate.bbox().height() == cmim.UNIT


def test_four_picofarad_is_twice_two_picofarad(arrays):
    _, small = arrays["hk_cmim_array_2p"]
    _, large = arrays["hk_cmim_array_4p"]
    assert (small.unit_w, small.unit_l) == (large.unit_w, large.unit_l)
    assert large.units == 2 * small.units


def test_nominal_values(arrays):
    assert cmim.unit_capacitance(cmim.UNIT, cmim.UNIT) == pytest.approx(500.0458, abs=1e-3)
    assert arrays["hk_cmim_array_2p"][1].capacitance == pytest.approx(2000, rel=1e-3)
    assert arrays["hk_cmim_array_4p"][1].capacitance == pytest.approx(4000, rel=1e-3)
    assert arrays["hk_cmim_row_2p"][1].capacitance == pytest.approx(2000, rel=1e-3)


def test_row_is_one_unit_high(arrays):
    row, result = arrays["hk_cmim_row_2p"]
    square, _ = arrays["hk_cmim_array_2p"]
    assert (result.columns, result.rows) == (4, 1)
    assert row.bbox().height() == cmim.UNIT + 2 * cmim.MIM_M5_ENC
    assert row.bbox().width() == arrays["hk_cmim_array_4p"][0].bbox().width()
    assert cmim.array_size(2, 2) == (square.bbox().width(), square.bbox().height())


# ------------------------------------------------------------------------------
# Plates and ports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["hk_cmim_array_2p", "hk_cmim_array_4p", "hk_cmim_row_2p"])
def test_each_plate_net_is_one_polygon(arrays, name):
    cell, _ = arrays[name]
    top = region(cell, tech.TOPMETAL1)
    bottom = region(cell, tech.METAL5)
    plates = region(cell, tech.MIM)
    assert top.count() == 1
    assert bottom.count() == 1
    assert (region(cell, tech.VMIM) - top).is_empty()
    assert (plates.sized(cmim.MIM_M5_ENC) - bottom).is_empty()


@pytest.mark.parametrize("name", ["hk_cmim_array_2p", "hk_cmim_array_4p", "hk_cmim_row_2p"])
def test_ports_are_labelled_on_their_plates(arrays, name):
    cell, _ = arrays[name]
    top = region(cell, tech.TOPMETAL1)
    bottom = region(cell, tech.METAL5)
    plus = texts(cell, tech.TOPMETAL1TXT)
    minus = texts(cell, tech.METAL5TXT)
    assert [text for text, _ in plus] == ["PLUS"]
    assert [text for text, _ in minus] == ["MINUS"]
    assert top.interacting(db.Region(db.Box(plus[0][1], plus[0][1]).enlarged(1))).count() == 1
    at_minus = db.Region(db.Box(minus[0][1], minus[0][1]).enlarged(1))
    assert bottom.interacting(at_minus).count() == 1
    assert region(cell, tech.MIM).interacting(at_minus).is_empty()
    assert not region(cell, tech.TOPMETAL1PIN).is_empty()
    assert not region(cell, tech.METAL5PIN).is_empty()


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("columns, rows, unit_w, unit_l", [
    (2, 0, cmim.UNIT, cmim.UNIT),
    (0, 2, cmim.UNIT, cmim.UNIT),
    (2, -1, cmim.UNIT, cmim.UNIT),
    (2.0, 2, cmim.UNIT, cmim.UNIT),
    (2, 2, 1135, 5000),
    (2, 2, 1140, 1140),
    (2, 2, 75000, 75005),
    (2, 2, 18203, cmim.UNIT),
    (2, 2, None, cmim.UNIT),
    (True, 2, cmim.UNIT, cmim.UNIT),
])
def test_bad_arguments_raise(columns, rows, unit_w, unit_l):
    with pytest.raises(ValueError):
        cmim.cmim_array(cells.new_layout(), "bad", columns, rows, unit_w, unit_l)


@pytest.mark.parametrize("unit_w, unit_l", [(1140, 1145), (75000, 75000)])
def test_units_at_the_limits_are_drawn(unit_w, unit_l):
    layout = cells.new_layout()
    cell, _ = cmim.cmim_array(layout, "edge", 1, 1, unit_w, unit_l)
    plates = region(cell, tech.MIM)
    assert plates.count() == 1
    assert plates.bbox().width() == unit_w
    assert plates.bbox().height() == unit_l


# ------------------------------------------------------------------------------
# Capacitance study deck
# ------------------------------------------------------------------------------

def stand_in(name, value_ff, substrate_ff=5.0):
    """A netlist in the place of an extracted one, with a known plate capacitance."""
    return (f".subckt {name} PLUS MINUS\n"
            f"C1 PLUS MINUS {value_ff}f\n"
            f"C2 PLUS 0 {substrate_ff}f\n"
            f".ends\n")


def run_deck(tmp_path, netlists):
    extracted = tmp_path / "extracted"
    studies = tmp_path / "studies"
    extracted.mkdir(parents=True)
    studies.mkdir(parents=True)
    for name, text in netlists.items():
        (extracted / f"{name}.spice").write_text(text)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, studies)
    shutil.copy(DECK, studies)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=studies, capture_output=True,
                            text=True, env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=60)
    values = {key: float(value) for key, value in
              re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, values, result.stdout


def netlists(value_2p, value_4p):
    return {"hk_cmim_array_2p": stand_in("hk_cmim_array_2p", value_2p),
            "hk_cmim_array_4p": stand_in("hk_cmim_array_4p", value_4p)}


def test_deck_measures_between_the_plates(tmp_path):
    code, values, stdout = run_deck(tmp_path, netlists(1500.0, 3000.0))
    assert code == 1, stdout
    assert values["hand2p_ff"] == pytest.approx(HAND["hk_cmim_array_2p"], abs=0.01)
    assert values["hand4p_ff"] == pytest.approx(HAND["hk_cmim_array_4p"], abs=0.01)
    assert values["c2p_ff"] == pytest.approx(1500.0, rel=1e-4)
    assert values["c2p_in_ff"] == pytest.approx(1505.0, rel=1e-4)
    assert values["diff4p_pct"] == pytest.approx(-25.0, abs=0.01)


@pytest.mark.parametrize("share_2p, share_4p, passes", [
    (1.019, 1.0, True),
    (1.0, 0.981, True),
    (1.021, 1.0, False),
    (1.0, 1.021, False),
    (0.979, 1.0, False),
    (1.0, 0.979, False),
])
def test_deck_verdict_at_its_limit(tmp_path, share_2p, share_4p, passes):
    code, _, stdout = run_deck(tmp_path, netlists(share_2p * HAND["hk_cmim_array_2p"],
                                                  share_4p * HAND["hk_cmim_array_4p"]))
    assert (code == 0) == passes, stdout
    assert ("cmim_capacitance: PASS" in stdout) == passes


def test_deck_fails_on_missing_or_garbled_netlist(tmp_path):
    good = netlists(HAND["hk_cmim_array_2p"], HAND["hk_cmim_array_4p"])
    code, _, stdout = run_deck(tmp_path / "missing", {"hk_cmim_array_4p": good["hk_cmim_array_4p"]})
    assert code != 0
    assert "PASS" not in stdout
    code, _, stdout = run_deck(tmp_path / "garbled", {**good, "hk_cmim_array_2p": "garbled\n"})
    assert code != 0
    assert "PASS" not in stdout
