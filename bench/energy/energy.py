# ==============================================================================
#  energy.py    Sixteen transition energies of a two-input gate
# ==============================================================================

import argparse
import collections
import concurrent.futures
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# State s holds A = s >> 1 and B = s & 1. After the two warm-up cycles the
# order visits each of the 16 (previous, current) pairs once.
WARM_UP = [3, 3]
ORDER   = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0]

CYCLE_NS       = 8.0
STEP_PS        = 5.0
RELTOL         = 1e-4
EDGE_NS        = 0.1
RISE_DELAY_NS  = 0.2
RELEASES_NS    = [0.0, 0.2, 0.5]
RVSS_OHM       = 1.0
TIMEOUT_S      = 1200
FIGURES_FILE   = "figures.txt"
WINDOW_MATCH_S = 1e-13
SAMPLE_LEAD    = 1 / 16
HIGH_FRACTION  = 0.8
LOW_FRACTION   = 0.2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s+from=\s*({NUMBER})\s+to=\s*({NUMBER})\s*$")
LEVEL_LINE   = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
ERROR_LINE   = re.compile(r"error|fatal|failed|timestep too small|no such vector|"
                          r"could not find|unknown model|can't find", re.IGNORECASE)


class BenchError(Exception):
    pass


def state_name(state):
    return f"{state >> 1}{state & 1}"


def transitions():
    return [(ORDER[index], ORDER[index + 1]) for index in range(len(ORDER) - 1)]


def energy_name(previous, current):
    return f"e_{state_name(previous)}_{state_name(current)}_fJ"


# ------------------------------------------------------------------------------
#  Cell function
# ------------------------------------------------------------------------------

# Bit s of a mask is the value in state s, so A is 1100 and B is 1010
MASKS = {"A": 0b1100, "B": 0b1010}
ALL   = 0b1111


def truth_table(text):
    tokens = [char for char in text if not char.isspace()]
    position = 0

    def fail(reason):
        raise BenchError(f"--function '{text}': {reason}")

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    # Loosest first: | then ^ then &
    def binary(level):
        if level == 3:
            return unary()
        operator = "|^&"[level]
        value = binary(level + 1)
        while peek() == operator:
            take()
            right = binary(level + 1)
            value = {"|": value | right, "^": value ^ right, "&": value & right}[operator]
        return value

    def unary():
        token = peek()
        if token is None:
            fail("ends where an operand is wanted")
        take()
        if token == "!":
            return ALL ^ unary()
        if token in MASKS:
            return MASKS[token]
        if token == "(":
            value = binary(0)
            if peek() != ")":
                fail(f"has '{peek()}' where ')' is wanted" if peek() else "has an unclosed '('")
            take()
            return value
        fail(f"has '{token}' where an operand is wanted")

    if not tokens:
        fail("is empty")
    mask = binary(0)
    if peek() is not None:
        fail(f"has '{peek()}' where an operator is wanted")
    return [(mask >> state) & 1 for state in range(4)]


# ------------------------------------------------------------------------------
#  Subcircuit ports
# ------------------------------------------------------------------------------

def subckt_ports(path, name=None):
    try:
        with open(path, encoding="utf-8") as handle:
            raw = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: can't read the netlist: {error}") from None

    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.strip()
        if stripped.startswith("+") and lines:
            lines[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append([number, stripped])

    found = {}
    for number, text in lines:
        fields = text.split()
        if fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise BenchError(f"{path}:{number}: .subckt without a name")
        ports = [field for field in fields[2:] if "=" not in field]
        found[fields[1]] = ports

    if name is None:
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} subcircuits; name the cell with --cell")
        name = next(iter(found))
    if name not in found:
        raise BenchError(f"{path}: no .subckt {name}")
    return name, found[name]


