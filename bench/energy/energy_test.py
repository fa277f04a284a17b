# ==============================================================================
#  energy_test.py    Figures, logic, log reading and failures of energy.py
# ==============================================================================

import contextlib
import io
import os
import stat
import sys
import tempfile
import tomllib
import unittest
import unittest.mock

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

sys.path.insert(0, HERE)

import energy
import plot

CONFIG = os.path.join(ROOT, "signoff", "oddrail.toml")
SUPPLY = 3.3

PROJECT_ROWS = {"sabl_and2_x1_energy_spread": "energy_sabl_and2_x1.ned_pct",
                "sabl_xor2_x1_energy_spread": "energy_sabl_xor2_x1.ned_pct"}
STRETCH_ROWS = {"sabl_and2_x1_spread":        "energy_sabl_and2_x1.ned_pct",
                "sabl_xor2_x1_spread":        "energy_sabl_xor2_x1.ned_pct"}

NETLIST = """\
* two-input gate
.subckt gate Y A B VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends gate
"""

DRIVER = """\
.subckt hv_inv_x1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends hv_inv_x1
"""


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

def spec_rows():
    rows = {}
    pending = [CONFIG]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        include = config.get("include", [])
        pending += [os.path.join(ROOT, item) for item in ([include] if isinstance(include, str) else include)]
        for row in config.get("spec", []):
            rows[row["name"]] = row
    return rows


def table_with_ned(ned_pct, largest=500.0):
    table = {pair: largest * (1 - ned_pct / 200) for pair in energy.transitions()}
    pairs = list(table)
    table[pairs[3]] = largest
    table[pairs[11]] = largest * (1 - ned_pct / 100)
    return table


def good_levels(checks, vdd=SUPPLY):
    return {name: vdd if check.wanted else 0.0 for name, check in checks.items()}


def fake_log(windows, charge=1e-13, lines_before=(), lines_after=(), levels=None):
    lines = ["Circuit: energy gate static", *lines_before]
    for name, (start, end) in energy.transition_windows(windows).items():
        lines.append(f"{name:<20}=  {charge:.5e} from=  {start * 1e-9:.5e} to=  {end * 1e-9:.5e}")
    for name, value in (levels or {}).items():
        lines.append(f"{name:<20}=  {value:.6e}")
    lines += list(lines_after)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Sequence and figures
# ------------------------------------------------------------------------------

class Sequence(unittest.TestCase):

    def test_each_pair_once(self):
        pairs = energy.transitions()
        self.assertEqual(len(pairs), 16)
        self.assertEqual(set(pairs), {(p, c) for p in range(4) for c in range(4)})

    def test_names_read_previous_then_current(self):
        self.assertEqual(energy.energy_name(0, 3), "e_00_11_fJ")
        self.assertEqual(energy.energy_name(2, 1), "e_10_01_fJ")

    def test_sabl_windows_are_one_cycle_and_quiet(self):
        plan = energy.sabl_plan(8.0, 0.5)
        for start, end in plan.windows:
            self.assertAlmostEqual(end - start, 8.0)
            self.assertAlmostEqual(start % 8.0, 7.0)
        self.assertLess(plan.windows[-1][1], plan.stop)

    def test_samples_sit_before_the_clock_edges(self):
        plan = energy.sabl_plan(8.0, 0.5)
        self.assertEqual(len(plan.samples), 2 * len(energy.ORDER))
        for sample in plan.samples:
            edge = 4.0 if sample.phase == "precharge" else 0.0
            self.assertAlmostEqual((sample.moment + 0.5) % 8.0, edge)
        self.assertLess(plan.samples[-1].moment, plan.stop)


# A row's limit taken just inside and just past, by one percent of itself
class NedLimit(unittest.TestCase):

    def check_rows(self, wanted, limit):
        rows = spec_rows()
        for name, figure in wanted.items():
            with self.subTest(row=name):
                self.assertIn(name, rows, f"{CONFIG} and its includes have no [[spec]] row {name}")
                self.assertEqual(rows[name].get("figure"), figure)
                self.assertEqual(rows[name].get("max"), limit)
                inside = energy.figures(table_with_ned(limit * 0.99))["ned_pct"]
                past = energy.figures(table_with_ned(limit * 1.01))["ned_pct"]
                self.assertLessEqual(inside, limit)
                self.assertGreater(past, limit)
                self.assertAlmostEqual(inside, limit * 0.99, places=9)
                self.assertAlmostEqual(past, limit * 1.01, places=9)

    def test_project_rows(self):
        self.check_rows(PROJECT_ROWS, 1)

    def test_stretch_rows(self):
        self.check_rows(STRETCH_ROWS, 0.1)


