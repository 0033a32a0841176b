# ------------------------------------------------------------------------------
# dsbnoise.py    DSB noise figure of the core from transient noise
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hokvane import netlist
from hokvane.bench import soa
from hokvane.netlist import NetlistError

# ------------------------------------------------------------------------------
# Files and limits
# ------------------------------------------------------------------------------

BENCH  = "build/benches/dsbnoise.spice"
CELL   = "hk_downconverter"
PORT   = "rs"
LOAD   = "rif"
OUTPUT = ("ifp", "ifn")
LO     = ("lop", "lon")
VPN    = "pn"

IF_HZ         = 20e6
BAND_HZ       = (10e6, 30e6)
SUBBANDS      = 4
WINDOW_S      = 0.5e-6
MIN_WINDOWS   = 2
SETTLE_S      = 100e-9
STEP_S        = 20e-12
STEPS_PER_LO  = 18
RECORD_S      = 1.5e-6
SHARE_PERCENT = 0.1
MINUTES       = 30

# The static check reads one source alone over a band around frf, where
# .noise is run at CHECK_POINTS frequencies for the same band.
CHECK_SPAN_HZ  = 400e6
CHECK_POINTS   = 41
CHECK_RECORD_S = 2.1e-6
CHECK_WINDOW_S = 0.1e-6

MOS_MODELS = {"sg13_lv_nmos": +1, "sg13_lv_pmos": -1}
PASSIVES   = {"rppd": 3, "cap_cmim": 2}

# A kit device holds its noise in inner elements, which ngspice names
# onoise_<letter>.<instance path>.<inner element>. The vector of each noise
# generator is that of its element with a suffix after an underscore.
PREFIX       = "onoise_"
NOISE_VECTOR = re.compile(r"^onoise_(?:[a-z]\.)?(.+)$")


class BenchError(Exception):
    pass


@dataclass
class Element:
    name: str
    kind: str
    nodes: tuple
    gate: str = ""
    polarity: int = 0

    @property
    def switch(self):
        return bool(self.gate)

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def parse_statements(text, source):
    try:
        return netlist.statements(text.splitlines())
    except NetlistError as error:
        raise BenchError(f"{source}:{error.number}: {error}") from None


def read_cells(text, source):
    try:
        return netlist.subcircuits(parse_statements(text, source))
    except NetlistError as error:
        where = source if error.number is None else f"{source}:{error.number}"
        raise BenchError(f"{where}: {error}") from None


