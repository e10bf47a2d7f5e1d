"""Crossings table: limits, figures and failed runs"""

import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import crossings  # noqa: E402
from crossings import CrossingError, Row  # noqa: E402

LOW = Row("pm", "loop", "pm_deg", low=50.0)
HIGH = Row("step", "modulator", "step_ps_max", high=2.5)
BOTH = Row("lag", "pfd", "wide_lag_ps", low=5.0, high=20.0)


def status(log, bench_exit=None):
    return {"log": log, "bench_exit": bench_exit}


def results(rows, log, bench_exit=None):
    verdicts, failures = crossings.judge(rows, status(log, bench_exit))
    return {verdict.row.name: verdict for verdict in verdicts}, failures


SLOW_COLD = crossings.CROSSINGS[0]
SS_LOW_RC = crossings.CROSSINGS[2]


class Limits(unittest.TestCase):
    def test_lower_limit(self):
        verdicts, failures = results([LOW], "pm_deg = 50.5\n")
        self.assertEqual(verdicts["pm"].status, "pass")
        verdicts, failures = results([LOW], "pm_deg = 49.5\n")
        self.assertEqual(verdicts["pm"].status, "miss")
        self.assertEqual(failures, [])

    def test_upper_limit(self):
        self.assertEqual(results([HIGH], "step_ps_max = 2.4\n")[0]["step"].status, "pass")
        self.assertEqual(results([HIGH], "step_ps_max = 2.6\n")[0]["step"].status, "miss")

    def test_two_sided_limit(self):
        for value, expected in ((4.9, "miss"), (5.0, "pass"), (12, "pass"), (20.0, "pass"), (20.1, "miss")):
            with self.subTest(value=value):
                self.assertEqual(results([BOTH], f"wide_lag_ps = {value}\n")[0]["lag"].status, expected)

    def test_every_value_is_judged_in_both_orders(self):
        for log in ("pm_deg = 61\npm_deg = 48\n", "pm_deg = 48\npm_deg = 61\n"):
            with self.subTest(log=log):
                verdict = results([LOW], log)[0]["pm"]
                self.assertEqual(verdict.status, "miss")
                self.assertEqual(verdict.figure(), "48 (48 to 61)")

    def test_worst_of_two_sided_row(self):
        self.assertEqual(BOTH.worst([6.0, 19.5]), 19.5)
        self.assertEqual(BOTH.worst([19.5, 6.0]), 19.5)
        self.assertEqual(BOTH.worst([5.2, 19.5]), 5.2)

    def test_stretch_miss_is_not_a_failure(self):
        row = Row("duty_range_high", "modulator", "duty_max_pct", low=65.0, stretch=True)
        verdicts, failures = results([row], "duty_max_pct = 63.7\n")
        self.assertEqual(verdicts["duty_range_high"].status, "stretch miss")
        self.assertFalse(crossings.failed(list(verdicts.values()), failures))


class Runs(unittest.TestCase):
    def test_missing_figure_fails(self):
        verdicts, failures = results([LOW, HIGH], "pm_deg = 60\n")
        self.assertEqual(verdicts["step"].status, "missing")
        self.assertTrue(crossings.failed(list(verdicts.values()), failures))

    def test_run_without_log_fails(self):
        verdicts, failures = results([LOW], None)
        self.assertEqual(verdicts["pm"].status, "unread")
        self.assertTrue(failures)

    def test_failed_bench_names_its_error(self):
        log = "wide_lag_ps = 9\npfd bench failed: ring_top: ngspice exited with 1; see /tmp/x.log\nbench cpu: 7.3 s\n"
        verdicts, failures = results([BOTH], log, bench_exit=1)
        self.assertEqual(verdicts["lag"].status, "pass")
        self.assertEqual(failures, ["the bench exited with 1: pfd bench failed: ring_top: ngspice exited with 1"])
        self.assertTrue(crossings.failed(list(verdicts.values()), failures))

    def test_clean_run_passes(self):
        verdicts, failures = results([LOW, BOTH], "N = 8: band 3\npm_deg = 60\nwide_lag_ps = 9\n")
        self.assertFalse(crossings.failed(list(verdicts.values()), failures))


