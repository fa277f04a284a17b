#!/usr/bin/env python3
# ==============================================================================
#  release.py    SABL release tables against pairs that fall with CLK
# ==============================================================================

import argparse
import collections
import concurrent.futures
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "energy"))
sys.path.insert(0, HERE)

import energy

from check import CheckError, parse_log, parse_number, read_liberty
from energy import BenchError
from sabl_late import liberty_table

OUTPUTS = ("Y", "Y_N")
CLOCK   = "CLK"
DATA    = ("A", "B")
TABLES  = (("cell_fall", "delay"), ("fall_transition", "slew"))
POINTS  = ("first", "middle", "last")

# Pair timings: held high through both cycles, or the set rail rising
# ARRIVAL_NS after the CLK rise ends and falling a lag after the CLK fall
# starts; a lag runs from the start of one ramp to the start of the other,
# and both ramps are the CLK ramp.  The lags run from 0 in steps of
# LAG_STEP_NS to LAG_PAST_NS beyond the table's cell_fall at each output
# and grid point.
HELD        = "held"
LAG_STEP_NS = 0.05
LAG_PAST_NS = 0.3
LAG_DIGITS  = 6
ARRIVAL_NS  = 0.2

# The truncation error sets the time step: with its default trtol of 7 a
# deck of four instances read the sharpest release transition of
# sabl_and2_x1 2.6 % above a run of 2 ps steps, and with trtol=1 0.8 %
FIRST_EDGE_NS   = 0.5
SETTLE_NS       = 6.0
SLEW_SHARE      = 0.6
STEP_PS         = 1.0
LARGEST_STEP_NS = 0.2
OPTIONS         = "method=gear reltol=1e-4 trtol=1"

RELATIVE_LIMIT = 0.05
FLOOR_NS       = 0.002
SENSE_FRACTION = 0.10
VOLTAGE_MATCH  = 1e-6
DECK           = "release"

Instance = collections.namedtuple("Instance", "number output point state timing slew load")


def timing_name(timing):
    return timing if timing == HELD else f"lag {timing:g} ns"


# ------------------------------------------------------------------------------
#  Liberty
# ------------------------------------------------------------------------------

# Both release tables of each output, in ns and pF, with the library supply
def release_tables(path, cell, vdd):
    library = read_liberty(path)
    voltage = parse_number(library.simple.get("nom_voltage", "missing"), f"{path}: nom_voltage")
    if abs(voltage - vdd) > VOLTAGE_MATCH:
        raise CheckError(f"{path}: nom_voltage is {voltage:g} V, the bench runs at {vdd:g} V")

    tables = {}
    for output in OUTPUTS:
        for name, quantity in TABLES:
            tables[(output, quantity)] = liberty_table(path, cell, output, CLOCK, name)
        delay = tables[(output, "delay")]
        slew = tables[(output, "slew")]
        if delay["slews_ns"] != slew["slews_ns"] or delay["loads_pf"] != slew["loads_pf"]:
            raise CheckError(f"{path}: {cell} {output} cell_fall and fall_transition have other indices")
    return tables


