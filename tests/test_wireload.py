"""Margins, runs and logs of the wire-load report"""

import json
import sys
import tempfile
import threading
import time
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import wireload  # noqa: E402


def row(name="loop_bw", bench="loop", figure="bw_mhz", low=None, high=None, unit="MHz",
        corners=("tt",)):
    return {"name": name, "bench": bench, "figure": figure, "min": low, "max": high,
            "unit": unit, "stretch": False, "corners": list(corners), "source": "model",
            "known": True}


def outcome(values, figure="bw_mhz"):
    return {"figures": {figure: list(values)}, "cpu_s": 1.0, "exit": 0}


class Margin(unittest.TestCase):
    def test_min_row(self):
        self.assertAlmostEqual(wireload.margin(8.0, 6, None)[0], 2.0)
        self.assertAlmostEqual(wireload.margin(5.0, 6, None)[0], -1.0)

    def test_max_row(self):
        self.assertAlmostEqual(wireload.margin(3.0, None, 4)[0], 1.0)
        self.assertAlmostEqual(wireload.margin(5.0, None, 4)[0], -1.0)

    def test_two_sided_row_above_and_below(self):
        self.assertEqual(wireload.margin(7.0, 6, 24), (1.0, 6))
        self.assertEqual(wireload.margin(22.0, 6, 24), (2.0, 24))
        self.assertEqual(wireload.margin(25.0, 6, 24), (-1.0, 24))
        self.assertEqual(wireload.margin(4.0, 6, 24), (-2.0, 6))

    def test_row_without_limits_fails(self):
        with self.assertRaises(ValueError):
            wireload.margin(1.0, None, None)

    def test_worst_value_in_either_order(self):
        for values in ([7.0, 20.0], [20.0, 7.0]):
            self.assertEqual(wireload.worst(values, 6, 24)["value"], 7.0)
        for values in ([3.0, 3.9], [3.9, 3.0]):
            found = wireload.worst(values, None, 4)
            self.assertEqual(found["value"], 3.9)
            self.assertAlmostEqual(found["margin"], 0.1)
            self.assertEqual(found["count"], 2)

    def test_percent_of_limit(self):
        self.assertAlmostEqual(wireload.percent(2.0, 6, "MHz"), 100 * 2 / 6)
        self.assertAlmostEqual(wireload.percent(-0.5, -10, "mV"), -5.0)
        self.assertIsNone(wireload.percent(1.0, 1, ""))
        self.assertIsNone(wireload.percent(1.0, 0, "ns"))


class Compare(unittest.TestCase):
    def lines(self, spec, base, wide):
        return wireload.compare([spec], lambda bench, corner: base,
                                lambda bench, corner: wide)

    def test_lost_margin_is_negative(self):
        line = self.lines(row(low=6, high=24), outcome([7.5, 12.0]), outcome([6.6, 11.0]))[0]
        self.assertAlmostEqual(line["base"]["margin"], 1.5)
        self.assertAlmostEqual(line["wide"]["margin"], 0.6)
        self.assertAlmostEqual(line["moved"], -0.9)
        self.assertAlmostEqual(line["moved_pct"], -15.0)

    def test_max_row_moving_past_its_limit(self):
        spec = row("lock_time", figure="lock_us", high=6, unit="us")
        line = self.lines(spec, outcome([5.0], "lock_us"), outcome([6.5], "lock_us"))[0]
        self.assertAlmostEqual(line["wide"]["margin"], -0.5)
        self.assertAlmostEqual(line["moved"], -1.5)

    def test_missing_figure_is_reported(self):
        line = self.lines(row(low=6), outcome([7.0]), outcome([]))[0]
        self.assertIn("not printed", line["wide"]["missing"])
        self.assertNotIn("moved", line)

    def test_failed_run_is_reported(self):
        failed = {"failed": "error: the settling and transistor run failed", "exit": 1}
        line = self.lines(row(low=6), outcome([7.0]), failed)[0]
        self.assertEqual(line["wide"]["missing"], "run failed")
        self.assertNotIn("moved", line)

    def test_figure_of_a_failed_bench_is_flagged(self):
        failed = dict(outcome([25.9], "wide_lag_ps"), failed="the command exited with 1")
        spec = row("pfd_wide_lag", "pfd", "wide_lag_ps", low=5, high=20, unit="ps")
        line = self.lines(spec, outcome([6.17], "wide_lag_ps"), failed)[0]
        self.assertTrue(line["wide"]["bench_failed"])
        self.assertAlmostEqual(line["wide"]["margin"], -5.9)
        self.assertIn("(bench failed)", wireload.cell(line["wide"])[0])
        self.assertNotIn("bench_failed", line["base"])

    def test_row_without_bench(self):
        spec = dict(row("jitter", "noise", "jitter_ps", high=5, unit="ps"), known=False)
        line = self.lines(spec, None, None)[0]
        self.assertIn("no bench named noise", line["note"])


