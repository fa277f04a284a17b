#!/usr/bin/env python3
# ==============================================================================
#  model_late.py    SABL Verilog model against its transistors, late pairs
# ==============================================================================

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "energy"))

import energy

from energy import BenchError

PINS    = ("A", "A_N", "B", "B_N", "CLK")
OUTPUTS = ("Y", "Y_N")

# The energy bench's cycles; in every odd cycle the pairs rise after CLK,
# in every even one before it
STATES     = energy.WARM_UP + energy.ORDER
CYCLE_NS   = 8.0
EDGE_NS    = 0.1
EARLY_NS   = 1.0
LATE_NS    = 1.5
RELEASE_NS = 0.2
LOAD_FF    = 10.0

# Samples: before CLK rises, 1 ns after it (before a late pair), and before
# CLK falls
SAMPLES = (("precharge", -0.5), ("early", 1.0), ("settled", CYCLE_NS / 2 - 0.5))

STEP_PS         = 5.0
LARGEST_STEP_NS = 0.05
OPTIONS         = "method=gear reltol=1e-4"
HIGH_FRACTION   = 0.8
LOW_FRACTION    = 0.2
TIMEOUT_S       = 600
DECK            = "model_late"

Sample = collections.namedtuple("Sample", "number cycle state late phase moment")


def is_late(cycle):
    return cycle % 2 == 1


# ------------------------------------------------------------------------------
#  Timeline
# ------------------------------------------------------------------------------

# Cycle n is precharge, CLK low, then evaluation; the set rail of each pair
# rises EARLY_NS before or LATE_NS after CLK rises and falls RELEASE_NS
# after CLK falls
def events():
    half = CYCLE_NS / 2
    changes = {pin: [] for pin in PINS}
    for cycle, state in enumerate(STATES):
        start = cycle * CYCLE_NS
        changes["CLK"] += [(start + half, 1), (start + CYCLE_NS, 0)]
        rise = start + half + (LATE_NS if is_late(cycle) else -EARLY_NS)
        for position, rail in enumerate(("A", "B")):
            pin = rail if (state >> (1 - position)) & 1 else rail + "_N"
            changes[pin] += [(rise, 1), (start + CYCLE_NS + RELEASE_NS, 0)]
    return changes


def samples():
    found = []
    for cycle, state in enumerate(STATES):
        clock = cycle * CYCLE_NS + CYCLE_NS / 2
        for phase, offset in SAMPLES:
            found.append(Sample(len(found) + 1, cycle, state, is_late(cycle), phase, clock + offset))
    return found


def stop_ns():
    return len(STATES) * CYCLE_NS + RELEASE_NS + 1.0


def pwl(changes, vdd):
    points = [(0.0, 0)]
    for moment, level in changes:
        points += [(moment, points[-1][1]), (moment + EDGE_NS, level)]
    return "pwl(" + " ".join(f"{moment:.6g}n {level * vdd:.6g}" for moment, level in points) + ")"


# ------------------------------------------------------------------------------
#  Transistors
# ------------------------------------------------------------------------------

def deck_text(header, netlist, cell, ports, vdd):
    connections = {port: port.lower() for port in ports}
    connections.update({"VDD": "vdd", "VSS": "0"})
    lines = [f"* {DECK} {cell}",
             f".include {header}",
             f".include {netlist}",
             f".option {OPTIONS}",
             "",
             f"vsupply vdd 0 {vdd:g}"]
    for pin, changes in events().items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(changes, vdd)}")
    lines += [energy.instance("dut", cell, ports, connections, netlist)]
    lines += [f"c{output.lower()} {output.lower()} 0 {LOAD_FF:g}f" for output in OUTPUTS]
    lines += ["", ".save " + " ".join(f"v({output.lower()})" for output in OUTPUTS),
              f".tran {STEP_PS:g}p {stop_ns():.6g}n 0 {LARGEST_STEP_NS:g}n"]
    for sample in samples():
        for output in OUTPUTS:
            lines.append(f".meas tran {measure_name(output, sample)} find v({output.lower()}) "
                         f"at={sample.moment:.6g}n")
    lines += [".end", ""]
    return "\n".join(lines)


def measure_name(output, sample):
    return f"{output.lower()}_{sample.number}"


def level(volts, vdd):
    if volts > HIGH_FRACTION * vdd:
        return "1"
    if volts < LOW_FRACTION * vdd:
        return "0"
    return "x"


def transistor_levels(found, vdd):
    return {(output, sample.number): level(found[measure_name(output, sample)], vdd)
            for sample in samples() for output in OUTPUTS}


# ------------------------------------------------------------------------------
#  Model
# ------------------------------------------------------------------------------