def flatten(cells, cell, nets, path, source):
    """Noisy elements of a cell placed at path, with nodes as ngspice names them."""
    subcircuit = cells[cell]
    ports = [port.lower() for port in subcircuit.ports]
    if len(ports) != len(nets):
        raise BenchError(f"{source}: {path} has {len(nets)} nodes, {cell} has {len(ports)} ports")
    mapping = dict(zip(ports, nets))

    def node(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    found = []
    for statement in subcircuit.body:
        words = statement.words
        kind = statement.kind
        name = f"{path}.{words[0].lower()}"
        where = f"{source}:{statement.number}"
        if statement.keyword:
            if statement.keyword != ".param":
                raise BenchError(f"{where}: {words[0]} inside {cell} not understood")
            continue
        if kind == "c":
            continue
        if kind == "r":
            if len(words) < 4:
                raise BenchError(f"{where}: garbled line {' '.join(words)}")
            found.append(Element(name, "res", (node(words[1]), node(words[2]))))
            continue
        if kind != "x":
            raise BenchError(f"{where}: element {words[0]} not understood")
        target = netlist.instance_target(words)
        if target is None:
            raise BenchError(f"{where}: garbled instance {' '.join(words)}")
        model = words[target].lower()
        nodes = [node(word) for word in words[1:target]]
        if model in cells:
            found += flatten(cells, model, nodes, name, source)
        elif model in MOS_MODELS:
            if len(nodes) != 4:
                raise BenchError(f"{where}: {words[0]} has {len(nodes)} nodes for {model}, expected 4")
            gate = netlist.net_of(nodes[1].rsplit(".", 1)[-1]) if "." in nodes[1] else nodes[1]
            gate = gate if gate in LO else ""
            found.append(Element(name, "mos", (nodes[0], nodes[2]), gate,
                                 MOS_MODELS[model] if gate else 0))
        elif model in PASSIVES:
            if len(nodes) != PASSIVES[model]:
                raise BenchError(f"{where}: {words[0]} has {len(nodes)} nodes for {model}, "
                                 f"expected {PASSIVES[model]}")
            found.append(Element(name, model, (nodes[0], nodes[1])))
        else:
            raise BenchError(f"{where}: {words[0]} is an instance of {model}, which is neither "
                             f"a cell of the netlist nor a device that the bench knows")
    return found


def read_elements(netlist_path, bench_path, cell=CELL):
    """Every noisy element of the cell in the netlist, as the bench places it."""
    netlist_path, bench_path = Path(netlist_path), Path(bench_path)
    for path, what in ((netlist_path, "netlist"), (bench_path, "bench deck")):
        if not path.is_file():
            raise BenchError(f"{path}: no {what}")
    cells = read_cells(netlist_path.read_text(), netlist_path)
    if cell not in cells:
        raise BenchError(f"{netlist_path}: no .subckt {cell}")
    try:
        name, nets = soa.dut_instance(bench_path.read_text(), cell, bench_path)
    except soa.ScanError as error:
        raise BenchError(str(error)) from None
    elements = flatten(cells, cell, nets, name, netlist_path)
    if not any(element.kind == "mos" for element in elements):
        raise BenchError(f"{netlist_path}: no MOS device in {cell}")
    if not any(element.switch for element in elements):
        raise BenchError(f"{netlist_path}: no MOS device of {cell} has its gate on {' or '.join(LO)}")
    return elements

# ------------------------------------------------------------------------------
# Shares of .noise
# ------------------------------------------------------------------------------

def element_totals(vectors):
    """Vector name -> value of each noise element, without its generators."""
    names = {name for name in vectors if name.startswith(PREFIX) and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len(PREFIX)]
        if not any(name[:index] in names for index in cuts):
            totals[name] = vectors[name]
    return totals


def owner(path, names):
    """The element of names that path is, or lies inside."""
    while path:
        if path in names:
            return path
        path = path.rpartition(".")[0]
    return None


def shares(vectors, elements, port=PORT, load=LOAD, source="noise run"):
    """(core and port density, element -> density at the output) of one .noise
    point; the load's noise is left out of both."""
    if "onoise_spectrum" not in vectors:
        raise BenchError(f"{source}: no onoise_spectrum")
    names = {element.name for element in elements} | {port, load}
    found = {}
    for vector, value in element_totals(vectors).items():
        path = NOISE_VECTOR.match(vector).group(1)
        name = owner(path, names)
        if name is None:
            raise BenchError(f"{source}: noise vector {vector} belongs to no element of the bench")
        found[name] = found.get(name, 0.0) + value ** 2
    if port not in found:
        raise BenchError(f"{source}: no noise of the port resistor {port}")
    total = vectors["onoise_spectrum"] ** 2
    if not abs(sum(found.values()) - total) <= 1e-6 * total:
        raise BenchError(f"{source}: the elements hold {sum(found.values()):.6g} V2/Hz of "
                         f"{total:.6g} V2/Hz in onoise_spectrum")
    core = total - found.pop(load, 0.0)
    if not core > 0:
        raise BenchError(f"{source}: no output noise besides the load")
    return core, found


def select(runs, threshold=SHARE_PERCENT, port=PORT):
    """Elements whose share is at least threshold percent in any run; runs
    maps a run name to (core density, element -> density)."""
    chosen = set()
    for core, found in runs.values():
        chosen |= {name for name, value in found.items() if 100 * value / core >= threshold}
    chosen.discard(port)
    return sorted(chosen)

# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """(names, data) of a real binary raw file of a transient, time first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no raw file")
    names, values = read_table(path)
    if names[0] != "time" or values.shape[0] < 2:
        raise BenchError(f"{path}: {values.shape[0]} points of {names[0]}, expected a transient")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return names, values


def read_point(path):
    """Vector -> value of a raw file of one point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no raw file")
    names, values = read_table(path)
    if values.shape[0] != 1:
        raise BenchError(f"{path}: {values.shape[0]} points, expected 1")
    return dict(zip(names, values[0]))


def read_table(path):
    """(names, data) of a real binary raw file of any number of points, names as written."""
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    try:
        header = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise BenchError(f"{path}: garbled header") from None
    fields = {}
    for index, line in enumerate(header):
        key, colon, value = line.partition(":")
        if colon and not line.startswith(("\t", " ")):
            fields[key.strip()] = (index, value.strip())
    for key in ("Flags", "No. Variables", "No. Points", "Variables"):
        if key not in fields:
            raise BenchError(f"{path}: no '{key}:' line in the header")
    if fields["Flags"][1] != "real":
        raise BenchError(f"{path}: flags {fields['Flags'][1]}, expected real")
    try:
        count = int(fields["No. Variables"][1])
        points = int(fields["No. Points"][1])
    except ValueError:
        raise BenchError(f"{path}: garbled variable or point count") from None
    start = fields["Variables"][0] + 1
    names = []
    for line in header[start:start + count]:
        words = line.strip().split("\t")
        if len(words) != 3 or words[0] != str(len(names)):
            raise BenchError(f"{path}: garbled variable line {line.strip()!r}")
        names.append(words[1].lower())
    if len(names) != count or count < 2:
        raise BenchError(f"{path}: {len(names)} variables listed of {count}")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise BenchError(f"{path}: {len(data)} bytes of data, expected {8 * count * points} "
                         f"for {points} points of {count} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: non-finite values")
    return names, values

# ------------------------------------------------------------------------------
# Density from a record
# ------------------------------------------------------------------------------

def uniform(time, value, step):
    """The record on a grid of the given step, from its first time on."""
    count = int(math.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def periodograms(time, value, start, window, step=STEP_S, band=BAND_HZ):
    """(frequencies, one-sided densities of each window) in the band, from
    Hann windows of the given length placed one after the other from start."""
    if not 0 < band[0] < band[1]:
        raise BenchError(f"band from {band[0]:g} to {band[1]:g} Hz")
    if time[0] > start:
        raise BenchError(f"record starts at {time[0] * 1e9:.3f} ns, after {start * 1e9:.3f} ns")
    grid, sampled = uniform(time, value, step)
    sampled = sampled[grid >= start - step / 2]
    length = int(round(window / step))
    count = len(sampled) // length
    if count < MIN_WINDOWS:
        raise BenchError(f"record of {len(sampled) * step * 1e6:.4f} us from "
                         f"{start * 1e9:.0f} ns holds {count} windows of "
                         f"{window * 1e6:g} us, at least {MIN_WINDOWS} are needed for "
                         f"{1 / window / 1e6:g} MHz resolution")
    if band[1] >= 0.5 / step:
        raise BenchError(f"band reaches {band[1]:g} Hz, above half the sample rate")
    taper = np.hanning(length)
    frequencies = np.fft.rfftfreq(length, step)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if np.count_nonzero(inside) < SUBBANDS:
        raise BenchError(f"{np.count_nonzero(inside)} bins of {1 / window / 1e6:g} MHz in the "
                         f"band, fewer than {SUBBANDS}")
    scale = 2 * step / np.sum(taper ** 2)
    densities = []
    for index in range(count):
        piece = sampled[index * length:(index + 1) * length]
        spectrum = np.fft.rfft((piece - piece.mean()) * taper)
        densities.append(scale * np.abs(spectrum[inside]) ** 2)
    return frequencies[inside], np.array(densities)


def batches(densities, parts=SUBBANDS):
    """Mean density of each window and sub-band, as one flat array."""
    return np.concatenate([[part.mean() for part in np.array_split(row, parts)]
                           for row in densities])


def ratio(numerator, denominator):
    """Ratio of the sums of two sets of batches and its standard error, by the
    spread of numerator - ratio x denominator over the batches."""
    numerator, denominator = np.asarray(numerator), np.asarray(denominator)
    if numerator.shape != denominator.shape or len(numerator) < 2:
        raise BenchError(f"{len(numerator)} and {len(denominator)} batches, "
                         f"expected the same number, at least 2")
    total = denominator.sum()
    if not total > 0:
        raise BenchError("no density in the denominator")
    value = numerator.sum() / total
    residue = numerator - value * denominator
    error = math.sqrt(np.sum(residue ** 2) * len(residue) / (len(residue) - 1)) / total
    return value, error


def density(time, value, start=SETTLE_S, window=WINDOW_S, step=STEP_S, band=BAND_HZ):
    """Mean one-sided density in the band and its standard error, from the
    spread of the batches."""
    _, found = periodograms(time, value, start, window, step, band)
    parts = batches(found)
    return parts.mean(), parts.std(ddof=1) / math.sqrt(len(parts))


def on_grid(record, grid):
    time, value = record
    if len(time) == len(grid) and np.array_equal(time, grid):
        return value
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise BenchError(f"records from {time[0]:g} to {time[-1]:g} s and from "
                         f"{grid[0]:g} to {grid[-1]:g} s do not overlap")
    return np.interp(grid, time, value)


def noise_figure(all_record, port_record, start=SETTLE_S, window=WINDOW_S, step=STEP_S,
                 band=BAND_HZ):
    """DSB noise figure from the records (time, IF voltage) of both runs.

    Both runs draw the same port noise, so the difference of the two records
    holds the other sources alone, and the total density is read as the
    port's plus that of the difference. This leaves out the product of the
    port noise and the rest, whose mean is zero. The plain ratio of the two
    densities is given beside it."""
    grid, port = port_record
    every = on_grid(all_record, grid)
    _, port_density = periodograms(grid, port, start, window, step, band)
    _, rest_density = periodograms(grid, every - port, start, window, step, band)
    _, all_density = periodograms(grid, every, start, window, step, band)
    port_parts = batches(port_density)
    rest, error = ratio(batches(rest_density), port_parts)
    plain, plain_error = ratio(batches(all_density), port_parts)
    decibel = 10 * math.log10(math.e)
    return {
        "nf_dsb_db":             10 * math.log10(1 + rest),
        "nf_dsb_error_db":       decibel * error / (1 + rest),
        "nf_dsb_plain_db":       10 * math.log10(plain),
        "nf_dsb_plain_error_db": decibel * plain_error / plain,
        "density_all":           all_density.mean(),
        "density_port":          port_density.mean(),
        "windows":               len(port_density),
        "bins":                  port_density.size,
    }


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

@dataclass
class Source:
    element: Element
    orientation: str
    share_percent: float
    density: float
    density_if: float


def check_band(frf):
    return frf - CHECK_SPAN_HZ / 2, frf + CHECK_SPAN_HZ / 2


def noise_step(frf):
    return 1 / (STEPS_PER_LO * (frf - IF_HZ))


def on_orientation(element, runs=None):
    """The static LO, a (LOP high) or b (LON high), in which the element's
    noise is sized: a switch where it conducts, any other element where its
    share at frf is larger."""
    if not element.switch:
        if runs is None:
            return "a"
        share = {side: runs[(side, "rf")][1].get(element.name, 0.0) / runs[(side, "rf")][0]
                 for side in ("a", "b")}
        return "b" if share["b"] > share["a"] else "a"
    high = "a" if element.gate == LO[0] else "b"
    if element.polarity < 0:
        high = "b" if high == "a" else "a"
    return high


def gate_factor(element, vdd):
    """Expression of the fraction of a switch's noise that flows at this time."""
    drive = f"v({element.gate})/{vdd:.6g}"
    return drive if element.polarity > 0 else f"(1-{drive})"


def densities(chosen, runs, transfers):
    """Sources of the chosen elements; runs maps (orientation, band) to shares,
    transfers maps (element, orientation, band) to |Z| in ohm."""
    sources = []
    for element in chosen:
        orientation = on_orientation(element, runs)
        values = {}
        for band in ("rf", "if"):
            core, found = runs[(orientation, band)]
            impedance = transfers.get((element.name, orientation, band))
            if impedance is None:
                raise BenchError(f"no transfer of {element.name} at {band} in LO {orientation}")
            if not impedance > 0:
                raise BenchError(f"{element.name} reaches the output with |Z| = {impedance:g} ohm "
                                 f"at {band} in LO {orientation}")
            values[band] = found.get(element.name, 0.0) / impedance ** 2
        core, found = runs[(orientation, "rf")]
        sources.append(Source(element, orientation, 100 * found.get(element.name, 0.0) / core,
                              values["rf"], values["if"]))
    return sources


def covered(runs, chosen, port=PORT):
    """Percent of the core and port noise at (a, rf) held by the port and the chosen elements."""
    core, found = runs[("a", "rf")]
    names = {element.name for element in chosen} | {port}
    return 100 * sum(value for name, value in found.items() if name in names) / core

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def control(lines):
    return "\n".join([".control", "set num_threads=1", "set filetype=binary"] + lines + [".endc", ".end", ""])


def top(title, run, header, netlist_path, body):
    return f"{title}, run {run}\n.include {header}\n.include {netlist_path}\n{body}\n"


def noise_deck(title, header, netlist_path, body, frf, vdd, check=False):
    lines = ["op", "let offset = 16.85 - $temp", "alter RS dtemp = $&offset"]
    for orientation, (lop, lon) in (("a", (vdd, 0)), ("b", (0, vdd))):
        lines += [f"alter VLOP dc = {lop:.6g}", f"alter VLON dc = {lon:.6g}"]
        for band, frequency in (("rf", frf), ("if", IF_HZ)):
            lines += [f"noise v({OUTPUT[0]}, {OUTPUT[1]}) VRF lin 1 {frequency:.6g} {frequency:.6g} 1",
                      f"write dsbnoise_{orientation}_{band}.raw"]
        if check and orientation == "a":
            low, high = check_band(frf)
            lines += [f"noise v({OUTPUT[0]}, {OUTPUT[1]}) VRF lin {CHECK_POINTS} {low:.6g} {high:.6g} 1",
                      "setplot previous", "write dsbnoise_a_check.raw"]
    return top(title, "noise", header, netlist_path, body) + control(lines)


def transfer_deck(title, header, netlist_path, body, chosen, frf, vdd, runs):
    sources = [f"IZ{index} {element.nodes[0]} {element.nodes[1]} dc 0 ac 0"
               for index, element in enumerate(chosen)]
    lines = ["alter VRF acmag = 0"]
    for orientation, (lop, lon) in (("a", (vdd, 0)), ("b", (0, vdd))):
        lines += [f"alter VLOP dc = {lop:.6g}", f"alter VLON dc = {lon:.6g}"]
        for index, element in enumerate(chosen):
            if on_orientation(element, runs) != orientation:
                continue
            lines.append(f"alter IZ{index} acmag = 1")
            for band, frequency in (("rf", frf), ("if", IF_HZ)):
                name = f"z_{index}_{orientation}_{band}"
                lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                          f"let {name} = mag(v({OUTPUT[0]}, {OUTPUT[1]}))",
                          f"print {name} >> {TRANSFERS}"]
            lines.append(f"alter IZ{index} acmag = 0")
    return top(title, "transfer", header, netlist_path, body) + "\n".join(sources) + "\n" + control(lines)


