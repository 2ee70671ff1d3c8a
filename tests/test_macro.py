import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import macro  # noqa: E402


class ParseValues(unittest.TestCase):
    def test_known_lines(self):
        text = "trip_c              =  8.400000e+01\nnoise\ncode = 5\n"
        self.assertEqual(macro.parse_values(text, ["trip_c", "code"]), {"trip_c": 84.0, "code": 5.0})

    def test_last_value_wins(self):
        self.assertEqual(macro.parse_values("x = 1\nx = 2\n", ["x"])["x"], 2.0)

    def test_missing_name_fails(self):
        with self.assertRaises(macro.SimulationError):
            macro.parse_values("trip_c = 84\n", ["trip_c", "hold_top_c"])

    def test_garbled_value_fails(self):
        with self.assertRaises(macro.SimulationError):
            macro.parse_values("trip_c = failed\n", ["trip_c"])


class CodeLevels(unittest.TestCase):
    def test_bit_order(self):
        self.assertEqual(macro.code_from_levels([1.2, 0.0, 0.0, 0.0], 1.2), 1)
        self.assertEqual(macro.code_from_levels([0.0, 0.0, 0.0, 1.2], 1.2), 8)
        self.assertEqual(macro.code_from_levels([1.2, 0.0, 1.2, 1.2], 1.2), 13)

    def test_middle_level_fails(self):
        with self.assertRaises(macro.SimulationError):
            macro.code_from_levels([0.6, 0.0, 0.0, 0.0], 1.2)

    def test_bits_round_trip(self):
        for code in range(16):
            self.assertEqual(macro.code_from_levels([1.2 * bit for bit in macro.code_bits(code)], 1.2), code)
        with self.assertRaises(ValueError):
            macro.code_bits(16)


class Bisection(unittest.TestCase):
    def test_known_trip(self):
        for trip in (71, 84, 85, 86, 99, 100):
            asked = []
            found = macro.trip_by_bisection(lambda temp: asked.append(temp) or temp >= trip, 70, 100)
            self.assertEqual(found, trip)
            self.assertLessEqual(len(asked), 5)

    def test_edges_fall_outside_the_row(self):
        self.assertEqual(macro.trip_by_bisection(lambda temp: True, 70, 100), 71)
        self.assertEqual(macro.trip_by_bisection(lambda temp: False, 70, 100), 100)


class TripNear(unittest.TestCase):
    def test_same_answer_as_bisection(self):
        for trip in range(71, 101):
            for guess in (60, 71, 80, 84, 85, 86, 90, 100, 110):
                found = macro.trip_near(lambda temp: temp >= trip, guess, 70, 100)
                self.assertEqual(found, trip, (trip, guess))

    def test_edges_fall_outside_the_row(self):
        for guess in (70, 85, 100):
            self.assertEqual(macro.trip_near(lambda temp: True, guess, 70, 100), 71)
            self.assertEqual(macro.trip_near(lambda temp: False, guess, 70, 100), 100)

    def test_good_guess_costs_two_runs(self):
        for guess in (84, 85):
            asked = []
            macro.trip_near(lambda temp: asked.append(temp) or temp >= 85, guess, 70, 100)
            self.assertEqual(sorted(asked), [84, 85])

    def test_no_temperature_twice(self):
        asked = []
        macro.trip_near(lambda temp: asked.append(temp) or temp >= 77, 95, 70, 100)
        self.assertEqual(len(asked), len(set(asked)))


class TripInRange(unittest.TestCase):
    def test_trip_inside(self):
        for trip in (51, 72, 85, 110):
            self.assertEqual(macro.trip_in_range(lambda temp: temp >= trip, 85, 50, 110), trip)

    def test_hot_at_the_bottom_fails(self):
        with self.assertRaises(macro.SimulationError):
            macro.trip_in_range(lambda temp: True, 85, 50, 110)
        with self.assertRaises(macro.SimulationError):
            macro.trip_in_range(lambda temp: temp >= 50, 60, 50, 110)

    def test_cool_at_the_top_fails(self):
        with self.assertRaises(macro.SimulationError):
            macro.trip_in_range(lambda temp: False, 85, 50, 110)
        with self.assertRaises(macro.SimulationError):
            macro.trip_in_range(lambda temp: temp >= 111, 100, 50, 110)

    def test_no_temperature_twice(self):
        asked = []
        macro.trip_in_range(lambda temp: asked.append(temp) or temp >= 51, 85, 50, 110)
        self.assertEqual(len(asked), len(set(asked)))


class TrimRule(unittest.TestCase):
    def test_highest_hot_code(self):
        hot = [code <= 6 for code in range(16)]
        self.assertEqual(macro.exhaustive_code(hot), 6)

    def test_either_order(self):
        self.assertEqual(macro.exhaustive_code([True] * 3 + [False] * 13), 2)
        self.assertEqual(macro.exhaustive_code([False] * 13 + [True] * 3), 15)

    def test_ends(self):
        self.assertEqual(macro.exhaustive_code([False] * 16), 0)
        self.assertEqual(macro.exhaustive_code([True] * 16), 15)


