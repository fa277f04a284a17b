# ==============================================================================
#  libpairs.py    Liberty input capacitance mismatch of pin pairs
# ==============================================================================

import argparse
import os
import re
import sys

DEFAULT_LIB = "views/lib/oddrail_{corner}.lib"

TOKEN = re.compile(r'''
      (?P<space>   \s+ | \\[ \t]*\r?\n )
    | (?P<comment> /\*.*?\*/ | //[^\n]* )
    | (?P<string>  "(?:[^"\\\n]|\\.)*" )
    | (?P<punct>   [(){}:;,] )
    | (?P<word>    [^\s(){}:;,"]+ )
''', re.VERBOSE | re.DOTALL)


def fail(message):
    sys.exit(f"libpairs.py: {message}")


# ------------------------------------------------------------------------------
#  Liberty reading
# ------------------------------------------------------------------------------

class Group:

    def __init__(self, kind, names, line):
        self.kind       = kind
        self.names      = names
        self.line       = line
        self.attributes = {}
        self.groups     = []


def tokens(path, text):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            fail(f"{path}:{line}: unreadable text {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            value = match.group()
            if kind == "string":
                value = value[1:-1]
            found.append((kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Parser:

    def __init__(self, path, text):
        self.path     = path
        self.tokens   = tokens(path, text)
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def at(self, symbol):
        kind, value, line = self.peek()
        return kind == "punct" and value == symbol

    def take(self, expected=None):
        kind, value, line = self.peek()
        if kind == "end":
            fail(f"{self.path}:{line}: the file ends inside a statement; it looks cut short")
        if expected is not None and (kind, value) != ("punct", expected):
            fail(f"{self.path}:{line}: expected '{expected}', found '{value}'")
        self.position += 1
        return kind, value, line

    def arguments(self):
        self.take("(")
        values = []
        while not self.at(")"):
            kind, value, line = self.take()
            if kind == "punct" and value != ",":
                fail(f"{self.path}:{line}: unexpected '{value}' in a list of values")
            if value != ",":
                values.append(value)
        self.take(")")
        return values

    def statement(self, parent):
        kind, name, line = self.take()
        if kind != "word":
            fail(f"{self.path}:{line}: expected a name, found '{name}'")

        if self.at(":"):
            self.take(":")
            values = []
            while not self.at(";"):
                value_kind, value, value_line = self.take()
                if value_kind == "punct":
                    fail(f"{self.path}:{value_line}: attribute {name} has an unexpected '{value}'")
                values.append(value)
            self.take(";")
            if not values:
                fail(f"{self.path}:{line}: attribute {name} has no value")
            parent.attributes.setdefault(name, []).append((" ".join(values), line))
            return

        if not self.at("("):
            fail(f"{self.path}:{line}: '{name}' is followed by neither ':' nor '('")
        values = self.arguments()
        if self.at(";"):
            self.take(";")
            parent.attributes.setdefault(name, []).append((" ".join(values), line))
            return

        self.take("{")
        group = Group(name, values, line)
        while not self.at("}"):
            if self.peek()[0] == "end":
                fail(f"{self.path}: group {name} of line {line} has no closing brace; the file looks cut short")
            self.statement(group)
        self.take("}")
        parent.groups.append(group)


def read_library(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{path}: can't read the Liberty: {error}")

    parser = Parser(path, text)
    top = Group("file", [], 1)
    while parser.peek()[0] != "end":
        parser.statement(top)
    libraries = [group for group in top.groups if group.kind == "library"]
    if len(libraries) != 1 or top.attributes or len(top.groups) != 1:
        fail(f"{path}: not a Liberty file holding one library group")
    return libraries[0]


# ------------------------------------------------------------------------------
#  Pin capacitance
# ------------------------------------------------------------------------------

def find_cell(path, library, name):
    cells = [group for group in library.groups if group.kind == "cell" and name in group.names]
    if not cells:
        fail(f"{path}: no cell {name}")
    if len(cells) > 1:
        fail(f"{path}: cell {name} is defined {len(cells)} times")
    return cells[0]


# char/liberty.tcl writes capacitance as the larger of rise_capacitance and
# fall_capacitance. The largest of the three is taken anyway, so that a file
# from another writer is judged on its heavier edge.
def pin_capacitance(path, cell, name):
    pins = [group for group in cell.groups if group.kind == "pin" and name in group.names]
    if not pins:
        fail(f"{path}: cell {cell.names[0]} has no pin {name}")
    if len(pins) > 1:
        fail(f"{path}: pin {name} of cell {cell.names[0]} is defined {len(pins)} times")
    pin = pins[0]

    if "capacitance" not in pin.attributes:
        fail(f"{path}:{pin.line}: pin {name} of cell {cell.names[0]} has no capacitance")
    values = []
    for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if attribute not in pin.attributes:
            continue
        entries = pin.attributes[attribute]
        text, line = entries[0]
        if len(entries) > 1:
            fail(f"{path}:{entries[1][1]}: pin {name} of cell {cell.names[0]} has {attribute} twice")
        try:
            value = float(text)
        except ValueError:
            fail(f"{path}:{line}: {attribute} of pin {name} of cell {cell.names[0]} is unreadable ({text})")
        if value <= 0:
            fail(f"{path}:{line}: {attribute} of pin {name} of cell {cell.names[0]} is not positive ({text})")
        values.append(value)
    return max(values)


def figure_name(pin):
    return re.sub(r"[^0-9a-z]", "_", pin.lower())


def main():
    parser = argparse.ArgumentParser(description="Liberty input capacitance mismatch of pin pairs.")
    parser.add_argument("--lib", default=DEFAULT_LIB)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("X", "X_N"))
    args = parser.parse_args()

    path = args.lib
    if "{corner}" in path:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            fail(f"--lib {path} names a corner, and SIGNOFF_CORNER is not set")
        path = path.replace("{corner}", corner)
    if not os.path.isfile(path):
        fail(f"{path}: no such Liberty file")

    seen = {}
    for first, second in args.pair:
        if first == second:
            fail(f"the pair {first} {second} names one pin twice")
        figure = figure_name(first)
        if figure in seen:
            fail(f"--pair {seen[figure]} and --pair {first} would both print as {figure}")
        seen[figure] = first

    library = read_library(path)
    cell = find_cell(path, library, args.cell)

    mismatches = []
    for first, second in args.pair:
        first_load = pin_capacitance(path, cell, first)
        second_load = pin_capacitance(path, cell, second)
        mismatch = abs(first_load - second_load) / max(first_load, second_load) * 100
        mismatches.append((first, mismatch))

    for first, mismatch in mismatches:
        print(f"pin_pair_pct_{figure_name(first)} = {mismatch:.4f}")
    print(f"pin_pair_pct = {max(mismatch for first, mismatch in mismatches):.4f}")


if __name__ == "__main__":
    main()
