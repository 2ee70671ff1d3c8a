import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import cts_model  # noqa: E402
import model as model_bench  # noqa: E402

VB = np.arange(0.0, 0.8001, 0.005)


def three_points(volts):
    """Net current with the collapsed state at 0.1 V, B at 0.3 V and A at 0.5 V, in nA."""
    return -(volts - 0.1) * (volts - 0.3) * (volts - 0.5) * 1e-6


def loop_current(volts):
    return 1e-9 * np.exp(volts / 0.1)


def curves_from(nets, temps):
    i1 = np.array([loop_current(VB) for _ in temps])
    i2 = i1 + np.array(nets)
    vp = np.array([1.0 - 0.2 * VB for _ in temps])
    return cts_model.Curves(temps, VB, i1, i2, vp)


def folding(temp):
    """A and B at 0.4 V +- sqrt(a), merging at 60 C; a collapsed state at 0.1 V at every temperature."""
    spread = 0.01 * (1 - temp / 60.0)
    return -(VB - 0.1) * ((VB - 0.4) ** 2 - spread) * 1e-6


class Crossings(unittest.TestCase):
    def test_three_points(self):
        points_b, points_a = cts_model.crossings(VB, three_points(VB + 0.0001))
        self.assertEqual(len(points_b), 1)
        self.assertAlmostEqual(points_b[0], 0.2999, places=3)
        self.assertEqual([round(volts, 3) for volts in points_a], [0.1, 0.5])

    def test_sign_decides_the_kind(self):
        points_b, points_a = cts_model.crossings(VB, -three_points(VB + 0.0001))
        self.assertEqual(len(points_a), 1)
        self.assertEqual(len(points_b), 2)


class OperatingPoints(unittest.TestCase):
    def setUp(self):
        self.curves = curves_from([three_points(VB + 0.0001), folding(100.0)], [0.0, 100.0])

    def test_alive_and_unstable(self):
        point_a, point_b = cts_model.operating_points(self.curves, 0.0)
        self.assertAlmostEqual(point_a, 0.4999, places=3)
        self.assertAlmostEqual(point_b, 0.2999, places=3)

    def test_collapsed_is_not_point_a(self):
        self.assertEqual(cts_model.operating_points(self.curves, 100.0), (None, None))
        self.assertAlmostEqual(cts_model.collapsed_point(self.curves, 100.0), 0.1, places=3)
        self.assertAlmostEqual(cts_model.collapsed_point(self.curves, 0.0), 0.1, places=3)

    def test_loop_that_starts_by_itself(self):
        alone = -(VB - 0.5) * 1e-7
        curves = curves_from([alone, folding(100.0)], [0.0, 100.0])
        point_a, point_b = cts_model.operating_points(curves, 0.0)
        self.assertAlmostEqual(point_a, 0.5, places=3)
        self.assertIsNone(point_b)


class CollapsedSplit(unittest.TestCase):
    def test_split_near_zero_is_one_state(self):
        # stable at 9 and 22 mV with an unstable crossing between, as a DC sweep read them at ss_cold
        points_b, points = cts_model.merge_collapsed([0.012, 0.3], [(0.009, 1.2e-12), (0.022, 30e-12), (0.45, 40e-9)])
        self.assertEqual(points_b, [0.3])
        self.assertEqual(points, [(0.022, 30e-12), (0.45, 40e-9)])

    def test_far_points_kept(self):
        self.assertEqual(cts_model.merge_collapsed([0.3], [(0.02, 1e-10), (0.45, 4e-8)]), ([0.3], [(0.02, 1e-10), (0.45, 4e-8)]))


class Fold(unittest.TestCase):
    def test_known_fold(self):
        temps = np.arange(0.0, 101.0, 1.0)
        curves = curves_from([folding(temp) for temp in temps], temps)
        self.assertAlmostEqual(cts_model.dc_fold(curves), 60.0, delta=0.5)

    def test_stray_point_above_the_fold(self):
        # a stable point at 0.22 V and 9 nA at 85 C alone, above the fold at 75 C
        def fold_at_75(temp):
            spread = 0.01 * (1 - temp / 75.0)
            return -(VB - 0.1) * ((VB - 0.4) ** 2 - spread) * 1e-6
        temps = np.arange(10.0, 111.0, 5.0)
        nets = [-(VB - 0.1) * (VB - 0.18) * (VB - 0.22) * 1e-6 if temp == 85.0 else fold_at_75(temp) for temp in temps]
        curves = curves_from(nets, temps)
        self.assertIsNotNone(cts_model.operating_points(curves, 85.0)[0])
        self.assertAlmostEqual(cts_model.dc_fold(curves), 75.0, delta=0.5)

    def test_no_fold_in_range_fails(self):
        temps = np.arange(0.0, 51.0, 1.0)
        curves = curves_from([folding(temp) for temp in temps], temps)
        with self.assertRaises(ValueError):
            cts_model.dc_fold(curves)


