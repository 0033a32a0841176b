# ------------------------------------------------------------------------------
# layoutdeck.py    bench deck with one cell swapped for its extraction
# ------------------------------------------------------------------------------

# signoff reads a deck's .include files in, drops every definition of a
# library cell that it finds there and supplies the schematic cells itself.
# The extracted cell therefore goes into the deck under a new name, and so does
# each cell above it, so that no cell on the path from the bench's top down to
# it keeps a name that signoff replaces.

import argparse
import sys
from pathlib import Path

from hokvane import netlist
from hokvane.netlist import NetlistError, Statement, instance_target, net_of

SUFFIX = "_layoutcost"

# value given to a wire resistor that a split run shorts
SHORT_OHM = "1e-3"


class DeckError(Exception):
    pass

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def read(lines, source, first=1):
    """Statements of the lines, comments kept, and the .subckt blocks among them."""
    try:
        found = netlist.statements(lines, first, comments=True)
        return found, netlist.subcircuits(found)
    except NetlistError as error:
        raise DeckError(f"{source}: {error}") from None


def references(body):
    names = set()
    for statement in body:
        index = instance_target(statement.words)
        if index is not None:
            names.add(statement.words[index].lower())
    return names

# ------------------------------------------------------------------------------
# Parasitics of the extracted cell, for the split runs
# ------------------------------------------------------------------------------

def parse_nets(text, option):
    """A comma list of nets, or 'all'."""
    if text is None:
        return None
    nets = [net for net in text.split(",") if net]
    if not nets:
        raise DeckError(f"{option}: no net given")
    return "all" if nets == ["all"] else set(nets)


def nets_of_cell(body):
    nets = {net_of(port) for port in body[0].words[2:] if "=" not in port}
    for statement in body[1:-1]:
        words = statement.words
        if statement.kind in ("r", "c"):
            nets.update(net_of(word) for word in words[1:3])
        index = instance_target(words)
        if index is not None:
            nets.update(net_of(word) for word in words[1:index])
    return nets


def without_parasitics(body, drop_c=None, short_r=None, source="extracted netlist"):
    """The cell's statements with the wire capacitors on the nets drop_c left
    out and the wire resistors inside the nets short_r set to SHORT_OHM.
    A capacitor goes when either end is on a listed net, a resistor is shorted
    when both ends are. Either list may be 'all'."""
    known = nets_of_cell(body)
    for option, nets in (("--drop-capacitance", drop_c), ("--short-resistance", short_r)):
        if nets not in (None, "all") and nets - known:
            raise DeckError(f"{option}: no net {' '.join(sorted(nets - known))} in {source}")

    def listed(nets, node):
        return nets == "all" or net_of(node) in nets

    out = [body[0]]
    for statement in body[1:-1]:
        words = statement.words
        if statement.kind in ("r", "c") and len(words) < 4:
            raise DeckError(f"{source}: '{' '.join(words)}' has no value")
        if statement.kind == "c" and drop_c is not None:
            if listed(drop_c, words[1]) or listed(drop_c, words[2]):
                continue
        if statement.kind == "r" and short_r is not None:
            if listed(short_r, words[1]) and listed(short_r, words[2]):
                shorted = " ".join(words[:3] + [SHORT_OHM] + words[4:])
                statement = Statement(statement.number, [shorted])
        out.append(statement)
    out.append(body[-1])
    return out

# ------------------------------------------------------------------------------
# Substitution
# ------------------------------------------------------------------------------

def above(cell, found):
    """Every subcircuit of the deck that holds the cell at some depth."""
    holders = set()
    changed = True
    while changed:
        changed = False
        for name, subcircuit in found.items():
            if name in holders:
                continue
            if references(subcircuit.statements) & (holders | {cell}):
                holders.add(name)
                changed = True
    return holders


def renamed(statement, names, suffix):
    """The statement with any instance of a cell in names pointed at its copy."""
    words = list(statement.words)
    index = instance_target(words)
    if index is None or words[index].lower() not in names:
        return statement
    words[index] += suffix
    return Statement(statement.number, [" ".join(words)])


def renamed_block(body, new_name, names, suffix):
    head = body[0].words
    out = [Statement(body[0].number, [" ".join([head[0], new_name] + head[2:])])]
    for statement in body[1:-1]:
        out.append(renamed(statement, names, suffix))
    out.append(Statement(body[-1].number, [f".ends {new_name}"]))
    return out


