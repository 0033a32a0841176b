# ------------------------------------------------------------------------------
# test_cace_report.py    CACE runs and the table of the datasheet
# ------------------------------------------------------------------------------

import csv
from pathlib import Path

import pytest
import yaml

from hokvane.cace import report, results
from hokvane.cace.results import ResultError

ROOT   = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "downconverter.limits.toml"

GAIN = {
    "display": "Conversion gain",
    "spec": {"gain_db": {"display": "Conversion gain", "unit": "dB", "minimum": {"value": 6}}},
    "tool": {"ngspice": {"template": "conversion.sch", "variables": ["gain_db", "feedthrough_db"]}},
    "conditions": {"corner": {"enumerate": ["typical", "slow"]}, "frf": {"unit": "GHz"}},
}
S11 = {
    "display": "S11",
    "spec": {"s11_curve": {"unit": "dB", "maximum": {"value": -10}}},
    "tool": {"ngspice": {"template": "match.sch", "variables": ["frequency", "s11_curve"]}},
    "conditions": {"corner": {"enumerate": ["typical", "slow"]}},
}
IIP3 = {
    "display": "IIP3",
    "spec": {"iip3_dbm": {"unit": "dBm", "minimum": {"value": -8}}},
    "tool": {"ngspice": {"template": "twotone.sch", "variables": ["vbcs_v"],
                         "script": "twotone.py", "script_variables": ["iip3_dbm"]}},
    "conditions": {"corner": {"enumerate": ["typical"]}, "ibcs": {"unit": "uA"}},
}


def write_run(folder, name, parameter, runs, source="rcx"):
    """A CACE run folder: for each run its conditions and result lines."""
    run = folder / "RUN_2026-12-24_00-00-00"
    (run / "summary.md").parent.mkdir(parents=True, exist_ok=True)
    (run / "summary.md").write_text(f"\n# CACE Summary for hk_downconverter\n\n"
                                    f"**netlist source**: {source}\n\n")
    stem = Path(parameter["tool"]["ngspice"]["template"]).stem
    scripted = parameter["tool"]["ngspice"].get("script_variables")
    summary = []
    for index, (conditions, lines, *script) in enumerate(runs):
        path = run / "parameters" / name / f"run_{index}"
        path.mkdir(parents=True)
        (path / "conditions.yaml").write_text(yaml.dump({**conditions, "N": index,
                                                         "simpath": str(path)}))
        if lines is not None:
            (path / f"{stem}_{index}.data").write_text("".join(f"{line}\n" for line in lines))
        summary.append([f"run_{index}"] + list(script))
    if scripted:
        with open(run / "parameters" / name / "simulation_summary.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["run"] + scripted)
            writer.writerows(summary)
    return folder


def gain_runs(typical=(9.0, 8.0), slow=(7.0, 6.5)):
    return [
        ({"corner": "typical", "frf": "600000000.0"}, [f"{typical[0]} -60"]),
        ({"corner": "slow", "frf": "600000000.0"}, [f"{slow[0]} -61"]),
        ({"corner": "typical", "frf": "1200000000.0"}, [f"{typical[1]} -62"]),
        ({"corner": "slow", "frf": "1200000000.0"}, [f"{slow[1]} -63"]),
    ]


def summarized(tmp_path, name, parameter, runs):
    folder = write_run(tmp_path, name, parameter, runs)
    found = results.read_parameter(results.run_folder(folder), name, parameter)
    return report.summarize(name, parameter, found)

# ------------------------------------------------------------------------------
# Worst and typical points
# ------------------------------------------------------------------------------

def test_worst_and_typical_of_a_sweep(tmp_path):
    line, = summarized(tmp_path, "gain", GAIN, gain_runs())
    assert (line["typical"], line["worst"], line["where"], line["margin"]) == (
        "9.00 dB", "6.50 dB", "slow 1.2 GHz", "0.50 dB")


def test_worst_point_in_both_orders(tmp_path):
    first, = summarized(tmp_path / "a", "gain", GAIN, gain_runs(slow=(6.4, 6.5)))
    second, = summarized(tmp_path / "b", "gain", GAIN, gain_runs(slow=(6.5, 6.4)))
    assert (first["where"], first["worst"]) == ("slow 0.6 GHz", "6.40 dB")
    assert (second["where"], second["worst"]) == ("slow 1.2 GHz", "6.40 dB")


def test_just_past_a_minimum_is_missed(tmp_path):
    line, = summarized(tmp_path, "gain", GAIN, gain_runs(slow=(7.0, 5.99)))
    assert line["missed"] and line["margin"] == "missed by 0.01 dB"


def test_just_inside_a_minimum_is_met(tmp_path):
    line, = summarized(tmp_path, "gain", GAIN, gain_runs(slow=(7.0, 6.01)))
    assert not line["missed"] and line["margin"] == "0.01 dB"


def test_worst_of_a_curve_names_its_frequency_in_both_orders(tmp_path):
    rising = ["3e8 -14", "6e8 -12", "1.2e9 -10.5"]
    falling = ["3e8 -9.99", "6e8 -12", "1.2e9 -14"]
    line, = summarized(tmp_path / "a", "s11", S11, [({"corner": "typical"}, rising),
                                                     ({"corner": "slow"}, falling)])
    assert (line["typical"], line["worst"], line["where"]) == ("-10.50 dB", "-9.99 dB", "slow 0.3 GHz")
    assert line["margin"] == "missed by 0.01 dB"
    line, = summarized(tmp_path / "b", "s11", S11, [({"corner": "typical"}, falling),
                                                     ({"corner": "slow"}, rising)])
    assert line["where"] == "typical 0.3 GHz"


def test_script_figures_come_from_the_simulation_summary(tmp_path):
    runs = [({"corner": "typical", "ibcs": "0.00011"}, ["0.52"], "-1.5"),
            ({"corner": "typical", "ibcs": "0.0003"}, ["0.60"], "-7.9")]
    line, = summarized(tmp_path, "iip3", IIP3, runs)
    assert (line["typical"], line["worst"], line["where"]) == ("-1.50 dBm", "-7.90 dBm", "IBCS 300 uA")
    assert line["margin"] == "0.10 dB"


def test_sweep_without_its_typical_point_fails(tmp_path):
    runs = [run for run in gain_runs() if run[0]["corner"] != "typical"]
    runs += [({"corner": "fast", "frf": "600000000.0"}, ["8 -60"])]
    with pytest.raises(ResultError, match="0 runs at the typical point"):
        summarized(tmp_path, "gain", GAIN, runs)

# ------------------------------------------------------------------------------
# Garbled runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lines, message", [
    (None, "no result file"),
    ([], "empty result file"),
    (["9.0"], "1 values, expected 2"),
    (["9.0 -60 1"], "3 values, expected 2"),
    (["nine -60"], "'nine' is no number"),
    (["nan -60"], "not finite"),
])
def test_garbled_result_file_fails(tmp_path, lines, message):
    runs = gain_runs()
    runs[2] = (runs[2][0], lines)
    with pytest.raises(ResultError, match=message):
        summarized(tmp_path, "gain", GAIN, runs)


