# ==============================================================================
#  couplings_test.py    Edits and failures of couplings.py
# ==============================================================================

import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))

sys.path.insert(0, HERE)

import couplings

NETLIST = """\
* gate, extracted by Magic
.subckt gate A A_N Y Y_N VDD VSS
X0 sen A d0_0 VSS sg13_hv_nmos w=1u l=0.45u
X1 sen_n A_N d0_0 VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A sen 4e-16
Cw1 A_N sen_n 2e-16
Cw2 A A_N 1e-16
Cw3 A VDD 3e-16
Cw4 Y sen 5e-16
Cw5 Y sen 1e-16
Cw6 Y_N sen_n 2e-16
Cw7 A d0_0 6e-17
Cw8 sen VSS 7e-16
.ends gate
"""


def capacitors(path):
    found = {}
    with open(path, encoding="utf-8") as handle:
        for text in handle:
            fields = text.split()
            if fields and fields[0].startswith("C"):
                key = tuple(sorted(fields[1:3]))
                found[key] = found.get(key, 0.0) + float(fields[3])
    return found


class CouplingsTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.netlist = self.write("gate.spice", NETLIST)
        self.output = os.path.join(self.folder.name, "edited.spice")

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def run_tool(self, *argv):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = couplings.main(list(argv))
        return status, out.getvalue(), err.getvalue()

    def edit(self, *argv):
        status, _, err = self.run_tool(self.netlist, "-o", self.output, *argv)
        self.assertEqual(status, 0, err)
        return capacitors(self.output)

    # --------------------------------------------------------------------------
    #  Edits
    # --------------------------------------------------------------------------

    def test_remove_between_drops_only_the_crossing_capacitors(self):
        found = self.edit("--remove-between", "A,A_N", "sen,sen_n,d*_*")
        self.assertNotIn(("A", "sen"), found)
        self.assertNotIn(("A_N", "sen_n"), found)
        self.assertNotIn(("A", "d0_0"), found)
        self.assertIn(("A", "A_N"), found)
        self.assertIn(("A", "VDD"), found)
        self.assertIn(("Y", "sen"), found)

    def test_a_group_drops_the_nets_marked_with_a_bang(self):
        found = self.edit("--remove-between", "sen", "*,!A,!A_N")
        self.assertIn(("A", "sen"), found)
        self.assertNotIn(("Y", "sen"), found)
        self.assertNotIn(("VSS", "sen"), found)
        self.assertIn(("Y_N", "sen_n"), found)

    def test_remove_net_drops_every_capacitor_on_the_net(self):
        found = self.edit("--remove-net", "A")
        self.assertEqual(sorted(found), [("A_N", "sen_n"), ("VSS", "sen"), ("Y", "sen"), ("Y_N", "sen_n")])

    def test_equalise_pairs_gives_mirrored_couplings_their_mean(self):
        found = self.edit("--equalise-pairs")
        self.assertAlmostEqual(found[("A", "sen")], 3e-16)
        self.assertAlmostEqual(found[("A_N", "sen_n")], 3e-16)
        self.assertAlmostEqual(found[("Y", "sen")], 4e-16)
        self.assertAlmostEqual(found[("Y_N", "sen_n")], 4e-16)
        self.assertAlmostEqual(found[("A", "VDD")], 1.5e-16)
        self.assertAlmostEqual(found[("A_N", "VDD")], 1.5e-16)
        self.assertAlmostEqual(found[("A", "d0_0")], 3e-17)
        self.assertAlmostEqual(found[("A_N", "d0_0")], 3e-17)
        self.assertAlmostEqual(found[("A", "A_N")], 1e-16)
        self.assertAlmostEqual(found[("VSS", "sen_n")], 3.5e-16)

    def test_the_copy_keeps_the_devices_and_names_the_edit(self):
        self.edit("--remove-net", "Y")
        with open(self.output, encoding="utf-8") as handle:
            text = handle.read()
        self.assertTrue(text.startswith("* gate.spice edited by couplings.py --remove-net Y (2 capacitors), coupling"))
        self.assertIn("X1 sen_n A_N d0_0 VSS sg13_hv_nmos w=1u l=0.45u\n", text)
        self.assertTrue(text.endswith(".ends gate\n"))

    def test_balance_prints_the_coupling_of_each_rail_to_the_precharged_nets(self):
        status, out, err = self.run_tool(self.netlist, "--balance", "--inputs", "A,A_N", "--precharged", "sen,sen_n,d*_*")
        self.assertEqual(status, 0, err)
        self.assertEqual(out.splitlines()[1].split(), ["A", "A_N", "0.4600", "0.2000", "0.2600"])

    # --------------------------------------------------------------------------
    #  Failures
    # --------------------------------------------------------------------------

    def test_a_garbled_capacitor_line_names_file_and_line(self):
        path = self.write("garbled.spice", NETLIST.replace("Cw3 A VDD 3e-16", "Cw3 A VDD"))
        status, _, err = self.run_tool(path, "-o", self.output, "--remove-net", "A")
        self.assertEqual(status, 1)
        self.assertIn(f"{path}:8: capacitor line has 3 fields", err)
        self.assertFalse(os.path.exists(self.output))

    def test_an_unreadable_value_names_file_and_line(self):
        path = self.write("garbled.spice", NETLIST.replace("Cw4 Y sen 5e-16", "Cw4 Y sen 5x-16"))
        status, _, err = self.run_tool(path, "-o", self.output, "--equalise-pairs")
        self.assertEqual(status, 1)
        self.assertIn(f"{path}:9: capacitor Cw4 has an unreadable value 5x-16", err)

    def test_a_missing_file_is_named(self):
        path = os.path.join(self.folder.name, "absent.spice")
        status, _, err = self.run_tool(path, "-o", self.output, "--remove-net", "A")
        self.assertEqual(status, 1)
        self.assertIn(f"couplings.py: {path}: can't read the netlist", err)

    def test_an_unknown_net_is_named(self):
        status, _, err = self.run_tool(self.netlist, "-o", self.output, "--remove-between", "A,B", "sen")
        self.assertEqual(status, 1)
        self.assertIn(f"{self.netlist}: no net B (group 'A,B')", err)
        self.assertFalse(os.path.exists(self.output))

    def test_the_input_is_never_overwritten(self):
        status, _, err = self.run_tool(self.netlist, "-o", self.netlist, "--remove-net", "A")
        self.assertEqual(status, 1)
        self.assertIn("is the input netlist", err)
        with open(self.netlist, encoding="utf-8") as handle:
            self.assertEqual(handle.read(), NETLIST)
        self.assertEqual(os.listdir(self.folder.name), ["gate.spice"])


if __name__ == "__main__":
    unittest.main()
