# ==============================================================================
#  check_test.py    Tests of the hv_inv_x1 Liberty cross-check
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import check

LIBRARY = """\
/* two by two tables of one inverter */
library (test) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.03");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.03");
  }
  cell (hv_inv_x1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.03");
          values ( \\
            "0.11, 0.12", \\
            "0.21, 0.22" \\
          );
        }
        cell_fall (delay_2x2) {
          values ("0.13, 0.14", "0.23, CELL_FALL");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.05, 0.04", "0.06, 0.05");
        }
        fall_power (energy_2x2) {
          values ("-0.01, -0.02", "0.01, -6.7e-05");
        }
      }
    }
  }
}
"""


def liberty_text(**changes):
    text = LIBRARY.replace("CELL_FALL", changes.pop("cell_fall", "0.24"))
    for old, new in changes.items():
        assert old in text, old
        text = text.replace(old, new)
    return text


# ------------------------------------------------------------------------------
#  Liberty reader
# ------------------------------------------------------------------------------

class LibertyReaderTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = os.path.join(self.folder.name, "test.lib")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def table(self, text, kind, name):
        path = self.write(text)
        library = check.read_liberty(path)
        check.check_units(library, path)
        return check.read_table(library, path, kind, name)

    def fails(self, text, kind, name, *mentions):
        with self.assertRaises(check.CheckError) as caught:
            self.table(text, kind, name)
        for mention in ("test.lib",) + mentions:
            self.assertIn(mention, str(caught.exception))

    def test_values_at_grid_points(self):
        table = self.table(liberty_text(), "timing", "cell_rise")
        self.assertEqual(table.at(0.1, 0.01), 0.11)
        self.assertEqual(table.at(0.2, 0.01), 0.21)
        self.assertEqual(table.at(0.1, 0.03), 0.12)
        self.assertEqual(table.at(0.2, 0.03), 0.22)

    def test_index_from_template(self):
        table = self.table(liberty_text(), "timing", "cell_fall")
        self.assertEqual(table.slews, [0.1, 0.2])
        self.assertEqual(table.loads, [0.01, 0.03])
        self.assertEqual(table.at(0.2, 0.03), 0.24)

    def test_power_tables(self):
        self.assertEqual(self.table(liberty_text(), "internal_power", "rise_power").at(0.1, 0.03), 0.04)
        self.assertEqual(self.table(liberty_text(), "internal_power", "fall_power").at(0.2, 0.03), -6.7e-05)

    def test_grid_match_is_relative(self):
        table = self.table(liberty_text(), "timing", "cell_rise")
        self.assertEqual(table.at(0.20019, 0.03), 0.22)
        with self.assertRaises(check.CheckError):
            table.at(0.20021, 0.03)
        with self.assertRaises(check.CheckError):
            table.at(0.15, 0.03)

    def test_missing_file(self):
        path = os.path.join(self.folder.name, "absent.lib")
        with self.assertRaises(check.CheckError) as caught:
            check.read_liberty(path)
        self.assertIn("absent.lib", str(caught.exception))

    def test_missing_cell(self):
        self.fails(liberty_text(**{"cell (hv_inv_x1)": "cell (hv_inv_x2)"}), "timing", "cell_rise", "hv_inv_x1")

    def test_missing_table(self):
        self.fails(liberty_text(**{"cell_fall (delay_2x2)": "fall_transition (delay_2x2)"}),
                   "timing", "cell_fall", "cell_fall")

    def test_missing_arc(self):
        self.fails(liberty_text(**{'related_pin : "A";\n        cell_rise': 'related_pin : "B";\n        cell_rise'}),
                   "timing", "cell_rise", "related to A")

    def test_garbled_number(self):
        self.fails(liberty_text(cell_fall="0.2x4"), "timing", "cell_fall", "cell_fall", "0.2x4")

    def test_empty_number(self):
        self.fails(liberty_text(cell_fall=""), "timing", "cell_fall", "cell_fall", "not a number")

    def test_short_row(self):
        self.fails(liberty_text(**{'"0.11, 0.12"': '"0.11"'}), "timing", "cell_rise", "2 by 2")

    def test_missing_template(self):
        self.fails(liberty_text(**{"power_lut_template (energy_2x2)": "power_lut_template (energy_3x3)"}),
                   "internal_power", "rise_power", "energy_2x2")

    def test_transposed_template(self):
        self.fails(liberty_text(**{"variable_1 : input_net_transition": "variable_1 : total_output_net_capacitance"}),
                   "timing", "cell_rise", "delay_2x2")

    def test_wrong_time_unit(self):
        self.fails(liberty_text(**{'"1ns"': '"1ps"'}), "timing", "cell_rise", "time_unit")

    def test_wrong_voltage(self):
        self.fails(liberty_text(**{"nom_voltage : 3.3": "nom_voltage : 1.2"}), "timing", "cell_rise", "nom_voltage")

    def test_broken_syntax(self):
        self.fails(liberty_text(**{"direction : input;": "direction : input"}), "timing", "cell_rise", "';'")

    def test_unclosed_comment(self):
        self.fails(liberty_text() + "/* never closed\n", "timing", "cell_rise", "can't read")

    def test_cut_short(self):
        self.fails(liberty_text().rstrip()[:-1], "timing", "cell_rise", "ends early")


