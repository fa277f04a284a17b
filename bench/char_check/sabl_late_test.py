# ==============================================================================
#  sabl_late_test.py    Tests of the late A to Y arc check
# ==============================================================================

import contextlib
import io
import os
import stat
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sabl_late

VALUES = ('"0.31486, 0.34429, 0.40837", \\\n'
          '            "0.31987, 0.34926, 0.41328", \\\n'
          '            "0.32479, 0.35417, 0.41812"')

TIMING_A = """
      timing () {
        related_pin : "A";
        cell_rise (delay_sabl_and2_x1) {
          index_1 ("0.08065, 0.1308, 0.212");
          index_2 ("0.003482, 0.008774, 0.02211");
          values ( \\
            VALUES \\
          );
        }
      }
"""

LIBERTY = """/* test library */
library (oddrail_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_sabl_and2_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.08065, 0.1308, 0.212");
    index_2 ("0.003482, 0.008774, 0.02211");
  }
  cell (CELL) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "CLK";
        cell_rise (delay_sabl_and2_x1) {
          values ("9, 9, 9", "9, 9, 9", "9, 9, 9");
        }
      }
TIMING
    }
  }
}
"""

DECK = """Test deck
.include cell.spice
.param vdd       = 3.3
.param slew      = 0.212n
.param load      = 0.02211p
.param load_yn   = 0.003482p
.end
"""

GOOD_MEASURES = {
    "delay_1":   "4.175824e-10",
    "delay_2":   "4.134742e-10",
    "y_start_1": "4.0e-06",
    "y_start_2": "-7.7e-07",
    "y_end_1":   "3.3",
    "y_end_2":   "3.3",
    "yn_peak_1": "7.45e-03",
    "yn_peak_2": "7.25e-03",
}


def liberty_text(cell="sabl_and2_x1", timing=TIMING_A, values=VALUES):
    return LIBERTY.replace("CELL", cell).replace("TIMING", timing.replace("VALUES", values))


class Folder(unittest.TestCase):
    def setUp(self):
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        self.folder = work.name
        self.liberty = self.write("test.lib", liberty_text())
        self.deck = self.write("deck.sp", DECK)
        self.write("cell.spice", "* empty\n")

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def fake_ngspice(self, stdout="", stderr="", code=0):
        bin_folder = os.path.join(self.folder, "bin")
        os.makedirs(bin_folder, exist_ok=True)
        self.write("stdout.txt", stdout)
        self.write("stderr.txt", stderr)
        script = self.write(os.path.join("bin", "ngspice"),
                            "#!/bin/sh\n"
                            f"cat '{self.folder}/stdout.txt'\n"
                            f"cat '{self.folder}/stderr.txt' >&2\n"
                            f"exit {code}\n")
        os.chmod(script, os.stat(script).st_mode | stat.S_IXUSR)
        path = bin_folder + os.pathsep + os.environ.get("PATH", "")
        patch = mock.patch.dict(os.environ, {"PATH": path})
        patch.start()
        self.addCleanup(patch.stop)

    def measures_text(self, **changes):
        measures = dict(GOOD_MEASURES, **changes)
        return "".join(f"{name:<20}=  {value}\n" for name, value in measures.items() if value is not None)

    def run_main(self):
        output = io.StringIO()
        errors = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = sabl_late.main(["--liberty", self.liberty, "--deck", self.deck])
        return code, output.getvalue(), errors.getvalue()


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

class CompareTest(unittest.TestCase):
    def test_relative_limit(self):
        self.assertTrue(sabl_late.compare(0.4, 0.4199, 0.4)["within"])
        self.assertFalse(sabl_late.compare(0.4, 0.4201, 0.4)["within"])
        self.assertTrue(sabl_late.compare(0.4, 0.3801, 0.38)["within"])
        self.assertFalse(sabl_late.compare(0.4, 0.3799, 0.37)["within"])

    def test_floor(self):
        result = sabl_late.compare(0.02, 0.0219, 0.02)
        self.assertAlmostEqual(result["limit_ns"], 0.002)
        self.assertTrue(result["within"])
        self.assertFalse(sabl_late.compare(0.02, 0.0221, 0.02)["within"])
        self.assertTrue(sabl_late.compare(0.02, 0.0181, 0.018)["within"])
        self.assertFalse(sabl_late.compare(0.02, 0.0179, 0.017)["within"])

    def test_larger_cycle_either_order(self):
        for first, second in ((0.41, 0.43), (0.43, 0.41)):
            result = sabl_late.compare(0.4, first, second)
            self.assertEqual(result["worst_ns"], 0.43)
            self.assertFalse(result["within"])
        for first, second in ((0.37, 0.41), (0.41, 0.37)):
            result = sabl_late.compare(0.4, first, second)
            self.assertEqual(result["worst_ns"], 0.41)
            self.assertTrue(result["within"])


class SenseTest(unittest.TestCase):
    def measures(self, **changes):
        return dict({name: float(value) for name, value in GOOD_MEASURES.items()}, **changes)

    def test_good(self):
        self.assertEqual(sabl_late.sense_faults(self.measures(), 3.3), [])

    def test_y_n_limit(self):
        self.assertEqual(sabl_late.sense_faults(self.measures(yn_peak_2=0.329), 3.3), [])
        self.assertEqual(len(sabl_late.sense_faults(self.measures(yn_peak_2=0.331), 3.3)), 1)
        self.assertEqual(len(sabl_late.sense_faults(self.measures(yn_peak_1=0.331), 3.3)), 1)

    def test_y_limits(self):
        self.assertEqual(sabl_late.sense_faults(self.measures(y_end_1=2.971), 3.3), [])
        self.assertEqual(len(sabl_late.sense_faults(self.measures(y_end_1=2.969), 3.3)), 1)
        self.assertEqual(len(sabl_late.sense_faults(self.measures(y_end_2=2.969), 3.3)), 1)
        self.assertEqual(len(sabl_late.sense_faults(self.measures(y_start_2=0.331), 3.3)), 1)
        self.assertEqual(len(sabl_late.sense_faults(self.measures(delay_1=-1e-11), 3.3)), 1)


