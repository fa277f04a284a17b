# ==============================================================================
#  pairs_test.py    Tests of the routed pair mismatch reader
# ==============================================================================

import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES    = os.path.join(ROOT, "tests", "cases")
PAIRS    = os.path.join(ROOT, "block", "pairs.py")
ESTIMATE = os.path.join(ROOT, "block", "pairs_estimate.py")
GATE     = os.path.join(CASES, "pairs_gate.v")
BLOCK_V  = os.path.join(ROOT, "block", "oddrail_block.v")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH_LEF = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

ESTIMATE_V    = os.path.join(CASES, "pairs_estimate.v")
ESTIMATE_DEF  = os.path.join(CASES, "pairs_estimate.def.txt")
ESTIMATE_SPEF = os.path.join(CASES, "pairs_estimate.spef.txt")
BLOCK_MISSES  = os.path.join(ROOT, "block", "estimate.misses")

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "block"))
import pairs
import pairs_estimate


def pair_lines(text):
    return {(net, partner): (float(c_net), float(c_partner), float(mismatch))
            for net, partner, c_net, c_partner, mismatch in
            re.findall(r"^pair (\S+)\s+(\S+)\s+(\S+) fF\s+(\S+) fF\s+(\S+) %$", text, re.MULTILINE)}


def worst_line(text):
    return re.search(r"^pairs: worst (\S+) % on (\S+) / (\S+) \(limit 5 %\): (over|within)$",
                     text, re.MULTILINE)


# ------------------------------------------------------------------------------
#  Mismatch of the pairs
# ------------------------------------------------------------------------------

class PairsTest(unittest.TestCase):

    def run_pairs(self, spef, netlist=GATE):
        command = [sys.executable, PAIRS, "--netlist", netlist, "--spef", spef]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)

    def passes(self, case):
        result = self.run_pairs(os.path.join(CASES, case))
        self.assertEqual(result.returncode, 0, result.stderr)
        worst = worst_line(result.stdout)
        self.assertIsNotNone(worst, result.stdout)
        return pair_lines(result.stdout), worst

    def fails(self, spef, netlist=GATE, mention=None):
        result = self.run_pairs(spef, netlist)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(pair_lines(result.stdout), {})
        self.assertIsNone(worst_line(result.stdout))
        self.assertIn("pairs.py:", result.stderr)
        if mention:
            self.assertIn(mention, result.stderr)

    def test_just_past_limit(self):
        rows, worst = self.passes("pairs_limit_over.spef.txt")
        self.assertEqual(rows[("a", "a_n")], (100.0, 94.99, 5.01))
        self.assertEqual(rows[("y", "y_n")], (97.0, 100.0, 3.0))
        self.assertEqual(worst.groups(), ("5.01", "a", "a_n", "over"))

    def test_just_under_limit(self):
        rows, worst = self.passes("pairs_limit_under.spef.txt")
        self.assertEqual(rows[("a", "a_n")], (95.01, 100.0, 4.99))
        self.assertEqual(rows[("y", "y_n")], (100.0, 98.0, 2.0))
        self.assertEqual(worst.groups(), ("4.99", "a", "a_n", "within"))

    def test_worst_on_either_rail(self):
        rows, worst = self.passes("pairs_order.spef.txt")
        self.assertEqual(rows[("a", "a_n")], (2.0, 1.8, 10.0))
        self.assertEqual(rows[("y", "y_n")], (1.0, 1.5, 33.33))
        self.assertEqual(worst.groups(), ("33.33", "y", "y_n", "over"))

    def test_missing_file_fails(self):
        self.fails(os.path.join(CASES, "pairs_absent.spef.txt"), mention="no SPEF")

    def test_empty_file_fails(self):
        with tempfile.NamedTemporaryFile(suffix=".spef") as handle:
            self.fails(handle.name, mention="empty")

    def test_garbled_dnet_fails(self):
        self.fails(os.path.join(CASES, "pairs_garbled_dnet.spef.txt"),
                   mention="pairs_garbled_dnet.spef.txt:8")

    def test_garbled_cap_fails(self):
        self.fails(os.path.join(CASES, "pairs_garbled_cap.spef.txt"),
                   mention="pairs_garbled_cap.spef.txt:10")

    def test_missing_pair_net_fails(self):
        self.fails(os.path.join(CASES, "pairs_missing.spef.txt"), mention="y_n")

    def test_netlist_without_pair_fails(self):
        self.fails(os.path.join(CASES, "pairs_limit_over.spef.txt"),
                   netlist=os.path.join(CASES, "pairs_nopair.v"), mention="no dual-rail pair")

    def test_block_pairs(self):
        self.assertEqual(pairs.netlist_pairs(BLOCK_V),
                         [("a", "a_n"), ("b", "b_n"), ("and_y", "and_y_n"), ("q", "q_n")])


