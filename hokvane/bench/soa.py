# ------------------------------------------------------------------------------
# soa.py    transient safe-operating scan of every MOS device
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hokvane import netlist
from hokvane.netlist import NetlistError

# ------------------------------------------------------------------------------
# Files and limits
# ------------------------------------------------------------------------------

KIT            = "ihp-sg13g2"
MODEL_FOLDER   = Path("libs.tech") / "ngspice" / "models"
SPICEINIT      = Path("libs.tech") / "ngspice" / ".spiceinit"
MOS_LIBRARY    = "sg13g2_moslv_mod.lib"
MOS_PARAMETERS = "sg13g2_moslv_parm.lib"
MOS_DEVICES    = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS      = ("d", "g", "s", "b")

BENCH    = "build/benches/soa.spice"
CELL     = "hk_downconverter"
SUPPLIES = ("vdd",)

# run name -> (RF frequency, fixed time step), about 80 steps an RF period
RUNS = {
    "rf0g6": (0.6e9, 20e-12),
    "rf1g2": (1.2e9, 10e-12),
}

# The 0 dBm tone pulls the common mode of the ring down with a time constant
# of about 85 ns, slower than the CS gate coupling, so the runs last 500 ns.
STOP_S        = 500e-9
RAMP_S        = 100e-9
VDD_TOLERANCE = 1e-3
MINUTES       = 20

# pair -> (terminals, rating key in the model card)
PAIRS = {
    "vgs": (("g", "s"), "VGS_MAX"),
    "vgd": (("g", "d"), "VGD_MAX"),
    "vgb": (("g", "b"), "VGB_MAX"),
    "vds": (("d", "s"), "VDS_MAX"),
    "vdb": (("d", "b"), "VDB_MAX"),
    "vsb": (("s", "b"), "VSB_MAX"),
}

# The header of each model group in the parameter library states a maximum
# drain-source voltage of 1.5 V, below the VDS_MAX of 1.6 V that the model's
# own warning uses. The scan holds VDS to the lower of the two.
HEADER_VDS = re.compile(r"^\*\s*Maximum drain-source voltage:\s*(\S+)\s*$")

# Passive ratings, SG13G2 Process Specification Rev. 1.2: BVMIM is the least
# breakdown voltage of section 2.12 (MIM Capacitor), IMRPPD the current
# density of section 2.8 (Rppd), for 11 years at 105 C.
CMIM_BREAKDOWN_V   = 15.0
RPPD_DENSITY_MA_UM = 1.2

# rhigh is known so that the scan can pass it, and no rating is held for it
PASSIVES = {"rppd": 3, "rhigh": 3, "cap_cmim": 2}
WIRES    = "rcl"
SHOWN    = 5

LOG_ERROR = re.compile(r"^(Error|ERROR|Warning from checkvalid|doAnalyses|.*[Tt]imestep too small)",
                       re.MULTILINE)


class ScanError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nodes: dict
    params: dict = field(default_factory=dict)

# ------------------------------------------------------------------------------
# Ratings from the kit
# ------------------------------------------------------------------------------

