#!/usr/bin/env python3
# ==============================================================================
#  diagnose.py    Energy spread of SABL gates with couplings edited
# ==============================================================================

import argparse
import concurrent.futures
import hashlib
import os
import re
import shlex
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

sys.path.insert(0, HERE)

import couplings
from energy import energy_name

# ------------------------------------------------------------------------------
#  Cells, groups and runs
# ------------------------------------------------------------------------------

CELLS = {
    "sabl_and2_x1": ["--style", "sabl", "--hold", "1", "--function", "A&B"],
    "sabl_xor2_x1": ["--style", "sabl", "--hold", "0", "--function", "A^B"],
}

INPUTS     = "A,A_N,B,B_N"
PRECHARGED = "sen,sen_n,top,top_n,d*_*"
NOT_INPUTS = "*,!A,!A_N,!B,!B_N"

# Key, description and couplings.py options of each group
GROUPS = {
    "a": ("inputs to precharged nets",    ["--remove-between", INPUTS, PRECHARGED]),
    "b": ("inputs to Y, Y_N",             ["--remove-between", INPUTS, "Y,Y_N"]),
    "c": ("inputs to CLK",                ["--remove-between", INPUTS, "CLK"]),
    "d": ("inputs to each other",         ["--remove-between", INPUTS, INPUTS]),
    "e": ("inputs to VDD, VSS",           ["--remove-between", INPUTS, "VDD,VSS"]),
    "f": ("every capacitor on an input",  ["--remove-net", INPUTS]),
    "g": ("Y, Y_N to every net",          ["--remove-net", "Y,Y_N"]),
    "h": ("sen, sen_n to non-inputs",     ["--remove-between", "sen,sen_n", NOT_INPUTS]),
    "i": ("top, top_n, DPDN to non-inputs", ["--remove-between", "top,top_n,d*_*", NOT_INPUTS]),
    "j": ("every pair equalised",         ["--equalise-pairs"]),
    "k": ("CLK to every net",             ["--remove-net", "CLK"]),
    "l": ("every coupling capacitor",     ["--remove-net", "*"]),
}

# Group (l) is a reference for what the devices alone give, not a candidate
SINGLES      = list("abcdefghijk")
COMBINATIONS = ["a+j", "f+j", "l"]
SLOW         = ["base", "f+j", "a+j"]

CORNERS = ("typ", "slow")
BENCHES = 4

# A run is reused only while these files are as they were for it
TOOLS = ["bench/energy/couplings.py", "bench/energy/energy.py", "views/spice/hv_inv_x1.spice"]

SUPPLY_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class DiagnosisError(Exception):
    pass


def options(variant):
    if variant == "base":
        return []
    return [option for key in variant.split("+") for option in GROUPS[key][1]]


def description(variant):
    if variant == "base":
        return "none (extracted netlist)"
    return " with ".join(f"{GROUPS[key][0]} ({key})" for key in variant.split("+"))


def runs():
    wanted = [(cell, "typ", variant) for variant in ["base"] + SINGLES + COMBINATIONS for cell in CELLS]
    wanted += [(cell, "slow", variant) for variant in SLOW for cell in CELLS]
    return wanted


# ------------------------------------------------------------------------------
#  One bench
# ------------------------------------------------------------------------------

def digest(path):
    try:
        with open(path, "rb") as handle:
            return hashlib.sha256(handle.read()).hexdigest()
    except OSError as error:
        raise DiagnosisError(f"{path}: can't read: {error}") from None