def testbench_text(cell):
    lines = ["`timescale 1ns/1ps", "", "module model_late_tb;"]
    lines.append("    reg " + ", ".join(f"{pin} = 1'b0" for pin in PINS) + ";")
    lines.append("    wire " + ", ".join(OUTPUTS) + ";")
    ports = ", ".join(f".{pin}({pin})" for pin in PINS + OUTPUTS)
    lines += [f"    {cell} dut ({ports});", ""]

    # Each rail moves at the start of its ramp
    timed = sorted((moment, pin, value) for pin, changes in events().items() for moment, value in changes)
    lines.append("    initial begin")
    now = 0.0
    for moment, pin, value in timed:
        if moment > now:
            lines.append(f"        #{moment - now:.4f};")
            now = moment
        lines.append(f"        {pin} = 1'b{value};")
    lines += ["    end", "", "    initial begin"]
    now = 0.0
    for sample in samples():
        lines.append(f"        #{sample.moment - now:.4f};")
        now = sample.moment
        lines.append(f'        $display("sample {sample.number} %b %b", Y, Y_N);')
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


SAMPLE_LINE = re.compile(r"^sample (\d+) ([01xz]) ([01xz])$")


def parse_model_output(text, where):
    wanted = {sample.number for sample in samples()}
    levels = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("sample"):
            continue
        match = SAMPLE_LINE.match(line)
        if not match:
            raise BenchError(f"{where}:{number}: can't read the model sample: {line}")
        index = int(match.group(1))
        if index not in wanted or (("Y", index) in levels):
            raise BenchError(f"{where}:{number}: sample {index} is unknown or given twice")
        levels[("Y", index)] = match.group(2)
        levels[("Y_N", index)] = match.group(3)
    missing = sorted(wanted - {index for output, index in levels})
    if missing:
        raise BenchError(f"{where}: the model printed no sample {', '.join(map(str, missing[:10]))}")
    return levels


def run_tool(command, folder, where):
    if not shutil.which(command[0]):
        raise BenchError(f"{command[0]} is not on the PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{where}: {command[0]} ran past {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{where}: {command[0]} exited with {result.returncode}:\n"
                         + "\n".join(output.strip().splitlines()[-10:]))
    return output


def model_levels(model, cell, folder):
    if not os.path.isfile(model):
        raise BenchError(f"{model}: no such model")
    bench = os.path.join(folder, "model_late_tb.v")
    with open(bench, "w", encoding="utf-8") as handle:
        handle.write(testbench_text(cell))
    run_tool(["iverilog", "-g2012", "-gspecify", "-o", "model_late.vvp", bench, os.path.abspath(model)],
             folder, bench)
    output = run_tool(["vvp", "-n", "model_late.vvp"], folder, bench)
    log = os.path.join(folder, "model_late_vvp.log")
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(output)
    return parse_model_output(output, log)


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

def disagreements(model, transistors):
    found = []
    for sample in samples():
        for output in OUTPUTS:
            key = (output, sample.number)
            if model[key] not in "01" or model[key] != transistors[key]:
                found.append((sample, output, model[key], transistors[key]))
    return found


def figures(found):
    late = {sample.cycle for sample, *rest in found if sample.late and sample.phase == "early"}
    return [("samples", len(samples())),
            ("mismatches", len({sample.number for sample, *rest in found})),
            ("late_cycles", sum(1 for cycle in range(len(STATES)) if is_late(cycle))),
            ("late_cycles_mismatched", len(late))]


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="A SABL Verilog model against its transistors, with late pairs.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--model", help="Verilog model, by default views/verilog/CELL.v")
    energy.signoff_options(parser)
    args = parser.parse_args(argv)

    energy.signoff_check(parser, args)
    if args.model is None:
        args.model = os.path.join(ROOT, "views", "verilog", f"{args.cell}.v")
    return args


def run(argv=None):
    args = arguments(argv)
    for path in (args.netlist, args.header):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    netlist = os.path.abspath(args.netlist)
    cell, ports = energy.subckt_ports(netlist, args.cell)
    missing = [port for port in PINS + OUTPUTS + ("VDD", "VSS") if port not in ports]
    if missing:
        raise BenchError(f"{netlist}: {cell} has no port {', '.join(missing)} (it has {' '.join(ports)})")

    folder = os.path.abspath(args.dir)
    os.makedirs(folder, exist_ok=True)
    model = model_levels(args.model, cell, folder)

    energy.write_spiceinit(folder)
    log, output, wall = energy.run_deck(folder, DECK, deck_text(os.path.abspath(args.header), netlist,
                                                                 cell, ports, args.vdd))
    names = {measure_name(output_pin, sample) for sample in samples() for output_pin in OUTPUTS}
    found = energy.parse_log(output, log, {}, names)
    transistors = transistor_levels(found, args.vdd)

    disagreeing = disagreements(model, transistors)
    for sample, output_pin, model_level, transistor_level in disagreeing[:20]:
        print(f"model_late.py: cycle {sample.cycle}, AB={energy.state_name(sample.state)}, "
              f"{'late' if sample.late else 'set'} pairs, {sample.phase} at {sample.moment:g} ns: "
              f"{output_pin} is {model_level} in the model and {transistor_level} in the transistors",
              file=sys.stderr)
    print(f"model_late.py: ngspice {wall:.1f} s wall", file=sys.stderr)
    for name, value in figures(disagreeing):
        print(f"{name} = {value}")
    return 0


def main(argv=None):
    try:
        return run(argv)
    except BenchError as error:
        print(f"model_late.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