def instance(label, cell, ports, connections, path):
    missing = [port for port in connections if port not in ports]
    if missing:
        raise BenchError(f"{path}: {cell} has no port {', '.join(missing)} (it has {' '.join(ports)})")
    unset = [port for port in ports if port not in connections]
    if unset:
        raise BenchError(f"{path}: the bench leaves port {', '.join(unset)} of {cell} unconnected")
    return f"x{label} {' '.join(connections[port] for port in ports)} {cell}"


# ------------------------------------------------------------------------------
#  Timeline
# ------------------------------------------------------------------------------

Sample = collections.namedtuple("Sample", "cycle state phase moment")


class Plan:

    def __init__(self, levels, windows, stop, samples):
        self.levels = levels
        self.windows = windows
        self.stop = stop
        self.samples = samples


def bit(state, position):
    return (state >> (1 - position)) & 1


# Cycle n is precharge (CLK low) then evaluation (CLK high). The true rail
# rises RISE_DELAY_NS after CLK rises and falls `release` after CLK falls.
# Windows start and end T/8 before a CLK fall, where the gate is quiet, so
# one window holds the release of p and the evaluation of c. The outputs
# are sampled T/16 before each CLK edge of the measured cycles.
def sabl_plan(cycle, release):
    states = WARM_UP + ORDER
    half = cycle / 2
    levels = {"CLK": [], "A": [], "A_N": [], "B": [], "B_N": []}

    for n, state in enumerate(states):
        start = n * cycle
        levels["CLK"] += [(start + half, 1), (start + cycle, 0)]
        for position, rail in enumerate(["A", "B"]):
            lit = rail if bit(state, position) else rail + "_N"
            levels[lit] += [(start + half + RISE_DELAY_NS, 1), (start + cycle + release, 0)]

    windows = []
    for index in range(len(ORDER) - 1):
        end_of_previous = (len(WARM_UP) + index + 1) * cycle
        windows.append((end_of_previous - cycle / 8, end_of_previous + cycle - cycle / 8))

    samples = []
    for n in range(len(WARM_UP), len(states)):
        start = n * cycle
        samples.append(Sample(n, states[n], "precharge", start + half - cycle * SAMPLE_LEAD))
        samples.append(Sample(n, states[n], "evaluation", start + cycle - cycle * SAMPLE_LEAD))

    stop = len(states) * cycle + release + cycle / 8
    return Plan(levels, windows, stop, samples)


# Inputs of cycle n change a quarter cycle in, and windows run cycle to cycle
def static_plan(cycle):
    states = WARM_UP + ORDER
    levels = {"A": [], "B": []}
    for n, state in enumerate(states):
        for position, rail in enumerate(["A", "B"]):
            levels[rail].append((n * cycle + cycle / 4, bit(state, position)))

    windows = []
    for index in range(len(ORDER) - 1):
        start = (len(WARM_UP) + index + 1) * cycle
        windows.append((start, start + cycle))
    samples = [Sample(n, states[n], "settled", (n + 1) * cycle - cycle * SAMPLE_LEAD)
               for n in range(len(WARM_UP), len(states))]

    stop = windows[-1][1] + cycle / 8
    return Plan(levels, windows, stop, samples)


# The source feeds an inverting driver, so it carries the complement
def driver_source(events, vdd):
    level = 0
    points = [(0.0, 1 - level)]
    for moment, value in sorted(events):
        if value == level:
            continue
        points += [(moment, 1 - level), (moment + EDGE_NS, 1 - value)]
        level = value
    return "pwl(" + " ".join(f"{moment:.6g}n {value * vdd:.6g}" for moment, value in points) + ")"


# ------------------------------------------------------------------------------
#  Deck writing
# ------------------------------------------------------------------------------

