import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import gen_core  # noqa: E402
import readout_copy_cases as cases  # noqa: E402


class SpiceNumber(unittest.TestCase):
    def test_scales(self):
        for text, value in (("1u", 1e-6), ("0.5u", 0.5e-6), ("4e-6", 4e-6), ("4um", 4e-6), ("1.0U", 1e-6),
                            ("2meg", 2e6), ("3m", 3e-3), (".15u", 0.15e-6), ("10", 10.0)):
            self.assertAlmostEqual(gen_core.spice_number(text), value, delta=value * 1e-12, msg=text)

    def test_not_a_number(self):
        for text in ("{wcopy}", "u1", "", "1u2"):
            self.assertIsNone(gen_core.spice_number(text), text)


class LoopCopies(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def faults(self, name, **sizes):
        # the cases are typed against a mirror leg of 1u/4u, whatever the generator's default
        sizes = {"MIRROR_WIDTH": "1u", "MIRROR_LENGTH": "4u", "MIRROR_SERIES": 1, **sizes}
        with mock.patch.multiple(gen_core, **sizes):
            core = gen_core.netlist()
        return gen_core.copy_faults(cases.write_case(name, self.folder.name), core)

    def test_matching_pair_passes(self):
        self.assertEqual(self.faults("matching"), [])
        self.assertEqual(self.faults("matching_spelt"), [])

    def test_committed_pair_passes(self):
        self.assertEqual(gen_core.copy_faults(gen_core.OUTPUT, gen_core.netlist()), [])

    def test_other_width_fails(self):
        for name, width in (("wide", "w=2u"), ("narrow", "w=0.5u")):
            found = self.faults(name)
            self.assertEqual(len(found), 1, name)
            self.assertIn(f"copy xmcp4 is sg13_lv_pmos {width} l=4u, but one M2 leg of the core is sg13_lv_pmos w=1u l=4u", found[0])

    def test_other_length_fails(self):
        for name, length in (("long", "l=8u"), ("short", "l=2u")):
            found = self.faults(name)
            self.assertEqual(len(found), 1, name)
            self.assertIn(f"copy xmcp4 is sg13_lv_pmos w=1u {length}", found[0])

    def test_other_device_or_multiplier_fails(self):
        self.assertIn("copy xmcp4 is sg13_lv_nmos", self.faults("nmos")[0])
        self.assertIn("m=2", self.faults("multiplied")[0])
        self.assertIn("w={wcopy}", self.faults("expression")[0])

    def test_gate_elsewhere_fails(self):
        found = self.faults("gate_on_vb")
        self.assertEqual(len(found), 1)
        self.assertIn("gate, source and bulk on vb, vdda, vdda, but an M2 leg on vp, vdda, vdda", found[0])

    def test_resized_mirror_fails(self):
        for sizes, leg in (({"MIRROR_LENGTH": "8u"}, "w=1u l=8u"), ({"MIRROR_LENGTH": "2u"}, "w=1u l=2u"),
                           ({"MIRROR_WIDTH": "2u"}, "w=2u l=4u"), ({"MIRROR_WIDTH": "0.5u"}, "w=0.5u l=4u")):
            found = self.faults("matching", **sizes)
            self.assertEqual(len(found), 5, sizes)
            self.assertTrue(all(f"one M2 leg of the core is sg13_lv_pmos {leg}" in fault for fault in found), found)
        self.assertEqual(self.faults("matching", MIRROR_LEGS=4), [])

    def test_series_count(self):
        self.assertEqual(self.faults("stacked", MIRROR_SERIES=2), [])
        found = self.faults("stacked")
        self.assertEqual(len(found), 5)
        self.assertIn("copy xmcp0 is 2 x sg13_lv_pmos w=1u l=4u, but one M2 leg of the core is sg13_lv_pmos w=1u l=4u", found[0])
        found = self.faults("matching", MIRROR_SERIES=2)
        self.assertEqual(len(found), 5)
        self.assertIn("one M2 leg of the core is 2 x sg13_lv_pmos w=1u l=4u", found[0])
        self.assertIn("xmcp0a and xmcp0b are not in series", self.faults("broken_stack", MIRROR_SERIES=2)[0])

    def test_missing_output_fails(self):
        found = gen_core.copy_faults(Path(self.folder.name) / "absent.spice", gen_core.netlist())
        self.assertEqual(len(found), 1)
        self.assertIn("cannot read it", found[0])

    def test_garbled_output_fails(self):
        for name, words in (("no_copies", "no loop copy (xmcp)"), ("no_subckt", "0 subcircuits cts_output"),
                            ("unclosed", "no .ends after .subckt cts_output"), ("truncated", "copy xmcp4: xmcp4 has 1 nodes, 4 expected")):
            found = self.faults(name)
            self.assertEqual(len(found), 1, name)
            self.assertIn(words, found[0], name)


class CheckCommand(unittest.TestCase):
    def check(self, *settings):
        return subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_core.py"), *settings, "--check"],
                              capture_output=True, text=True)

    def test_committed_tree_passes(self):
        done = self.check()
        self.assertEqual(done.returncode, 0, done.stderr)

    def test_longer_mirror_fails_on_the_copies(self):
        done = self.check("MIRROR_LENGTH=32u")
        self.assertEqual(done.returncode, 1)
        self.assertIn("cts_output.spice: copy xmcp0 is sg13_lv_pmos w=1u l=16u, but one M2 leg of the core is sg13_lv_pmos w=1u l=32u",
                      done.stderr)

    def test_shorter_mirror_fails_on_the_copies(self):
        done = self.check("MIRROR_LENGTH=4u")
        self.assertEqual(done.returncode, 1)
        self.assertIn("cts_output.spice: copy xmcp2 is sg13_lv_pmos w=1u l=16u, but one M2 leg of the core is sg13_lv_pmos w=1u l=4u",
                      done.stderr)


if __name__ == "__main__":
    unittest.main()
