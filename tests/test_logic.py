import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import logic  # noqa: E402
import logic_chips as cases  # noqa: E402


class Trips(unittest.TestCase):
    def test_known_chip(self):
        self.assertEqual(logic.checked_trips("c", ["1", 2, 3.5] + [4] * 13)[:3], [1.0, 2.0, 3.5])

    def test_garbled_fails(self):
        for trips in (["x"] * 16, [80.0] * 15, [80.0] * 17, [float("nan")] + [80.0] * 15, None):
            with self.assertRaises(logic.BenchError, msg=repr(trips)):
                logic.checked_trips("c", trips)

    def test_hot_word(self):
        # a trip of exactly the temperature reads hot
        self.assertEqual(logic.hot_word(cases.linear(76.0, 1.0), 85.0), 0x03ff)
        self.assertEqual(logic.hot_word(cases.linear(50.0, 2.0), 85.0), 0xffff)
        self.assertEqual(logic.hot_word(cases.linear(86.0, 2.0), 85.0), 0x0000)


class Rules(unittest.TestCase):
    def test_typed_cases(self):
        expected = {"carry_reversed_split": (8, 8, False), "carry_reversed_both_hot": (8, 8, False),
                    "trip_at_85_code_9": (9, 9, True), "trip_at_85_code_15": (15, 15, True),
                    "trip_at_85_code_0": (0, 0, True), "every_code_hot": (15, 15, True),
                    "no_code_hot": (0, 0, True), "hot_at_75": (15, 15, True), "search_miss": (7, 11, False)}
        self.assertEqual(set(expected), set(cases.CASES))
        for name, trips in cases.CASES.items():
            chip = logic.Chip(name, trips)
            self.assertEqual((chip.search, chip.exhaustive, chip.positive), expected[name], name)

    def test_search_miss_both_orders(self):
        self.assertTrue(logic.search_miss(7, 11))
        self.assertTrue(logic.search_miss(11, 7))
        self.assertFalse(logic.search_miss(8, 9))
        self.assertFalse(logic.search_miss(9, 8))
        self.assertFalse(logic.search_miss(5, 5))

    def test_code_against_rules(self):
        plain = logic.Chip("plain", cases.CASES["trip_at_85_code_9"])
        self.assertFalse(logic.code_fails(9, plain))
        self.assertTrue(logic.code_fails(8, plain))
        self.assertTrue(logic.code_fails(10, plain))
        self.assertTrue(logic.code_fails(None, plain))
        # a reversed step: the search rule holds, the full sweep does not
        miss = logic.Chip("miss", cases.CASES["search_miss"])
        self.assertFalse(logic.code_fails(7, miss))
        self.assertTrue(logic.code_fails(11, miss))
        self.assertTrue(logic.code_fails(6, miss))

    def test_offered_codes_differ(self):
        for name, trips in cases.CASES.items():
            chip = logic.Chip(name, trips)
            for index in range(40):
                words = chip.line(index).split("//")[0].split()
                self.assertEqual(len(words), 4)
                self.assertNotEqual(int(words[2], 16), chip.search)
                self.assertNotEqual(int(words[3], 16), chip.search)

    def test_drawn_law_reaches_both_ends(self):
        chips = logic.all_chips()
        self.assertTrue(any(chip.all_hot for chip in chips[:logic.DRAWN]))
        self.assertTrue(any(chip.none_hot for chip in chips[:logic.DRAWN]))


class Output(unittest.TestCase):
    def test_figures(self):
        text = "FAIL chip 3 at 5 ns: x\nchips_run = 9\ntb_failures = 2\ntb_failures = 3\n"
        self.assertEqual(logic.parse_figures(text, ["chips_run", "tb_failures"]), {"chips_run": 9, "tb_failures": 3})

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_figures("chips_run = 9\n", ["chips_run", "tb_failures"])
        with self.assertRaises(logic.BenchError):
            logic.parse_figures("chips_run = 9\ntb_failures = x\n", ["chips_run", "tb_failures"])

    def test_results(self):
        text = "result 0 1 15\nresult 0 2 15\nresult 1 1 7\n"
        self.assertEqual(logic.parse_results(text, 2), {(0, 1): 15, (0, 2): 15, (1, 1): 7})

    def test_garbled_result_fails(self):
        for line in ("result 0 1 x", "result 0 1", "result 2 1 3", "result 0 4 3", "result 0 1 16",
                     "result 0 1 3\nresult 0 1 3"):
            with self.assertRaises(logic.BenchError, msg=line):
                logic.parse_results(line + "\n", 2)


if __name__ == "__main__":
    unittest.main()
