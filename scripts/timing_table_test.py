# ==============================================================================
#  timing_table_test.py    Tests of the Liberty reader and timing tables
# ==============================================================================

import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import timing_table as timing

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "timing_table.py")

# ------------------------------------------------------------------------------
#  Liberty fixtures
# ------------------------------------------------------------------------------

UNITS = """
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
"""

# Slew index 0.2 to 0.4 ns and load index 0.01 to 0.04 pF, so that the
# default point of 300 ps and 20 fF lies inside
TEMPLATES = """
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.4");
    index_2 ("0.01, 0.04");
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.4");
    index_2 ("0.01, 0.04");
  }
"""


def flat(kind, template, value):
    return f'{kind} ({template}) {{ values ("{value}, {value}", "{value}, {value}"); }}\n'


def input_pin(name, capacitance):
    return f"pin ({name}) {{ direction : input; capacitance : {capacitance}; }}\n"


def timing_group(related, tables, when=None):
    condition = f'when : "{when}";' if when else ""
    body = "".join(flat(kind, "delay", value) for kind, value in tables.items())
    return f'timing () {{ related_pin : "{related}"; {condition}\n{body}}}\n'


def power_group(related, rise, fall, when=None):
    condition = f'when : "{when}";' if when else ""
    return (f'internal_power () {{ related_pin : "{related}"; {condition}\n'
            f'{flat("rise_power", "energy", rise)}{flat("fall_power", "energy", fall)}}}\n')


def static_cell(name, arcs=None, powers=None, inputs=None, output="Y"):
    arcs = arcs if arcs is not None else [("A", {"cell_rise": 0.1, "cell_fall": 0.1,
                                                  "rise_transition": 0.05, "fall_transition": 0.05})]
    powers = powers if powers is not None else [("A", 0.01, 0.01, None)]
    inputs = inputs if inputs is not None else [("A", 0.002)]
    pins = "".join(input_pin(pin, capacitance) for pin, capacitance in inputs)
    timings = "".join(timing_group(related, tables) for related, tables in arcs)
    energies = "".join(power_group(related, rise, fall, when) for related, rise, fall, when in powers)
    return (f"cell ({name}) {{ area : 5.0; cell_leakage_power : 60.0;\n{pins}"
            f"pin ({output}) {{ direction : output;\n{timings}{energies}}}\n}}\n")


def sabl_output(name, clock, data, energy):
    rise, fall, rise_transition, fall_transition = clock
    body = timing_group("CLK", {"cell_rise": rise, "cell_fall": fall,
                                "rise_transition": rise_transition, "fall_transition": fall_transition})
    body += power_group("CLK", energy[0], energy[1])
    for related, delay in data:
        body += timing_group(related, {"cell_rise": delay, "rise_transition": 0.08})
    return f"pin ({name}) {{ direction : output;\n{body}}}\n"


def sabl_cell(name, outputs=None, inputs=None):
    outputs = outputs if outputs is not None else [
        ("Y",   (0.3, 0.4, 0.1, 0.1), [("A", 0.32)], (0.1, 0.3)),
        ("Y_N", (0.3, 0.4, 0.1, 0.1), [("A_N", 0.32)], (0.1, 0.3)),
    ]
    inputs = inputs if inputs is not None else [("A", 0.003), ("A_N", 0.004), ("CLK", 0.014)]
    pins = "".join(input_pin(pin, capacitance) for pin, capacitance in inputs)
    body = "".join(sabl_output(*output) for output in outputs)
    return f"cell ({name}) {{ area : 120.0; cell_leakage_power : 2.5;\n{pins}{body}}}\n"


def library(name, cells, units=UNITS, templates=TEMPLATES):
    return f"library ({name}) {{\n{units}{templates}{''.join(cells)}}}\n"


def oddrail_cells():
    return [static_cell("hv_inv_x1"), static_cell("hv_nand2_x1"), static_cell("hv_xor2_x1"),
            sabl_cell("sabl_and2_x1"), sabl_cell("sabl_xor2_x1")]


def kit_cells():
    return [static_cell("sg13g2_inv_1"),
            static_cell("sg13g2_nand2_1"),
            static_cell("sg13g2_and2_1", output="X"),
            static_cell("sg13g2_xor2_1", output="X")]


