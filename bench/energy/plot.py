# ==============================================================================
#  plot.py    Transition energies of each cell about their mean
# ==============================================================================

import argparse
import collections
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

sys.path.insert(0, HERE)

import energy

PAIRS       = sorted(energy.transitions())
FIGURE_LINE = re.compile(rf"^(\w+)\s*=\s*({energy.NUMBER})$")
BENCH_NOTE  = "energy.py:"
SABL_PREFIX = "sabl_"

Series = collections.namedtuple("Series", "cell corner deviations ned path")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Input reading
# ------------------------------------------------------------------------------

def read_figures(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: can't read the figures: {getattr(error, 'strerror', None) or error}") from None

    # signoff's command.log holds the bench's own notes among its figures
    figures = {}
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith(BENCH_NOTE):
            continue
        match = FIGURE_LINE.match(stripped)
        if not match:
            raise PlotError(f"{path}:{number}: not a 'name = value' line: {stripped}")
        name = match.group(1)
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} given a second time")
        figures[name] = float(match.group(2))

    missing = [energy.energy_name(*pair) for pair in PAIRS if energy.energy_name(*pair) not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return figures


# Files lie as .../CELL/CORNER/FILE, both under signoff's energy_CELL
# bench folders and under kit.py's output
def label(path):
    folder = os.path.dirname(os.path.abspath(path))
    cell = os.path.basename(os.path.dirname(folder))
    return cell.removeprefix("energy_"), os.path.basename(folder)


def series(path):
    figures = read_figures(path)
    table = {pair: figures[energy.energy_name(*pair)] for pair in PAIRS}
    try:
        summary = energy.figures(table, path)
    except energy.BenchError as error:
        raise PlotError(str(error)) from None
    deviations = [(table[pair] - summary["mean_fJ"]) / summary["mean_fJ"] * 100 for pair in PAIRS]
    cell, corner = label(path)
    return Series(cell, corner, deviations, summary["ned_pct"], path)


def read_all(paths):
    found = []
    seen = {}
    for path in paths:
        item = series(path)
        key = (item.cell, item.corner)
        if key in seen:
            raise PlotError(f"{path}: {item.cell} at {item.corner} is also in {seen[key]}")
        seen[key] = path
        found.append(item)
    return found


# ------------------------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------------------------

def draw(found, out):
    try:
        import matplotlib
    except ImportError:
        raise PlotError(f"{sys.executable} has no matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    sabl = [item for item in found if item.cell.startswith(SABL_PREFIX)]
    static = [item for item in found if not item.cell.startswith(SABL_PREFIX)]
    panels = [("SABL gates", sabl), ("Static hv peers and kit cells", static)]
    figure, axes = pyplot.subplots(len(panels), 1, figsize=(13, 8.5), sharex=True)
    positions = list(range(len(PAIRS)))

    # Bars grouped by transition
    for axis, (title, members) in zip(axes, panels):
        width = 0.8 / max(1, len(members))
        for index, item in enumerate(members):
            offsets = [position - 0.4 + width * (index + 0.5) for position in positions]
            axis.bar(offsets, item.deviations, width,
                     label=f"{item.cell} {item.corner}   NED {item.ned:.3g} %")
        axis.axhline(0, color="black", linewidth=0.6)
        axis.grid(axis="y", alpha=0.3)
        axis.set_title(title)
        axis.set_ylabel("energy - mean, % of mean")
        if members:
            axis.legend(fontsize=8, ncol=2)
        else:
            axis.text(0.5, 0.5, "no inputs", transform=axis.transAxes, ha="center", va="center")

    # Labels
    names = [f"{energy.state_name(previous)}\u2192{energy.state_name(current)}" for previous, current in PAIRS]
    axes[-1].set_xticks(positions, names, rotation=45)
    axes[-1].set_xlabel("transition, previous AB \u2192 current AB")
    figure.tight_layout()

    folder = os.path.dirname(os.path.abspath(out))
    os.makedirs(folder, exist_ok=True)
    figure.savefig(out, dpi=120)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sixteen transition energies of each cell against their mean.")
    parser.add_argument("figures", nargs="+",
                        help="energy.py's figures.txt or signoff's command.log, as [energy_]CELL/CORNER/FILE")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    try:
        found = read_all(args.figures)
        draw(found, args.out)
    except PlotError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    print(f"plot.py: {len(found)} cells and corners in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
