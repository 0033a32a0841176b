# ------------------------------------------------------------------------------
# report.py    table, records and plots of a CACE run
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import shutil
import sys
from pathlib import Path

from hokvane import datasheet as rows_file
from hokvane.cace import agreement
from hokvane.cace.results import (ResultError, condition_value, netlist_source, read_datasheet,
                                  read_run, run_folder, swept)

# TYPICAL is the point that the table gives as typical, and NETLISTS the
# netlist column of signoff's values for the same netlist as CACE's source.
TYPICAL      = {"corner": "typical", "frf": 6e8, "ibcs": 110e-6, "vdd": 0.9, "temperature": 27}
VIEWS        = {"rcx": "extracted", "schematic": "schematic"}
NETLISTS     = {"rcx": "layout", "schematic": "schematic"}
UNIT_IN_NAME = re.compile(r"\((\w+)\)$")

# ------------------------------------------------------------------------------
# Limits and points
# ------------------------------------------------------------------------------

def unit_of(spec):
    """The unit of a spec entry, or the one in parentheses at the end of its
    name where CACE would scale a unit with a prefix (mA)."""
    match = UNIT_IN_NAME.search(spec.get("display", ""))
    return spec.get("unit") or (match[1] if match else "")


def limits(name, parameter):
    """(result, minimum or maximum, limit, unit) of each spec entry."""
    found = []
    for result, spec in (parameter.get("spec") or {}).items():
        for kind in ("minimum", "maximum"):
            if kind in spec:
                value = spec[kind].get("value") if isinstance(spec[kind], dict) else None
                if not isinstance(value, (int, float)):
                    raise ResultError(f"parameter {name}: {result} has no {kind} value")
                found.append((result, kind, float(value), unit_of(spec)))
    if not found:
        raise ResultError(f"parameter {name}: no limit")
    return found


def margin(kind, limit, value):
    return value - limit if kind == "minimum" else limit - value


def point_text(run, names, frequency=None):
    words = []
    for name in names:
        value = condition_value(run, name)
        if name == "frf":
            words.append(f"{value / 1e9:g} GHz")
        elif name == "ibcs":
            words.append(f"IBCS {value * 1e6:g} uA")
        elif name == "vdd":
            words.append(f"{value:g} V")
        elif name == "temperature":
            words.append(f"{value:g} C")
        else:
            words.append(str(value))
    if frequency is not None:
        words.append(f"{frequency / 1e9:g} GHz")
    return " ".join(words)


def is_typical(run, names):
    for name in names:
        if name not in TYPICAL:
            raise ResultError(f"{run.name}: no typical value of the condition {name}")
        value, typical = condition_value(run, name), TYPICAL[name]
        if isinstance(typical, str) or isinstance(value, str):
            if value != typical:
                return False
        elif abs(value - typical) > 1e-9 * abs(typical):
            return False
    return True


def worst_point(kind, limit, runs, result):
    """(margin, value, run, index) of the value with the least margin."""
    candidates = []
    for run in runs:
        if result not in run.values:
            raise ResultError(f"{run.name}: no value of {result}")
        for index, value in enumerate(run.values[result]):
            candidates.append((margin(kind, limit, value), value, run, index))
    return min(candidates, key=lambda item: item[0])

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def unit_text(value, unit):
    return f"{value:.2f} {unit}".rstrip()


def summarize(name, parameter, runs):
    names = swept(runs)
    typical = [run for run in runs if is_typical(run, names)]
    if len(typical) != 1:
        raise ResultError(f"parameter {name}: {len(typical)} runs at the typical point")
    lines = []
    for result, kind, limit, unit in limits(name, parameter):
        display = UNIT_IN_NAME.sub("", parameter["spec"][result].get("display", result)).strip()
        _, typical_value, _, _ = worst_point(kind, limit, typical, result)
        left, value, run, index = worst_point(kind, limit, runs, result)
        frequency = run.values["frequency"][index] if len(run.values[result]) > 1 else None
        shown = f"{abs(left):.2f} {'dB' if unit == 'dBm' else unit}".rstrip()
        lines.append({
            "parameter": name,
            "figure":    display,
            "limit":     f"{'at least' if kind == 'minimum' else 'at most'} {limit:g} {unit}".rstrip(),
            "typical":   unit_text(typical_value, unit),
            "worst":     unit_text(value, unit),
            "where":     point_text(run, names, frequency) or "typical",
            "margin":    shown if left >= 0 else f"missed by {shown}",
            "missed":    left < 0,
        })
    return lines


