# ==============================================================================
#  check.py    One-point checks of the transition energy bench
# ==============================================================================

import argparse
import concurrent.futures
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

sys.path.insert(0, HERE)

import energy
import kit

CORNER = "typ"
SUPPLY = 3.3

LOAD_F           = 200e-15
LOAD_FRACTION    = 0.02
TRAPEZOID_FJ     = 0.25
STEP_FRACTION    = 0.002
CYCLE_FRACTION   = 0.005
CYCLE_NED_POINTS = 0.25

SHORT_CYCLE_NS = 4.0
HALF_STEP_PS   = energy.STEP_PS / 2


# ------------------------------------------------------------------------------
#  Load charge of one inverter
# ------------------------------------------------------------------------------

# Two inverters share one input source, each on its own supply, and only
# one carries the capacitor; the input falls at 2 ns and rises at 6 ns
def load_deck(header, driver_netlist, driver, ports):
    def inverter(label, output, supply):
        return energy.instance(label, driver, ports, {"A": "in", "Y": output, "VDD": supply, "VSS": "0"},
                               driver_netlist)

    lines = ["C VDD^2 of one output edge",
             f".include {header}",
             f".include {driver_netlist}",
             f".option reltol={energy.RELTOL:g}",
             f"vin    in       0 pwl(0 {SUPPLY:g} 2n {SUPPLY:g} 2.1n 0 6n 0 6.1n {SUPPLY:g})",
             f"vbare  vdd_bare 0 {SUPPLY:g}",
             f"vload  vdd_load 0 {SUPPLY:g}",
             inverter("bare", "out_bare", "vdd_bare"),
             inverter("load", "out_load", "vdd_load"),
             f"cload  out_load 0 {LOAD_F:g}",
             ".control",
             f"tran {energy.STEP_PS:g}p 10n 0 {energy.STEP_PS:g}p",
             "let bare = -i(vbare)",
             "let loaded = -i(vload)"]
    for name, window in load_windows().items():
        lines.append(energy.measure(name, name.split("_")[1], window))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def load_windows():
    return {"rise_bare": (1.0, 5.0), "rise_loaded": (1.0, 5.0),
            "fall_bare": (5.0, 9.0), "fall_loaded": (5.0, 9.0)}


def check_load(folder, header, driver_netlist, driver):
    os.makedirs(folder, exist_ok=True)
    energy.write_spiceinit(folder)
    name, ports = energy.subckt_ports(driver_netlist, driver)
    log, output, wall = energy.run_deck(folder, "load", load_deck(header, driver_netlist, name, ports))
    charge = energy.parse_log(output, log, load_windows())

    expected = energy.femtojoules(LOAD_F * SUPPLY, SUPPLY)
    rise = energy.femtojoules(charge["rise_loaded"] - charge["rise_bare"], SUPPLY)
    fall = energy.femtojoules(charge["fall_loaded"] - charge["fall_bare"], SUPPLY)
    lines = [f"load: rise draws {rise:.1f} fJ for C VDD^2 = {expected:.1f} fJ, fall {fall:.2f} fJ"]
    problems = []
    if abs(rise - expected) > LOAD_FRACTION * expected:
        problems.append(f"load: the output rise draws {rise:.1f} fJ more with {LOAD_F * 1e15:g} fF, "
                        f"not {expected:.1f} fJ within {LOAD_FRACTION:.0%}")
    if abs(fall) > LOAD_FRACTION * expected:
        problems.append(f"load: the output fall draws {fall:.1f} fJ more with the capacitor, "
                        f"not 0 within {LOAD_FRACTION * expected:.1f} fJ")
    return lines, problems, wall


# ------------------------------------------------------------------------------
#  Trapezoid of the written current
# ------------------------------------------------------------------------------

def read_trace(path):
    points = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                points.append((float(fields[0]), float(fields[1])))
            except (ValueError, IndexError):
                raise energy.BenchError(f"{path}:{number}: not a time and a current: {line.strip()}") from None
    if len(points) < 2:
        raise energy.BenchError(f"{path}: {len(points)} points")
    return points


def interpolate(points, moment):
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    raise energy.BenchError(f"the trace does not reach {moment:.6g} s")


def trapezoid(points, start, end):
    inner = [(moment, value) for moment, value in points if start < moment < end]
    edge = [(start, interpolate(points, start))] + inner + [(end, interpolate(points, end))]
    return sum((right - left) * (low + high) / 2 for (left, low), (right, high) in zip(edge, edge[1:]))


# meas integ reads some 1e-4 of the window above a plain trapezoid of the
# written current, up to 0.09 fJ on a 600 fJ window; the limit leaves room
def check_trapezoid(run, trace, windows):
    points = read_trace(trace)
    worst = 0.0
    problems = []
    for pair, (start, end) in zip(energy.transitions(), windows):
        plain = energy.femtojoules(trapezoid(points, start * 1e-9, end * 1e-9), SUPPLY)
        difference = run["energies"][pair] - plain
        worst = max(worst, abs(difference))
        if abs(difference) > TRAPEZOID_FJ:
            problems.append(f"trapezoid: {energy.energy_name(*pair)} is {run['energies'][pair]:.3f} fJ by "
                            f"meas integ and {plain:.3f} fJ by the trapezoid of {trace}, "
                            f"beyond {TRAPEZOID_FJ:g} fJ")
    return [f"trapezoid: largest difference {worst:.4f} fJ over 16 windows"], problems


