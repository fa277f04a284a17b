# ==============================================================================
#  pincap.py    Simulated input capacitance of SABL pin pairs
# ==============================================================================

import argparse
import collections
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "energy"))

import energy
import libpairs

from energy import BenchError

# Timeline and settings of the characteriser's capacitance points
SLEW_PS         = 100.0
SLEW_SHARE      = 0.6
FIRST_EDGE_NS   = 0.5
SETTLE_NS       = 6.0
STEP_PS         = 10.0
LARGEST_STEP_NS = 0.2
OPTIONS         = "klu method=gear reltol=1e-4"
OTHER_LOAD_F    = 1e-15
METER_F         = 1e-12
SUPPLIES        = ["VDD", "VSS"]
DECK            = "pincap"

RAMP_NS = SLEW_PS / 1000 / SLEW_SHARE
HALF_NS = SETTLE_NS + 3 * RAMP_NS

# The pair under test swaps rails from each of its two states while the other
# pairs sit at every legal level (both low, or exactly one high) and CLK is
# held low or high. char/run.tcl simulates only CLK low with one-hot other
# pairs, so the Liberty is checked on those points, and the excess of the
# other states over it is printed apart.
CLOCK_LEVELS = [0, 1]
OTHER_LEVELS = [(0, 0), (1, 0), (0, 1)]

Point = collections.namedtuple("Point", "number pair start levels characterised")


# ------------------------------------------------------------------------------
#  Points
# ------------------------------------------------------------------------------

def other_states(pairs):
    states = [{}]
    for first, second in pairs:
        states = [dict(state, **{first: high, second: low})
                  for state in states for high, low in OTHER_LEVELS]
    return states


def make_points(pairs, clock):
    points = []
    for index, pair in enumerate(pairs):
        others = pairs[:index] + pairs[index + 1:]
        for clock_level in CLOCK_LEVELS:
            for state in other_states(others):
                for start in (0, 1):
                    levels = dict(state, **{clock: clock_level, pair[0]: start, pair[1]: 1 - start})
                    characterised = clock_level == 0 and all(levels[first] != levels[second]
                                                             for first, second in others)
                    points.append(Point(len(points) + 1, pair, start, levels, characterised))
    return points


def node(point, port):
    return f"p{point.number}_{port.lower()}"


def sample_name(point, pin, index):
    return f"q{point.number}_{pin.lower()}_{index}"


def sample_times():
    return [FIRST_EDGE_NS + index * HALF_NS for index in range(3)]


def swap_source(start, vdd):
    begin = start * vdd
    end = (1 - start) * vdd
    times = [0.0, FIRST_EDGE_NS, FIRST_EDGE_NS + RAMP_NS,
             FIRST_EDGE_NS + HALF_NS, FIRST_EDGE_NS + HALF_NS + RAMP_NS]
    values = [begin, begin, end, end, begin]
    return "pwl(" + " ".join(f"{moment:.6g}n {value:.6g}" for moment, value in zip(times, values)) + ")"


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

