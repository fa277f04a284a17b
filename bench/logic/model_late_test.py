# ==============================================================================
#  model_late_test.py    Tests of the model bench with late pairs
# ==============================================================================

import contextlib
import io
import os
import stat
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, HERE)

import model_late

from energy import BenchError

BOTH_RAILS = os.path.join(CASES, "char_sabl_and2.v")
SINGLE_RAIL = os.path.join(CASES, "model_late_single_rail.v")
NETLIST = ".subckt sabl_and2_x1 A A_N B B_N CLK Y Y_N VDD VSS\n.ends\n"

# Prints every find measure of the deck: the levels that a SABL AND gives,
# both outputs low until every pair is set while CLK is high, unless
# FAKE_VALUES names a measure and its value
FAKE = """#!/usr/bin/env python3
import os, re, sys
sys.path.insert(0, {here!r})
import model_late
changes = dict(item.split("=") for item in os.environ.get("FAKE_VALUES", "").split() if item)
for sample in model_late.samples():
    y, y_n = {ideal}(sample)
    for output, value in (("Y", y), ("Y_N", y_n)):
        name = model_late.measure_name(output, sample)
        text = changes.get(name, f"{{3.3 * value:g}}")
        if text != "missing":
            print(f"{{name:<12}} =  {{text}}")
sys.exit(int(os.environ.get("FAKE_STATUS", "0")))
"""

IDEAL = """(lambda sample: (0, 0) if sample.phase == "precharge" or (sample.late and sample.phase == "early")
        else ((1, 0) if sample.state == 3 else (0, 1)))"""


def ideal(sample):
    if sample.phase == "precharge" or (sample.late and sample.phase == "early"):
        return "0", "0"
    return ("1", "0") if sample.state == 3 else ("0", "1")


def ideal_levels():
    levels = {}
    for sample in model_late.samples():
        levels[("Y", sample.number)], levels[("Y_N", sample.number)] = ideal(sample)
    return levels


class Folder(unittest.TestCase):
    def setUp(self):
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        self.folder = work.name
        self.netlist = self.write("cell.spice", NETLIST)
        self.header = self.write("header.spice", "* header\n")
        bin_folder = os.path.join(self.folder, "bin")
        os.makedirs(bin_folder)
        fake = self.write(os.path.join("bin", "ngspice"), FAKE.format(here=HERE, ideal=IDEAL))
        os.chmod(fake, os.stat(fake).st_mode | stat.S_IXUSR)
        patch = mock.patch.dict(os.environ, {"PATH": bin_folder + os.pathsep + os.environ["PATH"],
                                             "FAKE_VALUES": "", "FAKE_STATUS": "0"})
        patch.start()
        self.addCleanup(patch.stop)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def run_main(self, model=BOTH_RAILS):
        output = io.StringIO()
        errors = io.StringIO()
        argv = ["--cell", "sabl_and2_x1", "--model", model, "--netlist", self.netlist,
                "--header", self.header, "--dir", os.path.join(self.folder, "run"), "--vdd", "3.3"]
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = model_late.main(argv)
        figures = {}
        for line in output.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = int(value)
        return code, figures, errors.getvalue()


# ------------------------------------------------------------------------------
#  Timeline
# ------------------------------------------------------------------------------

class TimelineTest(unittest.TestCase):
    def test_set_and_late_pairs(self):
        # Cycles 0 and 1 both hold A = B = 1; CLK rises at 4 and 12 ns
        changes = model_late.events()
        self.assertEqual(changes["A"][:4], [(3.0, 1), (8.2, 0), (13.5, 1), (16.2, 0)])
        self.assertEqual(changes["CLK"][:4], [(4.0, 1), (8.0, 0), (12.0, 1), (16.0, 0)])
        self.assertEqual(changes["A_N"][:2], [(19.0, 1), (24.2, 0)])

    def test_samples(self):
        found = model_late.samples()
        self.assertEqual(len(found), 57)
        self.assertEqual(sum(1 for sample in found if sample.late and sample.phase == "early"), 9)
        self.assertEqual([sample.moment for sample in found[3:6]], [11.5, 13.0, 15.5])

    def test_pwl_starts_each_ramp_at_its_event(self):
        self.assertEqual(model_late.pwl([(3.0, 1), (8.2, 0)], 3.3),
                         "pwl(0n 0 3n 0 3.1n 3.3 8.2n 3.3 8.3n 0)")


class LevelTest(unittest.TestCase):
    def test_limits(self):
        self.assertEqual(model_late.level(2.6401, 3.3), "1")
        self.assertEqual(model_late.level(2.6399, 3.3), "x")
        self.assertEqual(model_late.level(0.6599, 3.3), "0")
        self.assertEqual(model_late.level(0.6601, 3.3), "x")