# Each simple table of a fragment as its header and rows, split on runs of
# two or more spaces
def fragment_tables(text):
    tables = []
    rules = 0
    for line in text.splitlines():
        if line.startswith("="):
            rules += 1
            if rules % 3 == 1:
                tables.append({"header": None, "rows": {}})
            continue
        if rules % 3 == 0 or not line.strip():
            continue
        cells = re.split(r"\s{2,}", line.strip())
        if tables[-1]["header"] is None:
            tables[-1]["header"] = cells
        else:
            tables[-1]["rows"][cells[0]] = cells[1:]
    return tables


class LibertyCase(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.addCleanup(self.directory.cleanup)

    def write(self, name, text):
        path = os.path.join(self.directory.name, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def load(self, text, name="test.lib"):
        return timing.Library(self.write(name, text))

    def figures(self, cell_text, kind, name, slew=300.0, load=20.0, units=UNITS, templates=TEMPLATES):
        path = self.write("cells.lib", library("cells", [cell_text], units, templates))
        return timing.CellFigures(timing.Library(path), name, kind, slew, load), path

    def refused(self, call, *mentions):
        with self.assertRaises(timing.LibertyError) as caught:
            call()
        for mention in mentions:
            self.assertIn(mention, str(caught.exception))
        return str(caught.exception)


# ------------------------------------------------------------------------------
#  Interpolation
# ------------------------------------------------------------------------------

# Index 1 is (1, 2) ns of slew, index 2 is (10, 20) pF of load, values 1 2 / 3 5
HAND_TABLE = """
  cell (hand) {
    pin (Y) { direction : output;
      timing () { related_pin : "A";
        cell_rise (delay) {
          index_1 ("1, 2");
          index_2 ("10, 20");
          values ("1, 2", \\
                  "3, 5");
        }
      }
    }
  }
"""


class InterpolationTest(LibertyCase):

    def hand_table(self, text=HAND_TABLE, templates=TEMPLATES):
        lib = self.load(library("hand", [text], templates=templates))
        group = lib.cell("hand").child("pin", "Y").children("timing")[0].children("cell_rise")[0]
        return timing.Table(lib, group, "hand table")

    def test_grid_points_are_exact(self):
        table = self.hand_table()
        self.assertEqual(table.at(1, 10), 1)
        self.assertEqual(table.at(1, 20), 2)
        self.assertEqual(table.at(2, 10), 3)
        self.assertEqual(table.at(2, 20), 5)

    def test_between_grid_points(self):
        table = self.hand_table()
        self.assertAlmostEqual(table.at(1.5, 15), 2.75)
        self.assertAlmostEqual(table.at(1.25, 10), 1.5)
        self.assertAlmostEqual(table.at(2, 12.5), 3.5)
        self.assertAlmostEqual(table.at(1.5, 20), 3.5)

    def test_picks_the_right_segment(self):
        text = HAND_TABLE.replace('index_1 ("1, 2")', 'index_1 ("1, 2, 4")').replace(
            '"3, 5");', '"3, 5", "7, 13");')
        table = self.hand_table(text)
        self.assertAlmostEqual(table.at(3, 10), 5)
        self.assertAlmostEqual(table.at(3, 20), 9)
        self.assertAlmostEqual(table.at(1.5, 10), 2)

    def test_swapped_variables(self):
        swapped = TEMPLATES.replace("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                                    "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
        table = self.hand_table(templates=swapped)
        self.assertEqual(table.at(10, 1), 1)
        self.assertEqual(table.at(20, 1), 2)
        self.assertEqual(table.at(10, 2), 3)

    def test_index_from_template(self):
        cell, _ = self.figures(static_cell("t", arcs=[("A", {"cell_rise": 0.25})]), "static", "t")
        self.assertAlmostEqual(cell.worst("cell_rise"), 250.0)

    def test_scalar_table(self):
        text = HAND_TABLE.replace('cell_rise (delay) {\n          index_1 ("1, 2");\n          index_2 ("10, 20");\n'
                                  '          values ("1, 2", \\\n                  "3, 5");',
                                  'cell_rise (scalar) { values ("0.7");')
        self.assertEqual(self.hand_table(text).at(123, 456), 0.7)

    def test_row_continued_inside_string(self):
        text = HAND_TABLE.replace('"3, 5");', '"3, \\\n 5");')
        self.assertEqual(self.hand_table(text).at(2, 20), 5)

    def test_unequal_shape_refused(self):
        text = HAND_TABLE.replace('"3, 5");', '"3");')
        self.refused(lambda: self.hand_table(text), "hand table", "2 by 2")

    def test_decreasing_index_refused(self):
        text = HAND_TABLE.replace('index_1 ("1, 2")', 'index_1 ("2, 1")')
        self.refused(lambda: self.hand_table(text), "index_1 does not increase")


class ExtrapolationTest(LibertyCase):

    CELL = static_cell("t", arcs=[("A", {"cell_rise": 0.25})])

    def delay(self, slew, load):
        cell, path = self.figures(self.CELL, "static", "t", slew, load)
        return cell.worst("cell_rise"), path

    def test_slew_just_outside_refused(self):
        for slew in (199.9, 400.1):
            cell, path = self.figures(self.CELL, "static", "t", slew, 20.0)
            message = self.refused(lambda: cell.worst("cell_rise"), path, "cell t", "cell_rise",
                                   "index_1 (slew)", "0.2 to 0.4")
            self.assertIn(f"{slew / 1000:g}", message)

    def test_load_just_outside_refused(self):
        for load in (9.99, 40.01):
            cell, path = self.figures(self.CELL, "static", "t", 300.0, load)
            self.refused(lambda: cell.worst("cell_rise"), path, "cell t", "cell_rise",
                         "index_2 (load)", "0.01 to 0.04")

    def test_just_inside_accepted(self):
        for slew, load in ((200.1, 20.0), (399.9, 20.0), (300.0, 10.01), (300.0, 39.99), (200.0, 40.0)):
            self.assertAlmostEqual(self.delay(slew, load)[0], 250.0)


# ------------------------------------------------------------------------------
#  Figures of a cell
# ------------------------------------------------------------------------------

class WorstTest(LibertyCase):

    def test_largest_either_order(self):
        self.assertEqual(timing.largest([1.0, 2.0], "f", "x"), 2.0)
        self.assertEqual(timing.largest([2.0, 1.0], "f", "x"), 2.0)
        self.refused(lambda: timing.largest([], "some.lib: cell c", "arc"), "some.lib: cell c", "no arc")

    def test_static_arcs_either_order(self):
        first = ("A", {"cell_rise": 0.3, "cell_fall": 0.1, "rise_transition": 0.05, "fall_transition": 0.09})
        second = ("B", {"cell_rise": 0.2, "cell_fall": 0.4, "rise_transition": 0.07, "fall_transition": 0.06})
        for arcs in ([first, second], [second, first]):
            cell, _ = self.figures(static_cell("t", arcs=arcs, inputs=[("A", 0.002), ("B", 0.003)],
                                               powers=[("A", 0.01, 0.01, None)]), "static", "t")
            figures = cell.figures()
            self.assertAlmostEqual(figures["rise_delay"], 300.0)
            self.assertAlmostEqual(figures["fall_delay"], 400.0)
            self.assertAlmostEqual(figures["rise_transition"], 70.0)
            self.assertAlmostEqual(figures["fall_transition"], 90.0)
            self.assertAlmostEqual(figures["input_cap"], 3.0)

    def test_input_capacitance_either_order(self):
        for inputs in ([("A", 0.002), ("B", 0.003)], [("B", 0.003), ("A", 0.002)]):
            cell, _ = self.figures(static_cell("t", inputs=inputs), "static", "t")
            self.assertAlmostEqual(cell.figures()["input_cap"], 3.0)

    def test_sabl_outputs_either_order(self):
        slower = ("Y", (0.30, 0.45, 0.11, 0.12), [("A", 0.36)], (0.1, 0.4))
        faster = ("Y_N", (0.35, 0.40, 0.10, 0.13), [("A_N", 0.33)], (0.2, 0.2))
        for outputs in ([slower, faster], [faster, slower]):
            cell, _ = self.figures(sabl_cell("s", outputs=outputs), "sabl", "s")
            figures = cell.figures()
            self.assertAlmostEqual(figures["rise_delay"], 350.0)
            self.assertAlmostEqual(figures["fall_delay"], 450.0)
            self.assertAlmostEqual(figures["late_delay"], 360.0)
            self.assertAlmostEqual(figures["rise_transition"], 110.0)
            self.assertAlmostEqual(figures["fall_transition"], 130.0)
            self.assertAlmostEqual(figures["energy"], 500.0)

    def test_sabl_clock_kept_apart(self):
        for inputs in ([("A", 0.003), ("A_N", 0.004), ("CLK", 0.014)],
                       [("CLK", 0.014), ("A_N", 0.004), ("A", 0.003)]):
            cell, _ = self.figures(sabl_cell("s", inputs=inputs), "sabl", "s")
            figures = cell.figures()
            self.assertAlmostEqual(figures["input_cap"], 4.0)
            self.assertAlmostEqual(figures["clock_cap"], 14.0)

    def test_late_input_leaves_out_clock(self):
        outputs = [("Y", (0.5, 0.4, 0.1, 0.1), [("A", 0.32)], (0.1, 0.3))]
        cell, _ = self.figures(sabl_cell("s", outputs=outputs), "sabl", "s")
        self.assertAlmostEqual(cell.figures()["late_delay"], 320.0)
        self.assertAlmostEqual(cell.figures()["rise_delay"], 500.0)

    def test_static_energy_mean_of_arcs(self):
        powers = [("A", 0.02, 0.04, None), ("B", 0.06, 0.02, None)]
        for order in (powers, powers[::-1]):
            cell, _ = self.figures(static_cell("t", powers=order), "static", "t")
            self.assertAlmostEqual(cell.figures()["energy"], 35.0)

    def test_static_energy_states_replace_unconditional_group(self):
        powers = [("A", 0.03, 0.03, None), ("A", 0.01, 0.01, "B"), ("A", 0.03, 0.03, "!B"), ("B", 0.05, 0.05, None)]
        cell, _ = self.figures(static_cell("t", powers=powers), "static", "t")
        self.assertAlmostEqual(cell.figures()["energy"], 35.0)

    def test_other_units(self):
        units = UNITS.replace('"1ns"', '"1ps"').replace("(1, pf)", "(1, ff)").replace('"1pW"', '"1nW"')
        templates = TEMPLATES.replace('"0.2, 0.4"', '"200, 400"').replace('"0.01, 0.04"', '"10, 40"')
        cell, _ = self.figures(static_cell("t", arcs=[("A", {"cell_rise": 250, "cell_fall": 200,
                                                               "rise_transition": 50, "fall_transition": 40})],
                                           inputs=[("A", 2.5)], powers=[("A", 20, 30, None)]),
                               "static", "t", units=units, templates=templates)
        figures = cell.figures()
        self.assertAlmostEqual(figures["rise_delay"], 250.0)
        self.assertAlmostEqual(figures["input_cap"], 2.5)
        self.assertAlmostEqual(figures["energy"], 25.0)
        self.assertAlmostEqual(figures["leakage"], 60000.0)


# ------------------------------------------------------------------------------
#  Broken input
# ------------------------------------------------------------------------------

class BrokenInputTest(LibertyCase):

    def test_missing_cell(self):
        path = self.write("cells.lib", library("cells", [static_cell("t")]))
        lib = timing.Library(path)
        self.refused(lambda: lib.cell("hv_nand2_x1"), path, "cell hv_nand2_x1")

    def test_missing_clock_pin(self):
        text = sabl_cell("s", inputs=[("A", 0.003), ("A_N", 0.004)])
        path = self.write("cells.lib", library("cells", [text]))
        self.refused(lambda: timing.CellFigures(timing.Library(path), "s", "sabl", 300.0, 20.0),
                     path, "cell s", "no input pin CLK")

    def test_missing_timing_table(self):
        cell, path = self.figures(static_cell("t", arcs=[("A", {"cell_rise": 0.1, "rise_transition": 0.05,
                                                                  "fall_transition": 0.05})]), "static", "t")
        self.refused(cell.figures, path, "cell t", "cell_fall")

    def test_missing_power_table(self):
        text = static_cell("t").replace(flat("fall_power", "energy", 0.01), "")
        cell, path = self.figures(text, "static", "t")
        self.refused(cell.figures, path, "cell t", "internal_power from A", "no fall_power")

    def test_missing_capacitance(self):
        text = static_cell("t").replace("capacitance : 0.002;", "")
        cell, path = self.figures(text, "static", "t")
        self.refused(cell.figures, path, "cell t", "pin A", "no capacitance")

    def test_garbled_value(self):
        text = static_cell("t").replace('values ("0.1, 0.1", "0.1, 0.1")', 'values ("0.1, 0.1", "0.1, 0.1x")', 1)
        cell, path = self.figures(text, "static", "t")
        self.refused(cell.figures, path, "cell t", "cell_rise", "garbled number '0.1x'")

    def test_garbled_index(self):
        templates = TEMPLATES.replace('index_1 ("0.2, 0.4");', 'index_1 ("0.2, 0..4");', 1)
        cell, path = self.figures(static_cell("t"), "static", "t", templates=templates)
        self.refused(cell.figures, path, "cell t", "index_1", "garbled number '0..4'")

    def test_garbled_area(self):
        text = static_cell("t").replace("area : 5.0;", "area : 5.0x;")
        cell, path = self.figures(text, "static", "t")
        self.refused(cell.figures, path, "cell t, area", "garbled number '5.0x'")

    def test_broken_attribute(self):
        text = library("cells", [static_cell("t").replace("area : 5.0;", "area : 5,0;")])
        line = text.splitlines().index([row for row in text.splitlines() if "area : 5,0" in row][0]) + 1
        self.refused(lambda: self.load(text), f"test.lib:{line}:", "unexpected ',' in attribute area")

    def test_unknown_template(self):
        text = static_cell("t").replace("cell_rise (delay)", "cell_rise (delay_7x7)")
        cell, path = self.figures(text, "static", "t")
        self.refused(cell.figures, path, "cell t", "template delay_7x7")

    def test_missing_unit(self):
        units = UNITS.replace('  time_unit : "1ns";\n', "")
        self.refused(lambda: self.load(library("cells", [], units)), "test.lib", "no time_unit")

    def test_unclosed_group(self):
        text = library("cells", [static_cell("t")])[:-2]
        self.refused(lambda: self.load(text), "test.lib:1", "library (cells) is never closed")

    def test_missing_file(self):
        path = os.path.join(self.directory.name, "absent.lib")
        self.refused(lambda: timing.Library(path), path, "cannot be read")


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

class CommandTest(LibertyCase):

    def run_script(self, *extra, oddrail=None, kit=None, out=None):
        typ = self.write("oddrail.lib", oddrail if oddrail is not None else library("oddrail", oddrail_cells()))
        kit_path = self.write("kit.lib", kit if kit is not None else library("kit", kit_cells()))
        out = out or os.path.join(self.directory.name, "timing.rst")
        command = [sys.executable, SCRIPT, "--out", out, "--typ", typ, "--slow", typ,
                   "--kit-typ", kit_path, "--kit-slow", kit_path, *extra]
        return subprocess.run(command, capture_output=True, text=True), out

    def test_fragment(self):
        result, out = self.run_script("--run", "make lib of commit abc1234")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(out, encoding="utf-8") as handle:
            text = handle.read()
        self.assertTrue(text.startswith(".. Generated by scripts/timing_table.py"))
        self.assertIn("oddrail.lib", text.split("\n\n")[0])
        self.assertIn("kit.lib", text.split("\n\n")[0])
        self.assertEqual(text.count("make lib of commit abc1234"), 1)
        self.assertIn("300 ps", text)
        self.assertIn("20 fF", text)

        static_typ, sabl_typ, static_slow, sabl_slow = fragment_tables(text)
        self.assertEqual(static_typ["header"], ["Figure", "hv_inv_x1", "sg13g2_inv_1", "hv_nand2_x1",
                                                "sg13g2_nand2_1", "hv_xor2_x1", "sg13g2_xor2_1"])
        self.assertEqual(sabl_typ["header"], ["Figure", "sabl_and2_x1", "sg13g2_and2_1",
                                              "sabl_xor2_x1", "sg13g2_xor2_1"])
        self.assertEqual(static_slow["header"], static_typ["header"])
        self.assertEqual(sabl_slow["header"], sabl_typ["header"])
        self.assertNotIn("Late-input delay (ps)", static_typ["rows"])
        self.assertNotIn("CLK capacitance (fF)", static_typ["rows"])
        self.assertIn("Rise delay (ps)", static_typ["rows"])
        self.assertIn("Rise delay or evaluation (ps)", sabl_typ["rows"])
        self.assertEqual(sabl_typ["rows"]["Late-input delay (ps)"], ["320", "\u2013", "320", "\u2013"])
        self.assertEqual(static_typ["rows"]["Energy per operation (fJ)"], ["10.0"] * 6)
        self.assertEqual(sabl_typ["rows"]["Energy per operation (fJ)"], ["400", "10.0", "400", "10.0"])

    def test_static_peers_take_their_worst_arc(self):
        nand_a = ("A", {"cell_rise": 0.31, "cell_fall": 0.22, "rise_transition": 0.12, "fall_transition": 0.17})
        nand_b = ("B", {"cell_rise": 0.27, "cell_fall": 0.26, "rise_transition": 0.14, "fall_transition": 0.15})
        xor_a = ("A", {"cell_rise": 0.45, "cell_fall": 0.38, "rise_transition": 0.29, "fall_transition": 0.21})
        xor_b = ("B", {"cell_rise": 0.41, "cell_fall": 0.43, "rise_transition": 0.33, "fall_transition": 0.19})
        nand_powers = [("A", 0.04, 0.02, None), ("B", 0.06, 0.04, None)]
        xor_powers = [("A", 0.10, 0.14, None), ("B", 0.20, 0.16, None)]
        for flip in (False, True):
            def order(items):
                return items[::-1] if flip else items
            cells = [static_cell("hv_inv_x1"),
                     static_cell("hv_nand2_x1", arcs=order([nand_a, nand_b]), powers=order(nand_powers),
                                 inputs=order([("A", 0.007), ("B", 0.006)])),
                     static_cell("hv_xor2_x1", arcs=order([xor_a, xor_b]), powers=order(xor_powers),
                                 inputs=order([("A", 0.014), ("B", 0.015)])),
                     sabl_cell("sabl_and2_x1"), sabl_cell("sabl_xor2_x1")]
            kit = [static_cell("sg13g2_inv_1"),
                   static_cell("sg13g2_nand2_1", arcs=order([xor_b, nand_a])),
                   static_cell("sg13g2_and2_1", output="X"),
                   static_cell("sg13g2_xor2_1", output="X", arcs=order([nand_b, xor_a]))]
            result, out = self.run_script("--run", "r", oddrail=library("oddrail", cells), kit=library("kit", kit))
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(out, encoding="utf-8") as handle:
                static_table = fragment_tables(handle.read())[0]
            columns = static_table["header"][1:]

            def column(name):
                index = columns.index(name)
                return {label: values[index] for label, values in static_table["rows"].items()}

            nand = column("hv_nand2_x1")
            self.assertEqual(nand["Rise delay (ps)"], "310")
            self.assertEqual(nand["Fall delay (ps)"], "260")
            self.assertEqual(nand["Rise transition (ps)"], "140")
            self.assertEqual(nand["Fall transition (ps)"], "170")
            self.assertEqual(nand["Input capacitance (fF)"], "7.00")
            self.assertEqual(nand["Energy per operation (fJ)"], "40.0")

            xor = column("hv_xor2_x1")
            self.assertEqual(xor["Rise delay (ps)"], "450")
            self.assertEqual(xor["Fall delay (ps)"], "430")
            self.assertEqual(xor["Rise transition (ps)"], "330")
            self.assertEqual(xor["Fall transition (ps)"], "210")
            self.assertEqual(xor["Input capacitance (fF)"], "15.0")
            self.assertEqual(xor["Energy per operation (fJ)"], "150")

            kit_nand = column("sg13g2_nand2_1")
            self.assertEqual(kit_nand["Rise delay (ps)"], "410")
            self.assertEqual(kit_nand["Fall delay (ps)"], "430")
            self.assertEqual(kit_nand["Fall transition (ps)"], "190")
            kit_xor = column("sg13g2_xor2_1")
            self.assertEqual(kit_xor["Rise delay (ps)"], "450")
            self.assertEqual(kit_xor["Fall delay (ps)"], "380")
            self.assertEqual(kit_xor["Rise transition (ps)"], "290")
            self.assertEqual(columns.index("sg13g2_nand2_1"), columns.index("hv_nand2_x1") + 1)
            self.assertEqual(columns.index("sg13g2_xor2_1"), columns.index("hv_xor2_x1") + 1)

    def test_missing_file(self):
        absent = os.path.join(self.directory.name, "absent.lib")
        result, out = self.run_script("--run", "r", "--slow", absent)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(f"timing_table.py: {absent}: cannot be read", result.stderr)
        self.assertFalse(os.path.exists(out))

    def test_missing_cell_keeps_old_fragment(self):
        out = self.write("timing.rst", "old\n")
        kit = library("kit", [cell for cell in kit_cells() if "sg13g2_xor2_1" not in cell])
        result, _ = self.run_script("--run", "r", kit=kit, out=out)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("kit.lib: cell sg13g2_xor2_1 is not in library kit", result.stderr)
        with open(out, encoding="utf-8") as handle:
            self.assertEqual(handle.read(), "old\n")

    def test_point_outside_refused(self):
        result, _ = self.run_script("--run", "r", "--slew", "199")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("oddrail.lib: cell hv_inv_x1, pin Y, timing from A, cell_rise", result.stderr)
        self.assertIn("index_1 (slew)", result.stderr)

    def test_run_required(self):
        result, _ = self.run_script("--run", "  ")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("--run", result.stderr)


if __name__ == "__main__":
    unittest.main()
