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
from model.spice import SimError  # noqa: E402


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


class Converter:
    """A converter whose latches set at fixed x widths."""

    def __init__(self, first, cell, skew_high, skew_low, jitter=0.0, seed=1):
        rng = np.random.default_rng(seed)
        self.thresholds = first + cell * np.arange(bench.BITS) + rng.uniform(-jitter, jitter, bench.BITS)
        self.skew = {"high": skew_high, "low": skew_low}
        self.cell = cell
        self.timed = 0

    def count(self, width):
        return int(np.sum(self.thresholds <= width))

    def width(self, plan, high):
        return high + self.skew["high"] if plan == "high" else bench.PERIOD - high + self.skew["low"]

    def flip(self):
        """The flip on a 0.01 ps grid."""
        highs = np.arange(100e-12, 180e-12, 0.01e-12)
        ordered = np.sort(self.thresholds)
        flipped = (np.searchsorted(ordered, self.width("high", highs), side="right")
                   >= np.searchsorted(ordered, self.width("low", highs), side="right"))
        if not flipped.any():
            raise AssertionError("no flip")
        return highs[np.argmax(flipped)]

    def centre(self):
        return bench.PERIOD / 2 + (self.skew["low"] - self.skew["high"]) / 2

    def time_window(self, plan, high, name):
        # the pin never lands exactly on the high time asked for
        measured = high + 0.03e-12
        self.timed += 1
        return measured, self.count(self.width(plan, measured))

    def search(self, first_high):
        """The bench's search from a first pair run at first_high."""
        prior = (self.centre() - 0.525 * self.cell - 0.3e-12, self.centre() + 0.3e-12)
        search = bench.FlipSearch(prior, self.cell)
        search.add("high", first_high, self.count(self.width("high", first_high)))
        search.add("low", first_high, self.count(self.width("low", first_high)))
        search.update()
        return search


