"""Regulator testbench step timing"""

import importlib.util
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("ldo_bench", ROOT / "benches" / "ldo.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.spice import SimError  # noqa: E402


class Corner:
    def __init__(self, name, rfac=1.0, cfac=1.0):
        self.name = name
        self.params = {"rfac": rfac, "cfac": cfac}


def ring_edges(period, phase, stop):
    """Half-period edges of a ring whose first edge comes at phase."""
    return np.arange(phase, stop, period / 2)


class Schedule(unittest.TestCase):
    def test_known_timing_of_a_fast_ring(self):
        step_time, before, after, stop, max_step = bench.schedule(0.4e-9, 25e-12, (2e-9, 1e-9))
        print(f"0.4 ns ring: step at {step_time * 1e9:.3f} ns, stop {stop * 1e9:.3f} ns, "
              f"step ceiling {max_step * 1e12:.1f} ps")
        self.assertAlmostEqual(before[0], 2e-9, delta=1e-15)
        self.assertAlmostEqual(before[1], 2.66e-9, delta=1e-15)
        self.assertAlmostEqual(step_time, 2.66e-9, delta=1e-15)
        self.assertAlmostEqual(after[0], 3.66e-9, delta=1e-15)
        self.assertAlmostEqual(after[1], 4.32e-9, delta=1e-15)
        self.assertAlmostEqual(stop, 4.32e-9, delta=1e-15)
        self.assertAlmostEqual(max_step, 8e-12, delta=1e-18)

    def test_known_timing_of_a_slow_ring(self):
        step_time, before, after, stop, max_step = bench.schedule(10e-9, 25e-12, (3e-9, 1e-9))
        print(f"10 ns ring: step at {step_time * 1e9:.3f} ns, stop {stop * 1e9:.3f} ns, "
              f"step ceiling {max_step * 1e12:.1f} ps")
        self.assertAlmostEqual(before[0], 3e-9, delta=1e-15)
        self.assertAlmostEqual(step_time, 19.5e-9, delta=1e-15)
        self.assertAlmostEqual(after[0], 20.5e-9, delta=1e-15)
        self.assertAlmostEqual(stop, 37e-9, delta=1e-15)
        self.assertEqual(max_step, 25e-12)

    def test_every_phase_leaves_a_whole_period(self):
        for period in (0.13e-9, 0.5e-9, 1.2e-9, 5e-9, 17e-9, 22e-9):
            for slower in (1.0, bench.SLOW):
                _, before, after, stop, _ = bench.schedule(period, 25e-12, (2e-9, 1e-9))
                actual = slower * period
                for phase in np.linspace(0, actual / 2, 13, endpoint=False):
                    edges = ring_edges(actual, phase, stop + actual)
                    for window in (before, after):
                        first, last, halves = measure.whole_periods(edges, *window)
                        self.assertGreaterEqual(halves, 2, f"period {period:g} s, phase {phase:g} s")
                        self.assertAlmostEqual(last - first, halves * actual / 2, delta=1e-15)
        print("every phase leaves a whole period in both windows")

    def test_longer_period_lengthens_the_run(self):
        stops = [bench.schedule(period, 25e-12, (2e-9, 1e-9))[3] for period in (0.2e-9, 1e-9, 5e-9, 20e-9)]
        self.assertTrue(np.all(np.diff(stops) > 0))

    def test_period_without_whole_cycles_fails(self):
        longest = (bench.LONGEST - 3e-9) / ((bench.WINDOW_HALVES + 1) * bench.SLOW)
        bench.schedule(0.99 * longest, 25e-12, (2e-9, 1e-9))
        bench.schedule(bench.STEPS * bench.FINEST, 25e-12, (2e-9, 1e-9))
        for period in (1.01 * longest, 1e-6, 0.99 * bench.STEPS * bench.FINEST, 0.0, -1e-9, np.nan, np.inf):
            with self.assertRaises(MeasureError, msg=f"period {period}"):
                bench.schedule(period, 25e-12, (2e-9, 1e-9))
        print(f"periods above {longest * 1e9:.1f} ns or below {bench.STEPS * bench.FINEST * 1e12:g} ps "
              f"and garbled periods fail")

    def test_bench_points_fit(self):
        for name, table in bench.EXPECTED_GHZ.items():
            corner = Corner(name, 1.2, 1.2)
            for index, pair in enumerate(table):
                for band in bench.BANDS:
                    bench.schedule(bench.expected_period(corner, index, band), bench.ceiling(index),
                                   bench.settle_times(corner))


class Corners(unittest.TestCase):
    def test_settling_follows_the_corner(self):
        start, step = bench.settle_times(Corner("tt"))
        self.assertAlmostEqual(start, 2.4e-9, delta=1e-15)
        self.assertAlmostEqual(step, 1.8e-9, delta=1e-15)
        start, step = bench.settle_times(Corner("ss", 1.2, 1.2))
        self.assertAlmostEqual(start, 3.456e-9, delta=1e-15)
        self.assertAlmostEqual(step, 2.592e-9, delta=1e-15)

    def test_ceiling(self):
        self.assertEqual(bench.ceiling(0), 25e-12)
        self.assertEqual([bench.ceiling(index) for index in (1, 2, 3)], [12.5e-12] * 3)

    def test_bands_are_not_swapped(self):
        for name, table in bench.EXPECTED_GHZ.items():
            for index in range(len(table)):
                self.assertGreater(bench.expected_period(Corner(name), index, 0),
                                   bench.expected_period(Corner(name), index, 15), f"{name}, point {index}")
        self.assertAlmostEqual(bench.expected_period(Corner("tt"), 3, 15), 1 / 5.517e9, delta=1e-15)

    def test_unknown_corner_fails(self):
        with self.assertRaises(SimError):
            bench.expected_period(Corner("sf"), 0, 0)


class Edges(unittest.TestCase):
    def test_known_period(self):
        edges = ring_edges(0.8e-9, 0.1e-9, 5e-9)
        self.assertAlmostEqual(bench.run_period(edges, "test"), 0.8e-9, delta=1e-15)

    def test_half_periods_inside_a_window(self):
        edges = ring_edges(1e-9, 0.25e-9, 5e-9)
        self.assertEqual(bench.halves_in(edges, (0.0, 1.0e-9)), 1)
        self.assertEqual(bench.halves_in(edges, (0.3e-9, 0.7e-9)), 0)
        self.assertEqual(bench.halves_in(edges, (0.2e-9, 2.3e-9)), 4)

    def test_span_drops_an_odd_half_period(self):
        edges = ring_edges(1e-9, 0.25e-9, 5e-9)
        for window, expected in (((0.2e-9, 2.0e-9), (0.25e-9, 1.25e-9, 2)), ((0.2e-9, 2.3e-9), (0.25e-9, 2.25e-9, 4))):
            first, last, halves = measure.whole_periods(edges, *window)
            self.assertAlmostEqual(first, expected[0], delta=1e-18)
            self.assertAlmostEqual(last, expected[1], delta=1e-18)
            self.assertEqual(halves, expected[2])

    def test_too_few_edges_fail(self):
        with self.assertRaises(MeasureError):
            bench.run_period(np.array([1e-9, 2e-9]), "test")
        with self.assertRaises(MeasureError):
            measure.whole_periods(ring_edges(1e-9, 0.25e-9, 5e-9), 0.2e-9, 1.0e-9)


if __name__ == "__main__":
    unittest.main()