# ------------------------------------------------------------------------------
#  Model output and comparison
# ------------------------------------------------------------------------------

class ParseTest(unittest.TestCase):
    def text(self, skip=None, extra=""):
        return "".join(f"sample {sample.number} 0 0\n" for sample in model_late.samples()
                       if sample.number != skip) + extra

    def test_good(self):
        levels = model_late.parse_model_output("VCD info\n" + self.text(), "log")
        self.assertEqual(levels[("Y_N", 57)], "0")

    def test_missing_sample(self):
        with self.assertRaisesRegex(BenchError, "log: the model printed no sample 7"):
            model_late.parse_model_output(self.text(skip=7), "log")

    def test_garbled_sample(self):
        with self.assertRaisesRegex(BenchError, "log:58: can't read the model sample"):
            model_late.parse_model_output(self.text(extra="sample 3 0 q\n"), "log")

    def test_sample_twice(self):
        with self.assertRaisesRegex(BenchError, "sample 3 is unknown or given twice"):
            model_late.parse_model_output(self.text(extra="sample 3 0 0\n"), "log")


class CompareTest(unittest.TestCase):
    def test_agreement(self):
        self.assertEqual(model_late.disagreements(ideal_levels(), ideal_levels()), [])

    def test_unknown_model_level(self):
        model = {**ideal_levels(), ("Y", 2): "x"}
        found = model_late.disagreements(model, {**model, ("Y", 2): "x"})
        self.assertEqual([(sample.number, output) for sample, output, *rest in found], [(2, "Y")])

    def test_figures_count_samples_and_late_cycles(self):
        model = ideal_levels()
        transistors = {**model, ("Y", 5): "1", ("Y_N", 5): "1", ("Y", 6): "x"}
        found = model_late.disagreements(model, transistors)
        self.assertEqual(dict(model_late.figures(found)),
                         {"samples": 57, "mismatches": 2, "late_cycles": 9, "late_cycles_mismatched": 1})


# ------------------------------------------------------------------------------
#  Icarus on the models
# ------------------------------------------------------------------------------

class ModelTest(Folder):
    def test_both_rails_agree_with_the_cell(self):
        levels = model_late.model_levels(BOTH_RAILS, "sabl_and2_x1", self.folder)
        self.assertEqual(model_late.disagreements(levels, ideal_levels()), [])

    def test_single_rail_model_raises_y_n_before_the_pairs(self):
        levels = model_late.model_levels(SINGLE_RAIL, "sabl_and2_x1", self.folder)
        found = model_late.disagreements(levels, ideal_levels())
        self.assertEqual(len(found), 9)
        self.assertEqual({(sample.late, sample.phase, output, model) for sample, output, model, cell in found},
                         {(True, "early", "Y_N", "1")})

    def test_model_that_does_not_compile(self):
        path = self.write("broken.v", "module sabl_and2_x1 (A);\n    assign = ;\nendmodule\n")
        with self.assertRaisesRegex(BenchError, "iverilog exited with"):
            model_late.model_levels(path, "sabl_and2_x1", self.folder)

    def test_missing_model(self):
        with self.assertRaisesRegex(BenchError, "absent.v: no such model"):
            model_late.model_levels(os.path.join(self.folder, "absent.v"), "sabl_and2_x1", self.folder)


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

class RunTest(Folder):
    def test_pass(self):
        code, figures, _ = self.run_main()
        self.assertEqual(code, 0)
        self.assertEqual(figures["mismatches"], 0)

    def test_single_rail_model(self):
        code, figures, errors = self.run_main(SINGLE_RAIL)
        self.assertEqual(code, 0)
        self.assertEqual(figures["mismatches"], 9)
        self.assertEqual(figures["late_cycles_mismatched"], 9)
        self.assertIn("late pairs, early at 13 ns: Y_N is 1 in the model and 0 in the transistors", errors)

    def test_level_between_the_limits(self):
        os.environ["FAKE_VALUES"] = "y_3=1.65"
        code, figures, _ = self.run_main()
        self.assertEqual(figures["mismatches"], 1)

    def test_ngspice_fails(self):
        os.environ["FAKE_STATUS"] = "1"
        code, figures, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("ngspice exited with 1", errors)
        self.assertEqual(figures, {})

    def test_missing_measure(self):
        os.environ["FAKE_VALUES"] = "y_n_40=missing"
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("no measure y_n_40", errors)

    def test_missing_port(self):
        self.write("cell.spice", NETLIST.replace(" A_N", ""))
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("has no port A_N", errors)

    def test_missing_header(self):
        os.remove(self.header)
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("header.spice: no such file", errors)


if __name__ == "__main__":
    unittest.main()
