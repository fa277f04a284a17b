# ==============================================================================
#  check.py    Hand deck against the typ Liberty for hv_inv_x1
# ==============================================================================

"""The hand-written deck inv_delay.sp is simulated on the extracted hv_inv_x1
at one grid point of the typ tables, and its two delays are compared with
the Liberty values at that point, which are read here without the
characteriser's own code. Its cycle energy less C_load * VDD^2 is compared
with rise_power + fall_power, and a second run at twice the load must raise
the cycle energy by C_load * VDD^2.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT    = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK    = os.path.join(os.path.dirname(os.path.abspath(__file__)), "inv_delay.sp")
LIBERTY = os.path.join("views", "lib", "oddrail_typ.lib")
NETLIST = os.path.join("build", "extracted", "hv_inv_x1.spice")
KIT     = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
OSDI    = os.path.join(KIT, "osdi")
MODELS  = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

CELL   = "hv_inv_x1"
INPUT  = "A"
OUTPUT = "Y"
SUPPLY = 3.3

DELAY_FRACTION  = 0.05
DELAY_FLOOR     = 0.002
ENERGY_FRACTION = 0.10
LOAD_FRACTION   = 0.05
GRID_MATCH      = 1e-3

DECK_FIGURES = ["cell_rise", "cell_fall", "energy_cycle", "energy_cycle_double"]

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_VALUE = re.compile(rf"^({NUMBER})(meg|[fpnumkgt])?$", re.IGNORECASE)

# ngspice reports a failed measure or a missing model and still exits 0
LOG_ERROR = re.compile(r"error|fatal|failed|out of interval|no such vector|"
                       r"could not find|unknown model|can't find", re.IGNORECASE)


class CheckError(Exception):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: '{text}' is not a finite number")
    return value


def parse_spice_value(text, where):
    match = SPICE_VALUE.match(text.strip())
    if not match:
        raise CheckError(f"{where}: '{text}' is not a SPICE value")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


# ------------------------------------------------------------------------------
#  Liberty reader
# ------------------------------------------------------------------------------

class Group:

    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|(?:[^\s(){}:;,"/]|/(?!\*))+', re.DOTALL)
PUNCTUATION = set("(){}:;,")


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CheckError(f"{path}:{line}: can't read the Liberty from '{text[position:position + 20]}'")
        token = match.group(0)
        if token.startswith('"'):
            tokens.append(("string", token[1:-1].replace("\\\n", ""), line))
        elif token in PUNCTUATION:
            tokens.append((token, token, line))
        elif not token.isspace() and not token.startswith("/*") and token != "\\\n":
            tokens.append(("word", token, line))
        line += token.count("\n")
        position = match.end()
    return tokens


def read_liberty(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: can't read the Liberty: {error}") from None

    tokens = tokenize(text, path)
    position = 0

    def expect(kind):
        nonlocal position
        if position >= len(tokens):
            raise CheckError(f"{path}: the Liberty ends early, '{kind}' was expected")
        token = tokens[position]
        if token[0] != kind:
            raise CheckError(f"{path}:{token[2]}: '{kind}' was expected, not '{token[1]}'")
        position += 1
        return token

    def value_tokens(closing):
        nonlocal position
        values = []
        while position < len(tokens) and tokens[position][0] in ("word", "string"):
            values.append(tokens[position][1])
            position += 1
            if position < len(tokens) and tokens[position][0] == ",":
                position += 1
        if position >= len(tokens) or tokens[position][0] != closing:
            expect(closing)
        return values

    def statement(parent):
        nonlocal position
        name = expect("word")
        if position >= len(tokens):
            raise CheckError(f"{path}: the Liberty ends after '{name[1]}'")
        kind = tokens[position][0]
        if kind == ":":
            position += 1
            values = value_tokens(";")
            expect(";")
            if not values:
                raise CheckError(f"{path}:{name[2]}: attribute {name[1]} has no value")
            parent.simple[name[1]] = " ".join(values)
            return
        if kind != "(":
            raise CheckError(f"{path}:{name[2]}: '{name[1]}' is followed by '{tokens[position][1]}'")
        position += 1
        args = value_tokens(")")
        expect(")")
        if position < len(tokens) and tokens[position][0] == "{":
            position += 1
            group = Group(name[1], args, name[2])
            while position < len(tokens) and tokens[position][0] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            expect(";")
            parent.complex[name[1]] = args

    top = Group("file", [], 1)
    while position < len(tokens):
        statement(top)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise CheckError(f"{path}: {len(libraries)} library groups, not one")
    return libraries[0]


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

class Table:

    def __init__(self, path, item, slews, loads, values):
        self.path = path
        self.item = item
        self.slews = slews
        self.loads = loads
        self.values = values

    def at(self, slew, load):
        row = grid_position(self.slews, slew, f"{self.path}: {self.item} index_1", "slew", "ns")
        column = grid_position(self.loads, load, f"{self.path}: {self.item} index_2", "load", "pF")
        return self.values[row][column]


def grid_position(index, value, where, what, unit):
    matches = [i for i, point in enumerate(index)
               if abs(point - value) <= GRID_MATCH * max(abs(point), abs(value))]
    if len(matches) != 1:
        raise CheckError(f"{where}: the deck {what} {value:.5g} {unit} is not a grid point")
    return matches[0]


def numbers(text, where):
    return [parse_number(item.strip(), where) for item in text.split(",")]


def only(groups, where, what):
    if len(groups) != 1:
        raise CheckError(f"{where}: {len(groups)} {what}, not one")
    return groups[0]


def check_units(library, path):
    units = {
        "time_unit": library.simple.get("time_unit"),
        "capacitive_load_unit": ",".join(library.complex.get("capacitive_load_unit", [])).lower(),
        "voltage_unit": library.simple.get("voltage_unit"),
    }
    wanted = {"time_unit": "1ns", "capacitive_load_unit": "1,pf", "voltage_unit": "1V"}
    for name, value in wanted.items():
        if units[name] != value:
            raise CheckError(f"{path}: {name} is {units[name]!r}, the comparison needs {value!r}")
    voltage = parse_number(library.simple.get("nom_voltage", "missing"), f"{path}: nom_voltage")
    if abs(voltage - SUPPLY) > 1e-6:
        raise CheckError(f"{path}: nom_voltage is {voltage} V, the deck runs at {SUPPLY} V")


def template_index(library, path, name, item):
    templates = [group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.children(kind, name)]
    template = only(templates, f"{path}: {item}", f"templates named {name}")
    first = template.simple.get("variable_1")
    second = template.simple.get("variable_2")
    if first not in ("input_net_transition", "input_transition_time") or \
       second != "total_output_net_capacitance":
        raise CheckError(f"{path}: template {name} runs over {first} and {second}, "
                         f"not input slew and output load")
    return template.complex


def read_table(library, path, kind, name, cell_name=CELL, output=OUTPUT, related=INPUT):
    cell = only(library.children("cell", cell_name), path, f"cells named {cell_name}")
    pin = only(cell.children("pin", output), f"{path}: {cell_name}", f"pins named {output}")
    arcs = [group for group in pin.children(kind) if group.simple.get("related_pin") == related]
    arc = only(arcs, f"{path}: {cell_name}/{output}", f"{kind} groups related to {related}")
    item = f"{cell_name} {name}"
    table = only(arc.children(name), f"{path}: {cell_name}/{output}", f"{name} tables")
    if not table.args:
        raise CheckError(f"{path}: {item} names no template")

    template = template_index(library, path, table.args[0], item)
    index = {}
    for axis in ("index_1", "index_2"):
        source = table.complex.get(axis) or template.get(axis)
        if not source or len(source) != 1:
            raise CheckError(f"{path}: {item} has no {axis}")
        index[axis] = numbers(source[0], f"{path}: {item} {axis}")

    rows = table.complex.get("values")
    if not rows:
        raise CheckError(f"{path}: {item} has no values")
    values = [numbers(row, f"{path}: {item} values") for row in rows]
    if len(values) != len(index["index_1"]) or \
       any(len(row) != len(index["index_2"]) for row in values):
        raise CheckError(f"{path}: {item} values are not {len(index['index_1'])} by {len(index['index_2'])}")
    return Table(path, item, index["index_1"], index["index_2"], values)


# ------------------------------------------------------------------------------
#  Comparisons
# ------------------------------------------------------------------------------

def delay_tolerance(reference):
    return max(DELAY_FRACTION * abs(reference), DELAY_FLOOR)


def difference_pct(value, reference):
    if reference == 0:
        return math.inf if value != 0 else 0.0
    return (value - reference) / abs(reference) * 100


def compare_delays(path, deck, liberty):
    problems = []
    for name, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
        tolerance = delay_tolerance(liberty[name])
        error = abs(deck[name] - liberty[name])
        if error > tolerance:
            problems.append(f"{path}: {CELL} {name} is {liberty[name]:.5g} ns, the deck gives "
                            f"{deck[name]:.5g} ns, {error * 1000:.2f} ps apart where "
                            f"{tolerance * 1000:.2f} ps is allowed")
        if abs(liberty[name] - liberty[other]) > tolerance and \
           abs(deck[name] - liberty[other]) <= error:
            problems.append(f"{path}: {CELL} {name} of the deck ({deck[name]:.5g} ns) lies nearer "
                            f"the Liberty {other} ({liberty[other]:.5g} ns), so the edges look swapped")
    return problems


def compare_energy(path, internal_deck, internal_liberty, increase, load_energy):
    problems = []
    if abs(internal_deck - internal_liberty) > ENERGY_FRACTION * abs(internal_liberty):
        problems.append(f"{path}: {CELL} rise_power + fall_power is {internal_liberty:.5g} pJ, "
                        f"the deck gives {internal_deck:.5g} pJ, beyond {ENERGY_FRACTION:.0%}")
    if abs(increase - load_energy) > LOAD_FRACTION * abs(load_energy):
        problems.append(f"{DECK}: doubling the load raises the cycle energy by {increase:.5g} pJ, "
                        f"not C_load * VDD^2 = {load_energy:.5g} pJ within {LOAD_FRACTION:.0%}")
    return problems


# ------------------------------------------------------------------------------
#  Deck and ngspice
# ------------------------------------------------------------------------------

def read_deck_parameters(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: can't read the deck: {error}") from None

    parameters = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE):
        if not value.startswith("{"):
            parameters[name.lower()] = parse_spice_value(value, f"{path}: .param {name}")
    for name in ("supply", "slew", "load_capacitance", "load_factor"):
        if name not in parameters:
            raise CheckError(f"{path}: no numeric .param {name}")
    if abs(parameters["supply"] - SUPPLY) > 1e-9:
        raise CheckError(f"{path}: supply is {parameters['supply']} V, not {SUPPLY} V")
    if parameters["load_factor"] != 1:
        raise CheckError(f"{path}: load_factor must start at 1, not {parameters['load_factor']}")
    return parameters


def parse_log(text, path, names=DECK_FIGURES):
    errors = [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise CheckError(f"{path}: ngspice reported: " + " | ".join(errors[:5]))

    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})(?:\s|$)", text, re.MULTILINE)
        if len(found) != 1:
            state = "missing" if not found else f"given {len(found)} times"
            raise CheckError(f"{path}: measure {name} {state}")
        figures[name] = parse_number(found[0], f"{path}: measure {name}")
    return figures


# The run folder's .spiceinit puts the project root and the kit's model
# folder on the sourcepath, so decks name both relative to them
def run_deck(root, deck, ngspice, names=DECK_FIGURES):
    executable = shutil.which(ngspice)
    if not executable:
        raise CheckError(f"ngspice not found as '{ngspice}'")
    for model in MODELS:
        if not os.path.isfile(os.path.join(OSDI, model)):
            raise CheckError(f"{os.path.join(OSDI, model)}: no such OSDI model")
    if re.search(r"\s", root):
        raise CheckError(f"{root}: the project root can't go on the ngspice sourcepath with blanks in it")

    with tempfile.TemporaryDirectory(prefix="char_check.") as folder:
        lines = ["set num_threads=1", "set ng_nomodcheck",
                 f"setcs sourcepath = ( $sourcepath {root} {os.path.join(KIT, 'models')} )"]
        lines += [f"osdi {os.path.join(OSDI, model)}" for model in MODELS]
        with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines) + "\n")

        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([executable, "-b", deck], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise CheckError(f"{deck}: ngspice ran past 600 s") from None
        log = result.stdout + result.stderr
        if result.returncode != 0:
            tail = " | ".join(log.strip().splitlines()[-5:])
            raise CheckError(f"{deck}: ngspice exited with {result.returncode}: {tail}")
        return parse_log(log, deck, names)


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def check(root, liberty_path, ngspice):
    netlist = os.path.join(root, NETLIST)
    if not os.path.isfile(netlist):
        raise CheckError(f"{netlist}: no extracted netlist (signoff extract writes it)")
    parameters = read_deck_parameters(DECK)
    slew = parameters["slew"] * 1e9
    load = parameters["load_capacitance"] * 1e12

    library = read_liberty(liberty_path)
    check_units(library, liberty_path)
    liberty = {name: read_table(library, liberty_path, "timing", name).at(slew, load)
               for name in ("cell_rise", "cell_fall")}
    power = {name: read_table(library, liberty_path, "internal_power", name).at(slew, load)
             for name in ("rise_power", "fall_power")}

    figures = run_deck(root, DECK, ngspice)
    deck = {"cell_rise": figures["cell_rise"] * 1e9, "cell_fall": figures["cell_fall"] * 1e9}
    energy_cycle = figures["energy_cycle"] * 1e12
    energy_double = figures["energy_cycle_double"] * 1e12

    load_energy = load * SUPPLY ** 2
    internal_deck = energy_cycle - load_energy
    internal_liberty = power["rise_power"] + power["fall_power"]
    increase = energy_double - energy_cycle

    report("slew_ns", slew)
    report("load_pf", load)
    for name in ("cell_rise", "cell_fall"):
        report(f"liberty_{name}_ns", liberty[name])
        report(f"deck_{name}_ns", deck[name])
        report(f"{name}_difference_pct", difference_pct(deck[name], liberty[name]), 3)
    report("deck_energy_cycle_pj", energy_cycle)
    report("load_energy_hand_pj", load_energy)
    report("deck_energy_internal_pj", internal_deck)
    report("liberty_rise_power_pj", power["rise_power"])
    report("liberty_fall_power_pj", power["fall_power"])
    report("liberty_energy_internal_pj", internal_liberty)
    report("energy_internal_difference_pct", difference_pct(internal_deck, internal_liberty), 3)
    report("deck_energy_cycle_double_pj", energy_double)
    report("deck_energy_increase_pj", increase)
    report("energy_increase_difference_pct", difference_pct(increase, load_energy), 3)

    return compare_delays(liberty_path, deck, liberty) + \
        compare_energy(liberty_path, internal_deck, internal_liberty, increase, load_energy)


def main():
    parser = argparse.ArgumentParser(description="Hand deck against the typ Liberty for hv_inv_x1.")
    parser.add_argument("--root", default=ROOT)
    parser.add_argument("--liberty")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args()
    root = os.path.abspath(args.root)
    liberty_path = args.liberty or os.path.join(root, LIBERTY)

    try:
        problems = check(root, liberty_path, args.ngspice)
    except CheckError as error:
        problems = [str(error)]
    for problem in problems:
        print(f"check.py: {problem}", file=sys.stderr)
    print("char_check: fail" if problems else "char_check: pass")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