# ------------------------------------------------------------------------------
#  Function and output levels
# ------------------------------------------------------------------------------

class Function(unittest.TestCase):

    def test_each_operator(self):
        for text, table in (("A", [0, 0, 1, 1]),
                            ("B", [0, 1, 0, 1]),
                            ("A&B", [0, 0, 0, 1]),
                            ("A|B", [0, 1, 1, 1]),
                            ("A^B", [0, 1, 1, 0]),
                            ("!A", [1, 1, 0, 0]),
                            ("!(A&B)", [1, 1, 1, 0]),
                            (" ( A | B ) ", [0, 1, 1, 1])):
            with self.subTest(function=text):
                self.assertEqual(energy.truth_table(text), table)

    def test_precedence(self):
        for text, table in (("!A&B", [0, 1, 0, 0]),
                            ("A|B&!A", [0, 1, 1, 1]),
                            ("(A|B)&!A", [0, 1, 0, 0]),
                            ("A^B&B", [0, 1, 1, 0]),
                            ("A^B|A", [0, 1, 1, 1]),
                            ("!!A", [0, 0, 1, 1])):
            with self.subTest(function=text):
                self.assertEqual(energy.truth_table(text), table)

    def test_garbled(self):
        for text, reason in (("", "is empty"),
                             ("A&", "ends where an operand is wanted"),
                             ("A+B", "has '+' where an operator is wanted"),
                             ("A&&B", "has '&' where an operand is wanted"),
                             ("(A&B", "has an unclosed '('"),
                             ("(A B)", "has 'B' where ')' is wanted"),
                             ("A&B)", "has ')' where an operator is wanted"),
                             ("A B", "has 'B' where an operator is wanted"),
                             ("A&C", "has 'C' where an operand is wanted"),
                             ("a&b", "has 'a' where an operand is wanted")):
            with self.subTest(function=text):
                with self.assertRaises(energy.BenchError) as caught:
                    energy.truth_table(text)
                self.assertEqual(str(caught.exception), f"--function '{text}': {reason}")


class Levels(unittest.TestCase):

    def sabl_checks(self):
        return energy.level_checks(energy.sabl_plan(8.0, 0.0), energy.truth_table("A^B"), ["Y", "Y_N"])

    def test_sabl_rails(self):
        checks = self.sabl_checks()
        self.assertEqual(len(checks), 4 * len(energy.ORDER))
        evaluation = checks["v_out_y_08_evaluation"]
        self.assertEqual((evaluation.sample.state, evaluation.wanted), (3, 0))
        self.assertEqual(checks["v_out_y_n_08_evaluation"].wanted, 1)
        self.assertEqual(checks["v_out_y_n_08_precharge"].wanted, 0)
        energy.check_levels(good_levels(checks), checks, SUPPLY, "run.log")

    def test_rail_high_in_precharge(self):
        checks = self.sabl_checks()
        found = dict(good_levels(checks), v_out_y_n_09_precharge=0.7)
        with self.assertRaisesRegex(energy.BenchError,
                                    r"run.log: cycle 9, state AB=01, precharge at 75.5 ns: "
                                    r"Y_N is 0.7 V, not below 0.66 V"):
            energy.check_levels(found, checks, SUPPLY, "run.log")

    def test_swapped_rails(self):
        checks = self.sabl_checks()
        found = good_levels(checks)
        found.update(v_out_y_04_evaluation=0.0, v_out_y_n_04_evaluation=SUPPLY)
        with self.assertRaises(energy.BenchError) as caught:
            energy.check_levels(found, checks, SUPPLY, "run.log")
        message = str(caught.exception)
        self.assertIn("cycle 4, state AB=01, evaluation at 39.5 ns: Y is 0 V, not above 2.64 V", message)
        self.assertIn("cycle 4, state AB=01, evaluation at 39.5 ns: Y_N is 3.3 V, not below 0.66 V", message)

    def test_level_lines_read_back(self):
        plan = energy.static_plan(8.0)
        checks = energy.level_checks(plan, energy.truth_table("!(A&B)"), ["Y"])
        found = energy.parse_log(fake_log(plan.windows, levels=good_levels(checks)), "run.log",
                                 energy.transition_windows(plan.windows), checks)
        self.assertEqual(found["v_out_y_02_settled"], 3.3)
        self.assertEqual(found["v_out_y_08_settled"], 0.0)

    def test_missing_level(self):
        plan = energy.static_plan(8.0)
        checks = energy.level_checks(plan, energy.truth_table("A&B"), ["Y"])
        levels = good_levels(checks)
        del levels["v_out_y_05_settled"]
        with self.assertRaisesRegex(energy.BenchError, "run.log: no measure v_out_y_05_settled"):
            energy.parse_log(fake_log(plan.windows, levels=levels), "run.log",
                             energy.transition_windows(plan.windows), checks)