def top_level(statements, names, suffix):
    """The deck's statements, with instances at the top pointed at the copies."""
    out = []
    inside = in_control = False
    for statement in statements:
        keyword = statement.keyword
        if keyword == ".subckt":
            inside = True
        elif keyword == ".control":
            in_control = True
        if inside or in_control:
            out.append(statement)
        else:
            out.append(renamed(statement, names, suffix))
        if keyword == ".ends":
            inside = False
        elif keyword == ".endc":
            in_control = False
    return out


def substitute(deck_text, extracted_text, cell, suffix=SUFFIX, deck_name="deck",
               extracted_name="extracted netlist", drop_c=None, short_r=None):
    """Text of the deck with the cell taken from the extracted netlist,
    optionally without some of its parasitics (without_parasitics)."""
    cell = cell.lower()
    deck_lines = deck_text.splitlines()
    if not deck_lines or not deck_lines[0].startswith("*"):
        raise DeckError(f"{deck_name}: no title line")
    deck, found = read(deck_lines[1:], deck_name, first=2)
    if cell not in found:
        raise DeckError(f"{deck_name}: no .subckt {cell}")

    _, extracted = read(extracted_text.splitlines(), extracted_name)
    if cell not in extracted:
        raise DeckError(f"{extracted_name}: no .subckt {cell}")
    if len(extracted) > 1:
        others = sorted(set(extracted) - {cell})
        raise DeckError(f"{extracted_name}: not flat, it also defines {' '.join(others)}")
    deck_ports = [port.lower() for port in found[cell].ports]
    layout_ports = [port.lower() for port in extracted[cell].ports]
    if deck_ports != layout_ports:
        raise DeckError(f"{extracted_name}: ports {' '.join(layout_ports)} of {cell}, "
                        f"the deck has {' '.join(deck_ports)}")

    names = above(cell, found) | {cell}
    top = top_level(deck, names, suffix)
    if top == deck:
        raise DeckError(f"{deck_name}: the bench does not instantiate {cell}")
    ends = [index for index, statement in enumerate(top) if statement.keyword == ".end"]
    if not ends:
        raise DeckError(f"{deck_name}: no .end")

    # copies of the cells above, then the extracted cell
    added = [Statement(0, ["*"]),
             Statement(0, [f"* {cell} from its layout, and the cells above it renamed"])]
    for name in sorted(names - {cell}):
        added += renamed_block(found[name].statements, name + suffix, names, suffix)
    body = extracted[cell].statements
    if drop_c is not None or short_r is not None:
        body = without_parasitics(body, drop_c, short_r, extracted_name)
    added += renamed_block(body, cell + suffix, names, suffix)

    out = top[:ends[-1]] + added + top[ends[-1]:]
    lines = [deck_lines[0]] + [line for statement in out for line in statement.lines]
    return "\n".join(lines) + "\n"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.bench.layoutdeck",
        description="write a bench deck with one cell taken from its extracted netlist")
    parser.add_argument("deck", help="bench deck netlisted by xschem")
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("cell", help="cell to swap")
    parser.add_argument("--out", required=True, help="deck to write")
    parser.add_argument("--suffix", default=SUFFIX, help=f"added to swapped names (default {SUFFIX})")
    parser.add_argument("--drop-capacitance", metavar="NETS",
                        help="leave out the wire capacitors on these nets (commas, or all)")
    parser.add_argument("--short-resistance", metavar="NETS",
                        help=f"set the wire resistors inside these nets to {SHORT_OHM} ohm (commas, or all)")
    args = parser.parse_args(argv)

    try:
        deck = Path(args.deck)
        extracted = Path(args.extracted)
        for path in (deck, extracted):
            if not path.is_file():
                raise DeckError(f"{path}: missing")
        drop_c = parse_nets(args.drop_capacitance, "--drop-capacitance")
        short_r = parse_nets(args.short_resistance, "--short-resistance")
        text = substitute(deck.read_text(), extracted.read_text(), args.cell, args.suffix,
                          str(deck), str(extracted), drop_c, short_r)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        temporary = out.with_name(out.name + ".tmp")
        temporary.write_text(text)
        temporary.replace(out)
    except (DeckError, OSError, UnicodeDecodeError) as error:
        print(f"layoutdeck: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
