# ==============================================================================
#  pairs.py    Capacitance mismatch of the block's dual-rail pairs
# ==============================================================================

import argparse
import math
import os
import re
import sys

LIMIT_PCT = 5.0
C_UNITS   = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "UF": 1e9}
KEYWORDS  = {"module", "input", "output", "inout", "wire", "reg", "assign"}


class PairsError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Pairs from the netlist
# ------------------------------------------------------------------------------

# Every instance pin P with a partner P_N names a pair; shared inputs such
# as b / b_n appear on both gates and are kept once
def netlist_pairs(path):
    if not os.path.isfile(path):
        raise PairsError(f"no netlist {path}")
    with open(path) as handle:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", "", handle.read(), flags=re.DOTALL)

    pairs = []
    for statement in text.split(";"):
        match = re.match(r"\s*(\w+)\s+(\w+)\s*\((.*)\)\s*$", statement, re.DOTALL)
        if not match or match.group(1) in KEYWORDS:
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3)))
        for pin, net in pins.items():
            partner = pins.get(pin + "_N")
            if net and partner and (net, partner) not in pairs:
                pairs.append((net, partner))
    return pairs


# ------------------------------------------------------------------------------
#  Net totals from the SPEF
# ------------------------------------------------------------------------------

def spef_number(word, where, line):
    try:
        value = float(word)
    except ValueError:
        raise PairsError(f"{where}: unparsed line: {line}")
    if not math.isfinite(value) or value < 0:
        raise PairsError(f"{where}: unparsed line: {line}")
    return value


# The *D_NET total is the figure judged; OpenRCX writes it as the sum of the
# net's ground and coupling caps, with no pin caps (PIN_CAP NONE).  The
# ground caps are summed as well for pairs_estimate.py.
def spef_caps(path):
    if not os.path.isfile(path):
        raise PairsError(f"no SPEF {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not any(line.strip() for line in lines):
        raise PairsError(f"{path} is empty")

    scale   = None
    names   = {}
    totals  = {}
    grounds = {}
    section = None
    net     = None
    for number, raw in enumerate(lines, 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        where = f"{path}:{number}"

        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in C_UNITS:
                raise PairsError(f"{where}: unparsed line: {line}")
            scale = spef_number(words[1], where, line) * C_UNITS[words[2].upper()]
        elif words[0] == "*D_NET":
            if len(words) != 3 or net is not None or scale is None:
                raise PairsError(f"{where}: unparsed *D_NET line: {line}")
            net = names.get(words[1], words[1]).replace("\\", "")
            if net in totals:
                raise PairsError(f"{where}: net {net} twice")
            totals[net] = spef_number(words[2], where, line) * scale
            grounds[net] = 0.0
            section = "*D_NET"
        elif words[0] == "*END":
            net = None
            section = None
        elif re.fullmatch(r"\*[A-Z_]{2,}", words[0]):
            if words[0] in ("*CONN", "*CAP", "*RES", "*INDUC") and net is None:
                raise PairsError(f"{where}: {words[0]} outside a *D_NET")
            section = words[0]
        elif section == "*NAME_MAP":
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                raise PairsError(f"{where}: unparsed *NAME_MAP line: {line}")
            names[words[0]] = words[1]
        elif section == "*CAP":
            if len(words) not in (3, 4) or not words[0].isdigit():
                raise PairsError(f"{where}: unparsed *CAP line: {line}")
            value = spef_number(words[-1], where, line) * scale
            if len(words) == 3:
                grounds[net] += value

    if net is not None:
        raise PairsError(f"{path}: *D_NET {net} has no *END")
    if not totals:
        raise PairsError(f"{path} holds no *D_NET")
    return totals, grounds


# ------------------------------------------------------------------------------
#  Mismatch
# ------------------------------------------------------------------------------

def measure(pairs, totals):
    rows = []
    for net, partner in pairs:
        for name in (net, partner):
            if name not in totals:
                raise PairsError(f"pair net {name} is not in the SPEF")
        larger = max(totals[net], totals[partner])
        if larger == 0:
            raise PairsError(f"pair {net} / {partner} has no capacitance")
        rows.append((net, partner, totals[net], totals[partner],
                     100 * abs(totals[net] - totals[partner]) / larger))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Capacitance mismatch of the dual-rail pairs.")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--spef", required=True)
    args = parser.parse_args()

    try:
        pairs = netlist_pairs(args.netlist)
        if not pairs:
            raise PairsError(f"{args.netlist} holds no dual-rail pair")
        totals, _ = spef_caps(args.spef)
        rows = measure(pairs, totals)
    except (OSError, PairsError) as error:
        sys.exit(f"pairs.py: {error}")

    width = max(len(name) for row in rows for name in row[:2])
    for net, partner, c_net, c_partner, mismatch in rows:
        print(f"pair {net:<{width}} {partner:<{width}}  "
              f"{c_net:8.3f} fF {c_partner:8.3f} fF  {mismatch:6.2f} %")

    # An excess is printed and the exit status stays 0: the pairs are plain
    # nets until fat-wire routing exists, and the pending row judges them
    net, partner, _, _, worst = max(rows, key=lambda row: row[4])
    verdict = "over" if worst > LIMIT_PCT else "within"
    print(f"pairs: worst {worst:.2f} % on {net} / {partner} (limit {LIMIT_PCT:g} %): {verdict}")


if __name__ == "__main__":
    main()
