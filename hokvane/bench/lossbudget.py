# ------------------------------------------------------------------------------
# lossbudget.py    loss budget of the extracted core against its schematic
# ------------------------------------------------------------------------------

# Each line of the budget takes one part of the layout away from the core's
# finger-merged view and runs the view's own conversion and noise decks again.
# The decks come from the run folders of signoff sim, so the corner, models
# and stimulus are those of the view's rows.

import argparse
import csv
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hokvane.bench.layoutcost import StudyError, figure
from hokvane import netlist
from hokvane.bench.layoutdeck import DeckError, without_parasitics
from hokvane.netlist import NetlistError, Statement, instance_target, net_of

CELL      = "hk_downconverter"
KIT       = "ihp-sg13g2"
MOS       = ("sg13_lv_nmos", "sg13_lv_pmos")
DIFFUSION = ("ad", "as", "pd", "ps")
MINUTES   = 30

# bench -> figures that its deck prints
FIGURES = {
    "conversion": ("gain_db", "stage_gm_db", "stage_cm_db", "stage_switch_db"),
    "noise":      ("nf_db", "gain_db", "gmp_dc_v"),
}

# the two figures of the table: (bench, figure, decimals)
GAIN = ("conversion", "gain_db", 2)
NF   = ("noise", "nf_db", 3)

# largest difference of the tool's own run of the unchanged view from the
# view's run folder, dB
RERUN_DB = 0.001

# ngspice lines that mark a failed run
LOG_ERROR = ("Error", "ERROR", "doAnalyses")


class BudgetError(Exception):
    pass

# ------------------------------------------------------------------------------
# Nets and devices of the lines
# ------------------------------------------------------------------------------

GM    = {"gmp", "gmn"}
G2    = {"x1_g2", "x2_g2"}
G3    = {"x1_g3", "x2_g3"}
V1    = {"x1_v1", "x2_v1"}
QUAD  = {"xp", "xn", "IFP", "IFN", "LOP", "LON"}
RF_V1 = {"RFP", "RFN"} | V1


def cs_pair(nodes):
    return nodes[1] in G2 | G3


# takes the replica of MP in hk_bias as well, whose gate is vbp too
def mp(nodes):
    return nodes[1] == "vbp"


def m1(nodes):
    return nodes[1] == "IBCG" and bool({nodes[0], nodes[2]} & V1)


def quad(nodes):
    return nodes[1] in ("LOP", "LON")


@dataclass(frozen=True)
class Line:
    name: str
    label: str
    drop_c: object = None
    short_r: object = None
    swap: object = None
    single: bool = True


# Shorting "all" would also short the 1e15 ohm resistors that tie floating
# pieces to ground, so the check lines short the nets of wire_nets instead.
LINES = [
    Line("view",      "view, run again",                  single=False),
    Line("c_gm",      "capacitance of GM",                drop_c=GM),
    Line("c_cs_gate", "capacitance of the CS gates",      drop_c=G2 | G3),
    Line("c_quad",    "capacitance of Cm and quad nets",  drop_c=QUAD),
    Line("c_rf",      "capacitance of RF and V1",         drop_c=RF_V1),
    Line("r_vss",     "resistance of VSS",                short_r={"VSS"}),
    Line("r_g2",      "resistance of G2",                 short_r=G2),
    Line("r_g3",      "resistance of G3",                 short_r=G3),
    Line("r_gm",      "resistance of GM",                 short_r=GM),
    Line("r_quad",    "resistance of the quad nets",      short_r=QUAD),
    Line("r_vdd",     "resistance of VDD",                short_r={"VDD"}),
    Line("r_rf",      "resistance of RF and V1",          short_r=RF_V1),
    Line("d_cs",      "CS pair as schematic devices",     swap=cs_pair),
    Line("d_mp",      "MP as schematic devices",          swap=mp),
    Line("d_m1",      "M1 as schematic devices",          swap=m1),
    Line("d_quad",    "quad as schematic devices",        swap=quad),
    Line("c_all",     "check: all capacitance dropped",   drop_c="all", single=False),
    Line("r_all",     "check: all resistance shorted",    short_r="wires", single=False),
    Line("rc_all",    "check: both",                      drop_c="all", short_r="wires", single=False),
]

# ------------------------------------------------------------------------------
# Rewriting the view
# ------------------------------------------------------------------------------

def parameters(tokens, where):
    found = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise BudgetError(f"{where}: '{token}' is no parameter")
        found[key.lower()] = value
    return found


def value(text, where):
    try:
        return netlist.number(text)
    except ValueError:
        raise BudgetError(f"{where}: '{text}' is not a number") from None