class Extremes(unittest.TestCase):

    def check_table(self, order):
        values = {pair: 400.0 + 3 * index for index, pair in enumerate(energy.transitions())}
        pairs = list(values)
        high, low = (pairs[2], pairs[13]) if order == "max first" else (pairs[13], pairs[2])
        values[high] = 620.0
        values[low] = 310.0
        result = energy.figures(values)
        self.assertAlmostEqual(result["ned_pct"], (620.0 - 310.0) / 620.0 * 100)

    def test_max_before_min(self):
        self.check_table("max first")

    def test_max_after_min(self):
        self.check_table("min first")

    def test_negative_energies_of_static_cells_pass(self):
        values = {pair: 10.0 for pair in energy.transitions()}
        values[(0, 3)] = -2.0
        result = energy.figures(values)
        self.assertAlmostEqual(result["ned_pct"], 120.0)

    def test_population_deviation(self):
        values = {pair: 100.0 for pair in energy.transitions()}
        pairs = list(values)
        for pair in pairs[:8]:
            values[pair] = 110.0
        self.assertAlmostEqual(energy.figures(values)["nsd_pct"], 5 / 105 * 100)

    def test_history_is_spread_over_previous_state(self):
        values = {pair: 100.0 for pair in energy.transitions()}
        values[(1, 2)] = 104.0
        values[(3, 2)] = 97.0
        mean = sum(values.values()) / 16
        self.assertAlmostEqual(energy.figures(values)["history_pct"], 7.0 / mean * 100)


class WorstRelease(unittest.TestCase):

    def runs(self, neds):
        return [{"name": f"release_{index}",
                 "figures": {"ned_pct": ned, "nsd_pct": 10 - ned, "history_pct": ned / 2,
                             "mean_fJ": 500 + index, "rvss_fJ": 0.05}}
                for index, ned in enumerate(neds)]

    def test_worst_first(self):
        summary, chosen = energy.worst(self.runs([9.5, 8.5, 9.0]))
        self.assertEqual(chosen["name"], "release_0")
        self.assertEqual(summary["ned_pct"], 9.5)
        self.assertEqual(summary["nsd_pct"], 1.5)
        self.assertEqual(summary["mean_fJ"], 502)

    def test_worst_last(self):
        summary, chosen = energy.worst(self.runs([8.5, 9.0, 9.5]))
        self.assertEqual(chosen["name"], "release_2")
        self.assertEqual(summary["ned_pct"], 9.5)
        self.assertEqual(summary["nsd_pct"], 1.5)


# ------------------------------------------------------------------------------
#  Log reading
# ------------------------------------------------------------------------------