class Bench:

    def __init__(self, args):
        self.style = args.style
        self.header = os.path.abspath(args.header)
        self.netlist = os.path.abspath(args.netlist)
        self.driver_netlist = os.path.abspath(args.driver_netlist)
        self.cell, self.cell_ports = subckt_ports(self.netlist, args.cell)
        self.driver, self.driver_ports = subckt_ports(self.driver_netlist, args.driver)
        self.inputs = args.inputs
        self.output = args.output
        self.clock = args.clock
        self.hold = args.hold
        self.table = truth_table(args.function)
        self.vdd = args.vdd
        self.step = args.step
        self.same_file = self.netlist == self.driver_netlist

    def ports(self):
        if self.style == "sabl":
            pins = {"A": self.inputs[0], "A_N": self.inputs[0] + "_N",
                    "B": self.inputs[1], "B_N": self.inputs[1] + "_N", "CLK": self.clock}
            outputs = [self.output, self.output + "_N"]
        else:
            pins = {"A": self.inputs[0], "B": self.inputs[1]}
            outputs = [self.output]
        return pins, outputs

    def checks(self, plan):
        return level_checks(plan, self.table, self.ports()[1])

    def driver_line(self, label, source, target, supply):
        return instance(label, self.driver, self.driver_ports,
                        {"A": source, "Y": target, "VDD": supply, "VSS": "0"}, self.driver_netlist)

    def deck(self, plan, title, trace=None):
        pins, outputs = self.ports()
        lines = [title,
                 f".include {self.header}",
                 f".include {self.netlist}"]
        if not self.same_file:
            lines.append(f".include {self.driver_netlist}")
        lines += [f".option reltol={RELTOL:g}", ""]

        # Supplies
        lines += ["* supplies",
                  f"vdut  vdd_dut  0 {self.vdd:g}",
                  f"vload vdd_load 0 {self.vdd:g}",
                  f"vdrv  vdd_drv  0 {self.vdd:g}",
                  "vrvss vss_dut vss_rvss 0",
                  f"rvss  vss_rvss 0 {RVSS_OHM:g}",
                  ""]

        # Input drivers
        lines.append("* input drivers")
        for role, events in plan.levels.items():
            net = "dut_" + role.lower()
            lines.append(f"vin_{role.lower()} in_{role.lower()} 0 {driver_source(events, self.vdd)}")
            lines.append(self.driver_line(f"drv_{role.lower()}", f"in_{role.lower()}", net, "vdd_drv"))
        lines.append("")

        # Cell under test
        dut = {pins[role]: "dut_" + role.lower() for role in pins}
        dut.update({name: "out_" + name.lower() for name in outputs})
        dut.update({"VDD": "vdd_dut", "VSS": "vss_dut"})
        lines += ["* cell under test", instance("dut", self.cell, self.cell_ports, dut, self.netlist), ""]

        # Load gate and its held inputs
        lines.append("* load gate")
        held = {"B": self.hold, "B_N": 1 - self.hold}
        load = {"VDD": "vdd_load", "VSS": "0"}
        load[pins["A"]] = "out_" + outputs[0].lower()
        if self.style == "sabl":
            load[pins["A_N"]] = "out_" + outputs[1].lower()
            load[pins["CLK"]] = "load_clk"
            lines.append(self.driver_line("drv_load_clk", "in_clk", "load_clk", "vdd_drv"))
        for role in [role for role in ("B", "B_N") if role in pins]:
            level = held[role]
            lines.append(f"vhold_{role.lower()} in_hold_{role.lower()} 0 {(1 - level) * self.vdd:g}")
            lines.append(self.driver_line(f"drv_hold_{role.lower()}", f"in_hold_{role.lower()}",
                                          "hold_" + role.lower(), "vdd_drv"))
            load[pins[role]] = "hold_" + role.lower()
        load.update({name: "load_" + name.lower() for name in outputs})
        lines += [instance("load", self.cell, self.cell_ports, load, self.netlist), ""]

        # Only the vectors that the measures read are kept, which saves
        # about an eighth of the run time on an extracted SABL gate
        saved = ["i(vdut)", "i(vrvss)"] + [f"v(out_{name.lower()})" for name in outputs]
        lines += [".save " + " ".join(saved), ""]

        # Run and measures
        lines += [".control",
                  f"tran {self.step:g}p {plan.stop:.6g}n 0 {self.step:g}p",
                  "let supply = -i(vdut)",
                  "let heat = i(vrvss) * i(vrvss) * " + f"{RVSS_OHM:g}"]
        for name, window in transition_windows(plan.windows).items():
            lines.append(measure(name, "supply" if name.startswith("q_") else "heat", window))
        for name, check in self.checks(plan).items():
            lines.append(f"meas tran {name} find v({check.net}) at={check.sample.moment:.6g}n")
        if trace:
            lines.append(f"wrdata {trace} supply")
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Log reading
# ------------------------------------------------------------------------------

