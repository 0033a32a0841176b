# ------------------------------------------------------------------------------
# build.py    writes every primitive cell to GDS
# ------------------------------------------------------------------------------

import argparse
import os
import sys

from . import cells

CELLS = {
    "hk_cg_device": cells.hk_cg_device,
    "hk_cs_pair":   cells.hk_cs_pair,
}


def write_cell(name, folder):
    layout = cells.new_layout()
    cell, result = CELLS[name](layout)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, fingers {result.fingers}, "
          f"off dummies {result.off_dummies} -> {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write primitive cells to GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for name in args.cells:
        if name not in CELLS:
            print(f"unknown cell {name}", file=sys.stderr)
            return 2
        write_cell(name, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
