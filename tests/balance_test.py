# ==============================================================================
#  balance_test.py    Tests of the rail-balance and wire capacitance checks
# ==============================================================================

import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES      = os.path.join(ROOT, "tests", "cases")
BALANCE    = os.path.join(ROOT, "bench", "balance", "balance.py")
WIRE_CHECK = os.path.join(ROOT, "bench", "balance", "wire_check.tcl")
PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGIC_DIR  = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "magic")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# ------------------------------------------------------------------------------
#  Rail balance
# ------------------------------------------------------------------------------

class BalanceTest(unittest.TestCase):

    def run_balance(self, case, *pairs, environment=None):
        command = [sys.executable, BALANCE]
        for first, second in pairs:
            command += ["--pair", first, second]
        if case is not None:
            command += ["--netlist", os.path.join(CASES, case)]
        env = dict(os.environ)
        env.pop("SIGNOFF_NETLIST", None)
        env.update(environment or {})
        return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)

    def passes(self, case, *pairs):
        result = self.run_balance(case, *pairs)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def fails(self, case, *pairs, mention=None, environment=None):
        result = self.run_balance(case, *pairs, environment=environment)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(figures(result.stdout), {})
        self.assertIn("balance.py:", result.stderr)
        if mention:
            self.assertIn(mention, result.stderr)
        return result.stderr

    def test_equal_pairs(self):
        values = self.passes("balance_equal.spice", ("Y", "Y_N"), ("SEN", "SEN_N"))
        self.assertEqual(values["mismatch_pct"], 0.0)
        self.assertEqual(values["sense_mismatch_pct"], 0.0)
        self.assertAlmostEqual(values["c_y_fF"], 0.15)
        self.assertAlmostEqual(values["c_y_n_fF"], 0.15)
        self.assertAlmostEqual(values["c_sen_fF"], 0.25)
        self.assertAlmostEqual(values["c_sen_n_fF"], 0.25)

    def test_relative_to_first_net(self):
        smaller_first = self.passes("balance_unequal.spice", ("Y", "Y_N"))
        self.assertAlmostEqual(smaller_first["mismatch_pct"], 10.0, places=4)
        larger_first = self.passes("balance_unequal.spice", ("Y_N", "Y"))
        self.assertAlmostEqual(larger_first["mismatch_pct"], 9.0909, places=4)

    def test_second_pair_figure(self):
        values = self.passes("balance_unequal.spice", ("Y", "Y_N"), ("Y_N", "Y"))
        self.assertAlmostEqual(values["mismatch_pct"], 10.0, places=4)
        self.assertAlmostEqual(values["sense_mismatch_pct"], 9.0909, places=4)

    def test_either_side_of_five_percent(self):
        values = self.passes("balance_limit.spice", ("Y", "Y_N"), ("SEN", "SEN_N"))
        self.assertEqual(round(values["mismatch_pct"], 2), 5.01)
        self.assertEqual(round(values["sense_mismatch_pct"], 2), 4.99)
        lower = self.passes("balance_limit.spice", ("A", "A_N"))
        self.assertEqual(round(lower["mismatch_pct"], 2), 5.01)

    def test_capacitor_between_pair_counts_on_both(self):
        values = self.passes("balance_between.spice", ("Y", "Y_N"))
        self.assertAlmostEqual(values["c_y_fF"], 2.0)
        self.assertAlmostEqual(values["c_y_n_fF"], 3.0)
        self.assertAlmostEqual(values["mismatch_pct"], 50.0)

    def test_units_case_and_continuation(self):
        values = self.passes("balance_units.spice", ("Y", "Y_N"), ("SEN", "SEN_N"))
        for name in ("c_y_fF", "c_y_n_fF", "c_sen_fF", "c_sen_n_fF"):
            self.assertAlmostEqual(values[name], 3.0, places=5)
        self.assertAlmostEqual(values["mismatch_pct"], 0.0, places=4)
        self.assertAlmostEqual(values["sense_mismatch_pct"], 0.0, places=4)

    def test_extracted_inverter(self):
        values = self.passes("balance_inverter.spice", ("A", "Y"))
        self.assertAlmostEqual(values["c_a_fF"], 0.75317, places=5)
        self.assertAlmostEqual(values["c_y_fF"], 0.82704, places=5)
        self.assertAlmostEqual(values["mismatch_pct"], 9.8079, places=3)

    def test_netlist_from_environment(self):
        path = os.path.join(CASES, "balance_between.spice")
        result = self.run_balance(None, ("Y", "Y_N"), environment={"SIGNOFF_NETLIST": path})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["mismatch_pct"], 50.0)

    def test_garbled_value_fails(self):
        self.fails("balance_garbled.spice", ("Y", "Y_N"), mention="balance_garbled.spice:4")

    def test_missing_value_fails(self):
        self.fails("balance_fields.spice", ("Y", "Y_N"), mention="balance_fields.spice:4")

    def test_negative_capacitor_fails(self):
        self.fails("balance_negative.spice", ("Y", "Y_N"), mention="balance_negative.spice:5")

    def test_missing_netlist_fails(self):
        self.fails("balance_absent.spice", ("Y", "Y_N"), mention="balance_absent.spice")

    def test_no_netlist_named_fails(self):
        self.fails(None, ("Y", "Y_N"))

    def test_absent_net_fails(self):
        self.fails("balance_equal.spice", ("Y", "Z"), mention="net Z")

    def test_missing_subckt_fails(self):
        self.fails("balance_nosubckt.spice", ("Y", "Y_N"), mention="no .subckt")

    def test_capacitor_after_ends_fails(self):
        self.fails("balance_after_ends.spice", ("Y", "Y_N"), mention="balance_after_ends.spice:5")

    def test_same_net_twice_fails(self):
        self.fails("balance_equal.spice", ("Y", "y"), mention="twice")

    def test_third_pair_fails(self):
        self.fails("balance_equal.spice", ("Y", "Y_N"), ("SEN", "SEN_N"), ("VDD", "VSS"))