# ------------------------------------------------------------------------------
#  Second estimate from routed length
# ------------------------------------------------------------------------------

# Per um of minimum-width wire, CPERSQDIST * 0.20 um + 2 * EDGECAPACITANCE:
# Metal2 0.09302, Metal3 0.09200 and Metal4 0.09179 fF/um.  The case routes
# a over 10 + 20 + 5 um, 3.229 fF, and a_n over 6 + 24 + 4 um, 3.133 fF; its
# SPEF holds 3.399 and 3.298 fF of ground, so both ratios are 0.95
CASE_RATIO = 0.95


class EstimateTest(unittest.TestCase):

    def run_estimate(self, spef=ESTIMATE_SPEF, def_file=ESTIMATE_DEF, netlist=ESTIMATE_V, misses=None):
        command = [sys.executable, ESTIMATE, "--netlist", netlist,
                   "--def", def_file, "--spef", spef, "--lef", TECH_LEF]
        if misses:
            command += ["--misses", misses]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)

    def temporary(self, text, suffix):
        handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
        self.addCleanup(os.remove, handle.name)
        with handle:
            handle.write(text)
        return handle.name

    # The case's SPEF with its capacitance unit scaled, so that every cap
    # moves by the factor and the LEF figure stays
    def scaled_spef(self, factor):
        with open(ESTIMATE_SPEF) as handle:
            text = handle.read()
        scaled, count = re.subn(r"^\*C_UNIT 1 PF$", f"*C_UNIT {factor:.6f} PF", text, flags=re.MULTILINE)
        self.assertEqual(count, 1)
        return self.temporary(scaled, ".spef")

    def edited_def(self, pattern):
        with open(ESTIMATE_DEF) as handle:
            text = handle.read()
        edited, count = re.subn(pattern, "", text, flags=re.MULTILINE | re.DOTALL)
        self.assertEqual(count, 1)
        return self.temporary(edited, ".def")

    def ratios(self, result):
        return dict(re.findall(r"^net (\S+) .* ratio\s+(\S+)", result.stdout, re.MULTILINE))

    def misses_file(self, *nets):
        rows = "".join(f"{net}  routed beside a wide bus, ground cap low\n" for net in nets)
        return self.temporary("# listed misses\n\n" + rows, ".misses")

    def listed(self, result):
        return dict(re.findall(r"^miss \(listed, does not fail CI\): (\S+) ratio (\S+): "
                               r"routed beside a wide bus, ground cap low$", result.stdout, re.MULTILINE))

    def fails(self, result, mention):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("pairs_estimate.py:", result.stderr)
        self.assertIn(mention, result.stderr)

    def test_lef_ground_caps_agree(self):
        result = self.run_estimate()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.ratios(result), {"a": "0.95", "a_n": "0.95"})
        self.assertRegex(result.stdout, r"(?m)^net a  .* lef\s+3\.229 fF  spef ground\s+3\.399 fF ")
        self.assertRegex(result.stdout, r"(?m)^net a_n .* lef\s+3\.133 fF  spef ground\s+3\.298 fF ")

    def test_factor_of_two_fails(self):
        for factor in (2, 0.5):
            with self.subTest(factor=factor):
                self.fails(self.run_estimate(self.scaled_spef(factor)), "outside 0.7 to 1.4")

    # Scaling the SPEF by CASE_RATIO / target brings both ratios to the target
    def test_just_inside_bounds(self):
        for target in (0.71, 1.39):
            with self.subTest(target=target):
                result = self.run_estimate(self.scaled_spef(CASE_RATIO / target))
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(self.ratios(result), {"a": f"{target:.2f}", "a_n": f"{target:.2f}"})

    def test_just_outside_bounds(self):
        for target in (0.69, 1.41):
            with self.subTest(target=target):
                result = self.run_estimate(self.scaled_spef(CASE_RATIO / target))
                self.fails(result, "outside 0.7 to 1.4 on a, a_n")
                self.assertEqual(self.ratios(result), {"a": f"{target:.2f}", "a_n": f"{target:.2f}"})

    def test_missing_def_fails(self):
        self.fails(self.run_estimate(def_file=os.path.join(CASES, "pairs_estimate_absent.def.txt")),
                   "no file")

    def test_def_without_nets_fails(self):
        self.fails(self.run_estimate(def_file=self.edited_def(r"^NETS \d+ ;.*^END NETS\n")),
                   "holds no UNITS or NETS section")

    def test_pair_net_missing_from_def_fails(self):
        self.fails(self.run_estimate(def_file=self.edited_def(r"^    - a_n .*?;\n")),
                   "pair net a_n is not in both the DEF and the SPEF")

    def test_netlist_without_pair_fails(self):
        self.fails(self.run_estimate(netlist=os.path.join(CASES, "pairs_nopair.v")), "no dual-rail pair")

    # Listed misses

    def test_listed_miss_passes(self):
        result = self.run_estimate(self.scaled_spef(0.5), misses=self.misses_file("a", "a_n"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.listed(result), {"a": "1.90", "a_n": "1.90"})

    def test_listed_miss_just_inside_fails(self):
        for target in (0.71, 1.39):
            with self.subTest(target=target):
                misses = self.misses_file("a")
                result = self.run_estimate(self.scaled_spef(CASE_RATIO / target), misses=misses)
                self.fails(result, f"listed miss a now passes: remove it from {misses}")
                self.assertNotIn("outside", result.stderr)
                self.assertEqual(self.listed(result), {})

    def test_listed_miss_just_outside_passes(self):
        for target in (0.69, 1.41):
            with self.subTest(target=target):
                spef = self.scaled_spef(CASE_RATIO / target)
                result = self.run_estimate(spef, misses=self.misses_file("a", "a_n"))
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(self.listed(result), {"a": f"{target:.2f}", "a_n": f"{target:.2f}"})

                result = self.run_estimate(spef, misses=self.misses_file("a"))
                self.fails(result, "outside 0.7 to 1.4 on a_n\n")
                self.assertEqual(self.listed(result), {"a": f"{target:.2f}"})

    def test_unknown_miss_fails(self):
        misses = self.misses_file("a", "b_n")
        self.fails(self.run_estimate(misses=misses), f"{misses}:4: b_n is not a pair net of {ESTIMATE_V}")

    def test_garbled_miss_fails(self):
        misses = self.temporary("# listed misses\n\na_n\n", ".misses")
        self.fails(self.run_estimate(misses=misses), f"{misses}:3: a net name and its reason expected")

    def test_missing_misses_fails(self):
        misses = os.path.join(CASES, "pairs_estimate_absent.misses")
        self.fails(self.run_estimate(misses=misses), f"no file {misses}")

    def test_block_misses_name_pair_nets(self):
        nets = [net for pair in pairs.netlist_pairs(BLOCK_V) for net in pair]
        self.assertEqual(list(pairs_estimate.read_misses(BLOCK_MISSES, nets, BLOCK_V)), ["b_n"])


if __name__ == "__main__":
    unittest.main()