# ------------------------------------------------------------------------------
#  Step and cycle
# ------------------------------------------------------------------------------

def compare_runs(label, first, second, fraction, ned_points=None):
    scale = first["figures"]["mean_fJ"]
    worst_pair = max(first["energies"], key=lambda pair: abs(first["energies"][pair] - second["energies"][pair]))
    worst = first["energies"][worst_pair] - second["energies"][worst_pair]
    ned_difference = first["figures"]["ned_pct"] - second["figures"]["ned_pct"]
    lines = [f"{label}: largest energy difference {worst:+.2f} fJ at {energy.energy_name(*worst_pair)} "
             f"({worst / scale:+.3%} of the mean), NED {first['figures']['ned_pct']:.3f} "
             f"against {second['figures']['ned_pct']:.3f} %"]
    problems = []
    if abs(worst) > fraction * scale:
        problems.append(f"{label}: {energy.energy_name(*worst_pair)} differs by {worst:+.2f} fJ, "
                        f"beyond {fraction:.1%} of the mean {scale:.1f} fJ")
    if ned_points is not None and abs(ned_difference) > ned_points:
        problems.append(f"{label}: NED differs by {ned_difference:+.3f} points, beyond {ned_points:g}")
    return lines, problems


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def sabl_bench(args, header, folder, cycle, step):
    argv = ["--style", "sabl", "--hold", str(args.hold), "--function", args.function,
            "--netlist", args.netlist, "--header", header, "--dir", folder, "--vdd", f"{SUPPLY:g}",
            "--driver", args.driver, "--driver-netlist", args.driver_netlist,
            "--cycle", f"{cycle:g}", "--step", f"{step:g}", "--releases", "0"]
    if args.cell:
        argv += ["--cell", args.cell]
    return energy.Bench(energy.arguments(argv))


def run(args):
    out = os.path.abspath(args.dir)
    os.makedirs(out, exist_ok=True)
    header = os.path.join(out, "header.spice")
    with open(header, "w", encoding="utf-8") as handle:
        handle.write(kit.header(CORNER, SUPPLY))

    cases = {
        "default": (energy.CYCLE_NS, energy.STEP_PS, True),
        "short":   (SHORT_CYCLE_NS, energy.STEP_PS, False),
        "fine":    (SHORT_CYCLE_NS, HALF_STEP_PS, False),
    }

    def simulate(name):
        cycle, step, trace = cases[name]
        folder = os.path.join(out, name)
        os.makedirs(folder, exist_ok=True)
        bench = sabl_bench(args, header, folder, cycle, step)
        return energy.simulate(bench, folder, [("release_0ns", energy.sabl_plan(cycle, 0.0))], trace)[0]

    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cases) + 1) as pool:
        load = pool.submit(check_load, os.path.join(out, "load"), header,
                           os.path.abspath(args.driver_netlist), args.driver)
        futures = {name: pool.submit(simulate, name) for name in cases}
        runs = {name: future.result() for name, future in futures.items()}
        load_lines, load_problems, _ = load.result()
    wall = time.monotonic() - began

    lines = list(load_lines)
    problems = list(load_problems)
    trace = os.path.join(out, "default", "release_0ns.current")
    for found, more in (check_trapezoid(runs["default"], trace, energy.sabl_plan(energy.CYCLE_NS, 0.0).windows),
                        compare_runs(f"step {HALF_STEP_PS:g} ps", runs["fine"], runs["short"], STEP_FRACTION),
                        compare_runs(f"cycle {SHORT_CYCLE_NS:g} ns", runs["short"], runs["default"],
                                     CYCLE_FRACTION, CYCLE_NED_POINTS)):
        lines += found
        problems += more
    for line in lines:
        print(f"check.py: {line}")
    print(f"check.py: runs took {wall:.1f} s wall; "
          + ", ".join(f"{name} {item['wall']:.1f} s" for name, item in runs.items()), file=sys.stderr)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="One-point checks of energy.py on a SABL gate at typ.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "extracted", "sabl_and2_x1.spice"))
    parser.add_argument("--cell")
    parser.add_argument("--hold", type=int, choices=[0, 1], default=1)
    parser.add_argument("--function", default="A&B", help="output Y of A and B, as energy.py takes it")
    parser.add_argument("--driver", default="hv_inv_x1")
    parser.add_argument("--driver-netlist", default=os.path.join(ROOT, "views", "spice", "hv_inv_x1.spice"))
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "energy", "check"))
    args = parser.parse_args(argv)

    try:
        problems = run(args)
    except energy.BenchError as error:
        print(f"check.py: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"check.py: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
