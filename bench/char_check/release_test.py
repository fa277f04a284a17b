# ==============================================================================
#  release_test.py    Tests of the release table bench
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

import release

from check import CheckError
from energy import BenchError

TABLE = """        {name} (delay_CELL) {{
          values ("{a}, {a}", "{b}, {b}");
        }}
"""

PIN = """    pin ({pin}) {{
      direction : output;
      timing () {{
        related_pin : "CLK";
{tables}      }}
    }}
"""

LIBERTY = """library (oddrail_typ) {{
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : {vdd};
  lu_table_template (delay_CELL) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.3");
    index_2 ("0.0035, 0.055");
  }}
  cell (CELL) {{
{pins}  }}
}}
"""

NETLIST = ".subckt CELL A A_N B B_N CLK Y Y_N VDD VSS\n.ends\n"

# Prints every measure of the deck it is given: delays of 0.3 ns, transitions
# of 0.1 ns, the output high at the CLK fall and its partner low, unless
# FAKE_VALUES names a measure and its value
FAKE = """#!/usr/bin/env python3
import os, re, sys
deck = open(sys.argv[-1]).read()
changes = dict(item.split("=") for item in os.environ.get("FAKE_VALUES", "").split() if item)
for name in re.findall(r"^\\.meas tran (\\w+)", deck, re.MULTILINE):
    value = {"d": "3e-10", "s": "1e-10", "h": "3.29", "o": "0.01"}[name[0]]
    if name in changes:
        if changes[name] == "missing":
            continue
        value = changes[name]
    print(f"{name:<12} =  {value}")
sys.exit(int(os.environ.get("FAKE_STATUS", "0")))
"""


def liberty_text(vdd=3.3, delays=(0.3, 0.3), slews=(0.1, 0.1), drop=None):
    pins = ""
    for pin in ("Y", "Y_N"):
        tables = ""
        for name, (a, b) in (("cell_fall", delays), ("fall_transition", slews)):
            if (pin, name) != drop:
                tables += TABLE.format(name=name, a=a, b=b)
        pins += PIN.format(pin=pin, tables=tables)
    return LIBERTY.format(vdd=vdd, pins=pins).replace("CELL", "sabl_and2_x1")


def instance(number, output="Y", point="first", state=3, timing=release.HELD, slew=0.06, load=0.0035):
    return release.Instance(number, output, point, state, timing, slew, load)


class Folder(unittest.TestCase):
    def setUp(self):
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        self.folder = work.name
        self.liberty = self.write("test.lib", liberty_text())
        self.netlist = self.write("cell.spice", NETLIST.replace("CELL", "sabl_and2_x1"))
        self.header = self.write("header.spice", "* header\n")
        bin_folder = os.path.join(self.folder, "bin")
        os.makedirs(bin_folder)
        fake = self.write(os.path.join("bin", "ngspice"), FAKE)
        os.chmod(fake, os.stat(fake).st_mode | stat.S_IXUSR)
        patch = mock.patch.dict(os.environ, {"PATH": bin_folder + os.pathsep + os.environ["PATH"],
                                             "FAKE_VALUES": "", "FAKE_STATUS": "0", "JOBS": "1"})
        patch.start()
        self.addCleanup(patch.stop)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def run_main(self, *extra):
        output = io.StringIO()
        errors = io.StringIO()
        argv = ["--cell", "sabl_and2_x1", "--function", "A&B", "--lib", self.liberty,
                "--netlist", self.netlist, "--header", self.header,
                "--dir", os.path.join(self.folder, "run"), "--vdd", "3.3", "--lag-step", "0.15", *extra]
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = release.main(argv)
        figures = {}
        for line in output.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, errors.getvalue()


# ------------------------------------------------------------------------------
#  Comparison and worst cases
# ------------------------------------------------------------------------------

class CompareTest(unittest.TestCase):
    def test_relative_limit(self):
        self.assertTrue(release.compare(0.4, 0.4199)["within"])
        self.assertFalse(release.compare(0.4, 0.4201)["within"])
        self.assertTrue(release.compare(0.4, 0.3801)["within"])
        self.assertFalse(release.compare(0.4, 0.3799)["within"])

    def test_floor(self):
        self.assertTrue(release.compare(0.02, 0.0219)["within"])
        self.assertFalse(release.compare(0.02, 0.0221)["within"])
        self.assertTrue(release.compare(0.02, 0.0181)["within"])
        self.assertFalse(release.compare(0.02, 0.0179)["within"])

    def test_error_against_table(self):
        self.assertAlmostEqual(release.compare(0.3044, 0.4362)["error_pct"], 43.298, places=2)