def grid_points(table):
    rows = len(table["slews_ns"])
    columns = len(table["loads_pf"])
    return {"first": (0, 0), "middle": (rows // 2, columns // 2), "last": (rows - 1, columns - 1)}


# ------------------------------------------------------------------------------
#  Instances
# ------------------------------------------------------------------------------

# Lags from 0 in steps to past beyond the table's cell_fall, rounded so
# that equal lags compare equal
def sweep_lags(cell_fall_ns, step_ns, past_ns):
    if step_ns <= 0:
        raise BenchError(f"the lag step is {step_ns:g} ns, not positive")
    if past_ns < 0:
        raise BenchError(f"the lags end {past_ns:g} ns past cell_fall, not at or after it")
    lags = []
    end = cell_fall_ns + past_ns
    while True:
        lag = round(len(lags) * step_ns, LAG_DIGITS)
        if lag > end + 10 ** -LAG_DIGITS:
            return lags
        lags.append(lag)


# State s holds A = s >> 1 and B = s & 1; each state raises exactly one
# output, whose release it times with the pairs held and at every lag
def make_instances(table_of_function, tables, step_ns=LAG_STEP_NS, past_ns=LAG_PAST_NS):
    instances = []
    for output in OUTPUTS:
        delay = tables[(output, "delay")]
        for point, (row, column) in grid_points(delay).items():
            timings = [HELD] + sweep_lags(delay["values_ns"][row][column], step_ns, past_ns)
            for state, value in enumerate(table_of_function):
                if value != (output == "Y"):
                    continue
                for timing in timings:
                    instances.append(Instance(len(instances) + 1, output, point, state, timing,
                                              delay["slews_ns"][row], delay["loads_pf"][column]))
    return instances


def ramp_ns(slew):
    return slew / SLEW_SHARE


def half_ns(slew):
    return SETTLE_NS + 3 * ramp_ns(slew)


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{moment:.6g}n {level * vdd:.6g}" for moment, level in points) + ")"


def clock_points(slew):
    ramp = ramp_ns(slew)
    half = half_ns(slew)
    points = [(0.0, 0)]
    for cycle in range(2):
        rise = FIRST_EDGE_NS + 2 * cycle * half
        points += [(rise, 0), (rise + ramp, 1), (rise + half, 1), (rise + half + ramp, 0)]
    return points


def rail_points(slew, timing):
    ramp = ramp_ns(slew)
    half = half_ns(slew)
    points = [(0.0, 0)]
    for cycle in range(2):
        rise = FIRST_EDGE_NS + 2 * cycle * half + ramp + ARRIVAL_NS
        fall = FIRST_EDGE_NS + (2 * cycle + 1) * half + timing
        points += [(rise, 0), (rise + ramp, 1), (fall, 1), (fall + ramp, 0)]
    return points


def node(instance, port):
    return f"i{instance.number}_{port.lower()}"


def measure_names(instance):
    names = []
    for cycle in (1, 2):
        names += [f"d{instance.number}_{cycle}", f"s{instance.number}_{cycle}", f"h{instance.number}_{cycle}"]
    names.append(f"o{instance.number}")
    return names


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

# One deck a CLK slew: every instance shares the clock, and each has its own
# rails, so the held and falling pairs of a state run side by side
def deck_text(title, header, netlist, cell, ports, instances, other_load, vdd):
    slews = {instance.slew for instance in instances}
    if len(slews) != 1:
        raise BenchError(f"a deck takes one CLK slew, not {sorted(slews)}")
    slew = slews.pop()
    half = half_ns(slew)
    stop = FIRST_EDGE_NS + 4 * half

    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".option {OPTIONS}",
             "",
             f"vsupply vdd 0 {vdd:g}",
             f"vclk clk 0 {pwl(clock_points(slew), vdd)}",
             ""]
    measures = []
    saved = ["v(clk)"]
    for instance in instances:
        bits = {rail: (instance.state >> (1 - position)) & 1 for position, rail in enumerate(DATA)}
        other = OUTPUTS[1 - OUTPUTS.index(instance.output)]
        connections = {port: node(instance, port) for port in ports}
        connections.update({CLOCK: "clk", "VDD": "vdd", "VSS": "0"})
        lines += [f"* {instance.output} {instance.point}, A={bits['A']} B={bits['B']}, "
                  f"{timing_name(instance.timing)}",
                  energy.instance(instance.number, cell, ports, connections, netlist)]
        for rail in DATA:
            for pin, level in ((rail, bits[rail]), (rail + "_N", 1 - bits[rail])):
                if not level:
                    source = "0"
                elif instance.timing == HELD:
                    source = f"{vdd:g}"
                else:
                    source = pwl(rail_points(slew, instance.timing), vdd)
                lines.append(f"v{instance.number}_{pin.lower()} {node(instance, pin)} 0 {source}")
        lines += [f"c{instance.number}_out {node(instance, instance.output)} 0 {instance.load:g}p",
                  f"c{instance.number}_other {node(instance, other)} 0 {other_load:g}p",
                  ""]

        out = f"v({node(instance, instance.output)})"
        saved += [out, f"v({node(instance, other)})"]
        for cycle in (1, 2):
            number = instance.number
            measures += [
                f".meas tran d{number}_{cycle} trig v(clk) val={vdd / 2:.6g} fall={cycle} "
                f"targ {out} val={vdd / 2:.6g} fall={cycle}",
                f".meas tran s{number}_{cycle} trig {out} val={0.8 * vdd:.6g} fall={cycle} "
                f"targ {out} val={0.2 * vdd:.6g} fall={cycle}",
                f".meas tran h{number}_{cycle} find {out} at={FIRST_EDGE_NS + (2 * cycle - 1) * half:.6g}n"]
        measures.append(f".meas tran o{instance.number} max v({node(instance, other)}) "
                        f"from=0 to={stop:.6g}n")

    lines += [".save " + " ".join(saved),
              f".tran {STEP_PS:g}p {stop:.6g}n 0 {LARGEST_STEP_NS:g}n",
              *measures,
              ".end",
              ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------

# The output must be high when CLK starts to fall and its partner must stay
# low throughout, so a state or rail given the wrong sense fails
def sense_faults(instance, found, vdd):
    faults = []
    where = (f"{instance.output} {instance.point}, state {instance.state:02b}, "
             f"{timing_name(instance.timing)}")
    for cycle in (1, 2):
        level = found[f"h{instance.number}_{cycle}"]
        if level <= (1 - SENSE_FRACTION) * vdd:
            faults.append(f"{where}: {instance.output} is {level:.4g} V when CLK falls in cycle {cycle}")
        for name in (f"d{instance.number}_{cycle}", f"s{instance.number}_{cycle}"):
            if found[name] <= 0:
                faults.append(f"{where}: measure {name} is {found[name]:.4g} s, not positive")
    peak = found[f"o{instance.number}"]
    if peak >= SENSE_FRACTION * vdd:
        faults.append(f"{where}: the other output reaches {peak:.4g} V")
    return faults


# Slowest delay and transition of each output and grid point, over states,
# pair timings and both cycles, each with the timing that gave it
def slowest(instances, found, timings=None):
    worst = {}
    for instance in instances:
        if timings is not None and instance.timing not in timings:
            continue
        for quantity, prefix in (("delay", "d"), ("slew", "s")):
            key = (instance.output, instance.point, quantity)
            for cycle in (1, 2):
                value = found[f"{prefix}{instance.number}_{cycle}"] * 1e9
                if key not in worst or value > worst[key][0]:
                    worst[key] = (value, instance.timing)
    return worst


def compare(table_ns, simulated_ns):
    limit = max(RELATIVE_LIMIT * table_ns, FLOOR_NS)
    return {"error_pct": (simulated_ns - table_ns) / table_ns * 100,
            "within": abs(simulated_ns - table_ns) <= limit}


def figures(tables, worst, held):
    lines = []
    misses = 0
    largest = None
    largest_held = None
    for output in OUTPUTS:
        for point, (row, column) in grid_points(tables[(output, "delay")]).items():
            for name, quantity in TABLES:
                table_ns = tables[(output, quantity)]["values_ns"][row][column]
                if table_ns <= 0:
                    raise CheckError(f"{output} {name} at {point} point ({row}, {column}) "
                                     f"is {table_ns:g} ns, not positive")
                simulated_ns, timing = worst[(output, point, quantity)]
                result = compare(table_ns, simulated_ns)
                held_pct = compare(table_ns, held[(output, point, quantity)][0])["error_pct"]
                misses += not result["within"]
                if largest is None or abs(result["error_pct"]) > abs(largest):
                    largest = result["error_pct"]
                if largest_held is None or abs(held_pct) > abs(largest_held):
                    largest_held = held_pct
                stem = f"{output.lower()}_{point}_{name}"
                lines += [(f"{stem}_table_ps", table_ns * 1e3),
                          (f"{stem}_simulated_ps", simulated_ns * 1e3),
                          (f"{stem}_lag_ns", -1.0 if timing == HELD else timing),
                          (f"{stem}_error_pct", result["error_pct"])]
    lines += [("release_misses", misses),
              ("release_error_pct", largest),
              ("release_held_error_pct", largest_held)]
    return lines


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Release tables of a SABL gate against pairs held and falling "
                                                 "at every lag after CLK.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--function", required=True, metavar="EXPR",
                        help="Y of inputs A and B in & | ^ ! and parentheses, e.g. 'A&B'")
    parser.add_argument("--lib", default=os.path.join(ROOT, "views", "lib", "oddrail_{corner}.lib"))
    parser.add_argument("--lag-step", type=float, default=LAG_STEP_NS, metavar="NS",
                        help=f"step of the lags from 0 (default {LAG_STEP_NS:g} ns)")
    parser.add_argument("--lag-past", type=float, default=LAG_PAST_NS, metavar="NS",
                        help=f"the lags end NS beyond the cell_fall of each output and grid point "
                             f"(default {LAG_PAST_NS:g} ns)")
    energy.signoff_options(parser)
    args = parser.parse_args(argv)

    energy.signoff_check(parser, args)
    args.lib = energy.corner_path(parser, "--lib", args.lib)
    return args


