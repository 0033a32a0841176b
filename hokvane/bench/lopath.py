# ------------------------------------------------------------------------------
# lopath.py    phase gap, boost and junction bias of the LO path
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hokvane.bench import dsbnoise, soa
from hokvane.bench.twotone import window_samples
from hokvane.values import read_values

# ------------------------------------------------------------------------------
# Files and limits
# ------------------------------------------------------------------------------

SETUP   = "lopath_setup.txt"
RECORDS = {40: "lopath_d40.raw", 60: "lopath_d60.raw"}
RUN     = "run.sp"
KEYS    = ["flo_hz", "vddlo_v", "threshold_v", "periods"]

CELL     = "hk_lo_path"
PHASES   = ("lop", "lon")
BOOSTERS = {"p": "xbp", "n": "xbn"}
SUPPLY   = "vddlo"

FORWARD_LIMIT_MV   = 300
MAX_STEP_S         = 4e-12
STEP_TOLERANCE     = 1e-6
PERIOD_TOLERANCE   = 0.1
SUPPLY_TOLERANCE_V = 1e-3

MOS_POLARITY = {"sg13_lv_nmos": +1, "sg13_hv_nmos": +1,
                "sg13_lv_pmos": -1, "sg13_hv_pmos": -1}

# Kit devices without a MOS junction, and element letters of ideal parts, are
# passed over. Anything else stops the walk, so that no junction goes unread.
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
IDEAL    = "rclvibefgh"
JUNCTION_NAMES = {"d": "drain", "s": "source"}


class BenchError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nodes: dict

    @property
    def polarity(self):
        return MOS_POLARITY[self.model]


@dataclass
class Forward:
    volts: float
    device: str
    junction: str
    duty: int

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

def read_setup(path):
    setup = read_values(path, KEYS, BenchError, absent="no setup file")
    periods = setup["periods"]
    if periods != int(periods) or periods < 1:
        raise BenchError(f"{path}: periods = {periods:g}, expected a whole number of at least 1")
    setup["periods"] = int(periods)
    if not setup["flo_hz"] > 0:
        raise BenchError(f"{path}: flo_hz = {setup['flo_hz']:g}, expected above 0")
    if not 0 < setup["threshold_v"] < setup["vddlo_v"]:
        raise BenchError(f"{path}: threshold_v = {setup['threshold_v']:g} V, expected between "
                         f"0 and vddlo_v = {setup['vddlo_v']:g} V")
    return setup

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def included(folder, run_text, source):
    """Files of the run folder that the run deck includes, the kit's left out."""
    folder = Path(folder)
    found = []
    for statement in soa.statements(run_text):
        if statement.keyword != ".include":
            continue
        if len(statement.words) != 2:
            raise BenchError(f"{source}:{statement.number}: garbled .include")
        path = folder / statement.words[1].strip("'\"")
        if path.resolve().parent == folder.resolve():
            if not path.is_file():
                raise BenchError(f"{path}: included by {source}, missing")
            found.append(path)
    return found


def read_cells(folder):
    """(cells, name and nets of the DUT instance) of the run folder."""
    run_path = Path(folder) / RUN
    if not run_path.is_file():
        raise BenchError(f"{run_path}: no run deck")
    run_text = run_path.read_text()
    cells = {}
    for path in [run_path] + included(folder, run_text, run_path):
        for name, (ports, body) in soa.subcircuits(path.read_text(), path).items():
            if name in cells:
                raise BenchError(f"{path}: .subckt {name} is defined twice")
            cells[name] = (ports, body, path)
    if CELL not in cells:
        raise BenchError(f"{run_path}: no .subckt {CELL} in the run deck or its includes")
    name, nets = soa.dut_instance(run_text, CELL, run_path)
    return cells, name, nets


