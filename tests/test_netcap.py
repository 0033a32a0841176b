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
    assert netcap.main([str(CASES / "small.spice"), "C"]) == 2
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


def test_a_model_or_value_is_no_net():
    for name in ("sg13_lv_nmos", "2e-15", "small"):
        with pytest.raises(NetCapError, match=f"no node of net {name}"):
            netcap.measure(CASES / "small.spice", [name])


def test_a_capacitor_without_a_value_fails():
    with pytest.raises(NetCapError, match="truncated.spice:4: capacitor without a value"):
        netcap.measure(CASES / "truncated.spice", ["A"])

# ------------------------------------------------------------------------------
# Coupling of net pairs and of the switch quad
# ------------------------------------------------------------------------------

def quad_case(tmp_path, replace=()):
    text = (CASES / "quad.spice").read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "quad.spice").write_text(text)
    return tmp_path / "quad.spice"


def failure(capsys, argv):
    status = netcap.main(argv)
    output = capsys.readouterr()
    assert status == 2
    assert output.out == ""
    assert len(output.err.splitlines()) == 1, output.err
    return output.err


def test_a_pair_couples_the_same_in_both_orders():
    results = netcap.measure(CASES / "quad.spice", ["xp", "xn", "IFP", "IFN"])
    assert netcap.coupling_ff(results, "xp", "IFP") == pytest.approx(6.0)
    assert netcap.coupling_ff(results, "IFP", "xp") == pytest.approx(6.0)
    assert netcap.coupling_ff(results, "IFN", "xp") == pytest.approx(3.0)
    assert netcap.coupling_ff(results, "xp", "IFN") == pytest.approx(3.0)


def test_the_pair_print_gives_b_a_as_a_b(capsys):
    assert netcap.main([str(CASES / "quad.spice"), "--pairs", "xp:IFP,IFP:xp,xn:IFP"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "xp to IFP: coupling 6.00 fF",
        "IFP to xp: coupling 6.00 fF",
        "xn to IFP: coupling 2.50 fF",
    ]


def test_nets_that_share_no_capacitor_couple_zero(capsys):
    assert netcap.main([str(CASES / "quad.spice"), "--pairs", "IFP:IFN"]) == 0
    assert capsys.readouterr().out == "IFP to IFN: coupling 0.00 fF\n"


def test_the_quad_print_takes_own_minus_other(capsys):
    assert netcap.main([str(CASES / "quad.spice"), "--quad"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "IFP: own xp 6.00 fF, other xn 2.50 fF, own minus other +3.50 fF",
        "IFN: own xn 5.50 fF, other xp 3.00 fF, own minus other +2.50 fF",
    ]


def test_the_quad_sign_follows_the_greater_coupling(tmp_path):
    for replace, signs in (((), (1, 1)),
                           ((("Cs0 IFP xn 2.5f", "Cs0 IFP xn 7.5f"),), (-1, 1)),
                           ((("Cs1 IFN xp__d1 3f", "Cs1 IFN xp__d1 6f"),), (1, -1))):
        results = netcap.measure(quad_case(tmp_path, replace), ["xp", "xn", "IFP", "IFN"])
        balance = netcap.quad_balance(results)
        for if_net, sign in zip(("IFP", "IFN"), signs):
            own, to_own, other, to_other = balance[if_net]
            assert (own, other) == (netcap.OWN_X[if_net], "xn" if own == "xp" else "xp")
            assert (to_own - to_other) * sign > 0, (if_net, replace)


def test_a_pair_with_an_unknown_net_fails(capsys):
    error = failure(capsys, [str(CASES / "quad.spice"), "--pairs", "xp:IFP,xp:IFQ"])
    assert "no node of net IFQ" in error


def test_the_quad_fails_on_a_netlist_without_its_nets(capsys):
    error = failure(capsys, [str(CASES / "small.spice"), "--quad"])
    assert "no node of net IFP, xp, xn, IFN" in error


def test_a_pair_on_a_model_name_fails(capsys):
    error = failure(capsys, [str(CASES / "quad.spice"), "--pairs", "sg13_lv_nmos:xp"])
    assert "no node of net sg13_lv_nmos" in error


@pytest.mark.parametrize("pair", ["xp", "xp:", ":IFP", "xp:IFP:xn", "xp:xp", ""])
def test_a_malformed_pair_fails(capsys, pair):
    error = failure(capsys, [str(CASES / "quad.spice"), "--pairs", pair])
    assert "--pairs" in error


@pytest.mark.parametrize("case, says", [
    ("garbled.spice", "garbled.spice:3: '2e-15x' is not a number"),
    ("truncated.spice", "truncated.spice:4: capacitor without a value"),
    ("missing.spice", "missing.spice: No such file or directory"),
])
def test_pairs_on_a_garbled_or_missing_netlist_fail(capsys, case, says):
    error = failure(capsys, [str(CASES / case), "--pairs", "A:VSS"])
    assert says in error


def test_pairs_on_a_netlist_that_is_not_text_fail(tmp_path, capsys):
    (tmp_path / "binary.spice").write_bytes(b".subckt x A B\nC0 A B 1f\n\xff\xfe\x00\n")
    error = failure(capsys, [str(tmp_path / "binary.spice"), "--pairs", "A:B"])
    assert "binary.spice: not a text file" in error


@pytest.mark.parametrize("old, new, says", [
    ("Cg0 IFP VSS 1f", "%% 2f", "quad.spice:12:"),
    ("Rw0 xp__d1 xp 3.2", "Rw0 xp__d1 xp", "quad.spice:13: resistor without a value"),
    ("Cg0 IFP VSS 1f", "D0 IFP VSS dantenna", "quad.spice:12: element D0 is not read"),
    ("Cg0 IFP VSS 1f", "X9 w=1u sg13_lv_nmos", "quad.spice:12: instance X9 without nodes"),
    ("* X and IF nets", "+ IFP VSS 1f\n*", "quad.spice:1:"),
])
def test_a_stray_line_fails(tmp_path, capsys, old, new, says):
    error = failure(capsys, [str(quad_case(tmp_path, ((old, new),))), "--quad"])
    assert says in error, error


def test_nothing_asked_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        netcap.main([str(CASES / "quad.spice")])
    assert stop.value.code == 2


def test_nets_pairs_and_quad_print_in_one_run(capsys):
    argv = [str(CASES / "quad.spice"), "--pairs", "xn:IFP", "IFP", "--quad"]
    assert netcap.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("IFP: wiring 9.5 fF")
    assert lines[2:] == [
        "xn to IFP: coupling 2.50 fF",
        "IFP: own xp 6.00 fF, other xn 2.50 fF, own minus other +3.50 fF",
        "IFN: own xn 5.50 fF, other xp 3.00 fF, own minus other +2.50 fF",
    ]


def test_a_share_just_under_the_print_limit_is_left_out(tmp_path, capsys):
    for value, shown in (("0.051f", True), ("0.049f", False)):
        text = (CASES / "small.spice").read_text().replace("Cw3 B__d2 VSS 1e-15", f"Cw3 B__d2 D {value}")
        (tmp_path / "small.spice").write_text(text)
        assert netcap.main([str(tmp_path / "small.spice"), "B"]) == 0
        shares = capsys.readouterr().out.splitlines()[1]
        assert (" D 0.1" in shares) == shown, shares
