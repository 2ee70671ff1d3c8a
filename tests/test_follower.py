import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import follower  # noqa: E402
from macro import SimulationError  # noqa: E402


def tian_runs(freq, forward, ro, cx, rl, cl):
    """Tian's two runs on a unilateral loop: a driver -forward(s) v(y) through ro into x, cx from x to
    ground, the probe source from x to y, and rl parallel to cl from y to ground. Returns (v1, i1, v2, i2)
    and the loop gain with y's load left on x."""
    out = {key: [] for key in ("v1", "i1", "v2", "i2", "gain")}
    for f in freq:
        s = 2j * math.pi * f
        a = forward(s)
        yl = 1 / rl + s * cl
        for run, (vi, ii) in (("1", (1, 0)), ("2", (0, 1))):
            # unknowns vx, vy, i: vx - vy = vi; (-a vy - vx)/ro - s cx vx + ii - i = 0; i - yl vy = 0
            matrix = np.array([[1, -1, 0], [-1 / ro - s * cx, -a / ro, -1], [0, -yl, 1]], dtype=complex)
            vx, _, i = np.linalg.solve(matrix, np.array([vi, -ii, 0], dtype=complex))
            out["v" + run].append(vx)
            out["i" + run].append(i)
        zp = 1 / (s * cx + yl)
        out["gain"].append(a * zp / (ro + zp))
    return [np.array(out[key]) for key in ("v1", "i1", "v2", "i2", "gain")]


def two_pole(a0, p1, p2):
    return lambda s: a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


class TianLoopGain(unittest.TestCase):
    def test_resistive_loop(self):
        v1, i1, v2, i2, gain = tian_runs([1.0], lambda s: 10.0, 1e3, 0, 3e3, 0)
        self.assertAlmostEqual(follower.tian_loop_gain(v1, i1, v2, i2)[0].real, 7.5, places=9)

    def test_loaded_two_pole_loop(self):
        freq = np.logspace(0, 8, 81)
        v1, i1, v2, i2, gain = tian_runs(freq, two_pole(300, 1e2, 1e6), 1e6, 1e-13, 1e7, 2e-13)
        np.testing.assert_allclose(follower.tian_loop_gain(v1, i1, v2, i2), gain, rtol=1e-6)


class PhaseMargin(unittest.TestCase):
    def exact(self, a0, p1, p2):
        # unity crossing of a0/((1+jf/p1)(1+jf/p2)), solved by bisection on log f
        low, high = 0.0, 12.0
        for _ in range(200):
            middle = (low + high) / 2
            f = 10 ** middle
            if a0 / math.hypot(1, f / p1) / math.hypot(1, f / p2) > 1:
                low = middle
            else:
                high = middle
        f = 10 ** low
        return 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2)), f

    def test_two_pole_known_answer(self):
        freq = np.logspace(-2, 9, 221)
        for a0, p1, p2 in ((1000, 10, 1e5), (30, 100, 3e4), (300, 1, 1e3)):
            s = 2j * math.pi * freq
            gain = two_pole(a0, p1, p2)(s)
            db, margin, crossing = follower.phase_margin(freq, gain)
            pm, f = self.exact(a0, p1, p2)
            self.assertAlmostEqual(db, 20 * math.log10(a0), places=2)
            self.assertAlmostEqual(margin, pm, delta=0.5)
            self.assertAlmostEqual(math.log10(crossing), math.log10(f), delta=0.01)

    def test_positive_feedback_has_no_margin(self):
        freq = np.logspace(0, 6, 61)
        gain = -two_pole(10, 1e2, 1e7)(2j * math.pi * freq)
        self.assertEqual(follower.phase_margin(freq, gain)[1], 0.0)

    def test_worst_of_two_crossings_either_order(self):
        freq = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
        first = np.array([2.0, 0.5, 2.0, 0.5, 0.1]) * np.exp(1j * np.radians([0, -100, -120, -150, -170]))
        second = np.array([2.0, 0.5, 2.0, 0.5, 0.1]) * np.exp(1j * np.radians([-80, -190, -60, -40, -170]))
        pm_first = follower.phase_margin(freq, first)[1]
        pm_second = follower.phase_margin(freq, second)[1]
        self.assertAlmostEqual(pm_first, 180 - 135, delta=1e-9)
        self.assertAlmostEqual(pm_second, 180 - 135, delta=1e-9)

    def test_below_unity_has_no_crossing(self):
        freq = np.logspace(0, 6, 61)
        db, margin, crossing = follower.phase_margin(freq, two_pole(0.7, 1e2, 1e5)(2j * math.pi * freq))
        self.assertLess(db, 0)
        self.assertIsNone(margin)
        self.assertIsNone(crossing)

    def test_above_unity_at_the_top_fails(self):
        freq = np.logspace(0, 3, 31)
        with self.assertRaises(SimulationError):
            follower.phase_margin(freq, two_pole(1000, 1e2, 1e6)(2j * math.pi * freq))

    def test_garbled_input_fails(self):
        with self.assertRaises(SimulationError):
            follower.phase_margin([1.0, 2.0, 3.0], [2.0, 0.5])
        with self.assertRaises(SimulationError):
            follower.phase_margin([1.0, 3.0, 2.0], [2.0, 1.5, 0.5])
        with self.assertRaises(SimulationError):
            follower.phase_margin([1.0, 2.0, 3.0], [2.0, float("nan"), 0.5])