def flatten(cells, cell, nets, path):
    """MOS devices of a cell placed at path, with nodes as ngspice names them."""
    ports, body, source = cells[cell]
    if len(ports) != len(nets):
        raise BenchError(f"{path} has {len(nets)} nodes, {cell} has {len(ports)} ports")
    mapping = dict(zip(ports, nets))

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    devices = []
    for number, words in body:
        kind = words[0][0].lower()
        where = f"{source}:{number}"
        if kind == ".":
            if words[0].lower() != ".param":
                raise BenchError(f"{where}: {words[0]} not understood")
            continue
        if kind in IDEAL:
            continue
        if kind != "x":
            raise BenchError(f"{where}: element {words[0]} not understood")
        nodes, target, _ = soa.instance(words)
        name = f"{path}.{words[0].lower()}"
        if target in cells:
            devices += flatten(cells, target, [node(each) for each in nodes], name)
        elif target in MOS_POLARITY:
            if len(nodes) != len(soa.TERMINALS):
                raise BenchError(f"{where}: {words[0]} has {len(nodes)} nodes for {target}, "
                                 f"expected {len(soa.TERMINALS)}")
            devices.append(Device(name, target, dict(zip(soa.TERMINALS, map(node, nodes)))))
        elif target not in PASSIVES:
            raise BenchError(f"{where}: {words[0]} is an instance of {target or 'nothing'}, "
                             f"which is neither a cell of the netlist nor a device that the "
                             f"bench knows")
    return devices


def read_devices(folder):
    """(DUT instance name, every MOS device inside it)."""
    try:
        cells, name, nets = read_cells(folder)
    except soa.ScanError as error:
        raise BenchError(str(error)) from None
    devices = flatten(cells, CELL, nets, name)
    if not devices:
        raise BenchError(f"no MOS device in {CELL}")
    return name, devices

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_record(path):
    try:
        names, values = dsbnoise.read_raw(path)
    except dsbnoise.BenchError as error:
        raise BenchError(str(error)) from None
    return dict(zip(names, values.T))


def vector(record, name, source, owner=None):
    if name not in record:
        if owner:
            raise BenchError(f"{source}: {owner} has node {name[2:-1]}, which is not in the raw file")
        raise BenchError(f"{source}: no vector {name}")
    return record[name]


def node_voltage(record, node, source, owner):
    if node == "0":
        return np.zeros_like(record["time"])
    return vector(record, f"v({node})", source, owner)


def crossings(time, value, level):
    """(rising, falling) times through level, interpolated between points."""
    above = value > level
    change = np.flatnonzero(above[1:] != above[:-1])
    start, stop = value[change], value[change + 1]
    at = time[change] + (level - start) / (stop - start) * (time[change + 1] - time[change])
    rising = above[change + 1]
    return at[rising], at[~rising]


def mean(time, value, start, stop):
    edges, samples = window_samples(time, value, start, stop - start)
    return np.sum((samples[1:] + samples[:-1]) * np.diff(edges)) / 2 / (stop - start)


def since(time, value, start):
    """Samples from start to the end, the first interpolated onto start."""
    return window_samples(time, value, start, time[-1] - start)[1]

# ------------------------------------------------------------------------------
# Measurement of one record
# ------------------------------------------------------------------------------

def check_record(time, setup, source):
    period = 1 / setup["flo_hz"]
    periods = setup["periods"]
    if time[-1] - time[0] < (periods + 1) * period:
        raise BenchError(f"{source}: record of {(time[-1] - time[0]) * 1e9:.4f} ns, shorter than "
                         f"the {periods + 1} LO periods of {period * 1e12:.2f} ps that it needs")
    steps = np.diff(time[time >= time[-1] - periods * period])
    if steps.max() > MAX_STEP_S * (1 + STEP_TOLERANCE):
        raise BenchError(f"{source}: time step of {steps.max() * 1e12:.4f} ps in the last "
                         f"{periods} periods, above {MAX_STEP_S * 1e12:g} ps")


