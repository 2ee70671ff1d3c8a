import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import cts_model  # noqa: E402
import plot_trim_span  # noqa: E402
import trimsweep  # noqa: E402
from macro import SimulationError  # noqa: E402


class GridEdge(unittest.TestCase):
    def test_known_edge(self):
        for edge, step, expected in ((84.377, 0.05, 84.4), (84.377, 0.006, 84.378), (84.01, 0.05, 84.05),
                                     (84.999, 0.05, 85.0), (84.0001, 0.006, 84.006)):
            asked = []
            found = trimsweep.grid_edge(lambda temp: asked.append(temp) or temp >= edge, 84.0, 85.0, step)
            self.assertAlmostEqual(found, expected, places=6)
            self.assertLessEqual(len(asked), math.ceil(math.log2(1.0 / step)))

    def test_carry_step_is_not_zero(self):
        # two codes 0.01 C apart on the carry grid read apart, and in order
        lower = trimsweep.grid_edge(lambda temp: temp >= 84.300, 84.0, 85.0, 0.006)
        upper = trimsweep.grid_edge(lambda temp: temp >= 84.310, 84.0, 85.0, 0.006)
        self.assertGreater(upper - lower, 0.005)
        self.assertLess(upper - lower, 0.013)

    def test_no_range_fails(self):
        with self.assertRaises(ValueError):
            trimsweep.grid_edge(lambda temp: True, 85.0, 84.0, 0.05)
        with self.assertRaises(ValueError):
            trimsweep.grid_edge(lambda temp: True, 84.0, 85.0, 0.0)


class FirstHot(unittest.TestCase):
    def test_known(self):
        self.assertEqual(trimsweep.first_hot([70.0, 71.0, 72.0, 73.0], [False, False, True, True]), 72.0)
        self.assertIsNone(trimsweep.first_hot([70.0, 71.0], [False, False]))

    def test_two_edges_fail(self):
        with self.assertRaises(SimulationError):
            trimsweep.first_hot([70.0, 71.0, 72.0], [False, True, False])

    def test_short_reading_fails(self):
        with self.assertRaises(ValueError):
            trimsweep.first_hot([70.0, 71.0, 72.0], [False, True])


class FoldSide(unittest.TestCase):
    ALIVE, COLLAPSED = (0.45, 40e-9), (0.02, 0.1e-9)

    def test_bracketed(self):
        self.assertEqual(trimsweep.fold_side([self.COLLAPSED, self.ALIVE], [(0.02, 0.12e-9)]), 0)

    def test_alive_above(self):
        self.assertEqual(trimsweep.fold_side([self.COLLAPSED, self.ALIVE], [self.COLLAPSED, self.ALIVE]), 1)
        # a lone point above two that still carries the loop's current
        self.assertEqual(trimsweep.fold_side([self.COLLAPSED, self.ALIVE], [(0.4, 30e-9)]), 1)

    def test_collapsed_at_both(self):
        self.assertEqual(trimsweep.fold_side([self.COLLAPSED], [self.COLLAPSED]), -1)

    def test_loop_that_starts_by_itself(self):
        self.assertEqual(trimsweep.fold_side([self.ALIVE], [self.ALIVE]), 1)

    def test_collapsed_loop_split_near_zero(self):
        # stable points at 9 and 22 mV, both collapsed, as a DC sweep read them at ss_cold
        split = [(0.009, 1.2e-12), (0.022, 30e-12)]
        self.assertEqual(trimsweep.fold_side([self.COLLAPSED, self.ALIVE], split), 0)
        self.assertEqual(trimsweep.fold_side(split, [(0.015, 20e-12)]), -1)

    def test_no_stable_point_fails(self):
        with self.assertRaises(SimulationError):
            trimsweep.fold_side([], [self.COLLAPSED])


