"""Known-answer tests of the divider and detector measurements"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402


def pulses(times, widths, stop, edge=2e-12, points=20001):
    """Unit pulses starting at times, each of its width at the 0.5 crossings."""
    t = np.linspace(0.0, stop, points)
    v = np.zeros_like(t)
    for start, width in zip(times, widths):
        rise = np.clip((t - start + edge / 2) / edge, 0, 1)
        fall = np.clip((start + width + edge / 2 - t) / edge, 0, 1)
        v = np.maximum(v, np.minimum(rise, fall))
    return t, v


class CycleCounts(unittest.TestCase):
    def test_known_counts(self):
        clock = np.arange(1, 41) * 100e-12
        divided = clock[[1, 9, 19, 31]] + 20e-12
        print("counting clock edges in three divided cycles")
        self.assertEqual(list(measure.cycle_counts(clock, divided)), [8, 10, 12])

    def test_edge_on_a_clock_edge_counts_once(self):
        clock = np.arange(1, 21) * 1.0
        self.assertEqual(list(measure.cycle_counts(clock, [2.0, 10.0, 18.0])), [8, 8])

    def test_missing_or_garbled_input_fails(self):
        clock = np.arange(1, 21) * 1.0
        for divided in ([], [5.0], [9.0, 5.0], [5.0, np.nan]):
            with self.assertRaises(measure.MeasureError):
                measure.cycle_counts(clock, divided)
        with self.assertRaises(measure.MeasureError):
            measure.cycle_counts(clock, [5.0, 25.0])
        with self.assertRaises(measure.MeasureError):
            measure.cycle_counts([], [5.0, 9.0])


class EdgeDelays(unittest.TestCase):
    def test_known_delay(self):
        clock = np.arange(10) * 100e-12
        edges = clock[[2, 6]] + 18e-12
        print("delay from the latest clock edge")
        self.assertTrue(np.allclose(measure.edge_delays(clock, edges), 18e-12))

    def test_delay_longer_than_a_period_reads_from_the_latest_edge(self):
        self.assertTrue(np.allclose(measure.edge_delays([0.0, 1.0, 2.0], [2.25]), 0.25))

    def test_edge_before_the_clock_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.edge_delays([1.0, 2.0], [0.5])
        with self.assertRaises(measure.MeasureError):
            measure.edge_delays([1.0, 2.0], [])


class HighTime(unittest.TestCase):
    def test_known_pulses(self):
        t, v = pulses([1e-9, 2e-9], [100e-12, 30e-12], 4e-9)
        print("high time of two pulses")
        self.assertAlmostEqual(measure.high_time(t, v, 0.5, 0, 4e-9) * 1e12, 130, places=1)
        self.assertAlmostEqual(measure.high_time(t, v, 0.5, 1.5e-9, 4e-9) * 1e12, 30, places=1)

    def test_window_that_cuts_a_pulse(self):
        t, v = pulses([1e-9], [200e-12], 2e-9)
        self.assertAlmostEqual(measure.high_time(t, v, 0.5, 1.05e-9, 2e-9) * 1e12, 150, places=1)
        self.assertAlmostEqual(measure.high_time(t, v, 0.5, 0, 1.05e-9) * 1e12, 50, places=1)

    def test_inverted_signal_gives_the_complement(self):
        t, v = pulses([1e-9], [200e-12], 2e-9)
        self.assertAlmostEqual(measure.high_time(t, 1 - v, 0.5, 0, 2e-9) * 1e12, 1800, places=1)

    def test_window_outside_fails(self):
        t, v = pulses([1e-9], [200e-12], 2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.high_time(t, v, 0.5, 1e-9, 3e-9)
        with self.assertRaises(measure.MeasureError):
            measure.high_time(t[::-1], v, 0.5, 0, 1e-9)


class ChargePerRise(unittest.TestCase):
    def test_known_charge(self):
        # a 1 fF load charged to 0.7 V on each rise and discharged on each fall
        t, v = pulses([1e-9, 3e-9, 5e-9], [1e-9, 1e-9, 1e-9], 7e-9)
        i = 1e-15 * 0.7 * np.gradient(v, t)
        print("charge on each rising edge of a 1 fF load")
        charges = measure.charge_per_rise(t, i, v, 0.5)
        self.assertEqual(charges.size, 2)
        self.assertTrue(np.allclose(charges, 0.7e-15, rtol=1e-3))

    def test_sign_follows_the_current(self):
        t, v = pulses([1e-9, 3e-9, 5e-9], [1e-9, 1e-9, 1e-9], 7e-9)
        i = -1e-15 * np.gradient(v, t)
        self.assertTrue(np.all(measure.charge_per_rise(t, i, v, 0.5) < 0))

    def test_no_whole_edge_fails(self):
        t, v = pulses([1e-9], [5e-9], 4e-9)
        with self.assertRaises(measure.MeasureError):
            measure.charge_per_rise(t, np.zeros_like(t), v, 0.5)


class FirstPulse(unittest.TestCase):
    def test_known_pulse(self):
        t, v = pulses([1e-9, 2e-9], [35e-12, 300e-12], 3e-9)
        print("first pulse after a start time")
        begin, end = measure.first_pulse(t, v, 0.5, 1.5e-9, 3e-9)
        self.assertAlmostEqual(begin * 1e12, 2000, places=1)
        self.assertAlmostEqual((end - begin) * 1e12, 300, places=1)

    def test_low_pulse_of_the_complement(self):
        t, v = pulses([1e-9], [35e-12], 2e-9)
        begin, end = measure.first_pulse(t, 1 - v, 0.5, 0, 2e-9, high=False)
        self.assertAlmostEqual(begin * 1e12, 1000, places=1)
        self.assertAlmostEqual((end - begin) * 1e12, 35, places=1)
        with self.assertRaises(measure.MeasureError):
            measure.first_pulse(t, 1 - v, 0.5, 0, 2e-9)

    def test_missing_or_open_pulse_fails(self):
        t, v = pulses([1e-9], [35e-12], 2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.first_pulse(t, v, 0.5, 1.1e-9, 2e-9)
        t, v = pulses([1e-9], [5e-9], 2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.first_pulse(t, v, 0.5, 0, 2e-9)


if __name__ == "__main__":
    unittest.main()
