# ------------------------------------------------------------------------------
# test_layout.py    tests of the primitive generators
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from hokvane.layout import array, bias, cells, switch, tech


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
    assert result.fingers == {"G": 120}
    assert result.off_dummies == 10
    # 120 device gates and two dummies in each of 5 rows, each 2 um wide
    assert gates(cell).count() == 130
    assert all(abs(polygon.bbox().height() - 2000) == 0 for polygon in gates(cell).each())


def test_cg_device_refuses_partial_rows():
    with pytest.raises(ValueError):
        cells.hk_cg_device(cells.new_layout(), fingers=42, rows=5)


def test_cs_pair_gate_count():
    layout = cells.new_layout()
    cell, result = cells.hk_cs_pair(layout)
    assert result.fingers == {"G2": 196, "G3": 28}
    assert result.off_dummies == 0
    assert gates(cell).count() == 238


def test_pmos_source_gate_count_and_ring():
    layout = cells.new_layout()
    cell, result = cells.hk_pmos_source(layout)
    assert result.fingers == {"G": 144}
    assert result.ring_kind == "ntap"
    # source and ring are both VDD, so the dummies are shorted
    assert result.off_dummies == 0
    assert set(result.spines) == {"D", "G"}
    # 144 device gates and two dummies in each of 6 rows, L = 0.5 um
    assert gates(cell).count() == 156
    assert all(polygon.bbox().width() == cells.MP_LENGTH for polygon in gates(cell).each())


def test_pmos_source_refuses_partial_rows():
    with pytest.raises(ValueError):
        cells.hk_pmos_source(cells.new_layout(), fingers=100, rows=6)


# ------------------------------------------------------------------------------
# hk_switch_quad
# ------------------------------------------------------------------------------

def test_switch_rows_put_each_if_node_on_its_own_rows():
    rows, sources = switch.switch_rows(10, 4)
    assert sources == ["IFP", "IFN", "IFP", "IFN"]
    for units, source in zip(rows, sources):
        names = {"IFP": {"S1", "S4"}, "IFN": {"S2", "S3"}}[source]
        assert set(units) == names
        assert all(units.count(name) == 5 for name in names)


def test_switch_rows_refuse_odd_rows_and_uneven_units():
    with pytest.raises(ValueError):
        switch.switch_rows(10, 3)
    with pytest.raises(ValueError):
        switch.switch_rows(5, 4)


def test_switch_devices_take_opposite_phases():
    nmos = switch.switch_devices("nmos")
    pmos = switch.switch_devices("pmos")
    for name in switch.SWITCHES:
        assert nmos[name].drain == pmos[name].drain
        assert {nmos[name].gate, pmos[name].gate} == {"LOP", "LON"}
    assert nmos["S1"].gate == nmos["S2"].gate == "LOP"
    assert nmos["S3"].gate == nmos["S4"].gate == "LON"


def test_switch_quad_gate_count():
    layout = cells.new_layout()
    cell, result = switch.hk_switch_quad(layout)
    # 40 NMOS and 80 PMOS fingers, with two end dummies in each of 6 rows
    assert gates(cell).count() == 132
    assert result.off_dummies == 12
    assert result.fingers == {"LOP": 20, "LON": 20, "pLOP": 40, "pLON": 40}
    assert [c.name for c in layout.each_cell()] == ["hk_switch_quad"]


def test_switch_quad_refuses_odd_fingers():
    with pytest.raises(ValueError):
        switch.hk_switch_quad(cells.new_layout(), nmos_fingers=9)


def quad_metal2(cell):
    """Metal2 tracks and bars of the quad from the bottom up, each with the
    net of the spine whose Via2 lands on it."""
    layout = cell.layout()
    spines = [(net, box) for net, boxes in bias.port_boxes(cell).items()
              for metal, box in boxes if metal == tech.METAL3]
    vias = [shape.bbox().center()
            for shape in db.Region(cell.begin_shapes_rec(layout.layer(*tech.VIA2))).each()]
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.METAL2))).merged()
    found = []
    for polygon in metal2.each():
        box = polygon.bbox()
        nets = {net for net, spine in spines for via in vias
                if box.contains(via) and spine.contains(via)}
        assert len(nets) == 1, (box, nets)
        found.append((box, nets.pop()))
    return sorted(found, key=lambda item: item[0].bottom)