def test_missing_conditions_fail(tmp_path):
    folder = write_run(tmp_path, "gain", GAIN, gain_runs())
    (results.run_folder(folder) / "parameters" / "gain" / "run_1" / "conditions.yaml").unlink()
    with pytest.raises(ResultError, match="no conditions.yaml"):
        results.read_parameter(results.run_folder(folder), "gain", GAIN)


def test_missing_script_figures_fail(tmp_path):
    folder = write_run(tmp_path, "iip3", IIP3, [({"corner": "typical", "ibcs": "0.00011"}, ["0.5"], "-1")])
    (results.run_folder(folder) / "parameters" / "iip3" / "simulation_summary.csv").write_text("run\nrun_0\n")
    with pytest.raises(ResultError, match="no column iip3_dbm"):
        results.read_parameter(results.run_folder(folder), "iip3", IIP3)


def test_parameter_not_run_fails(tmp_path):
    folder = write_run(tmp_path, "gain", GAIN, gain_runs())
    with pytest.raises(ResultError, match="parameter not run"):
        results.read_run(results.run_folder(folder), {"parameters": {"gain": GAIN, "s11": S11}})


def test_two_runs_in_the_run_path_fail(tmp_path):
    (tmp_path / "RUN_1").mkdir()
    (tmp_path / "RUN_2").mkdir()
    with pytest.raises(ResultError, match="2 CACE runs"):
        results.run_folder(tmp_path)


def test_summary_without_netlist_source_fails(tmp_path):
    (tmp_path / "summary.md").write_text("# CACE Summary\n")
    with pytest.raises(ResultError, match="no netlist source"):
        results.netlist_source(tmp_path)

# ------------------------------------------------------------------------------
# Records of the rows
# ------------------------------------------------------------------------------

def test_cace_entries_take_the_rows_only(tmp_path):
    folder = write_run(tmp_path, "conversion_gain", GAIN, gain_runs())
    sheet = {"parameters": {"conversion_gain": GAIN}}
    found = results.read_run(results.run_folder(folder), sheet)
    entries = report.cace_entries(sheet, found, {"conversion_gain"})
    assert entries[0] == ("conversion_gain", "typical", "0.6", 9.0, "dB")
    assert len(entries) == 4
    with pytest.raises(ResultError, match="no parameter of the CACE run is a row"):
        report.cace_entries(sheet, found, {"iip3"})


def signoff_values(path, netlist="layout", where="typical frf=600000000.0"):
    path.write_text("row,where,value,unit,netlist\n"
                    f"conversion_gain,{where},9.98,dB,{netlist}\n")
    return path


def test_signoff_entries_split_the_frequency(tmp_path):
    entries = report.signoff_entries([signoff_values(tmp_path / "values.csv")], "layout")
    assert entries == [("conversion_gain", "typical", "0.6", 9.98, "dB")]


def test_signoff_on_another_netlist_fails(tmp_path):
    with pytest.raises(ResultError, match="signoff ran on schematic, expected layout"):
        report.signoff_entries([signoff_values(tmp_path / "values.csv", netlist="schematic")], "layout")


def test_signoff_at_an_unknown_point_fails(tmp_path):
    path = signoff_values(tmp_path / "values.csv", where="typical frf=600000000.0 ibcs=0.0003")
    with pytest.raises(ResultError, match="expected only frf"):
        report.signoff_entries([path], "layout")


def test_locked_rows_are_read_for_their_names():
    rows = {spec["name"] for spec in report.rows_file.read_rows(LOCKED)[0]}
    assert {"conversion_gain", "s11", "supply_current"} <= rows


def test_unit_in_the_name_of_a_figure(tmp_path):
    supply = {"spec": {"idd_ma": {"display": "Supply current (mA)", "maximum": {"value": 10}}},
              "tool": {"ngspice": {"template": "supply.sch", "variables": ["idd_ma"]}}}
    runs = [({"corner": "typical"}, ["8.07"]), ({"corner": "fast"}, ["10.01"])]
    line, = summarized(tmp_path, "supply", supply, runs)
    assert (line["figure"], line["limit"], line["typical"], line["worst"], line["margin"]) == (
        "Supply current", "at most 10 mA", "8.07 mA", "10.01 mA", "missed by 0.01 mA")