class SlowestTest(unittest.TestCase):
    def found(self, values):
        found = {}
        for number, (delays, slews) in values.items():
            for cycle in (1, 2):
                found[f"d{number}_{cycle}"] = delays[cycle - 1] * 1e-9
                found[f"s{number}_{cycle}"] = slews[cycle - 1] * 1e-9
        return found

    def test_larger_timing_in_either_order(self):
        instances = [instance(1, timing=release.HELD), instance(2, timing=0.2)]
        for first, second, timing in (((0.30, 0.30), (0.40, 0.40), 0.2), ((0.40, 0.40), (0.30, 0.30), release.HELD)):
            worst = release.slowest(instances, self.found({1: (first, first), 2: (second, second)}))
            self.assertAlmostEqual(worst[("Y", "first", "delay")][0], 0.40)
            self.assertEqual(worst[("Y", "first", "delay")][1], timing)

    def test_larger_cycle_in_either_order(self):
        instances = [instance(1)]
        for delays in ((0.31, 0.33), (0.33, 0.31)):
            worst = release.slowest(instances, self.found({1: (delays, (0.1, 0.1))}))
            self.assertAlmostEqual(worst[("Y", "first", "delay")][0], 0.33)

    def test_larger_state_in_either_order(self):
        instances = [instance(1, output="Y_N", state=0), instance(2, output="Y_N", state=1)]
        for first, second in ((0.2, 0.25), (0.25, 0.2)):
            worst = release.slowest(instances, self.found({1: ((0.3, 0.3), (first, first)),
                                                          2: ((0.3, 0.3), (second, second))}))
            self.assertAlmostEqual(worst[("Y_N", "first", "slew")][0], 0.25)

    def test_held_only(self):
        instances = [instance(1, timing=release.HELD), instance(2, timing=0.0)]
        worst = release.slowest(instances, self.found({1: ((0.3, 0.3), (0.1, 0.1)), 2: ((0.5, 0.5), (0.1, 0.1))}),
                                {release.HELD})
        self.assertAlmostEqual(worst[("Y", "first", "delay")][0], 0.3)


class SweepTest(unittest.TestCase):
    def test_end_just_inside_and_past(self):
        self.assertEqual(release.sweep_lags(0.3, 0.05, 0.3)[-1], 0.6)
        self.assertEqual(release.sweep_lags(0.3499, 0.05, 0.3)[-1], 0.6)
        self.assertEqual(release.sweep_lags(0.35, 0.05, 0.3)[-1], 0.65)
        self.assertEqual(len(release.sweep_lags(0.3, 0.05, 0.3)), 13)

    def test_lags_compare_equal(self):
        self.assertIn(0.2, release.sweep_lags(0.3, 0.05, 0.3))
        self.assertIn(0.5, release.sweep_lags(0.3, 0.05, 0.3))

    def test_bad_step_and_end(self):
        with self.assertRaisesRegex(BenchError, "lag step is 0 ns, not positive"):
            release.sweep_lags(0.3, 0.0, 0.3)
        with self.assertRaisesRegex(BenchError, "lag step is -0.05 ns"):
            release.sweep_lags(0.3, -0.05, 0.3)
        with self.assertRaisesRegex(BenchError, "lags end -0.01 ns past cell_fall, not at or after it"):
            release.sweep_lags(0.3, 0.05, -0.01)


class SenseTest(unittest.TestCase):
    def found(self, **changes):
        values = {"d1_1": 3e-10, "d1_2": 3e-10, "s1_1": 1e-10, "s1_2": 1e-10,
                  "h1_1": 3.29, "h1_2": 3.29, "o1": 0.01}
        values.update(changes)
        return values

    def test_good(self):
        self.assertEqual(release.sense_faults(instance(1), self.found(), 3.3), [])

    def test_output_low_at_the_clock_fall(self):
        self.assertEqual(release.sense_faults(instance(1), self.found(h1_2=2.971), 3.3), [])
        faults = release.sense_faults(instance(1), self.found(h1_2=2.969), 3.3)
        self.assertEqual(len(faults), 1)
        self.assertIn("when CLK falls in cycle 2", faults[0])

    def test_other_output_rises(self):
        self.assertEqual(release.sense_faults(instance(1), self.found(o1=0.329), 3.3), [])
        self.assertIn("other output reaches", release.sense_faults(instance(1), self.found(o1=0.331), 3.3)[0])

    def test_negative_delay(self):
        self.assertEqual(len(release.sense_faults(instance(1), self.found(d1_1=-1e-11), 3.3)), 1)