class FoldOffset(unittest.TestCase):
    def test_known_offset(self):
        self.assertAlmostEqual(macro.fold_offset(86, 84.7), 1.3)
        self.assertAlmostEqual(macro.fold_offset(84, 84.7), -0.7)

    def test_order_matters(self):
        self.assertNotAlmostEqual(macro.fold_offset(86, 84), macro.fold_offset(84, 86))

    def test_missing_fails(self):
        for trip, fold in ((None, 80.0), (86, None), (86, float("nan"))):
            with self.assertRaises(macro.SimulationError):
                macro.fold_offset(trip, fold)


class BelowFold(unittest.TestCase):
    def test_known_temperatures(self):
        self.assertEqual(macro.below_fold(84.7), 83)
        self.assertEqual(macro.below_fold(84.05), 83)
        self.assertEqual(macro.below_fold(85.0), 84)

    def test_at_least_one_degree_and_less_than_two(self):
        for tenth in range(700, 900):
            fold = tenth / 10
            self.assertGreaterEqual(fold - macro.below_fold(fold), 1)
            self.assertLess(fold - macro.below_fold(fold), 2)

    def test_missing_fails(self):
        with self.assertRaises(macro.SimulationError):
            macro.below_fold(None)


class BisectionTrials(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(macro.bisection_trials(30.0, 130.0, 0.1), 10)
        self.assertEqual(macro.bisection_trials(40.0, 120.0, 0.3125), 8)
        self.assertLessEqual(100 / 2 ** macro.bisection_trials(30.0, 130.0, 0.1), 0.1)

    def test_empty_range_fails(self):
        with self.assertRaises(ValueError):
            macro.bisection_trials(130.0, 30.0, 0.1)
        with self.assertRaises(ValueError):
            macro.bisection_trials(30.0, 130.0, 0)


class ReadoutRatios(unittest.TestCase):
    def test_known_ratios(self):
        fold, collapse = macro.readout_ratios(60e-9, 20e-9, [(4e-9, 20e-9)])
        self.assertAlmostEqual(fold, 3.0)
        self.assertAlmostEqual(collapse, 5.0)

    def test_least_collapse_margin_in_both_orders(self):
        for points in ([(10e-9, 30e-9), (5e-9, 40e-9)], [(5e-9, 40e-9), (10e-9, 30e-9)]):
            fold, collapse = macro.readout_ratios(40e-9, 20e-9, points)
            self.assertAlmostEqual(fold, 2.0)
            self.assertAlmostEqual(collapse, 3.0)

    def test_swapped_currents_read_below_one(self):
        fold, collapse = macro.readout_ratios(20e-9, 40e-9, [(30e-9, 10e-9)])
        self.assertAlmostEqual(fold, 0.5)
        self.assertAlmostEqual(collapse, 1 / 3)

    def test_missing_or_signed_fails(self):
        for values in ((None, 1e-9, [(1e-9, 1e-9)]), (1e-9, -1e-9, [(1e-9, 1e-9)]), (1e-9, 1e-9, [(0.0, 1e-9)]),
                       (1e-9, 1e-9, [(1e-9, 1e-9), (1e-9, float("nan"))]), (1e-9, 1e-9, [])):
            with self.assertRaises(macro.SimulationError):
                macro.readout_ratios(*values)


class PhaseCharges(unittest.TestCase):
    def test_known_settle(self):
        self.assertAlmostEqual(macro.phase_charges(40e-12, 3e-12, 7e-12), 30e-12)

    def test_phases_larger_than_period_fail(self):
        with self.assertRaises(macro.SimulationError):
            macro.phase_charges(10e-12, 3e-12, 8e-12)

    def test_sign_or_missing_fails(self):
        for values in ((-40e-12, 3e-12, 7e-12), (40e-12, -3e-12, 7e-12), (40e-12, 3e-12, None)):
            with self.assertRaises(macro.SimulationError):
                macro.phase_charges(*values)


class SplitTop(unittest.TestCase):
    TOP = (".subckt cts_top VDDA VDD VSS CLK HOTR\n* leaves\nxbias VDDA VSS PBIAS cts_bias\n"
           "xoutput VDDA VDD VSS PBIAS VP VCMP VHOLD HOTR cts_output\n.ends cts_top\n")

    def test_each_block_on_its_ammeter(self):
        text, blocks = macro.split_top(self.TOP)
        self.assertEqual(blocks, ["bias", "output"])
        self.assertIn("vdda_bias VDDA vdda_bias_in 0", text)
        self.assertIn("xbias vdda_bias_in VSS PBIAS cts_bias", text)
        self.assertIn("xoutput vdda_output_in VDD VSS PBIAS VP VCMP VHOLD HOTR cts_output", text)
        self.assertTrue(text.startswith(".subckt cts_top VDDA VDD VSS CLK HOTR"))

    def test_the_committed_top_splits(self):
        text = (Path(__file__).resolve().parent.parent / "cells" / "cts_top.spice").read_text()
        self.assertEqual(sorted(macro.split_top(text)[1]), ["bias", "core", "output", "sample"])

    def test_block_off_vdda_fails(self):
        with self.assertRaises(macro.SimulationError):
            macro.split_top(self.TOP.replace("xbias VDDA", "xbias VDD"))
        with self.assertRaises(macro.SimulationError):
            macro.split_top("xbias VDDA VSS PBIAS cts_bias\n")


if __name__ == "__main__":
    unittest.main()