class Guess(unittest.TestCase):
    def test_straight_in_ln_k(self):
        logs = [math.log(cts_model.k_ratio(code)) for code in (0, 7, 15)]
        known = {0: 60.0, 15: 90.0}
        expected = 60.0 + 30.0 * (logs[1] - logs[0]) / (logs[2] - logs[0])
        self.assertAlmostEqual(trimsweep.guess(known, 7, 0.0), expected)
        self.assertAlmostEqual(trimsweep.guess({15: 90.0, 0: 60.0}, 7, 0.0), expected)

    def test_one_or_none_known(self):
        self.assertEqual(trimsweep.guess({}, 7, 65.0), 65.0)
        self.assertEqual(trimsweep.guess({0: 60.0}, 15, 65.0, 2.0), 90.0)
        self.assertEqual(trimsweep.guess({15: 90.0}, 0, 65.0, 2.0), 60.0)


class Interpolated(unittest.TestCase):
    GRID = np.array([0.1, 0.2, 0.3])

    def test_linear_in_code(self):
        read = {0: (self.GRID, np.full(3, 2.0e-12)), 7: (self.GRID, np.full(3, 2.7e-12))}
        _, cap = trimsweep.interpolated(read, 3)
        self.assertTrue(np.allclose(cap, 2.3e-12))
        _, cap = trimsweep.interpolated({7: read[7], 0: read[0]}, 3)
        self.assertTrue(np.allclose(cap, 2.3e-12))

    def test_one_side(self):
        read = {8: (self.GRID, np.full(3, 2.0e-12))}
        self.assertTrue(np.allclose(trimsweep.interpolated(read, 12)[1], 2.0e-12))

    def test_missing_or_unequal_fails(self):
        with self.assertRaises(SimulationError):
            trimsweep.interpolated({}, 3)
        with self.assertRaises(SimulationError):
            trimsweep.interpolated({0: (self.GRID, np.ones(3)), 7: (self.GRID + 0.01, np.ones(3))}, 3)


def figure_table(rows):
    return {name: (value, source) for name, value, source in rows}


class Figures(unittest.TestCase):
    def nominal(self):
        # steps of 2 C, 0.012 C at the carry and 2.9 C from code 11 to 12
        steps = [2.0] * 15
        steps[7], steps[11] = 0.012, 2.9
        edges = {code: 70.0 + sum(steps[:code]) for code in range(16)}
        grid = {code: float(math.ceil(edge)) for code, edge in edges.items()}
        folds = {code: edge - 20.0 for code, edge in edges.items()}
        return folds, edges, grid

    def test_nominal(self):
        folds, edges, grid = self.nominal()
        transistors = {0: 71.0, 7: 85.0, 8: 83.0, 15: 100.0}
        table = figure_table(trimsweep.figures(folds, edges, grid, transistors))
        self.assertEqual(table["low_code_c"], (71.0, "transistors, code 0"))
        self.assertEqual(table["high_code_c"], (100.0, "transistors, code 15"))
        self.assertEqual(table["code0_c"][0], 71.0)
        self.assertAlmostEqual(table["min_step_c"][0], 0.012)
        self.assertIn("codes 7 to 8", table["min_step_c"][1])
        self.assertAlmostEqual(table["max_step_c"][0], 2.9)
        self.assertIn("codes 11 to 12", table["max_step_c"][1])
        self.assertEqual(table["mid_code_c"], (edges[8], "model, code 8"))
        # model on the 1 C grid: 70, 84, 85, 99; transistors 71, 85, 83, 100
        self.assertEqual(table["model_error_c"][0], 2.0)
        self.assertIn("code 8", table["model_error_c"][1])
        self.assertEqual(table["model_error_code8_c"][0], -2.0)
        self.assertEqual(table["fold_code3_c"][0], folds[3])

    def test_worst_in_both_orders(self):
        folds, edges, grid = self.nominal()
        for first, second in ((110.0, 106.0), (106.0, 110.0)):
            edges[14], edges[15] = first, second
            grid[14], grid[15] = first, second
            table = figure_table(trimsweep.figures(folds, edges, grid, {}))
            self.assertEqual(table["high_code_c"][0], 110.0)
            self.assertEqual(table["low_code_c"][0], 70.0)
            self.assertEqual(table["high_code_c"][1], "model, code " + ("14" if first > second else "15"))
        # a reversed step is the least step, and counts by its size for the largest
        folds, edges, grid = self.nominal()
        edges[15] = edges[14] - 3.5
        table = figure_table(trimsweep.figures(folds, edges, grid, {}))
        self.assertAlmostEqual(table["min_step_c"][0], -3.5)
        self.assertAlmostEqual(table["max_step_c"][0], 3.5)
        for error in ((-3.0, 1.0), (1.0, -3.0)):
            transistors = {0: grid[0] + error[0], 15: grid[15] + error[1]}
            table = figure_table(trimsweep.figures(folds, edges, grid, transistors))
            self.assertEqual(table["model_error_c"][0], 3.0)

    def test_sample(self):
        edges = {0: 62.0, 7: 80.5, 8: 80.3, 15: 95.0}
        grid = {code: float(math.ceil(edge)) for code, edge in edges.items()}
        folds = {code: edge - 20.0 for code, edge in edges.items()}
        table = figure_table(trimsweep.figures(folds, edges, grid, {}))
        self.assertEqual(table["low_code_c"], (62.0, "model, code 0"))
        self.assertEqual(table["high_code_c"], (95.0, "model, code 15"))
        self.assertAlmostEqual(table["min_step_c"][0], -0.2)
        self.assertNotIn("model_error_c", table)
        self.assertEqual(table["code15_c"], (95.0, "model"))

    def test_missing_or_garbled_fails(self):
        folds, edges, grid = self.nominal()
        with self.assertRaises(SimulationError):
            trimsweep.figures({}, {}, {}, {})
        del folds[3]
        with self.assertRaises(SimulationError):
            trimsweep.figures(folds, edges, grid, {})
        folds, edges, grid = self.nominal()
        edges[5] = math.nan
        with self.assertRaises(SimulationError):
            trimsweep.figures(folds, edges, grid, {})
        folds, edges, grid = self.nominal()
        with self.assertRaises(SimulationError):
            trimsweep.figures(folds, edges, grid, {0: None})
        with self.assertRaises(SimulationError):
            trimsweep.figures(folds, {0: 70.0}, {0: 70.0}, {0: 70.0, 15: 100.0})


