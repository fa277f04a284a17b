#!/usr/bin/env python3
# ==============================================================================
#  couplings.py    Coupling capacitors of an extracted netlist, edited
# ==============================================================================

import argparse
import collections
import fnmatch
import os
import re
import sys
import tempfile

SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE  = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnum])?$", re.IGNORECASE)

INPUTS      = "A,A_N,B,B_N"
PRECHARGED  = "sen,sen_n,top,top_n,d*_*"
SUFFIX      = "_N"
ADDED_NAME  = "Ceq"

Capacitor = collections.namedtuple("Capacitor", "number name first second value")


class CouplingError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Netlist reading
# ------------------------------------------------------------------------------

class Netlist:

    def __init__(self, path):
        self.path = path
        try:
            with open(path, encoding="utf-8") as handle:
                self.lines = handle.read().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise CouplingError(f"{path}: can't read the netlist: {error}") from None

        self.capacitors = []
        self.nets = set()
        self.ends = None
        for number, text in enumerate(self.lines, start=1):
            fields = text.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].startswith("+"):
                raise CouplingError(f"{path}:{number}: continuation lines are not handled")
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if len(fields) < 2:
                    raise CouplingError(f"{path}:{number}: .subckt without a name")
                self.nets.update(field for field in fields[2:] if "=" not in field)
            elif keyword == ".ends":
                self.ends = number
            elif keyword.startswith("c"):
                self.capacitors.append(self.capacitor(number, fields))
            elif keyword.startswith("x") or keyword.startswith("m"):
                self.nets.update([field for field in fields[1:] if "=" not in field][:-1])

        if self.ends is None:
            raise CouplingError(f"{path}: no .ends; the file looks cut short")

    def capacitor(self, number, fields):
        where = f"{self.path}:{number}"
        if len(fields) != 4:
            raise CouplingError(f"{where}: capacitor line has {len(fields)} fields, "
                                f"not a name, two nets and a value: {' '.join(fields)}")
        match = VALUE.match(fields[3])
        if not match:
            raise CouplingError(f"{where}: capacitor {fields[0]} has an unreadable value {fields[3]}")
        value = float(match.group(1)) * SCALES[(match.group(2) or "").lower()]
        if value < 0:
            raise CouplingError(f"{where}: capacitor {fields[0]} is negative ({fields[3]})")
        self.nets.update(fields[1:3])
        return Capacitor(number, fields[0], fields[1], fields[2], value)

    # A group is a comma list of nets or patterns such as d*_*, each taken
    # in order, and an item with a leading ! drops what it matches
    def group(self, text):
        chosen = set()
        for item in text.split(","):
            item = item.strip()
            drop = item.startswith("!")
            pattern = item[1:] if drop else item
            if not pattern:
                raise CouplingError(f"group '{text}' has an empty item")
            matched = {net for net in self.nets if fnmatch.fnmatchcase(net.lower(), pattern.lower())}
            if not matched:
                raise CouplingError(f"{self.path}: no net {pattern} (group '{text}'); "
                                    f"the nets are {' '.join(sorted(self.nets))}")
            chosen = chosen - matched if drop else chosen | matched
        return chosen

    def partner(self, net):
        lowered = {name.lower(): name for name in self.nets}
        if net.lower().endswith(SUFFIX.lower()):
            return lowered.get(net.lower()[:-len(SUFFIX)], net)
        return lowered.get(net.lower() + SUFFIX.lower(), net)


# ------------------------------------------------------------------------------
#  Edits
# ------------------------------------------------------------------------------

def between(capacitor, first, second):
    return ((capacitor.first in first and capacitor.second in second) or
            (capacitor.first in second and capacitor.second in first))


def remove(capacitors, test):
    kept = [capacitor for capacitor in capacitors if not test(capacitor)]
    return kept, len(capacitors) - len(kept)


def pair_key(first, second):
    return tuple(sorted((first, second)))


# Parallel capacitors of one pair are scaled together, and a pair whose
# mirror has no capacitor at all gets a new one, so both sides end equal
def equalise(netlist, capacitors):
    totals = collections.defaultdict(float)
    for capacitor in capacitors:
        totals[pair_key(capacitor.first, capacitor.second)] += capacitor.value

    def mirror(key):
        return pair_key(netlist.partner(key[0]), netlist.partner(key[1]))

    target = {}
    for key in list(totals):
        other = mirror(key)
        if other != key and key[0] != key[1]:
            target[key] = target[other] = (totals[key] + totals.get(other, 0.0)) / 2

    edited = []
    for capacitor in capacitors:
        key = pair_key(capacitor.first, capacitor.second)
        if key in target:
            capacitor = capacitor._replace(value=capacitor.value * target[key] / totals[key])
        edited.append(capacitor)

    names = {capacitor.name.lower() for capacitor in capacitors}
    index = 0
    for key in sorted(target):
        if key in totals:
            continue
        while f"{ADDED_NAME}{index}".lower() in names:
            index += 1
        edited.append(Capacitor(None, f"{ADDED_NAME}{index}", key[0], key[1], target[key]))
        index += 1
    return edited