class ReadWrdata(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "ac.txt"
        path.write_text(text)
        return path

    def test_known_file(self):
        path = self.write(" frequency ac1.v(vr) ac1.v(vr) ac2.i(vprobe) ac2.i(vprobe)\n"
                          " 1.0e+00 1.0e+00 -2.0e-01 3.0e-09 4.0e-09\n"
                          " 1.0e+01 5.0e-01 -1.0e-01 1.0e-09 2.0e-09\n")
        data = follower.read_wrdata(path, ["ac1.v(vr)", "ac2.i(vprobe)"])
        np.testing.assert_allclose(data["frequency"], [1.0, 10.0])
        np.testing.assert_allclose(data["ac1.v(vr)"], [1 - 0.2j, 0.5 - 0.1j])
        np.testing.assert_allclose(data["ac2.i(vprobe)"], [3e-9 + 4e-9j, 1e-9 + 2e-9j])

    def test_missing_column_fails(self):
        path = self.write(" frequency ac1.v(vr) ac1.v(vr)\n 1 1 0\n 10 1 0\n")
        with self.assertRaises(SimulationError):
            follower.read_wrdata(path, ["ac2.v(vr)"])

    def test_garbled_number_fails(self):
        path = self.write(" frequency ac1.v(vr) ac1.v(vr)\n 1 1 0\n 10 nope 0\n")
        with self.assertRaises(SimulationError):
            follower.read_wrdata(path, ["ac1.v(vr)"])

    def test_short_row_fails(self):
        path = self.write(" frequency ac1.v(vr) ac1.v(vr)\n 1 1 0\n 10 1\n")
        with self.assertRaises(SimulationError):
            follower.read_wrdata(path, ["ac1.v(vr)"])

    def test_missing_file_fails(self):
        with self.assertRaises(SimulationError):
            follower.read_wrdata("/nonexistent/ac.txt", ["ac1.v(vr)"])


CORE = """* cells
.subckt cts_core VDDA VSS PBIAS VB VN VP CODE0 CODE1 CODE2 CODE3
xm2_0a VP VP VDDA VDDA sg13_lv_pmos w=1u l=16u
xm2_1a VP VP VDDA VDDA sg13_lv_pmos w=1u l=16u
xfin fd VN ft VDDA sg13_lv_pmos w=4u l=4u   $ wide and long for offset
xfout VR VR ft VDDA sg13_lv_pmos w=4u l=4u
.ends cts_core
.subckt other A B
xm2_9a A A B B sg13_lv_pmos w=1u l=1u
.ends other
"""


class ProbeCore(unittest.TestCase):
    def test_gate_moves_to_a_port(self):
        text = follower.probe_core(CORE)
        self.assertIn(".subckt cts_core_probe VDDA VSS PBIAS VB VN VP CODE0 CODE1 CODE2 CODE3 VR VRGATE\n", text)
        self.assertIn("xfout VR VRGATE ft VDDA sg13_lv_pmos w=4u l=4u\n", text)
        self.assertIn("xfin fd VN ft VDDA", text)
        self.assertTrue(text.endswith(".ends cts_core_probe\n"))
        self.assertNotIn("other", text)

    def test_no_follower_fails(self):
        with self.assertRaises(SimulationError):
            follower.probe_core(CORE.replace("xfout", "xfother"))

    def test_gate_elsewhere_fails(self):
        with self.assertRaises(SimulationError):
            follower.probe_core(CORE.replace("xfout VR VR", "xfout VR fd"))

    def test_no_core_fails(self):
        with self.assertRaises(SimulationError):
            follower.probe_core(CORE.replace("cts_core", "cts_kern"))

    def test_legs_of_the_core_only(self):
        self.assertEqual(follower.mirror_legs(CORE), ["xm2_0a", "xm2_1a"])
        with self.assertRaises(SimulationError):
            follower.mirror_legs(CORE.replace("xm2_", "xmx_"))


class Figures(unittest.TestCase):
    def test_collapse_ratio(self):
        self.assertAlmostEqual(follower.collapse_ratio(34e-9, 0.5e-9), 68.0)
        for sink, copy in ((34e-9, 0.0), (0.0, 1e-9), (float("nan"), 1e-9), (34e-9, None)):
            with self.assertRaises(SimulationError):
                follower.collapse_ratio(sink, copy)

    def test_least_either_order_skips_missing(self):
        self.assertEqual(follower.least([73.0, None, 155.9]), 73.0)
        self.assertEqual(follower.least([155.9, None, 73.0]), 73.0)
        with self.assertRaises(SimulationError):
            follower.least([None, None])

    def test_row_margin_either_order(self):
        cases = [("alive", 73.0), ("collapsed", None), ("alive", 75.0), ("collapsed", 155.9)]
        self.assertEqual(follower.row_margin(cases), 73.0)
        self.assertEqual(follower.row_margin(cases[::-1]), 73.0)

    def test_alive_below_unity_counts_zero(self):
        self.assertEqual(follower.row_margin([("alive", 77.6), ("alive", None), ("collapsed", None)]), 0.0)
        self.assertEqual(follower.row_margin([("collapsed", None), ("alive", None), ("alive", 77.6)]), 0.0)


if __name__ == "__main__":
    unittest.main()
