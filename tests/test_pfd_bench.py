"""Known-answer tests of the detector bench's lock margin"""

import importlib.util
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("pfd_bench", ROOT / "benches" / "pfd.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
pump_bench = sys.modules["cp"]

from model.measure import MeasureError  # noqa: E402


class LockError(unittest.TestCase):
    def test_offset_and_sigma(self):
        # 10 % of a 30 ps pulse is 3 ps, and 3 with 4 ps of jitter gives 5 ps
        offset, sigma = bench.lock_error(10.0, 30.0, 4.0)
        self.assertAlmostEqual(offset, 3.0)
        self.assertAlmostEqual(sigma, 5.0)

    def test_terms_are_not_interchangeable(self):
        # the jitter adds as a whole, the mismatch only through the pulse
        self.assertAlmostEqual(bench.lock_error(4.0, 30.0, 10.0)[1], (1.2 ** 2 + 10.0 ** 2) ** 0.5)
        self.assertAlmostEqual(bench.lock_error(10.0, 40.0, 3.0)[1], 5.0)
        self.assertAlmostEqual(bench.lock_error(0.0, 30.0, 2.63)[1], 2.63)

    def test_missing_or_garbled_input_fails(self):
        for args in ((10.0, -30.0, 4.0), (10.0, 0.0, 4.0), (-1.0, 30.0, 4.0), (10.0, 30.0, -4.0),
                     (float("nan"), 30.0, 4.0), (10.0, float("inf"), 4.0), (0.0, 30.0, 0.0)):
            with self.assertRaises(MeasureError, msg=str(args)):
                bench.lock_error(*args)


class Margin(unittest.TestCase):
    def test_known_answer(self):
        # 20 ps over a 5 ps sigma is 4 sigma: a factor of 2 anywhere gives 2 or 8
        self.assertAlmostEqual(bench.margin_sigma(20.0, 25.0, 5.0), 4.0)

    def test_smaller_threshold_in_either_order(self):
        self.assertAlmostEqual(bench.margin_sigma(25.0, 20.0, 5.0), 4.0)
        self.assertAlmostEqual(bench.margin_sigma(15.8, 15.8, 3.6768), 15.8 / 3.6768)

    def test_tt_figures_of_the_architecture(self):
        # 8.4 % of 35.2 ps and 2.6 ps of jitter: sigma 3.9 ps, as the architecture states
        _, sigma = bench.lock_error(8.4, 35.2, 2.6)
        self.assertAlmostEqual(sigma, 3.9, delta=0.05)
        self.assertAlmostEqual(bench.margin_sigma(19.5, 20.0, sigma), 19.5 / sigma)

    def test_missing_or_garbled_input_fails(self):
        for args in ((-20.0, 25.0, 5.0), (20.0, 0.0, 5.0), (20.0, 25.0, 0.0), (20.0, 25.0, -5.0),
                     (float("nan"), 25.0, 5.0), (20.0, 25.0, float("nan"))):
            with self.assertRaises(MeasureError, msg=str(args)):
                bench.margin_sigma(*args)


class Ratio(unittest.TestCase):
    def test_smaller_threshold_over_pulse(self):
        self.assertAlmostEqual(bench.wide_ratio(15.0, 16.0, 25.0), 0.6)
        self.assertAlmostEqual(bench.wide_ratio(16.0, 15.0, 25.0), 0.6)

    def test_negative_pulse_fails(self):
        with self.assertRaises(MeasureError):
            bench.wide_ratio(15.0, 16.0, -25.0)


class UpDownSigma(unittest.TestCase):
    def test_known_answer(self):
        # differences of 2, 4 and 0 % of the mean: rms sqrt(20 / 3)
        up = [10.1, 10.2, 10.0]
        down = [9.9, 9.8, 10.0]
        self.assertAlmostEqual(pump_bench.updn_sigma_pct(up, down), (20 / 3) ** 0.5)
        self.assertAlmostEqual(pump_bench.updn_sigma_pct(down, up), (20 / 3) ** 0.5)

    def test_no_draws_or_garbled_draws_fail(self):
        with self.assertRaises(MeasureError):
            pump_bench.updn_sigma_pct([], [])
        with self.assertRaises(MeasureError):
            pump_bench.updn_sigma_pct([10.0], [10.0])
        with self.assertRaises(MeasureError):
            pump_bench.updn_sigma_pct([10.0, 10.0], [10.0])
        with self.assertRaises(MeasureError):
            pump_bench.updn_sigma_pct([10.0, -10.0], [10.0, 10.0])
        with self.assertRaises(MeasureError):
            pump_bench.updn_sigma_pct([10.0, float("nan")], [10.0, 10.0])

    def test_missing_draw_vector_fails(self):
        with self.assertRaises(KeyError):
            pump_bench.draw_currents({"i(vup0)": [-1e-5], "i(vdn0)": [1e-5]})


if __name__ == "__main__":
    unittest.main()