# Supply energy is VDD times the integral of the source current over the
# window; the source also pays for the 1-ohm VSS resistor's heat
def measure(name, vector, window):
    start, end = window
    return f"meas tran {name} integ {vector} from={start:.6g}n to={end:.6g}n"


def transition_windows(windows):
    wanted = {}
    for (previous, current), window in zip(transitions(), windows):
        suffix = f"{state_name(previous)}_{state_name(current)}"
        wanted["q_" + suffix] = window
        wanted["r_" + suffix] = window
    return wanted


# ngspice exits 0 after a failed measure and clips a window that runs past
# the end of the run, so every measure line is read back with its window
def parse_log(text, path, wanted, levels=()):
    problems = []
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR_LINE.search(line):
            problems.append(f"{path}:{number}: {line.strip()}")
    if problems:
        raise BenchError("ngspice reported:\n" + "\n".join(problems[:20]))

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        name = stripped.split("=")[0].strip() if "=" in stripped else ""
        if name not in wanted and name not in levels:
            continue
        match = (MEASURE_LINE if name in wanted else LEVEL_LINE).match(stripped)
        if not match:
            raise BenchError(f"{path}:{number}: can't read the measure line: {stripped}")
        if name in found:
            raise BenchError(f"{path}:{number}: measure {name} given a second time")
        numbers = [float(item) for item in match.groups()[1:]]
        if not all(math.isfinite(item) for item in numbers):
            raise BenchError(f"{path}:{number}: measure {name} is not finite: {stripped}")
        if name in wanted:
            start, end = numbers[1:]
            want_start, want_end = (moment * 1e-9 for moment in wanted[name])
            if abs(start - want_start) > WINDOW_MATCH_S or abs(end - want_end) > WINDOW_MATCH_S:
                raise BenchError(f"{path}:{number}: measure {name} ran from {start:.6g} to {end:.6g} s, "
                                 f"not {want_start:.6g} to {want_end:.6g} s")
        found[name] = numbers[0]

    missing = [name for name in list(wanted) + list(levels) if name not in found]
    if missing:
        raise BenchError(f"{path}: no measure {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
#  Output levels
# ------------------------------------------------------------------------------

Check = collections.namedtuple("Check", "port net sample wanted")


# Precharge holds both rails low; evaluation and a settled static output
# follow the function, and the complement rail its inverse
def level_checks(plan, table, ports):
    checks = {}
    for sample in plan.samples:
        for inverted, port in enumerate(ports):
            net = "out_" + port.lower()
            wanted = 0 if sample.phase == "precharge" else table[sample.state] ^ inverted
            checks[f"v_{net}_{sample.cycle:02d}_{sample.phase}"] = Check(port, net, sample, wanted)
    return checks


def check_levels(found, checks, vdd, where):
    high = HIGH_FRACTION * vdd
    low = LOW_FRACTION * vdd
    problems = []
    for name, check in checks.items():
        value = found[name]
        if check.wanted and value <= high:
            bound = f"not above {high:.4g} V"
        elif not check.wanted and value >= low:
            bound = f"not below {low:.4g} V"
        else:
            continue
        sample = check.sample
        problems.append(f"{where}: cycle {sample.cycle}, state AB={state_name(sample.state)}, {sample.phase} "
                        f"at {sample.moment:.6g} ns: {check.port} is {value:.4g} V, {bound}")
    if problems:
        more = [f"and {len(problems) - 20} more"] if len(problems) > 20 else []
        raise BenchError("the cell gives a wrong output level:\n" + "\n".join(problems[:20] + more))


def femtojoules(charge, vdd):
    return charge * vdd * 1e15


def energies(measures, vdd):
    supply = {}
    resistor = {}
    for previous, current in transitions():
        suffix = f"{state_name(previous)}_{state_name(current)}"
        supply[(previous, current)] = femtojoules(measures["q_" + suffix], vdd)
        resistor[(previous, current)] = measures["r_" + suffix] * 1e15
    return supply, resistor


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def figures(table, where="the bench"):
    values = list(table.values())
    largest = max(values)
    least = min(values)
    if largest <= 0:
        raise BenchError(f"{where}: the largest transition energy is {largest:.6g} fJ, "
                         f"not positive, so NED has no meaning")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise BenchError(f"{where}: the mean transition energy is {mean:.6g} fJ, not positive")

    # Population standard deviation over the 16 transitions
    spread = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))

    history = 0.0
    for current in range(4):
        column = [energy for (previous, now), energy in table.items() if now == current]
        history = max(history, max(column) - min(column))

    return {"ned_pct":     (largest - least) / largest * 100,
            "nsd_pct":     spread / mean * 100,
            "history_pct": history / mean * 100,
            "mean_fJ":     mean}


