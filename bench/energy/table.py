#!/usr/bin/env python3
# ==============================================================================
#  table.py    Datasheet energy tables from the energy bench logs
# ==============================================================================

import argparse
import math
import os
import re
import sys
import tempfile
import textwrap

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import energy
from timing_table import figure

# ------------------------------------------------------------------------------
#  Table settings
# ------------------------------------------------------------------------------

CORNERS = ("typ", "slow")

# Cells of each family as name, source and kind
FAMILIES = (
    (("sabl_and2_x1",   "signoff", "sabl"),
     ("hv_nand2_x1",    "signoff", "static"),
     ("sg13g2_nand2_1", "kit",     "static")),
    (("sabl_xor2_x1",   "signoff", "sabl"),
     ("hv_xor2_x1",     "signoff", "static"),
     ("sg13g2_xor2_1",  "kit",     "static")),
)

PEERS = {
    "sabl_and2_x1": "hv_nand2_x1",
    "sabl_xor2_x1": "hv_xor2_x1",
}

SUMMARY_FIGURES = ("mean_fJ", "ned_pct", "nsd_pct", "history_pct")
RELEASE_FIGURE  = "release_ns"
TRANSITIONS     = [(previous, current) for previous in range(4) for current in range(4)]

FIGURE_LINE   = re.compile(r"^(\w+) = (\S+)$")
PROGRESS_LINE = "energy.py: "
SUPPLY_LINE   = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)

DASH = "\u2013"


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Bench logs
# ------------------------------------------------------------------------------

def read_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not UTF-8 text"
        raise TableError(f"{path}: cannot be read ({reason})") from None


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: garbled number '{text}'") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: garbled number '{text}'")
    return value


def read_figures(path):
    figures = {}
    for number, line in enumerate(read_lines(path), start=1):
        text = line.strip()
        if not text or text.startswith(PROGRESS_LINE):
            continue
        match = FIGURE_LINE.match(text)
        if not match:
            raise TableError(f"{path}:{number}: garbled line '{text}'")
        name = match.group(1)
        if name in figures:
            raise TableError(f"{path}:{number}: {name} given a second time")
        figures[name] = finite(match.group(2), f"{path}:{number}")
    return figures


def read_supply(path):
    for number, line in enumerate(read_lines(path), start=1):
        match = SUPPLY_LINE.match(line.strip())
        if match:
            return finite(match.group(1), f"{path}:{number}")
    raise TableError(f"{path}: no .param vdd line")


class Case:

    def __init__(self, cell, corner, kind, folder, log_name):
        self.cell = cell
        self.corner = corner
        self.kind = kind
        self.log = os.path.join(folder, log_name)
        self.header = os.path.join(folder, "header.spice")

        figures = read_figures(self.log)
        if not figures:
            raise TableError(f"{self.log}: holds no figures")
        wanted = list(SUMMARY_FIGURES)
        if kind == "sabl":
            wanted.append(RELEASE_FIGURE)
        wanted += [energy.energy_name(previous, current) for previous, current in TRANSITIONS]
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise TableError(f"{self.log}: no {', '.join(missing)}")
        self.figures = figures
        self.supply = read_supply(self.header)

    def energy(self, previous, current):
        return self.figures[energy.energy_name(previous, current)]


def load(signoff, kit):
    cases = {}
    for cells in FAMILIES:
        for cell, source, kind in cells:
            for corner in CORNERS:
                if source == "signoff":
                    folder, log_name = os.path.join(signoff, f"energy_{cell}", corner), "command.log"
                else:
                    folder, log_name = os.path.join(kit, cell, corner), "figures.txt"
                cases[(cell, corner)] = Case(cell, corner, kind, folder, log_name)
    return cases


def spread_ratio(cases, cell, corner):
    own = cases[(cell, corner)]
    peer = cases[(PEERS[cell], corner)]
    if peer.figures["ned_pct"] == 0:
        raise TableError(f"{peer.log}: ned_pct is 0, so the spread ratio of {cell} has no meaning")
    return own.figures["ned_pct"] / peer.figures["ned_pct"]


# ------------------------------------------------------------------------------
#  Fragment
# ------------------------------------------------------------------------------

