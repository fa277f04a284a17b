# ==============================================================================
#  table_test.py    Tests of the datasheet energy tables
# ==============================================================================

import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))

sys.path.insert(0, HERE)

import energy
import table

SCRIPT = os.path.join(HERE, "table.py")

# NED of each cell and corner, chosen so that every spread ratio differs
NED = {
    ("sabl_and2_x1",   "typ"): 8.0,   ("sabl_and2_x1",   "slow"): 6.0,
    ("hv_nand2_x1",    "typ"): 100.0, ("hv_nand2_x1",    "slow"): 120.0,
    ("sg13g2_nand2_1", "typ"): 40.0,  ("sg13g2_nand2_1", "slow"): 30.0,
    ("sabl_xor2_x1",   "typ"): 5.0,   ("sabl_xor2_x1",   "slow"): 4.0,
    ("hv_xor2_x1",     "typ"): 50.0,  ("hv_xor2_x1",     "slow"): 64.0,
    ("sg13g2_xor2_1",  "typ"): 20.0,  ("sg13g2_xor2_1",  "slow"): 10.0,
}

SUPPLY = {"typ": 3.3, "slow": 3.0}
KIT_SUPPLY = 1.2


# ------------------------------------------------------------------------------
#  Bench log fixtures
# ------------------------------------------------------------------------------

def cells():
    return [(cell, source, kind) for family in table.FAMILIES for cell, source, kind in family]


# Energies that tell previous from current, cell from cell and corner from corner
def transition_energy(cell, corner, previous, current):
    offset = 1000.0 * [name for name, _, _ in cells()].index(cell) + (500.0 if corner == "slow" else 0.0)
    return offset + 10.0 * previous + current + 0.25


def figures_text(cell, corner, kind):
    lines = ["energy.py: release_0ns: 108.5 s wall",
             "energy.py: all runs in 111.4 s wall, 178.3 s CPU",
             f"ned_pct = {NED[(cell, corner)]:g}",
             "nsd_pct = 2.5",
             "history_pct = 4.25",
             f"mean_fJ = {transition_energy(cell, corner, 1, 2) + 7:g}",
             "rvss_fJ = 0.05"]
    if kind == "sabl":
        lines.append(f"release_ns = {0.2 if corner == 'typ' else 0.5:g}")
    for previous, current in table.TRANSITIONS:
        lines.append(f"{energy.energy_name(previous, current)} = {transition_energy(cell, corner, previous, current):g}")
    return "\n".join(lines) + "\n"


def header_text(corner, supply):
    return f"* {corner}\n.option seed=1\n.temp 25\n.param vdd={supply:g}\n"


