import contextlib
import io
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import layout_rule_cases as cases  # noqa: E402
import layout_rules  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class Measured:
    def __init__(self, status, text):
        self.status = status
        self.figures = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m}
        self.details = [line for line in text.splitlines() if not FIGURE.match(line)]


class LayoutCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_on(self, path, top=cases.TOP):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = layout_rules.main([str(path), top])
        return Measured(status, out.getvalue() + err.getvalue())

    def measure(self, name):
        return self.run_on(cases.write_case(name, self.folder.name))


class TieDistance(LayoutCase):
    def assert_lub(self, name, violations, worst):
        found = self.measure(name)
        self.assertEqual(found.figures["lub_violations"], violations, name)
        self.assertAlmostEqual(found.figures["lub_worst_um"], worst, delta=0.002, msg=name)
        self.assertEqual(found.status, 1 if violations else 0, name)
        self.assertEqual(len([line for line in found.details if line.startswith("LU.b")]), violations)
        return found

    def test_clean(self):
        found = self.assert_lub("lub_clean", 0, 10.0)
        self.assertEqual(found.figures["lub_ties"], 1)
        self.assertEqual(found.figures["lub_nplus_areas"], 1)

    def test_one_violation_in_place(self):
        found = self.assert_lub("lub_one", 1, 30.0)
        self.assertIn("N+ from (20.00", found.details[0])
        self.assertIn("to (30.000, 1.500) um lies 30.000 um", found.details[0])

    def test_tie_at_19_and_21(self):
        self.assert_lub("lub_19", 0, 19.0)
        self.assert_lub("lub_21", 1, 21.0)

    def test_either_side_of_the_limit(self):
        self.assert_lub("lub_under", 0, 19.99)
        self.assert_lub("lub_over", 1, 20.01)

    def test_distance_is_euclidean(self):
        self.assert_lub("lub_diagonal_under", 0, 19.86)
        self.assert_lub("lub_diagonal_over", 1, 20.14)

    def test_farthest_point_between_ties(self):
        self.assert_lub("lub_between", 0, 18.0)

    def test_worst_area_in_either_order(self):
        for name in ("lub_worst_right", "lub_worst_left"):
            found = self.assert_lub(name, 2, 30.0)
            self.assertEqual(sorted(float(line.split(" lies ")[1].split()[0]) for line in found.details),
                             [25.0, 30.0])

    def test_nearest_tie_in_either_order(self):
        self.assert_lub("lub_near_left", 0, 13.0)
        self.assert_lub("lub_near_right", 0, 13.0)

    def test_tie_needs_contact_and_metal(self):
        self.assert_lub("lub_no_contact", 1, 26.0)
        self.assert_lub("lub_no_metal", 1, 26.0)

    def test_no_tie_at_all(self):
        found = self.measure("lub_no_tie")
        self.assertEqual(found.figures["lub_ties"], 0)
        self.assertEqual(found.figures["lub_worst_um"], float("inf"))
        self.assertEqual(found.status, 1)

    def test_wells_and_blocks(self):
        found = self.assert_lub("lub_wells", 1, 23.0)
        self.assertEqual(found.figures["lub_nplus_areas"], 2)
        self.assertEqual(found.figures["lub_ties"], 1)

    def test_no_nplus_prints_no_worst(self):
        found = self.measure("wide_clean")
        self.assertEqual(found.figures["lub_nplus_areas"], 0)
        self.assertNotIn("lub_worst_um", found.figures)


