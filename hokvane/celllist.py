# ------------------------------------------------------------------------------
# celllist.py    cell lists of the sign-off configurations
# ------------------------------------------------------------------------------

# The Makefile, the netlist rules and the GDS build read their cells from the
# [library] tables of the configurations, so a cell that is added there is
# built, netlisted and checked everywhere.

import argparse
import sys
import tomllib


class CellListError(Exception):
    pass


def read(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CellListError(f"{path}: no such configuration")
    except tomllib.TOMLDecodeError as error:
        raise CellListError(f"{path}: {error}")
    names = data.get("library", {}).get("cells")
    if not isinstance(names, list) or not names:
        raise CellListError(f"{path}: no [library] cells list")
    if not all(isinstance(name, str) and name for name in names):
        raise CellListError(f"{path}: a cell name is not a string")
    if len(set(names)) != len(names):
        raise CellListError(f"{path}: a cell is listed twice")
    return names, data.get("cell", [])


def cells(path, drawn=False):
    """Every listed cell, or only those with a layout."""
    names, tables = read(path)
    if not drawn:
        return names
    undrawn = {table.get("name") for table in tables if table.get("layout") == ""}
    unknown = undrawn - set(names)
    if unknown:
        raise CellListError(f"{path}: [[cell]] tables of unlisted cells {sorted(unknown)}")
    return [name for name in names if name not in undrawn]


def union(paths, drawn=False):
    """Cells of several configurations, each once, in the order first listed."""
    found = []
    for path in paths:
        found += [name for name in cells(path, drawn) if name not in found]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the cells of sign-off configurations")
    parser.add_argument("configs", nargs="+", metavar="config")
    parser.add_argument("--drawn", action="store_true", help="only cells with a layout")
    args = parser.parse_args(argv)
    try:
        print(" ".join(union(args.configs, args.drawn)))
    except CellListError as error:
        print(f"celllist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
