#!/usr/bin/env python3
# ==============================================================================
#  timing_table.py    Datasheet timing tables from the Liberty views
# ==============================================================================

import argparse
import math
import os
import re
import sys
import textwrap

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB  = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")

# ------------------------------------------------------------------------------
#  Table settings
# ------------------------------------------------------------------------------

# Corner, oddrail library, kit library
CORNERS = (
    ("typ",  os.path.join(ROOT, "views", "lib", "oddrail_typ.lib"),
             os.path.join(KIT_LIB, "sg13g2_stdcell_typ_1p20V_25C.lib")),
    ("slow", os.path.join(ROOT, "views", "lib", "oddrail_slow.lib"),
             os.path.join(KIT_LIB, "sg13g2_stdcell_slow_1p08V_125C.lib")),
)

# Subject and columns (cell, library, kind) of each table, with every oddrail
# cell beside its kit peer
TABLES = (
    ("static cells", (
        ("hv_inv_x1",      "oddrail", "static"),
        ("sg13g2_inv_1",   "kit",     "static"),
        ("hv_nand2_x1",    "oddrail", "static"),
        ("sg13g2_nand2_1", "kit",     "static"),
        ("hv_xor2_x1",     "oddrail", "static"),
        ("sg13g2_xor2_1",  "kit",     "static"),
    )),
    ("SABL gates", (
        ("sabl_and2_x1",   "oddrail", "sabl"),
        ("sg13g2_and2_1",  "kit",     "static"),
        ("sabl_xor2_x1",   "oddrail", "sabl"),
        ("sg13g2_xor2_1",  "kit",     "static"),
    )),
)

CLOCK_PIN = "CLK"

# hv_xor2_x1 indexes slews from 289.5 ps at slow and loads from 14.3 fF at typ,
# and sabl_xor2_x1 ends its slews at 338.7 ps at typ, so 300 ps and 20 fF is a
# point inside every index at both corners.
SLEW_PS   = 300.0
LOAD_FF   = 20.0

# Row key, label, kinds that carry the row
ROWS = (
    ("rise_delay",      "Rise delay (ps)",                ("static", "sabl")),
    ("fall_delay",      "Fall delay (ps)",                ("static", "sabl")),
    ("late_delay",      "Late-input delay (ps)",          ("sabl",)),
    ("rise_transition", "Rise transition (ps)",           ("static", "sabl")),
    ("fall_transition", "Fall transition (ps)",           ("static", "sabl")),
    ("input_cap",       "Input capacitance (fF)",         ("static", "sabl")),
    ("clock_cap",       "CLK capacitance (fF)",           ("sabl",)),
    ("energy",          "Energy per operation (fJ)",      ("static", "sabl")),
    ("leakage",         "Leakage (pW)",                   ("static", "sabl")),
    ("area",            "Area (um2)",                     ("static", "sabl")),
)

# Labels of the rows that a SABL gate reads differently
CLOCKED_LABELS = {
    "rise_delay": "Rise delay or evaluation (ps)",
    "fall_delay": "Fall delay or release (ps)",
}

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

