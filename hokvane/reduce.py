# ------------------------------------------------------------------------------
# reduce.py    finger-merged view of an extracted netlist
# ------------------------------------------------------------------------------

# Magic writes every finger of an array as a device of its own, each on its
# own pieces of the wire network (NET__piece). The simulator then spends
# nearly all of a transient in the PSP instances. This view joins the pieces
# that one array's fingers sit on, net by net, and writes the array as one
# device with m = fingers. Every other resistor and every capacitor is kept,
# so the wiring from an array to the next array or pin stays in the view.
# Pieces of two different nets are never joined.
#
# Joining the pieces shorts the wire between the fingers, which would drop
# its resistance and its thermal noise. Each terminal of a joined array is
# therefore fed through one more resistor, so that the array sees the same
# resistance to the rest of its net as its fingers did with equal currents.

import argparse
import collections
import sys

import numpy as np

from hokvane.netlist import net_of


class ReduceError(Exception):
    pass


Device = collections.namedtuple("Device", "name nodes model params")

PORTS_SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReduceError(f"{where}: '{text}' is no number")
    if not value > 0:
        raise ReduceError(f"{where}: value {text} is not positive")
    return value


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def parse(text, source="netlist"):
    header = None
    devices, resistors, capacitors = [], [], []
    ended = False
    for number_of_line, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number_of_line}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ended:
            raise ReduceError(f"{where}: text after .ends")
        first = words[0].lower()
        if first == ".subckt":
            if header is not None:
                raise ReduceError(f"{where}: second .subckt")
            if len(words) < 3:
                raise ReduceError(f"{where}: .subckt without ports")
            header = words
        elif first == ".ends":
            if header is None:
                raise ReduceError(f"{where}: .ends before .subckt")
            ended = True
        elif header is None:
            raise ReduceError(f"{where}: element before .subckt")
        elif first[0] in "rc":
            if len(words) != 4:
                raise ReduceError(f"{where}: expected NAME A B VALUE")
            element = (words[1], words[2], number(words[3], where))
            (resistors if first[0] == "r" else capacitors).append(element)
        elif first[0] == "x":
            devices.append(parse_device(words, where))
        else:
            raise ReduceError(f"{where}: unknown element '{words[0]}'")
    if header is None or not ended:
        raise ReduceError(f"{source}: no complete .subckt")
    return header, devices, resistors, capacitors


def parse_device(words, where):
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nodes, model = words[1:split - 1], words[split - 1] if split > 1 else ""
    if len(nodes) < 2 or "=" in model:
        raise ReduceError(f"{where}: expected NAME NODES MODEL PARAMS")
    params = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        if not key or not value or key in params:
            raise ReduceError(f"{where}: bad parameter '{word}'")
        params[key] = value
    if "m" in params:
        raise ReduceError(f"{where}: device already has m=")
    if model in MOS_MODELS and len(nodes) != 4:
        raise ReduceError(f"{where}: {model} needs 4 nodes")
    return Device(words[0], nodes, model, params)


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

def canonical(device):
    """Drain and source in net order, with their areas and perimeters."""
    if device.model not in MOS_MODELS:
        return device
    drain, gate, source, bulk = device.nodes
    if place_of(source) >= place_of(drain):
        return device
    params = {PORTS_SWAPPED.get(key, key): value for key, value in device.params.items()}
    return Device(device.name, [source, gate, drain, bulk], device.model, params)


def place_of(node):
    """A node that carries its net's own name stays a node of its own, so
    that a probe of the net reads exactly where it reads in Magic's netlist."""
    return (net_of(node), node if "__" not in node else "")


def arrays(devices):
    groups = collections.OrderedDict()
    for device in map(canonical, devices):
        key = (device.model, tuple(sorted(device.params.items())),
               tuple(place_of(node) for node in device.nodes))
        groups.setdefault(key, []).append(device)
    return groups


class Pieces:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while self.parent.get(node, node) != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[first] = second


# ------------------------------------------------------------------------------
# Terminal resistance
# ------------------------------------------------------------------------------

def wires_by_net(resistors):
    wires = collections.defaultdict(list)
    for first, second, value in resistors:
        if net_of(first) == net_of(second):
            wires[net_of(first)].append((first, second, 1.0 / value))
    return wires


def resistance(wires, injected, reference, joined=False):
    """Mean voltage of the injected nodes for a unit current, or None when
    they have no wire path to the reference."""
    joint = "<joined>"
    node_of = (lambda node: joint if node in injected else node) if joined else (lambda node: node)
    weights = collections.defaultdict(float)
    for node, weight in injected.items():
        weights[node_of(node)] += weight
    grounded = {node_of(node) for node in reference}
    if any(node in grounded for node in weights):
        return 0.0 if joined else None

    pieces = Pieces()
    edges = [(node_of(first), node_of(second), conductance) for first, second, conductance in wires]
    for first, second, _ in edges:
        pieces.join(first, second)
    reached = {pieces.find(node) for node in grounded}
    if any(pieces.find(node) not in reached for node in weights):
        return None

    free = sorted({node for edge in edges for node in edge[:2]
                   if node not in grounded and pieces.find(node) in reached} | set(weights))
    index = {node: position for position, node in enumerate(free)}
    laplacian = np.zeros((len(free), len(free)))
    for first, second, conductance in edges:
        if first == second:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                laplacian[index[node], index[node]] += conductance
                if other in index:
                    laplacian[index[node], index[other]] -= conductance
    current = np.zeros(len(free))
    for node, weight in weights.items():
        current[index[node]] = weight
    voltage = np.linalg.solve(laplacian, current)
    return float(sum(weight * voltage[index[node]] for node, weight in weights.items()))