def femtojoules(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def volts(value):
    text = f"{value:g}"
    return text if "." in text else text + ".0"


def listed(names):
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


def wrap(text, width=79):
    return textwrap.wrap(text, width, break_long_words=False, break_on_hyphens=False)


def rule(widths, mark="="):
    return "  ".join(mark * width for width in widths)


def summary_table(cases):
    rows = [["Cell", "Corner", "VDD (V)", "Mean (fJ)", "NED (%)", "NSD (%)", "History (%)",
             "Release (ns)", "Spread ratio"]]
    for cells in FAMILIES:
        for cell, _, kind in cells:
            for corner in CORNERS:
                case = cases[(cell, corner)]
                row = [cell, corner, volts(case.supply)]
                row += [figure(case.figures[name]) for name in SUMMARY_FIGURES]
                if kind == "sabl":
                    row += [f"{case.figures[RELEASE_FIGURE]:g}", figure(spread_ratio(cases, cell, corner))]
                else:
                    row += [DASH, DASH]
                rows.append(row)

    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return [rule(widths), line(rows[0]), rule(widths)] + [line(row) for row in rows[1:]] + [rule(widths)]


# The cell names span the typ and slow columns beneath them
def energy_table(cases, cells):
    label = ["Transition"] + [f"{energy.state_name(previous)} to {energy.state_name(current)}"
                              for previous, current in TRANSITIONS]
    columns = []
    for cell, _, _ in cells:
        for corner in CORNERS:
            case = cases[(cell, corner)]
            columns.append([corner] + [femtojoules(case.energy(*pair)) for pair in TRANSITIONS])

    first = max(len(text) for text in label + ["Cell"])
    width = max(len(text) for column in columns for text in column)
    longest = max(len(cell) for cell, _, _ in cells)
    span = len(CORNERS)
    width = max(width, math.ceil((longest - 2 * (span - 1)) / span))
    widths = [first] + [width] * len(columns)
    joined = width * span + 2 * (span - 1)

    names = "  ".join(cell.ljust(joined) for cell, _, _ in cells)
    lines = [rule(widths),
             f"{'Cell'.ljust(first)}  {names}".rstrip(),
             "  ".join(["-" * first] + ["-" * joined] * len(cells)),
             "  ".join([label[0].ljust(first)] + [column[0].rjust(width) for column in columns]),
             rule(widths)]
    for index in range(1, len(label)):
        lines.append("  ".join([label[index].ljust(first)] + [column[index].rjust(width) for column in columns]))
    lines.append(rule(widths))
    return lines


def shown_path(path):
    relative = os.path.relpath(os.path.abspath(path), ROOT)
    return path if relative.startswith("..") else relative


def fragment(run, cases):
    ordered = [cases[(cell, corner)] for cells in FAMILIES for cell, _, _ in cells for corner in CORNERS]
    lines = [".. Generated by bench/energy/table.py from the bench logs below and the",
             "   header.spice beside each",
             *[f"   {shown_path(case.log)}" for case in ordered],
             "   Changes belong in the script or the bench logs, because the next run",
             "   overwrites this file.",
             ""]

    peers = listed([f"{peer} for {cell}" for cell, peer in PEERS.items()])
    lines += wrap(
        f"The figures come from {run}. The spread ratio divides the NED of each SABL "
        f"gate by that of its static peer at the same corner, {peers}.")
    lines.append("")

    lines += wrap("The following table gives the figures of each cell and corner.")
    lines.append("")
    lines += summary_table(cases)

    for cells in FAMILIES:
        lines.append("")
        lines += wrap(
            f"The following table gives the energy in fJ of each transition from the "
            f"previous inputs AB to the current ones for "
            f"{listed([cell for cell, _, _ in cells])}.")
        lines.append("")
        lines += energy_table(cases, cells)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def write(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    try:
        handle, temporary = tempfile.mkstemp(dir=folder, prefix=".energy.", suffix=".tmp")
    except OSError as error:
        raise TableError(f"{path}: cannot be written ({error.strerror})") from None
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)

        # mkstemp makes the file private, so it takes the umask's permissions
        # before it replaces the fragment
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except OSError as error:
        os.unlink(temporary)
        raise TableError(f"{path}: cannot be written ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's energy tables from the energy bench logs.")
    parser.add_argument("--run", required=True, help="run that produced the logs, printed into the text")
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff", "oddrail", "spec"),
                        help="folder of the signoff spec benches")
    parser.add_argument("--kit", default=os.path.join(ROOT, "build", "energy", "kit"),
                        help="folder written by bench/energy/kit.py")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "energy.rst"))
    options = parser.parse_args(argv)

    if not options.run.strip():
        sys.exit("table.py: --run must name the run")
    try:
        text = fragment(options.run.strip(), load(options.signoff, options.kit))
        write(options.out, text)
    except TableError as error:
        sys.exit(f"table.py: {error}")
    print(f"table.py: wrote {options.out}")


if __name__ == "__main__":
    main()