class Conditions(unittest.TestCase):
    OUTPUT = ("pfd ss cfac=0.8 rfac=0.8 temp=-40: the command of bench pfd exited with 1: bench cpu: 6.6 s\n"
              "row pfd_fast, met on the schematic: 1 (at least 1) at ss cfac=0.8 rfac=0.8\n")

    def test_exit_of_another_condition_is_not_the_crossings(self):
        self.assertIsNone(crossings.bench_exit(self.OUTPUT, SS_LOW_RC))

    def test_exit_of_the_crossing_is_read(self):
        output = "pfd ss cfac=0.8 rfac=0.8: the command of bench pfd exited with 2: bench cpu: 6.6 s\n"
        self.assertEqual(crossings.bench_exit(output, SS_LOW_RC), 2)
        self.assertEqual(crossings.bench_exit("pfd ss temp=-40.0: the command of bench pfd exited with 1: x\n",
                                              SLOW_COLD), 1)

    def test_folder_names(self):
        self.assertEqual(crossings.folder_conditions("ss_cfac_0.8_rfac_0.8"), ("ss", {"cfac": 0.8, "rfac": 0.8}))
        self.assertEqual(crossings.folder_conditions("ss_temp_-40.0"), SLOW_COLD.conditions())
        self.assertEqual(crossings.folder_conditions("ff_temp_125.0_vdd_0.665"), crossings.CROSSINGS[1].conditions())
        self.assertNotEqual(crossings.folder_conditions("ss_cfac_0.8_rfac_0.8_temp_-40"), SS_LOW_RC.conditions())

    def test_garbled_folder_name_fails(self):
        with self.assertRaises(CrossingError):
            crossings.folder_conditions("ss_temp_cold")

    def test_log_of_the_crossings_own_run_is_read(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        spec = Path(folder.name) / "sim" / "spec" / "pfd"
        for name, text in (("ss_cfac_0.8_rfac_0.8", "own\n"), ("ss_cfac_0.8_rfac_0.8_temp_-40", "other\n")):
            (spec / name).mkdir(parents=True)
            (spec / name / "command.log").write_text(text)
        self.assertEqual(crossings.bench_log(folder.name, "pfd", SS_LOW_RC), "own\n")
        self.assertIsNone(crossings.bench_log(folder.name, "pfd", SLOW_COLD))


class Garbled(unittest.TestCase):
    def test_garbled_figure_fails(self):
        for line in ("pm_deg = 6O.1", "pm_deg = nan", "pm_deg = 60 deg", "pm_deg ="):
            with self.subTest(line=line):
                verdicts, failures = results([LOW], f"pm_deg = 70\n{line}\n")
                self.assertEqual(verdicts["pm"].status, "unread")
                self.assertTrue(failures)

    def test_other_lines_are_ignored(self):
        figures = crossings.read_figures("ngspice cpu = 42.0 s\nN = 8: band 3\nbw_mhz = 9.7\n", {"bw_mhz"})
        self.assertEqual(figures, {"bw_mhz": [9.7]})


class Configuration(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "rows.toml"
        path.write_text(text)
        return path

    def test_rows_of_the_benches_are_read(self):
        path = self.write('[[spec]]\nname = "a"\nfigure = "loop.pm_deg"\nmin = 50\n'
                          '[[spec]]\nname = "b"\nfigure = "wholeloop.locked"\nmin = 1\n')
        rows = crossings.load_rows([path])
        self.assertEqual([row.name for row in rows], ["a"])
        self.assertEqual(rows[0].low, 50.0)
        self.assertIsNone(rows[0].high)

    def test_row_at_fixed_conditions_is_left_out(self):
        path = self.write('[[spec]]\nname = "a"\nfigure = "pfd.fb_max_ok"\nmin = 1\n'
                          '[[spec]]\nname = "a_cold"\nfigure = "pfd.fb_max_ok"\nmin = 1\n'
                          'at = {temp = -40}\ncorners = ["ss"]\n')
        self.assertEqual([row.name for row in crossings.load_rows([path])], ["a"])

    def test_row_without_limit_fails(self):
        path = self.write('[[spec]]\nname = "a"\nfigure = "loop.pm_deg"\n')
        with self.assertRaises(CrossingError):
            crossings.load_rows([path])

    def test_garbled_configuration_fails(self):
        path = self.write('[[spec]\nname = "a"\n')
        with self.assertRaises(CrossingError):
            crossings.load_rows([path])

    def test_project_configuration_covers_every_bench(self):
        rows = crossings.load_rows(crossings.config_paths())
        self.assertEqual({row.bench for row in rows}, set(crossings.BENCHES))


class Report(unittest.TestCase):
    def test_report_counts_a_missing_run_and_a_miss(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        crossing = SLOW_COLD
        run = Path(folder.name) / crossing.name / "loop"
        (run / "sim" / "spec" / "loop" / "ss_temp_-40.0").mkdir(parents=True)
        (run / "sim" / "spec" / "loop" / "ss_temp_-40.0" / "command.log").write_text("pm_deg = 48\n")
        (run / "status.json").write_text(json.dumps({"commit": "abc1234", "returncode": 1, "cpu_s": 60.0}))
        text, failures = crossings.report(folder.name, [LOW, BOTH], "test", [crossing], ["loop", "pfd"])
        self.assertEqual(failures, 2)
        self.assertIn("pm miss", text)
        self.assertIn("pfd not run", text)
        self.assertIn("     - lag\n     - 5 to 20\n     - none\n     - not run", text)
        self.assertIn("abc1234", text)


if __name__ == "__main__":
    unittest.main()
