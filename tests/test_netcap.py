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


def test_wiring_by_other_net_sums_to_the_wiring():
    results = netcap.measure(CASES / "small.spice", ["A", "B"])
    assert results["A"].to_net_ff == pytest.approx({"B": 2.0, "VSS": 3.5})
    assert results["B"].to_net_ff == pytest.approx({"A": 2.0, "VSS": 1.0})
    assert sum(results["A"].to_net_ff.values()) == pytest.approx(results["A"].wiring_ff)


def test_the_print_puts_the_greater_share_first_in_both_orders(tmp_path, capsys):
    for a_to_b, a_to_vss, first in (("2e-15", "3.5f", "VSS"), ("4e-15", "3.5f", "B")):
        text = (CASES / "small.spice").read_text()
        text = text.replace("Cw0 A__d1 B__s1 2e-15", f"Cw0 A__d1 B__s1 {a_to_b}")
        text = text.replace("Cw1 A VSS 3.5f", f"Cw1 A VSS {a_to_vss}")
        (tmp_path / "small.spice").write_text(text)
        assert netcap.main([str(tmp_path / "small.spice"), "A"]) == 0
        shares = capsys.readouterr().out.splitlines()[1]
        assert shares.split()[1] == first, shares


def test_a_net_without_wiring_prints_no_share_line(tmp_path, capsys):
    text = (CASES / "small.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("Cw"))
    (tmp_path / "small.spice").write_text(text + "\n")
    assert netcap.main([str(tmp_path / "small.spice"), "A"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["A: wiring 0.0 fF, junction area 0.63 um2, perimeter 3.9 um"]