def noise_sources(sources, vdd, gains):
    lines = []
    for index, source in enumerate(sources):
        element = source.element
        first, second = element.nodes
        gain = gains(source)
        lines.append(f"VN{index} dsbn{index} 0 dc 0 trrandom(2 {{noise_step}} {{noise_step/2}} "
                     f"{{sqrt({source.density:.6e}/(2*noise_step))}} 0)")
        if element.switch:
            lines.append(f"BN{index} {first} {second} I = {gain:g}*v(dsbn{index})*{gate_factor(element, vdd)}")
        else:
            lines.append(f"GN{index} {first} {second} dsbn{index} 0 {gain:g}")
    return "\n".join(lines) + "\n"


def transient_deck(title, run, header, netlist_path, body, sources, frf, vdd, gains, stop,
                   lo_run=1, port=True):
    step = noise_step(frf)
    lines = [f"alterparam noise_step = {step:.9e}", f"alterparam lo_run = {lo_run}"]
    if not port:
        lines.append("alterparam port_na = 0")
    lines += ["reset", "option klu", f"tran {STEP_S:.6g} {stop:.6g} 0 {STEP_S:.6g}",
              f"write dsbnoise_{run}.raw"]
    saves = f".save v({OUTPUT[0]}) v({OUTPUT[1]}) v({VPN})\n"
    return (top(title, run, header, netlist_path, body) + noise_sources(sources, vdd, gains)
            + saves + control(lines))

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

