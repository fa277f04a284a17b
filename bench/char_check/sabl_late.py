#!/usr/bin/env python3
# ==============================================================================
#  sabl_late.py    Late A to Y arc of sabl_and2_x1 against Liberty
# ==============================================================================

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

sys.path.insert(0, HERE)

from check import CheckError, grid_position, parse_spice_value, read_liberty, read_table, run_deck

CELL = "sabl_and2_x1"
PIN = "Y"
RELATED = "A"
TABLE = "cell_rise"

RELATIVE_LIMIT = 0.05
FLOOR_NS = 0.002
SENSE_FRACTION = 0.10

MEASURES = ["delay_1", "delay_2", "y_start_1", "y_start_2",
            "y_end_1", "y_end_2", "yn_peak_1", "yn_peak_2"]

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3}
LOAD_UNITS = {"pf": 1.0, "ff": 1e-3}


# ------------------------------------------------------------------------------
#  Liberty reading
# ------------------------------------------------------------------------------

def liberty_table(path, cell=CELL, pin=PIN, related=RELATED, table=TABLE):
    library = read_liberty(path)

    time_unit = library.simple.get("time_unit", "").replace(" ", "").lower()
    if time_unit not in TIME_UNITS:
        raise CheckError(f"{path}: time_unit {time_unit!r} is not 1ns or 1ps")
    load_unit = library.complex.get("capacitive_load_unit", [])
    if len(load_unit) != 2 or load_unit[0].strip() != "1" or load_unit[1].strip().lower() not in LOAD_UNITS:
        raise CheckError(f"{path}: capacitive_load_unit {load_unit!r} is not (1, pf) or (1, ff)")

    found = read_table(library, path, "timing", table, cell, pin, related)

    time_scale = TIME_UNITS[time_unit]
    load_scale = LOAD_UNITS[load_unit[1].strip().lower()]
    return {
        "slews_ns": [slew * time_scale for slew in found.slews],
        "loads_pf": [load * load_scale for load in found.loads],
        "values_ns": [[entry * time_scale for entry in row] for row in found.values],
    }


# ------------------------------------------------------------------------------
#  Deck reading and run
# ------------------------------------------------------------------------------

