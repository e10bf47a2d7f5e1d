"""Known-answer tests of the charge pump bench's measurements"""

import importlib.util
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("cp_bench", ROOT / "benches" / "cp.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from model.measure import MeasureError  # noqa: E402


class Mismatch(unittest.TestCase):
    def test_worst_point_in_either_order(self):
        up = [10.0, 10.0, 10.0]
        down = [10.0, 9.0, 11.0]
        expected = 200 * 1 / 19
        self.assertAlmostEqual(bench.worst_mismatch_pct(up, down), expected)
        self.assertAlmostEqual(bench.worst_mismatch_pct(down, up), expected)
        self.assertAlmostEqual(bench.worst_mismatch_pct(up[::-1], down[::-1]), expected)

    def test_wrong_sign_or_garbled_input_fails(self):
        with self.assertRaises(MeasureError):
            bench.worst_mismatch_pct([10.0, -10.0], [10.0, 10.0])
        with self.assertRaises(MeasureError):
            bench.worst_mismatch_pct([10.0, 10.0], [10.0])
        with self.assertRaises(MeasureError):
            bench.worst_mismatch_pct([10.0, np.nan], [10.0, 10.0])
        with self.assertRaises(MeasureError):
            bench.worst_mismatch_pct([], [])


class Settle(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 1e-6, 100001)
        self.tau = 50e-9
        self.start = 100e-9

    def exponential(self, sign):
        rise = np.where(self.t > self.start, 1 - np.exp(-(self.t - self.start) / self.tau), 0.0)
        return 0.5 + sign * 0.5 * (1 - rise)

    def test_rising_and_falling_exponentials(self):
        # 0.5 V away, 5 mV tolerance: ln(100) time constants
        expected = self.tau * np.log(100)
        for sign in (-1, 1):
            wave = self.exponential(sign)
            settled = bench.settle_time(self.t, wave, 0.5, 5e-3, self.start)
            self.assertAlmostEqual(settled / expected, 1.0, places=3)

    def test_last_entry_counts(self):
        wave = np.full(self.t.size, 0.5)
        wave[(self.t > 300e-9) & (self.t < 310e-9)] = 0.6
        settled = bench.settle_time(self.t, wave, 0.5, 5e-3, self.start)
        self.assertAlmostEqual(settled, 210e-9, delta=2e-11)

    def test_never_leaves_gives_zero(self):
        self.assertEqual(bench.settle_time(self.t, np.full(self.t.size, 0.5), 0.5, 5e-3, self.start), 0.0)

    def test_unsettled_or_garbled_fails(self):
        with self.assertRaises(MeasureError):
            bench.settle_time(self.t, self.exponential(1), 0.4, 5e-3, self.start)
        with self.assertRaises(MeasureError):
            bench.settle_time(self.t[:-1], self.exponential(1), 0.5, 5e-3, self.start)
        with self.assertRaises(MeasureError):
            bench.settle_time(self.t[::-1], self.exponential(1), 0.5, 5e-3, self.start)


class Ripple(unittest.TestCase):
    def test_sine(self):
        t = np.linspace(0, 10e-9, 10001)
        v = 0.45 + 1e-4 * np.sin(2 * np.pi * 300e6 * t)
        v[t < 2e-9] = 0.0
        self.assertAlmostEqual(bench.peak_to_peak(t, v, 3.5e-9, 10e-9), 2e-4, places=7)

    def test_window_outside_run_fails(self):
        t = np.linspace(0, 5e-9, 101)
        with self.assertRaises(MeasureError):
            bench.peak_to_peak(t, np.zeros_like(t), 3.5e-9, 10e-9)


class Charge(unittest.TestCase):
    def test_pulse(self):
        t = np.array([0.0, 1e-9, 1.01e-9, 2e-9, 2.01e-9, 3e-9])
        current = np.array([0.0, 0.0, 2e-6, 2e-6, 0.0, 0.0])
        # 2 uA for 1 ns between the edges' midpoints
        self.assertAlmostEqual(bench.charge(t, current, 0.5e-9, 2.5e-9) / 1e-15, 2.0, places=6)
        # a window that opens inside the pulse counts from there
        self.assertAlmostEqual(bench.charge(t, current, 1.5e-9, 2.5e-9) / 1e-15, 1.01, places=6)
        self.assertLess(bench.charge(t, -current, 0.5e-9, 2.5e-9), 0)

    def test_window_outside_run_fails(self):
        t = np.linspace(0, 1e-9, 11)
        with self.assertRaises(MeasureError):
            bench.charge(t, np.zeros_like(t), 0.5e-9, 2e-9)
        with self.assertRaises(MeasureError):
            bench.charge(t, np.zeros_like(t), 0.6e-9, 0.5e-9)


class Spread(unittest.TestCase):
    def test_known_spread(self):
        self.assertAlmostEqual(bench.rms_error_pct([1.01, 0.99, 1.01, 0.99], 1.0), 1.0)
        self.assertAlmostEqual(bench.rms_error_pct([0.202, 0.198], 0.2), 1.0)

    def test_too_few_or_bad_nominal_fails(self):
        with self.assertRaises(MeasureError):
            bench.rms_error_pct([1.0], 1.0)
        with self.assertRaises(MeasureError):
            bench.rms_error_pct([1.0, 1.0], 0.0)


class FilterResistor(unittest.TestCase):
    def test_suffixes(self):
        self.assertEqual(bench.filter_resistor(".subckt lf vctrl preset vdd vss r=2.2k c1=47p c2=0.8p\n"), 2200.0)
        self.assertEqual(bench.filter_resistor("* x\n.SUBCKT LF a b R=10K\n"), 10000.0)
        self.assertEqual(bench.filter_resistor(".subckt lf a b c1=1p r=1.5meg\n"), 1.5e6)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.filter_resistor(".subckt lf a b c1=47p\n")
        with self.assertRaises(bench.BenchError):
            bench.filter_resistor(".subckt lf a b r=two\n")
        with self.assertRaises(bench.BenchError):
            bench.filter_resistor(".subckt cp a b r=2k\n")


class Draws(unittest.TestCase):
    text = """* pump
.subckt cp a b vdd vss
Nbig a b vss vss nmos_lvt l=20n nfin=16 $ sixteen fins
Nsmall b a vdd vdd pmos_lvt l=20n nfin=1
Rload a b 1k
.ends cp
"""

    def shifts(self, sigvt, seed):
        drawn = bench.drawn_pump(self.text, 3, np.random.default_rng(seed), sigvt)
        self.assertIn(".subckt cp_draw3 a b vdd vss", drawn)
        self.assertIn(".ends cp_draw3", drawn)
        self.assertNotIn("$", drawn)
        values = [float(line.split("delvtrand=")[1]) for line in drawn.splitlines() if "delvtrand=" in line]
        self.assertEqual(len(values), 2)
        return values

    def test_sigma_follows_fins(self):
        big, small = np.array([self.shifts(0.015, seed) for seed in range(400)]).T
        self.assertAlmostEqual(np.std(small) / 0.015, 1.0, delta=0.1)
        self.assertAlmostEqual(np.std(big) / (0.015 / 4), 1.0, delta=0.1)
        self.assertEqual(self.shifts(0.0, 1), [0.0, 0.0])

    def test_missing_block_or_fins_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.drawn_pump(self.text.replace("cp", "pfd"), 1, np.random.default_rng(1), 0.015)
        with self.assertRaises(bench.BenchError):
            bench.drawn_pump(self.text.replace(" nfin=1", ""), 1, np.random.default_rng(1), 0.015)


if __name__ == "__main__":
    unittest.main()
