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


if __name__ == "__main__":
    unittest.main()