def phase_edges(time, value, setup, name, source):
    """(rising, falling) crossings of a phase in the last periods plus one,
    checked to come once an LO period."""
    period = 1 / setup["flo_hz"]
    start = time[-1] - (setup["periods"] + 1) * period
    rising, falling = crossings(time, value, setup["threshold_v"])
    found = {}
    for kind, edges in (("rising", rising), ("falling", falling)):
        edges = edges[edges >= start]
        if len(edges) < setup["periods"]:
            raise BenchError(f"{source}: {len(edges)} {kind} crossings of v({name}) through "
                             f"{setup['threshold_v']:g} V in the last {setup['periods'] + 1} "
                             f"periods, fewer than the {setup['periods']} needed")
        spacing = np.diff(edges)
        if len(spacing) and np.abs(spacing / period - 1).max() > PERIOD_TOLERANCE:
            worst = spacing[np.argmax(np.abs(spacing / period - 1))]
            raise BenchError(f"{source}: {kind} crossings of v({name}) {worst * 1e12:.2f} ps "
                             f"apart, expected the LO period of {period * 1e12:.2f} ps")
        found[kind] = edges
    return found["rising"], found["falling"], falling


def gaps(falling, rising, period, periods, names, source):
    """Time from each fall of one phase to the rise of the other that pairs
    with it, over the last rises."""
    rising = rising[-periods:]
    nearest = falling[np.abs(rising[:, None] - falling[None, :]).argmin(axis=1)]
    found = rising - nearest
    if np.abs(found).max() > period / 4:
        raise BenchError(f"{source}: v({names[1]}) rises {np.abs(found).max() * 1e12:.2f} ps "
                         f"from the nearest fall of v({names[0]}), more than a quarter period")
    return found


def pulses(time, rising, falling, periods, name, source):
    """(rise, fall) of each of the last complete high pulses."""
    found = []
    for start in rising:
        later = falling[falling > start]
        if len(later) and later[0] <= time[-1]:
            found.append((start, later[0]))
    if len(found) < periods:
        raise BenchError(f"{source}: {len(found)} complete high pulses of v({name}), fewer than "
                         f"the {periods} needed")
    return found[-periods:]


def plateau(time, value, high):
    """Mean of the middle half of each high pulse, averaged."""
    levels = []
    for start, stop in high:
        width = stop - start
        levels.append(mean(time, value, start + width / 4, stop - width / 4))
    return float(np.mean(levels))


def high_time(high):
    return float(np.mean([stop - start for start, stop in high]))