class Logs(unittest.TestCase):
    def test_every_value_of_a_name(self):
        text = "N = 12: band 11\nbw_mhz = 11.25\npm_deg = 68.6\nbw_mhz = 9.74e0\n"
        figures = wireload.read_figures(text, {"bw_mhz", "lock_us"})
        self.assertEqual(figures, {"bw_mhz": [11.25, 9.74], "lock_us": []})

    def test_garbled_line_fails(self):
        for value in ("1.2.3", "nan", "", "12 MHz", "inf"):
            with self.assertRaises(wireload.GarbledLine, msg=value):
                wireload.read_figures(f"bw_mhz = {value}\n", {"bw_mhz"})

    def write_run(self, folder, bench, log, printed, code):
        path = folder / "out" / "spec" / bench / "tt_cwire_3e-16" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(log)
        (folder / "printed.log").write_text(printed)
        (folder / "result.json").write_text(json.dumps({"exit": code, "cpu_s": 410.0}))

    def test_failed_run_gives_its_reason(self):
        log = ("settling run failed: settling: ngspice reported 'Timestep too small'\n"
               "duty_err_pct = 0.4\nerror: the settling and transistor run failed\n")
        printed = "wholeloop ff: the command of bench wholeloop exited with 1: error: ...\n"
        with tempfile.TemporaryDirectory() as name:
            self.write_run(Path(name), "wholeloop", log, printed, 1)
            found = wireload.run_outcome(Path(name), "wholeloop", {"duty_err_pct"})
        self.assertIn("Timestep too small", found["failed"])
        self.assertIn("error: the settling and transistor run failed", found["failed"])
        self.assertEqual(found["figures"], {"duty_err_pct": [0.4]})
        self.assertEqual(found["cpu_s"], 410.0)

    def test_crash_without_words_still_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(Path(name), "ring", "f_low_ghz = 0.1\n",
                     "the command of bench ring exited with 137\n", 1)
            found = wireload.run_outcome(Path(name), "ring", {"f_low_ghz"})
        self.assertIn("exited with 137", found["failed"])

    def test_extra_run_of_a_crossing_row_is_left_aside(self):
        printed = ("pfd tt cwire=3e-16 temp=-40: the command of bench pfd exited with 1: bench cpu\n"
                   "row pfd_clr, met on the schematic: 1 (at least 1) at tt cwire=3e-16\n")
        with tempfile.TemporaryDirectory() as name:
            self.write_run(Path(name), "pfd", "clr_ok = 1\n", printed, 1)
            extra = Path(name) / "out" / "spec" / "pfd" / "tt_cwire_3e-16_temp_-40" / "command.log"
            extra.parent.mkdir(parents=True)
            extra.write_text("error: ring top: no operating point\n")
            found = wireload.run_outcome(Path(name), "pfd", {"clr_ok"})
            self.assertNotIn("failed", found)
            self.assertEqual(found["figures"], {"clr_ok": [1.0]})

            # the plain run failing is still a failure
            printed = "pfd tt cwire=3e-16: the command of bench pfd exited with 1: error\n" + printed
            (Path(name) / "printed.log").write_text(printed)
            found = wireload.run_outcome(Path(name), "pfd", {"clr_ok"})
            self.assertIn("exited with 1", found["failed"])

    def test_missed_row_is_not_a_failed_run(self):
        printed = "row modulator_step, missed on the schematic: 3.387 ps (at most 2.5)\n"
        with tempfile.TemporaryDirectory() as name:
            self.write_run(Path(name), "modulator", "step_ps_max = 3.387\n", printed, 1)
            found = wireload.run_outcome(Path(name), "modulator", {"step_ps_max"})
        self.assertEqual(found["figures"], {"step_ps_max": [3.387]})

    def test_signoff_error_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(Path(name), "ring", "f_low_ghz = 0.1\n", "SIGNOFF ERROR: ...\n", 2)
            found = wireload.run_outcome(Path(name), "ring", {"f_low_ghz"})
        self.assertIn("exited with 2", found["failed"])

    def test_traceback_is_a_reason(self):
        log = "Traceback (most recent call last):\n  File ...\nSimError: divider run: 1 fb edges\n"
        self.assertEqual(wireload.failure_reason(log), "SimError: divider run: 1 fb edges")

    def test_last_words_are_a_reason(self):
        log = "pair: transistors = 402\nconverter: the first clear cuts into the high window\n" \
              "bench cpu: 5.4 s (this process and its children)\n"
        self.assertEqual(wireload.failure_reason(log),
                         "the log ends with 'converter: the first clear cuts into the high window'")
        self.assertEqual(wireload.failure_reason("bench cpu: 1.0 s\n"), "")

    def test_simulator_error_is_added(self):
        with tempfile.TemporaryDirectory() as name:
            log = Path(name) / "divider.log"
            log.write_text("Note: ...\ndoAnalyses: TRAN:  Timestep too small; time = 1.8e-09\n")
            reason = wireload.simulator_words(f"error: divider: ngspice exited with 1; see {log}")
        self.assertTrue(reason.endswith("(doAnalyses: TRAN:  Timestep too small; time = 1.8e-09)"))
        self.assertEqual(wireload.simulator_words("error: see nothing.log"), "error: see nothing.log")

    def test_run_not_made(self):
        with tempfile.TemporaryDirectory() as name:
            self.assertEqual(wireload.run_outcome(Path(name), "ring", {"x"}),
                             {"missing": "not run"})

    def test_finished_run_with_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(Path(name), "ring", "f_low_ghz = 0.105\nf_high_ghz = 5.5x\n", "", 0)
            with self.assertRaises(wireload.GarbledLine):
                wireload.run_outcome(Path(name), "ring", {"f_low_ghz", "f_high_ghz"})

    def test_baseline_log_that_failed(self):
        with tempfile.TemporaryDirectory() as name:
            log = Path(name) / "logs" / "wholeloop" / "ff" / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text("closed-loop runs at ff\nerror: the settling and transistor run failed\n")
            found = wireload.base_outcome(name, "wholeloop", "ff", {"locked"})
            self.assertIn("error: the settling", found["failed"])
            self.assertIsNone(wireload.base_outcome(name, "noise", "tt", {"jitter_ps"}))
            log.write_text("closed-loop runs at ff\nbench cpu: 405.9 s\n")
            found = wireload.base_outcome(name, "wholeloop", "ff", {"locked"})
            self.assertEqual(found["failed"], "the log holds no figure of its rows")

    def test_baseline_log_that_finished(self):
        with tempfile.TemporaryDirectory() as name:
            log = Path(name) / "logs" / "wholeloop" / "tt" / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text("locked = 1\nduty_err_pct = 0.395\nbench cpu: 3404.6 s\n")
            found = wireload.base_outcome(name, "wholeloop", "tt", {"locked", "duty_err_pct"})
        self.assertNotIn("failed", found)
        self.assertEqual(found["figures"], {"locked": [1.0], "duty_err_pct": [0.395]})

    def test_baseline_log_against_its_table(self):
        spec = row("ring_kvco", "ring", "kvco_per_v", high=5, unit="/V")
        found = wireload.worst([4.1, 3.57], None, 5)
        wireload.check_against_table(spec, "tt", found, {("ring_kvco", "tt"): [3.57, 4.1]})
        with self.assertRaises(ValueError):
            wireload.check_against_table(spec, "tt", found, {("ring_kvco", "tt"): [4.5]})
        with self.assertRaises(ValueError):
            wireload.check_against_table(spec, "tt", None, {("ring_kvco", "tt"): [4.1]})