LOG_ERROR = soa.LOG_ERROR
TRANSFERS = "dsbnoise_transfer.txt"


def start(folder, run, text, kit, kit_path):
    folder = Path(folder)
    (folder / f"dsbnoise_{run}.spice").write_text(text)
    (folder / f"dsbnoise_{run}.raw").unlink(missing_ok=True)
    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(kit_path.parent), HOME=str(folder))
    log = (folder / f"dsbnoise_{run}.log").open("w")
    try:
        process = subprocess.Popen(["ngspice", "-b", f"dsbnoise_{run}.spice"], cwd=folder,
                                   env=environment, stdout=log, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        log.close()
        raise BenchError("ngspice not found") from None
    return process, log


def finish(folder, run, process, log, minutes=MINUTES):
    try:
        status = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"run {run}: ngspice took more than {minutes} minutes") from None
    finally:
        log.close()
    path = Path(folder) / f"dsbnoise_{run}.log"
    text = path.read_text()
    if status != 0:
        raise BenchError(f"run {run}: ngspice exited with status {status} (see {path})")
    error = LOG_ERROR.search(text)
    if error:
        raise BenchError(f"run {run}: {error.group(0).strip()} (see {path})")
    return text


def simulate(folder, runs, kit, kit_path, minutes=MINUTES):
    """Run the decks of runs (name -> text) side by side; name -> log text."""
    (Path(folder) / ".spiceinit").write_text(soa.spiceinit(kit_path))
    started = {}
    try:
        for run, text in runs.items():
            started[run] = start(folder, run, text, kit, kit_path)
    finally:
        logs = {}
        failure = None
        for run, (process, log) in started.items():
            try:
                logs[run] = finish(folder, run, process, log, minutes)
            except BenchError as error:
                failure = failure or error
        if failure:
            raise failure
    return logs