def supply(header):
    try:
        with open(header, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DiagnosisError(f"{header}: can't read: {error}") from None
    for text in lines:
        match = SUPPLY_LINE.match(text.strip())
        if match:
            return match.group(1)
    raise DiagnosisError(f"{header}: no .param vdd line")


def read_figures(path):
    found = {}
    with open(path, encoding="utf-8") as handle:
        for text in handle:
            match = FIGURE_LINE.match(text.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def shell(command):
    return " ".join(shlex.quote(part) for part in command)


def bench(args, cell, corner, variant):
    source = os.path.join(args.extracted, cell + ".spice")
    header = os.path.join(args.headers, f"energy_{cell}", corner, "header.spice")
    folder = os.path.join(args.dir, cell, corner, variant)
    netlist = os.path.join(folder, "cells.spice")
    edit = ["python3", "bench/energy/couplings.py", source, "-o", netlist] + options(variant)
    energy = (["python3", "bench/energy/energy.py"] + CELLS[cell] +
              ["--netlist", netlist, "--header", header, "--vdd", supply(header), "--dir", folder])
    record = "\n".join([shell(edit), shell(energy)] +
                       [f"sha256 {digest(os.path.join(ROOT, path))}  {path}" for path in [source, header] + TOOLS]) + "\n"

    figures_path = os.path.join(folder, "figures.txt")
    record_path = os.path.join(folder, "run.txt")
    if args.reuse and os.path.exists(figures_path) and os.path.exists(record_path):
        with open(record_path, encoding="utf-8") as handle:
            if handle.read() == record:
                return read_figures(figures_path), record, None

    os.makedirs(folder, exist_ok=True)
    if os.path.exists(record_path):
        os.remove(record_path)
    began = time.monotonic()
    for command, log in ((edit, "couplings.log"), (energy, "energy.log")):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        with open(os.path.join(folder, log), "w", encoding="utf-8") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise DiagnosisError(f"{cell} {corner} {variant}: {command[1]} failed, log "
                                 f"{os.path.join(folder, log)}:\n{result.stderr.strip()}")
    with open(record_path, "w", encoding="utf-8") as handle:
        handle.write(record)
    return read_figures(figures_path), record, time.monotonic() - began


# ------------------------------------------------------------------------------
#  Document
# ------------------------------------------------------------------------------

def simple_table(head, rows):
    widths = [max(len(str(row[index])) for row in [head] + rows) for index in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def percent(value):
    return f"{value:.2f}" if value >= 0.1 else f"{value:.2g}"


def share(base, value):
    return f"{(base - value) / base * 100:.0f} %"


def result_rows(results):
    rows = []
    for corner in CORNERS:
        for cell in CELLS:
            base = results.get((cell, corner, "base"))
            if base is None:
                continue
            singles = [variant for variant in SINGLES if (cell, corner, variant) in results]
            combined = [variant for variant in COMBINATIONS if (cell, corner, variant) in results]
            for group in (["base"], singles, combined):
                for variant in sorted(group, key=lambda key: results[(cell, corner, key)]["ned_pct"]):
                    found = results[(cell, corner, variant)]
                    removed = "\u2013" if variant == "base" else share(base["ned_pct"], found["ned_pct"])
                    rows.append([description(variant), cell, corner, percent(found["ned_pct"]),
                                 percent(found["history_pct"]), f"{found['mean_fJ']:.1f}", removed])
    return rows


# Step of a pair X: energy with X high in the previous state less that with
# X low, at the same current state and the same other previous input
def step(found, position):
    total = 0.0
    for previous in range(4):
        if (previous >> (1 - position)) & 1:
            for current in range(4):
                low = previous ^ (1 << (1 - position))
                total += (found[energy_name(previous, current)] - found[energy_name(low, current)])
    return total / 8


def balance_rows(args, results):
    rows = []
    for cell in CELLS:
        netlist = couplings.Netlist(os.path.join(args.extracted, cell + ".spice"))
        vdd = float(supply(os.path.join(args.headers, f"energy_{cell}", "typ", "header.spice")))
        precharged = couplings.balance(netlist, INPUTS, PRECHARGED)
        with_supply = couplings.balance(netlist, INPUTS, PRECHARGED + ",VDD")
        for position, (pair, pair_vdd) in enumerate(zip(precharged, with_supply)):
            net, partner, own, other = pair
            difference = (pair_vdd[2] - pair_vdd[3]) * 1e15
            rows.append([cell, f"{net}, {partner}", f"{own * 1e15:.3f}", f"{other * 1e15:.3f}",
                         f"{abs(own - other) * 1e15:.3f}", f"{abs(difference):.3f}",
                         f"{vdd * vdd * difference:.1f}", f"{step(results[(cell, 'typ', 'base')], position):.1f}"])
    return rows


def document(args, results, records, command):
    sources = sorted({line for text in records for line in text.splitlines() if line.startswith("sha256")})
    supplies = {corner: supply(os.path.join(args.headers, f"energy_{cell}", corner, "header.spice"))
                for cell in CELLS for corner in CORNERS}
    lines = [
        ".. Generated by bench/energy/diagnose.py with",
        f"   {command}",
        "   Changes belong in the script, because the next run overwrites this file.",
        "",
        "==================",
        "Coupling diagnosis",
        "==================",
        "",
        "The extracted SABL gates spread their cycle energy far more than their",
        "schematics do. To find which parasitic couplings cause the spread, one group",
        "of coupling capacitors at a time was removed from, or equalised in, the",
        "extracted netlist by ``bench/energy/couplings.py``, and the energy bench",
        "was run again on the edited copy. The bench instantiates the same netlist",
        "for the load gate, so every edit applies to the load gate as well. The",
        "precharged nets are sen, sen_n, top, top_n and the internal DPDN nodes",
        "(``d*_*``), and the input nets are A, A_N, B and B_N. Note that",
        "sabl_and2_x1 has no internal precharge, so its DPDN nodes are not held at",
        "VDD while the inputs are released.",
        "",
        "Groups",
        "======",
        "",
        "The following table gives the capacitors changed in each group. Groups (a)",
        "to (e) together hold exactly the capacitors of group (f). Equalising gives",
        "C(X, P) and C(X_N, P') their mean for every complementary pair X and X_N,",
        "where P' is the partner of P (sen_n for sen, top_n for top, Y_N for Y,",
        "A_N for A, B_N for B) and a net without a partner stands for itself.",
        "Removals are made before the equalising when groups are combined. Group",
        "(l) is a reference that shows what the devices and their junctions give",
        "without any coupling.",
        "",
    ]
    lines += simple_table(["Group", "Capacitors changed", "couplings.py options"],
                          [[key, text, "``" + shell(option) + "``"]
                           for key, (text, option) in GROUPS.items()])
    lines += [
        "",
        "Results",
        "=======",
        "",
        "The following table gives the bench figures of every run. The single",
        "groups of each cell are in order of NED, followed by the combinations and",
        "group (l) in the same order. Each figure is the worst of the three release",
        "times (0, 0.2 and 0.5 ns), as in sign-off, so the mean energy can come",
        "from another release than the NED. The share of the spread removed is the",
        "drop in NED against the unchanged netlist of the same cell and corner, and",
        "a negative share means that the edit raised the spread.",
        "",
    ]
    lines += simple_table(["Group changed", "Cell", "Corner", "NED (%)", "History (%)", "Mean (fJ)",
                           "Spread removed"], result_rows(results))
    lines += [
        "",
        "The table was produced by ``" + command + "``.",
        f"The netlists are the Magic extractions of the layouts of {args.layouts},",
        "and the model headers are those that sign-off wrote for the energy benches,",
        f"with VDD at {supplies['typ']} V for typ and {supplies['slow']} V for slow. The SHA-256",
        "digests of these inputs and of the bench files are",
        "",
    ]
    lines += ["| " + line.split()[1] + " ``" + line.split()[2] + "``" for line in sources]
    lines += [
        "",
        "Each run edits the netlist into its own folder under ``build/diagnosis``",
        "with ``couplings.py`` and runs ``bench/energy/energy.py`` on the copy. Both",
        "commands are kept in ``run.txt`` beside the figures, as in this example.",
        "",
        "::",
        "",
    ]
    example = [text for key, text in zip(results, records) if key[2] == "a"][:1] or records[:1]
    lines += ["   " + line for line in example[0].splitlines()[:2]]
    lines += [
        "",
        "Coupling balance",
        "================",
        "",
        "While the inputs are released both sense nodes are held at VDD, so a",
        "falling input rail draws about VDD squared times its coupling to the nets",
        "at VDD, and the previous input decides which rail falls. The following",
        "table gives the coupling of each input rail to the precharged nets of the",
        "unchanged netlists, the difference within each pair, and the difference",
        "once the coupling to VDD is added. The expected step is VDD squared times",
        "the latter at typ. The measured step is the mean energy with X high in the",
        "previous state less that with X low, at the same current state and other",
        "input, from the unchanged run at typ.",
        "",
    ]
    lines += simple_table(["Cell", "Pair X, X_N", "C(X, P) (fF)", "C(X_N, P) (fF)", "Difference (fF)",
                           "With VDD (fF)", "Expected step (fJ)", "Measured step (fJ)"],
                          balance_rows(args, results))
    return "\n".join(lines) + "\n"


def write(path, text):
    temporary = path + ".new"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(temporary, path)


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Energy bench of the SABL gates with groups of couplings edited.")
    parser.add_argument("--extracted", default=os.path.join("build", "extracted"),
                        help="folder of the extracted CELL.spice")
    parser.add_argument("--headers", default=os.path.join("build", "signoff", "oddrail", "spec"),
                        help="folder of signoff's energy_CELL/CORNER/header.spice")
    parser.add_argument("--dir", default=os.path.join("build", "diagnosis"))
    parser.add_argument("--output", default=os.path.join("doc", "coupling_diagnosis.rst"))
    parser.add_argument("--benches", type=int, default=BENCHES, help="benches run at a time")
    parser.add_argument("--layouts", default="the working tree", metavar="TEXT",
                        help="where the extracted layouts come from, for the document, e.g. 'commit 5098d1d'")
    parser.add_argument("--reuse", action="store_true",
                        help="keep a run whose folder holds its figures and the same commands and inputs")
    args = parser.parse_args(argv)

    # Every command runs in the project root, so paths are kept relative to it
    for option in ("extracted", "headers", "dir", "output"):
        path = getattr(args, option)
        if not os.path.isabs(path):
            setattr(args, option, os.path.relpath(os.path.abspath(path), ROOT))
    return args


def run(argv=None):
    args = arguments(argv)
    # A reused run had the same commands, inputs and bench files, so the
    # table is the one that the command without --reuse gives
    given = sys.argv[1:] if argv is None else argv
    command = shell(["python3", "bench/energy/diagnose.py"] + [item for item in given if item != "--reuse"])
    wanted = runs()
    results, records = {}, {}
    began = time.monotonic()

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.benches)) as pool:
        futures = {pool.submit(bench, args, *key): key for key in wanted}
        problems = []
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                found, record, wall = future.result()
            except DiagnosisError as error:
                problems.append(str(error))
                continue
            results[key], records[key] = found, record
            state = "reused" if wall is None else f"{wall:.0f} s"
            print(f"diagnose.py: {' '.join(key)}: NED {found['ned_pct']:.3f} %, "
                  f"history {found['history_pct']:.3f} % ({state})", file=sys.stderr)
    if problems:
        raise DiagnosisError("\n".join(problems))

    ordered = {key: results[key] for key in wanted}
    text = document(args, ordered, [records[key] for key in wanted], command)
    write(os.path.join(ROOT, args.output), text)
    print(f"diagnose.py: {args.output} written, {time.monotonic() - began:.0f} s wall", file=sys.stderr)
    return 0


def main(argv=None):
    try:
        return run(argv)
    except (DiagnosisError, couplings.CouplingError) as error:
        print(f"diagnose.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
