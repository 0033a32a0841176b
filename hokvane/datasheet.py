# ------------------------------------------------------------------------------
# datasheet.py    row table of the datasheet from signoff's values
# ------------------------------------------------------------------------------

# Reads the values.csv that signoff leaves for a run on the extracted core
# and one on the schematic, and the rows of the sign-off configuration, and
# writes the worst figure of every row at every corner with its margin.

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class DatasheetError(Exception):
    pass


COLUMNS = ["row", "where", "value", "unit", "netlist"]


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_rows(config):
    """Rows in the order of the configuration, its includes first."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{config}: no such configuration")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{config}: {error}")
    rows, corners = [], []
    include = data.get("include")
    if include:
        rows, corners = read_rows(include)
    corners = corners + [corner["name"] for corner in data.get("corner", [])]
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{config}: row {spec.get('name')} has no limit")
        rows.append(spec)
    return rows, corners


def read_values(path):
    values = {}
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such values file")
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: header {header}, expected {COLUMNS}")
        for number, record in enumerate(reader, 2):
            if len(record) != len(COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(record)} fields")
            row, where, value, unit, _ = record
            if value == "":
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: '{value}' is no number")
            corner = where.split()[0] if where else ""
            values.setdefault(row, []).append((corner, where, number_value, unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


# ------------------------------------------------------------------------------
# Worst figures
# ------------------------------------------------------------------------------

def worst(spec, entries):
    """The entry with the least margin, and that margin."""
    def margin(entry):
        value = entry[2]
        margins = []
        if "min" in spec:
            margins.append(value - spec["min"])
        if "max" in spec:
            margins.append(spec["max"] - value)
        return min(margins)
    entry = min(entries, key=margin)
    return entry, margin(entry)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def where_text(where):
    words = []
    for word in where.split():
        name, _, value = word.partition("=")
        if name == "frf" and value:
            word = f"{float(value) / 1e9:g} GHz"
        words.append(word)
    return " ".join(words)


def row_corners(spec, corners, found):
    """Corners where a row must have a value; None for a figure of the
    layout, which has one value and no corner."""
    if all(entry[0] not in corners for entry in found):
        return None
    if spec.get("corners"):
        return spec["corners"]
    if spec.get("samples"):
        return [corner for corner in corners if any(entry[0] == corner for entry in found)]
    return corners


def table(rows, corners, extracted, schematic, decimals=2):
    lines = []
    for spec in rows:
        name = spec["name"]
        if spec.get("stretch"):
            continue
        found = extracted.get(name)
        if not found:
            lines.append((name, limit_text(spec), "", "not run", "", ""))
            continue
        expected = row_corners(spec, corners, found)
        for corner in expected or [None]:
            here = found if corner is None else [entry for entry in found if entry[0] == corner]
            if not here:
                raise DatasheetError(f"row {name}: no value at {corner}")
            entry, margin = worst(spec, here)
            theirs = [item for item in schematic.get(name, []) if corner is None or item[0] == corner]
            schematic_text = f"{worst(spec, theirs)[0][2]:.{decimals}f} {entry[3]}" if theirs else ""
            # a margin between two levels in dBm is a ratio in dB
            margin_unit = "dB" if entry[3] == "dBm" else entry[3]
            shown = f"{abs(margin):.{decimals}f} {margin_unit}"
            status = shown if margin >= 0 else f"missed by {shown}"
            lines.append((name, limit_text(spec), where_text(entry[1]),
                          f"{entry[2]:.{decimals}f} {entry[3]}",
                          schematic_text, status))
    return lines


def render(lines, title_run):
    out = [".. Generated by python3 -m hokvane.datasheet; do not edit.", "",
           f"The table is made from {title_run}.", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 22 16 26 12 12 12", "",
           "   * - Row", "     - Limit", "     - Worst point", "     - Extracted",
           "     - Schematic", "     - Margin"]
    previous = None
    for name, limit, where, value, schematic, status in lines:
        shown = (name, limit) if name != previous else ("", "")
        previous = name
        out += [f"   * - {shown[0]}", f"     - {shown[1]}", f"     - {where}",
                f"     - {value}", f"     - {schematic}", f"     - {status}"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the row table of the datasheet")
    parser.add_argument("config")
    parser.add_argument("extracted", help="values.csv of the run on the extracted core")
    parser.add_argument("schematic", help="values.csv of the run on the schematic")
    parser.add_argument("--run", required=True, help="words that name the runs")
    parser.add_argument("--corners", help="comma-separated corners, default every corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        rows, corners = read_rows(args.config)
        if args.corners:
            chosen = args.corners.split(",")
            unknown = [corner for corner in chosen if corner not in corners]
            if unknown:
                raise DatasheetError(f"{args.config}: no corner {unknown}")
            corners = chosen
        lines = table(rows, corners, read_values(args.extracted), read_values(args.schematic))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(lines, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