# Each moving pin charges a meter capacitor through a current-controlled
# source, which the solver integrates itself. ngspice integ over the sampled
# source current reads a lone 2 fF capacitor 0.4 % low on its rise and 2 %
# low on its fall at the 0.2 ns largest step.
def deck_text(title, header, netlist, cell, ports, outputs, points, vdd):
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".option {OPTIONS}",
             "",
             f"vsupply vdd 0 {vdd:g}",
             ""]

    measures = []
    samples = []
    for point in points:
        connections = {port: node(point, port) for port in ports}
        connections["VDD"] = node(point, "VDD")
        connections["VSS"] = "0"
        lines += [f"* point {point.number}: {point.pair[0]} from {point.start}, "
                  + " ".join(f"{pin}={level}" for pin, level in sorted(point.levels.items())),
                  f"vdd{point.number} vdd {node(point, 'VDD')} 0",
                  energy.instance(point.number, cell, ports, connections, netlist)]

        for pin, level in point.levels.items():
            source = f"v{point.number}_{pin.lower()}"
            if pin not in point.pair:
                lines.append(f"{source} {node(point, pin)} 0 {level * vdd:g}")
                continue
            start = point.start if pin == point.pair[0] else 1 - point.start
            meter = f"m{point.number}_{pin.lower()}"
            lines += [f"{source} {node(point, pin)} 0 {swap_source(start, vdd)}",
                      f"f{meter} 0 {meter} {source} 1",
                      f"c{meter} {meter} 0 {METER_F:g}",
                      f"r{meter} {meter} 0 1e12"]
            for index, moment in enumerate(sample_times()):
                name = sample_name(point, pin, index)
                measures.append(f"meas tran {name} find v({meter}) at={moment:.6g}n")
                samples.append(name)
        for output in outputs:
            lines.append(f"c{point.number}_{output.lower()} {node(point, output)} 0 {OTHER_LOAD_F:g}")
        lines.append("")

    stop = sample_times()[-1] + LARGEST_STEP_NS
    lines += [".control",
              "set numdgt=10",
              f"tran {STEP_PS:g}p {stop:.6g}n 0 {LARGEST_STEP_NS:g}n",
              *measures,
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), samples


# ------------------------------------------------------------------------------
#  Capacitance
# ------------------------------------------------------------------------------

# A rising pin draws current out of its source, which ngspice gives a
# negative sign, so the delivered charge of a rise is the negated one
def capacitances(points, found, vdd, where, characterised=False):
    edges = {}
    for point in points:
        if characterised and not point.characterised:
            continue
        for pin in point.pair:
            start = point.start if pin == point.pair[0] else 1 - point.start
            for edge in (1, 2):
                rises = (edge == 1) != bool(start)
                charge = (found[sample_name(point, pin, edge)] - found[sample_name(point, pin, edge - 1)]) * METER_F
                femtofarads = charge * (-1 if rises else 1) / vdd * 1e15
                if femtofarads <= 0:
                    raise BenchError(f"{where}: point {point.number} gives pin {pin} a "
                                     f"{'rise' if rises else 'fall'} capacitance of {femtofarads:.6g} fF, "
                                     f"not positive")
                key = (pin, "rise" if rises else "fall")
                edges[key] = max(edges.get(key, 0.0), femtofarads)
    pins = {pin for pin, edge in edges}
    return {pin: max(edges[(pin, "rise")], edges[(pin, "fall")]) for pin in pins}


def mismatch_pct(first, second):
    if min(first, second) <= 0:
        raise BenchError(f"capacitances {first:.6g} and {second:.6g} fF are not both positive")
    return abs(first - second) / max(first, second) * 100


def difference_pct(simulated, liberty):
    return max(abs(simulated[pin] - liberty[pin]) / liberty[pin] * 100 for pin in simulated)


def excess_pct(simulated, liberty):
    return max((simulated[pin] - liberty[pin]) / liberty[pin] * 100 for pin in simulated)


def figures(pairs, simulated, liberty, characterised):
    lines = []
    for first, second in pairs:
        for pin in (first, second):
            lines.append((f"pin_cap_{libpairs.figure_name(pin)}_fF", simulated[pin]))
    pair_figures = [(f"pin_pair_pct_{libpairs.figure_name(first)}",
                     mismatch_pct(simulated[first], simulated[second])) for first, second in pairs]
    lines += pair_figures
    lines.append(("pin_pair_pct", max(value for name, value in pair_figures)))
    lines.append(("liberty_pin_pair_pct",
                  max(mismatch_pct(liberty[first], liberty[second]) for first, second in pairs)))
    lines.append(("liberty_diff_pct", difference_pct(characterised, liberty)))
    lines.append(("legal_over_liberty_pct", excess_pct(simulated, liberty)))
    return lines


# ------------------------------------------------------------------------------
#  Liberty
# ------------------------------------------------------------------------------

UNITS = {"ff": 1.0, "pf": 1e3}