PRINTED = re.compile(r"^(z_\d+_[ab]_(?:rf|if)) = (\S+)$", re.MULTILINE)


def read_transfers(log, chosen):
    found = {}
    for name, value in PRINTED.findall(log):
        _, index, orientation, band = name.split("_")
        try:
            found[(chosen[int(index)].name, orientation, band)] = float(value)
        except (ValueError, IndexError):
            raise BenchError(f"transfer run: garbled line {name} = {value}") from None
    return found


def record(folder, run):
    names, values = read_raw(Path(folder) / f"dsbnoise_{run}.raw")
    for node in OUTPUT:
        if f"v({node})" not in names:
            raise BenchError(f"run {run}: no v({node}) in the raw file")
    output = values[:, names.index(f"v({OUTPUT[0]})")] - values[:, names.index(f"v({OUTPUT[1]})")]
    return values[:, 0], output


def same_port_noise(folder, runs, step, stop):
    """Fails unless the runs drew the same port noise, read in the middle of
    each step of the noise sources."""
    samples = {}
    for run in runs:
        names, values = read_raw(Path(folder) / f"dsbnoise_{run}.raw")
        if f"v({VPN})" not in names:
            raise BenchError(f"run {run}: no v({VPN}) in the raw file")
        middle = step * np.arange(1, int(stop / step))
        samples[run] = np.interp(middle, values[:, 0], values[:, names.index(f"v({VPN})")])
    first, *others = runs
    scale = np.abs(samples[first]).max()
    if not scale > 0:
        raise BenchError(f"run {first}: no port noise")
    for run in others:
        if np.abs(samples[run] - samples[first]).max() > 1e-6 * scale:
            raise BenchError(f"runs {first} and {run} drew different port noise")