@pytest.fixture(scope="module")
def quad():
    layout = cells.new_layout()
    cell, _ = switch.hk_switch_quad(layout)
    yield cell
    del layout


def test_switch_quad_puts_each_if_track_between_xp_and_xn(quad):
    metal2 = quad_metal2(quad)
    if_tracks = 0
    for index, (box, net) in enumerate(metal2):
        if net not in ("IFP", "IFN"):
            continue
        (below, below_net), (above, above_net) = metal2[index - 1], metal2[index + 1]
        assert {below_net, above_net} == {"XP", "XN"}
        assert box.bottom - below.top == above.bottom - box.top == array.TRACK_GAP
        if_tracks += 1
    assert if_tracks == 6


def test_switch_quad_spines_put_xp_and_xn_alike_beside_each_if_node(quad):
    centres = {}
    for net, boxes in bias.port_boxes(quad).items():
        for metal, box in boxes:
            if metal == tech.METAL3:
                centres.setdefault(net, set()).add(box.center().x)
    (xp,), (xn,) = centres["XP"], centres["XN"]
    assert len(centres["IFN"]) == 2
    for net in ("IFP", "IFN"):
        assert (sorted(abs(x - xp) for x in centres[net])
                == sorted(abs(x - xn) for x in centres[net]))
    # every spine runs the whole height of both arrays
    layout = quad.layout()
    metal3 = db.Region(quad.begin_shapes_rec(layout.layer(*tech.METAL3))).merged()
    assert len({(polygon.bbox().bottom, polygon.bbox().top) for polygon in metal3.each()}) == 1


def test_array_refuses_a_track_order_that_misses_a_strip_net():
    spec = switch.switch_spec("nmos", 10, 2)
    spec.track_order = [("XP", "IFP"), ("XP", "IFN", "XN")]
    layout = cells.new_layout()
    with pytest.raises(ValueError):
        array.draw_array(layout.create_cell("probe"), spec)


@pytest.mark.parametrize("ratio, units, rows", [(3, 1, 1), (5, 1, 1), (2, 2, 1), (3, 2, 1), (6, 10, 5)])
def test_ratio_rows_never_lose_units(ratio, units, rows):
    for row in cells.ratio_rows(ratio, units, rows):
        assert row.count("B") == units // rows
        assert row.count("A") == ratio * units // rows


# ------------------------------------------------------------------------------
# hk_bias
# ------------------------------------------------------------------------------

def test_bias_replicas_and_mirror():
    layout = cells.new_layout()
    cell, arrays = bias.hk_bias(layout)
    assert [result.fingers for result, _, _ in arrays] == [{"VBCG": 6}, {"VBCS": 10}, {"VBP": 4}]
    assert [result.ring_kind for result, _, _ in arrays] == ["ptap", "ptap", "ntap"]
    # 20 device fingers and two end dummies in each of three arrays
    assert gates(cell).count() == 26


def test_bias_subcells_and_buses():
    layout = cells.new_layout()
    cell, _ = bias.hk_bias(layout)
    children = sorted(layout.cell(index).name for index in cell.each_child_cell())
    assert children == ["hk_cmim_array_2p", "hk_rppd_divider"]
    bypasses = [inst for inst in cell.each_inst() if inst.cell.name == "hk_cmim_array_2p"]
    assert len(bypasses) == len(bias.BYPASSES) == 3
    texts = {shape.text.string
             for shape in cell.shapes(layout.layer(*tech.METAL4TXT)).each()}
    assert texts == set(bias.BUSES)


def test_bias_cs_mirror_ratio():
    layout = cells.new_layout()
    result = bias.cs_replica_array(layout.create_cell("probe"))
    # eight CS replica fingers and two mirror fingers share VBCS
    assert result.fingers == {"VBCS": 10}
    assert set(result.spines) == {"VBCS", "VBP"}


def test_bias_stack_refuses_a_box_too_small_for_a_via():
    layout = cells.new_layout()
    cell = layout.create_cell("probe")
    with pytest.raises(ValueError):
        bias.stack(cell, (0, 0, 200, 200), 1, 3)


# ------------------------------------------------------------------------------
# hk_gm_half
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def half():
    from hokvane.layout import gm_half
    layout = cells.new_layout()
    cell, result = gm_half.hk_gm_half(layout)
    yield cell, result
    del layout