class Balance(unittest.TestCase):
    def run_search(self, converter, first_high):
        search = converter.search(first_high)
        point, runs = bench.narrow(search, converter.time_window)
        return search, point, runs

    def test_known_flip(self):
        print("balance search: flip 2.3 ps below the skew centre", flush=True)
        # the nearest latch sets 2.3 ps above the x width at the centre
        converter = Converter(0.0, 6.7e-12, -4.8e-12, -5.7e-12)
        converter.thresholds += converter.centre() - 4.8e-12 + 2.3e-12 - 20 * 6.7e-12
        truth = converter.flip()
        self.assertAlmostEqual(truth, converter.centre() - 2.3e-12, delta=0.02e-12)
        search, point, runs = self.run_search(converter, converter.centre() - 1.5e-12)
        self.assertLessEqual(search.top - search.bottom, bench.BRACKET_PS * 1e-12)
        self.assertTrue(search.bottom <= truth <= search.top + 0.05e-12)
        self.assertAlmostEqual(point, truth, delta=0.75e-12)

    def test_every_phase_of_the_chain(self):
        print("balance search: latch thresholds across one cell, three corners' cells", flush=True)
        for cell in (5.07e-12, 6.71e-12, 9.07e-12):
            for offset in np.arange(0, cell, cell / 17):
                for first in (-2.5e-12, 0.0, 1.0e-12):
                    converter = Converter(100e-12 + offset - 15 * cell, cell, -4.8e-12, -5.7e-12,
                                          jitter=0.4e-12, seed=int(offset * 1e14))
                    truth = converter.flip()
                    search, point, runs = self.run_search(converter, converter.centre() + first)
                    self.assertTrue(search.bottom - 0.05e-12 <= truth <= search.top + 0.05e-12,
                                    f"cell {cell} offset {offset}: {truth} outside "
                                    f"{search.bottom} to {search.top}")
                    self.assertLessEqual(converter.timed, bench.MAX_WINDOWS - 2)

    def test_flip_far_from_the_prior(self):
        print("balance search: skews that put the flip outside the prior", flush=True)
        converter = Converter(60e-12, 6.7e-12, -4.8e-12, -5.7e-12)
        truth = converter.flip()
        search = bench.FlipSearch((truth - 70e-12, truth - 66e-12), converter.cell)
        first = truth - 1e-12
        search.add("high", first, converter.count(converter.width("high", first)))
        search.add("low", first, converter.count(converter.width("low", first)))
        search.update()
        self.assertGreater(search.top, truth)
        point, _ = bench.narrow(search, converter.time_window)
        self.assertAlmostEqual(point, truth, delta=0.75e-12)

    def test_either_order_of_windows(self):
        windows = [("high", 136e-12, 17), ("low", 136e-12, 18), ("high", 138e-12, 18),
                   ("low", 137e-12, 18), ("high", 137e-12, 17)]
        brackets = []
        for order in (windows, windows[::-1]):
            search = bench.FlipSearch((130e-12, 140e-12), 6.7e-12)
            for plan, high, ones in order:
                search.add(plan, high, ones)
            search.update()
            brackets.append((search.bottom, search.top))
        self.assertEqual(brackets[0], brackets[1])
        self.assertAlmostEqual(brackets[0][0], 137e-12)
        self.assertAlmostEqual(brackets[0][1], 138e-12)

    def test_garbled_windows_fail(self):
        search = bench.FlipSearch((130e-12, 140e-12), 6.7e-12)
        with self.assertRaises(bench.BenchError):
            search.add("middle", 135e-12, 17)
        with self.assertRaises(bench.BenchError):
            search.add("high", np.nan, 17)
        with self.assertRaises(bench.BenchError):
            search.add("low", 135e-12, bench.BITS + 1)
        with self.assertRaises(bench.BenchError):
            bench.FlipSearch((140e-12, 130e-12), 6.7e-12)
        with self.assertRaises(bench.BenchError):
            bench.FlipSearch((130e-12, 140e-12), np.nan)

        # flipped at 135 ps and not at 137 ps cannot both hold
        search.add("high", 135e-12, 18)
        search.add("low", 135e-12, 17)
        search.add("high", 137e-12, 16)
        search.add("low", 137e-12, 17)
        with self.assertRaises(bench.BenchError):
            search.update()

    def test_search_that_never_narrows_fails(self):
        print("balance search: runs that miss their high time, and garbled counts", flush=True)
        for time_window in (lambda plan, high, name: (high + 50e-12, 17),
                            lambda plan, high, name: (high, -1)):
            search = bench.FlipSearch((130e-12, 140e-12), 6.7e-12)
            search.add("high", 135e-12, 17)
            search.add("low", 135e-12, 18)
            search.update()
            with self.assertRaises(bench.BenchError):
                bench.narrow(search, time_window)