# ------------------------------------------------------------------------------
#  Timeline and deck
# ------------------------------------------------------------------------------

class TimelineTest(unittest.TestCase):
    # A 0.12 ns slew is a 0.2 ns ramp and a 6.6 ns half period
    def test_clock(self):
        points = release.clock_points(0.12)
        self.assertEqual([round(moment, 6) for moment, level in points],
                         [0.0, 0.5, 0.7, 7.1, 7.3, 13.7, 13.9, 20.3, 20.5])
        self.assertEqual([level for moment, level in points], [0, 0, 1, 1, 0, 0, 1, 1, 0])

    def test_rail_falls_after_the_clock(self):
        points = release.rail_points(0.12, 0.2)
        self.assertEqual([round(moment, 6) for moment, level in points],
                         [0.0, 0.9, 1.1, 7.3, 7.5, 14.1, 14.3, 20.5, 20.7])
        self.assertEqual([level for moment, level in points], [0, 0, 1, 1, 0, 0, 1, 1, 0])


class DeckTest(unittest.TestCase):
    def deck(self, instances):
        return release.deck_text("test", "header.spice", "cell.spice", "sabl_and2_x1",
                                 ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"],
                                 instances, 0.0035, 3.3)

    def line(self, text, start):
        found = [line for line in text.splitlines() if line.startswith(start)]
        self.assertEqual(len(found), 1, start)
        return found[0]

    def test_held_and_falling_rails(self):
        text = self.deck([instance(1, output="Y_N", state=1, timing=release.HELD, load=0.055),
                          instance(2, output="Y_N", state=1, timing=0.5, load=0.055)])
        self.assertEqual(self.line(text, "v1_a_n "), "v1_a_n i1_a_n 0 3.3")
        self.assertEqual(self.line(text, "v1_a "), "v1_a i1_a 0 0")
        self.assertEqual(self.line(text, "v1_b "), "v1_b i1_b 0 3.3")
        # A 0.06 ns slew is a 0.1 ns ramp and a 6.3 ns half period
        self.assertEqual(self.line(text, "v2_b "), "v2_b i2_b 0 pwl(0n 0 0.8n 0 0.9n 3.3 7.3n 3.3 7.4n 0 "
                                                   "13.4n 0 13.5n 3.3 19.9n 3.3 20n 0)")
        self.assertEqual(self.line(text, "v2_a "), "v2_a i2_a 0 0")
        self.assertEqual(self.line(text, "c1_out "), "c1_out i1_y_n 0 0.055p")
        self.assertEqual(self.line(text, "c1_other "), "c1_other i1_y 0 0.0035p")
        self.assertIn("targ v(i2_y_n) val=1.65 fall=2", self.line(text, ".meas tran d2_2 "))

    def test_one_slew_a_deck(self):
        with self.assertRaisesRegex(BenchError, "a deck takes one CLK slew"):
            self.deck([instance(1, slew=0.06), instance(2, slew=0.3)])


# ------------------------------------------------------------------------------
#  Liberty and instances
# ------------------------------------------------------------------------------

class LibertyTest(Folder):
    def test_instances(self):
        tables = release.release_tables(self.liberty, "sabl_and2_x1", 3.3)
        instances = release.make_instances([0, 0, 0, 1], tables)
        # cell_fall is 0.3 ns everywhere: held and 13 lags, 0 to 0.6 ns
        self.assertEqual(len(instances), 4 * 3 * 14)
        self.assertEqual({item.state for item in instances if item.output == "Y"}, {3})
        self.assertEqual({item.state for item in instances if item.output == "Y_N"}, {0, 1, 2})
        self.assertEqual({(item.slew, item.load) for item in instances if item.point == "last"}, {(0.3, 0.055)})

    def test_sweep_instances(self):
        # cell_fall is 0.3 ns at the first point and 0.35 ns at the middle
        # and last (a 2 by 2 table), so the sweeps run to 0.6 and 0.65 ns
        path = self.write("sweep.lib", liberty_text(delays=(0.3, 0.35)))
        tables = release.release_tables(path, "sabl_and2_x1", 3.3)
        instances = release.make_instances([0, 0, 0, 1], tables, 0.05, 0.3)
        lags = {point: sorted({item.timing for item in instances if item.point == point and
                               item.timing != release.HELD}) for point in release.POINTS}
        self.assertEqual(lags["first"], [round(0.05 * k, 6) for k in range(13)])
        self.assertEqual(lags["last"], [round(0.05 * k, 6) for k in range(14)])
        self.assertEqual(len([item for item in instances if item.timing == release.HELD]), 12)
        self.assertEqual(len(instances), 4 * (14 + 15 + 15))

    def test_other_supply(self):
        path = self.write("slow.lib", liberty_text(vdd=3.0))
        with self.assertRaisesRegex(CheckError, "nom_voltage is 3 V, the bench runs at 3.3 V"):
            release.release_tables(path, "sabl_and2_x1", 3.3)

    def test_missing_table(self):
        path = self.write("short.lib", liberty_text(drop=("Y_N", "fall_transition")))
        with self.assertRaisesRegex(CheckError, "0 fall_transition tables"):
            release.release_tables(path, "sabl_and2_x1", 3.3)

    def test_missing_file(self):
        with self.assertRaisesRegex(CheckError, "can't read the Liberty"):
            release.release_tables(os.path.join(self.folder, "absent.lib"), "sabl_and2_x1", 3.3)


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