# ------------------------------------------------------------------------------
#  Writing
# ------------------------------------------------------------------------------

def text_of(netlist, capacitors, note):
    by_line = {capacitor.number: capacitor for capacitor in capacitors if capacitor.number}
    added = [capacitor for capacitor in capacitors if capacitor.number is None]
    original = {capacitor.number for capacitor in netlist.capacitors}

    lines = [f"* {note}"]
    for number, text in enumerate(netlist.lines, start=1):
        if number == netlist.ends:
            lines += [line(capacitor) for capacitor in added]
        if number in original:
            if number in by_line:
                lines.append(line(by_line[number]))
            continue
        lines.append(text)
    return "\n".join(lines) + "\n"


def line(capacitor):
    return f"{capacitor.name} {capacitor.first} {capacitor.second} {capacitor.value:.6g}"


def write(path, text, source):
    if os.path.exists(path) and os.path.samefile(path, source):
        raise CouplingError(f"{path}: is the input netlist; give another output")
    folder = os.path.dirname(os.path.abspath(path))
    try:
        handle = tempfile.NamedTemporaryFile("w", encoding="utf-8", dir=folder, delete=False,
                                             prefix=os.path.basename(path) + ".")
    except OSError as error:
        raise CouplingError(f"{path}: can't write the netlist: {error}") from None
    try:
        with handle:
            handle.write(text)
        os.replace(handle.name, path)
    except OSError as error:
        os.unlink(handle.name)
        raise CouplingError(f"{path}: can't write the netlist: {error}") from None


# ------------------------------------------------------------------------------
#  Coupling balance
# ------------------------------------------------------------------------------

def coupling(netlist, net, targets):
    return sum(capacitor.value for capacitor in netlist.capacitors
               if between(capacitor, {net}, targets) and net not in targets)


def balance(netlist, inputs=INPUTS, precharged=PRECHARGED):
    targets = netlist.group(precharged)
    rows = []
    for net in sorted(netlist.group(inputs)):
        partner = netlist.partner(net)
        if partner != net and not net.lower().endswith(SUFFIX.lower()):
            rows.append((net, partner, coupling(netlist, net, targets), coupling(netlist, partner, targets)))
    return rows


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Copy an extracted netlist with groups of coupling capacitors removed or equalised. "
                    "Removals are applied first and the equalising last.")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", help="edited copy; never the input itself")
    parser.add_argument("--remove-between", nargs=2, action="append", default=[], metavar=("GROUP", "GROUP"),
                        help="drop every capacitor with one end in each group; a group is a comma list "
                             "of nets or patterns, and !NET drops a net from it, e.g. '*,!A,!A_N'")
    parser.add_argument("--remove-net", action="append", default=[], metavar="GROUP",
                        help="drop every capacitor that touches a net of the group")
    parser.add_argument("--equalise-pairs", action="store_true",
                        help="give C(X, P) and C(X_N, P') their mean, P' being the partner of P")
    parser.add_argument("--balance", action="store_true",
                        help="print the coupling of each input rail to the precharged nets and stop")
    parser.add_argument("--inputs", default=INPUTS, metavar="GROUP")
    parser.add_argument("--precharged", default=PRECHARGED, metavar="GROUP")
    args = parser.parse_args(argv)
    if not args.balance and not args.output:
        parser.error("--output is needed unless --balance is given")
    return args


def run(argv=None):
    args = arguments(argv)
    netlist = Netlist(args.netlist)

    if args.balance:
        print(f"{'rail':<6}{'partner':<9}{'C(X,P) fF':>11}{'C(X_N,P) fF':>13}{'difference fF':>15}")
        for net, partner, own, other in balance(netlist, args.inputs, args.precharged):
            print(f"{net:<6}{partner:<9}{own * 1e15:>11.4f}{other * 1e15:>13.4f}{abs(own - other) * 1e15:>15.4f}")
        return 0

    capacitors = netlist.capacitors
    steps = []
    for first, second in args.remove_between:
        nets_first, nets_second = netlist.group(first), netlist.group(second)
        capacitors, count = remove(capacitors, lambda item: between(item, nets_first, nets_second))
        steps.append(f"--remove-between {first} {second} ({count} capacitors)")
    for text in args.remove_net:
        nets = netlist.group(text)
        capacitors, count = remove(capacitors, lambda item: item.first in nets or item.second in nets)
        steps.append(f"--remove-net {text} ({count} capacitors)")
    if args.equalise_pairs:
        capacitors = equalise(netlist, capacitors)
        steps.append("--equalise-pairs")

    before = sum(capacitor.value for capacitor in netlist.capacitors)
    after = sum(capacitor.value for capacitor in capacitors)
    note = (f"{os.path.basename(args.netlist)} edited by couplings.py {' '.join(steps) or 'with no change'}, "
            f"coupling {before * 1e15:.4g} fF before and {after * 1e15:.4g} fF after")
    write(args.output, text_of(netlist, capacitors, note), args.netlist)
    print(f"couplings.py: {args.output}: {note}", file=sys.stderr)
    return 0


def main(argv=None):
    try:
        return run(argv)
    except CouplingError as error:
        print(f"couplings.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