TIME_UNITS    = {"ps": 1.0, "ns": 1e3, "us": 1e6}
CAP_UNITS     = {"ff": 1.0, "pf": 1e3}
LEAKAGE_UNITS = {"pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9}
VOLTAGE_UNITS = {"mv": 1e-3, "v": 1.0}

DASH = "\u2013"


class LibertyError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Liberty reader
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>   (?: \s+ | \\\s*\n | /\*.*?\*/ | //[^\n]* )+ )
  | (?P<string>  "(?:[^"\\\n]|\\.)*" )
  | (?P<punct>   [(){}:;,] )
  | (?P<word>    [^\s(){}:;,"\\]+ )
""", re.VERBOSE | re.DOTALL)


class Group:

    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name() == name:
                return group
        return None

    def attribute(self, name):
        entry = self.attributes.get(name)
        return entry[0] if entry else None


def tokens(text, path):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: unreadable text {text[position:position + 20]!r}")
        kind = match.lastgroup
        raw = match.group()
        if kind == "string":
            yield kind, re.sub(r"\\\s*\n", "", raw[1:-1]), line
        elif kind != "space":
            yield kind, raw, line
        line += raw.count("\n")
        position = match.end()


def parse(text, path):
    stream = list(tokens(text, path))
    stream.append(("end", "", stream[-1][2] if stream else 1))
    position = 0

    def peek():
        return stream[position]

    def take(expected=None):
        nonlocal position
        kind, value, line = stream[position]
        if expected is not None and value != expected:
            shown = value if kind != "end" else "end of file"
            raise LibertyError(f"{path}:{line}: expected '{expected}', found '{shown}'")
        position += 1
        return kind, value, line

    def arguments():
        values = []
        take("(")
        while peek()[1] != ")" or peek()[0] == "string":
            kind, value, line = take()
            if kind == "end":
                raise LibertyError(f"{path}:{line}: unclosed '('")
            if kind == "punct" and value != ",":
                raise LibertyError(f"{path}:{line}: unexpected '{value}' in a list")
            if value != "," or kind == "string":
                values.append(value)
        take(")")
        return values

    def statements(group, closing):
        while True:
            kind, value, line = peek()
            if kind == "end":
                if closing:
                    raise LibertyError(f"{path}:{group.line}: group {group.kind} ({group.name()}) is never closed")
                return
            if kind == "punct" and value == "}" and closing:
                take()
                return
            if kind == "punct" and value == ";":
                take()
                continue
            if kind != "word":
                raise LibertyError(f"{path}:{line}: unexpected '{value}'")
            take()
            following = peek()[1] if peek()[0] == "punct" else None
            if following == ":":
                take()
                parts = []
                while peek()[0] != "end" and peek()[1] not in (";", "}") and peek()[2] == line:
                    part_kind, part, _ = take()
                    if part_kind == "punct":
                        raise LibertyError(f"{path}:{line}: unexpected '{part}' in attribute {value}")
                    parts.append(part)
                if not parts:
                    raise LibertyError(f"{path}:{line}: attribute {value} has no value")
                group.attributes[value] = (" ".join(parts), line)
            elif following == "(":
                args = arguments()
                if peek()[0] == "punct" and peek()[1] == "{":
                    take()
                    child = Group(value, args, line)
                    statements(child, True)
                    group.groups.append(child)
                else:
                    group.complex.setdefault(value, []).append((args, line))
            else:
                raise LibertyError(f"{path}:{line}: '{value}' is neither an attribute nor a group")

    top = Group("file", [], 1)
    statements(top, False)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: holds {len(libraries)} library groups, expected one")
    return libraries[0]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: garbled number '{text}'") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: garbled number '{text}'")
    return value


def numbers(text, where):
    return [number(item.strip(), where) for item in text.split(",")]


def unit(text, units, where):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", text)
    if not match or match.group(2).lower() not in units:
        raise LibertyError(f"{where}: unit '{text}' not understood")
    return number(match.group(1), where) * units[match.group(2).lower()]


# ------------------------------------------------------------------------------
#  Tables and interpolation
# ------------------------------------------------------------------------------

def locate(index, x, where, label):
    if not index[0] <= x <= index[-1]:
        raise LibertyError(f"{where}: {x:g} lies outside {label}, which runs from {index[0]:g} to "
                           f"{index[-1]:g} in library units, and the table is not extrapolated")
    if len(index) == 1:
        return 0, 0, 0.0
    for k in range(len(index) - 1):
        if x <= index[k + 1]:
            return k, k + 1, (x - index[k]) / (index[k + 1] - index[k])


class Table:

    def __init__(self, library, group, where):
        self.where = where
        template_name = group.name() or "scalar"
        rows = [numbers(text, where) for text in self.values(group, where)]

        if template_name == "scalar":
            self.variables = ()
            if len(rows) != 1 or len(rows[0]) != 1:
                raise LibertyError(f"{where}: a scalar table must hold one value")
            self.grid = rows
            self.indices = ()
            return

        template = library.templates.get(template_name)
        if template is None:
            raise LibertyError(f"{where}: template {template_name} is not defined")
        self.variables = []
        self.indices = []
        for k in (1, 2):
            variable = template.attribute(f"variable_{k}")
            if variable is None:
                break
            if variable in SLEW_VARIABLES:
                self.variables.append("slew")
            elif variable in LOAD_VARIABLES:
                self.variables.append("load")
            else:
                raise LibertyError(f"{where}: variable_{k} {variable} of template {template_name} is not a slew or a load")
            source = group if f"index_{k}" in group.complex else template
            if f"index_{k}" not in source.complex:
                raise LibertyError(f"{where}: no index_{k}")
            index = numbers(source.complex[f"index_{k}"][-1][0][0], f"{where}, index_{k}")
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{where}: index_{k} does not increase")
            self.indices.append(index)
        if not self.indices:
            raise LibertyError(f"{where}: template {template_name} has no variable_1")

        if len(self.indices) == 1:
            rows = [[value] for row in rows for value in row]
            self.indices.append([0.0])
            self.variables.append(None)
        shape = (len(self.indices[0]), len(self.indices[1]))
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            raise LibertyError(f"{where}: values are not {shape[0]} by {shape[1]}")
        self.grid = rows

    @staticmethod
    def values(group, where):
        if "values" not in group.complex:
            raise LibertyError(f"{where}: no values")
        return group.complex["values"][-1][0]

    def at(self, slew, load):
        if not self.variables:
            return self.grid[0][0]
        point = {"slew": slew, "load": load, None: 0.0}
        spans = []
        for k, (variable, index) in enumerate(zip(self.variables, self.indices)):
            label = f"index_{k + 1}" + (f" ({variable})" if variable else "")
            spans.append(locate(index, point[variable], self.where, label))
        (i0, i1, u), (j0, j1, v) = spans
        grid = self.grid
        return ((1 - u) * (1 - v) * grid[i0][j0] + u * (1 - v) * grid[i1][j0]
                + (1 - u) * v * grid[i0][j1] + u * v * grid[i1][j1])


# ------------------------------------------------------------------------------
#  Library
# ------------------------------------------------------------------------------

class Library:

    def __init__(self, path):
        self.path = path
        self.file = os.path.basename(path)
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except OSError as error:
            raise LibertyError(f"{path}: cannot be read ({error.strerror})") from None
        self.root = parse(text, path)
        self.name = self.root.name()
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for group in self.root.children(kind):
                self.templates[group.name()] = group

        # Units, converted to ps, fF, pW and V
        where = f"{path}: library {self.name}"
        self.time_ps = unit(self.required(self.root, "time_unit", where), TIME_UNITS, where)
        if "capacitive_load_unit" not in self.root.complex:
            raise LibertyError(f"{where}: no capacitive_load_unit")
        cap_args = self.root.complex["capacitive_load_unit"][-1][0]
        if len(cap_args) != 2:
            raise LibertyError(f"{where}: capacitive_load_unit needs a value and a unit")
        self.cap_ff = unit(" ".join(cap_args), CAP_UNITS, where)
        self.leakage_pw = unit(self.required(self.root, "leakage_power_unit", where), LEAKAGE_UNITS, where)
        self.voltage_v = unit(self.required(self.root, "voltage_unit", where), VOLTAGE_UNITS, where)
        self.energy_fj = self.cap_ff * self.voltage_v ** 2
        self.voltage = number(self.required(self.root, "nom_voltage", where), f"{where}, nom_voltage") * self.voltage_v
        self.temperature = number(self.required(self.root, "nom_temperature", where), f"{where}, nom_temperature")

    @staticmethod
    def required(group, name, where):
        value = group.attribute(name)
        if value is None:
            raise LibertyError(f"{where}: no {name}")
        return value

    def cell(self, name):
        group = self.root.child("cell", name)
        if group is None:
            raise LibertyError(f"{self.path}: cell {name} is not in library {self.name}")
        return group


# ------------------------------------------------------------------------------
#  Cell figures
# ------------------------------------------------------------------------------

def largest(candidates, where, what):
    candidates = list(candidates)
    if not candidates:
        raise LibertyError(f"{where}: no {what}")
    return max(candidates)


def mean(values, where, what):
    values = list(values)
    if not values:
        raise LibertyError(f"{where}: no {what}")
    return sum(values) / len(values)


class CellFigures:

    def __init__(self, library, name, kind, slew_ps, load_ff):
        self.library = library
        self.cell = library.cell(name)
        self.kind = kind
        self.where = f"{library.path}: cell {name}"
        self.slew = slew_ps / library.time_ps
        self.load = load_ff / library.cap_ff

        pins = self.cell.children("pin")
        self.inputs = [pin for pin in pins if pin.attribute("direction") == "input"]
        self.outputs = [pin for pin in pins if pin.attribute("direction") == "output"]
        if not self.inputs:
            raise LibertyError(f"{self.where}: no input pin")
        if not self.outputs:
            raise LibertyError(f"{self.where}: no output pin")
        if kind == "sabl" and not any(pin.name() == CLOCK_PIN for pin in self.inputs):
            raise LibertyError(f"{self.where}: no input pin {CLOCK_PIN}")

    def table(self, group, where):
        return Table(self.library, group, where).at(self.slew, self.load)

    # Every (output pin, timing group, place) of the cell
    def arcs(self, clock=None):
        for output in self.outputs:
            for timing in output.children("timing"):
                related = timing.attribute("related_pin") or ""
                if clock is True and related != CLOCK_PIN or clock is False and related == CLOCK_PIN:
                    continue
                condition = timing.attribute("when")
                place = f"{self.where}, pin {output.name()}, timing from {related or '?'}"
                if condition:
                    place += f" when {condition}"
                yield output, timing, place

    def worst(self, table_kind, clock=None):
        candidates = []
        for _, timing, place in self.arcs(clock):
            for group in timing.children(table_kind):
                candidates.append(self.table(group, f"{place}, {table_kind}"))
        scope = {True: f"arc from {CLOCK_PIN} with ", False: "data-pin arc with ", None: "arc with "}[clock]
        return largest(candidates, self.where, scope + table_kind) * self.library.time_ps

    def capacitance(self, pins, what):
        values = []
        for pin in pins:
            text = pin.attribute("capacitance")
            if text is None:
                raise LibertyError(f"{self.where}, pin {pin.name()}: no capacitance")
            values.append(number(text, f"{self.where}, pin {pin.name()}, capacitance"))
        return largest(values, self.where, what) * self.library.cap_ff

    def power(self, group, place):
        figures = {}
        for kind in ("rise_power", "fall_power"):
            tables = group.children(kind)
            if not tables:
                raise LibertyError(f"{place}: no {kind}")
            figures[kind] = self.table(tables[0], f"{place}, {kind}")
        return figures["rise_power"], figures["fall_power"]

    # Static cells: mean over arcs of the energy of one output transition. An
    # arc with `when` groups takes their mean and ignores its unconditional
    # group, because the kit's unconditional group copies a single state (the
    # costliest one in sg13g2_xor2_1).
    # SABL gates: one evaluation and precharge on CLK, the larger output.
    def energy(self):
        per_arc = {}
        for output in self.outputs:
            for group in output.children("internal_power"):
                related = group.attribute("related_pin") or ""
                condition = group.attribute("when")
                place = f"{self.where}, pin {output.name()}, internal_power from {related or '?'}"
                if condition:
                    place += f" when {condition}"
                rise, fall = self.power(group, place)
                per_arc.setdefault((output.name(), related), []).append((condition, rise, fall))

        if self.kind == "sabl":
            cycles = [rise + fall for (_, related), entries in per_arc.items() if related == CLOCK_PIN
                      for _, rise, fall in entries]
            return largest(cycles, self.where, f"internal_power from {CLOCK_PIN}") * self.library.energy_fj

        transitions = []
        for entries in per_arc.values():
            states = [entry for entry in entries if entry[0]] or entries
            transitions.append(sum((rise + fall) / 2 for _, rise, fall in states) / len(states))
        return mean(transitions, self.where, "internal_power") * self.library.energy_fj

    def scalar(self, name, factor):
        return number(Library.required(self.cell, name, self.where), f"{self.where}, {name}") * factor

    def figures(self):
        sabl = self.kind == "sabl"
        data_pins = [pin for pin in self.inputs if pin.name() != CLOCK_PIN]
        clock_pins = [pin for pin in self.inputs if pin.name() == CLOCK_PIN]
        figures = {
            "rise_delay":      self.worst("cell_rise", True if sabl else None),
            "fall_delay":      self.worst("cell_fall", True if sabl else None),
            "rise_transition": self.worst("rise_transition"),
            "fall_transition": self.worst("fall_transition"),
            "input_cap":       self.capacitance(data_pins, "data input pin"),
            "energy":          self.energy(),
            "leakage":         self.scalar("cell_leakage_power", self.library.leakage_pw),
            "area":            self.scalar("area", 1.0),
        }
        if sabl:
            figures["late_delay"] = self.worst("cell_rise", False)
            figures["clock_cap"] = self.capacitance(clock_pins, "clock pin")
        return figures


# ------------------------------------------------------------------------------
#  Fragment
# ------------------------------------------------------------------------------

# Three significant digits without an exponent
def figure(value):
    rounded = float(f"{value:.3g}")
    if rounded == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(rounded))))
    return f"{rounded:.{digits}f}"


def table_lines(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return [rule, line(rows[0]), rule] + [line(row) for row in rows[1:]] + [rule]


def columns():
    seen = {}
    for _, table_columns in TABLES:
        for name, library, kind in table_columns:
            seen.setdefault(name, (library, kind))
    return [(name, library, kind) for name, (library, kind) in seen.items()]


# A row that no column of the table carries is left out
def corner_table(table_columns, figures_by_column):
    clocked = any(kind == "sabl" for _, _, kind in table_columns)
    rows = [["Figure"] + [name for name, _, _ in table_columns]]
    for key, label, kinds in ROWS:
        if not any(kind in kinds for _, _, kind in table_columns):
            continue
        row = [CLOCKED_LABELS.get(key, label) if clocked else label]
        for name, _, kind in table_columns:
            row.append(figure(figures_by_column[name][key]) if kind in kinds else DASH)
        rows.append(row)
    return table_lines(rows)


def shown_path(path):
    path = os.path.abspath(path)
    for base, name in ((ROOT, ""), (os.path.abspath(PDK_ROOT), "$PDK_ROOT/")):
        relative = os.path.relpath(path, base)
        if not relative.startswith(".."):
            return name + relative
    return path


def volts(value):
    text = f"{value:g}"
    return (text if "." in text else text + ".0") + " V"


def listed(names):
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


def fragment(run, corners, slew_ps, load_ff):
    read = [shown_path(path) for _, oddrail, kit, _ in corners for path in (oddrail.path, kit.path)]
    lines = [".. Generated by scripts/timing_table.py from the Liberty files",
             *[f"   {path}" for path in read],
             "   Changes belong in the script or the Liberty files, because the next run",
             "   overwrites this file.",
             ""]

    kit_names = listed([name for name, library, _ in columns() if library == "kit"])
    static_names = listed([name for name, library, kind in columns() if library == "oddrail" and kind == "static"]
                          + ["the kit's cells"])
    typ_kit = corners[0][2]
    lines += wrap(
        f"The timing, energy and leakage figures of the cells are read from the "
        f"Liberty views written by {run}. They are set beside those of the kit's own "
        f"{kit_names}. Every figure is interpolated in its table at an input slew of "
        f"{slew_ps:g} ps (20 to 80 percent) and an output load of {load_ff:g} fF. The "
        f"tables are not extrapolated, so this point was chosen inside the index of "
        f"every table read. The kit's cells are {volts(typ_kit.voltage)} core cells, "
        f"and each pair of columns therefore compares a thick-oxide cell at its own "
        f"supply with a thin-oxide cell at {volts(typ_kit.voltage)}, not two ways of "
        f"building the same circuit.")
    lines.append("")

    lines += wrap(
        f"For {static_names} the delay and transition rows give the "
        f"largest value over their input arcs, conditional arcs included. For the SABL "
        f"gates the rise delay is the evaluation (CLK rising to Y or Y_N rising) and the "
        f"fall delay is the release (CLK falling to the output falling), each the larger "
        f"of Y and Y_N. The late-input delay is the largest data-pin arc, which applies "
        f"when one of A, A_N, B or B_N rises after CLK. Transitions run from 20 to "
        f"80 percent and are the largest over every arc of the cell. The input "
        f"capacitance is that of the largest data input, which for a SABL gate is "
        f"measured with CLK low while the pair swaps rails, and a SABL input draws "
        f"more in legal use (design review, case 8.12). The CLK pin of the SABL "
        f"gates has its own row.")
    lines.append("")

    lines += wrap(
        "The energy row gives internal energy, without the energy that charges the "
        "load, which must be added for the load at hand. For a static cell it is "
        "(rise_power + fall_power) / 2 averaged over the input arcs and their states, "
        "which is the energy of one output transition. For a SABL gate it is "
        "rise_power + fall_power of the arc from CLK, the larger of Y and Y_N, which is "
        "one evaluation and precharge. A SABL gate spends this energy in every clock "
        "cycle whatever its data, while a static cell spends its figure only when its "
        "output switches. Leakage is the cell_leakage_power of the library.")

    for corner_name, oddrail, kit, figures_by_column in corners:
        for number, (subject, table_columns) in enumerate(TABLES):
            lines.append("")
            if number == 0:
                lines += wrap(
                    f"The following table gives the figures of the {subject} at the {corner_name} corner, "
                    f"read from {oddrail.file} ({volts(oddrail.voltage)}, "
                    f"{oddrail.temperature:g} C) and the kit's {kit.file} "
                    f"({volts(kit.voltage)}, {kit.temperature:g} C).")
            else:
                lines += wrap(
                    f"The following table gives the figures of the {subject} and their kit "
                    f"peers at the {corner_name} corner, read from the same two files.")
            lines.append("")
            lines += corner_table(table_columns, figures_by_column)
    return "\n".join(lines) + "\n"


def wrap(text, width=79):
    return textwrap.wrap(text, width, break_long_words=False, break_on_hyphens=False)


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def build(run, libraries, slew_ps, load_ff):
    corners = []
    for corner_name, oddrail_path, kit_path in libraries:
        oddrail = Library(oddrail_path)
        kit = Library(kit_path)
        figures_by_column = {}
        for name, source, kind in columns():
            library = oddrail if source == "oddrail" else kit
            figures_by_column[name] = CellFigures(library, name, kind, slew_ps, load_ff).figures()
        corners.append((corner_name, oddrail, kit, figures_by_column))
    return fragment(run, corners, slew_ps, load_ff)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's timing tables from the Liberty views.")
    parser.add_argument("--run", required=True, help="run that produced the Liberty views, printed into the text")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "timing.rst"))
    parser.add_argument("--typ", default=CORNERS[0][1], help="oddrail Liberty file, typ corner")
    parser.add_argument("--slow", default=CORNERS[1][1], help="oddrail Liberty file, slow corner")
    parser.add_argument("--kit-typ", default=CORNERS[0][2], help="kit Liberty file, typ corner")
    parser.add_argument("--kit-slow", default=CORNERS[1][2], help="kit Liberty file, slow corner")
    parser.add_argument("--slew", type=float, default=SLEW_PS, help="input slew in ps")
    parser.add_argument("--load", type=float, default=LOAD_FF, help="output load in fF")
    options = parser.parse_args(argv)

    if not options.run.strip():
        sys.exit("timing_table.py: --run must name the run")
    libraries = (("typ", options.typ, options.kit_typ), ("slow", options.slow, options.kit_slow))
    try:
        text = build(options.run.strip(), libraries, options.slew, options.load)
    except LibertyError as error:
        sys.exit(f"timing_table.py: {error}")

    # The file is opened only once every figure is known, so a run that fails
    # on a Liberty file leaves the previous fragment in place
    try:
        with open(options.out, "w", encoding="utf-8") as handle:
            handle.write(text)
    except OSError as error:
        sys.exit(f"timing_table.py: {options.out}: cannot be written ({error.strerror})")
    print(f"timing_table.py: wrote {options.out}")


if __name__ == "__main__":
    main()