# ------------------------------------------------------------------------------
#  Wire capacitance
# ------------------------------------------------------------------------------

class WireCheckTest(unittest.TestCase):

    def run_wire_check(self, tech_file=None):
        env = dict(os.environ)
        env.pop("OD_TECH_FILE", None)
        if tech_file is not None:
            env["OD_TECH_FILE"] = tech_file
        command = ["magic", "-dnull", "-noconsole", "-rcfile",
                   os.path.join(MAGIC_DIR, "ihp-sg13g2.magicrc"), WIRE_CHECK]
        return subprocess.run(command, capture_output=True, text=True, env=env,
                              cwd=ROOT, stdin=subprocess.DEVNULL, timeout=300)

    # A copy of the kit's tech files with the Metal1 coefficients changed;
    # Magic still extracts with the kit's, so only the hand figure moves
    def edited_tech(self, edit):
        folder = tempfile.mkdtemp(prefix="wire_check_test.")
        self.addCleanup(shutil.rmtree, folder)
        for path in glob.glob(os.path.join(MAGIC_DIR, "*.tech")):
            shutil.copy(path, folder)
        extract = os.path.join(folder, "ihp-sg13g2-extract.tech")
        with open(extract) as handle:
            text = handle.read()
        pattern = r"^(\s*default(?:areacap|perimeter)\s+allm1\s+metal1\s+)(\S+)$"
        edited, count = re.subn(pattern, lambda match: match.group(1) + edit(match.group(2)),
                                text, flags=re.MULTILINE)
        self.assertGreater(count, 0)
        with open(extract, "w") as handle:
            handle.write(edited)
        return os.path.join(folder, "ihp-sg13g2.tech")

    def scaled_tech(self, ratio):
        return self.edited_tech(lambda value: repr(float(value) / ratio))

    def test_kit_wires_agree(self):
        result = self.run_wire_check()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["wire_hand_fF"], 1.00636, places=5)
        self.assertAlmostEqual(values["wide_wire_hand_fF"], 0.65010, places=4)
        for prefix in ("wire", "wide_wire"):
            self.assertAlmostEqual(values[f"{prefix}_ratio"], 1.0, places=3)

    def test_ratio_just_inside_limits(self):
        for ratio in (1.099, 0.901):
            result = self.run_wire_check(self.scaled_tech(ratio))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures(result.stdout)["wire_ratio"], ratio, places=3)

    def test_ratio_just_past_limits_fails(self):
        for ratio in (1.101, 0.899):
            result = self.run_wire_check(self.scaled_tech(ratio))
            self.assertNotEqual(result.returncode, 0, result.stdout)
            self.assertIn("outside 0.9 to 1.1", result.stderr)

    def test_missing_tech_file_fails(self):
        result = self.run_wire_check("/nonexistent/ihp-sg13g2.tech")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no tech file /nonexistent/ihp-sg13g2.tech", result.stderr)
        self.assertNotIn("wire_ratio", result.stdout)

    def test_garbled_coefficient_fails(self):
        result = self.run_wire_check(self.edited_tech(lambda value: value + "x"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unreadable coefficient", result.stderr)
        self.assertNotIn("wire_ratio", result.stdout)


if __name__ == "__main__":
    unittest.main()