def liberty_unit(path, library):
    entries = library.attributes.get("capacitive_load_unit")
    if not entries:
        raise BenchError(f"{path}: no capacitive_load_unit")
    text, line = entries[0]
    fields = text.lower().split()
    try:
        return float(fields[0]) * UNITS[fields[1]]
    except (IndexError, ValueError, KeyError):
        raise BenchError(f"{path}:{line}: unreadable capacitive_load_unit ({text})") from None


def pin_directions(cell):
    directions = {}
    for group in cell.groups:
        if group.kind == "pin" and "direction" in group.attributes:
            for name in group.names:
                directions[name] = group.attributes["direction"][0][0]
    return directions


def liberty_capacitances(path, cell_name, pins):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such Liberty file")
    library = libpairs.read_library(path)
    cell = libpairs.find_cell(path, library, cell_name)
    scale = liberty_unit(path, library)
    values = {pin: libpairs.pin_capacitance(path, cell, pin) * scale for pin in pins}
    return values, pin_directions(cell)


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Simulated input capacitance of SABL pin pairs.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("X", "X_N"))
    parser.add_argument("--clock", default="CLK")
    parser.add_argument("--lib", default=libpairs.DEFAULT_LIB)
    energy.signoff_options(parser)
    args = parser.parse_args(argv)

    energy.signoff_check(parser, args)
    args.lib = energy.corner_path(parser, "--lib", args.lib)

    pins = [pin for pair in args.pair for pin in pair] + [args.clock]
    names = [libpairs.figure_name(pin) for pin in pins]
    if len(set(names)) != len(names):
        parser.error(f"the pins {' '.join(pins)} repeat, or two of them print under one name")
    args.pair = [tuple(pair) for pair in args.pair]
    return args


def cell_ports(args, directions):
    netlist = os.path.abspath(args.netlist)
    if not os.path.isfile(netlist):
        raise BenchError(f"{netlist}: no such netlist")
    cell, ports = energy.subckt_ports(netlist, args.cell)

    inputs = [pin for pair in args.pair for pin in pair] + [args.clock]
    missing = [pin for pin in inputs + SUPPLIES if pin not in ports]
    if missing:
        raise BenchError(f"{netlist}: {cell} has no port {', '.join(missing)} (it has {' '.join(ports)})")
    unpaired = [pin for pin, direction in directions.items() if direction == "input" and pin not in inputs]
    if unpaired:
        raise BenchError(f"{args.lib}: input {', '.join(unpaired)} of {cell} is in no --pair")
    outputs = [port for port in ports if port not in inputs + SUPPLIES]
    strays = [port for port in outputs if directions.get(port) != "output"]
    if strays:
        raise BenchError(f"{args.lib}: port {', '.join(strays)} of {cell} is neither a paired input, "
                         f"the clock nor an output pin of the Liberty")
    return netlist, cell, ports, outputs


def run(argv=None):
    args = arguments(argv)
    pins = [pin for pair in args.pair for pin in pair]
    liberty, directions = liberty_capacitances(args.lib, args.cell, pins)
    netlist, cell, ports, outputs = cell_ports(args, directions)
    header = os.path.abspath(args.header)
    if not os.path.isfile(header):
        raise BenchError(f"{header}: no such header")

    folder = os.path.abspath(args.dir)
    os.makedirs(folder, exist_ok=True)
    points = make_points(args.pair, args.clock)
    text, samples = deck_text(f"{DECK} {cell}", header, netlist, cell, ports, outputs, points, args.vdd)

    energy.write_spiceinit(folder)
    log, output, wall = energy.run_deck(folder, DECK, text)
    found = energy.parse_log(output, log, {}, samples)
    simulated = capacitances(points, found, args.vdd, log)
    characterised = capacitances(points, found, args.vdd, log, characterised=True)
    lines = figures(args.pair, simulated, liberty, characterised)

    print(f"pincap.py: {len(points)} points in {wall:.1f} s wall", file=sys.stderr)
    for name, value in lines:
        print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    try:
        return run(argv)
    except BenchError as error:
        print(f"pincap.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