# ------------------------------------------------------------------------------
#  Delay comparison
# ------------------------------------------------------------------------------

class DelayComparisonTest(unittest.TestCase):

    def compare(self, deck_rise, deck_fall, liberty_rise, liberty_fall):
        return check.compare_delays("test.lib",
                                    {"cell_rise": deck_rise, "cell_fall": deck_fall},
                                    {"cell_rise": liberty_rise, "cell_fall": liberty_fall})

    def test_tolerance_takes_the_larger_limit(self):
        self.assertAlmostEqual(check.delay_tolerance(0.2), 0.01)
        self.assertAlmostEqual(check.delay_tolerance(0.02), 0.002)
        self.assertAlmostEqual(check.delay_tolerance(0.06), 0.003)
        self.assertAlmostEqual(check.delay_tolerance(0.03), 0.002)

    def test_either_side_of_five_percent(self):
        for sign in (1, -1):
            self.assertEqual(self.compare(0.2 * (1 + sign * 0.049), 0.1, 0.2, 0.1), [])
            problems = self.compare(0.2 * (1 + sign * 0.051), 0.1, 0.2, 0.1)
            self.assertEqual(len(problems), 1)
            self.assertIn("cell_rise", problems[0])
            self.assertIn("test.lib", problems[0])

    def test_either_side_of_two_picoseconds(self):
        for sign in (1, -1):
            self.assertEqual(self.compare(0.1, 0.02 + sign * 0.0019, 0.1, 0.02), [])
            problems = self.compare(0.1, 0.02 + sign * 0.0021, 0.1, 0.02)
            self.assertEqual(len(problems), 1)
            self.assertIn("cell_fall", problems[0])

    def test_factor_of_two(self):
        problems = self.compare(0.4, 0.3, 0.2, 0.15)
        self.assertTrue(any("cell_rise is" in problem for problem in problems), problems)
        self.assertTrue(any("cell_fall is" in problem for problem in problems), problems)

    def test_swapped_edges_both_orders(self):
        for rise, fall in ((0.2, 0.15), (0.15, 0.2)):
            problems = self.compare(fall, rise, rise, fall)
            self.assertEqual(sum("swapped" in problem for problem in problems), 2, problems)

    def test_swap_within_tolerance(self):
        problems = self.compare(0.1915, 0.185, 0.2, 0.185)
        self.assertEqual(len(problems), 1)
        self.assertIn("swapped", problems[0])
        self.assertIn("cell_rise", problems[0])

    def test_close_edges_need_no_order(self):
        self.assertEqual(self.compare(0.195, 0.2, 0.2, 0.195), [])


# ------------------------------------------------------------------------------
#  Energy comparison
# ------------------------------------------------------------------------------