class LogReading(unittest.TestCase):

    def setUp(self):
        self.plan = energy.static_plan(8.0)
        self.wanted = energy.transition_windows(self.plan.windows)

    def test_complete_log(self):
        found = energy.parse_log(fake_log(self.plan.windows), "run.log", self.wanted)
        self.assertEqual(len(found), 32)
        supply, resistor = energy.energies(found, 3.3)
        self.assertAlmostEqual(supply[(0, 0)], 330.0)

    def test_missing_measure(self):
        text = "\n".join(line for line in fake_log(self.plan.windows).splitlines()
                         if not line.startswith("q_10_01"))
        with self.assertRaisesRegex(energy.BenchError, "run.log: no measure q_10_01"):
            energy.parse_log(text, "run.log", self.wanted)

    def test_garbled_measure(self):
        text = fake_log(self.plan.windows).replace("q_11_00             =  1.00000e-13",
                                                   "q_11_00             =  1.0000#e-13")
        with self.assertRaisesRegex(energy.BenchError, r"run.log:\d+: can't read the measure line"):
            energy.parse_log(text, "run.log", self.wanted)

    def test_error_line(self):
        text = fake_log(self.plan.windows, lines_after=["Error: measure  q_d  integ(TRIG) : failed"])
        with self.assertRaisesRegex(energy.BenchError, r"run.log:34: Error: measure"):
            energy.parse_log(text, "run.log", self.wanted)

    def test_clipped_window(self):
        windows = list(self.plan.windows)
        windows[-1] = (windows[-1][0], windows[-1][1] - 1.0)
        with self.assertRaisesRegex(energy.BenchError, "measure [qr]_11_00 ran from"):
            energy.parse_log(fake_log(windows), "run.log", self.wanted)

    def test_largest_not_positive(self):
        values = {pair: -1.0 for pair in energy.transitions()}
        with self.assertRaisesRegex(energy.BenchError, "largest transition energy is -1 fJ, not positive"):
            energy.figures(values, "run.log")


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

class Deck(unittest.TestCase):

    def test_ports_by_name(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "gate.spice")
            driver = os.path.join(folder, "driver.spice")
            with open(netlist, "w", encoding="utf-8") as handle:
                handle.write(NETLIST)
            with open(driver, "w", encoding="utf-8") as handle:
                handle.write(DRIVER)
            args = energy.arguments(["--style", "static", "--hold", "1", "--function", "A&B",
                                     "--netlist", netlist, "--driver-netlist", driver, "--header", netlist,
                                     "--dir", folder, "--vdd", "1.2"])
            deck = energy.Bench(args).deck(energy.static_plan(8.0), "title")
        self.assertIn("xdut out_y dut_a dut_b vdd_dut vss_dut gate", deck)
        self.assertIn("xload load_y out_y hold_b vdd_load 0 gate", deck)
        self.assertIn("xdrv_a in_a dut_a vdd_drv 0 hv_inv_x1", deck)
        self.assertIn("vhold_b in_hold_b 0 0", deck)
        self.assertIn("meas tran v_out_y_18_settled find v(out_y) at=151.5n", deck)


# ------------------------------------------------------------------------------
#  Whole command on a stand-in ngspice
# ------------------------------------------------------------------------------

