# ------------------------------------------------------------------------------
# template.py    CACE testbench templates made from the benches
# ------------------------------------------------------------------------------

# A template is its bench with three changes, so that signoff and CACE run
# the same testbench: the literal .param defaults become CACE conditions that
# keep them as defaults, the corner and the netlist of the core are included
# ahead of them, and the figures are written to the result file that CACE
# reads before the control block ends.

import argparse
import re
import sys
from pathlib import Path


class TemplateError(Exception):
    pass


CODE_START      = re.compile(r'^C \{code_shown\.sym\} .*\{name=\S+ .*value="$')
CODE_END        = '"}'
SYMBOL          = re.compile(r"^C \{([^/{}]+\.sym)\}")
LITERAL         = re.compile(r"^([A-Za-z_]\w*)=([-+]?[0-9.]+(?:[eE][-+]?\d+)?[a-zA-Z]*)$")
NAME            = re.compile(r"^[A-Za-z_]\w*$")
RESULT_FILE     = "CACE{simpath}/CACE{filename}_CACE{N}.data"
DEFAULT_CORNERS = "build/cace/corners"

# corner: one condition names the models, VDD and temperature of a corner
# supply: the models of a corner, with VDD and temperature as conditions
HEADERS = {
    "corner": [".include CACE{root}/{corners}/CACE{corner}.spice",
               ".include CACE{DUT_path}"],
    "supply": [".include CACE{root}/{corners}/CACE{corner}_models.spice",
               ".temp CACE{temperature}",
               ".param vdd=CACE{vdd}",
               ".include CACE{DUT_path}"],
}


def escape(text):
    return text.replace("{", "\\{").replace("}", "\\}")

# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def code_block(lines, bench):
    starts = [index for index, line in enumerate(lines) if CODE_START.match(line)]
    if len(starts) != 1:
        raise TemplateError(f"{bench}: {len(starts)} code blocks, expected one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end] == CODE_END:
            return start, end
    raise TemplateError(f"{bench}: the code block does not end")


def param_line(line):
    """The line with each literal default made a CACE condition, or None."""
    words = line.split()
    if words[:1] != [".param"] or len(words) < 2:
        return None
    literals = [LITERAL.match(word) for word in words[1:]]
    if not all(literals):
        return None
    conditions = [f"{match[1]}=CACE{{{match[1]}={match[2]}}}" for match in literals]
    return escape(" ".join([".param"] + conditions))


def result_lines(block, scalars, curve):
    text = " ".join(block)
    for name in scalars + ([curve] if curve else []):
        if not NAME.match(name) or not re.search(rf"\b{name}\b", text):
            raise TemplateError(f"figure {name!r} is not made in the control block")
    if curve:
        return ["unset wr_vecnames", escape(f"wrdata {RESULT_FILE} {curve}")]
    if not scalars:
        raise TemplateError("no figure to write")
    values = " ".join(f"$&{name}" for name in scalars)
    return [escape(f"echo {values} > {RESULT_FILE}")]


def command(bench, scalars, curve, header, corners):
    words = ["python3 -m hokvane.cace.template", Path(bench).as_posix()]
    if scalars:
        words.append("--write " + ",".join(scalars))
    if curve:
        words.append(f"--curve {curve}")
    if header != "corner":
        words.append(f"--header {header}")
    if corners != DEFAULT_CORNERS:
        words.append(f"--corners {corners}")
    return " ".join(words)


def make(text, bench, scalars=(), curve=None, header="corner", corners=DEFAULT_CORNERS):
    bench = Path(bench)
    lines = text.splitlines()
    start, end = code_block(lines, bench)
    block = lines[start + 1:end]

    params = [index for index, line in enumerate(block) if param_line(line)]
    if not params:
        raise TemplateError(f"{bench}: no .param line of literal defaults")
    endc = [index for index, line in enumerate(block) if line.strip() == ".endc"]
    if len(endc) != 1:
        raise TemplateError(f"{bench}: {len(endc)} .endc lines, expected one")
    try:
        written = result_lines(block, list(scalars), curve)
    except TemplateError as error:
        raise TemplateError(f"{bench}: {error}") from None

    # control block
    inserted = [escape(line.replace("{corners}", corners)) for line in HEADERS[header]]
    new_block = []
    for index, line in enumerate(block):
        if index == params[0]:
            new_block += inserted
        if index == endc[0]:
            new_block += written
        new_block.append(param_line(line) if index in params else line)

    # symbols of the bench folder, which CACE's xschem does not search
    out = []
    for line in lines[:start]:
        match = SYMBOL.match(line)
        if match and (bench.parent / match[1]).is_file():
            line = line.replace(f"C {{{match[1]}}}",
                                f"C {{CACE\\{{root\\}}/{bench.parent.as_posix()}/{match[1]}}}", 1)
        out.append(line)
    out.append(lines[start])
    out += new_block
    out += lines[end:]

    # generated note after the title
    titles = [index for index, line in enumerate(out) if line.startswith("T {")]
    if not titles:
        raise TemplateError(f"{bench}: the testbench has no title text")
    note = (f"T {{Generated by {command(bench, scalars, curve, header, corners)}; "
            f"do not edit.}} -400 -760 0 0 0.3 0.3 {{}}")
    out.insert(titles[0] + 1, note)
    return "\n".join(out) + "\n"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hokvane.cace.template",
                                     description="CACE template of an xschem testbench")
    parser.add_argument("bench", help="testbench, relative to the project's root")
    parser.add_argument("--out", required=True, help="template to write")
    parser.add_argument("--write", default="", help="scalar figures for the result file, with commas")
    parser.add_argument("--curve", help="one vector for the result file, after its scale")
    parser.add_argument("--header", choices=sorted(HEADERS), default="corner")
    parser.add_argument("--corners", default=DEFAULT_CORNERS,
                        help="folder of the corner files, relative to the project's root")
    args = parser.parse_args(argv)

    scalars = [name for name in args.write.split(",") if name]
    try:
        text = Path(args.bench).read_text()
        template = make(text, args.bench, scalars, args.curve, args.header, args.corners)
    except (TemplateError, OSError) as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(template)
    return 0


if __name__ == "__main__":
    sys.exit(main())