def run(argv=None):
    args = arguments(argv)
    table_of_function = energy.truth_table(args.function)
    tables = release_tables(args.lib, args.cell, args.vdd)
    for path in (args.netlist, args.header):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    netlist = os.path.abspath(args.netlist)
    cell, ports = energy.subckt_ports(netlist, args.cell)
    missing = [port for port in (CLOCK, "VDD", "VSS") + OUTPUTS + DATA + tuple(rail + "_N" for rail in DATA)
               if port not in ports]
    if missing:
        raise BenchError(f"{netlist}: {cell} has no port {', '.join(missing)} (it has {' '.join(ports)})")

    folder = os.path.abspath(args.dir)
    os.makedirs(folder, exist_ok=True)
    energy.write_spiceinit(folder)
    instances = make_instances(table_of_function, tables, args.lag_step, args.lag_past)
    other_load = min(tables[(output, "delay")]["loads_pf"][0] for output in OUTPUTS)
    # One deck a CLK slew and pair timing: the instances of a deck share
    # their edges, so no instance's edge shortens another's time steps
    groups = collections.defaultdict(list)
    for instance in instances:
        groups[(instance.slew, -1.0 if instance.timing == HELD else instance.timing)].append(instance)

    def one(item):
        number, group = item
        name = f"{DECK}_{number}"
        text = deck_text(f"{DECK} {cell} at CLK slew {group[0].slew:g} ns, {timing_name(group[0].timing)}",
                         os.path.abspath(args.header), netlist, cell, ports, group, other_load, args.vdd)
        log, output, wall = energy.run_deck(folder, name, text)
        names = [name for instance in group for name in measure_names(instance)]
        return parse_log(output, log, names), wall

    jobs = int(os.environ.get("JOBS") or os.cpu_count() or 1)
    found = {}
    walls = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(groups)))) as pool:
        for values, wall in pool.map(one, enumerate((groups[key] for key in sorted(groups)), 1)):
            found.update(values)
            walls.append(wall)

    faults = [fault for instance in instances for fault in sense_faults(instance, found, args.vdd)]
    if faults:
        raise BenchError("wrong sense:\n" + "\n".join(faults[:20]))
    lines = figures(tables, slowest(instances, found), slowest(instances, found, {HELD}))

    print(f"release.py: {len(instances)} instances in {len(walls)} decks, "
          f"{max(walls):.1f} s wall for the longest", file=sys.stderr)
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    try:
        return run(argv)
    except (BenchError, CheckError) as error:
        print(f"release.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