def check_stop(time, stop, run):
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"run {run}: transient ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def size(folder, title, header, netlist_path, body, elements, frf, vdd, kit, kit_path,
         threshold=SHARE_PERCENT, check=False):
    """The sources of the elements above threshold, the share they cover and the .noise runs."""
    simulate(folder, {"noise": noise_deck(title, header, netlist_path, body, frf, vdd, check)},
             kit, kit_path)
    runs = {}
    for orientation in ("a", "b"):
        for band in ("rf", "if"):
            path = Path(folder) / f"dsbnoise_{orientation}_{band}.raw"
            runs[(orientation, band)] = shares(read_point(path), elements, source=path.name)
    names = select(runs, threshold)
    lookup = {element.name: element for element in elements}
    chosen = [lookup[name] for name in names]
    if not chosen:
        raise BenchError(f"no element holds {threshold}% of the output noise")
    (Path(folder) / TRANSFERS).unlink(missing_ok=True)
    simulate(folder, {"transfer": transfer_deck(title, header, netlist_path, body, chosen, frf, vdd,
                                                   runs)},
             kit, kit_path)
    path = Path(folder) / TRANSFERS
    if not path.is_file():
        raise BenchError(f"{path}: the transfer run wrote no file")
    sources = densities(chosen, runs, read_transfers(path.read_text(), chosen))
    return sources, covered(runs, chosen), runs


