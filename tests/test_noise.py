"""Known-answer tests of the jitter estimate"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise  # noqa: E402

PERIOD = 1 / 3.6e9
F0 = 3.6e9


def true_isf(phase):
    return 2e3 * (0.3 + np.sin(2 * np.pi * phase))


def kick_edges(sign, drift):
    """Edge times of a ring whose every kick shifts all later edges by h·q, plus a drift."""
    centres, charges, _ = noise.kick_schedule(PERIOD, 0.0)
    edges = np.arange(0, centres[-1] + 3 * PERIOD, PERIOD / 8) + PERIOD / 16
    shifted = edges + drift * edges / PERIOD
    for centre, charge in zip(centres, charges):
        phase = (centre / PERIOD) % 1.0
        shifted[shifted > centre] += sign * true_isf(phase) * charge
    return shifted, centres, charges


class KickIsf(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", flush=True)

    def test_known_shift_and_sign(self):
        positive, centres, charges = kick_edges(1, 3e-15)
        negative, _, _ = kick_edges(-1, 3e-15)
        reference = np.arange(0, centres[-1] + PERIOD, PERIOD)
        phases, h = noise.isf_from_kicks(positive, negative, centres, charges, PERIOD, reference)
        expected = true_isf((centres / PERIOD) % 1.0)
        np.testing.assert_allclose(phases, (centres / PERIOD) % 1.0, atol=1e-9)
        np.testing.assert_allclose(h, expected, rtol=1e-6, atol=1e-3)

    def test_swapped_runs_turn_the_sign(self):
        positive, centres, charges = kick_edges(1, 0.0)
        negative, _, _ = kick_edges(-1, 0.0)
        reference = np.arange(0, centres[-1] + PERIOD, PERIOD)
        _, h = noise.isf_from_kicks(negative, positive, centres, charges, PERIOD, reference)
        np.testing.assert_allclose(h, -true_isf((centres / PERIOD) % 1.0), rtol=1e-6, atol=1e-3)

    def test_runs_of_unequal_length_fail(self):
        positive, centres, charges = kick_edges(1, 0.0)
        with self.assertRaises(noise.NoiseError):
            noise.isf_from_kicks(positive, positive[:-1], centres, charges, PERIOD, positive)

    def test_doubled_kick_follows_its_single(self):
        centres, charges, pairs = noise.kick_schedule(PERIOD, 0.0)
        self.assertEqual(len(pairs), len(noise.LINEAR_PHASES))
        for single, double in pairs:
            self.assertAlmostEqual(charges[double], 2 * charges[single], delta=1e-30)
            self.assertAlmostEqual((centres[double] - centres[single]) / PERIOD, 3.0, places=9)


class Integration(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", flush=True)

    def test_flat_spectrum(self):
        level = 1e-14
        sigma = noise.integrated_jitter(lambda f: level * np.ones_like(f), F0)
        expected = math.sqrt(level * (noise.HIGH - noise.LOW)) / (2 * math.pi * F0)
        self.assertAlmostEqual(sigma / expected, 1.0, places=6)

    def test_falling_spectrum(self):
        scale = 1e-2
        sigma = noise.integrated_jitter(lambda f: scale / f ** 2, F0)
        expected = math.sqrt(scale * (1 / noise.LOW - 1 / noise.HIGH)) / (2 * math.pi * F0)
        self.assertAlmostEqual(sigma / expected, 1.0, places=4)

    def test_nan_in_band_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.integrated_jitter(lambda f: np.where(f > 1e8, np.nan, 1e-14), F0)


class Cyclostationary(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", flush=True)
        self.phase = np.arange(400) / 400

    def combine(self, h, white, flicker):
        zeros = np.zeros_like(self.phase)
        return noise.ring_rate_density(h, [white], [flicker if flicker is not None else zeros],
                                       [np.ones_like(self.phase)])

    def test_white_with_constant_isf(self):
        density = self.combine(3e3 * np.ones_like(self.phase), 1e-23 * np.ones_like(self.phase), None)
        self.assertAlmostEqual(density(1e6) / (8 * 9e6 * 1e-23), 1.0, places=9)

    def test_white_modulated(self):
        h = 3e3 * np.cos(2 * np.pi * self.phase)
        white = 1e-23 * (1 + np.cos(2 * np.pi * self.phase))
        density = self.combine(h, white, None)
        self.assertAlmostEqual(density(1e6) / (8 * 9e6 * 1e-23 / 2), 1.0, places=9)

    def test_flicker_takes_the_isf_mean(self):
        h = 3e3 * (0.2 + np.sin(2 * np.pi * self.phase))
        density = self.combine(h, np.zeros_like(self.phase), 1e-20 * np.ones_like(self.phase))
        expected = 8 * (0.2 * 3e3) ** 2 * 1e-20 * noise.FLICKER_REFERENCE / 1e6
        self.assertAlmostEqual(density(1e6) / expected, 1.0, places=9)

    def test_flicker_modulated(self):
        h = 3e3 * np.sin(2 * np.pi * self.phase)
        flicker = 1e-20 * (1 + np.sin(2 * np.pi * self.phase)) ** 2
        density = self.combine(h, np.zeros_like(self.phase), flicker)
        expected = 8 * (3e3 / 2) ** 2 * 1e-20 * noise.FLICKER_REFERENCE / 1e5
        self.assertAlmostEqual(density(1e5) / expected, 1.0, places=9)


class Growth(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", flush=True)

    def test_random_walk(self):
        rate = 4e-14
        steps = np.random.default_rng(5).normal(0.0, math.sqrt(rate * PERIOD / 8), 400000)
        edges = np.arange(steps.size) * PERIOD / 8 + np.cumsum(steps) + 1e-15 * np.tile(np.arange(8), 50000)
        _, _, slope = noise.timing_growth(edges, PERIOD)
        self.assertLess(abs(slope / rate - 1), 0.1)

    def test_too_few_edges_fail(self):
        with self.assertRaises(noise.NoiseError):
            noise.timing_growth(np.arange(100) * PERIOD / 8, PERIOD)


class Spectra(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", flush=True)
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "noise.txt"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, freq, density):
        self.path.write_text("".join(f" {f:.10e}  {d:.10e}\n" for f, d in zip(freq, density)))

    def test_edge_jitter(self):
        sigma = noise.edge_jitter(1e-22, 100e-6, 1e10, 0.7)
        self.assertAlmostEqual(sigma / (math.sqrt(1e-22 * 0.7 / (2 * 1e10)) / 100e-6), 1.0, places=9)
        self.assertAlmostEqual(noise.edge_jitter(4e-22, 100e-6, 1e10, 0.7) / sigma, 2.0, places=9)
        with self.assertRaises(noise.NoiseError):
            noise.edge_jitter(1e-22, 0.0, 1e10, 0.7)

    def test_edge_jitter_of_a_fast_node(self):
        # A node far faster than its edge holds white/(4 g C) of voltage noise
        current, slope, conductance = 100e-6, 1e10, 1e-1
        capacitance = current / slope
        sigma = noise.edge_jitter(1e-22, current, slope, 0.7, conductance)
        expected = math.sqrt(1e-22 / (4 * conductance * capacitance)) / slope
        self.assertAlmostEqual(sigma / expected, 1.0, places=3)
        self.assertLess(sigma, noise.edge_jitter(1e-22, current, slope, 0.7))

    def test_split_into_white_and_flicker(self):
        freq = np.logspace(3, 10, 71)
        psd = 1e-23 + 4e-20 * (freq / 1e3) ** -1.0
        white, k, alpha = noise.split_noise(freq, psd)
        self.assertLess(abs(white / 1e-23 - 1), 0.02)
        self.assertLess(abs(k / 4e-20 - 1), 0.02)
        self.assertAlmostEqual(alpha, 1.0, places=2)
        self.assertGreater(noise.flicker_rise(freq, psd), 1000)

    def test_file_reads_as_power(self):
        freq = np.logspace(3, 10, 71)
        self.write(freq, 3e-12 * np.ones_like(freq))
        read_freq, psd = noise.read_noise(self.path)
        np.testing.assert_allclose(read_freq, freq, rtol=1e-9)
        np.testing.assert_allclose(psd, 9e-24, rtol=1e-9)

    def test_missing_file_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_noise(self.path)

    def test_nan_fails(self):
        freq = np.logspace(3, 10, 71)
        density = 3e-12 * np.ones_like(freq)
        density[5] = np.nan
        self.write(freq, density)
        with self.assertRaises(noise.NoiseError):
            noise.read_noise(self.path)

    def test_zero_fails(self):
        freq = np.logspace(3, 10, 71)
        self.write(freq, np.zeros_like(freq))
        with self.assertRaises(noise.NoiseError):
            noise.read_noise(self.path)

    def test_garbled_fails(self):
        self.path.write_text("frequency density\n1e3 oops\n")
        with self.assertRaises(noise.NoiseError):
            noise.read_noise(self.path)


if __name__ == "__main__":
    unittest.main()