class Settle(unittest.TestCase):
    def period(self, current=1e-18, cap=1e-12, start=1.0, width=2.0):
        return cts_model.Period(100.0, start, width, current, [0.0, 1.0], [cap, cap])

    def test_relaxation(self):
        # net = -g (VB - 0.4) with g = 10 nS and 1 pF: tau = 100 us
        net = -1e-8 * (VB - 0.4)
        curves = curves_from([net, net], [0.0, 100.0])
        end = cts_model.settle(curves, self.period(), [50.0], 0.6, periods=1)
        elapsed = 100.0 + 1.0
        self.assertAlmostEqual(end[0], 0.4 + 0.2 * np.exp(-elapsed / 100.0), delta=0.001)

    def test_reset_lift(self):
        # no net current: 500 nA for 2 us into 1 pF lifts VB by 1 V, capped by the grid's top
        flat = np.zeros_like(VB)
        curves = curves_from([flat, flat], [0.0, 100.0])
        end = cts_model.settle(curves, self.period(current=100e-9), [50.0], 0.1, periods=1)
        self.assertAlmostEqual(end[0], 0.1 + 0.2, delta=0.002)

    def test_lift_past_the_curves_fails(self):
        # 100 nA for 2 us into 1 pF from 0.7 V passes the grid's 0.8 V
        flat = np.zeros_like(VB)
        curves = curves_from([flat, flat], [0.0, 100.0])
        with self.assertRaises(ValueError):
            cts_model.settle(curves, self.period(current=100e-9), [50.0], 0.7, periods=1)

    def test_temperatures_apart(self):
        net_cold = -1e-8 * (VB - 0.5)
        net_hot = -1e-8 * (VB - 0.2)
        curves = curves_from([net_cold, net_hot], [0.0, 100.0])
        end = cts_model.settle(curves, self.period(), [0.0, 100.0], 0.35, periods=5)
        self.assertGreater(end[0], 0.45)
        self.assertLess(end[1], 0.25)


class Timing(unittest.TestCase):
    """C dv/dt = -g (v - v0) + I in the pulse, solved segment by segment: tau = C/g = 100 us."""

    def test_reset_start_and_sample_time(self):
        cap, conductance, rest, current, start, width = 1e-12, 1e-8, 0.4, 50e-9, 20.0, 4.0
        net = -conductance * (VB - rest)
        curves = curves_from([net, net], [0.0, 100.0])
        period = cts_model.Period(100.0, start, width, current, [0.0, 1.0], [cap, cap])
        end = cts_model.settle(curves, period, [50.0], 0.2, periods=2, step_us=0.01)[0]
        tau = cap / conductance * 1e6

        def relax(volts, target, span):
            return target + (volts - target) * np.exp(-span / tau)

        volts, time = 0.2, 0.0
        for first in (0.0, 100.0):
            volts = relax(volts, rest, first + start - time)
            volts = relax(volts, rest + current / conductance, width)
            time = first + start + width
        volts = relax(volts, rest, 200.0 + start - time)
        self.assertAlmostEqual(end, volts, delta=0.0005)


class Readout(unittest.TestCase):
    def setUp(self):
        net = -1e-8 * (VB - 0.4)
        self.curves = curves_from([net, net], [0.0, 100.0])
        self.period = cts_model.Period(100.0, 2.0, 2.0, 1e-18, [0.0, 1.0], [1e-12, 1e-12])

    def test_polarity(self):
        # VB settles near 0.4 V, where VP = 1 - 0.2 VB is about 0.92 V
        hot, volts = cts_model.reads_hot(self.curves, self.period, [50.0, 50.0], [0.90, 0.94], [0.4, 0.4])
        self.assertAlmostEqual(volts[0], 0.4, places=3)
        self.assertEqual(list(hot), [True, False])