def deck_settings(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such deck")
    params = {}
    includes = []
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            match = PARAM.match(line.strip())
            if match:
                params[match.group(1).lower()] = match.group(2)
            elif line.lower().startswith(".include"):
                includes.append(line.split(None, 1)[1].strip())

    # ngspice looks beside the deck first, then on the sourcepath
    for include in includes:
        places = [include] if os.path.isabs(include) else \
            [os.path.join(os.path.dirname(path), include), os.path.join(ROOT, include)]
        if not any(os.path.isfile(place) for place in places):
            raise CheckError(f"{path}: .include {include}: no such file")

    settings = {}
    for name, scale in (("vdd", 1.0), ("slew", 1e9), ("load", 1e12), ("load_yn", 1e12)):
        if name not in params:
            raise CheckError(f"{path}: no .param {name}")
        settings[name] = parse_spice_value(params[name], f"{path}: .param {name}") * scale
    if settings["vdd"] <= 0:
        raise CheckError(f"{path}: .param vdd must be positive")
    return settings


# ------------------------------------------------------------------------------
#  Checks
# ------------------------------------------------------------------------------

def compare(liberty_ns, first_ns, second_ns):
    worst = max(first_ns, second_ns)
    difference = worst - liberty_ns
    limit = max(RELATIVE_LIMIT * liberty_ns, FLOOR_NS)
    return {
        "worst_ns": worst,
        "difference_ns": difference,
        "difference_pct": 100.0 * difference / liberty_ns,
        "limit_ns": limit,
        "within": abs(difference) <= limit,
    }


def sense_faults(measures, vdd):
    faults = []
    low = SENSE_FRACTION * vdd
    high = (1.0 - SENSE_FRACTION) * vdd
    for cycle in (1, 2):
        if measures[f"delay_{cycle}"] <= 0:
            faults.append(f"delay_{cycle} is not positive")
        if measures[f"y_start_{cycle}"] >= low:
            faults.append(f"Y is already at {measures[f'y_start_{cycle}']:.3g} V when A rises in cycle {cycle}")
        if measures[f"y_end_{cycle}"] <= high:
            faults.append(f"Y reaches only {measures[f'y_end_{cycle}']:.3g} V in cycle {cycle}")
        if measures[f"yn_peak_{cycle}"] >= low:
            faults.append(f"Y_N reaches {measures[f'yn_peak_{cycle}']:.3g} V in cycle {cycle}")
    return faults


def check(liberty_path, deck_path):
    settings = deck_settings(deck_path)
    table = liberty_table(liberty_path)
    item = f"{CELL} {PIN} related_pin {RELATED} {TABLE}"
    where = f"{deck_path}: {item}"
    row = grid_position(table["slews_ns"], settings["slew"], f"{where} index_1", "slew", "ns")
    column = grid_position(table["loads_pf"], settings["load"], f"{where} index_2", "load", "pF")
    if grid_position(table["loads_pf"], settings["load_yn"], f"{where} index_2", "load_yn", "pF") != 0:
        raise CheckError(f"{deck_path}: load_yn {settings['load_yn']:g} pF is not the smallest load index")
    liberty_ns = table["values_ns"][row][column]
    if liberty_ns <= 0:
        raise CheckError(f"{liberty_path}: {item}: value {liberty_ns:g} at ({row}, {column}) is not positive")

    measures = run_deck(ROOT, os.path.abspath(deck_path), "ngspice", MEASURES)
    first_ns = measures["delay_1"] * 1e9
    second_ns = measures["delay_2"] * 1e9
    result = compare(liberty_ns, first_ns, second_ns)

    report = [
        ("slew_ns", f"{settings['slew']:.5g}"),
        ("load_pf", f"{settings['load']:.5g}"),
        ("liberty_delay_ns", f"{liberty_ns:.5g}"),
        ("delay_1_ns", f"{first_ns:.5g}"),
        ("delay_2_ns", f"{second_ns:.5g}"),
        ("delay_worst_ns", f"{result['worst_ns']:.5g}"),
        ("difference_ps", f"{result['difference_ns'] * 1e3:.2f}"),
        ("difference_pct", f"{result['difference_pct']:.2f}"),
        ("limit_ps", f"{result['limit_ns'] * 1e3:.2f}"),
        ("y_start_1_v", f"{measures['y_start_1']:.4g}"),
        ("y_start_2_v", f"{measures['y_start_2']:.4g}"),
        ("y_end_1_v", f"{measures['y_end_1']:.4g}"),
        ("y_end_2_v", f"{measures['y_end_2']:.4g}"),
        ("yn_peak_1_v", f"{measures['yn_peak_1']:.4g}"),
        ("yn_peak_2_v", f"{measures['yn_peak_2']:.4g}"),
    ]
    for name, text in report:
        print(f"{name} = {text}")

    faults = sense_faults(measures, settings["vdd"])
    if faults:
        raise CheckError(f"{deck_path}: wrong sense: {'; '.join(faults)}")
    if not result["within"]:
        raise CheckError(
            f"{liberty_path}: {item} at slew {settings['slew']:g} ns, load {settings['load']:g} pF: "
            f"{liberty_ns:.5g} ns against {result['worst_ns']:.5g} ns simulated, "
            f"off by {result['difference_ns'] * 1e3:.2f} ps, over {result['limit_ns'] * 1e3:.2f} ps")


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Late A to Y arc of sabl_and2_x1 against the Liberty")
    parser.add_argument("--liberty", default=os.path.join(ROOT, "views", "lib", "oddrail_typ.lib"))
    parser.add_argument("--deck", default=os.path.join(HERE, "sabl_late.sp"))
    options = parser.parse_args(argv)
    try:
        check(options.liberty, options.deck)
    except CheckError as error:
        print(f"sabl_late: fail: {error}", file=sys.stderr)
        return 1
    print("sabl_late: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
