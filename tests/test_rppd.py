# ------------------------------------------------------------------------------
# test_rppd.py    tests of the rppd resistor cells
# ------------------------------------------------------------------------------

import functools
import re
from pathlib import Path

import klayout.db as db
import pytest

from hokvane.guardring import check_layout
from hokvane.layout import cells, rppd, tech

ROOT = Path(__file__).resolve().parents[1]

# segments and dummies of each cell
EXPECTED = {
    "hk_rppd_300":     (2, 2, rppd.WIDE),
    "hk_rppd_20k":     (4, 2, rppd.UNIT),
    "hk_rppd_10k":     (2, 2, rppd.UNIT),
    "hk_rppd_divider": (6, 2, rppd.UNIT),
}

PORTS = {
    "hk_rppd_300":     {"PLUS", "MINUS", "VSS"},
    "hk_rppd_20k":     {"PLUS", "MINUS", "VSS"},
    "hk_rppd_10k":     {"PLUS", "MINUS", "VSS"},
    "hk_rppd_divider": {"VDD", "VCM", "VSS"},
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@functools.cache
def build(name):
    """Cell and result of one generator, kept with its layout."""
    layout = cells.new_layout()
    cell, result = rppd.CELLS[name](layout)
    return layout, cell, result


def region(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return set()
    return {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}


def schematic_segments(name):
    """(w, l) in um of every rppd instance in the cell's schematic."""
    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    found = []
    for block in re.findall(r"C \{sg13g2_pr/rppd\.sym\}[^{]*\{([^}]*)\}", text):
        values = dict(re.findall(r"(\w+)=(\S+)", block))
        assert values["b"] == "0" and values["m"] == "1" and values["body"] == "VSS"
        found.append((float(values["w"]) * 1e6, float(values["l"]) * 1e6))
    return found

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

def test_unit_segments_hit_their_values_by_hand():
    # 260 ohm/sq over w + 12 nm, and 35 ohm um at each end
    assert rppd.UNIT.ohms == pytest.approx(260 * 19.19 / 1.012 + 70, rel=1e-9)
    assert rppd.UNIT.ohms == pytest.approx(5000, rel=1e-3)
    assert rppd.WIDE.ohms / 2 == pytest.approx(300, rel=1e-3)


def test_segment_for_inverts_ohms():
    for ohms, width in ((5000, 1.0), (600, 2.0), (1200, 0.5)):
        segment = rppd.segment_for(ohms, width)
        assert segment.ohms == pytest.approx(ohms, abs=0.005 * 260 / width + 1e-6)


def test_segment_width_limit():
    rppd.Segment(0.5, 10.0)
    with pytest.raises(ValueError, match="below"):
        rppd.Segment(0.495, 10.0)


def test_segment_length_limit_and_grid():
    rppd.Segment(1.0, 0.5)
    with pytest.raises(ValueError, match="below"):
        rppd.Segment(1.0, 0.495)
    with pytest.raises(ValueError, match="grid"):
        rppd.Segment(1.0, 19.192)


def test_segment_for_refuses_values_below_the_ends():
    with pytest.raises(ValueError, match="end resistance"):
        rppd.segment_for(70.0, 1.0)
    with pytest.raises(ValueError, match="below"):
        rppd.segment_for(5000.0, 0.4)

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def test_chain_turns_at_alternate_ends():
    assert rppd.chain(["A", "n1", "n2", "B"]) == [("A", "n1"), ("n2", "n1"), ("n2", "B")]


def test_units_between_counts_the_path():
    plan = rppd.chain(["VDD", "t1", "VCM", "VSS"])
    assert rppd.units_between(plan, "VDD", "VCM") == 2
    assert rppd.units_between(plan, "VCM", "VSS") == 1
    assert rppd.units_between(plan, "VSS", "VDD") == 3
    with pytest.raises(ValueError, match="no path"):
        rppd.units_between(plan, "VDD", "OTHER")


def test_dummies_do_not_join_nets():
    plan = [rppd.DUMMY, ("A", "VSS"), rppd.DUMMY]
    with pytest.raises(ValueError, match="no path"):
        rppd.units_between(plan, "A", "B")

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_segment_and_dummy_counts(name):
    _, cell, result = build(name)
    segments, dummies, segment = EXPECTED[name]
    assert (result.segments, result.dummies) == (segments, dummies)
    assert result.segment == segment
    assert result.plan[0] == result.plan[-1] == rppd.DUMMY
    assert region(cell, tech.POLYRES).count() == segments + dummies


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_dummy_heads_sit_on_the_ring(name):
    _, cell, result = build(name)
    ring = db.Region(db.Box(*result.outer)) - db.Region(db.Box(*result.inner))
    metal = region(cell, tech.METAL1)
    ring_metal = metal.interacting(ring)
    bodies = sorted(region(cell, tech.POLYRES).each(), key=lambda body: body.bbox().left)
    for body in (bodies[0], bodies[-1]):
        box = body.bbox()
        for y in (box.bottom - 280, box.top + 280):
            head = db.Region(db.Box(box.center().x - 10, y - 10, box.center().x + 10, y + 10))
            assert not ring_metal.interacting(head).is_empty()


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_ports_are_labelled(name):
    _, cell, result = build(name)
    assert texts(cell, tech.METAL1TXT) == PORTS[name]
    assert set(result.ports) | {"VSS"} == PORTS[name]


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_every_body_is_under_extblock(name):
    _, cell, _ = build(name)
    bodies = region(cell, tech.POLYRES)
    assert (bodies - region(cell, tech.EXTBLOCK)).is_empty()


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_schematic_has_the_same_segments(name):
    _, _, result = build(name)
    found = schematic_segments(name)
    assert len(found) == len(result.plan)
    for width, length in found:
        assert width == pytest.approx(result.segment.width)
        assert length == pytest.approx(result.segment.length)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_guard_ring_check_passes(tmp_path, name):
    _, cell, _ = build(name)
    path = tmp_path / f"{name}.gds"
    cell.layout().write(str(path))
    result = check_layout(path)
    assert result.passed, result.lines
    assert result.bodies == sum(EXPECTED[name][:2])


def test_guard_ring_check_fails_without_the_ring(tmp_path):
    layout = cells.new_layout()
    cell, _ = rppd.hk_rppd_20k(layout)
    cell.shapes(layout.find_layer(db.LayerInfo(*tech.ACTIV))).clear()
    path = tmp_path / "hk_rppd_20k.gds"
    layout.write(str(path))
    result = check_layout(path)
    assert result.ran and not result.passed
    assert len(result.findings) == 6
    assert all("has no closed ptap ring" in line for line in result.findings)

def test_divider_ratio_by_units():
    _, _, result = build("hk_rppd_divider")
    top = result.units_between("VDD", "VCM")
    bottom = result.units_between("VCM", "VSS")
    assert (top, bottom) == (5, 1)
    assert 0.9 * bottom / (top + bottom) == pytest.approx(0.15)


def test_resistor_width_carries_the_current():
    assert build("hk_rppd_300")[2].resistor_width == pytest.approx(4.0)
    assert build("hk_rppd_20k")[2].resistor_width == pytest.approx(1.0)


@pytest.mark.parametrize("ports", [("A", "B"), ("B", "A")])
def test_resistor_width_takes_the_widest_port_in_either_order(ports):
    plan = [rppd.DUMMY, ("A", "n1"), ("A", "B"), rppd.DUMMY]
    result = rppd.RppdResult(rppd.UNIT, plan, ports={port: () for port in ports})
    assert result.resistor_width == pytest.approx(2.0)

def test_load_bus_is_wide_enough_for_its_current():
    # ZL carries up to 2.11 mA in the core (fast), Metal1 rated 1 mA/um
    _, _, result = build("hk_rppd_300")
    for x0, y0, x1, y1 in (result.ports["PLUS"], result.ports["MINUS"]):
        assert (y1 - y0) / 1000 >= 2.11

# ------------------------------------------------------------------------------
# Bad arguments
# ------------------------------------------------------------------------------

def test_series_and_parallel_refuse_no_segments():
    with pytest.raises(ValueError):
        rppd.hk_rppd_series(cells.new_layout(), 0)
    with pytest.raises(ValueError):
        rppd.hk_rppd_parallel(cells.new_layout(), 0)


@pytest.mark.parametrize("top, bottom", [(0, 1), (5, 0), (-1, 1)])
def test_divider_refuses_empty_halves(top, bottom):
    with pytest.raises(ValueError, match="divider"):
        rppd.hk_rppd_divider(cells.new_layout(), top, bottom)


def test_plan_refuses_no_dummies():
    with pytest.raises(ValueError, match="dummies"):
        rppd.draw_plan(cells.new_layout(), "bad", rppd.UNIT, [("A", "B")], ("A", "B"), dummies=0)


def test_plan_refuses_an_empty_row():
    with pytest.raises(ValueError, match="no segments"):
        rppd.draw_plan(cells.new_layout(), "bad", rppd.UNIT, [], ())


def test_plan_refuses_a_port_on_no_segment():
    with pytest.raises(ValueError, match="on no segment"):
        rppd.draw_plan(cells.new_layout(), "bad", rppd.UNIT, [("A", "B")], ("A", "C"))


def test_plan_refuses_heads_apart():
    plan = [("A", "n1"), ("B", "n1"), ("A", "n2")]
    with pytest.raises(ValueError, match="apart"):
        rppd.draw_plan(cells.new_layout(), "bad", rppd.UNIT, plan, ("A", "B"))


def test_plan_refuses_a_net_on_both_ends():
    plan = [("A", "B"), ("C", "A")]
    with pytest.raises(ValueError, match="apart"):
        rppd.draw_plan(cells.new_layout(), "bad", rppd.UNIT, plan, ("B", "C"))


def test_plan_refuses_vss_heads_inside_the_row():
    plan = [("A", "n1"), ("VSS", "n1"), ("B", "n2"), ("C", "n2")]
    with pytest.raises(ValueError, match="row end"):
        rppd.draw_plan(cells.new_layout(), "bad", rppd.UNIT, plan, ("A", "B", "C"))


def test_chain_refuses_a_single_node():
    with pytest.raises(ValueError):
        rppd.chain(["A"])

