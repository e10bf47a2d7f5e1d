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


def decay(times, start, step, tau, offset=0.0):
    """fb minus ref of a loop that recovers with one time constant from a reference step at start.

    Every run starts at -step, whatever its static offset, as the settling run and the model do
    when the reference is placed behind fb at release.
    """
    errors = np.full(times.size, offset)
    after = times >= start
    errors[after] += (-step - offset) * np.exp(-(times[after] - start) / tau)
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
        self.times = response.reference_edges(6.02e-9, PERIOD, 130e-9)

    def difference(self, first, second, window=110e-9):
        return response.step_difference(first, second, 6e-9, 20e-12, window)

    def recovery(self, tau, offset=0.0, step=20e-12, times=None):
        times = self.times if times is None else times
        return times, decay(times, 6e-9, step, tau, offset)

    def test_same_response_is_zero(self):
        self.assertAlmostEqual(self.difference(self.recovery(20e-9, -3e-12), self.recovery(20e-9, -3e-12)), 0.0)

    def test_static_offset_counts(self):
        # 2 ps apart once settled, 10 % of the step
        for a, b in ((self.recovery(10e-9, -3e-12), self.recovery(10e-9, -1e-12)),
                     (self.recovery(10e-9, -1e-12), self.recovery(10e-9, -3e-12))):
            self.assertAlmostEqual(self.difference(a, b), 10.0, delta=0.01)

    def test_slower_response_gives_its_difference(self):
        # The largest of a - a^2 with a = exp(-t / 40 ns) is 1/4, sampled here at 26.7 ns
        for a, b in ((self.recovery(20e-9), self.recovery(40e-9)), (self.recovery(40e-9), self.recovery(20e-9))):
            self.assertAlmostEqual(self.difference(a, b), 24.98, delta=0.05)

    def test_response_twice_as_fast_differs(self):
        self.assertGreater(self.difference(self.recovery(20e-9), self.recovery(10e-9)), 20.0)

    def test_response_from_the_wrong_step_fails(self):
        good = self.recovery(20e-9)
        for wrong in (self.recovery(20e-9, step=-20e-12), self.recovery(20e-9, step=10e-12)):
            for a, b in ((good, wrong), (wrong, good)):
                with self.assertRaises(measure.MeasureError):
                    self.difference(a, b)

    def test_responses_from_other_edges_fail(self):
        late = self.times[1:]
        with self.assertRaises(measure.MeasureError):
            self.difference(self.recovery(20e-9), (late, decay(late, late[0], 20e-12, 20e-9)))

    def test_missing_data_fails(self):
        good = self.recovery(20e-9)
        short = self.times[self.times < 90e-9]
        garbled = decay(self.times, 6e-9, 20e-12, 20e-9)
        garbled[10] = np.nan
        for other in (self.recovery(20e-9, times=short), (self.times, np.zeros(3)), (self.times, garbled)):
            with self.assertRaises(measure.MeasureError):
                self.difference(good, other)
        with self.assertRaises(measure.MeasureError):
            response.step_difference(good, good, 6e-9, 0.0, 110e-9)
        with self.assertRaises(measure.MeasureError):
            response.step_difference(good, good, 6e-9, 20e-12, 0.0)


class WideThreshold(unittest.TestCase):
    def test_fraction_of_the_reset_pulse(self):
        self.assertAlmostEqual(response.wide_threshold(27.1e-12, 0.55), 14.905e-12, delta=1e-15)
        self.assertAlmostEqual(response.wide_threshold(47.7e-12, 0.55), 26.235e-12, delta=1e-15)

    def test_bad_input_fails(self):
        for reset, fraction in ((0.0, 0.55), (np.nan, 0.55), (-27e-12, 0.55), (27e-12, 0.0), (27e-12, 1.5)):
            with self.assertRaises(measure.MeasureError):
                response.wide_threshold(reset, fraction)


class HoldChecks(unittest.TestCase):
    """A run that ends 30 ns after both flags rise at 100 ns, with clean signals unless a case plants a fault."""

    def setUp(self):
        self.t = np.linspace(0, 130e-9, 13001)
        self.both = np.where(self.t >= 100e-9, 0.7, 0.0)
        self.wide = np.where((self.t > 20e-9) & (self.t < 30e-9), 0.7, 0.0)
        self.clocks = np.arange(1e-9, 130e-9, 4 * PERIOD)
        self.codes = np.where(self.clocks < 60e-9, 29, 28)
        self.edges = response.reference_edges(3.02e-9, PERIOD, 129e-9)
        self.errors = np.where(self.edges < 60e-9, -20e-12, -3e-12)

    def checks(self, threshold=15e-12, limit=180e-9, **planted):
        values = {"t": self.t, "both": self.both, "wide": self.wide, "clocks": self.clocks,
                  "codes": self.codes, "edges": self.edges, "errors": self.errors}
        values.update(planted)
        return response.hold_checks(values["t"], values["both"], values["wide"], values["clocks"],
                                    values["codes"], values["edges"], values["errors"], 30e-9, limit,
                                    threshold, 0.35)

    def failed(self, checks):
        return [name for name, ok in checks.items() if not ok]

    def test_clean_run_holds(self):
        self.assertEqual(self.failed(self.checks()), [])

    def test_run_at_its_limit_fails(self):
        self.assertEqual(self.failed(self.checks(limit=130e-9)), ["the run stopped before its limit"])

    def test_flag_drop_in_the_hold_fails(self):
        both = self.both.copy()
        both[(self.t > 115e-9) & (self.t < 116e-9)] = 0.0
        self.assertEqual(self.failed(self.checks(both=both)), ["both flags set"])

    def test_wide_in_the_hold_fails(self):
        wide = np.where((self.t > 120e-9) & (self.t < 121e-9), 0.7, 0.0)
        self.assertEqual(self.failed(self.checks(wide=wide)), ["wide low"])

    def test_phase_outside_the_threshold_fails_either_way(self):
        for sign in (1, -1):
            errors = self.errors.copy()
            errors[-3] = sign * 16e-12
            self.assertEqual(self.failed(self.checks(errors=errors)), ["phase inside the wide threshold"])
            self.assertEqual(self.failed(self.checks(errors=errors, threshold=32e-12)), [])

    def test_code_move_in_the_hold_fails(self):
        codes = np.where(self.clocks < 110e-9, 29, 28)
        self.assertEqual(self.failed(self.checks(codes=codes)), ["code still"])

    def test_run_shorter_than_the_hold_fails(self):
        short = self.t < 20e-9
        checks = self.checks(t=self.t[short], both=np.full(short.sum(), 0.7), wide=np.zeros(short.sum()))
        self.assertIn("the run lasted the hold", self.failed(checks))

    def test_garbled_input_fails(self):
        for planted in ({"both": self.both[:-1]}, {"t": self.t[::-1]}, {"codes": self.codes[:-1]},
                        {"errors": self.errors[:-2]}):
            with self.assertRaises(measure.MeasureError):
                self.checks(**planted)
        with self.assertRaises(measure.MeasureError):
            self.checks(threshold=0.0)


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
