"""Known-answer tests of the ring testbench's measurements"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402
from model.measure import MeasureError  # noqa: E402


def flips(frequency, periods, skew=0.0, start=0.0):
    """Stage flips of a four-stage ring, every eighth of a period.

    skew moves the flips of the second half of each period, as an unequal
    pair of half periods would.
    """
    times = []
    for k in range(8 * periods + 1):
        time = start + k / (8.0 * frequency)
        if k % 8 >= 4:
            time += skew
        times.append(time)
    return np.array(times)


class RingFrequency(unittest.TestCase):
    def test_known_frequency(self):
        times = flips(3.0e9, 4)
        freq, first, last = ring.ring_frequency(times, 0.0, times[-1])
        self.assertAlmostEqual(freq / 3.0e9, 1.0, places=9)
        self.assertEqual(first, times[0])
        self.assertEqual(last, times[-1])

    def test_unequal_halves_cancel_over_whole_periods(self):
        times = flips(2.0e9, 3, skew=5e-12)
        freq, _, _ = ring.ring_frequency(times, 0.0, times[-1])
        self.assertAlmostEqual(freq / 2.0e9, 1.0, places=9)

    def test_half_period_window(self):
        times = flips(0.1e9, 1)
        freq, _, last = ring.ring_frequency(times, 0.0, times[5], halves=1)
        self.assertAlmostEqual(freq / 0.1e9, 1.0, places=9)
        self.assertEqual(last, times[4])

    def test_window_leaves_out_other_flips(self):
        slow = flips(1.0e9, 2)
        fast = flips(4.0e9, 2, start=slow[-1] + 1e-9)
        both = np.concatenate((slow, fast))
        freq, _, _ = ring.ring_frequency(both, fast[0], fast[-1])
        self.assertAlmostEqual(freq / 4.0e9, 1.0, places=9)

    def test_too_few_or_garbled_flips_fail(self):
        times = flips(3.0e9, 1)
        with self.assertRaises(MeasureError):
            ring.ring_frequency(times[:8], 0.0, 1.0)
        with self.assertRaises(MeasureError):
            ring.ring_frequency(times[::-1], 0.0, 1.0)
        with self.assertRaises(MeasureError):
            ring.ring_frequency(np.append(times, np.nan), 0.0, 1.0)
        with self.assertRaises(MeasureError):
            ring.ring_frequency([], 0.0, 1.0)


class BandChoice(unittest.TestCase):
    freqs = np.array([2.0, 2.2, 2.5, 2.9, 3.4, 3.9]) * 1e9

    def test_fastest_band_at_or_below_the_rate(self):
        self.assertEqual(ring.choose_band(self.freqs, 3.0e9), 3)
        self.assertEqual(ring.choose_band(self.freqs, 2.5e9), 2)
        self.assertEqual(ring.choose_band(self.freqs, 5.0e9), 5)

    def test_band_zero_when_every_band_is_faster(self):
        self.assertEqual(ring.choose_band(self.freqs, 1.0e9), 0)

    def test_bands_out_of_order_or_garbled_fail(self):
        with self.assertRaises(MeasureError):
            ring.choose_band(self.freqs[::-1], 3.0e9)
        with self.assertRaises(MeasureError):
            ring.choose_band([2.0e9, np.nan, 3.0e9], 3.0e9)
        with self.assertRaises(MeasureError):
            ring.choose_band([2.0e9], 3.0e9)


class BandStep(unittest.TestCase):
    def test_largest_step_inside_the_range(self):
        # a 20 % step below 2.4 GHz and a 50 % step above 3.6 GHz are left out
        freqs = np.array([1.5, 1.8, 2.3, 2.5, 2.8, 3.0, 3.3, 3.65, 5.5]) * 1e9
        self.assertAlmostEqual(ring.band_step(freqs), 100 * (2.8 / 2.5 - 1), places=9)

    def test_worst_step_in_either_place(self):
        first = np.array([2.3, 2.6, 2.8, 3.0, 3.2, 3.4, 3.7]) * 1e9
        last = np.array([2.3, 2.4, 2.6, 2.8, 3.0, 3.1, 3.7]) * 1e9
        self.assertAlmostEqual(ring.band_step(first), 100 * (2.6 / 2.3 - 1), places=9)
        self.assertAlmostEqual(ring.band_step(last), 100 * (3.7 / 3.1 - 1), places=9)

    def test_no_bands_in_the_range_or_garbled_fail(self):
        with self.assertRaises(MeasureError):
            ring.band_step(np.array([4.0, 4.5, 5.0]) * 1e9)
        with self.assertRaises(MeasureError):
            ring.band_step(np.array([3.0, 2.8, 3.2]) * 1e9)
        with self.assertRaises(MeasureError):
            ring.band_step([])


class LockPoint(unittest.TestCase):
    control = np.array([0.45, 0.475, 0.50, 0.525, 0.55])

    def test_exponential_curve(self):
        freq = 2.0e9 * np.exp(4.0 * (self.control - 0.45))
        voltage, slope, inside = ring.lock_point(self.control, freq, 2.4e9)
        self.assertAlmostEqual(voltage, 0.45 + np.log(1.2) / 4.0, places=9)
        self.assertAlmostEqual(slope / 2.4e9, 4.0, places=6)
        self.assertTrue(inside)

    def test_bending_curve(self):
        # log f = a + b v + c v^2 is matched exactly by the parabola
        def log_f(v):
            return np.log(2.0e9) + 6.0 * (v - 0.45) - 20.0 * (v - 0.45) ** 2

        voltage, slope, _ = ring.lock_point(self.control, np.exp(log_f(self.control)), 3.0e9)
        self.assertAlmostEqual(log_f(voltage), np.log(3.0e9), places=9)
        self.assertAlmostEqual(slope / 3.0e9, 6.0 - 40.0 * (voltage - 0.45), places=6)

    def test_order_of_points_does_not_matter(self):
        freq = 2.0e9 * np.exp(4.0 * (self.control - 0.45))
        order = [3, 0, 4, 1, 2]
        self.assertEqual(ring.lock_point(self.control, freq, 2.6e9),
                         ring.lock_point(self.control[order], freq[order], 2.6e9))

    def test_target_outside_is_extended_and_flagged(self):
        freq = 2.0e9 * np.exp(4.0 * (self.control - 0.45))
        voltage, slope, inside = ring.lock_point(self.control, freq, 1.9e9)
        self.assertFalse(inside)
        self.assertLess(voltage, 0.45)
        self.assertAlmostEqual(voltage, 0.45 + np.log(0.95) / 4.0, places=9)
        voltage, _, inside = ring.lock_point(self.control, freq, 4.0e9)
        self.assertFalse(inside)
        self.assertGreater(voltage, 0.55)

    def test_two_points(self):
        voltage, slope, _ = ring.lock_point([0.5, 0.6], [2.0e9, 4.0e9], 2.0e9 * np.sqrt(2.0))
        self.assertAlmostEqual(voltage, 0.55, places=9)
        self.assertAlmostEqual(slope, 2.0e9 * np.sqrt(2.0) * np.log(2.0) / 0.1, places=0)

    def test_falling_or_garbled_curve_fails(self):
        freq = 2.0e9 * np.exp(4.0 * (self.control - 0.45))
        with self.assertRaises(MeasureError):
            ring.lock_point(self.control, freq[::-1], 2.4e9)
        with self.assertRaises(MeasureError):
            ring.lock_point(self.control, np.append(freq[:-1], np.nan), 2.4e9)
        with self.assertRaises(MeasureError):
            ring.lock_point(self.control[:1], freq[:1], 2.4e9)
        with self.assertRaises(MeasureError):
            ring.lock_point([0.5, 0.5, 0.6], [2.0e9, 2.1e9, 2.2e9], 2.05e9)


class Margins(unittest.TestCase):
    def test_nearer_end_in_either_order(self):
        self.assertAlmostEqual(ring.lock_margin(0.47, 0.45, 0.55), 0.02)
        self.assertAlmostEqual(ring.lock_margin(0.53, 0.45, 0.55), 0.02)
        self.assertAlmostEqual(ring.lock_margin(0.52, 0.45, 0.55), 0.03)

    def test_outside_is_negative(self):
        self.assertAlmostEqual(ring.lock_margin(0.44, 0.45, 0.55), -0.01)
        self.assertAlmostEqual(ring.lock_margin(0.57, 0.45, 0.55), -0.02)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasureError):
            ring.lock_margin(np.nan, 0.45, 0.55)
        with self.assertRaises(MeasureError):
            ring.lock_margin(0.5, 0.55, 0.45)


class Overlap(unittest.TestCase):
    def test_known_bound(self):
        self.assertAlmostEqual(ring.overlap_bound(2.0e9, 0.1e9, 0.5e9), 100 * 1.5 / 1.9)

    def test_bound_holds_for_every_pair(self):
        low = np.array([0.10, 0.12, 0.15, 0.20]) * 1e9
        top = np.array([2.0, 2.4, 2.9, 3.8]) * 1e9
        pairs = [(top[b] - low[b + 1]) / (top[b] - low[b]) * 100 for b in range(3)]
        self.assertLessEqual(ring.overlap_bound(top[0], low[0], low[-1]), min(pairs))

    def test_end_bands_out_of_order_fail(self):
        with self.assertRaises(MeasureError):
            ring.overlap_bound(0.1e9, 2.0e9, 0.5e9)
        with self.assertRaises(MeasureError):
            ring.overlap_bound(2.0e9, 0.5e9, 0.1e9)


class Corner:
    def __init__(self, process):
        self.process = process


class Schedule(unittest.TestCase):
    def test_guard_follows_the_highest_changed_bit(self):
        tt = Corner("tt")
        self.assertEqual(ring.guard(tt, 0, 1), ring.GUARD[0])
        self.assertEqual(ring.guard(tt, 3, 2), ring.GUARD[0])
        self.assertEqual(ring.guard(tt, 1, 3), ring.GUARD[1])
        self.assertEqual(ring.guard(tt, 12, 4), ring.GUARD[3])
        self.assertEqual(ring.guard(tt, 6, 9), ring.MULTI_GUARD)

    def test_settling_scales_with_process(self):
        self.assertAlmostEqual(ring.settling(Corner("ff"), 1e-9) / ring.settling(Corner("tt"), 1e-9),
                               ring.SETTLE_SCALE["ff"])
        self.assertEqual(ring.settling(Corner("sf"), 1e-9), max(ring.SETTLE_SCALE.values()) * 1e-9)

    def test_window_holds_half_a_period_of_the_guess(self):
        slow, fast = 1.0e9, 4.0e9
        self.assertAlmostEqual(ring.window_length(0, (slow, fast)), 0.65 / slow)
        self.assertAlmostEqual(ring.window_length(15, (0.1e9, 0.4e9)), 0.65 / 0.4e9)
        self.assertEqual(ring.window_length(15, (slow, 40e9)), ring.SHORTEST)


class Levels(unittest.TestCase):
    def test_window_points_at_each_supply(self):
        for vdd, upper, preset, top in ((0.70, 0.450, 0.476, 0.550), (0.665, 0.4267, 0.4522, 0.515),
                                        (0.735, 0.4733, 0.4998, 0.585)):
            at = ring.levels(vdd)
            self.assertAlmostEqual(at["upper"], upper, places=4)
            self.assertAlmostEqual(at["preset"], preset, places=4)
            self.assertAlmostEqual(at["top"], top, places=4)
            self.assertEqual(at["low"], 0.25)


if __name__ == "__main__":
    unittest.main()
