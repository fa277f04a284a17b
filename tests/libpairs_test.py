# ==============================================================================
#  libpairs_test.py    Tests of the Liberty pin pair check
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBPAIRS = os.path.join(ROOT, "bench", "balance", "libpairs.py")
PINCAP   = os.path.join(ROOT, "bench", "balance", "pincap.py")
TYP_LIB  = os.path.join(ROOT, "views", "lib", "oddrail_typ.lib")
CAPS     = os.path.join(ROOT, "tests", "cases", "pincap_caps.spice")

sys.path.insert(0, os.path.join(ROOT, "bench", "balance"))

import pincap


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def pin(name, capacitance=None, rise=None, fall=None, direction="input"):
    lines = [f"    pin ({name}) {{", f"      direction : {direction};"]
    for attribute, value in (("capacitance", capacitance), ("rise_capacitance", rise),
                             ("fall_capacitance", fall)):
        if value is not None:
            lines.append(f"      {attribute} : {value};")
    lines.append("    }")
    return "\n".join(lines)


def library(*pins, cell="sabl_and2_x1"):
    return "\n".join([
        "/* pin pair test library */",
        "library (test) {",
        "  capacitive_load_unit (1, pf);",
        f"  cell ({cell}) {{",
        "    area : 1;",
        *pins,
        "    pin (Y) {",
        "      direction : output;",
        '      function : "A&B";',
        "    }",
        "  }",
        "}",
        "",
    ])


# ------------------------------------------------------------------------------
#  Pin pair mismatch
# ------------------------------------------------------------------------------

class LibPairsTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="libpairs_test.")
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, text, name="test_typ.lib"):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_libpairs(self, lib, *pairs, cell="sabl_and2_x1", corner=None):
        command = [sys.executable, LIBPAIRS, "--cell", cell]
        if lib is not None:
            command += ["--lib", lib]
        for first, second in pairs:
            command += ["--pair", first, second]
        env = dict(os.environ)
        env.pop("SIGNOFF_CORNER", None)
        if corner is not None:
            env["SIGNOFF_CORNER"] = corner
        return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)

    def passes(self, lib, *pairs, **options):
        result = self.run_libpairs(lib, *pairs, **options)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def fails(self, lib, *pairs, mention, **options):
        result = self.run_libpairs(lib, *pairs, **options)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(figures(result.stdout), {})
        self.assertIn("libpairs.py:", result.stderr)
        self.assertIn(mention, result.stderr)

    def test_either_side_of_five_percent(self):
        for lighter, expected in (("0.09501", 4.99), ("0.09499", 5.01)):
            for first, second in (("0.1", lighter), (lighter, "0.1")):
                path = self.write(library(pin("A", first), pin("A_N", second)))
                values = self.passes(path, ("A", "A_N"))
                self.assertEqual(round(values["pin_pair_pct"], 2), expected)
                self.assertEqual(values["pin_pair_pct_a"], values["pin_pair_pct"])

    def test_worst_pair_first_and_last(self):
        path = self.write(library(pin("A", "0.1"), pin("A_N", "0.09501"),
                                  pin("B", "0.09499"), pin("B_N", "0.1")))
        for pairs in ((("A", "A_N"), ("B", "B_N")), (("B", "B_N"), ("A", "A_N"))):
            values = self.passes(path, *pairs)
            self.assertEqual(round(values["pin_pair_pct_a"], 2), 4.99)
            self.assertEqual(round(values["pin_pair_pct_b"], 2), 5.01)
            self.assertEqual(round(values["pin_pair_pct"], 2), 5.01)

    def test_largest_of_rise_and_fall(self):
        for rise, fall in (("0.1", "0.09"), ("0.09", "0.1")):
            path = self.write(library(pin("A", "0.09", rise=rise, fall=fall), pin("A_N", "0.095")))
            self.assertAlmostEqual(self.passes(path, ("A", "A_N"))["pin_pair_pct"], 5.0, places=4)

    def test_corner_from_environment(self):
        self.write(library(pin("A", "0.1"), pin("A_N", "0.09")), name="test_slow.lib")
        self.write(library(pin("A", "0.1"), pin("A_N", "0.1")), name="test_typ.lib")
        pattern = os.path.join(self.folder, "test_{corner}.lib")
        self.assertAlmostEqual(self.passes(pattern, ("A", "A_N"), corner="slow")["pin_pair_pct"], 10.0)
        self.assertEqual(self.passes(pattern, ("A", "A_N"), corner="typ")["pin_pair_pct"], 0.0)

    def test_committed_liberty(self):
        values = self.passes(None, ("A", "A_N"), ("B", "B_N"), corner="typ")
        self.assertEqual(values["pin_pair_pct"], max(values["pin_pair_pct_a"], values["pin_pair_pct_b"]))

    def test_kit_style_continuation_and_comments(self):
        text = library(pin("A", "0.1"), pin("A_N", "0.1")).replace(
            "    area : 1;", '    area : 1; // one\n    leakage_power () {\n      values ( \\\n        "1, 2" );\n    }')
        self.assertEqual(self.passes(self.write(text), ("A", "A_N"))["pin_pair_pct"], 0.0)

    def test_missing_cell_fails(self):
        path = self.write(library(pin("A", "0.1"), pin("A_N", "0.1")))
        self.fails(path, ("A", "A_N"), cell="sabl_xor2_x1", mention=f"{path}: no cell sabl_xor2_x1")

    def test_missing_pin_fails(self):
        path = self.write(library(pin("A", "0.1"), pin("A_N", "0.1")))
        self.fails(path, ("A", "A_N"), ("B", "B_N"), mention="no pin B")

    def test_missing_capacitance_fails(self):
        path = self.write(library(pin("A", "0.1"), pin("A_N", rise="0.1", fall="0.1")))
        self.fails(path, ("A", "A_N"), mention="pin A_N of cell sabl_and2_x1 has no capacitance")

    def test_garbled_capacitance_fails(self):
        path = self.write(library(pin("A", "0.1"), pin("A_N", "0.1.2")))
        self.fails(path, ("A", "A_N"), mention=f"{path}:12: capacitance of pin A_N")

    def test_unparsable_file_fails(self):
        text = library(pin("A", "0.1"), pin("A_N", "0.1"))
        self.fails(self.write(text.replace("area : 1;", "area : 1")), ("A", "A_N"), mention="test_typ.lib:6")
        self.fails(self.write(text.rstrip().rstrip("}")), ("A", "A_N"), mention="cut short")

    def test_missing_file_fails(self):
        path = os.path.join(self.folder, "absent_typ.lib")
        self.fails(path, ("A", "A_N"), mention=f"{path}: no such Liberty file")

    def test_corner_unset_fails(self):
        self.fails(None, ("A", "A_N"), mention="SIGNOFF_CORNER")