# Each figure takes its worst run; the 16 energies are those of the run
# with the largest NED
def worst(runs):
    summary = {}
    for name in ("ned_pct", "nsd_pct", "history_pct", "mean_fJ", "rvss_fJ"):
        summary[name] = max(run["figures"][name] for run in runs)
    chosen = max(runs, key=lambda run: run["figures"]["ned_pct"])
    return summary, chosen


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI:
        path = os.path.join(KIT, "osdi", model)
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such OSDI model")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)

    executable = shutil.which("ngspice")
    if not executable:
        raise BenchError("ngspice is not on the PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    began = time.monotonic()
    try:
        result = subprocess.run([executable, "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran past {TIMEOUT_S} s") from None
    wall = time.monotonic() - began

    output = result.stdout + result.stderr
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(output)
    if result.returncode != 0:
        shown = [f"{log}:{number}: {line.strip()}" for number, line in enumerate(output.splitlines(), start=1)
                 if ERROR_LINE.search(line)] or output.strip().splitlines()[-10:]
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}, log {log}:\n" + "\n".join(shown[:20]))
    return log, output, wall


def simulate(bench, folder, plans, trace=False):
    write_spiceinit(folder)
    jobs = int(os.environ.get("JOBS") or os.cpu_count() or 1)

    def one(item):
        name, plan = item
        trace_path = os.path.join(folder, name + ".current") if trace else None
        log, output, wall = run_deck(folder, name, bench.deck(plan, f"energy {bench.cell} {name}", trace_path))
        checks = bench.checks(plan)
        found = parse_log(output, log, transition_windows(plan.windows), checks)
        check_levels(found, checks, bench.vdd, log)
        supply, resistor = energies(found, bench.vdd)
        return {"name": name, "energies": supply, "resistor": resistor, "wall": wall,
                "figures": dict(figures(supply, log), rvss_fJ=max(resistor.values()))}

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(plans)))) as pool:
        futures = [pool.submit(one, item) for item in plans]
        runs = []
        problems = []
        for future in futures:
            try:
                runs.append(future.result())
            except BenchError as error:
                problems.append(str(error))
    if problems:
        raise BenchError("\n".join(problems))
    return runs