class RunTest(Folder):
    def test_pass(self):
        code, figures, _ = self.run_main()
        self.assertEqual(code, 0)
        self.assertEqual(figures["release_misses"], 0)
        self.assertEqual(figures["y_n_last_cell_fall_table_ps"], 300)

    def test_one_point_just_outside(self):
        # Instance 1 is Y at its first point with pairs held; 5 % of 0.3 ns is 15 ps
        os.environ["FAKE_VALUES"] = "d1_2=3.1501e-10"
        code, figures, _ = self.run_main()
        self.assertEqual(code, 0)
        self.assertEqual(figures["release_misses"], 1)
        self.assertAlmostEqual(figures["y_first_cell_fall_error_pct"], 5.003, places=3)
        self.assertEqual(figures["y_first_cell_fall_lag_ns"], -1)

    def test_one_point_just_inside(self):
        # Instance 8 is Y at its middle point, lag 0
        os.environ["FAKE_VALUES"] = "s8_1=1.0499e-10"
        code, figures, _ = self.run_main()
        self.assertEqual(figures["release_misses"], 0)
        self.assertEqual(figures["y_middle_fall_transition_lag_ns"], 0)

    def test_ngspice_fails(self):
        os.environ["FAKE_STATUS"] = "1"
        code, figures, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("ngspice exited with 1", errors)
        self.assertNotIn("release_misses", figures)

    def test_missing_measure(self):
        os.environ["FAKE_VALUES"] = "h7_2=missing"
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("measure h7_2 missing", errors)

    def test_garbled_measure(self):
        os.environ["FAKE_VALUES"] = "d3_1=3e-1O"
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("measure d3_1", errors)

    def test_wrong_sense(self):
        os.environ["FAKE_VALUES"] = "o2=1.5"
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("wrong sense", errors)

    def test_missing_port(self):
        self.write("cell.spice", NETLIST.replace("CELL", "sabl_and2_x1").replace(" B_N", ""))
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("has no port B_N", errors)

    def test_missing_netlist(self):
        os.remove(self.netlist)
        code, _, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("cell.spice: no such file", errors)

    def test_miss_at_a_lag_between_the_old_ones(self):
        # With delays of 0.3 ns and steps of 0.15 ns every grid point runs
        # the held pairs and lags 0, 0.15, 0.3, 0.45 and 0.6 ns; instance 9
        # is Y at its middle point, lag 0.15 ns
        os.environ["FAKE_VALUES"] = "s9_1=1.0501e-10"
        code, figures, _ = self.run_main()
        self.assertEqual(code, 0)
        self.assertEqual(figures["release_misses"], 1)
        self.assertAlmostEqual(figures["y_middle_fall_transition_lag_ns"], 0.15)

    def test_zero_lag_step(self):
        code, figures, errors = self.run_main("--lag-step", "0")
        self.assertEqual(code, 1)
        self.assertIn("the lag step is 0 ns, not positive", errors)
        self.assertNotIn("release_misses", figures)

    def test_corner_unset(self):
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("SIGNOFF_CORNER", None)
            with contextlib.redirect_stderr(io.StringIO()) as errors, self.assertRaises(SystemExit):
                release.arguments(["--cell", "sabl_and2_x1", "--function", "A&B", "--netlist", "n",
                                   "--header", "h", "--dir", "d", "--vdd", "3.3"])
        self.assertIn("SIGNOFF_CORNER is not set", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