class Schedule(unittest.TestCase):
    def test_cores_are_never_exceeded_and_kept_runs_stay(self):
        busy, peak, started = [0], [0], []
        lock = threading.Lock()

        def fake(bench, corner, cwire, folder):
            need = wireload.BENCH_CORES.get(bench, 1)
            with lock:
                busy[0] += need
                peak[0] = max(peak[0], busy[0])
                started.append((bench, corner))
            time.sleep(0.05)
            with lock:
                busy[0] -= need
            return {"exit": 0, "cpu_s": 0.0}

        with tempfile.TemporaryDirectory() as name:
            kept = Path(name) / "ring" / "ff"
            kept.mkdir(parents=True)
            (kept / "result.json").write_text("{}")
            jobs = [(bench, corner, 3e-16, Path(name) / bench / corner)
                    for bench in ("ring", "wholeloop", "pfd") for corner in ("tt", "ss", "ff")]
            original = wireload.simulate
            wireload.simulate = fake
            try:
                wireload.run_all(jobs, 3, force=False)
            finally:
                wireload.simulate = original
        self.assertLessEqual(peak[0], 3)
        self.assertEqual(len(started), 8)
        self.assertNotIn(("ring", "ff"), started)
        self.assertEqual(started[0][0], "wholeloop")


class Plan(unittest.TestCase):
    def test_runs_follow_the_rows(self):
        config = {
            "corners": ["tt", "ss", "ff"],
            "benches": [{"name": "ring"}, {"name": "wholeloop"}, {"name": "kitchain"}],
            "specs": [
                {"name": "range_low", "figure": "ring.f_low_ghz", "max": 2.4},
                {"name": "power", "figure": "wholeloop.power_mw", "max": 16, "corners": ["tt"]},
                {"name": "jitter", "figure": "noise.jitter_ps", "max": 5, "corners": ["tt"]},
            ],
        }
        rows, runs, unused = wireload.plan(config)
        self.assertEqual(runs, [("ring", "tt"), ("ring", "ss"), ("ring", "ff"),
                                ("wholeloop", "tt")])
        self.assertEqual(unused, ["kitchain"])
        self.assertEqual([spec["known"] for spec in rows], [True, True, False])

    def test_row_at_a_condition_of_its_own_is_not_judged(self):
        config = {
            "corners": ["tt", "ss"],
            "benches": [{"name": "pfd"}, {"name": "divider"}],
            "specs": [
                {"name": "pfd_clr", "figure": "pfd.clr_ok", "min": 1},
                {"name": "divider_count_cold", "figure": "divider.count_ok", "min": 1,
                 "at": {"temp": -40}, "corners": ["ss"]},
            ],
        }
        rows, runs, _ = wireload.plan(config)
        self.assertEqual(runs, [("pfd", "tt"), ("pfd", "ss")])
        figure = {"pfd": "clr_ok", "divider": "count_ok"}
        lines = wireload.compare(rows, lambda b, c: outcome([1], figure[b]),
                                 lambda b, c: outcome([1], figure[b]))
        held = [line for line in lines if line["row"]["name"] == "divider_count_cold"]
        self.assertEqual(len(held), 1)
        self.assertIn("temp = -40", held[0]["note"])
        self.assertNotIn("wide", held[0])

    def test_project_configuration(self):
        config = wireload.load_config(wireload.CONFIG)
        rows, runs, unused = wireload.plan(config)
        self.assertIn(("wholeloop", "ff"), runs)
        self.assertIn(("logic", "tt"), runs)
        self.assertNotIn(("logic", "ss"), runs)
        self.assertIn("kitchain", unused)


if __name__ == "__main__":
    unittest.main()