class Lines(unittest.TestCase):
    def test_known(self):
        self.assertEqual(trimsweep.lines([("low_code_c", 71.0, "transistors, code 0")]),
                         ["low_code_c = 71.000 transistors, code 0"])

    def test_unparsed_fails(self):
        for row in (("low code", 71.0, "model"), ("low_code_c", math.nan, "model"), ("low_code_c", None, "model"),
                    ("low_code_c", 71.0, ""), ("low_code_c", 71.0, "model = 72")):
            with self.assertRaises(SimulationError):
                trimsweep.lines([row])


class Ends(unittest.TestCase):
    def test_known(self):
        for text, expected in (("1", True), ("1.0", True), ("0", False), ("0.0", False), (None, False), ("", False)):
            self.assertIs(trimsweep.ends_only(text), expected)

    def test_garbled_fails(self):
        for text in ("2", "-1", "yes", "0.5"):
            with self.assertRaises(SimulationError):
                trimsweep.ends_only(text)


class PlotLog(unittest.TestCase):
    def read(self, text, sample):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "command.log"
            log.write_text(text)
            return plot_trim_span.read_sweep(log, sample)

    def sample_log(self):
        rows = [(f"fold_code{code}_c", 50.0 + code, "DC fold, model") for code in trimsweep.CHECKED]
        rows += [(f"model_code{code}_c", 80.0 + code, "model") for code in trimsweep.CHECKED]
        return "\n".join(trimsweep.lines(rows) + ["runs = 20"]) + "\n"

    def test_reads_the_bench_lines(self):
        found = self.read(self.sample_log(), sample=True)
        self.assertEqual(found["model"], {0: 80.0, 7: 87.0, 8: 88.0, 15: 95.0})
        self.assertEqual(found["fold"][15], 65.0)
        self.assertEqual(found["transistor"], {})

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            self.read(self.sample_log(), sample=False)
        with self.assertRaises(ValueError):
            self.read(self.sample_log().replace("model_code7_c = 87.000", "model_code7_c = failed"), sample=True)
        with self.assertRaises(ValueError):
            self.read(self.sample_log().replace("model_code8_c", "model_codes8_c"), sample=True)


if __name__ == "__main__":
    unittest.main()