def added_resistance(injected, wires, reference):
    """Resistance to put between a joined cluster and its fingers."""
    if len(injected) < 2:
        return 0.0
    spread = resistance(wires, injected, reference)
    if spread is None:
        return 0.0
    joined = resistance(wires, injected, reference, joined=True)
    added = spread - joined
    if added < -1e-9 * max(spread, 1.0):
        raise ReduceError(f"joined pieces {sorted(injected)[:3]} show more resistance than apart")
    return max(added, 0.0)


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def reduce(header, devices, resistors, capacitors):
    groups = arrays(devices)
    pieces = Pieces()

    # a dummy with every terminal on one net carries nothing, so its
    # pieces are left apart; joining them would short the rail across
    # the whole core
    inert = {id(member) for key, members in groups.items()
             if len({place[0] for place in key[2]}) == 1 for member in members}
    for key, members in groups.items():
        if id(members[0]) in inert:
            continue
        for position in range(len(members[0].nodes)):
            for member in members[1:]:
                pieces.join(member.nodes[position], members[0].nodes[position])

    ports = set(header[2:])
    names = {}
    every_node = set(ports)
    every_node.update(node for device in devices for node in device.nodes)
    every_node.update(node for element in resistors + capacitors for node in element[:2])
    clusters = collections.defaultdict(list)
    for node in every_node:
        clusters[pieces.find(node)].append(node)
    for root, members in clusters.items():
        kept = sorted(node for node in members if node in ports)
        if not kept:
            kept = sorted(node for node in members if "__" not in node)
        if len(kept) > 1:
            raise ReduceError(f"pieces {kept} would be joined")
        names[root] = kept[0] if kept else root

    def name(node):
        return names[pieces.find(node)]

    # Fingers of one size carry about equal currents, so each finger
    # terminal of a cluster is given an equal share; the rest of the net
    # is every port and every terminal outside the cluster.
    wires = wires_by_net(resistors)
    shares = collections.defaultdict(lambda: collections.defaultdict(float))
    for key, members in groups.items():
        for member in members:
            if id(member) in inert:
                continue
            for node in member.nodes:
                shares[pieces.find(node)][node] += 1.0
    nodes_of = collections.defaultdict(set)
    for node in every_node:
        nodes_of[net_of(node)].add(node)
    inner = {}
    added = []
    for root, share in shares.items():
        if len(share) < 2:
            continue
        net = net_of(next(iter(share)))
        reference = {node for node in nodes_of[net] if pieces.find(node) != root
                     and (node in ports or node in shares.get(pieces.find(node), ()))}
        total = sum(share.values())
        value = added_resistance({node: count / total for node, count in share.items()},
                                 wires[net], reference)
        if value >= 1e-3:
            inner[root] = f"{names[root]}__joined{len(added)}"
            added.append(((inner[root], names[root]), value))

    merged_devices = []
    for (model, params, places), members in groups.items():
        first = members[0]
        if id(first) in inert:
            nodes = [name(node) for node in first.nodes]
        else:
            nodes = [inner.get(pieces.find(node), name(node)) for node in first.nodes]
        merged_devices.append((first.name, nodes, model, params, len(members)))

    conductance = collections.OrderedDict()
    for first, second, value in resistors:
        pair = tuple(sorted((name(first), name(second))))
        if pair[0] != pair[1]:
            conductance[pair] = conductance.get(pair, 0.0) + 1.0 / value

    capacitance = collections.OrderedDict()
    dropped = 0.0
    for first, second, value in capacitors:
        pair = tuple(sorted((name(first), name(second))))
        if pair[0] == pair[1]:
            dropped += value
            continue
        capacitance[pair] = capacitance.get(pair, 0.0) + value

    return {
        "header": header,
        "devices": merged_devices,
        "resistors": [(pair, 1.0 / value) for pair, value in conductance.items()] + added,
        "added": len(added),
        "capacitors": list(capacitance.items()),
        "fingers": len(devices),
        "resistors_in": len(resistors),
        "capacitors_in": len(capacitors),
        "capacitance_in": sum(value for *_, value in capacitors),
        "capacitance_dropped": dropped,
    }


def write(view, source):
    lines = [f"* {view['header'][1]}, finger-merged view written by hokvane.reduce from {source}",
             " ".join(view["header"])]
    for index, (name, nodes, model, params, count) in enumerate(view["devices"]):
        words = [f"X{index}", *nodes, model, *(f"{key}={value}" for key, value in params)]
        if count > 1:
            words.append(f"m={count}")
        lines.append(" ".join(words))
    for index, ((first, second), value) in enumerate(view["resistors"]):
        lines.append(f"R{index} {first} {second} {value:.6g}")
    for index, ((first, second), value) in enumerate(view["capacitors"]):
        lines.append(f"C{index} {first} {second} {value:.6g}")
    lines.append(f".ends {view['header'][1]}")
    return "\n".join(lines) + "\n"


def summary(view):
    kept = sum(value for _, value in view["capacitors"])
    return (f"devices {view['fingers']} -> {len(view['devices'])}, "
            f"resistors {view['resistors_in']} -> {len(view['resistors'])} "
            f"({view['added']} ahead of joined terminals), "
            f"capacitors {view['capacitors_in']} -> {len(view['capacitors'])}, "
            f"capacitance {view['capacitance_in'] * 1e15:.1f} fF -> {kept * 1e15:.1f} fF "
            f"({view['capacitance_dropped'] * 1e15:.2f} fF between pieces of one net)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the finger-merged view of an extracted netlist")
    parser.add_argument("netlist", help="Magic's flat netlist of one cell")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        view = reduce(*parse(text, args.netlist))
    except (OSError, ReduceError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(write(view, args.netlist))
    print(f"reduce: {args.out}: {summary(view)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