class WideSpace(LayoutCase):
    def assert_wide(self, name, violations):
        found = self.measure(name)
        self.assertEqual(found.figures["wide_space_violations"], violations, name)
        self.assertEqual(found.status, 1 if violations else 0, name)
        return found

    def test_clean(self):
        self.assert_wide("wide_clean", 0)

    def test_one_violation_in_place(self):
        found = self.assert_wide("wide_one", 1)
        self.assertEqual(found.details, [
            "M2.e: Metal2 space 0.230 um over 2.000 um at (2.000, 0.615) um beside a line wider "
            "than 0.39 um, limit 0.24 um"])

    def test_two_wide_lines_are_one_violation(self):
        self.assert_wide("wide_both", 1)

    def test_either_side_of_each_metal2_limit(self):
        self.assert_wide("wide_width_over", 1)
        self.assert_wide("wide_width_under", 0)
        self.assert_wide("wide_run_over", 1)
        self.assert_wide("wide_run_under", 0)
        self.assert_wide("wide_space_under", 1)

    def test_metal1_limits(self):
        found = self.assert_wide("metal1_one", 1)
        self.assertTrue(found.details[0].startswith("M1.e: Metal1 space 0.210 um"))
        self.assert_wide("metal1_width_under", 0)
        self.assert_wide("metal1_space_at", 0)
        self.assert_wide("metal1_run_under", 0)

    def test_metal1_and_metal2_limits_not_swapped(self):
        self.assert_wide("metal1_between", 0)
        self.assert_wide("metal2_between", 0)

    def test_upper_metals(self):
        for number in (3, 4, 5):
            found = self.assert_wide(f"metal{number}_one", 1)
            self.assertTrue(found.details[0].startswith(f"M{number}.e: Metal{number} space 0.230 um"))

    def test_broad_lines(self):
        found = self.assert_wide("broad_one", 1)
        self.assertTrue(found.details[0].startswith("M2.f: Metal2 space 0.550 um over 11.000 um"))
        found = self.assert_wide("broad_metal1", 1)
        self.assertTrue(found.details[0].startswith("M1.f: Metal1"))
        self.assert_wide("broad_space_at", 0)
        self.assert_wide("broad_width_under", 0)
        self.assert_wide("broad_run_under", 0)

    def test_topmetal2(self):
        found = self.assert_wide("top_one", 1)
        self.assertIn("TM2.bR: TopMetal2 space 4.900 um over 51.000 um at (26.500, 7.950) um",
                      found.details[0])
        self.assert_wide("top_space_at", 0)
        self.assert_wide("top_width_under", 0)
        self.assert_wide("top_run_under", 0)
        self.assert_wide("top_inductor", 0)

    def test_notch_in_one_shape(self):
        found = self.assert_wide("notch_one", 1)
        self.assertIn("at (0.615, 2.000) um", found.details[0])
        self.assert_wide("notch_clean", 0)

    def test_run_counts_only_beside_the_wide_part(self):
        self.assert_wide("neck_clean", 0)


class BadInput(LayoutCase):
    def assert_fails(self, path, top=cases.TOP):
        found = self.run_on(path, top)
        self.assertEqual(found.status, 2)
        self.assertEqual(found.figures, {})

    def test_missing_file(self):
        self.assert_fails(Path(self.folder.name) / "absent.gds")

    def test_garbled_file(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_text("not a layout\n")
        self.assert_fails(path)

    def test_truncated_file(self):
        whole = cases.write_case("wide_one", self.folder.name).read_bytes()
        path = Path(self.folder.name) / "truncated.gds"
        path.write_bytes(whole[: len(whole) // 2])
        self.assert_fails(path)

    def test_missing_top_cell(self):
        self.assert_fails(cases.write_case("wide_one", self.folder.name), "cts_core")

    def test_nothing_on_the_measured_layers(self):
        self.assert_fails(cases.write_case("empty", self.folder.name))

    def test_command_line_status(self):
        script = str(ROOT / "scripts" / "layout_rules.py")
        clean = cases.write_case("wide_clean", self.folder.name)
        self.assertEqual(subprocess.run([sys.executable, script, str(clean), cases.TOP],
                                        capture_output=True).returncode, 0)
        missing = subprocess.run([sys.executable, script, str(clean) + ".absent", cases.TOP],
                                 capture_output=True, text=True)
        self.assertEqual(missing.returncode, 2)
        self.assertEqual(missing.stdout, "")


if __name__ == "__main__":
    unittest.main()