# ------------------------------------------------------------------------------
#  Simulated pin capacitance
# ------------------------------------------------------------------------------

PAIRS = [("A", "A_N"), ("B", "B_N")]


def sabl_library(a="0.002", a_n="0.0021", b="0.002", b_n="0.0021"):
    return library(pin("A", a), pin("A_N", a_n), pin("B", b), pin("B_N", b_n), pin("CLK", "0.005"),
                   pin("Y_N", direction="output"))


# Meter samples of every point. A rise delivers `rise` fF and a fall `fall`
# fF at 1 V, unless `override` gives the point and pin values of their own.
def samples(points, rise, fall, override=None):
    found = {}
    for point in points:
        for pin in point.pair:
            start = point.start if pin == point.pair[0] else 1 - point.start
            up, down = (override or {}).get((point.number, pin), (rise, fall))
            steps = [-up, down] if start == 0 else [down, -up]
            level = 0.0
            for index in range(3):
                found[pincap.sample_name(point, pin, index)] = level * 1e-15 / pincap.METER_F
                if index < 2:
                    level += steps[index]
    return found


class PinCapTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="pincap_test.")
        self.addCleanup(shutil.rmtree, self.folder)
        self.header = self.write("* test header\n.temp 25\n", "header.spice")

    def write(self, text, name):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_pincap(self, netlist=CAPS, lib=None, pairs=PAIRS, path=None):
        lib = lib or self.write(sabl_library(), "caps_typ.lib")
        command = [sys.executable, PINCAP, "--cell", "sabl_and2_x1", "--netlist", netlist, "--lib", lib,
                   "--header", self.header, "--dir", os.path.join(self.folder, "run"), "--vdd", "3.3"]
        for first, second in pairs:
            command += ["--pair", first, second]
        env = dict(os.environ)
        if path is not None:
            env["PATH"] = path + os.pathsep + env["PATH"]
        return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)

    def fails(self, mention, **options):
        result = self.run_pincap(**options)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(figures(result.stdout), {})
        self.assertIn(mention, result.stderr)

    def fake_ngspice(self, text):
        folder = os.path.join(self.folder, "bin")
        os.makedirs(folder)
        script = self.write(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\n", os.path.join("bin", "ngspice"))
        os.chmod(script, 0o755)
        return folder

    def test_either_side_of_five_percent(self):
        for lighter, expected in ((0.09501, 4.99), (0.09499, 5.01)):
            for first, second in ((0.1, lighter), (lighter, 0.1)):
                loads = {"A": first, "A_N": second}
                values = dict(pincap.figures([("A", "A_N")], loads, loads, loads))
                self.assertEqual(round(values["pin_pair_pct"], 2), expected)
                self.assertEqual(round(values["liberty_pin_pair_pct"], 2), expected)
                self.assertEqual(values["liberty_diff_pct"], 0.0)

    def test_worst_pair_first_and_last(self):
        loads = {"A": 0.1, "A_N": 0.09501, "B": 0.09499, "B_N": 0.1}
        for pairs in (PAIRS, PAIRS[::-1]):
            values = dict(pincap.figures(pairs, loads, loads, loads))
            self.assertEqual(round(values["pin_pair_pct_a"], 2), 4.99)
            self.assertEqual(round(values["pin_pair_pct"], 2), 5.01)

    def test_largest_state_and_edge(self):
        points = pincap.make_points(PAIRS, "CLK")
        self.assertEqual(len(points), 24)
        self.assertEqual(sum(point.characterised for point in points), 8)
        for number in (1, 24):
            pin = points[number - 1].pair[1]
            for heavy in ((2.5, 2.0), (2.0, 2.5)):
                found = samples(points, 2.0, 2.0, {(number, pin): heavy})
                values = pincap.capacitances(points, found, 1.0, "test")
                self.assertAlmostEqual(values[pin], 2.5)
                self.assertAlmostEqual(values[points[number - 1].pair[0]], 2.0)

    def test_liberty_compared_on_characterised_states(self):
        points = pincap.make_points(PAIRS, "CLK")
        found = samples(points, 2.0, 2.0, {(1, "A"): (3.0, 3.0)})
        self.assertFalse(points[0].characterised)
        everything = pincap.capacitances(points, found, 1.0, "test")
        characterised = pincap.capacitances(points, found, 1.0, "test", characterised=True)
        self.assertAlmostEqual(everything["A"], 3.0)
        self.assertAlmostEqual(characterised["A"], 2.0)

    def test_capacitance_not_positive_fails(self):
        points = pincap.make_points(PAIRS, "CLK")
        found = samples(points, 2.0, 2.0, {(7, "A"): (2.0, -0.1)})
        with self.assertRaisesRegex(pincap.BenchError, "point 7 gives pin A a fall capacitance of -0.1 fF"):
            pincap.capacitances(points, found, 1.0, "test")

    def test_known_capacitors(self):
        result = self.run_pincap()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        for name, expected in (("a", 2.0), ("a_n", 2.1), ("b", 2.0), ("b_n", 2.1)):
            self.assertLess(abs(values[f"pin_cap_{name}_fF"] / expected - 1), 0.01)
        self.assertAlmostEqual(values["pin_pair_pct"], 100 / 21, places=1)
        self.assertLess(values["liberty_diff_pct"], 1)

    def test_missing_netlist_fails(self):
        netlist = os.path.join(self.folder, "absent.spice")
        self.fails(f"{netlist}: no such netlist", netlist=netlist)

    def test_missing_pin_fails(self):
        with open(CAPS) as handle:
            text = handle.read()
        netlist = self.write(text.replace(" B_N CLK", " CLK").replace("cbn  B_N VSS 2.1f\n", ""), "no_bn.spice")
        self.fails("sabl_and2_x1 has no port B_N", netlist=netlist)
        lib = self.write(sabl_library().replace("pin (B_N)", "pin (C_N)"), "no_bn_typ.lib")
        self.fails("cell sabl_and2_x1 has no pin B_N", lib=lib)

    def test_unpaired_input_fails(self):
        self.fails("input B, B_N of sabl_and2_x1 is in no --pair", pairs=PAIRS[:1])

    def test_garbled_ngspice_line_fails(self):
        path = self.fake_ngspice("q1_a_0 = 0.0\nq1_a_1 = -6.6e-03 at= 7e-9 fF")
        self.fails("can't read the measure line: q1_a_1 = -6.6e-03 at= 7e-9 fF", path=path)

    def test_ngspice_error_fails(self):
        path = self.fake_ngspice("meas tran q1_a_1 find v(m1_a) at=7n failed!")
        self.fails("ngspice reported", path=path)


if __name__ == "__main__":
    unittest.main()
