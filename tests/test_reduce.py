# ------------------------------------------------------------------------------
# test_reduce.py    finger-merged view of an extracted netlist
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from hokvane import reduce

CASES = Path(__file__).parent / "cases" / "reduce"


def view_of(case):
    path = CASES / case
    return reduce.reduce(*reduce.parse(path.read_text(), str(path)))


def devices_by_gate(view):
    return {nodes[1]: (model, dict(params), count) for _, nodes, model, params, count in view["devices"]}


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

def test_fingers_of_one_array_become_one_device():
    view = view_of("array.spice")
    assert view["fingers"] == 5
    assert len(view["devices"]) == 2
    counts = sorted(count for *_, count in view["devices"])
    assert counts == [1, 4]


def test_flipped_fingers_swap_their_areas():
    view = view_of("array.spice")
    model, params, count = next(value for value in devices_by_gate(view).values() if value[2] == 4)
    assert params["ad"] == "0.38p" and params["as"] == "0.2p"
    assert params["pd"] == "2.38u" and params["ps"] == "1.2u"


def test_second_array_on_its_own_gate_stays_apart():
    view = view_of("array.spice")
    gates = devices_by_gate(view)
    assert "G2" in gates and gates["G2"][2] == 1


def test_wires_between_fingers_go_and_wires_to_the_pins_stay():
    view = view_of("array.spice")
    values = sorted(round(value, 6) for _, value in view["resistors"][:-view["added"]])
    assert values == [2.0, 3.0, 4.0, 10.0]
    ends = {node for pair, _ in view["resistors"] for node in pair}
    assert ends >= {"D", "G", "S", "B"}


def test_joined_terminals_keep_their_resistance_by_hand():
    # Drain: fingers on D__1, D__2, D__2, D__3, D__3 (X4 too) take a fifth
    # of the current each; the mean voltage over the pieces is 2.8 V for
    # 1 A, against 2 V once they are joined, so 0.8 ohm goes ahead.
    # Gate 11.25 - 10, source 3.36 - 3, bulk 5.44 - 4 the same way.
    view = view_of("array.spice")
    added = sorted(round(value, 6) for _, value in view["resistors"][-view["added"]:])
    assert added == [0.36, 0.8, 1.25, 1.44]


def test_capacitance_is_kept_and_what_joins_one_net_is_counted():
    view = view_of("array.spice")
    kept = sum(value for _, value in view["capacitors"])
    assert kept == pytest.approx(6e-15)
    assert view["capacitance_dropped"] == pytest.approx(0.5e-15)
    assert view["capacitance_in"] == pytest.approx(6.5e-15)


def test_pieces_of_two_nets_are_never_joined():
    view = view_of("array.spice")
    drain, gate, source, bulk = next(nodes for _, nodes, _, _, count in view["devices"] if count == 4)
    assert len({drain, gate, source, bulk}) == 4


def test_shorted_dummies_leave_the_rail_alone():
    view = view_of("dummies.spice")
    assert len(view["resistors"]) == 3
    dummy = next(device for device in view["devices"] if device[2] == "sg13_lv_nmos")
    assert dummy[4] == 2


def test_written_view_reads_back():
    view = view_of("array.spice")
    text = reduce.write(view, "array.spice")
    header, devices, resistors, capacitors = reduce.parse(text.replace(" m=4", ""), "written")
    assert header[1] == "cell"
    assert len(devices) == 2 and len(resistors) == 8 and len(capacitors) == 3
    assert "m=4" in text


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", [
    "garbled_value.spice",
    "unknown_element.spice",
    "no_ends.spice",
    "has_multiplier.spice",
    "three_node_mos.spice",
    "negative_value.spice",
])
def test_bad_netlist_fails(case):
    with pytest.raises(reduce.ReduceError):
        view_of(case)


def test_missing_netlist_fails(tmp_path, capsys):
    status = reduce.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()


def test_main_writes_the_view(tmp_path):
    out = tmp_path / "view.spice"
    assert reduce.main([str(CASES / "array.spice"), "--out", str(out)]) == 0
    assert out.read_text().startswith("* cell, finger-merged view")


def test_piece_with_the_net_name_stays_where_magic_put_it():
    view = view_of("probe.spice")
    fingers = sorted(count for _, _, model, _, count in view["devices"] if model == "sg13_lv_nmos")
    assert fingers == [1, 2]
    stub = [value for pair, value in view["resistors"] if "out" in pair]
    assert stub == [13.0]


@pytest.mark.parametrize("case, written", [("threshold_under.spice", 0), ("threshold_over.spice", 1)])
def test_added_resistance_just_under_and_over_one_milliohm(case, written):
    # r/4 is 0.9 mohm and 1.1 mohm
    view = view_of(case)
    assert view["added"] == written