def kit_folder(kit=KIT, root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise ScanError("PDK_ROOT is not set")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise ScanError(f"{folder}: no such kit")
    return folder


def statements(text):
    """Statements of a netlist, continuation lines joined and comments left out."""
    try:
        return netlist.statements(text.splitlines())
    except NetlistError as error:
        raise ScanError(f"line {error.number}: {error}") from None


def device_models(path):
    """Device subcircuit -> (terminal order, (line number, words) of its model instances)."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"{path}: no MOS model library")
    found = {}
    for name, (ports, body) in subcircuits(path.read_text(), path).items():
        used = [(number, [word for word in words if "=" not in word])
                for number, words in body if words[0].lower().startswith("n")]
        found[name] = (ports, used)
    return found


def model_cards(path):
    """Model name -> (parameters, maximum VDS of its header)."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"{path}: no MOS parameter library")
    cards = {}
    header = None
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stated = HEADER_VDS.match(line)
        if stated:
            header = parse_number(stated.group(1), f"{path}:{number}")
            continue
        stripped = line.strip()
        if stripped.lower().startswith(".model"):
            words = stripped.split()
            if len(words) < 3:
                raise ScanError(f"{path}:{number}: .model without a name")
            current = {}
            cards[words[1].lower()] = (current, header)
            stripped = " ".join(words[3:])
        elif stripped.startswith("+") and current is not None:
            stripped = stripped[1:]
        else:
            current = None
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", stripped):
            current[key.upper()] = value
    return cards


def read_ratings(kit=KIT, root=None):
    """Device -> pair -> rating in V, from the kit's lv MOS libraries."""
    models = kit_folder(kit, root) / MODEL_FOLDER
    return ratings_from(models / MOS_LIBRARY, models / MOS_PARAMETERS)


def ratings_from(library, parameters_path):
    """Ratings of MOS_DEVICES from a model library and the parameter library that it includes."""
    subcircuits = device_models(library)
    cards = model_cards(parameters_path)
    ratings = {}
    for device in MOS_DEVICES:
        if device not in subcircuits:
            raise ScanError(f"{library}: no subcircuit {device}")
        ports, used = subcircuits[device]
        if ports != list(TERMINALS):
            raise ScanError(f"{device}: terminals {' '.join(ports)}, expected {' '.join(TERMINALS)}")
        if not used:
            raise ScanError(f"{library}: no model instance in {device}")
        rating = {}
        for number, names in used:
            if [name.lower() for name in names[1:-1]] != ports:
                raise ScanError(f"{library}:{number}: model instance of {device} "
                                f"on {' '.join(names[1:-1])}, expected {' '.join(ports)}")
            model = names[-1].lower()
            if model not in cards:
                raise ScanError(f"{parameters_path}: no model card {model} for {device}")
            parameters, header = cards[model]
            if header is None:
                raise ScanError(f"{parameters_path}: no stated maximum drain-source "
                                f"voltage ahead of {model}")
            for pair, (_, key) in PAIRS.items():
                if key not in parameters:
                    raise ScanError(f"{parameters_path}: no {key} in {model}")
                value = parse_number(parameters[key], f"{model} {key}")
                if pair == "vds":
                    value = min(value, header)
                rating[pair] = min(rating.get(pair, value), value)
        ratings[device] = rating
    return ratings

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def parse_number(text, where):
    try:
        return netlist.number(text.strip("'"), units=True)
    except ValueError:
        raise ScanError(f"{where}: not a number: {text}") from None


def subcircuits(text, source):
    """Name -> (ports, (line number, words) of each statement) of each .subckt of a netlist."""
    try:
        cells = netlist.subcircuits(statements(text))
    except NetlistError as error:
        where = source if error.number is None else f"{source}:{error.number}"
        raise ScanError(f"{where}: {error}") from None
    return {name: ([port.lower() for port in cell.ports],
                   [(statement.number, statement.words) for statement in cell.body])
            for name, cell in cells.items()}


def instance(words):
    """(nodes, target, parameters) of an X statement."""
    names = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return [name.lower() for name in names[:-1]], (names[-1].lower() if names else ""), parameters


def flatten(cells, cell, nets, path, ratings, source):
    """Rated devices and passives of a cell, with their nodes named as ngspice saves them."""
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise ScanError(f"{source}: {path} has {len(nets)} nodes, {cell} has {len(ports)} ports")

    # xschem writes an empty .subckt for a placed cell whose schematic it
    # cannot open, and signoff passes such a copy on, so it is refused here.
    if not body:
        raise ScanError(f"{source}: {path} is an empty {cell}")
    mapping = dict(zip(ports, nets))

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    devices, passives = [], []
    for number, words in body:
        kind = words[0][0].lower()
        where = f"{source}:{number}"
        if kind == ".":
            if words[0].lower() != ".param":
                raise ScanError(f"{where}: {words[0]} inside {cell} not understood")
            continue
        if kind in WIRES:
            if len(words) < 4:
                raise ScanError(f"{where}: garbled line {' '.join(words)}")
            continue
        if kind != "x":
            raise ScanError(f"{where}: element {words[0]} not understood")
        nodes, target, parameters = instance(words)
        name = f"{path}.{words[0].lower()}"
        if target in cells:
            found = flatten(cells, target, [node(n) for n in nodes], name, ratings, source)
            devices += found[0]
            passives += found[1]
        elif target in ratings:
            if len(nodes) != len(TERMINALS):
                raise ScanError(f"{where}: {words[0]} has {len(nodes)} nodes for {target}, "
                                f"expected {len(TERMINALS)}")
            devices.append(Device(name, target, dict(zip(TERMINALS, map(node, nodes))),
                                  parameters))
        elif target in PASSIVES:
            if len(nodes) != PASSIVES[target]:
                raise ScanError(f"{where}: {words[0]} has {len(nodes)} nodes for {target}, "
                                f"expected {PASSIVES[target]}")
            passives.append(Device(name, target, dict(enumerate(map(node, nodes))), parameters))
        else:
            raise ScanError(f"{where}: {words[0]} is an instance of {target or 'nothing'}, "
                            f"which is neither a cell of the netlist nor a device that the scan knows")
    return devices, passives


def dut_instance(bench_text, cell, source):
    """(name, nets) of the bench's instance of the cell, at its top level."""
    found = []
    depth = 0
    for statement in statements(bench_text):
        keyword = statement.words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword.startswith(".ends"):
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            nodes, target, _ = instance(statement.words)
            if target == cell:
                found.append((keyword, nodes))
    if len(found) != 1:
        raise ScanError(f"{source}: {len(found)} instances of {cell} at the top level, expected 1")
    return found[0]


def read_devices(netlist_path, bench_path, cell, ratings):
    """Every rated device and passive of the cell in the netlist, as the bench places it."""
    netlist_path, bench_path = Path(netlist_path), Path(bench_path)
    for path, what in ((netlist_path, "netlist"), (bench_path, "bench deck")):
        if not path.is_file():
            raise ScanError(f"{path}: no {what}")
    cells = subcircuits(netlist_path.read_text(), netlist_path)
    if cell not in cells:
        raise ScanError(f"{netlist_path}: no .subckt {cell}")
    name, nets = dut_instance(bench_path.read_text(), cell, bench_path)
    devices, passives = flatten(cells, cell, nets, name, ratings, netlist_path)
    if not devices:
        raise ScanError(f"{netlist_path}: no rated device in {cell}")
    return devices, passives

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def vector(node):
    return f"v({node})"


# The kit's rppd is an r3_cmc device NR1 inside a subcircuit. Its output
# ibody is the current of one segment, also in an array with m > 1, so the
# density is ibody over the segment width.
def current_vector(passive):
    return f"i(@n.{passive.name}.nr1[ibody])"


def saved(devices, passives, supplies=SUPPLIES):
    """Vectors that the runs save: every device node, the passives and the supplies."""
    names = {vector(supply) for supply in supplies}
    for device in devices + passives:
        names.update(vector(node) for node in device.nodes.values() if node != "0")
    names.update(current_vector(passive) for passive in passives if passive.model == "rppd")
    return sorted(names)


def save_name(name):
    return name[2:-1] if name.startswith("i(@") else name


def bench_body(bench_text, cell, source):
    """The bench deck without its title, its .end and its own copy of the cell and what lies under it."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ScanError(f"{source}: no title line")
    cells = subcircuits(bench_text, source)
    dropped = set()
    pending = [cell]
    while pending:
        name = pending.pop()
        if name in dropped or name not in cells:
            continue
        dropped.add(name)
        pending += [instance(words)[1] for _, words in cells[name][1]
                    if words[0][0].lower() == "x"]
    kept, skipping = [], False
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in dropped:
            skipping = True
        elif skipping and keyword.startswith(".ends"):
            skipping = False
            continue
        if skipping or keyword == ".end":
            continue
        if keyword in (".control", ".endc"):
            raise ScanError(f"{source}: the bench deck holds a .control block; the scan writes its own")
        kept.append(line)
    return lines[0], "\n".join(kept)


def deck(title, body, header, netlist, vectors, run, frequency, step, stop=STOP_S):
    saves = "\n".join(f".save {save_name(name)}" for name in vectors)
    return f"""{title}, run {run}
.include {header}
.include {netlist}
{body}
{saves}
.control
set num_threads=1
set filetype=binary
alterparam frf = {frequency:.6g}
reset
option klu
tran {step:.6g} {stop:.6g} 0 {step:.6g}
write soa_{run}.raw
.endc
.end
"""


def spiceinit(kit_path):
    path = kit_path / SPICEINIT
    if not path.is_file():
        raise ScanError(f"{path}: no .spiceinit in the kit")
    return path.read_text() + "\nset ng_nomodcheck\nset norefvalue\n"


def simulate(folder, run, text, kit, kit_path):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit(kit_path))
    deck_path = folder / f"soa_{run}.spice"
    log_path = folder / f"soa_{run}.log"
    raw_path = folder / f"soa_{run}.raw"
    deck_path.write_text(text)
    raw_path.unlink(missing_ok=True)
    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(kit_path.parent), HOME=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise ScanError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise ScanError(f"run {run}: ngspice took more than {MINUTES} minutes") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise ScanError(f"run {run}: ngspice exited with status {result.returncode} (see {log_path})")
    error = LOG_ERROR.search(log)
    if error:
        raise ScanError(f"run {run}: {error.group(0).strip()} (see {log_path})")
    return raw_path

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waveform(path):
    """(names, data) of a real binary raw file of one transient."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"{path}: no waveform file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ScanError(f"{path}: not a binary raw file")
    try:
        header = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise ScanError(f"{path}: garbled header") from None
    fields = {}
    for index, line in enumerate(header):
        key, colon, value = line.partition(":")
        if colon and not line.startswith(("\t", " ")):
            fields[key.strip()] = (index, value.strip())
    for key in ("Flags", "No. Variables", "No. Points", "Variables"):
        if key not in fields:
            raise ScanError(f"{path}: no '{key}:' line in the header")
    if fields["Flags"][1] != "real":
        raise ScanError(f"{path}: flags {fields['Flags'][1]}, expected real")
    try:
        count = int(fields["No. Variables"][1])
        points = int(fields["No. Points"][1])
    except ValueError:
        raise ScanError(f"{path}: garbled variable or point count") from None
    start = fields["Variables"][0] + 1
    lines = header[start:start + count]
    names = []
    for line in lines:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise ScanError(f"{path}: garbled variable line {line.strip()!r}")
        names.append(words[1].lower())
    if len(names) != count or not names or names[0] != "time":
        raise ScanError(f"{path}: {len(names)} variables listed of {count}, time first")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise ScanError(f"{path}: {len(data)} bytes of data, expected {8 * count * points} "
                        f"for {points} points of {count} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if points < 2:
        raise ScanError(f"{path}: {points} points")
    if not np.all(np.isfinite(values)):
        raise ScanError(f"{path}: non-finite values")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ScanError(f"{path}: time does not increase")
    return names, values


def check_run(names, values, vdd, step, source, stop=STOP_S, supplies=SUPPLIES):
    time = values[:, 0]
    if time[0] != 0 or time[-1] < stop * (1 - 1e-9):
        raise ScanError(f"{source}: time from {time[0]:g} to {time[-1]:g} s, expected 0 to {stop:g} s")
    largest = np.diff(time).max()
    if largest > step * (1 + 1e-6):
        raise ScanError(f"{source}: time step of {largest * 1e12:.3f} ps, above {step * 1e12:g} ps")
    if vdd is None:
        return
    for net in supplies:
        if vector(net) not in names:
            raise ScanError(f"{source}: no {vector(net)}")
        supply = values[:, names.index(vector(net))]
        held = supply[time >= RAMP_S]
        if abs(supply[0]) > VDD_TOLERANCE or np.abs(held - vdd).max() > VDD_TOLERANCE:
            raise ScanError(f"{source}: {net.upper()} from {supply[0]:.4f} V to {supply[-1]:.4f} V, "
                            f"expected a ramp from 0 V to {vdd:g} V held after {RAMP_S * 1e9:g} ns")

# ------------------------------------------------------------------------------
# Scan
# ------------------------------------------------------------------------------

@dataclass
class Margin:
    device: str
    model: str
    pair: str
    run: str
    worst_v: float
    rating_v: float

    @property
    def margin_mv(self):
        return (self.rating_v - self.worst_v) * 1e3


def column(names, values, node, device, source):
    if node == "0":
        return np.zeros(values.shape[0])
    name = vector(node)
    if name not in names:
        raise ScanError(f"{source}: {device} has node {node}, which is not in the waveform")
    return values[:, names.index(name)]


def scan(devices, waveforms, ratings):
    """Least margin of each device and pair over the runs; waveforms maps run -> (names, data)."""
    worst = {}
    for run, (names, values) in waveforms.items():
        for device in devices:
            if device.model not in ratings:
                raise ScanError(f"{device.name}: no rating for {device.model}")
            voltage = {terminal: column(names, values, node, device.name, run)
                       for terminal, node in device.nodes.items()}
            for pair, ((first, second), _) in PAIRS.items():
                if pair not in ratings[device.model]:
                    raise ScanError(f"{device.name}: no {pair} rating for {device.model}")
                largest = float(np.abs(voltage[first] - voltage[second]).max())
                found = Margin(device.name, device.model, pair, run, largest,
                               ratings[device.model][pair])
                key = (device.name, pair)
                if key not in worst or found.margin_mv < worst[key].margin_mv:
                    worst[key] = found
    if not worst:
        raise ScanError("no device or no run to scan")
    return sorted(worst.values(), key=lambda margin: margin.margin_mv)


def least_by_device(margins, count=SHOWN):
    shown, seen = [], set()
    for margin in margins:
        if margin.device not in seen:
            seen.add(margin.device)
            shown.append(margin)
    return shown[:count]


def passive_margins(passives, waveforms):
    """Least margins of the cap_cmim voltage (V) and of the rppd current density (mA/um)."""
    voltage, density = [], []
    for run, (names, values) in waveforms.items():
        for passive in passives:
            if passive.model == "cap_cmim":
                plus = column(names, values, passive.nodes[0], passive.name, run)
                minus = column(names, values, passive.nodes[1], passive.name, run)
                voltage.append((float(np.abs(plus - minus).max()), passive.name, run))
            elif passive.model == "rppd":
                name = current_vector(passive)
                if name not in names:
                    raise ScanError(f"{run}: no body current {name} of {passive.name}")
                width_um = parse_number(passive.params.get("w", ""), f"{passive.name} w") * 1e6
                largest = float(np.abs(values[:, names.index(name)]).max())
                density.append((largest * 1e3 / width_um, passive.name, run))
    found = {}
    if voltage:
        worst = max(voltage)
        found["cmim"] = (CMIM_BREAKDOWN_V - worst[0], worst)
    if density:
        worst = max(density)
        found["rppd"] = (RPPD_DENSITY_MA_UM - worst[0], worst)
    return found

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(folder, header, netlist, bench=BENCH, cell=CELL, kit=KIT, vdd=None, supplies=SUPPLIES):
    folder = Path(folder)
    kit_path = kit_folder(kit)
    ratings = read_ratings(kit)
    devices, passives = read_devices(netlist, bench, cell, ratings)
    title, body = bench_body(Path(bench).read_text(), cell, bench)
    vectors = saved(devices, passives, supplies)
    waveforms = {}
    for name, (frequency, step) in RUNS.items():
        text = deck(title, body, Path(header).resolve(), Path(netlist).resolve(), vectors,
                    name, frequency, step)
        raw = simulate(folder, name, text, kit, kit_path)
        names, values = read_waveform(raw)
        check_run(names, values, vdd, step, raw, supplies=supplies)
        waveforms[name] = (names, values)
    return ratings, devices, scan(devices, waveforms, ratings), passive_margins(passives, waveforms)


def report(ratings, devices, margins, passives):
    lines = []
    for model, rating in ratings.items():
        values = ", ".join(f"{pair.upper()} {volts:g}" for pair, volts in rating.items())
        lines.append(f"soa: {model} rated {values} V")
    lines.append(f"soa: {len(devices)} devices scanned over runs {', '.join(RUNS)}")
    lines.append(f"soa: {'device':<24} {'model':<13} {'pair':<5} {'worst V':>8} "
                 f"{'rating V':>9} {'margin mV':>10}  run")
    for margin in least_by_device(margins):
        device = next(d for d in devices if d.name == margin.device)
        nodes = " ".join(f"{terminal}:{node}" for terminal, node in device.nodes.items())
        lines.append(f"soa: {margin.device:<24} {margin.model:<13} {margin.pair:<5} "
                     f"{margin.worst_v:8.4f} {margin.rating_v:9.3f} {margin.margin_mv:10.1f}  "
                     f"{margin.run}  ({nodes})")
    least = margins[0]
    lines.append(f"soa: least margin {least.margin_mv:.1f} mV, {least.device} {least.pair} "
                 f"in run {least.run}")
    if "cmim" in passives:
        left, (worst, name, run) = passives["cmim"]
        lines.append(f"soa: cap_cmim largest {worst:.4f} V ({name}, {run}) against BVMIM "
                     f"{CMIM_BREAKDOWN_V:g} V")
    if "rppd" in passives:
        left, (worst, name, run) = passives["rppd"]
        lines.append(f"soa: rppd largest {worst:.4f} mA/um ({name}, {run}) against IMRPPD "
                     f"{RPPD_DENSITY_MA_UM:g} mA/um")
    figures = {"margin_mv": least.margin_mv, "devices": len(devices)}
    if "cmim" in passives:
        figures["cmim_margin_v"] = passives["cmim"][0]
    if "rppd" in passives:
        figures["rppd_margin_ma_um"] = passives["rppd"][0]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.bench.soa",
        description="least margin of every MOS terminal pair to the kit's rating, over the "
                    "transients of the soa bench")
    parser.add_argument("--bench", default=BENCH, help=f"bench deck (default {BENCH})")
    parser.add_argument("--cell", default=CELL, help=f"cell under test (default {CELL})")
    parser.add_argument("--kit", default=KIT, help=f"kit under $PDK_ROOT (default {KIT})")
    parser.add_argument("--supply", action="append", default=[], metavar="NET",
                        help="a further supply net of the bench that must ramp with VDD")
    args = parser.parse_args(argv)

    environment = {key: os.environ.get(f"SIGNOFF_{key.upper()}")
                   for key in ("dir", "header", "netlist", "vdd")}
    missing = [f"SIGNOFF_{key.upper()}" for key, value in environment.items() if not value]
    if missing:
        print(f"soa: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        vdd = parse_number(environment["vdd"], "SIGNOFF_VDD")
        supplies = SUPPLIES + tuple(net.lower() for net in args.supply)
        ratings, devices, margins, passives = run(
            environment["dir"], environment["header"], environment["netlist"],
            args.bench, args.cell, args.kit, vdd, supplies)
    except (ScanError, OSError, UnicodeDecodeError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(ratings, devices, margins, passives)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
