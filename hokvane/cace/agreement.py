# ------------------------------------------------------------------------------
# agreement.py    CACE against signoff sim on the same netlist
# ------------------------------------------------------------------------------

# Both records are written by make datasheet (python3 -m hokvane.cace.report).
# Every point of the signoff record must be in the CACE record, and the six
# rows must be there at the typical corner. Levels in dB and dBm are compared
# by their difference, other figures by the ratio in dB.

import argparse
import csv
import math
import sys
from pathlib import Path


class AgreementError(Exception):
    pass


CACE_RECORD    = "agreement_cace.csv"
SIGNOFF_RECORD = "agreement_signoff.csv"
COLUMNS        = ["row", "corner", "frf_ghz", "value", "unit"]
TOLERANCE_DB   = 0.1
TOLERANCES_DB  = {"iip3": 0.3}
LEVEL_UNITS    = {"dB", "dBm"}
REQUIRED       = ["conversion_gain", "rf_feedthrough", "noise_figure", "iip3", "s11", "supply_current"]

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def write_record(path, entries, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}; written by python3 -m hokvane.cace.report\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row, corner, frf, value, unit in entries:
            writer.writerow([row, corner, frf, f"{value:.6g}", unit])


def read_record(path):
    """{(row, corner, frf_ghz): (value, unit)}"""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise AgreementError(f"{path}: no note line")
    records = {}
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != COLUMNS:
        raise AgreementError(f"{path}: header {header}, expected {COLUMNS}")
    for number, fields in enumerate(reader, 3):
        if len(fields) != len(COLUMNS):
            raise AgreementError(f"{path}:{number}: {len(fields)} fields")
        row, corner, frf, text, unit = fields
        if not row or not corner:
            raise AgreementError(f"{path}:{number}: no row or no corner")
        try:
            value = float(text)
            frf = f"{float(frf):g}" if frf else ""
        except ValueError:
            raise AgreementError(f"{path}:{number}: '{text}' or '{frf}' is no number")
        if not math.isfinite(value):
            raise AgreementError(f"{path}:{number}: '{text}' is not finite")
        if (row, corner, frf) in records:
            raise AgreementError(f"{path}:{number}: {row} at {corner} {frf} twice")
        records[(row, corner, frf)] = (value, unit)
    if not records:
        raise AgreementError(f"{path}: no values")
    return records

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def difference_db(theirs, ours, unit):
    if unit in LEVEL_UNITS:
        return ours - theirs
    if theirs <= 0 or ours <= 0:
        raise AgreementError(f"a ratio of {ours:g} to {theirs:g} {unit}")
    return 20 * math.log10(ours / theirs)


def compare(cace, signoff):
    """One line per signoff point: (key, theirs, ours, difference, tolerance, ok)."""
    missing = [row for row in REQUIRED if (row, "typical") not in {key[:2] for key in signoff}]
    if missing:
        raise AgreementError(f"signoff record has no {', '.join(missing)} at typical")
    lines = []
    for key, (theirs, unit) in signoff.items():
        if key not in cace:
            raise AgreementError(f"CACE record has no {' '.join(filter(None, key))}")
        ours, our_unit = cace[key]
        if our_unit and our_unit != unit:
            raise AgreementError(f"{' '.join(filter(None, key))}: unit {our_unit} against {unit}")
        difference = difference_db(theirs, ours, unit)
        tolerance = TOLERANCES_DB.get(key[0], TOLERANCE_DB)
        lines.append((key, theirs, ours, unit, difference, tolerance, abs(difference) <= tolerance))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hokvane.cace.agreement",
                                     description="CACE's rows against signoff sim")
    parser.add_argument("folder", help="folder of the two records")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        lines = compare(read_record(folder / CACE_RECORD), read_record(folder / SIGNOFF_RECORD))
    except AgreementError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for (row, corner, frf), theirs, ours, unit, difference, tolerance, ok in lines:
        where = f"{corner} {frf} GHz" if frf else corner
        print(f"{row:16} {where:20} signoff {theirs:11.4f} CACE {ours:11.4f} {unit:4} "
              f"{difference:+8.4f} dB (within {tolerance:g}) {'ok' if ok else 'OFF'}")
    off = [line for line in lines if not line[-1]]
    print(f"agreement: {len(lines) - len(off)} of {len(lines)} points within tolerance")
    return 1 if off else 0


if __name__ == "__main__":
    sys.exit(main())
