# ------------------------------------------------------------------------------
# results.py    reader of the CACE datasheet and runs
# ------------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml


class ResultError(Exception):
    pass


# conditions that CACE fills in for each run, and no sweep of the datasheet
RESERVED = {"N", "simpath", "filename", "templates", "root", "DUT_name", "DUT_path",
            "netlist_source", "jobs", "PDK_ROOT", "PDK", "include_DUT", "random"}
SOURCE   = re.compile(r"^\*\*netlist source\*\*: (\w+)\s*$", re.MULTILINE)


@dataclass
class Run:
    name: str
    conditions: dict
    values: dict


def read_datasheet(path):
    try:
        data = yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise ResultError(f"{path}: no such datasheet")
    except yaml.YAMLError as error:
        raise ResultError(f"{path}: {error}")
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise ResultError(f"{path}: no parameters")
    for name, parameter in data["parameters"].items():
        ngspice(name, parameter)
    return data


def ngspice(name, parameter):
    tool = parameter.get("tool") if isinstance(parameter, dict) else None
    if not isinstance(tool, dict) or not isinstance(tool.get("ngspice"), dict):
        raise ResultError(f"parameter {name}: no ngspice tool")
    config = tool["ngspice"]
    if not config.get("template") or not config.get("variables"):
        raise ResultError(f"parameter {name}: no template or no variables")
    return config


def run_folder(runs):
    """The one RUN_ folder under the run path."""
    found = sorted(Path(runs).glob("RUN_*"))
    if len(found) != 1:
        raise ResultError(f"{runs}: {len(found)} CACE runs, expected one")
    return found[0]


def netlist_source(run):
    summary = Path(run) / "summary.md"
    if not summary.is_file():
        raise ResultError(f"{summary}: no CACE summary")
    match = SOURCE.search(summary.read_text())
    if not match:
        raise ResultError(f"{summary}: no netlist source")
    return match[1]

# ------------------------------------------------------------------------------
# Runs of one parameter
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ResultError(f"{where}: '{text}' is no number")
    if not math.isfinite(value):
        raise ResultError(f"{where}: '{text}' is not finite")
    return value


def read_data(path, variables):
    """Columns of a result file by the names of the variables (None skips)."""
    if not path.is_file():
        raise ResultError(f"{path}: no result file")
    values = {name: [] for name in variables if name}
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ResultError(f"{path}: empty result file")
    for number_of_line, fields in enumerate(lines, 1):
        if len(fields) != len(variables):
            raise ResultError(f"{path}:{number_of_line}: {len(fields)} values, "
                              f"expected {len(variables)}")
        for name, field in zip(variables, fields):
            if name:
                values[name].append(number(field, f"{path}:{number_of_line}"))
    return values


def read_summary(path, names):
    """Script figures of each run from CACE's simulation summary."""
    if not names:
        return {}
    if not path.is_file():
        raise ResultError(f"{path}: no simulation summary")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in ["run"] + names if name not in (reader.fieldnames or [])]
        if missing:
            raise ResultError(f"{path}: no column {', '.join(missing)}")
        return {record["run"]: {name: [number(record[name], f"{path}: {record['run']}")]
                                for name in names}
                for record in reader}


def read_parameter(run, name, parameter):
    config = ngspice(name, parameter)
    folder = Path(run) / "parameters" / name
    if not folder.is_dir():
        raise ResultError(f"{folder}: parameter not run")
    stem = Path(config["template"]).stem
    suffix = config.get("suffix", ".data")
    scripted = read_summary(folder / "simulation_summary.csv",
                            [item for item in config.get("script_variables") or [] if item])

    runs = []
    for path in sorted(folder.glob("run_*"), key=lambda item: int(item.name[4:])):
        try:
            conditions = yaml.safe_load((path / "conditions.yaml").read_text())
        except FileNotFoundError:
            raise ResultError(f"{path}: no conditions.yaml")
        except yaml.YAMLError as error:
            raise ResultError(f"{path}/conditions.yaml: {error}")
        if not isinstance(conditions, dict) or "N" not in conditions:
            raise ResultError(f"{path}/conditions.yaml: no run number")
        values = read_data(path / f"{stem}_{conditions['N']}{suffix}", config["variables"])
        if scripted:
            if path.name not in scripted:
                raise ResultError(f"{folder}: no script figures for {path.name}")
            values.update(scripted[path.name])
        runs.append(Run(path.name, conditions, values))
    if not runs:
        raise ResultError(f"{folder}: no runs")
    return runs


def read_run(run, datasheet, names=None):
    parameters = datasheet["parameters"]
    names = names or list(parameters)
    unknown = [name for name in names if name not in parameters]
    if unknown:
        raise ResultError(f"no parameter {', '.join(unknown)} in the datasheet")
    return {name: read_parameter(run, name, parameters[name]) for name in names}

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def swept(runs):
    """Conditions that differ between the runs, in the order of the first run."""
    names = [name for name in runs[0].conditions if name not in RESERVED]
    return [name for name in names if len({str(run.conditions.get(name)) for run in runs}) > 1]


def condition_value(run, name):
    text = run.conditions.get(name)
    if text is None:
        raise ResultError(f"{run.name}: no condition {name}")
    try:
        return float(text)
    except (TypeError, ValueError):
        return str(text)
