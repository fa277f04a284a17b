# ==============================================================================
#  balance.py    Rail-pair capacitance mismatch from an extracted netlist
# ==============================================================================

import argparse
import os
import re
import sys

FIGURES = ["mismatch_pct", "sense_mismatch_pct"]

SCALES = {
    "":    1.0,
    "a":   1e-18,
    "f":   1e-15,
    "p":   1e-12,
    "n":   1e-9,
    "u":   1e-6,
    "m":   1e-3,
    "k":   1e3,
    "meg": 1e6,
    "g":   1e9,
    "t":   1e12,
}

VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[afpnumkgt])?$", re.IGNORECASE)


def fail(message):
    sys.exit(f"balance.py: {message}")


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


# ------------------------------------------------------------------------------
#  Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            raw = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{path}: can't read the netlist: {error}")

    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                fail(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def strip_comment(text):
    return re.sub(r"\s[$;].*$", "", text).strip()


def read_capacitors(path):
    capacitors = []
    subcircuits = 0
    inside = False
    for number, text in logical_lines(path):
        fields = strip_comment(text).split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                fail(f"{path}:{number}: a second .subckt; the netlist must be flat")
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not keyword.startswith("c"):
            continue
        if not inside:
            where = "after the .ends" if subcircuits else "with no .subckt around it"
            fail(f"{path}:{number}: capacitor {fields[0]} {where}")
        if len(fields) != 4:
            fail(f"{path}:{number}: capacitor {fields[0]} has {len(fields)} fields, not name, two nodes and a value")
        text_value = fields[3]
        if text_value.lower().startswith("c="):
            text_value = text_value[2:]
        value = parse_value(text_value)
        if value is None:
            fail(f"{path}:{number}: capacitor {fields[0]} has an unreadable value {fields[3]}")
        if value < 0:
            fail(f"{path}:{number}: capacitor {fields[0]} is negative ({fields[3]})")
        capacitors.append((fields[1], fields[2], value))

    if subcircuits == 0:
        fail(f"{path}: no .subckt")
    if inside:
        fail(f"{path}: the .subckt has no .ends; the file looks cut short")
    return capacitors


# ------------------------------------------------------------------------------
#  Net totals
# ------------------------------------------------------------------------------

# An exact name wins; otherwise one net that differs only in case stands in,
# since extracted names keep the schematic's case and SPICE ignores it
def resolve(path, name, nets):
    if name in nets:
        return name
    matches = sorted(net for net in nets if net.lower() == name.lower())
    if len(matches) > 1:
        fail(f"{path}: net {name} is ambiguous between {', '.join(matches)}")
    if not matches:
        fail(f"{path}: net {name} has no capacitance; it is absent from the netlist")
    return matches[0]


def total(capacitors, net):
    farads = 0.0
    for first, second, value in capacitors:
        # A capacitor with both ends on the net holds no charge from it
        if first == second:
            continue
        if net in (first, second):
            farads += value
    return farads


def coupling(capacitors, net, others):
    farads = 0.0
    for first, second, value in capacitors:
        if (first == net and second in others) or (second == net and first in others):
            farads += value
    return farads


def figure_name(net):
    return re.sub(r"[^0-9a-z]", "_", net.lower())


def resolve_pair(path, option, first_name, second_name, nets):
    first = resolve(path, first_name, nets)
    second = resolve(path, second_name, nets)
    if first == second:
        fail(f"the {option} {first_name} {second_name} names the net {first} twice")
    return first, second


# Per-pair figures are named after the first net, so two pairs whose first
# nets differ only in case or punctuation would print under one name
def unique_names(option, names):
    seen = {}
    for name in names:
        figure = figure_name(name)
        if figure in seen:
            fail(f"--{option} {seen[figure]} and --{option} {name} would both print as {figure}")
        seen[figure] = name


def main():
    parser = argparse.ArgumentParser(description="Capacitance mismatch of complementary rail pairs.")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("X", "X_N"))
    parser.add_argument("--input", nargs=2, action="append", default=[], metavar=("X", "X_N"))
    parser.add_argument("--held", nargs="+", action="extend", default=[], metavar="NET")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()

    if args.input and not args.held:
        fail("--input needs --held, the nets held at VDD while the inputs are released")
    if args.held and not args.input:
        fail("--held is given with no --input pair to judge against it")
    unique_names("pair", [first for first, second in args.pair])
    unique_names("input", [first for first, second in args.input])
    if not args.netlist:
        fail("no netlist: give --netlist or set SIGNOFF_NETLIST")
    path = args.netlist
    if not os.path.isfile(path):
        fail(f"{path}: no such netlist")

    capacitors = read_capacitors(path)
    nets = {node for first, second, value in capacitors for node in (first, second)}

    # Pair totals
    totals = []
    for first_name, second_name in args.pair:
        first, second = resolve_pair(path, "pair", first_name, second_name, nets)
        first_farads = total(capacitors, first)
        second_farads = total(capacitors, second)
        for name, farads in ((first_name, first_farads), (second_name, second_farads)):
            if farads <= 0:
                fail(f"{path}: net {name} has no capacitance")
        totals.append((first_name, second_name, first_farads, second_farads))

    # Coupling to the held nets
    held = {}
    for name in args.held:
        net = resolve(path, name, nets)
        if net in held:
            fail(f"--held names the net {net} twice ({held[net]} and {name})")
        held[net] = name
    couplings = []
    for first_name, second_name in args.input:
        first, second = resolve_pair(path, "input", first_name, second_name, nets)
        for name, net in ((first_name, first), (second_name, second)):
            if net in held:
                fail(f"{path}: net {name} is both an input and held (--held {held[net]})")
        difference = coupling(capacitors, first, held) - coupling(capacitors, second, held)
        couplings.append((first_name, abs(difference) * 1e15))

    # Figures
    for figure, (first_name, second_name, first_farads, second_farads) in zip(FIGURES, totals):
        mismatch = abs(first_farads - second_farads) / first_farads * 100
        print(f"c_{figure_name(first_name)}_fF = {first_farads * 1e15:.5f}")
        print(f"c_{figure_name(second_name)}_fF = {second_farads * 1e15:.5f}")
        print(f"{figure} = {mismatch:.4f}")

    balances = []
    for first_name, second_name, first_farads, second_farads in totals:
        balance = abs(first_farads - second_farads) / max(first_farads, second_farads) * 100
        balances.append(balance)
        print(f"pair_pct_{figure_name(first_name)} = {balance:.4f}")
    print(f"pair_pct = {max(balances):.4f}")

    if couplings:
        for name, femtofarads in couplings:
            print(f"coupling_fF_{figure_name(name)} = {femtofarads:.5f}")
        print(f"coupling_fF = {max(femtofarads for name, femtofarads in couplings):.5f}")


if __name__ == "__main__":
    main()
