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

    def test_third_pair_adds_to_pair_balance(self):
        values = self.passes("balance_limit.spice", ("Y", "Y_N"), ("SEN", "SEN_N"), ("A", "A_N"))
        self.assertEqual(round(values["mismatch_pct"], 2), 5.01)
        self.assertEqual(round(values["sense_mismatch_pct"], 2), 4.99)
        self.assertEqual(round(values["pair_pct_a"], 2), 5.01)
        self.assertNotIn("c_a_fF", values)


# ------------------------------------------------------------------------------
#  Pair and coupling balance
# ------------------------------------------------------------------------------

class PairCouplingTest(unittest.TestCase):

    def netlist(self, *capacitors):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        self.addCleanup(os.remove, handle.name)
        with handle:
            handle.write("* cell under test\n.subckt cell A A_N B B_N Y Y_N VDD VSS\n")
            for number, (first, second, value) in enumerate(capacitors):
                handle.write(f"Cw{number} {first} {second} {value}\n")
            handle.write(".ends cell\n")
        return handle.name

    def run_balance(self, path, pairs=(("Y", "Y_N"),), inputs=(), held=()):
        command = [sys.executable, BALANCE, "--netlist", path]
        for first, second in pairs:
            command += ["--pair", first, second]
        for first, second in inputs:
            command += ["--input", first, second]
        if held:
            command += ["--held", *held]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)

    def passes(self, path, **options):
        result = self.run_balance(path, **options)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def fails(self, path, mention, **options):
        result = self.run_balance(path, **options)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(figures(result.stdout), {})
        self.assertIn(mention, result.stderr)

    # A and A_N couple to sen and top. A_N also couples to Y, which is not
    # held, and A has a load to VDD that the figure must leave out
    def coupled(self, a_sen, a_n_sen, b_sen="1f", b_n_sen="1f"):
        return self.netlist(("A", "sen", a_sen), ("A_N", "sen", a_n_sen),
                            ("A", "top", "0.5f"), ("A_N", "top", "0.5f"),
                            ("B", "sen", b_sen), ("B_N", "sen", b_n_sen),
                            ("A", "VDD", "3f"), ("A_N", "Y", "2f"),
                            ("Y", "VSS", "1f"), ("Y_N", "VSS", "1f"))

    def test_pair_balance_either_side_of_one_percent(self):
        for smaller, expected in (("99.01f", 0.99), ("98.99f", 1.01)):
            path = self.netlist(("Y", "VSS", "100f"), ("Y_N", "VSS", smaller))
            for pair in (("Y", "Y_N"), ("Y_N", "Y")):
                values = self.passes(path, pairs=(pair,))
                self.assertEqual(round(values["pair_pct"], 2), expected)
                self.assertEqual(values[f"pair_pct_{pair[0].lower()}"], values["pair_pct"])

    def test_pair_balance_takes_the_worst_pair(self):
        path = self.netlist(("Y", "VSS", "100f"), ("Y_N", "VSS", "99.01f"),
                            ("A", "VSS", "98.99f"), ("A_N", "VSS", "100f"))
        for pairs in ((("A", "A_N"), ("Y", "Y_N")), (("Y", "Y_N"), ("A", "A_N"))):
            values = self.passes(path, pairs=pairs)
            self.assertEqual(round(values["pair_pct_y"], 2), 0.99)
            self.assertEqual(round(values["pair_pct_a"], 2), 1.01)
            self.assertEqual(round(values["pair_pct"], 2), 1.01)

    def test_first_two_pairs_keep_their_figures(self):
        path = self.netlist(("Y", "VSS", "100f"), ("Y_N", "VSS", "90f"),
                            ("A", "VSS", "80f"), ("A_N", "VSS", "100f"))
        values = self.passes(path, pairs=(("Y", "Y_N"), ("A", "A_N")))
        self.assertAlmostEqual(values["mismatch_pct"], 10.0, places=4)
        self.assertAlmostEqual(values["sense_mismatch_pct"], 25.0, places=4)
        self.assertAlmostEqual(values["pair_pct"], 20.0, places=4)

    def test_coupling_either_side_of_limit(self):
        for lighter, expected in (("0.981f", 0.019), ("0.979f", 0.021)):
            for a_sen, a_n_sen in (("1f", lighter), (lighter, "1f")):
                values = self.passes(self.coupled(a_sen, a_n_sen), inputs=(("A", "A_N"),),
                                     held=("sen", "top"))
                self.assertEqual(round(values["coupling_fF"], 3), expected)
                self.assertEqual(values["coupling_fF_a"], values["coupling_fF"])

    def test_coupling_takes_the_worst_input(self):
        path = self.coupled("1f", "0.981f", "1f", "1.021f")
        for inputs in ((("A", "A_N"), ("B", "B_N")), (("B", "B_N"), ("A", "A_N"))):
            values = self.passes(path, inputs=inputs, held=("SEN", "TOP"))
            self.assertEqual(round(values["coupling_fF_a"], 3), 0.019)
            self.assertEqual(round(values["coupling_fF_b"], 3), 0.021)
            self.assertEqual(round(values["coupling_fF"], 3), 0.021)

    def test_coupling_counts_only_held_nets(self):
        values = self.passes(self.coupled("1f", "1f"), inputs=(("A", "A_N"),), held=("sen",))
        self.assertEqual(values["coupling_fF"], 0.0)
        values = self.passes(self.coupled("1f", "1f"), inputs=(("A", "A_N"),), held=("top", "Y"))
        self.assertAlmostEqual(values["coupling_fF"], 2.0, places=5)

    def test_absent_held_net_fails(self):
        self.fails(self.coupled("1f", "1f"), "net top_n", inputs=(("A", "A_N"),), held=("sen", "top_n"))

    def test_absent_input_net_fails(self):
        self.fails(self.coupled("1f", "1f"), "net C_N", inputs=(("A", "A_N"), ("B", "C_N")), held=("sen",))

    def test_absent_pair_net_fails(self):
        path = self.coupled("1f", "1f")
        self.fails(path, f"{path}: net C_N", pairs=(("Y", "Y_N"), ("A", "A_N"), ("B", "C_N")))

    def test_held_input_fails(self):
        self.fails(self.coupled("1f", "1f"), "both an input and held", inputs=(("A", "A_N"),),
                   held=("sen", "a_n"))

    def test_input_without_held_fails(self):
        self.fails(self.coupled("1f", "1f"), "--held", inputs=(("A", "A_N"),))

    def test_held_without_input_fails(self):
        self.fails(self.coupled("1f", "1f"), "--input", held=("sen",))

    def test_garbled_line_fails(self):
        path = self.netlist(("A", "sen", "1f"), ("A_N", "sen", "1..0f"), ("Y", "Y_N", "1f"))
        self.fails(path, f"{os.path.basename(path)}:4", inputs=(("A", "A_N"),), held=("sen",))

    def test_missing_netlist_fails(self):
        self.fails(os.path.join(CASES, "balance_absent.spice"), "balance_absent.spice",
                   inputs=(("A", "A_N"),), held=("sen",))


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
