"""Known-answer tests of the modulator bench measurements"""

import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import modulator  # noqa: E402
from model.measure import MeasureError  # noqa: E402


def square(period, delay, high, start, stop, edge=2e-12):
    """A trapezoidal clock whose 50 % points come delay and delay + high after each period start."""
    t = np.arange(start, stop, 0.25e-12)
    phase = np.mod(t - delay, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return t, np.minimum(np.maximum(rise, wrapped), np.maximum(fall, wrapped))


class CycleEdges(unittest.TestCase):
    def test_known_delays(self):
        period = 100e-12
        t, clock = square(period, 10e-12, 50e-12, 0, 1e-9)
        _, output = square(period, 40e-12, 70e-12, 0, 1e-9)
        inputs, rise, fall = modulator.cycle_edges(t, clock, output, 0.5)
        self.assertTrue(np.allclose(rise[1:8], 30e-12, atol=0.05e-12))
        self.assertTrue(np.allclose(fall[1:8], 100e-12, atol=0.05e-12))

    def test_rise_and_fall_are_not_swapped(self):
        period = 100e-12
        t, clock = square(period, 10e-12, 50e-12, 0, 1e-9)
        _, output = square(period, 40e-12, 30e-12, 0, 1e-9)
        _, rise, fall = modulator.cycle_edges(t, clock, output, 0.5)
        self.assertAlmostEqual(fall[3] - rise[3], 30e-12, delta=0.05e-12)

    def test_flat_output_fails(self):
        t, clock = square(100e-12, 10e-12, 50e-12, 0, 1e-9)
        with self.assertRaises(MeasureError):
            modulator.cycle_edges(t, clock, np.zeros_like(t), 0.5)


class Excess(unittest.TestCase):
    def test_inside_is_zero(self):
        self.assertEqual(modulator.excess([1.2, 1.5, 1.9], 1.0, 2.0), 0.0)

    def test_outside_either_side_in_either_order(self):
        self.assertAlmostEqual(modulator.excess([1.5, 2.3], 1.0, 2.0), 0.3)
        self.assertAlmostEqual(modulator.excess([1.5, 2.3], 2.0, 1.0), 0.3)
        self.assertAlmostEqual(modulator.excess([0.6, 1.5], 1.0, 2.0), 0.4)
        self.assertAlmostEqual(modulator.excess([0.9, 2.3], 2.0, 1.0), 0.3)

    def test_missing_edge_fails(self):
        with self.assertRaises(MeasureError):
            modulator.excess([1.5, float("nan")], 1.0, 2.0)
        with self.assertRaises(MeasureError):
            modulator.excess([], 1.0, 2.0)


if __name__ == "__main__":
    unittest.main()
