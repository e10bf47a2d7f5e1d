"""The settling run's stop rule in ngspice, on planted flags"""

import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import coldstart  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

LIMIT = 180e-9


def source(name, points):
    text = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    return f"V{name} {name} 0 pwl({text})\nR{name} {name} 0 1k"


def high_between(rise, fall=None):
    points = [(0, 0), (rise, 0), (rise + 0.1e-9, 0.7)]
    if fall is not None:
        points += [(fall, 0.7), (fall + 0.1e-9, 0)]
    return points


class HoldRule(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def end(self, both, wide=((0, 0),), code=((0, 0.7),)):
        """Where the rule stops a run with these flags and one code bit."""
        deck = "\n".join(["* hold rule", source("both", both), source("wide", wide), source("m0", code),
                          coldstart.hold_control(0.35, "v(both) v(wide) v(m0)", "hold", [], LIMIT, "0.1n", "0.1n",
                                                 loop.HOLD, quiet=["v(wide)"], steady=["v(m0)"],
                                                 events=loop.SETTLE_EVENTS)])
        result = spice.run(deck, "hold", self.folder.name)
        end = float(result["time"][-1])
        print(f"  stopped at {end * 1e9:.2f} ns")
        return end

    def test_stops_a_hold_after_both_flags_rise(self):
        self.assertAlmostEqual(self.end(high_between(40e-9)), 70.1e-9, delta=0.2e-9)

    def test_wide_and_a_code_move_start_the_hold_again(self):
        end = self.end(high_between(40e-9), wide=high_between(50e-9, 51e-9),
                       code=[(0, 0.7), (80e-9, 0.7), (80.1e-9, 0)])
        self.assertAlmostEqual(end, 110.1e-9, delta=0.2e-9)

    def test_flag_drop_starts_the_hold_again(self):
        end = self.end(high_between(40e-9, 60e-9) + [(90e-9, 0), (90.1e-9, 0.7)])
        self.assertAlmostEqual(end, 120.2e-9, delta=0.2e-9)

    def test_runs_to_the_limit_without_lock(self):
        self.assertGreater(self.end(((0, 0),)), LIMIT * 0.999)
        self.assertGreater(self.end(high_between(40e-9), wide=high_between(45e-9)), LIMIT * 0.999)


class SettlingThreshold(unittest.TestCase):
    def test_follows_the_reset_pulse(self):
        for reset in (27.1e-12, 47.7e-12):
            setup = mock.Mock(detector=None)
            with mock.patch.object(loop.blocks, "detector_delay", return_value=(20e-12, reset)) as run:
                threshold = loop.settling_threshold(setup)
                self.assertAlmostEqual(loop.settling_threshold(setup), threshold)
            self.assertEqual(run.call_count, 1)
            self.assertAlmostEqual(threshold, loop.WIDE_FRACTION * reset, delta=1e-16)

    def test_bad_reset_fails(self):
        setup = mock.Mock(detector=(20e-12, 0.0))
        with self.assertRaises(measure.MeasureError):
            loop.settling_threshold(setup)


if __name__ == "__main__":
    unittest.main()