# ------------------------------------------------------------------------------
#  Liberty reading
# ------------------------------------------------------------------------------

class LibertyTest(Folder):
    def test_reads_table(self):
        table = sabl_late.liberty_table(self.liberty)
        self.assertEqual(table["slews_ns"], [0.08065, 0.1308, 0.212])
        self.assertEqual(table["values_ns"][2][2], 0.41812)

    def test_template_axes(self):
        timing = TIMING_A.replace('index_1 ("0.08065, 0.1308, 0.212");', "")
        path = self.write("template.lib", liberty_text(timing=timing))
        self.assertEqual(sabl_late.liberty_table(path)["slews_ns"][1], 0.1308)

    def test_missing_file(self):
        with self.assertRaisesRegex(sabl_late.CheckError, "absent.lib: can't read the Liberty"):
            sabl_late.liberty_table(os.path.join(self.folder, "absent.lib"))

    def test_missing_cell(self):
        path = self.write("other.lib", liberty_text(cell="sabl_xor2_x1"))
        with self.assertRaisesRegex(sabl_late.CheckError, "other.lib: 0 cells named sabl_and2_x1"):
            sabl_late.liberty_table(path)

    def test_missing_table(self):
        path = self.write("no_arc.lib", liberty_text(timing=TIMING_A.replace("cell_rise", "rise_transition")))
        with self.assertRaisesRegex(sabl_late.CheckError, "0 cell_rise tables"):
            sabl_late.liberty_table(path)

    def test_garbled_value(self):
        path = self.write("garbled.lib", liberty_text(values=VALUES.replace("0.41812", "0.4l812")))
        with self.assertRaisesRegex(sabl_late.CheckError, "garbled.lib.*'0.4l812' is not a number"):
            sabl_late.liberty_table(path)

    def test_short_row(self):
        path = self.write("short.lib", liberty_text(values=VALUES.replace(", 0.41812", "")))
        with self.assertRaisesRegex(sabl_late.CheckError, "not 3 by 3"):
            sabl_late.liberty_table(path)

    def test_unbalanced(self):
        path = self.write("open.lib", liberty_text().rstrip().rstrip("}"))
        with self.assertRaisesRegex(sabl_late.CheckError, "open.lib: the Liberty ends early"):
            sabl_late.liberty_table(path)

    def test_off_grid_deck(self):
        self.write("deck.sp", DECK.replace("0.212n", "0.2n"))
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("the deck slew 0.2 ns is not a grid point", errors)


# ------------------------------------------------------------------------------
#  Deck and ngspice
# ------------------------------------------------------------------------------

class RunTest(Folder):
    def test_pass(self):
        self.fake_ngspice(self.measures_text())
        code, output, _ = self.run_main()
        self.assertEqual(code, 0)
        self.assertIn("liberty_delay_ns = 0.41812", output)
        self.assertIn("delay_worst_ns = 0.41758", output)
        self.assertTrue(output.endswith("sabl_late: pass\n"))

    def test_delay_outside(self):
        self.fake_ngspice(self.measures_text(delay_2="4.40e-10"))
        code, output, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertNotIn("sabl_late: pass", output)
        self.assertIn("test.lib", errors)
        self.assertIn("related_pin A cell_rise", errors)

    def test_wrong_sense(self):
        self.fake_ngspice(self.measures_text(yn_peak_1="1.2"))
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("Y_N reaches 1.2 V in cycle 1", errors)

    def test_ngspice_exit(self):
        self.fake_ngspice(self.measures_text(), "Error: fake failure\n", code=1)
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("ngspice exited with 1", errors)

    def test_measure_error(self):
        text = "Error: measure  delay_2  trig(TRIG) : out of interval\n"
        self.fake_ngspice(self.measures_text(delay_2=None), text)
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("out of interval", errors)

    def test_missing_measure(self):
        self.fake_ngspice(self.measures_text(yn_peak_2=None))
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("measure yn_peak_2 missing", errors)

    def test_garbled_measure(self):
        for text in ("nan?", "nan"):
            with self.subTest(text=text):
                self.fake_ngspice(self.measures_text(delay_1=text))
                code, _, errors = self.run_main()
                self.assertEqual(code, 1)
                self.assertIn("measure delay_1", errors)

    def test_no_ngspice(self):
        empty = os.path.join(self.folder, "empty")
        os.makedirs(empty)
        with mock.patch.dict(os.environ, {"PATH": empty}):
            code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("ngspice not found", errors)

    def test_missing_include(self):
        os.remove(os.path.join(self.folder, "cell.spice"))
        self.fake_ngspice(self.measures_text())
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn(".include cell.spice: no such file", errors)

    def test_missing_param(self):
        self.write("deck.sp", DECK.replace(".param load_yn   = 0.003482p\n", ""))
        self.fake_ngspice(self.measures_text())
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("no .param load_yn", errors)

    def test_garbled_param(self):
        self.write("deck.sp", DECK.replace("0.02211p", "0.0x2211p"))
        self.fake_ngspice(self.measures_text())
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn(".param load", errors)

    def test_missing_deck(self):
        os.remove(self.deck)
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("no such deck", errors)


if __name__ == "__main__":
    unittest.main()
