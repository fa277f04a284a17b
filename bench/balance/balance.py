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


def figure_name(net):
    return re.sub(r"[^0-9a-z]", "_", net.lower())


def main():
    parser = argparse.ArgumentParser(description="Capacitance mismatch of complementary rail pairs.")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("P", "Q"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()

    if len(args.pair) > len(FIGURES):
        fail(f"at most {len(FIGURES)} pairs, for the figures {', '.join(FIGURES)}")
    if not args.netlist:
        fail("no netlist: give --netlist or set SIGNOFF_NETLIST")
    path = args.netlist
    if not os.path.isfile(path):
        fail(f"{path}: no such netlist")

    capacitors = read_capacitors(path)
    nets = {node for first, second, value in capacitors for node in (first, second)}

    for figure, (first_name, second_name) in zip(FIGURES, args.pair):
        first = resolve(path, first_name, nets)
        second = resolve(path, second_name, nets)
        if first == second:
            fail(f"the pair {first_name} {second_name} names the net {first} twice")

        first_farads = total(capacitors, first)
        second_farads = total(capacitors, second)
        for name, farads in ((first_name, first_farads), (second_name, second_farads)):
            if farads <= 0:
                fail(f"{path}: net {name} has no capacitance")

        mismatch = abs(first_farads - second_farads) / first_farads * 100
        print(f"c_{figure_name(first_name)}_fF = {first_farads * 1e15:.5f}")
        print(f"c_{figure_name(second_name)}_fF = {second_farads * 1e15:.5f}")
        print(f"{figure} = {mismatch:.4f}")


if __name__ == "__main__":
    main()