class TripSearch(unittest.TestCase):
    def trip_with(self, edge_hot):
        def fake(curves, period, temps, threshold, start):
            return np.array([edge_hot(temp) for temp in temps]), np.zeros(len(temps))
        curves = curves_from([three_points(VB), folding(100.0)], [0.0, 100.0])
        with mock.patch.object(cts_model, "reads_hot", fake):
            return cts_model.model_trip(curves, None, lambda temps: np.zeros(len(temps)), np.arange(50.0, 81.0))

    def test_known_trip(self):
        self.assertEqual(self.trip_with(lambda temp: temp >= 63), 63.0)
        self.assertEqual(self.trip_with(lambda temp: temp >= 51), 51.0)

    def test_none_reads_hot(self):
        self.assertIsNone(self.trip_with(lambda temp: False))

    def test_hot_at_the_bottom_fails(self):
        with self.assertRaises(ValueError):
            self.trip_with(lambda temp: True)

    def test_cool_above_hot_fails(self):
        with self.assertRaises(ValueError):
            self.trip_with(lambda temp: 60 <= temp < 70)


class Lift(unittest.TestCase):
    def test_constant_capacitance(self):
        curves = curves_from([three_points(VB + 0.0001), folding(100.0)], [0.0, 100.0])
        charge = model_bench.lift_charge(curves, [0.0, 1.0], [2e-12, 2e-12], 0.0)
        self.assertAlmostEqual(charge, 2e-12 * (0.4999 - 0.1), delta=2e-15)

    def test_no_point_a_fails(self):
        curves = curves_from([folding(100.0), folding(100.0)], [0.0, 100.0])
        with self.assertRaises(model_bench.SimulationError):
            model_bench.lift_charge(curves, [0.0, 1.0], [2e-12, 2e-12], 50.0)


class Ramp(unittest.TestCase):
    def ramp(self, cap, sign=1):
        top, rise, hold, fall = 1.0, 100e-6, 110e-6, 210e-6
        time = np.arange(0.0, fall, 0.1e-6)
        volts = np.interp(time, [0.0, rise, hold, fall], [0.0, top, top, 0.0])
        slope = np.gradient(volts, time)
        current = 1e-9 * volts - sign * cap * slope
        return model_bench.ramp_capacitance(time, volts, current, top, (rise, hold, fall))

    def test_known_capacitance(self):
        grid, cap = self.ramp(2e-12)
        self.assertTrue(np.allclose(cap, 2e-12, rtol=0.01, atol=0.0))
        self.assertAlmostEqual(grid[0], 0.1)

    def test_swapped_sign_fails(self):
        with self.assertRaises(model_bench.SimulationError):
            self.ramp(2e-12, sign=-1)


class Pulse(unittest.TestCase):
    def test_known_pulse(self):
        start, width, current = model_bench.pulse_figures(
            {"clk_rise": 1e-6, "rst_fall": 3.3e-6, "rst_rise": 5.8e-6, "charge": -1.25e-12})
        self.assertAlmostEqual(start, 2.3)
        self.assertAlmostEqual(width, 2.5)
        self.assertAlmostEqual(current, 0.5e-6)

    def test_reversed_edges_fail(self):
        with self.assertRaises(model_bench.SimulationError):
            model_bench.pulse_figures({"clk_rise": 1e-6, "rst_fall": 5.8e-6, "rst_rise": 3.3e-6, "charge": 1e-12})


class BadInputs(unittest.TestCase):
    def test_not_a_number(self):
        table = np.ones((2, len(VB)))
        broken = table.copy()
        broken[1, 5] = np.nan
        with self.assertRaises(ValueError):
            cts_model.Curves([0.0, 1.0], VB, table, table, broken)
        with self.assertRaises(ValueError):
            cts_model.Period(100.0, 2.0, 2.0, 1e-7, [0.0, 1.0], [1e-12, np.nan])

    def test_shape_mismatch(self):
        with self.assertRaises(ValueError):
            cts_model.Curves([0.0, 1.0], VB, np.ones((2, len(VB))), np.ones((2, len(VB) - 1)), np.ones((2, len(VB))))

    def test_negative_current(self):
        with self.assertRaises(ValueError):
            cts_model.Curves([0.0], VB, -np.ones((1, len(VB))), np.ones((1, len(VB))), np.ones((1, len(VB))))

    def test_reset_outside_period(self):
        with self.assertRaises(ValueError):
            cts_model.Period(100.0, 99.0, 2.0, 1e-7, [0.0, 1.0], [1e-12, 1e-12])

    def test_temperature_outside_curves(self):
        curves = curves_from([three_points(VB), three_points(VB)], [0.0, 100.0])
        with self.assertRaises(ValueError):
            curves.at(120.0)