def measure_record(record, setup, dut, devices, duty, source):
    time = record["time"]
    check_record(time, setup, source)
    period = 1 / setup["flo_hz"]
    periods = setup["periods"]
    window = time[-1] - periods * period
    vddlo = setup["vddlo_v"]

    supply = since(time, vector(record, f"v({SUPPLY})", source), window)
    if np.abs(supply - vddlo).max() > SUPPLY_TOLERANCE_V:
        raise BenchError(f"{source}: v({SUPPLY}) from {supply.min():.4f} to {supply.max():.4f} V "
                         f"in the last periods, expected vddlo_v = {vddlo:g} V")

    phase = {name: vector(record, f"v({name})", source) for name in PHASES}
    edges = {name: phase_edges(time, phase[name], setup, name, source) for name in PHASES}
    first, second = PHASES
    # the gap at each edge of the first phase: the second falls before it
    # rises, and it falls before the second rises
    gap = {
        "rising":  gaps(edges[second][2], edges[first][0], period, periods, (second, first), source),
        "falling": gaps(edges[first][2], edges[second][0], period, periods, (first, second), source),
    }
    high_pulses = {name: pulses(time, edges[name][0], edges[name][2], periods, name, source)
                   for name in PHASES}
    level = {name: plateau(time, phase[name], high_pulses[name]) for name in PHASES}
    width = {name: high_time(high_pulses[name]) for name in PHASES}

    high = max(float(since(time, phase[name], window).max()) for name in PHASES)
    x_low = {}
    for side, booster in BOOSTERS.items():
        node = vector(record, f"v({dut}.{booster}.x)", source)
        x_low[side] = float(since(time, node, window).min()) - vddlo

    # ngspice counts a source's current from its plus node through it, so the
    # current that VDDLO delivers is negative
    idd = -mean(time, vector(record, f"i({SUPPLY})", source), window, time[-1])

    worst = None
    for device in devices:
        voltage = {terminal: since(time, node_voltage(record, node, source, device.name), window)
                   for terminal, node in device.nodes.items() if terminal != "g"}
        for terminal in JUNCTION_NAMES:
            bias = device.polarity * (voltage["b"] - voltage[terminal])
            found = Forward(float(bias.max()), device.name, JUNCTION_NAMES[terminal], duty)
            if worst is None or found.volts > worst.volts:
                worst = found

    return {
        "gap_rising":  float(gap["rising"].min()),
        "gap_falling": float(gap["falling"].min()),
        "plateau":     level,
        "width":       width,
        "high":        high,
        "x_low":       x_low,
        "idd":         idd,
        "forward":     worst,
    }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures_of(results, vddlo):
    """Figures over the duties of results (duty -> measure_record)."""
    gap = {duty: min(result["gap_rising"], result["gap_falling"])
           for duty, result in results.items()}
    boost = {duty: min(result["plateau"].values()) - vddlo for duty, result in results.items()}
    first, second = PHASES
    difference = {duty: result["width"][first] - result["width"][second]
                  for duty, result in results.items()}
    forward = max((result["forward"] for result in results.values()), key=lambda item: item.volts)
    figures = {
        "nonoverlap_ps":           min(gap.values()) * 1e12,
        "boost_mv":                min(boost.values()) * 1e3,
        "high_max_v":              max(result["high"] for result in results.values()),
        "forward_margin_mv":       FORWARD_LIMIT_MV - forward.volts * 1e3,
        "idd_ma":                  max(result["idd"] for result in results.values()) * 1e3,
        "x_low_p_mv":              min(result["x_low"]["p"] for result in results.values()) * 1e3,
        "x_low_n_mv":              min(result["x_low"]["n"] for result in results.values()) * 1e3,
        "high_time_difference_ps": max(abs(value) for value in difference.values()) * 1e12,
    }
    for duty in results:
        figures[f"nonoverlap_d{duty}_ps"] = gap[duty] * 1e12
    for duty in results:
        figures[f"boost_d{duty}_mv"] = boost[duty] * 1e3
    for duty in results:
        figures[f"high_time_difference_d{duty}_ps"] = difference[duty] * 1e12
    return figures, forward


def details(results, forward):
    lines = []
    for duty, result in results.items():
        plateaus = ", ".join(f"v({name}) {level:.4f} V" for name, level in result["plateau"].items())
        widths = ", ".join(f"v({name}) {width * 1e12:.2f} ps"
                           for name, width in result["width"].items())
        lines.append(f"lopath: {duty} % duty: gap {result['gap_rising'] * 1e12:.2f} ps as "
                     f"v({PHASES[0]}) rises and {result['gap_falling'] * 1e12:.2f} ps as it "
                     f"falls, plateaus {plateaus}, high times {widths}, "
                     f"VDDLO {result['idd'] * 1e3:.4f} mA")
    lines.append(f"lopath: largest forward bias {forward.volts * 1e3:.1f} mV, {forward.junction} "
                 f"junction of {forward.device} at {forward.duty} % duty")
    return lines


def run(folder):
    folder = Path(folder)
    setup = read_setup(folder / SETUP)
    dut, devices = read_devices(folder)
    results = {}
    for duty, name in RECORDS.items():
        path = folder / name
        results[duty] = measure_record(read_record(path), setup, dut, devices, duty, path)
    figures, forward = figures_of(results, setup["vddlo_v"])
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return figures, details(results, forward)

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.bench.lopath",
        description="phase gap, high times, boost, junction bias and VDDLO current from the "
                    "records of the lopath deck")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    if not args.folder:
        print("lopath: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, lines = run(args.folder)
    except (BenchError, OSError, UnicodeDecodeError) as error:
        print(f"lopath: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