class LogCase(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.addCleanup(self.directory.cleanup)
        self.signoff = os.path.join(self.directory.name, "spec")
        self.kit = os.path.join(self.directory.name, "kit")
        self.logs = {}
        for cell, source, kind in cells():
            for corner in table.CORNERS:
                if source == "signoff":
                    folder, name, supply = os.path.join(self.signoff, f"energy_{cell}", corner), "command.log", SUPPLY[corner]
                else:
                    folder, name, supply = os.path.join(self.kit, cell, corner), "figures.txt", KIT_SUPPLY
                os.makedirs(folder)
                self.logs[(cell, corner)] = self.write(os.path.join(folder, name), figures_text(cell, corner, kind))
                self.write(os.path.join(folder, "header.spice"), header_text(corner, supply))

    def write(self, path, text):
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def edit(self, cell, corner, old, new):
        path = self.logs[(cell, corner)]
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
        self.assertIn(old, text)
        self.write(path, text.replace(old, new, 1))
        return path

    def line_of(self, path, start):
        with open(path, encoding="utf-8") as handle:
            for number, line in enumerate(handle, start=1):
                if line.startswith(start):
                    return number
        self.fail(f"{path} has no line starting with {start}")

    def fragment(self):
        return table.fragment("run r", table.load(self.signoff, self.kit))

    def refused(self, *mentions):
        with self.assertRaises(table.TableError) as caught:
            self.fragment()
        for mention in mentions:
            self.assertIn(mention, str(caught.exception))


# Each simple table of a fragment as a list of rows, split on runs of two or
# more spaces, without its rules and span underlines
def fragment_tables(text):
    tables = []
    rules = 0
    for line in text.splitlines():
        if line.startswith("="):
            rules += 1
            if rules % 3 == 1:
                tables.append([])
        elif rules % 3 and line.strip() and not line.startswith("-"):
            tables[-1].append(re.split(r"\s{2,}", line.strip()))
    return tables


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

class FigureTest(LogCase):

    def summary(self):
        rows = fragment_tables(self.fragment())[0]
        header = rows[0]
        return {(row[0], row[1]): dict(zip(header, row)) for row in rows[1:]}

    def test_ratio_against_static_peer(self):
        summary = self.summary()
        self.assertEqual(summary[("sabl_and2_x1", "typ")]["Spread ratio"], "0.0800")
        self.assertEqual(summary[("sabl_and2_x1", "slow")]["Spread ratio"], "0.0500")
        self.assertEqual(summary[("sabl_xor2_x1", "typ")]["Spread ratio"], "0.100")
        self.assertEqual(summary[("sabl_xor2_x1", "slow")]["Spread ratio"], "0.0625")
        for cell in ("hv_nand2_x1", "sg13g2_nand2_1", "hv_xor2_x1", "sg13g2_xor2_1"):
            self.assertEqual(summary[(cell, "typ")]["Spread ratio"], table.DASH)
            self.assertEqual(summary[(cell, "slow")]["Release (ns)"], table.DASH)

    def test_summary_figures(self):
        summary = self.summary()
        self.assertEqual(list(summary), [(cell, corner) for cell, _, _ in cells() for corner in table.CORNERS])
        row = summary[("sabl_xor2_x1", "slow")]
        self.assertEqual(row["VDD (V)"], "3.0")
        self.assertEqual(row["NED (%)"], "4.00")
        self.assertEqual(row["NSD (%)"], "2.50")
        self.assertEqual(row["History (%)"], "4.25")
        self.assertEqual(row["Release (ns)"], "0.5")
        self.assertEqual(row["Mean (fJ)"], table.figure(transition_energy("sabl_xor2_x1", "slow", 1, 2) + 7))
        self.assertEqual(summary[("sabl_and2_x1", "typ")]["Release (ns)"], "0.2")
        self.assertEqual(summary[("sg13g2_nand2_1", "slow")]["VDD (V)"], "1.2")
        self.assertEqual(summary[("hv_nand2_x1", "typ")]["VDD (V)"], "3.3")

    def test_energies_by_transition(self):
        _, and_family, xor_family = fragment_tables(self.fragment())
        for rows, family in ((and_family, table.FAMILIES[0]), (xor_family, table.FAMILIES[1])):
            self.assertEqual(rows[0], ["Cell"] + [cell for cell, _, _ in family])
            self.assertEqual(rows[1], ["Transition"] + list(table.CORNERS) * len(family))
            self.assertEqual(len(rows), 2 + 16)
            columns = [(cell, corner) for cell, _, _ in family for corner in table.CORNERS]
            for row, (previous, current) in zip(rows[2:], table.TRANSITIONS):
                self.assertEqual(row[0], f"{energy.state_name(previous)} to {energy.state_name(current)}")
                expected = [f"{transition_energy(cell, corner, previous, current):.2f}" for cell, corner in columns]
                self.assertEqual(row[1:], expected)

    def test_negative_zero_shown_as_zero(self):
        self.edit("hv_nand2_x1", "typ", "e_01_01_fJ = 1011.25", "e_01_01_fJ = -0.001")
        rows = fragment_tables(self.fragment())[1]
        self.assertEqual(rows[2 + table.TRANSITIONS.index((1, 1))][3], "0.00")

    def test_sabl_needs_release(self):
        self.edit("sabl_and2_x1", "slow", "release_ns = 0.5\n", "")
        self.refused(self.logs[("sabl_and2_x1", "slow")], "release_ns")


# ------------------------------------------------------------------------------
#  Broken input
# ------------------------------------------------------------------------------

class BrokenInputTest(LogCase):

    def test_missing_file(self):
        path = self.logs[("hv_xor2_x1", "slow")]
        os.remove(path)
        self.refused(path, "cannot be read")

    def test_missing_kit_file(self):
        path = self.logs[("sg13g2_nand2_1", "typ")]
        os.remove(path)
        self.refused(path, "cannot be read")

    def test_missing_header(self):
        path = os.path.join(os.path.dirname(self.logs[("hv_nand2_x1", "typ")]), "header.spice")
        os.remove(path)
        self.refused(path, "cannot be read")

    def test_header_without_supply(self):
        path = os.path.join(os.path.dirname(self.logs[("sabl_xor2_x1", "typ")]), "header.spice")
        self.write(path, header_text("typ", 3.3).replace(".param vdd=3.3\n", ""))
        self.refused(path, "no .param vdd")

    def test_missing_figure(self):
        path = self.edit("hv_nand2_x1", "slow", "e_11_01_fJ", "e_11_01_pJ")
        self.refused(path, "no e_11_01_fJ")

    def test_log_without_figures(self):
        path = self.logs[("sabl_xor2_x1", "typ")]
        self.write(path, "energy.py: release_0ns: 108.5 s wall\n")
        self.refused(path, "holds no figures")

    def test_missing_summary_figure(self):
        path = self.edit("sg13g2_xor2_1", "typ", "nsd_pct = 2.5\n", "")
        self.refused(path, "no nsd_pct")

    def test_garbled_number(self):
        path = self.edit("sabl_and2_x1", "typ", "ned_pct = 8", "ned_pct = 8.0x")
        self.refused(f"{path}:{self.line_of(path, 'ned_pct')}:", "garbled number '8.0x'")

    def test_garbled_line(self):
        path = self.edit("hv_xor2_x1", "typ", "history_pct = 4.25", "history_pct: 4.25")
        self.refused(f"{path}:{self.line_of(path, 'history_pct')}:", "garbled line 'history_pct: 4.25'")

    def test_stray_progress_text(self):
        path = self.edit("sabl_xor2_x1", "slow", "energy.py: all runs", "ngspice: all runs")
        self.refused(f"{path}:2:", "garbled line")

    def test_figure_given_twice(self):
        path = self.edit("hv_nand2_x1", "typ", "rvss_fJ = 0.05", "ned_pct = 3")
        self.refused(f"{path}:{self.line_of(path, 'ned_pct = 3')}:", "ned_pct given a second time")

    def test_peer_without_spread(self):
        path = self.edit("hv_xor2_x1", "slow", "ned_pct = 64", "ned_pct = 0")
        self.refused(path, "spread ratio of sabl_xor2_x1")


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

class CommandTest(LogCase):

    def run_script(self, *extra, out=None):
        out = out or os.path.join(self.directory.name, "energy.rst")
        command = [sys.executable, SCRIPT, "--signoff", self.signoff, "--kit", self.kit, "--out", out, *extra]
        return subprocess.run(command, capture_output=True, text=True), out

    def test_fragment(self):
        result, out = self.run_script("--run", "signoff run of commit abc1234")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(out, encoding="utf-8") as handle:
            text = handle.read()
        self.assertTrue(text.startswith(".. Generated by bench/energy/table.py"))
        comment = text.split("\n\n")[0]
        for path in self.logs.values():
            self.assertIn(path, comment)
        self.assertEqual(text.count("signoff run of commit abc1234"), 1)
        self.assertEqual(len(fragment_tables(text)), 3)
        self.assertEqual(sorted(os.listdir(self.directory.name)), ["energy.rst", "kit", "spec"])

    def test_failure_keeps_old_fragment(self):
        out = self.write(os.path.join(self.directory.name, "energy.rst"), "old\n")
        os.remove(self.logs[("sabl_and2_x1", "slow")])
        result, _ = self.run_script("--run", "r", out=out)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(f"table.py: {self.logs[('sabl_and2_x1', 'slow')]}: cannot be read", result.stderr)
        with open(out, encoding="utf-8") as handle:
            self.assertEqual(handle.read(), "old\n")

    def test_unwritable_output(self):
        out = os.path.join(self.directory.name, "absent", "energy.rst")
        result, _ = self.run_script("--run", "r", out=out)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(f"table.py: {out}: cannot be written", result.stderr)

    def test_run_required(self):
        result, _ = self.run_script("--run", "  ")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("--run", result.stderr)


if __name__ == "__main__":
    unittest.main()
