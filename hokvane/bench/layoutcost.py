# ------------------------------------------------------------------------------
# layoutcost.py    schematic against extracted figures of the core
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

# bench, figure, unit, corner that the figure is judged at
FIGURES = [
    ("noise",   "nf_db",    "dB",  "slow_lowres"),
    ("noise",   "gain_db",  "dB",  "slow_lowres"),
    ("twotone", "iip3_dbm", "dBm", "slow"),
    ("match",   "s11_db",   "dB",  "slow"),
]
CORNERS = ["typical", "slow", "slow_lowres"]

# the benches of each run are named BENCH + suffix in the study's configuration
SIDES = {
    "schematic": "_schematic",
    "extracted": "_layout",
}

# ngspice prints into run.log, the bench's post script into post.log
FILES  = ["run.log", "post.log"]
LINE   = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class StudyError(Exception):
    pass

# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def run_folder(base, bench, corner):
    base = Path(base)
    if not base.is_dir():
        raise StudyError(f"{base}: no run folder")
    folder = base / "spec" / bench / corner
    if not folder.is_dir():
        raise StudyError(f"{folder}: no run of {bench} at {corner}")
    return folder


def figure(folder, name):
    """The value printed as 'name = number' in the run's logs."""
    if not (folder / FILES[0]).is_file():
        raise StudyError(f"{folder / FILES[0]}: missing")
    found = {}
    for file in FILES:
        path = folder / file
        if not path.is_file():
            continue
        try:
            text = path.read_text()
        except UnicodeDecodeError:
            raise StudyError(f"{path}: not a text file") from None
        for number, line in enumerate(text.splitlines(), 1):
            match = LINE.match(line)
            if not match or match[1] != name:
                continue
            if not NUMBER.match(match[2]) or not math.isfinite(float(match[2])):
                raise StudyError(f"{path}:{number}: {name} is {match[2]!r}, not a number")
            found[f"{path}:{number}"] = float(match[2])
    if not found:
        raise StudyError(f"{folder}: no figure {name} in {' or '.join(FILES)}")
    if len(set(found.values())) > 1:
        places = ", ".join(f"{place} ({value:g})" for place, value in found.items())
        raise StudyError(f"{folder}: {name} printed with different values at {places}")
    return next(iter(found.values()))

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def values(schematic, extracted, corners=CORNERS):
    """(bench, name, unit, corner, judged) -> (schematic, extracted) for every figure."""
    table = {}
    for bench, name, unit, judged in FIGURES:
        for corner in corners:
            pair = []
            for base, side in ((schematic, "schematic"), (extracted, "extracted")):
                folder = run_folder(base, bench + SIDES[side], corner)
                pair.append(figure(folder, name))
            table[(bench, name, unit, corner, corner == judged)] = tuple(pair)
    return table


def lines(table):
    heads = ["figure", "corner", "schematic", "extracted", "delta", "unit"]
    rows = []
    for (bench, name, unit, corner, judged), (before, after) in table.items():
        rows.append([f"{bench}.{name}", corner + " *" * judged, f"{before:.4f}", f"{after:.4f}",
                     f"{after - before:+.4f}", unit])
    widths = [max(len(row[column]) for row in [heads] + rows) for column in range(len(heads))]
    left = {0, 1, 5}

    def aligned(row):
        cells = [text.ljust(width) if column in left else text.rjust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        return "  ".join(cells).rstrip()

    out = [aligned(heads)] + [aligned(row) for row in rows]
    out.append("")
    out.append("* the corner at which the figure is judged; delta is extracted less schematic")
    return out

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.bench.layoutcost",
        description="figures of the core with a cell from its layout, against the schematic",
        epilog="exits 2 on a missing run, a missing figure or a garbled file")
    parser.add_argument("schematic", help="--out folder of the sim run of the benches BENCH_schematic")
    parser.add_argument("extracted", help="--out folder of the sim run of the benches BENCH_layout")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help=f"corners, with commas between them (default {','.join(CORNERS)})")
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not corners:
            raise StudyError("no corner given")
        table = values(args.schematic, args.extracted, corners)
    except (StudyError, OSError) as error:
        print(f"layoutcost: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
