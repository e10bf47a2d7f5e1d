"""Known-answer tests of the linear loop model"""

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import pll  # noqa: E402


def second_order(zeta, fn, fref=300e6, n=12):
    """A loop with no ripple capacitor, no regulator pole and no delay.

    Its closed loop is the textbook type-II second-order transfer with natural frequency
    fn and damping zeta: K = Icp·R·Kvco/N sets 2·zeta·ωn, and ωn² = Icp·Kvco/(N·C1).
    """
    wn = 2 * math.pi * fn
    kvco = 4.0 * 3.6e9
    c1 = 47e-12
    icp = wn ** 2 * n * c1 / kvco
    r = 2 * zeta * wn * n / (icp * kvco)
    return pll.Loop(icp=icp, r=r, c1=c1, c2=c1 * 1e-9, kvco=kvco, n=n, fref=fref,
                    reg_pole=1e15, delay=0.0)


class SecondOrder(unittest.TestCase):
    def test_bandwidth_matches_the_closed_form(self):
        for zeta in (0.7, 1.0, 2.0):
            loop = second_order(zeta, 5e6)
            a = 1 + 2 * zeta ** 2
            expected = 5e6 * math.sqrt(a + math.sqrt(a * a + 1))
            self.assertAlmostEqual(loop.bandwidth() / expected, 1.0, places=3)

    def test_margin_matches_the_closed_form(self):
        for zeta in (0.5, 1.0, 2.0):
            loop = second_order(zeta, 5e6)
            fc, margin = loop.crossover()
            # |L| = 1 where (wc/wn)^2 = 2 zeta^2 + sqrt(4 zeta^4 + 1), and PM = atan(wc/wz)
            ratio = math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
            self.assertAlmostEqual(fc / (ratio * 5e6), 1.0, places=3)
            wz = 1 / (loop.r * loop.c1)
            expected = math.degrees(math.atan(2 * math.pi * fc / wz))
            self.assertAlmostEqual(margin, expected, places=2)

    def test_delay_takes_its_phase(self):
        loop = second_order(1.0, 5e6)
        fc, margin = loop.crossover()
        loop.delay = 1.0e-9
        fc_delayed, margin_delayed = loop.crossover()
        self.assertAlmostEqual(fc_delayed / fc, 1.0, places=6)
        self.assertAlmostEqual(margin - margin_delayed, 360 * fc * 1.0e-9, places=3)

    def test_regulator_pole_takes_its_phase(self):
        loop = second_order(1.0, 5e6)
        fc, margin = loop.crossover()
        loop.reg_pole = 10 * fc
        _, margin_pole = loop.crossover()
        self.assertAlmostEqual(margin - margin_pole, math.degrees(math.atan(0.1)), delta=0.3)


class Scaling(unittest.TestCase):
    def test_crossover_follows_the_product(self):
        low = pll.Loop(icp=18e-6, r=2.2e3, c1=47e-12, c2=0.8e-12, kvco=4.1 * 3.6e9, n=12,
                       fref=300e6, reg_pole=300e6, delay=1.7e-9)
        high = pll.Loop(icp=36e-6, r=2.2e3, c1=47e-12, c2=0.8e-12, kvco=4.1 * 3.6e9, n=12,
                        fref=300e6, reg_pole=300e6, delay=1.7e-9)
        ratio = high.crossover()[0] / low.crossover()[0]
        self.assertGreater(ratio, 1.8)
        self.assertLess(ratio, 2.1)
        self.assertGreater(high.bandwidth(), low.bandwidth())

    def test_crossover_is_free_of_n(self):
        loops = [pll.Loop(icp=18e-6, r=2.2e3, c1=47e-12, c2=0.8e-12, kvco=4.1 * n * 300e6, n=n,
                          fref=300e6, reg_pole=300e6, delay=1.7e-9) for n in (8, 10, 12)]
        crossings = [loop.crossover()[0] for loop in loops]
        self.assertAlmostEqual(crossings[0] / crossings[2], 1.0, places=6)

    def test_planned_loop(self):
        # Icp·R 40 mV and Kvco/f 4.1 /V give fc near 7.75 MHz
        loop = pll.Loop(icp=18e-6, r=2.2e3, c1=47e-12, c2=0.8e-12, kvco=4.1 * 3.6e9, n=12,
                        fref=300e6, reg_pole=300e6, delay=1.7e-9)
        fc, margin = loop.crossover()
        self.assertGreater(fc, 7e6)
        self.assertLess(fc, 9e6)
        self.assertGreater(loop.bandwidth() / fc, 1.3)
        self.assertGreater(margin, 55)


class ResistorNoise(unittest.TestCase):
    def loop(self, icp, r=2.2e3, c2=1e-16):
        return pll.Loop(icp=icp, r=r, c1=47e-12, c2=c2, kvco=4.1 * 3.6e9, n=12, fref=300e6,
                        reg_pole=1e15, delay=0.0)

    def test_open_loop_density_above_the_bandwidth(self):
        # With the loop far below 1 MHz and C2 small, the output sees e·Kvco/f: the integral of
        # 4kTR (Kvco/f)^2 from f1 to f2 is 4kTR Kvco^2 (1/f1 - 1/f2)
        loop = self.loop(icp=1e-12)
        kvco = 4.1 * 3.6e9
        expected = math.sqrt(4 * pll.BOLTZMANN * 300 * 2.2e3 * kvco ** 2 * (1 / 1e6 - 1 / 20e6))
        expected /= 2 * math.pi * 3.6e9
        self.assertAlmostEqual(loop.resistor_jitter(3.6e9, 300, 1e6, 20e6) / expected, 1.0, places=2)

    def test_jitter_follows_the_root_of_r(self):
        low = self.loop(icp=1e-12, r=2.2e3).resistor_jitter(3.6e9, 300, 1e6, 20e6)
        high = self.loop(icp=1e-12, r=8.8e3).resistor_jitter(3.6e9, 300, 1e6, 20e6)
        self.assertAlmostEqual(high / low, 2.0, places=2)

    def test_loop_suppresses_it_inside_its_bandwidth(self):
        open_loop = self.loop(icp=1e-12, c2=0.8e-12).resistor_jitter(3.6e9, 300)
        closed = self.loop(icp=18e-6, c2=0.8e-12).resistor_jitter(3.6e9, 300)
        self.assertLess(closed, 0.5 * open_loop)
        self.assertGreater(closed, 0.3e-12)


class BadInput(unittest.TestCase):
    def test_missing_or_negative_values_fail(self):
        good = dict(icp=18e-6, r=2.2e3, c1=47e-12, c2=0.8e-12, kvco=1.5e10, n=12, fref=300e6,
                    reg_pole=300e6, delay=1.7e-9)
        for key, value in (("icp", 0.0), ("r", -1.0), ("kvco", float("nan")), ("delay", -1e-9),
                           ("c2", None)):
            with self.assertRaises(pll.ModelError):
                pll.Loop(**{**good, key: value})

    def test_gain_too_low_to_cross_fails(self):
        loop = pll.Loop(icp=1e-15, r=1.0, c1=47e-12, c2=0.8e-12, kvco=1.0, n=12, fref=300e6,
                        reg_pole=300e6, delay=0.0)
        with self.assertRaises(pll.ModelError):
            loop.crossover()


if __name__ == "__main__":
    unittest.main()
