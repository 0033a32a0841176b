# ------------------------------------------------------------------------------
# netcap.py    wiring capacitance and junctions of a net, extracted netlist
# ------------------------------------------------------------------------------

# signoff extract names the pieces of a net NET__piece, so a node belongs to
# the net named before its first double underscore. A capacitor between two
# pieces of one net holds no charge and is left out.

import argparse
import sys
from dataclasses import dataclass, field

MOS   = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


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
        if text and text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except ValueError:
        raise NetCapError(f"{where}: '{text}' is not a number")


def net_of(node):
    return node.split("__", 1)[0]


def cards(path):
    """Lines of the netlist with continuations joined, and their line numbers."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetCapError(f"{path}: {error.strerror}")
    joined = []
    for index, line in enumerate(lines, 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        elif line.strip() and not line.startswith("*"):
            joined.append((index, line))
    if not any(line.lower().startswith(".subckt") for _, line in joined):
        raise NetCapError(f"{path}: no .subckt")
    return joined


def measure(path, nets):
    results = {net: NetCap(net) for net in nets}
    for index, line in cards(path):
        where = f"{path}:{index}"
        fields = line.split()
        head = fields[0][0].upper()
        if head == "C":
            if len(fields) < 4:
                raise NetCapError(f"{where}: capacitor without a value")
            first, second = net_of(fields[1]), net_of(fields[2])
            value = number(fields[3], where)
            if first == second:
                continue
            for net, other in ((first, second), (second, first)):
                if net in results:
                    results[net].wiring_ff += value * 1e15
                    to_net = results[net].to_net_ff
                    to_net[other] = to_net.get(other, 0.0) + value * 1e15
        elif head == "X" and any(model in fields for model in MOS):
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
        for node in fields[1:]:
            if "=" not in node and net_of(node) in results:
                results[net_of(node)].pieces += 1
    missing = [net for net, result in results.items() if result.pieces == 0]
    if missing:
        raise NetCapError(f"{path}: no node of net {', '.join(missing)}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance and junctions of nets")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        results = measure(args.netlist, args.nets)
    except NetCapError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    for result in results.values():
        print(f"{result.net}: wiring {result.wiring_ff:.1f} fF, junction area "
              f"{result.junction_area_um2:.2f} um2, perimeter {result.junction_perimeter_um:.1f} um")
        # the other nets, greatest first, those under 0.05 fF left out of the print
        shares = sorted(result.to_net_ff.items(), key=lambda item: (-item[1], item[0]))
        shares = [f"{other} {value:.1f}" for other, value in shares if value >= 0.05]
        if shares:
            print("  to " + ", ".join(shares) + " fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