def test_half_places_every_cell_of_its_schematic(half):
    cell, _ = half
    counts = {}
    for instance in cell.each_inst():
        name = instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    assert counts == {"hk_cg_device": 1, "hk_cs_pair": 1, "hk_pmos_source": 1,
                      "hk_rppd_350": 1, "hk_rppd_300": 1, "hk_rppd_20k": 2,
                      "hk_cmim_array_4p": 1, "hk_cmim_row_2p": 1}
    # the primitives' gates and nothing of the half's own
    assert gates(cell).count() == 130 + 238 + 156


def test_half_ports_sit_on_their_edges(half):
    cell, result = half
    ports = bias.port_boxes(cell)
    width, height = result.width, result.height
    assert ports["RF"][0][1].bottom == 0
    assert ports["GM"][0][1].top == height
    for net in ("VBCG", "VBCS", "VBP"):
        assert ports[net][0][1].right == width
    assert ports["VSS"][0][1].bottom == 0 and ports["VSS"][0][1].width() == width
    assert ports["VDD"][0][1].top == height and ports["VDD"][0][1].width() == width


def test_half_caps_lie_over_the_ends_that_tap_their_sheets(half):
    _, result = half
    source = result.placed["M1"].port("S")
    minus = result.placed["R1"].port("MINUS")
    assert result.placed["Cc1"].box.contains(source.center())
    assert minus.inside(result.placed["Cc2"].box)
    assert not result.placed["Cc1"].box.overlaps(result.placed["Cc2"].box)


# ------------------------------------------------------------------------------
# hk_downconverter
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def core():
    from hokvane.layout import downconverter
    layout = cells.new_layout()
    cell, result = downconverter.hk_downconverter(layout)
    yield cell, result
    del layout


def test_core_places_every_cell_of_its_schematic(core):
    cell, _ = core
    counts = {}
    for instance in cell.each_inst():
        name = instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    assert counts == {"hk_gm_half": 2, "hk_cmim_array_4p": 2, "hk_rppd_10k": 2,
                      "hk_switch_quad": 1, "hk_bias": 1}
    assert gates(cell).count() == 2 * (130 + 238 + 156) + 132 + 26


def test_core_shares_one_cell_of_each_array(core):
    cell, _ = core
    names = [child.name for child in cell.layout().each_cell()]
    assert [name for name in names if "$" in name] == []
    assert names.count("hk_cmim_array_4p") == 1


def test_core_fits_the_area_row(core):
    cell, result = core
    box = cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() * box.height() <= 30000 * 10**6


def test_core_pins_sit_on_their_edges_by_function(core):
    cell, result = core
    ports = bias.port_boxes(cell)
    edges = {
        "bottom": lambda box: box.bottom == 0,
        "left": lambda box: box.left == 0,
        "top": lambda box: box.top == result.height,
        "right": lambda box: box.right == result.width,
    }
    expected = {"RFP": "bottom", "RFN": "bottom", "IBCG": "left", "IBCS": "left",
                "VCM": "left", "VDD": "left", "VSS": "left", "LOP": "top", "LON": "top",
                "IFP": "right", "IFN": "right"}
    assert set(ports) == set(expected)
    for net, edge in expected.items():
        assert all(edges[edge](box) for _, box in ports[net]), net


def test_core_mirrors_xp_and_xn_about_its_axis(core):
    from hokvane.layout import downconverter
    _, result = core
    placed = result.placed
    axis = result.axis
    assert placed["cm_p"].box.right + placed["cm_n"].box.left == 2 * axis
    assert placed["rm_p"].box.right + placed["rm_n"].box.left == 2 * axis
    xp = downconverter.spine(placed["quad"], "XP")
    xn = downconverter.spine(placed["quad"], "XN")
    assert xp.left + xn.right == 2 * axis


def test_core_keeps_lo_above_the_if_tracks_and_a_vss_track_between(core):
    _, result = core
    tracks = result.tracks
    assert tracks["VSS"][3] < tracks["IFP"][1]
    assert tracks["IFN"][3] < tracks["VSS2"][1] < tracks["LOP"][1]
    assert result.placed["cm_n"].box.top < tracks["VSS"][1]
