"""Known-answer tests of the converter bench's measurements"""

import importlib.util
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("converter_bench", ROOT / "benches" / "converter.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from model.measure import MeasureError  # noqa: E402


def stage(time, edge, rising, reset):
    """A stage output: switches at edge, back at reset, 2 ps ramps."""
    ramp = np.clip((time - edge) / 2e-12 + 0.5, 0, 1) - np.clip((time - reset) / 2e-12 + 0.5, 0, 1)
    return ramp if rising else 1 - ramp


class FirstEdge(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 200e-12, 2001)

    def test_rising_and_falling_stages(self):
        rising = stage(self.time, 50e-12, True, 150e-12)
        falling = stage(self.time, 60e-12, False, 150e-12)
        self.assertAlmostEqual(bench.first_edge(self.time, rising, 0.5, 20e-12, 170e-12), 50e-12)
        self.assertAlmostEqual(bench.first_edge(self.time, falling, 0.5, 20e-12, 170e-12), 60e-12)

    def test_reset_edge_is_not_taken(self):
        rising = stage(self.time, 50e-12, True, 150e-12)
        self.assertAlmostEqual(bench.first_edge(self.time, rising, 0.5, 100e-12, 170e-12), 150e-12)
        self.assertTrue(np.isnan(bench.first_edge(self.time, rising, 0.5, 60e-12, 140e-12)))

    def test_stage_never_reached(self):
        self.assertTrue(np.isnan(bench.first_edge(self.time, np.ones_like(self.time), 0.5, 0, 200e-12)))

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasureError):
            bench.first_edge(self.time, np.ones(5), 0.5, 0, 1)
        with self.assertRaises(MeasureError):
            bench.first_edge(self.time[::-1], stage(self.time, 50e-12, True, 150e-12), 0.5, 0, 1)


class Count(unittest.TestCase):
    def word(self, ones):
        vectors = {"time": np.array([0.0, 1e-9])}
        for bit in range(bench.BITS):
            vectors[f"q{bit}"] = np.array([0.0, 0.7 if bit in ones else 0.0])
        return vectors

    def test_thermometer_word(self):
        self.assertEqual(bench.count(self.word(range(17)), 1e-9, 0.35), 17)
        self.assertEqual(bench.count(self.word(range(bench.BITS)), 1e-9, 0.35), bench.BITS)
        self.assertEqual(bench.count(self.word(range(17)), 0.0, 0.35), 0)

    def test_bubble_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.count(self.word([0, 1, 2, 4]), 1e-9, 0.35)


if __name__ == "__main__":
    unittest.main()
