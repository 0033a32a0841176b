# ------------------------------------------------------------------------------
# test_lossbudget.py    tests of the loss budget of the extracted core
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from hokvane.bench import lossbudget
from hokvane import netlist
from hokvane.netlist import Statement

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lossbudget"

RUNS = {
    "conversion": "slow_lowres_frf_1200000000.0",
    "noise":      "slow_lowres_frf_600000000.0",
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def with_figures(text, figures):
    for name, value in figures.items():
        text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
        assert count == 1, name
    return text


def run_folder(base, bench, log=None, figures=None):
    """A run folder of one bench as signoff sim leaves it."""
    folder = base / "spec" / bench / RUNS[bench]
    folder.mkdir(parents=True)
    for name in ("cells.spice", "run.sp"):
        shutil.copy(CASES / name, folder / name)
    text = (CASES / (log or f"{bench}_run.log")).read_text()
    (folder / "run.log").write_text(with_figures(text, figures or {}))
    return folder


def folders(tmp_path):
    view = [run_folder(tmp_path / f"view_{bench}", bench) for bench in RUNS]
    schematic = [run_folder(tmp_path / "schematic_conversion", "conversion", figures={"gain_db": "8.01"}),
                 run_folder(tmp_path / "schematic_noise", "noise", figures={"nf_db": "4.476"})]
    return view + schematic


# line -> (gain at 1.2 GHz, NF) that the stand-in for ngspice prints
FIGURES = {line.name: (5.4494990096 + 0.1 * index, 5.0061655379 - 0.01 * index)
           for index, line in enumerate(lossbudget.LINES)}
FIGURES["view"] = (5.4494990096, 5.0061655379)


def stand_in(changed=None, log=None):
    """A stand-in for ngspice: writes run.log with the line's figures."""
    changed = changed or {}

    def simulate(folder):
        line, bench = folder.parent.name, folder.name
        assert not (folder / "run.log").exists()
        gain, noise = FIGURES[line]
        figures = {"gain_db": f"{gain:.10e}"} if bench == "conversion" else {"nf_db": f"{noise:.10e}"}
        figures.update(changed.get((line, bench), {}))
        text = (CASES / (log or f"{bench}_run.log")).read_text()
        (folder / "run.log").write_text(with_figures(text, figures))

    return simulate


def budget_run(tmp_path, capsys, simulate, *extra):
    argv = [str(folder) for folder in folders(tmp_path)] + ["--out", str(tmp_path / "out"), *extra]
    status = lossbudget.main(argv, simulate=simulate)
    return status, capsys.readouterr()


def failed(status, output):
    assert status == 2
    assert output.out == ""
    message = output.err.strip()
    assert message.startswith("lossbudget: ") and "\n" not in message
    return message


def statements(text):
    return netlist.statements(text.splitlines(), comments=True)


def body():
    cells = netlist.subcircuits(statements((CASES / "cells.spice").read_text()))
    return cells[lossbudget.CELL].statements


def devices(body):
    return {statement.words[0]: statement.words for statement in body
            if statement.words[0][0] == "X"}

# ------------------------------------------------------------------------------
# Rewriting the view
# ------------------------------------------------------------------------------

def every_array(nodes):
    return True


def test_swap_writes_the_schematic_device_and_leaves_shorted_dummies():
    before = devices(body())
    after = devices(lossbudget.swapped(body(), every_array))
    assert after["X0"] == before["X0"][:6] + ["w=8u", "l=0.13u", "ng=4", "m=1"]
    assert after["X2"] == before["X2"][:6] + ["w=6u", "l=0.5u", "ng=3", "m=1"]
    assert after["X7"] == before["X7"][:6] + ["w=4u", "l=0.13u", "ng=2", "m=1"]
    assert after["X8"] == before["X8"]
    assert after["X9"] == before["X9"]
    assert after["X10"] == before["X10"]
    assert after["X11"] == before["X11"]


@pytest.mark.parametrize("select, chosen", [
    (lossbudget.cs_pair, {"X0", "X1", "X12"}),
    (lossbudget.mp,      {"X2"}),
    (lossbudget.m1,      {"X3", "X13"}),
    (lossbudget.quad,    {"X5", "X6", "X14"}),
])
def test_each_swap_line_takes_its_own_arrays(select, chosen):
    before = devices(body())
    after = devices(lossbudget.swapped(body(), select))
    assert {name for name in before if after[name] != before[name]} == chosen


def test_swap_of_an_array_without_the_view_form_fails():
    statements = body()
    statements[1] = Statement(2, [statements[1].lines[0].replace(" pre_layout=0", "")])
    with pytest.raises(lossbudget.BudgetError, match="X0 is no finger array"):
        lossbudget.swapped(statements, lossbudget.cs_pair)


def test_swap_that_takes_nothing_fails():
    statements = [statement for statement in body() if statement.words[0] not in ("X5", "X6", "X14")]
    with pytest.raises(lossbudget.BudgetError, match="no device for quad"):
        lossbudget.swapped(statements, lossbudget.quad)


def test_all_resistance_leaves_the_tie_to_ground():
    assert lossbudget.wire_nets(body()) == {"gmp", "gmn", "VSS", "x1_g2", "RFP", "x1_v1"}
    line = next(line for line in lossbudget.LINES if line.name == "r_all")
    resistors = {statement.words[0]: statement.words[3]
                 for statement in lossbudget.rewritten_body(body(), line)
                 if statement.words[0][0] == "R"}
    assert resistors.pop("R8") == "1e+15"
    assert set(resistors.values()) == {"1e-3"}


def test_capacitance_line_rewrites_only_the_core():
    line = next(line for line in lossbudget.LINES if line.name == "c_gm")
    text = lossbudget.rewrite_cells((CASES / "cells.spice").read_text(), line, "cells")
    names = [statement.words[0] for statement in statements(text) if statement.words]
    assert not {"C0", "C1", "C5"} & set(names)
    assert {"C2", "C3", "C4", "C6", "C7", "R0", "X0"} <= set(names)
    assert text.endswith("E2 CT RFN P 0 1\n.ends balun\n")

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def made_up_results(lines, figures):
    results = {}
    for line in lines:
        gain, noise = figures[line.name]
        results[(line.name, "conversion")] = {"gain_db": gain}
        results[(line.name, "noise")] = {"nf_db": noise}
    return results


def test_sum_and_remainder_of_made_up_lines():
    lines = [lossbudget.Line("a", "line a"), lossbudget.Line("b", "line b"),
             lossbudget.Line("check", "check line", single=False)]
    view = {("conversion", "gain_db"): 5.0, ("noise", "nf_db"): 5.0}
    schematic = {("conversion", "gain_db"): 8.0, ("noise", "nf_db"): 4.5}
    figures = {"a": (6.0, 4.9), "b": (4.75, 5.05), "check": (7.5, 4.6)}
    rows = lossbudget.budget(view, schematic, lines, made_up_results(lines, figures))
    assert [row[0] for row in rows] == ["view", "line a", "line b", "check line",
                                        "sum of the single lines", "schematic (total)", "remainder"]
    assert rows[4][2] == pytest.approx(0.75) and rows[4][4] == pytest.approx(-0.05)
    assert rows[5][2] == pytest.approx(3.0) and rows[5][4] == pytest.approx(-0.5)
    assert rows[6][2] == pytest.approx(2.25) and rows[6][4] == pytest.approx(-0.45)
    assert lossbudget.cells(rows[2]) == ["line b", "4.75", "-0.25", "5.050", "+0.050"]
    assert lossbudget.cells(rows[4]) == ["sum of the single lines", "", "+0.75", "", "-0.050"]


@pytest.mark.parametrize("view_gain, line_gain, shown", [(5.0, 6.0, "+1.00"), (6.0, 5.0, "-1.00")])
def test_change_is_line_less_view_in_both_orders(view_gain, line_gain, shown):
    lines = [lossbudget.Line("a", "line a")]
    view = {("conversion", "gain_db"): view_gain, ("noise", "nf_db"): 5.0}
    rows = lossbudget.budget(view, view, lines, made_up_results(lines, {"a": (line_gain, 5.0)}))
    assert lossbudget.cells(rows[1])[2] == shown
    assert lossbudget.cells(rows[-1])[2] == f"{view_gain - line_gain:+.2f}"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("jobs", ["1", "3"])
def test_budget_of_every_line(tmp_path, capsys, jobs):
    status, output = budget_run(tmp_path, capsys, stand_in(), "-j", jobs)
    assert status == 0, output.err
    table = output.out.splitlines()
    assert table[0].split() == ["Line", "Gain,", "dB", "Change,", "dB", "NF,", "dB", "Change,", "dB"]
    assert table[1].split() == ["view", "5.45", "5.006"]
    gm = next(row for row in table if row.startswith("capacitance of GM"))
    assert gm.split()[-4:] == ["5.55", "+0.10", "4.996", "-0.010"]
    single = [line for line in lossbudget.LINES if line.single]
    assert len(single) == 15
    gain_sum = sum(FIGURES[line.name][0] - FIGURES["view"][0] for line in single)
    summed = next(row for row in table if row.startswith("sum of the single lines"))
    assert summed.split()[-2] == f"{gain_sum:+.2f}"
    assert "lines overlap" in output.out
    rst = (tmp_path / "out" / "lossbudget.rst").read_text()
    assert rst.startswith(".. list-table::")
    assert "   * - capacitance of GM\n     - 5.55\n     - +0.10\n     - 4.996\n     - -0.010\n" in rst
    cells = (tmp_path / "out" / "d_cs" / "conversion" / "cells.spice").read_text()
    assert "X1 VSS__1 x1_g3 gmp__2 VSS__2 sg13_lv_nmos w=4u l=0.13u ng=2 m=1" in cells


def test_garbled_value_fails(tmp_path, capsys):
    simulate = stand_in({("c_gm", "noise"): {"nf_db": "4.99.2"}})
    message = failed(*budget_run(tmp_path, capsys, simulate))
    assert "nf_db is '4.99.2', not a number" in message


def test_garbled_value_in_a_given_run_fails(tmp_path, capsys):
    argv = [str(folder) for folder in folders(tmp_path)] + ["--out", str(tmp_path / "out")]
    log = Path(argv[3]) / "run.log"
    log.write_text(log.read_text().replace("nf_db = 4.476", "nf_db = nan"))
    message = failed(lossbudget.main(argv, simulate=stand_in()), capsys.readouterr())
    assert "nf_db is 'nan', not a number" in message


def test_missing_figure_in_the_log_fails(tmp_path, capsys):
    def simulate(folder):
        stand_in()(folder)
        if folder.parent.name == "r_gm" and folder.name == "noise":
            log = folder / "run.log"
            log.write_text(re.sub(r"(?m)^nf_db = .*\n", "", log.read_text()))

    message = failed(*budget_run(tmp_path, capsys, simulate))
    assert "r_gm/noise: no figure nf_db" in message


def test_ngspice_error_in_the_log_fails(tmp_path, capsys):
    message = failed(*budget_run(tmp_path, capsys, stand_in(log="noise_error.log")))
    assert "Error: unknown subckt" in message


def test_run_that_leaves_no_log_fails(tmp_path, capsys):
    def simulate(folder):
        if folder.parent.name != "d_mp":
            stand_in()(folder)

    message = failed(*budget_run(tmp_path, capsys, simulate))
    assert "d_mp" in message and "run.log: missing after the run" in message


def test_missing_run_folder_fails(tmp_path, capsys):
    argv = [str(folder) for folder in folders(tmp_path)] + ["--out", str(tmp_path / "out")]
    argv[2] = str(tmp_path / "no_such_run")
    message = failed(lossbudget.main(argv, simulate=stand_in()), capsys.readouterr())
    assert message.endswith("no_such_run: no run folder")
    assert not (tmp_path / "out").exists()


def test_missing_cells_fails(tmp_path, capsys):
    argv = [str(folder) for folder in folders(tmp_path)] + ["--out", str(tmp_path / "out")]
    (Path(argv[0]) / "cells.spice").unlink()
    message = failed(lossbudget.main(argv, simulate=stand_in()), capsys.readouterr())
    assert message.endswith("cells.spice: missing")


def test_rerun_of_the_view_that_differs_fails(tmp_path, capsys):
    simulate = stand_in({("view", "conversion"): {"gain_db": "5.4600"}})
    message = failed(*budget_run(tmp_path, capsys, simulate))
    assert "5.4600 from the view run again, 5.4495 in its run folder" in message