class Trim(unittest.TestCase):
    def test_search_and_sweep(self):
        hot = [code <= 5 for code in range(16)]
        self.assertEqual(cts_model.search_code(lambda code: hot[code]), 5)
        self.assertEqual(cts_model.exhaustive_code(hot), 5)
        self.assertEqual(cts_model.search_code(lambda code: False), 0)
        self.assertEqual(cts_model.search_code(lambda code: True), 15)
        self.assertEqual(cts_model.exhaustive_code([False] * 16), 0)

    def test_k_ratio(self):
        # group n in while CODEn is low: no array unit at code 15, all 15 at code 0, group 3's 8 at code 7
        units, base, weight = cts_model.M6_UNITS, cts_model.M5_BASE_UNITS, cts_model.ARRAY_UNIT_WEIGHT
        self.assertAlmostEqual(cts_model.k_ratio(15), units / base)
        self.assertAlmostEqual(cts_model.k_ratio(0), units / (base + 15 * weight))
        self.assertAlmostEqual(cts_model.k_ratio(7), units / (base + 8 * weight))
        self.assertAlmostEqual(cts_model.k_ratio(8), units / (base + 7 * weight))
        with self.assertRaises(ValueError):
            cts_model.k_ratio(16)

    def test_eq10_rises_with_k(self):
        trips = [cts_model.critical_temperature_c(cts_model.k_ratio(code), **cts_model.TYPICAL) for code in range(16)]
        self.assertTrue(all(later > earlier for earlier, later in zip(trips, trips[1:])))

    def test_yield_known(self):
        with mock.patch.object(model_bench, "MISMATCH_SIGMA_C", 0.0), mock.patch.object(model_bench, "UNIT_SIGMA", 0.0):
            for trips in ({0: 70.0, 15: 100.0}, {15: 100.0, 0: 70.0}):
                self.assertEqual(model_bench.trim_yield(trips, 1, 10), 100.0)
            # no code reads hot, so code 0 stays: 90 C on the grid is inside the window, 91 C is not
            self.assertEqual(model_bench.trim_yield({0: 90.0, 15: 120.0}, 1, 10), 100.0)
            self.assertEqual(model_bench.trim_yield({15: 120.0, 0: 91.0}, 1, 10), 0.0)
            self.assertEqual(model_bench.trim_yield({0: 50.0, 15: 75.0}, 1, 10), 0.0)

    def test_yield_spread(self):
        # no code reads hot, so each chip keeps code 0 and its trip shows the mismatch sigma
        with mock.patch.object(model_bench, "UNIT_SIGMA", 0.0):
            trimmed = model_bench.trimmed_trips({0: 120.0, 15: 150.0}, 3, 2000)
        self.assertAlmostEqual(float(np.std(trimmed)), model_bench.MISMATCH_SIGMA_C, delta=0.15)
        self.assertAlmostEqual(float(np.mean(trimmed)), 120.0, delta=0.2)

    def test_chip_law_through_k(self):
        trip_at = model_bench.chip_law({0: 60.0, 8: 75.0, 15: 90.0})
        self.assertAlmostEqual(trip_at(np.log(cts_model.k_ratio(8))), 74.5)
        # straight on past code 15
        beyond = np.log(cts_model.k_ratio(15)) + 0.1
        self.assertGreater(trip_at(beyond), 89.5)

    def test_yield_needs_two_codes(self):
        with self.assertRaises(model_bench.SimulationError):
            model_bench.trim_yield({8: 85.0, 0: None}, 1, 10)


class Columns(unittest.TestCase):
    def test_known_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "curve.txt"
            path.write_text("0 1 0 10\n1 2 1 20\n2 3 2 30\n")
            scale, (first, second) = model_bench.read_columns(path, 2)
            self.assertEqual(list(scale), [0, 1, 2])
            self.assertEqual(list(first), [1, 2, 3])
            self.assertEqual(list(second), [10, 20, 30])

    def test_missing_or_short(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "curve.txt"
            with self.assertRaises(model_bench.SimulationError):
                model_bench.read_columns(path, 2)
            path.write_text("0 1 0 10\n1 2 1 20\n")
            with self.assertRaises(model_bench.SimulationError):
                model_bench.read_columns(path, 3)
            path.write_text("0 1 0 x\n")
            with self.assertRaises(ValueError):
                model_bench.read_columns(path, 2)
            path.write_text("0 1 0 10\n1 nan 1 20\n")
            with self.assertRaises(model_bench.SimulationError):
                model_bench.read_columns(path, 2)


if __name__ == "__main__":
    unittest.main()
