"""Known-answer tests of the reference clock and the step-response comparison"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import response  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 300e6


def decay(times, step_at, step, tau, offset=0.0):
    """fb minus ref of a loop that recovers from a reference step with one time constant."""
    errors = np.full(times.size, offset)
    after = times >= step_at
    errors[after] += -step * np.exp(-(times[after] - step_at) / tau)
    return errors


class ReferenceEdges(unittest.TestCase):
    def test_step_moves_only_later_edges(self):
        edges = response.reference_edges(1e-9, PERIOD, 30e-9, step_at=12e-9, step=20e-12)
        plain = response.reference_edges(1e-9, PERIOD, 30e-9)
        moved = edges - plain
        self.assertTrue(np.allclose(moved[plain < 12e-9], 0))
        self.assertTrue(np.allclose(moved[plain >= 12e-9], 20e-12))
        self.assertAlmostEqual(np.mean(np.diff(plain)), PERIOD, places=15)

    def test_pwl_rises_at_each_edge(self):
        edges = response.reference_edges(1e-9, PERIOD, 12e-9, step_at=5e-9, step=-30e-12)
        line = response.pwl_clock("Vref", "ref", edges, PERIOD, 0.7)
        values = [float(x) for x in line[line.index("(") + 1:-1].split()]
        t, v = np.array(values[0::2]), np.array(values[1::2])
        self.assertTrue(np.allclose(measure.crossings(t, v, 0.35, "rise"), edges, atol=1e-15))
        self.assertTrue(np.allclose(measure.crossings(t, v, 0.35, "fall"), edges + PERIOD / 2, atol=1e-15))

    def test_bad_reference_fails(self):
        with self.assertRaises(measure.MeasureError):
            response.reference_edges(1e-9, 0.0, 10e-9)
        with self.assertRaises(measure.MeasureError):
            response.pwl_clock("V", "n", np.array([0.0, 1e-9]), PERIOD, 0.7)


class StepDifference(unittest.TestCase):
    def setUp(self):
        self.times = response.reference_edges(1e-9, PERIOD, 200e-9)

    def test_same_response_with_another_offset_is_zero(self):
        first = (self.times, decay(self.times, 20e-9, 20e-12, 30e-9, offset=-2e-12))
        second = (self.times, decay(self.times, 20e-9, 20e-12, 30e-9, offset=3e-12))
        self.assertAlmostEqual(response.step_difference(first, second, 20e-9, 20e-12, 150e-9), 0.0)

    def test_slower_response_gives_its_difference(self):
        first = (self.times, decay(self.times, 20e-9, 20e-12, 30e-9))
        second = (self.times, decay(self.times, 20e-9, 20e-12, 60e-9))
        grid = self.times[(self.times >= 20e-9) & (self.times <= 170e-9)] - 20e-9
        expected = np.max(np.abs(np.exp(-grid / 30e-9) - np.exp(-grid / 60e-9))) * 100
        for a, b in ((first, second), (second, first)):
            self.assertAlmostEqual(response.step_difference(a, b, 20e-9, 20e-12, 150e-9), expected, places=6)

    def test_wrong_sign_counts_double(self):
        first = (self.times, decay(self.times, 20e-9, 20e-12, 30e-9))
        second = (self.times, decay(self.times, 20e-9, -20e-12, 30e-9))
        first_edge = self.times[self.times >= 20e-9][0] - 20e-9
        expected = 200.0 * np.exp(-first_edge / 30e-9)
        self.assertAlmostEqual(response.step_difference(first, second, 20e-9, 20e-12, 150e-9), expected, places=6)

    def test_missing_data_fails(self):
        good = (self.times, decay(self.times, 20e-9, 20e-12, 30e-9))
        late = self.times[self.times > 25e-9]
        with self.assertRaises(measure.MeasureError):
            response.step_difference(good, (late, np.zeros(late.size)), 20e-9, 20e-12, 150e-9)
        with self.assertRaises(measure.MeasureError):
            response.step_difference(good, (self.times, np.zeros(3)), 20e-9, 20e-12, 150e-9)
        with self.assertRaises(measure.MeasureError):
            response.step_difference(good, good, 20e-9, 0.0, 150e-9)


class WordsAgree(unittest.TestCase):
    def test_true_words_agree(self):
        self.assertTrue(response.words_agree(24, 19, 155e-12, 123e-12, 6.4e-12))

    def test_swapped_words_fail(self):
        self.assertFalse(response.words_agree(19, 24, 155e-12, 123e-12, 6.4e-12))

    def test_words_at_twice_the_cell_fail(self):
        self.assertFalse(response.words_agree(12, 10, 155e-12, 123e-12, 6.4e-12))

    def test_words_behind_by_a_common_latency_agree(self):
        # 3.4 cells of latency in both words, as the converter at tt reads them
        self.assertTrue(response.words_agree(19, 17, 143.7e-12, 134.1e-12, 6.49e-12))

    def test_words_behind_by_unequal_amounts_fail(self):
        self.assertFalse(response.words_agree(19, 14, 143.7e-12, 134.1e-12, 6.49e-12))
        self.assertFalse(response.words_agree(14, 17, 143.7e-12, 134.1e-12, 6.49e-12))

    def test_words_longer_than_the_phases_fail(self):
        self.assertFalse(response.words_agree(30, 25, 155e-12, 123e-12, 6.4e-12))

    def test_bad_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            response.words_agree(24, 19, 155e-12, 123e-12, 0.0)


class DutySteps(unittest.TestCase):
    # Falling reference edges every period from 2 ns; steps on edges 1, 5, 9 (sel falls 30 ps later)
    falls = 2e-9 + PERIOD * np.arange(14)

    def test_instants_of_each_step(self):
        sel_falls = self.falls[[1, 5, 9]] + 30e-12
        sel_rises = self.falls[[3, 7, 11]] + 30e-12
        steps = response.duty_steps(sel_falls, sel_rises, self.falls, self.falls[-1])
        self.assertEqual(len(steps), 3)
        first = steps[0]
        self.assertAlmostEqual(first["high_latch"], self.falls[2], places=15)
        self.assertAlmostEqual(first["sel_rise"], self.falls[3] + 30e-12, places=15)
        self.assertAlmostEqual(first["low_latch"], self.falls[4], places=15)
        self.assertAlmostEqual(first["update"], self.falls[5], places=15)
        self.assertLess(first["high_latch"], first["sel_rise"])

    def test_a_step_past_the_stop_is_left_out(self):
        sel_falls = self.falls[[1, 5, 9]] + 30e-12
        sel_rises = self.falls[[3, 7, 11]] + 30e-12
        self.assertEqual(len(response.duty_steps(sel_falls, sel_rises, self.falls, self.falls[12])), 2)
        self.assertEqual(len(response.duty_steps(sel_falls, sel_rises, self.falls, self.falls[4])), 0)

    def test_old_schedule_and_an_early_fall_raise(self):
        # sel for one whole clk75 cycle each phase, toggled on every step: no high word before the rise
        with self.assertRaises(MeasureError):
            response.duty_steps(self.falls[[1, 9]] + 30e-12, self.falls[[5]] + 30e-12 - PERIOD, self.falls,
                                self.falls[-1])
        # sel falling again one cycle after the low word, before the update
        with self.assertRaises(MeasureError):
            response.duty_steps(self.falls[[1, 4]] + 30e-12, self.falls[[3]] + 30e-12, self.falls, self.falls[-1])

    def test_no_sel_edges_give_no_step(self):
        self.assertEqual(response.duty_steps([], [], self.falls, self.falls[-1]), [])


if __name__ == "__main__":
    unittest.main()
