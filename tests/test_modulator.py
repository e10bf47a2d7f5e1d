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


class Schedule(unittest.TestCase):
    def setUp(self):
        self.changes, self.sweep, self.blocks, self.cycles = modulator.schedule()

    def test_every_code_is_swept_once_at_the_safe_phase(self):
        self.assertEqual(sorted(self.sweep), list(range(modulator.CODES)))
        for code in range(1, modulator.CODES):
            cycle = self.sweep[code]
            self.assertIn((cycle - 1, modulator.SAFE, code), self.changes)
        self.assertEqual(len(set(self.sweep.values())), modulator.CODES)

    def test_every_phase_sees_both_directions(self):
        for low, high, first, end in self.blocks:
            seen = set()
            for cycle, phase, code in self.changes:
                if first <= cycle < end - 1:
                    self.assertIn(code, (low, high))
                    seen.add((int(phase % 1 * modulator.PHASES), code == high))
            self.assertEqual(seen, {(index, up) for index in range(modulator.PHASES) for up in (True, False)})

    def test_pairs_fill_the_period(self):
        phases = sorted({round(phase % 1, 9) for cycle, phase, _ in self.changes
                         if cycle >= self.blocks[0][2] - 2 and phase != modulator.SAFE})
        pairs = len(modulator.STEPS) + len(modulator.JUMPS)
        self.assertEqual(len(phases), modulator.PHASES * pairs)
        self.assertLess(max(np.diff(phases + [phases[0] + 1])), 1.01 / (modulator.PHASES * pairs))

    def test_changes_are_at_least_half_a_period_apart(self):
        times = [cycle + phase for cycle, phase, _ in self.changes]
        self.assertEqual(times, sorted(times))
        self.assertGreaterEqual(min(np.diff(times)), 0.5 - 1e-9)

    def test_run_covers_every_measured_cycle(self):
        last = max(max(self.sweep.values()), max(block[3] for block in self.blocks))
        self.assertLess(last, self.cycles)


class CodeSources(unittest.TestCase):
    def test_edges_of_one_change(self):
        changes = [(0, modulator.SAFE, 0), (3, 0.25, 5)]
        text = modulator.code_sources(changes)
        start = modulator.SOURCE_RISE + 3.25 * modulator.PERIOD - modulator.EDGE / 2
        for bit in range(modulator.BITS):
            line = next(line for line in text.splitlines() if line.startswith(f"Vm{bit} "))
            if 5 >> bit & 1:
                self.assertIn(f"{start:.6e} {{0*vdd}} {start + modulator.EDGE:.6e} {{1*vdd}}", line)
            else:
                self.assertNotIn(f"{start:.6e}", line)
        self.assertEqual(text.count("Rm"), modulator.BITS)


class Deck(unittest.TestCase):
    class Stub:
        name = "tt"
        header = "header.spice"

        def cells(self, names):
            return ""

    def test_step_and_stop(self):
        changes, _, _, cycles = modulator.schedule()
        text = modulator.deck(self.Stub(), changes, cycles)
        fields = next(line for line in text.splitlines() if line.startswith("tran ")).split()
        self.assertAlmostEqual(float(fields[1]), modulator.STEP)
        self.assertAlmostEqual(float(fields[4]), modulator.STEP)
        self.assertAlmostEqual(float(fields[2]), (cycles + 2) * modulator.PERIOD, delta=1e-13)

    def test_clock_is_half_high(self):
        changes, _, _, cycles = modulator.schedule()
        text = modulator.deck(self.Stub(), changes, cycles)
        fields = next(line for line in text.splitlines() if line.startswith("Vsrc ")).split("(")[1].split()
        delay, rise, fall, high, period = (float(value.rstrip(")")) for value in fields[2:7])
        self.assertAlmostEqual(rise + high + fall / 2 - rise / 2, period / 2, delta=1e-15)
        self.assertAlmostEqual(period, modulator.PERIOD, delta=1e-16)

if __name__ == "__main__":
    unittest.main()
