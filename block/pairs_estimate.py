# ==============================================================================
#  pairs_estimate.py    Pair net ground caps from routed length and LEF
# ==============================================================================

import argparse
import os
import re
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pairs import PairsError, netlist_pairs, spef_caps

# The LEF figure holds no coupling, so it is set against the SPEF ground
# caps; on the routed block the two agree within about 20 %, and a factor
# of 2 on either side falls outside these bounds
RATIO_LOW  = 0.7
RATIO_HIGH = 1.4


# ------------------------------------------------------------------------------
#  Technology LEF
# ------------------------------------------------------------------------------

# Ground cap per um of a minimum-width wire, CPERSQDIST * WIDTH plus two
# edges, in fF
def lef_wire_caps(path):
    with open(path) as handle:
        text = handle.read()
    caps = {}
    for name, body in re.findall(r"^LAYER (\S+)\s*\n(.*?)^END \1", text, re.MULTILINE | re.DOTALL):
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.MULTILINE):
            continue
        width = re.search(r"^\s*WIDTH\s+(\S+)\s*;", body, re.MULTILINE)
        area  = re.search(r"CAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;", body)
        edge  = re.search(r"EDGECAPACITANCE\s+(\S+)\s*;", body)
        if width and area and edge:
            caps[name] = 1e3 * (float(area.group(1)) * float(width.group(1)) + 2 * float(edge.group(1)))
    return caps


# ------------------------------------------------------------------------------
#  Routed length from the DEF
# ------------------------------------------------------------------------------

# Wire segments only; vias and the small RECT patches at the pins are left out
def def_lengths(path, layers):
    with open(path) as handle:
        text = handle.read()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.MULTILINE)
    nets  = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.MULTILINE | re.DOTALL)
    if not units or not nets:
        raise PairsError(f"{path} holds no UNITS or NETS section")
    scale = float(units.group(1))

    lengths = {}
    for statement in nets.group(1).split(";"):
        tokens = statement.replace("(", " ( ").replace(")", " ) ").split()
        if len(tokens) < 2 or tokens[0] != "-":
            continue
        per_layer = lengths.setdefault(tokens[1], {})
        for index, token in enumerate(tokens[:-1]):
            if token not in ("ROUTED", "NEW") or tokens[index + 1] not in layers:
                continue
            layer = tokens[index + 1]
            points = []
            cursor = index + 2
            while cursor < len(tokens) and tokens[cursor] == "(":
                end = tokens.index(")", cursor)
                x, y = tokens[cursor + 1:cursor + 3]
                last = points[-1] if points else (None, None)
                points.append((last[0] if x == "*" else int(x), last[1] if y == "*" else int(y)))
                cursor = end + 1
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                per_layer[layer] = per_layer.get(layer, 0.0) + (abs(x2 - x1) + abs(y2 - y1)) / scale
    return lengths


# ------------------------------------------------------------------------------
#  Listed misses
# ------------------------------------------------------------------------------

# Only whole lines are comments, so a reason may hold a '#'
def read_misses(path, nets, netlist):
    if not os.path.isfile(path):
        raise PairsError(f"no file {path}")
    misses = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split(None, 1)
            if len(fields) < 2:
                raise PairsError(f"{path}:{number}: a net name and its reason expected, found '{text}'")
            net, reason = fields
            if net not in nets:
                raise PairsError(f"{path}:{number}: {net} is not a pair net of {netlist}")
            if net in misses:
                raise PairsError(f"{path}:{number}: {net} is listed twice")
            misses[net] = reason
    return misses


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Pair net ground caps against a LEF estimate.")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--lef", required=True, help="technology LEF of the kit")
    parser.add_argument("--misses", help="pair nets allowed outside the bounds, each with its reason")
    args = parser.parse_args()

    try:
        for path in (args.def_file, args.lef):
            if not os.path.isfile(path):
                raise PairsError(f"no file {path}")
        caps = lef_wire_caps(args.lef)
        lengths = def_lengths(args.def_file, caps)
        totals, grounds = spef_caps(args.spef)
        nets = [net for pair in netlist_pairs(args.netlist) for net in pair]
        if not nets:
            raise PairsError(f"{args.netlist} holds no dual-rail pair")
        for net in nets:
            if net not in grounds or net not in lengths:
                raise PairsError(f"pair net {net} is not in both the DEF and the SPEF")
        misses = read_misses(args.misses, nets, args.netlist) if args.misses else {}
    except (OSError, PairsError) as error:
        sys.exit(f"pairs_estimate.py: {error}")

    used = sorted({layer for net in nets for layer in lengths[net]})
    for layer in used:
        print(f"lef {layer:<8} {caps[layer]:.4f} fF/um")

    name_width = max(len(net) for net in nets)
    routed = {net: "  ".join(f"{layer} {length:6.2f} um" for layer, length in sorted(lengths[net].items()))
              for net in nets}
    routed_width = max(len(text) for text in routed.values())
    outside = []
    passing = []
    listed  = []
    for net in nets:
        estimate = sum(caps[layer] * length for layer, length in lengths[net].items())
        ratio = estimate / grounds[net] if grounds[net] else float("inf")
        print(f"net {net:<{name_width}}  {routed[net]:<{routed_width}}  lef {estimate:6.3f} fF"
              f"  spef ground {grounds[net]:6.3f} fF  ratio {ratio:5.2f}  spef total {totals[net]:6.3f} fF")
        inside = RATIO_LOW <= ratio <= RATIO_HIGH
        if net in misses and inside:
            passing.append(net)
        elif net in misses:
            listed.append(f"miss (listed, does not fail CI): {net} ratio {ratio:.2f}: {misses[net]}")
        elif not inside:
            outside.append(net)

    for line in listed:
        print(line)

    errors = [f"listed miss {net} now passes: remove it from {args.misses}" for net in passing]
    if outside:
        errors.append(f"LEF over SPEF ground outside {RATIO_LOW} to {RATIO_HIGH} on " + ", ".join(outside))
    if errors:
        sys.exit("\n".join(f"pairs_estimate.py: {error}" for error in errors))


if __name__ == "__main__":
    main()
