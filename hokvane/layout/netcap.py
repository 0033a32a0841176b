# ------------------------------------------------------------------------------
# netcap.py    wiring capacitance and junctions of a net, extracted netlist
# ------------------------------------------------------------------------------

# signoff extract names the pieces of a net NET__piece, so a node belongs to
# the net named before its first double underscore. A capacitor between two
# pieces of one net holds no charge and is left out.

import argparse
import sys
from dataclasses import dataclass, field

from hokvane import netlist
from hokvane.netlist import NetlistError, net_of

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# The own X node of an IF node is the one that its LOP switch joins it to
# (S1 XP-IFP, S2 XN-IFN). The ring stays balanced when each IF node couples
# equally to both X nodes.
OWN_X = {"IFP": "xp", "IFN": "xn"}


class NetCapError(Exception):
    pass


@dataclass
class NetCap:
    net: str
    wiring_ff: float = 0.0
    junction_area_um2: float = 0.0
    junction_perimeter_um: float = 0.0
    pieces: int = 0
    # wiring capacitance to each other net, fF
    to_net_ff: dict = field(default_factory=dict)


def number(text, where):
    try:
        return netlist.number(text)
    except ValueError:
        raise NetCapError(f"{where}: '{text}' is not a number") from None


def cards(path):
    """Statements of the netlist, comments left out."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetCapError(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        raise NetCapError(f"{path}: not a text file") from None
    try:
        found = netlist.statements(text.splitlines())
    except NetlistError as error:
        raise NetCapError(f"{path}:{error.number}: {error}") from None
    if not any(statement.keyword == ".subckt" for statement in found):
        raise NetCapError(f"{path}: no .subckt")
    return found


def nodes_of(statement, where):
    """The nodes of a statement: ports of a .subckt, the two ends of a
    resistor or capacitor, the nodes of an instance."""
    words = statement.words
    if statement.keyword == ".subckt":
        return [word for word in words[2:] if "=" not in word]
    if statement.keyword:
        return []
    if not statement.kind.isalpha():
        raise NetCapError(f"{where}: '{words[0]}' is no element")
    if statement.kind in ("r", "c"):
        if len(words) < 4:
            kind = "capacitor" if statement.kind == "c" else "resistor"
            raise NetCapError(f"{where}: {kind} without a value")
        return words[1:3]
    if statement.kind == "x":
        target = netlist.instance_target(words) or 1
        nodes = [word for word in words[1:target] if "=" not in word]
        if not nodes:
            raise NetCapError(f"{where}: instance {words[0]} without nodes")
        return nodes
    raise NetCapError(f"{where}: element {words[0]} is not read")


def measure(path, nets):
    results = {net: NetCap(net) for net in nets}
    for statement in cards(path):
        where = f"{path}:{statement.number}"
        fields = statement.words
        nodes = nodes_of(statement, where)
        if statement.kind in ("r", "c"):
            value = number(fields[3], where)
        if statement.kind == "c":
            first, second = net_of(fields[1]), net_of(fields[2])
            if first == second:
                continue
            for net, other in ((first, second), (second, first)):
                if net in results:
                    results[net].wiring_ff += value * 1e15
                    to_net = results[net].to_net_ff
                    to_net[other] = to_net.get(other, 0.0) + value * 1e15
        elif statement.kind == "x" and any(model in fields for model in MOS):
            if len(fields) < 6:
                raise NetCapError(f"{where}: MOS device with too few nodes")
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            for node, area, perimeter in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
                net = net_of(node)
                if net not in results:
                    continue
                if area not in values or perimeter not in values:
                    raise NetCapError(f"{where}: MOS device without {area} and {perimeter}")
                results[net].junction_area_um2 += number(values[area], where) * 1e12
                results[net].junction_perimeter_um += number(values[perimeter], where) * 1e6
        for node in nodes:
            if net_of(node) in results:
                results[net_of(node)].pieces += 1
    missing = [net for net, result in results.items() if result.pieces == 0]
    if missing:
        raise NetCapError(f"{path}: no node of net {', '.join(missing)}")
    return results

# ------------------------------------------------------------------------------
# Coupling of net pairs
# ------------------------------------------------------------------------------

def parse_pairs(text):
    """Pairs of nets from a comma list of FIRST:SECOND."""
    pairs = []
    for item in text.split(","):
        nets = item.split(":")
        if len(nets) != 2 or not all(nets):
            raise NetCapError(f"--pairs: '{item}' is not two nets as FIRST:SECOND")
        if nets[0] == nets[1]:
            raise NetCapError(f"--pairs: '{item}' names one net twice")
        pairs.append(tuple(nets))
    return pairs


def coupling_ff(results, first, second):
    return results[first].to_net_ff.get(second, 0.0)


def quad_pairs():
    return [(if_net, x_net) for if_net in OWN_X for x_net in OWN_X.values()]


def quad_balance(results):
    """IF node -> (own X, C to it, other X, C to it) in fF."""
    balance = {}
    for if_net, own in OWN_X.items():
        other = next(x_net for x_net in OWN_X.values() if x_net != own)
        balance[if_net] = (own, coupling_ff(results, if_net, own),
                           other, coupling_ff(results, if_net, other))
    return balance

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance and junctions of nets, "
                                                 "and the coupling of net pairs")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*")
    parser.add_argument("--pairs", metavar="A:B,...",
                        help="coupling capacitance between the two nets of each pair")
    parser.add_argument("--quad", action="store_true",
                        help="coupling of IFP and IFN to their own and the other X node")
    args = parser.parse_intermixed_args(argv)
    if not args.nets and args.pairs is None and not args.quad:
        parser.error("give nets, --pairs or --quad")

    try:
        pairs = parse_pairs(args.pairs) if args.pairs is not None else []
        quad = quad_pairs() if args.quad else []
        wanted = args.nets + [net for pair in pairs + quad for net in pair]
        results = measure(args.netlist, list(dict.fromkeys(wanted)))
    except NetCapError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 2

    for net in dict.fromkeys(args.nets):
        result = results[net]
        print(f"{result.net}: wiring {result.wiring_ff:.1f} fF, junction area "
              f"{result.junction_area_um2:.2f} um2, perimeter {result.junction_perimeter_um:.1f} um")
        # the other nets, greatest first, those under 0.05 fF left out of the print
        shares = sorted(result.to_net_ff.items(), key=lambda item: (-item[1], item[0]))
        shares = [f"{other} {value:.1f}" for other, value in shares if value >= 0.05]
        if shares:
            print("  to " + ", ".join(shares) + " fF")

    for first, second in pairs:
        print(f"{first} to {second}: coupling {coupling_ff(results, first, second):.2f} fF")

    if args.quad:
        for if_net, (own, to_own, other, to_other) in quad_balance(results).items():
            print(f"{if_net}: own {own} {to_own:.2f} fF, other {other} {to_other:.2f} fF, "
                  f"own minus other {to_own - to_other:+.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