def render(lines, view, run_text):
    out = [".. Generated by python3 -m hokvane.cace.report; do not edit.", "",
           f"The table is made from {run_text}, on the {view} core.", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 22 18 14 12 12 12 10", "",
           "   * - Parameter", "     - Figure and limit", "     - Worst point", "     - Typical",
           "     - Worst", "     - Margin", "     - View"]
    for line in lines:
        out += [f"   * - {line['parameter']}", f"     - {line['figure']}, {line['limit']}",
                f"     - {line['where']}", f"     - {line['typical']}", f"     - {line['worst']}",
                f"     - {line['margin']}", f"     - {view}"]
    return "\n".join(out) + "\n"

# ------------------------------------------------------------------------------
# Agreement record of the rows
# ------------------------------------------------------------------------------

def cace_entries(sheet, results, row_names):
    """Each run of a parameter named like a row, reduced like its row."""
    entries = []
    for name, runs in results.items():
        if name not in row_names:
            continue
        parameter = sheet["parameters"][name]
        (result, kind, limit, unit), = limits(name, parameter)
        has_frf = "frf" in (parameter.get("conditions") or {})
        for run in runs:
            _, value, _, _ = worst_point(kind, limit, [run], result)
            frf = f"{condition_value(run, 'frf') / 1e9:g}" if has_frf else ""
            entries.append((name, str(condition_value(run, "corner")), frf, value, unit))
    if not entries:
        raise ResultError("no parameter of the CACE run is a row")
    return entries


def signoff_entries(paths, netlist):
    entries = []
    for path in paths:
        found_values = rows_file.read_values(path)
        with open(path, newline="") as handle:
            netlists = {record["netlist"] for record in csv.DictReader(handle) if record["value"]}
        if netlists != {netlist}:
            raise ResultError(f"{path}: signoff ran on {', '.join(sorted(netlists))}, expected {netlist}")
        for row, found in found_values.items():
            for corner, where, value, unit in found:
                frf = ""
                for word in where.split()[1:]:
                    key, _, text = word.partition("=")
                    if key == "frf":
                        frf = f"{float(text) / 1e9:g}"
                    else:
                        raise ResultError(f"{path}: row {row} at {where}, expected only frf")
                entries.append((row, corner, frf, value, unit))
    return entries

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hokvane.cace.report",
                                     description="table, agreement records and plots of a CACE run")
    parser.add_argument("datasheet")
    parser.add_argument("runs", help="run path of CACE, holding one RUN_ folder")
    parser.add_argument("--limits", required=True, help="locked limits, for the names of the rows")
    parser.add_argument("--signoff", nargs="+", required=True, help="values.csv of signoff sim runs")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--table", required=True)
    parser.add_argument("--records", required=True, help="folder of the two agreement records")
    parser.add_argument("--plots", required=True, help="folder for the plots")
    args = parser.parse_args(argv)

    try:
        sheet = read_datasheet(args.datasheet)
        run = run_folder(args.runs)
        source = netlist_source(run)
        if source not in VIEWS:
            raise ResultError(f"{run}: netlist source {source}")
        results = read_run(run, sheet)
        rows = {spec["name"] for spec in rows_file.read_rows(args.limits)[0]}
        lines = [line for name, runs in results.items()
                 for line in summarize(name, sheet["parameters"][name], runs)]
        theirs = signoff_entries(args.signoff, NETLISTS[source])
        ours = cace_entries(sheet, results, rows)
        plots = [(Path(run) / "parameters" / name / f"{plot}.png", f"{plot}.png")
                 for name, parameter in sheet["parameters"].items()
                 for plot in parameter.get("plot") or {}]
        for source_png, _ in plots:
            if not source_png.is_file():
                raise ResultError(f"{source_png}: no plot")
    except (ResultError, rows_file.DatasheetError, agreement.AgreementError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    view = VIEWS[source]
    Path(args.table).write_text(render(lines, view, f"{args.run} ({run.name})"))
    records = Path(args.records)
    records.mkdir(parents=True, exist_ok=True)
    agreement.write_record(records / agreement.CACE_RECORD, ours,
                           f"CACE run {run.name} on the {view} core, {args.run}")
    agreement.write_record(records / agreement.SIGNOFF_RECORD, theirs,
                           f"signoff sim on the {view} core, {args.run}")
    plot_folder = Path(args.plots)
    plot_folder.mkdir(parents=True, exist_ok=True)
    for source_png, name in plots:
        shutil.copyfile(source_png, plot_folder / name)

    for line in lines:
        status = "MISSED" if line["missed"] else "met"
        print(f"{line['parameter']:24} {line['figure']:22} {line['limit']:18} "
              f"worst {line['worst']:>12} at {line['where']:28} {status}")
    missed = [line for line in lines if line["missed"]]
    print(f"report: {len(missed)} of {len(lines)} limits missed somewhere in the conditions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