class Window(unittest.TestCase):
    """One timed phase: ck, x, the clear and the word as a run writes them."""

    vdd = 0.7

    def vectors(self, plan, phase, width, ones=17, released=123e-12, end=400e-12):
        time = np.linspace(0, end, int(end / 0.1e-12) + 1)
        vdd = self.vdd
        pulse = stage(time, 145e-12, True, 145e-12 + phase)
        vectors = {
            "time": time,
            "ck": vdd * (pulse if plan == "high" else 1 - pulse),
            "xdut.xm": vdd * stage(time, 176e-12, True, 176e-12 + width),
            "xdut.x": vdd * stage(time, 186e-12, True, 186e-12 + width),
            "xdut.clrb0": vdd * (1 - stage(time, 54e-12, True, released)),
        }
        for bit in range(bench.BITS):
            vectors[f"q{bit}"] = vdd * stage(time, 250e-12, True, 2 * end) * (bit < ones)
        return vectors

    def analyse(self, plan, vectors):
        corner = type("Corner", (), {"vdd": self.vdd})
        result = type("Result", (), {"vectors": vectors})
        return bench.analyse_window(corner, result, plan)

    def test_high_phase(self):
        print("window: high phase of 130 ps, x 5 ps shorter", flush=True)
        result = self.analyse("high", self.vectors("high", 130e-12, 125e-12))
        self.assertEqual(result["count"], 17)
        self.assertAlmostEqual(result["phase"], 130e-12, delta=0.01e-12)
        self.assertAlmostEqual(result["high"], 130e-12, delta=0.01e-12)
        self.assertAlmostEqual(result["skew"], -5e-12, delta=0.01e-12)

    def test_low_phase(self):
        print("window: low phase of 140 ps, x 6 ps shorter", flush=True)
        result = self.analyse("low", self.vectors("low", 140e-12, 134e-12, ones=18))
        self.assertEqual(result["count"], 18)
        self.assertAlmostEqual(result["phase"], 140e-12, delta=0.01e-12)
        self.assertAlmostEqual(result["high"], bench.PERIOD - 140e-12, delta=0.01e-12)
        self.assertAlmostEqual(result["skew"], -6e-12, delta=0.01e-12)

    def test_bad_runs_fail(self):
        print("window: no clear, a late clear, an early read, a bubble, a word left set", flush=True)
        cases = [self.vectors("high", 130e-12, 125e-12, released=180e-12),
                 self.vectors("high", 130e-12, 125e-12, end=320e-12)]
        uncleared = self.vectors("high", 130e-12, 125e-12)
        uncleared["xdut.clrb0"] = np.full_like(uncleared["time"], self.vdd)
        cases.append(uncleared)
        bubble = self.vectors("high", 130e-12, 125e-12)
        bubble["q3"] = np.zeros_like(bubble["time"])
        cases.append(bubble)
        left = self.vectors("high", 130e-12, 125e-12)
        left["q0"] = np.full_like(left["time"], self.vdd)
        cases.append(left)
        for vectors in cases:
            with self.assertRaises(bench.BenchError):
                self.analyse("high", vectors)
        missing = self.vectors("low", 140e-12, 134e-12)
        del missing["xdut.x"]
        with self.assertRaises(KeyError):
            self.analyse("low", missing)


class Resume(unittest.TestCase):
    def test_source_from_inside_an_edge(self):
        points = [(0, 0), (10e-12, 0), (20e-12, 0.7), (30e-12, 0.7), (40e-12, 0)]
        resumed = bench.resumed(points, 15e-12)
        self.assertAlmostEqual(resumed[0][1], 0.35)
        self.assertEqual([round(time * 1e12, 6) for time, _ in resumed], [0, 5, 15, 25])
        self.assertEqual(bench.resumed(points, 0.0)[1:], points[1:])
        with self.assertRaises(SimError):
            bench.resumed([(0, 0), (20e-12, 0.7), (10e-12, 0)], 5e-12)

    def test_state_at_a_time_point(self):
        time = np.array([0.0, 10e-12, 20e-12, 30e-12])
        vectors = {"time": time, "xdut.x": np.array([0.0, 0.1, 0.2, 0.3]), "q0": np.zeros(4),
                   "vdd": np.full(4, 0.7), "v(xdut.x)": np.zeros(4), "n.xdut.nc4n#di": np.ones(4)}
        when, state = bench.state_at(vectors, 15e-12)
        self.assertAlmostEqual(when, 20e-12)
        self.assertEqual(state, {"xdut.x": 0.2, "q0": 0.0})
        with self.assertRaises(bench.BenchError):
            bench.state_at(vectors, 40e-12)
        with self.assertRaises(bench.BenchError):
            bench.state_at({"time": time, "vdd": np.full(4, 0.7)}, 15e-12)


class Draws(unittest.TestCase):
    def test_default_is_ci_draws(self):
        names = bench.draw_names(bench.DRAWS)
        self.assertEqual(names, [f"pwc-{index:02d}" for index in range(1, 21)])
        self.assertEqual([bench.draw_seed(name) for name in names[:2]], [7101, 7102])

    def test_count_and_range(self):
        print("draws: a count and a range", flush=True)
        self.assertEqual(len(bench.draw_names("200")), 200)
        self.assertEqual(bench.draw_names("200")[-1], "pwc-200")
        self.assertEqual(bench.draw_names("51-53"), ["pwc-51", "pwc-52", "pwc-53"])
        self.assertEqual(bench.draw_seed("pwc-151"), 7251)

    def test_bad_setting_fails(self):
        for setting in ("", "0", "5-3", "1-", "twenty", "1,2"):
            with self.assertRaises(bench.BenchError, msg=setting):
                bench.draw_names(setting)


if __name__ == "__main__":
    unittest.main()
