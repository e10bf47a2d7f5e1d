"""Known-answer tests of the cold start's in-lock errors and the transistor run's step ceiling"""

import os
import sys
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import coldstart  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from spice import SimError  # noqa: E402


class LockErrors(unittest.TestCase):
    def test_offset_at_ff_with_a_balanced_pump(self):
        errors = coldstart.lock_errors("ff", 27.1e-12, 24e-6, 24e-6)
        self.assertAlmostEqual(errors["offset"] * 1e12, 2 * 0.097 * 27.1, places=6)
        self.assertAlmostEqual(errors["threshold"] * 1e12, 0.598 * 27.1, places=6)
        self.assertAlmostEqual(errors["jitter"], 2.63e-12)

    def test_each_corner_takes_its_own_sigma(self):
        for corner, reset, expected in (("tt", 35.2e-12, 5.91), ("ss", 47.8e-12, 6.69), ("ff", 27.1e-12, 5.26)):
            errors = coldstart.lock_errors(corner, reset, 1e-5, 1e-5)
            self.assertAlmostEqual(errors["offset"] * 1e12, expected, delta=0.01)

    def test_weak_up_makes_fb_lag(self):
        # DN 5 % above UP: the pump balances with fb 5 % of the reset pulse late, plus 2 sigma
        errors = coldstart.lock_errors("tt", 40e-12, 20e-6, 21e-6)
        self.assertAlmostEqual(errors["offset"] * 1e12, (0.05 + 0.168) * 40, places=6)

    def test_weak_dn_makes_fb_lead(self):
        errors = coldstart.lock_errors("tt", 40e-12, 21e-6, 20e-6)
        self.assertAlmostEqual(errors["offset"] * 1e12, (-1 / 21 - 0.168) * 40, places=6)

    def test_margin_uses_the_offset_size(self):
        lag = coldstart.lock_errors("tt", 40e-12, 20e-6, 21e-6)
        lead = coldstart.lock_errors("tt", 40e-12, 21e-6, 20e-6)
        self.assertAlmostEqual(lag["margin"], (23e-12 - abs(lag["offset"])) / 2.63e-12, places=6)
        self.assertAlmostEqual(lead["margin"], (23e-12 - abs(lead["offset"])) / 2.63e-12, places=6)

    def test_threshold_by_corner(self):
        for corner, ratio in (("tt", 0.575), ("ss", 0.575), ("ff", 0.598)):
            errors = coldstart.lock_errors(corner, 40e-12, 1e-5, 1e-5)
            self.assertAlmostEqual(errors["threshold"] * 1e12, ratio * 40, places=6)

    def test_bad_inputs_raise(self):
        for args in (("fs", 30e-12, 1e-5, 1e-5), ("tt", 0.0, 1e-5, 1e-5), ("tt", float("nan"), 1e-5, 1e-5),
                     ("tt", 30e-12, -1e-5, 1e-5), ("tt", 30e-12, 1e-5, 0.0), ("tt", 30e-9, 1e-5, 1e-5),
                     ("tt", 30e-12, 1e-5, 3e-5), ("tt", "30p", 1e-5, 1e-5)):
            with self.subTest(args=args), self.assertRaises((SimError, ValueError)):
                coldstart.lock_errors(*args)


def sampled_clock(edges, grid):
    """A clock rising over 10 ps at each edge, sampled on the given time points."""
    v = np.zeros_like(grid)
    for edge in edges:
        v = np.maximum(v, np.clip((grid - edge + 5e-12) / 10e-12, 0, 1) * (grid < edge + 1e-9))
    return v


class ReadingErrors(unittest.TestCase):
    def test_edges_read_at_the_next_time_point(self):
        # Points every 4 ps. Ref crosses at 1001 ps and is read 3 ps late, fb at 1010.5 ps and
        # 1.5 ps late; then ref at 3002.5 ps (1.5 ps late) and fb at 2997 ps (3 ps late).
        grid = np.arange(0.0, 4000e-12, 4e-12)
        ref = sampled_clock([1001e-12, 3002.5e-12], grid)
        fb = sampled_clock([1010.5e-12, 2997e-12], grid)
        errors = coldstart.reading_errors(grid, ref, fb, 0.5, 0.0)
        self.assertEqual(errors.size, 2)
        self.assertAlmostEqual(errors[0] * 1e12, -1.5, delta=0.01)
        self.assertAlmostEqual(errors[1] * 1e12, 1.5, delta=0.01)
        swapped = coldstart.reading_errors(grid, fb, ref, 0.5, 0.0)
        self.assertAlmostEqual(swapped[0] * 1e12, 1.5, delta=0.01)

    def test_missing_edges_fail(self):
        grid = np.arange(0.0, 2000e-12, 4e-12)
        ref = sampled_clock([1000e-12], grid)
        with self.assertRaises(measure.MeasureError):
            coldstart.reading_errors(grid, ref, np.zeros_like(grid), 0.5, 0.0)
        with self.assertRaises(measure.MeasureError):
            coldstart.reading_errors(grid, ref, ref, 0.5, 1.5e-9)
        with self.assertRaises(measure.MeasureError):
            coldstart.reading_errors(grid, ref, ref[:-1], 0.5, 0.0)


class TransistorStep(unittest.TestCase):
    def test_ceiling_by_corner(self):
        with mock.patch.dict(os.environ, {"TRANSISTOR_STEP": ""}):
            self.assertEqual(loop.transistor_step("tt"), "3p")
            self.assertEqual(loop.transistor_step("ss"), "3p")
            self.assertEqual(loop.transistor_step("ff"), loop.TRANSISTOR_STEPS["ff"])

    def test_override_and_bad_values(self):
        with mock.patch.dict(os.environ, {"TRANSISTOR_STEP": "2p"}):
            self.assertEqual(loop.transistor_step("ff"), "2p")
        for value in ("2", "2ps", "p", "-2p", "2e-12"):
            with self.subTest(value=value), mock.patch.dict(os.environ, {"TRANSISTOR_STEP": value}), \
                    self.assertRaises(SimError):
                loop.transistor_step("tt")
        with mock.patch.dict(os.environ, {"TRANSISTOR_STEP": ""}), self.assertRaises(SimError):
            loop.transistor_step("fs")


class TransistorPreset(unittest.TestCase):
    def test_more_than_a_cell_above_the_flip(self):
        # 6.49 ps cells and 1.17 ps steps: six codes make a cell, one more clears it
        self.assertEqual(loop.transistor_preset(28, 6.49e-12, 1.17e-12), 35)
        self.assertEqual(loop.transistor_preset(28, 4.94e-12, 1.12e-12), 34)
        self.assertEqual(loop.transistor_preset(28, 2.34e-12, 1.17e-12), 31)

    def test_out_of_range_or_bad_figures_raise(self):
        for args in ((60, 6.49e-12, 1.17e-12), (28, 0.0, 1.17e-12), (28, 6.49e-12, -1e-12),
                     (28, float("nan"), 1e-12)):
            with self.subTest(args=args), self.assertRaises(SimError):
                loop.transistor_preset(*args)


class PumpIndex(unittest.TestCase):
    def test_points_found_in_sorted_order(self):
        pump = {"vctrl": [0.45, 0.50, 0.55]}
        self.assertEqual(loop.pump_index(pump, 0.55), 2)
        self.assertEqual(loop.pump_index(pump, 0.45), 0)
        with self.assertRaises(SimError):
            loop.pump_index(pump, 0.47)


if __name__ == "__main__":
    unittest.main()
