"""Runs repeated at a finer time-step ceiling"""

import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402


class Ceilings(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.directory = Path(self.folder.name)
        self.decks = []

    def tearDown(self):
        self.folder.cleanup()

    def fake_run(self, outcomes):
        """A stand-in for spice.run that writes each outcome's log and fails or returns."""
        def run(deck, name, directory):
            self.decks.append(deck)
            log, result = outcomes[len(self.decks) - 1]
            (Path(directory) / f"{name}.log").write_text(log)
            if result is None:
                raise spice.SimError(f"{name}: ngspice exited with 1")
            return result
        return run

    def test_collapse_moves_to_the_next_ceiling(self):
        outcomes = [("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n", None), ("", "finer")]
        with mock.patch.object(spice, "run", self.fake_run(outcomes)):
            result = spice.run_at_ceilings(lambda c: f"tran {c}", "divider", self.directory, ("3p", "2p"))
        self.assertEqual(result, "finer")
        self.assertEqual(self.decks, ["tran 3p", "tran 2p"])

    def test_first_ceiling_that_runs_is_kept(self):
        with mock.patch.object(spice, "run", self.fake_run([("", "coarse")])):
            result = spice.run_at_ceilings(lambda c: f"tran {c}", "divider", self.directory, ("3p", "2p"))
        self.assertEqual(result, "coarse")
        self.assertEqual(self.decks, ["tran 3p"])

    def test_other_failure_is_not_retried(self):
        outcomes = [("Error: unknown subckt: div\n", None), ("", "finer")]
        with mock.patch.object(spice, "run", self.fake_run(outcomes)):
            with self.assertRaises(spice.SimError):
                spice.run_at_ceilings(lambda c: f"tran {c}", "divider", self.directory, ("3p", "2p"))
        self.assertEqual(self.decks, ["tran 3p"])

    def test_collapse_at_the_last_ceiling_fails(self):
        collapse = ("Timestep too small\n", None)
        with mock.patch.object(spice, "run", self.fake_run([collapse, collapse])):
            with self.assertRaises(spice.SimError):
                spice.run_at_ceilings(lambda c: f"tran {c}", "divider", self.directory, ("3p", "2p"))
        self.assertEqual(self.decks, ["tran 3p", "tran 2p"])


if __name__ == "__main__":
    unittest.main()