def plans_for(args):
    if args.style == "static":
        return [("static", static_plan(args.cycle))]
    return [(f"release_{release:g}ns", sabl_plan(args.cycle, release)) for release in args.releases]


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is '{text}', not a number") from None


# Netlist, header, run folder and supply of a signoff command bench, from
# its environment unless given
def signoff_options(parser):
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=environment_number("SIGNOFF_VDD"))


def signoff_check(parser, args):
    for option in ("netlist", "header", "dir", "vdd"):
        if getattr(args, option) is None:
            parser.error(f"--{option} or SIGNOFF_{option.upper()} is needed")
    if args.vdd <= 0:
        parser.error(f"the supply is {args.vdd} V")


# A path that names {corner} takes the corner that signoff runs
def corner_path(parser, option, path):
    if "{corner}" not in path:
        return path
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        parser.error(f"{option} {path} names a corner, and SIGNOFF_CORNER is not set")
    return path.replace("{corner}", corner)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Supply energy of the 16 input transitions of a gate.")
    parser.add_argument("--style", choices=["sabl", "static"], required=True)
    parser.add_argument("--hold", type=int, choices=[0, 1], required=True,
                        help="level of the load gate's second input")
    parser.add_argument("--function", required=True, metavar="EXPR",
                        help="output Y of inputs A and B in & | ^ ! and parentheses, e.g. 'A^B'")
    parser.add_argument("--cell", help="subcircuit under test; the netlist's only one by default")
    parser.add_argument("--inputs", nargs=2, default=["A", "B"], metavar=("A", "B"))
    parser.add_argument("--output", default="Y")
    parser.add_argument("--clock", default="CLK")
    parser.add_argument("--driver", default="hv_inv_x1")
    parser.add_argument("--driver-netlist", default=os.path.join(ROOT, "views", "spice", "hv_inv_x1.spice"))
    parser.add_argument("--cycle", type=float, default=CYCLE_NS, help="cycle in ns")
    parser.add_argument("--step", type=float, default=STEP_PS, help="largest time step in ps")
    parser.add_argument("--releases", type=float, nargs="+", default=RELEASES_NS,
                        help="input release after the CLK fall in ns, one run each")
    parser.add_argument("--trace", action="store_true", help="also write each run's supply current")
    signoff_options(parser)
    args = parser.parse_args(argv)

    signoff_check(parser, args)
    if args.cycle <= 4 * (max(args.releases) + RISE_DELAY_NS + EDGE_NS):
        parser.error(f"a {args.cycle} ns cycle is too short for the releases {args.releases} ns")
    return args


def figure_line(name, value):
    return f"{name} = {value:.6g}"


def run(argv=None):
    args = arguments(argv)
    bench = Bench(args)
    os.makedirs(args.dir, exist_ok=True)

    # Drop the last run's figures first, so a failed run leaves none to plot
    figures_path = os.path.join(args.dir, FIGURES_FILE)
    if os.path.exists(figures_path):
        os.remove(figures_path)

    began = time.monotonic()
    runs = simulate(bench, os.path.abspath(args.dir), plans_for(args), args.trace)
    wall = time.monotonic() - began
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for item in runs:
        print(f"energy.py: {item['name']}: {item['wall']:.1f} s wall", file=sys.stderr)
    print(f"energy.py: all runs in {wall:.1f} s wall, "
          f"{children.ru_utime + children.ru_stime:.1f} s CPU", file=sys.stderr)

    summary, chosen = worst(runs)
    lines = [figure_line(name, value) for name, value in summary.items()]
    if args.style == "sabl":
        lines.append(figure_line("release_ns", args.releases[runs.index(chosen)]))
    lines += [figure_line(energy_name(previous, current), value)
              for (previous, current), value in sorted(chosen["energies"].items())]

    with open(figures_path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main(argv=None):
    try:
        return run(argv)
    except BenchError as error:
        print(f"energy.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
