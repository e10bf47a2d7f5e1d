"""Known-answer tests of the waveform measurements"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402


def clock(frequency, duty, cycles, delay=0.0, edge=5e-12, points=400):
    """A trapezoidal clock with exact edges: duty counts from the 50 % points."""
    period = 1.0 / frequency
    t = np.linspace(0.0, cycles * period, int(cycles * points) + 1)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.where(phase < high, 1.0, 0.0)
    # ramps centred on each 50 % crossing
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)
    v = np.minimum(np.maximum(rise, wrapped), np.maximum(fall, wrapped))
    return t, v


class Crossings(unittest.TestCase):
    def test_rise_and_fall_are_not_swapped(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 1.0, 1.0, 0.0])
        self.assertTrue(np.allclose(measure.crossings(t, v, 0.5, "rise"), [0.5]))
        self.assertTrue(np.allclose(measure.crossings(t, v, 0.5, "fall"), [2.5]))

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, 1], 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, float("nan"), 0], 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([], [], 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1], [0, 1], 0.5, edge="both")


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        t, v = clock(3.6e9, 0.5, 20)
        self.assertAlmostEqual(measure.frequency(t, v, 0.5) / 3.6e9, 1.0, places=4)

    def test_half_frequency_is_not_mistaken(self):
        t, v = clock(1.8e9, 0.5, 20)
        self.assertAlmostEqual(measure.frequency(t, v, 0.5) / 1.8e9, 1.0, places=4)

    def test_flat_waveform_fails(self):
        t = np.linspace(0, 1e-9, 100)
        with self.assertRaises(measure.MeasureError):
            measure.frequency(t, np.zeros_like(t), 0.5)


class Duty(unittest.TestCase):
    def test_known_duty(self):
        for duty in (0.3, 0.5, 0.62):
            t, v = clock(3.6e9, duty, 10)
            _, duties = measure.duty_cycles(t, v, 0.5)
            self.assertTrue(np.allclose(duties, duty, atol=2e-3), (duty, duties))

    def test_inverted_clock_gives_complement(self):
        t, v = clock(3.6e9, 0.3, 10)
        _, duties = measure.duty_cycles(t, 1.0 - v, 0.5)
        self.assertTrue(np.allclose(duties, 0.7, atol=2e-3))

    def test_worst_cycle_in_either_order(self):
        period = 1 / 3.6e9
        cases = [((0.47, 0.55), 0.05), ((0.55, 0.47), 0.05), ((0.45, 0.52), -0.05), ((0.52, 0.45), -0.05)]
        for (first, second), expected in cases:
            edges = []
            time = 0.0
            for duty in (0.5, first, 0.5, second, 0.5):
                edges.append((time, time + duty * period))
                time += period
            t = [0.0]
            v = [0.0]
            for rise, fall in edges:
                t += [rise + 1e-13, rise + 2e-13, fall + 1e-13, fall + 2e-13]
                v += [0.0, 1.0, 1.0, 0.0]
            t += [time + 1e-13, time + 2e-13]
            v += [0.0, 1.0]
            worst = measure.worst_duty_error(np.array(t), np.array(v), 0.5, 0.5)
            self.assertAlmostEqual(worst, expected, places=3, msg=(first, second))

    def test_start_excludes_early_cycles(self):
        t, v = clock(1e9, 0.5, 10)
        times, _ = measure.duty_cycles(t, v, 0.5, start=5e-9)
        self.assertTrue(np.all(times >= 5e-9))

    def test_no_whole_cycle_fails(self):
        t = np.array([0.0, 1.0, 2.0])
        v = np.array([0.0, 1.0, 1.0])
        with self.assertRaises(measure.MeasureError):
            measure.duty_cycles(t, v, 0.5)


class PhaseError(unittest.TestCase):
    def test_sign_follows_lag(self):
        for shift in (20e-12, -20e-12, 150e-12, -150e-12):
            t, ref = clock(300e6, 0.5, 6, delay=1e-9, points=20000)
            _, fb = clock(300e6, 0.5, 6, delay=1e-9 + shift, points=20000)
            _, errors = measure.phase_errors(t, ref, fb, 0.5)
            self.assertTrue(np.allclose(errors, shift, atol=0.5e-12), (shift, errors))

    def test_missing_feedback_fails(self):
        t, ref = clock(300e6, 0.5, 4)
        with self.assertRaises(measure.MeasureError):
            measure.phase_errors(t, ref, np.zeros_like(ref), 0.5)


class Kvco(unittest.TestCase):
    def test_linear_curve(self):
        control = np.linspace(0.25, 0.55, 7)
        freq = 2.0e9 + 9e9 * (control - 0.25)
        voltage, slope = measure.kvco(control, freq, 3.6e9)
        self.assertAlmostEqual(slope / 9e9, 1.0, places=6)
        self.assertAlmostEqual(voltage, 0.25 + 1.6 / 9, places=6)

    def test_order_of_points_does_not_matter(self):
        control = np.array([0.55, 0.25, 0.4])
        freq = 1e9 + 4e9 * control
        voltage, slope = measure.kvco(control, freq, 2.6e9)
        self.assertAlmostEqual(slope / 4e9, 1.0, places=6)
        self.assertAlmostEqual(voltage, 0.4, places=6)

    def test_falling_curve_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.kvco([0.3, 0.4], [3e9, 2e9], 2.5e9)

    def test_target_outside_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.kvco([0.3, 0.4], [2e9, 3e9], 3.5e9)


class Mean(unittest.TestCase):
    def test_known_average(self):
        t = np.linspace(0, 1, 101)
        self.assertAlmostEqual(measure.mean(t, 2 * t, 0.0, 1.0), 1.0, places=9)
        self.assertAlmostEqual(measure.mean(t, 2 * t, 0.5, 1.0), 1.5, places=9)

    def test_window_outside_fails(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(measure.MeasureError):
            measure.mean(t, t, 0.5, 2.0)
        with self.assertRaises(measure.MeasureError):
            measure.mean(t, t, 0.8, 0.2)


class Transitions(unittest.TestCase):
    def test_known_edges(self):
        # rises over 10 ps and falls over 20 ps, 0 to 1
        t = np.array([0, 10, 20, 50, 70, 100]) * 1e-12
        v = np.array([0, 0, 1, 1, 0, 0.0])
        rise = measure.transition_times(t, v, 0.2, 0.8, "rise")
        fall = measure.transition_times(t, v, 0.2, 0.8, "fall")
        self.assertTrue(np.allclose(rise, 6e-12))
        self.assertTrue(np.allclose(fall, 12e-12))

    def test_levels_in_wrong_order_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.transition_times([0, 1], [0, 1], 0.8, 0.2)


def second_order_step(zeta, natural, step_time, level, size, t):
    """Unity-gain second-order step response, underdamped."""
    elapsed = np.clip(t - step_time, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * natural * elapsed)
    shape = 1 - decay * (np.cos(damped * elapsed) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    return level + size * shape


class Overshoot(unittest.TestCase):
    def test_known_damping(self):
        t = np.linspace(0, 10e-9, 20001)
        for zeta in (0.3, 0.5, 0.7):
            ripple = 1e-3 * np.sin(2 * np.pi * t / 25e-12)
            v = second_order_step(zeta, 2 * np.pi * 1e9, 2e-9, 0.4, 0.01, t) + ripple
            overshoot, step = measure.step_overshoot(t, v, 2e-9, (0.5e-9, 2e-9), (8e-9, 10e-9), 25e-12)
            expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
            self.assertAlmostEqual(overshoot, expected, delta=0.01, msg=zeta)
            self.assertAlmostEqual(step, 0.01, delta=2e-4)

    def test_falling_step(self):
        t = np.linspace(0, 10e-9, 20001)
        v = second_order_step(0.4, 2 * np.pi * 1e9, 2e-9, 0.4, -0.01, t)
        overshoot, step = measure.step_overshoot(t, v, 2e-9, (0.5e-9, 2e-9), (8e-9, 10e-9), 25e-12)
        self.assertAlmostEqual(overshoot, np.exp(-np.pi * 0.4 / np.sqrt(0.84)), delta=0.01)
        self.assertLess(step, 0)

    def test_flat_response_fails(self):
        t = np.linspace(0, 10e-9, 1001)
        with self.assertRaises(measure.MeasureError):
            measure.step_overshoot(t, np.full_like(t, 0.4), 2e-9, (0.5e-9, 2e-9), (8e-9, 10e-9), 25e-12)

    def test_window_outside_fails(self):
        t = np.linspace(0, 10e-9, 1001)
        v = second_order_step(0.4, 2 * np.pi * 1e9, 2e-9, 0.4, 0.01, t)
        with self.assertRaises(measure.MeasureError):
            measure.step_overshoot(t, v, 2e-9, (0.5e-9, 2e-9), (8e-9, 12e-9), 25e-12)


class MarginFromOvershoot(unittest.TestCase):
    def test_known_margins(self):
        for zeta, margin in ((0.3, 33.3), (0.5, 51.8), (1.0, 76.3)):
            overshoot = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0
            self.assertAlmostEqual(measure.margin_from_overshoot(overshoot), margin, delta=0.1)

    def test_more_overshoot_less_margin(self):
        for first, second in ((0.1, 0.3), (0.3, 0.1)):
            low, high = sorted((first, second))
            self.assertGreater(measure.margin_from_overshoot(low), measure.margin_from_overshoot(high))

    def test_no_overshoot_is_critical_damping(self):
        self.assertAlmostEqual(measure.margin_from_overshoot(-0.02), measure.margin_from_overshoot(0.0))

    def test_garbled_overshoot_fails(self):
        for value in (1.0, 1.5, float("nan")):
            with self.assertRaises(measure.MeasureError):
                measure.margin_from_overshoot(value)


def two_pole_loop(gain, first, second, freq):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


class PhaseMargin(unittest.TestCase):
    freq = np.logspace(4, 11, 561)

    def test_two_poles(self):
        loop = two_pole_loop(1000, 1e6, 500e6, self.freq)
        margin, crossover = measure.phase_margin(self.freq, loop)
        expected = 180 - np.degrees(np.arctan(crossover / 1e6) + np.arctan(crossover / 500e6))
        self.assertAlmostEqual(margin, expected, delta=0.3)
        self.assertAlmostEqual(abs(two_pole_loop(1000, 1e6, 500e6, crossover)), 1.0, delta=0.01)
        self.assertAlmostEqual(margin, 38.8, delta=0.5)

    def test_last_crossing_counts(self):
        dip = 1 - 0.999 * np.exp(-np.log(self.freq / 10e6) ** 2 / 0.01)
        loop = two_pole_loop(1000, 1e6, 500e6, self.freq) * dip
        margin, crossover = measure.phase_margin(self.freq, loop)
        self.assertGreater(crossover, 100e6)

    def test_sign_swap_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.freq, -two_pole_loop(1000, 1e6, 500e6, self.freq))

    def test_no_crossover_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.freq, two_pole_loop(0.5, 1e6, 500e6, self.freq))
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.freq[:100], two_pole_loop(1000, 1e6, 500e6, self.freq[:100]))


class Bandwidth(unittest.TestCase):
    def test_single_pole(self):
        freq = np.logspace(5, 11, 481)
        response = 1 / (1 + 1j * freq / 100e6)
        self.assertAlmostEqual(measure.bandwidth(freq, response) / 100e6, 1.0, delta=0.01)
        self.assertAlmostEqual(measure.bandwidth(freq, 0.5 * response) / 100e6, 1.0, delta=0.01)

    def test_flat_response_fails(self):
        freq = np.logspace(5, 9, 100)
        with self.assertRaises(measure.MeasureError):
            measure.bandwidth(freq, np.ones_like(freq))


class Spectrum(unittest.TestCase):
    freq = np.logspace(5, 9, 161)

    def test_largest_at_either_end(self):
        for peak in (1e6, 150e6):
            values = 1 + 4 * np.exp(-np.log(self.freq / peak) ** 2 / 0.001)
            self.assertAlmostEqual(measure.band_max(self.freq, values, 1e6, 150e6), 5.0, delta=0.05)

    def test_outside_band_ignored(self):
        values = np.where(self.freq > 200e6, 9.0, 1.0)
        self.assertEqual(measure.band_max(self.freq, values, 1e6, 150e6), 1.0)

    def test_band_not_covered_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.band_max(self.freq[:100], np.ones(100), 1e6, 150e6)
        with self.assertRaises(measure.MeasureError):
            measure.value_at(self.freq, np.ones_like(self.freq), 2e9)

    def test_value_at(self):
        values = 1e7 / self.freq
        self.assertAlmostEqual(measure.value_at(self.freq, values, 10e6), 1.0, delta=0.01)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.band_max(self.freq[::-1], np.ones_like(self.freq), 1e6, 150e6)
        with self.assertRaises(measure.MeasureError):
            measure.band_max(self.freq, np.ones(10), 1e6, 150e6)


class Windows(unittest.TestCase):
    def test_whole_periods(self):
        edges = np.arange(0, 10e-9, 1e-9)
        self.assertTrue(np.allclose(measure.whole_periods(edges, 2.5e-9, 7.5e-9), (3e-9, 7e-9, 4)))
        self.assertTrue(np.allclose(measure.whole_periods(edges, 2.5e-9, 8.5e-9), (3e-9, 7e-9, 4)))
        with self.assertRaises(measure.MeasureError):
            measure.whole_periods(edges, 2.5e-9, 3.5e-9)

    def test_moving_average_removes_ripple(self):
        t = np.linspace(0, 10e-9, 4001)
        centres, averaged = measure.moving_average(t, 0.5 + 0.1 * np.sin(2 * np.pi * t / 1e-9), 1e-9)
        self.assertTrue(np.allclose(averaged, 0.5, atol=1e-3))
        with self.assertRaises(measure.MeasureError):
            measure.moving_average(t, t, 20e-9)


def pulses(widths, period=280e-12, edge=5e-12, step=0.5e-12):
    """High pulses of the given widths, one a period, on a fine grid."""
    t = np.arange(0.0, period * (len(widths) + 1), step)
    v = np.zeros_like(t)
    for index, width in enumerate(widths):
        begin = (index + 0.5) * period
        rise = np.clip((t - begin + edge / 2) / edge, 0, 1)
        fall = np.clip((begin + width + edge / 2 - t) / edge, 0, 1)
        v = np.maximum(v, np.minimum(rise, fall))
    return t, v


class LongestPhase(unittest.TestCase):
    def test_longest_high_in_either_order(self):
        for widths in ([120e-12, 140e-12, 130e-12], [140e-12, 130e-12, 120e-12], [120e-12, 130e-12, 140e-12]):
            with self.subTest(widths=widths):
                t, v = pulses(widths)
                self.assertAlmostEqual(measure.longest_phase(t, v, 0.5, 0.0, t[-1]), 140e-12, delta=0.05e-12)

    def test_low_phase_is_the_complement(self):
        t, v = pulses([120e-12, 140e-12, 130e-12])
        # Low phases between pulses: 280 - 120 and 280 - 140; the leading and trailing ones are not whole
        self.assertAlmostEqual(measure.longest_phase(t, v, 0.5, 0.0, t[-1], high=False), 160e-12, delta=0.05e-12)
        self.assertAlmostEqual(measure.longest_phase(t, 1 - v, 0.5, 0.0, t[-1]), 160e-12, delta=0.05e-12)

    def test_window_keeps_only_whole_phases(self):
        t, v = pulses([120e-12, 140e-12, 130e-12])
        # The 140 ps pulse begins at 420 ps and ends at 560 ps
        self.assertAlmostEqual(measure.longest_phase(t, v, 0.5, 430e-12, t[-1]), 130e-12, delta=0.05e-12)
        self.assertAlmostEqual(measure.longest_phase(t, v, 0.5, 0.0, 550e-12), 120e-12, delta=0.05e-12)

    def test_no_phase_or_a_bad_window_fails(self):
        t, v = pulses([120e-12, 140e-12])
        for start, stop in ((430e-12, 550e-12), (500e-12, 400e-12), (-1e-9, 500e-12), (0.0, 1.0), (0.0, float("nan"))):
            with self.subTest(start=start, stop=stop), self.assertRaises(measure.MeasureError):
                measure.longest_phase(t, v, 0.5, start, stop)
        with self.assertRaises(measure.MeasureError):
            measure.longest_phase(t, np.zeros_like(t), 0.5, 0.0, t[-1])
        with self.assertRaises(measure.MeasureError):
            measure.longest_phase(t, v[:-1], 0.5, 0.0, t[-2])


if __name__ == "__main__":
    unittest.main()
