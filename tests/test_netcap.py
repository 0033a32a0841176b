# ------------------------------------------------------------------------------
# test_netcap.py    wiring capacitance and junctions of an extracted net
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from hokvane.layout import netcap
from hokvane.layout.netcap import NetCapError

CASES = Path(__file__).resolve().parent / "cases" / "netcap"


def test_wiring_leaves_out_caps_inside_the_net():
    results = netcap.measure(CASES / "small.spice", ["A", "B"])
    assert results["A"].wiring_ff == pytest.approx(5.5)
    assert results["B"].wiring_ff == pytest.approx(3.0)


def test_junctions_of_drain_and_source_with_a_continuation_line():
    results = netcap.measure(CASES / "small.spice", ["A", "B"])
    assert results["A"].junction_area_um2 == pytest.approx(0.38 + 0.25)
    assert results["A"].junction_perimeter_um == pytest.approx(2.38 + 1.5)
    assert results["B"].junction_area_um2 == pytest.approx(0.19 + 0.5)
    assert results["B"].junction_perimeter_um == pytest.approx(1.19 + 3.0)


def test_a_net_with_no_node_fails():
    with pytest.raises(NetCapError, match="no node of net C"):
        netcap.measure(CASES / "small.spice", ["A", "C"])


def test_a_garbled_value_fails():
    with pytest.raises(NetCapError, match="not a number"):
        netcap.measure(CASES / "garbled.spice", ["A"])


def test_a_missing_netlist_fails():
    with pytest.raises(NetCapError, match="missing.spice"):
        netcap.measure(CASES / "missing.spice", ["A"])


def test_the_command_fails_on_a_missing_net(capsys):
    assert netcap.main([str(CASES / "small.spice"), "C"]) == 1
    assert capsys.readouterr().out == ""
