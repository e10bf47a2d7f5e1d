"""Tests of the converter mismatch sweep summary"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import mismatch  # noqa: E402


def record(name, offset):
    """A draw as the bench prints it."""
    return (f"draw {name}\n"
            f"  high 136.88 ps: count_high 17, count_low 17, flipped\n"
            f"  balance at {138.889 + offset:.2f} ps high, {offset:+.3f} ps from half the period, after 3 runs\n"
            f"balance_err_ps = {abs(offset):.3f}\n")


def header():
    return "mismatch draws pwc-01 to pwc-04\ntransistors = 398\ncount_ok = 1\n"


class ReadLog(unittest.TestCase):
    def read(self, text):
        draws, failures = {}, {}
        mismatch.read_log(text, draws, failures)
        return draws, failures

    def test_signed_offsets(self):
        print("sweep: signed offsets from two draws", flush=True)
        draws, failures = self.read(header() + record("pwc-01", -2.639) + record("pwc-02", 0.678))
        self.assertEqual(draws, {"pwc-01": -2.639, "pwc-02": 0.678})
        self.assertEqual(failures, {})

    def test_failed_draw(self):
        print("sweep: a draw that the bench gave up", flush=True)
        text = (header() + "draw pwc-01\n  draw pwc-01 failed: word 0101 at 300 ps is not a thermometer code\n"
                + record("pwc-02", 1.0))
        draws, failures = self.read(text)
        self.assertEqual(draws, {"pwc-02": 1.0})
        self.assertIn("thermometer", failures["pwc-01"])

    def test_garbled_figure(self):
        print("sweep: garbled figure lines", flush=True)
        for bad in ("balance_err_ps = nan", "balance_err_ps = 2.6x9", "balance_err_ps = 9.999"):
            text = record("pwc-01", -2.639).replace("balance_err_ps = 2.639", bad)
            draws, failures = self.read(text)
            self.assertEqual(draws, {}, bad)
            self.assertIn("pwc-01", failures, bad)

    def test_garbled_offset(self):
        print("sweep: garbled offset line", flush=True)
        text = record("pwc-01", 2.0).replace("+2.000 ps from", "about 2 ps from")
        draws, failures = self.read(text)
        self.assertEqual(draws, {})
        self.assertIn("cannot be read", failures["pwc-01"])

    def test_log_cut_short(self):
        print("sweep: a log that ends inside a draw", flush=True)
        text = record("pwc-01", 1.0) + "draw pwc-02\n  high 136.88 ps: count_high 17, count_low 18, not flipped\n"
        draws, failures = self.read(text)
        self.assertEqual(draws, {"pwc-01": 1.0})
        self.assertIn("pwc-02", failures)

    def test_draw_twice(self):
        print("sweep: one draw in two logs", flush=True)
        draws, failures = {}, {}
        mismatch.read_log(record("pwc-01", 1.0), draws, failures)
        mismatch.read_log(record("pwc-01", 1.0), draws, failures)
        self.assertEqual(draws, {})
        self.assertIn("twice", failures["pwc-01"])


class Summarise(unittest.TestCase):
    def test_mean_and_sigma(self):
        print("sweep: mean and sample sigma of 1, 2, 3, 4 ps", flush=True)
        draws = {f"pwc-0{index}": float(index) for index in range(1, 5)}
        summary = mismatch.summarise(draws, {}, mismatch.draw_range("1-4"))
        self.assertAlmostEqual(summary["mean"], 2.5)
        self.assertAlmostEqual(summary["sigma"], (5 / 3) ** 0.5)
        self.assertEqual(summary["misses"], [])
        self.assertEqual(summary["failures"], [])

    def test_worst_in_both_orders(self):
        print("sweep: worst draw with unequal values in both orders", flush=True)
        expected = mismatch.draw_range("1-3")
        for values, worst in (((1.0, 7.5, 3.0), "pwc-02"), ((7.5, 1.0, 3.0), "pwc-01"),
                              ((3.0, 1.0, 7.5), "pwc-03")):
            summary = mismatch.summarise(dict(zip(expected, values)), {}, expected)
            self.assertEqual(summary["worst"], worst, values)
            self.assertAlmostEqual(summary["margin_ps"], 2.5)

    def test_negative_worst(self):
        print("sweep: a negative error larger than the positive ones", flush=True)
        expected = mismatch.draw_range("1-3")
        for values in ((4.0, -11.2, 9.0), (-11.2, 9.0, 4.0)):
            draws = dict(zip(expected, values))
            summary = mismatch.summarise(draws, {}, expected)
            self.assertAlmostEqual(summary["worst_ps"], -11.2)
            self.assertAlmostEqual(summary["margin_ps"], -1.2)
            self.assertEqual(summary["misses"], [(summary["worst"], -11.2)])

    def test_missing_draw_is_a_failure(self):
        print("sweep: failed and missing draws are kept as failures", flush=True)
        expected = mismatch.draw_range("1-4")
        summary = mismatch.summarise({"pwc-01": 1.0, "pwc-03": -2.0}, {"pwc-02": "no balance"}, expected)
        self.assertEqual(summary["measured"], 2)
        self.assertEqual(summary["failures"], [("pwc-02", "no balance"), ("pwc-04", "no record in the logs")])

    def test_draw_outside_the_sweep(self):
        with self.assertRaises(mismatch.SweepError):
            mismatch.summarise({"pwc-05": 1.0, "pwc-01": 1.0}, {}, mismatch.draw_range("1-4"))

    def test_bad_range(self):
        for setting in ("200", "5-1", "0-3", "a-b"):
            with self.assertRaises(mismatch.SweepError):
                mismatch.draw_range(setting)


class Command(unittest.TestCase):
    def test_report_and_status(self):
        print("sweep: whole command on two logs, one cut short and one garbled", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            first = Path(folder) / "first.log"
            second = Path(folder) / "second.log"
            out = Path(folder) / "summary.txt"
            first.write_text(header() + record("pwc-01", 3.0) + record("pwc-02", -5.0))
            second.write_text(record("pwc-03", 1.0).replace("balance_err_ps = 1.000", "balance_err_ps = ")
                              + record("pwc-04", 2.0))
            status = mismatch.main(["--corner", "tt", "--draws", "1-5", "--out", str(out),
                                    str(first), str(second)])
            text = out.read_text()
        self.assertEqual(status, 1)
        self.assertTrue(text.startswith("# Written by model/mismatch.py"))
        self.assertIn("worst = pwc-02 -5.000 ps", text)
        self.assertIn("margin_ps = 5.000", text)
        self.assertIn("failures = 2", text)
        self.assertIn("failed pwc-03:", text)
        self.assertIn("failed pwc-05: no record in the logs", text)

    def test_clean_sweep_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            out = Path(folder) / "summary.txt"
            log.write_text(header() + "".join(record(f"pwc-0{index}", 0.5 * index) for index in range(1, 5)))
            status = mismatch.main(["--corner", "ss", "--draws", "1-4", "--out", str(out), str(log)])
            self.assertEqual(status, 0)
            self.assertIn("misses = 0\nfailures = 0", out.read_text())

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "summary.txt"
            status = mismatch.main(["--corner", "tt", "--draws", "1-2", "--out", str(out),
                                    str(Path(folder) / "absent.log")])
            self.assertEqual(status, 1)
            self.assertIn("failures = 2", out.read_text())


if __name__ == "__main__":
    unittest.main()