def schematic_device(tokens, where):
    """The X statement of a finger array written as the schematic writes it."""
    target = instance_target(tokens)
    given = parameters(tokens[target + 1:], where)
    missing = [key for key in ("w", "l") + DIFFUSION if key not in given]
    if missing or given.get("pre_layout") != "0":
        raise BudgetError(f"{where}: {tokens[0]} is no finger array of the view "
                          f"(needs w, l, {', '.join(DIFFUSION)} and pre_layout=0)")
    fingers = value(given.get("m", "1"), where)
    if fingers < 1 or fingers != int(fingers):
        raise BudgetError(f"{where}: {tokens[0]} has m={given['m']}")
    fingers = int(fingers)
    width = fingers * value(given["w"], where)
    return " ".join(tokens[:target + 1] + [f"w={width * 1e6:.6g}u", f"l={given['l']}",
                                           f"ng={fingers}", "m=1"])


def swapped(body, select, source=CELL):
    """The cell's statements with each MOS array that select takes rewritten
    as its schematic device. A dummy with every terminal on one net stays."""
    out = [body[0]]
    count = 0
    for statement in body[1:-1]:
        words = statement.words
        target = instance_target(words)
        if target == 5 and words[target].lower() in MOS:
            nodes = [net_of(node) for node in words[1:5]]
            if len(set(nodes)) > 1 and select(nodes):
                statement = Statement(statement.number, [schematic_device(words, source)])
                count += 1
        out.append(statement)
    out.append(body[-1])
    if not count:
        raise BudgetError(f"{source}: no device for {select.__name__}")
    return out


def wire_nets(body, source=CELL):
    """Every net that holds a resistor inside itself. A resistor between two
    of them would be shorted as well, so none may exist."""
    pairs = []
    for statement in body[1:-1]:
        words = statement.words
        if statement.kind == "r" and len(words) >= 4:
            pairs.append((words[0], net_of(words[1]), net_of(words[2])))
    nets = {first for _, first, second in pairs if first == second}
    for name, first, second in pairs:
        if first != second and first in nets and second in nets:
            raise BudgetError(f"{source}: {name} joins the nets {first} and {second}")
    return nets


def rewritten_body(body, line, source=CELL):
    short_r = wire_nets(body, source) if line.short_r == "wires" else line.short_r
    if line.drop_c is not None or short_r is not None:
        body = without_parasitics(body, line.drop_c, short_r, source)
    if line.swap is not None:
        body = swapped(body, line.swap, source)
    return body


def rewrite_cells(text, line, source):
    """Text of cells.spice with the core's subcircuit changed for the line."""
    try:
        statements = netlist.statements(text.splitlines(), comments=True)
    except NetlistError as error:
        raise BudgetError(f"{source}:{error.number}: {error}") from None
    start = end = None
    for index, statement in enumerate(statements):
        keyword = statement.keyword
        if keyword == ".subckt" and statement.words[1:2] and statement.words[1].lower() == CELL:
            start = index
        elif keyword == ".ends" and start is not None and end is None:
            end = index
    if start is None or end is None:
        raise BudgetError(f"{source}: no .subckt {CELL} with its .ends")
    if any(statement.keyword == ".subckt" for statement in statements[start + 1:end]):
        raise BudgetError(f"{source}: {CELL} is not flat")
    body = rewritten_body(statements[start:end + 1], line, source)
    out = statements[:start] + body + statements[end + 1:]
    return "\n".join(part for statement in out for part in statement.lines) + "\n"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_folder(path):
    folder = Path(path)
    if not folder.is_dir():
        raise BudgetError(f"{folder}: no run folder")
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (folder / name).is_file():
            raise BudgetError(f"{folder / name}: missing")
    return folder


def figures(folder, bench):
    try:
        return {name: figure(folder, name) for name in FIGURES[bench]}
    except StudyError as error:
        raise BudgetError(str(error)) from None


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BudgetError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BudgetError(f"{path}: no .spiceinit in the kit")
    return path