def prepare(bench, header, netlist_path, cell, kit):
    kit_path = soa.kit_folder(kit)
    elements = read_elements(netlist_path, bench, cell)
    try:
        title, body = soa.bench_body(Path(bench).read_text(), cell, bench)
    except soa.ScanError as error:
        raise BenchError(str(error)) from None
    return kit_path, elements, title, body, Path(header).resolve(), Path(netlist_path).resolve()


def measure(folder, bench, header, netlist_path, frf, vdd, record_s=RECORD_S, kit=soa.KIT,
            cell=CELL, threshold=SHARE_PERCENT, minutes=MINUTES):
    folder = Path(folder)
    kit_path, elements, title, body, header, netlist_path = prepare(bench, header, netlist_path,
                                                                    cell, kit)
    sources, share, _ = size(folder, title, header, netlist_path, body, elements, frf, vdd,
                             kit, kit_path, threshold)

    stop = SETTLE_S + record_s
    decks = {
        "all":  transient_deck(title, "all", header, netlist_path, body, sources, frf,
                               vdd, lambda source: 1, stop),
        "port": transient_deck(title, "port", header, netlist_path, body, sources, frf,
                               vdd, lambda source: 0, stop),
    }
    simulate(folder, decks, kit, kit_path, minutes)
    records = {run: record(folder, run) for run in decks}
    for run, (time, _) in records.items():
        check_stop(time, stop, run)
    same_port_noise(folder, decks, noise_step(frf), stop)
    figures = noise_figure(records["all"], records["port"])
    figures.update(sources=len(sources), share_covered_pct=share, record_us=record_s * 1e6)
    return sources, figures


def largest_source(sources):
    """The source of the largest share among those sized with LOP high."""
    found = [source for source in sources if source.orientation == "a"]
    if not found:
        raise BenchError("no source is sized with LOP high")
    return max(found, key=lambda source: source.share_percent)


def sizing_error(*ratios):
    """Largest distance of the ratios from 1, in percent."""
    return 100 * max(abs(ratio - 1) for ratio in ratios)