class EnergyComparisonTest(unittest.TestCase):

    def test_internal_either_side_of_ten_percent(self):
        for liberty in (0.05, -0.05):
            for sign in (1, -1):
                self.assertEqual(check.compare_energy("test.lib", liberty + sign * 0.0049, liberty, 0.38, 0.38), [])
                problems = check.compare_energy("test.lib", liberty + sign * 0.0051, liberty, 0.38, 0.38)
                self.assertEqual(len(problems), 1)
                self.assertIn("rise_power + fall_power", problems[0])

    def test_load_term_either_side_of_five_percent(self):
        for sign in (1, -1):
            self.assertEqual(check.compare_energy("test.lib", 0.05, 0.05, 0.4 * (1 + sign * 0.049), 0.4), [])
            problems = check.compare_energy("test.lib", 0.05, 0.05, 0.4 * (1 + sign * 0.051), 0.4)
            self.assertEqual(len(problems), 1)
            self.assertIn("C_load * VDD^2", problems[0])

    def test_percent_of_zero(self):
        self.assertEqual(check.difference_pct(0.0, 0.0), 0.0)
        self.assertEqual(check.difference_pct(1e-3, 0.0), float("inf"))
        self.assertAlmostEqual(check.difference_pct(0.9, -1.0), 190.0)


# ------------------------------------------------------------------------------
#  Deck and ngspice log
# ------------------------------------------------------------------------------

GOOD_LOG = """\
cell_rise           =  2.138006e-10 targ=  5.395384e-09 trig=  5.181583e-09
cell_fall           =  1.866102e-10 targ=  1.368194e-09 trig=  1.181583e-09
energy_cycle = 4.385914e-13
energy_cycle_double = 8.168368e-13
"""


class DeckTest(unittest.TestCase):

    def test_log_figures(self):
        figures = check.parse_log(GOOD_LOG, "run.log")
        self.assertEqual(figures["cell_rise"], 2.138006e-10)
        self.assertEqual(figures["energy_cycle_double"], 8.168368e-13)

    def test_missing_measure(self):
        text = GOOD_LOG.replace("energy_cycle = 4.385914e-13\n", "")
        with self.assertRaisesRegex(check.CheckError, "energy_cycle missing"):
            check.parse_log(text, "run.log")

    def test_failed_measure(self):
        text = GOOD_LOG + "Error: measure  cell_rise  trig(TARG) : out of interval\n"
        with self.assertRaisesRegex(check.CheckError, "run.log: ngspice reported"):
            check.parse_log(text, "run.log")

    def test_garbled_measure(self):
        text = GOOD_LOG.replace("2.138006e-10", "2.13.8e-10")
        with self.assertRaisesRegex(check.CheckError, "cell_rise missing"):
            check.parse_log(text, "run.log")

    def test_repeated_measure(self):
        with self.assertRaisesRegex(check.CheckError, "given 2 times"):
            check.parse_log(GOOD_LOG + "energy_cycle = 4.4e-13\n", "run.log")

    def test_deck_grid_point(self):
        parameters = check.read_deck_parameters(check.DECK)
        self.assertAlmostEqual(parameters["slew"], 0.2179e-9, delta=1e-18)
        self.assertAlmostEqual(parameters["load_capacitance"], 0.03515e-12, delta=1e-21)
        self.assertEqual(parameters["supply"], 3.3)

    def test_deck_parameter_faults(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "deck.sp")
            with open(check.DECK, encoding="utf-8") as handle:
                deck = handle.read()
            for old, new, mention in ((".param slew ", ".param edge ", "slew"),
                                      ("0.03515p", "0.03515q", "load_capacitance"),
                                      ("load_factor      = 1", "load_factor      = 2", "load_factor")):
                self.assertIn(old, deck)
                with open(path, "w", encoding="utf-8") as handle:
                    handle.write(deck.replace(old, new))
                with self.assertRaisesRegex(check.CheckError, mention):
                    check.read_deck_parameters(path)
            with self.assertRaisesRegex(check.CheckError, "absent.sp"):
                check.read_deck_parameters(os.path.join(folder, "absent.sp"))

    def test_missing_ngspice(self):
        with self.assertRaisesRegex(check.CheckError, "ngspice not found"):
            check.run_deck(check.ROOT, check.DECK, "/nonexistent/ngspice")

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(check.CheckError, "no extracted netlist"):
                check.check(folder, os.path.join(folder, "test.lib"), "ngspice")

    def test_missing_liberty_fails_the_run(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, os.path.join(os.path.dirname(check.DECK), "check.py"),
                                     "--liberty", os.path.join(folder, "absent.lib"),
                                     "--ngspice", "/nonexistent/ngspice"],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("char_check: fail", result.stdout)
        self.assertIn("check.py:", result.stderr)


if __name__ == "__main__":
    unittest.main()
