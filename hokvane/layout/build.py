# ------------------------------------------------------------------------------
# build.py    writes every primitive cell to GDS
# ------------------------------------------------------------------------------

import argparse
import importlib
import os
import sys

from . import cells

# each generator module holds a CELLS table of name -> function(layout)
MODULES = ("cells", "switch", "cmim", "rppd", "bias", "gm_half", "downconverter")


def registry():
    table = {}
    for module_name in MODULES:
        module = importlib.import_module(f"{__package__}.{module_name}")
        table.update(module.CELLS)
    return table


def write_cell(name, folder, table):
    layout = cells.new_layout()
    cell, _ = table[name](layout)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um -> {path}")
    return path


def main(argv=None):
    table = registry()
    parser = argparse.ArgumentParser(description="write primitive cells to GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(table))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for name in args.cells:
        if name not in table:
            print(f"unknown cell {name}", file=sys.stderr)
            return 2
        write_cell(name, args.out, table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
