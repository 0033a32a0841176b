# ------------------------------------------------------------------------------
# netlist.py    statements, subcircuits and numbers of SPICE netlists
# ------------------------------------------------------------------------------

# A line whose first character other than a blank is '+' continues the last
# statement, also across comment and blank lines in between, which ngspice
# drops the same way. A statement keeps its physical lines, so that a deck can
# be written back line for line.

import re
from dataclasses import dataclass
from functools import cached_property

SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?([a-z]*)",
                    re.IGNORECASE)


class NetlistError(Exception):
    def __init__(self, message, number=None):
        super().__init__(message)
        self.number = number


def net_of(node):
    """The net of a node, which signoff extract names NET__piece."""
    return node.split("__", 1)[0]


def number(text, units=False):
    """Value of a SPICE number with its scale (2e-15, 0.38p, 4.7k, 1meg).
    Letters after the scale, a unit as in 10pF, are taken only with units."""
    found = NUMBER.fullmatch(text)
    if found is None or (found.group(3) and not units):
        raise ValueError(text)
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)

# ------------------------------------------------------------------------------
# Statements
# ------------------------------------------------------------------------------

@dataclass
class Statement:
    number: int
    lines: list

    @cached_property
    def words(self):
        words = self.lines[0].split()
        for line in self.lines[1:]:
            text = line.lstrip()
            if text.startswith("+"):
                words += text[1:].split()
        return words

    @property
    def comment(self):
        return not self.words or self.words[0].startswith("*")

    @property
    def keyword(self):
        """The dot command in lower case, or an empty string."""
        return self.words[0].lower() if self.words and self.words[0].startswith(".") else ""

    @property
    def kind(self):
        """The element letter in lower case."""
        return self.words[0][0].lower() if self.words else ""


def statements(lines, first=1, comments=False):
    """Statements of the lines, numbered from first; comment and blank lines
    are statements of their own only with comments."""
    found = []
    last = None
    for line_number, line in enumerate(lines, first):
        text = line.lstrip()
        if text.startswith("+"):
            if last is None:
                raise NetlistError("continuation without a statement", line_number)
            for between in found[last + 1:]:
                found[last].lines += between.lines
            del found[last + 1:]
            found[last].lines.append(line)
            continue
        found.append(Statement(line_number, [line]))
        if text and not text.startswith("*"):
            last = len(found) - 1
    return found if comments else [statement for statement in found if not statement.comment]


def instance_target(words):
    """Index of the subcircuit or model name in the words of an X statement, or None."""
    if not words or words[0][0] not in "xX":
        return None
    names = [index for index, word in enumerate(words) if "=" not in word]
    if len(names) < 2:
        return None
    return names[-1]

# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

@dataclass
class Subcircuit:
    name: str
    ports: list
    # from the .subckt statement to the .ends statement
    statements: list

    @property
    def body(self):
        return self.statements[1:-1]


def subcircuits(statements):
    """Lower-case name -> Subcircuit of each .subckt; they may not nest."""
    found = {}
    current = None
    for statement in statements:
        if statement.keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt inside .subckt {current.name}", statement.number)
            words = statement.words
            if len(words) < 2:
                raise NetlistError(".subckt without a name", statement.number)
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports, [statement])
        elif statement.keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a .subckt", statement.number)
            current.statements.append(statement)
            found[current.name] = current
            current = None
        elif current is not None:
            current.statements.append(statement)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return found