def ngspice(folder):
    """Runs run.sp in the folder and writes its log to run.log."""
    shutil.copy(spiceinit(), folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, HOME=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise BudgetError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise BudgetError(f"{folder}: ngspice took more than {MINUTES} minutes") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BudgetError(f"{folder}: ngspice exited with status {result.returncode}")


def prepared(view, out, line, bench):
    """A copy of the view's run folder with the core changed for the line."""
    folder = Path(out) / line.name / bench
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(view, folder)

    # a log left from the view's run would give its figures to a failed run
    for stale in ("run.log", "run.log.cmd", "post.log"):
        (folder / stale).unlink(missing_ok=True)

    cells = folder / "cells.spice"
    try:
        text = cells.read_text()
    except UnicodeDecodeError:
        raise BudgetError(f"{cells}: not a text file") from None
    try:
        cells.write_text(rewrite_cells(text, line, str(view / "cells.spice")))
    except DeckError as error:
        raise BudgetError(str(error)) from None
    return folder


def run_line(view, out, line, bench, simulate):
    folder = prepared(view, out, line, bench)
    simulate(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise BudgetError(f"{log}: missing after the run")
    for index, text in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if text.startswith(LOG_ERROR):
            raise BudgetError(f"{log}:{index}: {text.strip()}")
    return figures(folder, bench)


def run_lines(views, out, lines=LINES, jobs=1, simulate=ngspice):
    """(line name, bench) -> figures, one ngspice run at a time per job."""
    tasks = [(line, bench) for line in lines for bench in FIGURES]
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(line.name, bench): pool.submit(run_line, views[bench], out, line, bench, simulate)
                   for line, bench in tasks}
        try:
            for key, future in futures.items():
                results[key] = future.result()
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    return results

# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def budget(view, schematic, lines, results):
    """Rows of the table: (label, gain, gain change, NF, NF change); a row of
    the sum or the remainder holds changes only."""
    rows = [("view", view[GAIN[:2]], None, view[NF[:2]], None)]
    totals = [0.0, 0.0]
    for line in lines:
        gain = results[(line.name, GAIN[0])][GAIN[1]]
        noise = results[(line.name, NF[0])][NF[1]]
        changes = (gain - view[GAIN[:2]], noise - view[NF[:2]])
        rows.append((line.label, gain, changes[0], noise, changes[1]))
        if line.single:
            totals = [total + change for total, change in zip(totals, changes)]
    total = (schematic[GAIN[:2]] - view[GAIN[:2]], schematic[NF[:2]] - view[NF[:2]])
    rows.append(("sum of the single lines", None, totals[0], None, totals[1]))
    rows.append(("schematic (total)", schematic[GAIN[:2]], total[0], schematic[NF[:2]], total[1]))
    rows.append(("remainder", None, total[0] - totals[0], None, total[1] - totals[1]))
    return rows


def check_rerun(view, results):
    for bench, name, _ in (GAIN, NF):
        again = results[("view", bench)][name]
        if abs(again - view[(bench, name)]) > RERUN_DB:
            raise BudgetError(f"{bench} {name}: {again:.4f} from the view run again, "
                              f"{view[(bench, name)]:.4f} in its run folder")


def cells(row):
    label, gain, gain_change, noise, noise_change = row

    def shown(number, decimals, signed=False):
        if number is None:
            return ""
        return f"{number:+.{decimals}f}" if signed else f"{number:.{decimals}f}"

    return [label, shown(gain, GAIN[2]), shown(gain_change, GAIN[2], True),
            shown(noise, NF[2]), shown(noise_change, NF[2], True)]


HEADS = ["Line", "Gain, dB", "Change, dB", "NF, dB", "Change, dB"]
NOTE  = ("The lines overlap (a capacitor between two nets of different lines is taken "
         "away in both), so the sum counts some parts twice.")


def table_text(rows):
    table = [HEADS] + [cells(row) for row in rows]
    widths = [max(len(row[column]) for row in table) for column in range(len(HEADS))]

    def aligned(row):
        return "  ".join(text.ljust(width) if column == 0 else text.rjust(width)
                         for column, (text, width) in enumerate(zip(row, widths))).rstrip()

    return "\n".join([aligned(row) for row in table] + ["", NOTE]) + "\n"


def table_rst(rows):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 40 15 15 15 15", ""]
    for row in [HEADS] + [cells(row) for row in rows]:
        out.append(f"   * - {row[0]}")
        out += [f"     - {text}".rstrip() for text in row[1:]]
    return "\n".join(out) + "\n"


def write_csv(path, results, lines):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["line", "bench", "figure", "value"])
        for line in lines:
            for bench, names in FIGURES.items():
                for name in names:
                    writer.writerow([line.name, bench, name, f"{results[(line.name, bench)][name]:.10g}"])

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None, simulate=ngspice):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.bench.lossbudget",
        description="gain at 1.2 GHz and noise figure of the core's view with one part of "
                    "its layout taken away at a time",
        epilog="exits 2 on a missing folder, file or figure, an ngspice error or a garbled value")
    parser.add_argument("view_conversion", help="run folder of the conversion bench on the view")
    parser.add_argument("view_noise", help="run folder of the noise bench on the view")
    parser.add_argument("schematic_conversion", help="run folder of the conversion bench on the schematic")
    parser.add_argument("schematic_noise", help="run folder of the noise bench on the schematic")
    parser.add_argument("--out", required=True, help="folder for the runs and the tables")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once (default 1)")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise BudgetError(f"-j {args.jobs}: at least one run at a time")
        folders, given = {}, {}
        for side in ("view", "schematic"):
            folders[side] = {bench: run_folder(getattr(args, f"{side}_{bench}")) for bench in FIGURES}
            given[side] = {(bench, name): number for bench in FIGURES
                           for name, number in figures(folders[side][bench], bench).items()}
        view, schematic = given["view"], given["schematic"]
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        results = run_lines(folders["view"], out, LINES, args.jobs, simulate)
        check_rerun(view, results)
        rows = budget(view, schematic, [line for line in LINES if line.name != "view"], results)
        (out / "lossbudget.rst").write_text(table_rst(rows))
        write_csv(out / "lossbudget.csv", results, LINES)
    except (BudgetError, OSError) as error:
        print(f"lossbudget: {error}", file=sys.stderr)
        return 2
    print(table_text(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