def check(folder, bench, header, netlist_path, frf, vdd, record_s=CHECK_RECORD_S, kit=soa.KIT,
          cell=CELL, threshold=SHARE_PERCENT, minutes=MINUTES):
    """With the LO static, the largest device source alone and the port alone
    against .noise, over the check band at the output."""
    folder = Path(folder)
    kit_path, elements, title, body, header, netlist_path = prepare(bench, header, netlist_path,
                                                                    cell, kit)
    sources, share, _ = size(folder, title, header, netlist_path, body, elements, frf, vdd,
                             kit, kit_path, threshold, check=True)
    largest = largest_source(sources)

    stop = SETTLE_S + record_s
    decks = {
        "check_element": transient_deck(title, "check_element", header, netlist_path, body,
                                        sources, frf, vdd, lambda source: int(source is largest), stop,
                                        lo_run=0, port=False),
        "check_port":    transient_deck(title, "check_port", header, netlist_path, body,
                                        sources, frf, vdd, lambda source: 0, stop, lo_run=0),
    }
    simulate(folder, decks, kit, kit_path, minutes)
    band = check_band(frf)
    names, values = read_table(folder / "dsbnoise_a_check.raw")
    if "frequency" not in names or values.shape[0] != CHECK_POINTS:
        raise BenchError(f"dsbnoise_a_check.raw: {values.shape[0]} points of "
                         f"{names[0]}, expected {CHECK_POINTS} of frequency")
    frequency = values[:, names.index("frequency")]
    columns = {name: column for name, column in zip(names, values.T) if name.startswith(PREFIX)}
    known = {element.name for element in elements} | {PORT, LOAD}
    per_element = {}
    for vector, column in element_totals(columns).items():
        name = owner(NOISE_VECTOR.match(vector).group(1), known)
        if name is None:
            raise BenchError(f"dsbnoise_a_check.raw: noise vector {vector} belongs to no element")
        per_element[name] = per_element.get(name, 0) + column ** 2

    figures = {}
    for run, name in (("check_element", largest.element.name), ("check_port", PORT)):
        time, output = record(folder, run)
        check_stop(time, stop, run)
        bins, found = periodograms(time, output, SETTLE_S, CHECK_WINDOW_S, STEP_S, band)
        reference = np.tile(np.interp(bins, frequency, per_element[name]), (len(found), 1))
        value, error = ratio(batches(found), batches(reference))
        key = "element" if run == "check_element" else "port"
        figures[f"check_{key}_ratio"] = value
        figures[f"check_{key}_error"] = error
        figures[f"check_{key}_windows"] = len(found)
    figures["sizing_error_pct"] = sizing_error(figures["check_element_ratio"],
                                               figures["check_port_ratio"])
    return largest, sources, share, figures

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def table(sources, share):
    lines = [f"dsbnoise: {len(sources)} sources above {SHARE_PERCENT:g}% of the output noise, "
             f"with the port {share:.2f}% of it at frf",
             f"dsbnoise: {'element':<16} {'kind':<8} {'LO':<3} {'share %':>8} "
             f"{'S at frf A2/Hz':>15} {'S at IF A2/Hz':>15} {'IF/frf':>7}  nodes"]
    for source in sorted(sources, key=lambda source: -source.share_percent):
        element = source.element
        kind = f"{element.kind}{'/' + element.gate if element.switch else ''}"
        lines.append(f"dsbnoise: {element.name:<16} {kind:<8} {source.orientation:<3} "
                     f"{source.share_percent:8.3f} {source.density:15.4e} {source.density_if:15.4e} "
                     f"{source.density_if / source.density:7.3f}  {' '.join(element.nodes)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.bench.dsbnoise",
        description="DSB noise figure of the core at the IF from transient noise, with "
                    "sources sized against .noise")
    parser.add_argument("--bench", default=BENCH, help=f"bench deck (default {BENCH})")
    parser.add_argument("--cell", default=CELL, help=f"cell under test (default {CELL})")
    parser.add_argument("--kit", default=soa.KIT, help=f"kit under $PDK_ROOT (default {soa.KIT})")
    parser.add_argument("--record", type=float, default=None,
                        help="record after the settling, in us")
    parser.add_argument("--check", action="store_true",
                        help="LO static: one device source alone and the port alone against .noise")
    parser.add_argument("--minutes", type=float, default=MINUTES,
                        help=f"limit of each ngspice run (default {MINUTES})")
    args = parser.parse_args(argv)

    environment = {key: os.environ.get(f"SIGNOFF_{key.upper()}")
                   for key in ("dir", "header", "netlist", "vdd", "frf")}
    missing = [f"SIGNOFF_{key.upper()}" for key, value in environment.items() if not value]
    if missing:
        print(f"dsbnoise: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        vdd = soa.parse_number(environment["vdd"], "SIGNOFF_VDD")
        frf = soa.parse_number(environment["frf"], "SIGNOFF_FRF")
        common = (environment["dir"], args.bench, environment["header"], environment["netlist"],
                  frf, vdd)
        if args.check:
            record_s = CHECK_RECORD_S if args.record is None else args.record * 1e-6
            largest, sources, share, figures = check(*common, record_s, args.kit, args.cell,
                                                     minutes=args.minutes)
            lines = table(sources, share)
            lines.append(f"dsbnoise: checked {largest.element.name} and {PORT} alone, LO static")
        else:
            record_s = RECORD_S if args.record is None else args.record * 1e-6
            sources, figures = measure(*common, record_s, args.kit, args.cell,
                                       minutes=args.minutes)
            lines = table(sources, figures["share_covered_pct"])
    except (BenchError, soa.ScanError, OSError, UnicodeDecodeError, ValueError) as error:
        print(f"dsbnoise: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