class Command(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        root = self.folder.name
        for name, text in (("gate.spice", NETLIST), ("driver.spice", DRIVER), ("header.spice", "* models\n")):
            with open(os.path.join(root, name), "w", encoding="utf-8") as handle:
                handle.write(text)

        kit = os.path.join(root, "kit")
        os.makedirs(os.path.join(kit, "osdi"))
        for model in energy.OSDI:
            open(os.path.join(kit, "osdi", model), "w").close()
        self.kit = kit

        tools = os.path.join(root, "bin")
        os.makedirs(tools)
        stand_in = os.path.join(tools, "ngspice")
        with open(stand_in, "w", encoding="utf-8") as handle:
            handle.write('#!/bin/sh\ncat "$FAKE_LOG"\nexit "$FAKE_CODE"\n')
        os.chmod(stand_in, os.stat(stand_in).st_mode | stat.S_IXUSR)
        self.tools = tools

    def run_bench(self, log_text, code=0, function="A&B"):
        root = self.folder.name
        log = os.path.join(root, "fake.log")
        with open(log, "w", encoding="utf-8") as handle:
            handle.write(log_text)
        environment = {"PATH": self.tools + os.pathsep + os.environ["PATH"],
                       "FAKE_LOG": log, "FAKE_CODE": str(code)}
        argv = ["--style", "static", "--hold", "1", "--function", function,
                "--netlist", os.path.join(root, "gate.spice"),
                "--driver-netlist", os.path.join(root, "driver.spice"),
                "--header", os.path.join(root, "header.spice"),
                "--dir", os.path.join(root, "run"), "--vdd", "3.3"]
        out = io.StringIO()
        err = io.StringIO()
        saved = {name: os.environ.get(name) for name in environment}
        os.environ.update(environment)
        kit = energy.KIT
        energy.KIT = self.kit
        try:
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                status = energy.main(argv)
        finally:
            energy.KIT = kit
            for name, value in saved.items():
                if value is None:
                    os.environ.pop(name, None)
                else:
                    os.environ[name] = value
        return status, out.getvalue(), err.getvalue()

    def windows(self):
        return energy.static_plan(energy.CYCLE_NS).windows

    def levels(self):
        plan = energy.static_plan(energy.CYCLE_NS)
        return good_levels(energy.level_checks(plan, energy.truth_table("A&B"), ["Y"]))

    def figures_file(self):
        return os.path.join(self.folder.name, "run", energy.FIGURES_FILE)

    def test_good_run_prints_figures(self):
        status, out, err = self.run_bench(fake_log(self.windows(), levels=self.levels()))
        self.assertEqual(status, 0, err)
        self.assertIn("ned_pct = 0\n", out)
        self.assertIn("mean_fJ = 330\n", out)
        self.assertIn("e_00_11_fJ = 330\n", out)
        self.assertIn("rvss_fJ = 100\n", out)
        with open(self.figures_file(), encoding="utf-8") as handle:
            self.assertEqual(handle.read(), out)

    def test_wrong_level_in_one_cycle_fails(self):
        self.run_bench(fake_log(self.windows(), levels=self.levels()))
        levels = dict(self.levels(), v_out_y_08_settled=1.1)
        status, out, err = self.run_bench(fake_log(self.windows(), levels=levels))
        self.assertNotEqual(status, 0)
        self.assertRegex(err, r"static\.log: cycle 8, state AB=11, settled at 71\.5 ns: Y is 1\.1 V, "
                              r"not above 2\.64 V")
        self.assertEqual(err.count("state AB="), 1)
        self.assertEqual(out, "")
        self.assertFalse(os.path.exists(self.figures_file()))

    def test_garbled_function_fails(self):
        status, out, err = self.run_bench(fake_log(self.windows(), levels=self.levels()), function="A+B")
        self.assertNotEqual(status, 0)
        self.assertIn("energy.py: --function 'A+B': has '+' where an operator is wanted", err)
        self.assertEqual(out, "")

    def test_missing_measure_fails(self):
        text = "\n".join(line for line in fake_log(self.windows(), levels=self.levels()).splitlines()
                         if not line.startswith("r_01_01"))
        status, out, err = self.run_bench(text)
        self.assertNotEqual(status, 0)
        self.assertRegex(err, r"static\.log: no measure r_01_01")

    def test_garbled_measure_fails(self):
        text = fake_log(self.windows(), levels=self.levels()).replace("=  1.00000e-13 from", "=  nan from", 1)
        status, out, err = self.run_bench(text)
        self.assertNotEqual(status, 0)
        self.assertRegex(err, r"static\.log:\d+: can't read the measure line")

    def test_error_line_fails(self):
        text = fake_log(self.windows(), lines_before=["Error: unknown subckt: xdut"], levels=self.levels())
        status, out, err = self.run_bench(text)
        self.assertNotEqual(status, 0)
        self.assertRegex(err, r"static\.log:2: Error: unknown subckt")

    def test_exit_status_fails(self):
        status, out, err = self.run_bench(fake_log(self.windows(), levels=self.levels()), code=1)
        self.assertNotEqual(status, 0)
        self.assertRegex(err, r"static\.sp: ngspice exited with 1, log .*static\.log")

    def test_largest_not_positive_fails(self):
        status, out, err = self.run_bench(fake_log(self.windows(), charge=-1e-13, levels=self.levels()))
        self.assertNotEqual(status, 0)
        self.assertIn("not positive", err)
        self.assertEqual(out, "")


# ------------------------------------------------------------------------------
#  Plot input
# ------------------------------------------------------------------------------

class SignoffOptions(unittest.TestCase):
    def parse(self, argv, environment):
        parser = energy.argparse.ArgumentParser()
        with unittest.mock.patch.dict(os.environ, environment, clear=True):
            energy.signoff_options(parser)
            args = parser.parse_args(argv)
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                try:
                    energy.signoff_check(parser, args)
                    path = energy.corner_path(parser, "--lib", "lib/x_{corner}.lib")
                except SystemExit:
                    return None, errors.getvalue()
        return (args, path), ""

    def test_environment(self):
        (args, path), _ = self.parse([], {"SIGNOFF_NETLIST": "n", "SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d",
                                         "SIGNOFF_VDD": "3.0", "SIGNOFF_CORNER": "slow"})
        self.assertEqual((args.netlist, args.header, args.dir, args.vdd, path), ("n", "h", "d", 3.0, "lib/x_slow.lib"))

    def test_missing_option(self):
        result, errors = self.parse(["--netlist", "n", "--dir", "d", "--vdd", "3.3"], {"SIGNOFF_CORNER": "typ"})
        self.assertIsNone(result)
        self.assertIn("--header or SIGNOFF_HEADER is needed", errors)

    def test_supply_just_past_zero(self):
        given = ["--netlist", "n", "--header", "h", "--dir", "d", "--vdd"]
        self.assertIsNotNone(self.parse(given + ["0.001"], {"SIGNOFF_CORNER": "typ"})[0])
        result, errors = self.parse(given + ["0"], {"SIGNOFF_CORNER": "typ"})
        self.assertIsNone(result)
        self.assertIn("the supply is 0.0 V", errors)

    def test_corner_unset(self):
        result, errors = self.parse(["--netlist", "n", "--header", "h", "--dir", "d", "--vdd", "3.3"], {})
        self.assertIsNone(result)
        self.assertIn("--lib lib/x_{corner}.lib names a corner, and SIGNOFF_CORNER is not set", errors)

    def test_garbled_supply(self):
        with unittest.mock.patch.dict(os.environ, {"SIGNOFF_VDD": "3.3V"}, clear=True):
            with self.assertRaisesRegex(energy.BenchError, "SIGNOFF_VDD is '3.3V', not a number"):
                energy.signoff_options(energy.argparse.ArgumentParser())


class PlotInput(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, lines, cell="energy_sabl_and2_x1", corner="typ"):
        folder = os.path.join(self.folder.name, cell, corner)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, energy.FIGURES_FILE)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def good_lines(self):
        values = {pair: 100.0 for pair in energy.transitions()}
        values[(1, 2)] = 110.0
        values[(2, 1)] = 90.0
        return ["ned_pct = 18.1818", ""] + [f"{energy.energy_name(*pair)} = {value:g}"
                                            for pair, value in sorted(values.items())]

    def test_good_file(self):
        item = plot.series(self.write(self.good_lines()))
        self.assertEqual((item.cell, item.corner), ("sabl_and2_x1", "typ"))
        self.assertEqual(len(item.deviations), 16)
        self.assertAlmostEqual(item.deviations[plot.PAIRS.index((1, 2))], 10.0)
        self.assertAlmostEqual(item.ned, 20 / 110 * 100)

    def test_signoff_log(self):
        lines = ["energy.py: release_0ns: 108.5 s wall", "energy.py: all runs in 111.4 s wall, 178.3 s CPU"]
        item = plot.series(self.write(lines + self.good_lines(), cell="energy_hv_xor2_x1", corner="slow"))
        self.assertEqual((item.cell, item.corner), ("hv_xor2_x1", "slow"))

    def test_missing_file(self):
        path = os.path.join(self.folder.name, "hv_xor2_x1", "typ", energy.FIGURES_FILE)
        with self.assertRaisesRegex(plot.PlotError, "hv_xor2_x1/typ/figures.txt: can't read the figures"):
            plot.read_figures(path)

    def test_garbled_line(self):
        lines = self.good_lines()
        lines[5] = "e_00_11_fJ = 1.2.3"
        with self.assertRaisesRegex(plot.PlotError, r"figures.txt:6: not a 'name = value' line: e_00_11_fJ"):
            plot.read_figures(self.write(lines))

    def test_missing_energy(self):
        lines = [line for line in self.good_lines() if not line.startswith("e_10_01_fJ")]
        with self.assertRaisesRegex(plot.PlotError, "figures.txt: no e_10_01_fJ$"):
            plot.read_figures(self.write(lines))

    def test_same_cell_twice(self):
        first = self.write(self.good_lines(), cell="sg13g2_xor2_1")
        second = self.write(self.good_lines(), cell="energy_sg13g2_xor2_1")
        with self.assertRaisesRegex(plot.PlotError, "sg13g2_xor2_1 at typ is also in"):
            plot.read_all([first, second])


if __name__ == "__main__":
    unittest.main()
