#!/usr/bin/env python3
"""Deliberate bugs in copies of the logic, each run through the logic testbench"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# File, text in the product, text of the bug, what the bug does
MUTATIONS = [
    ("lock_det.sv", "!wide_seen && clear_run == 3'd3", "!wide_seen && clear_run == 3'd2",
     "frequency lock after 3 clear windows"),
    ("lock_det.sv", "!wide_seen && clear_run == 3'd3", "!wide_seen && clear_run == 3'd4",
     "frequency lock after 5 clear windows"),
    ("lock_det.sv", "wide_seen && wide_run == 5'd15", "wide_seen && wide_run == 5'd7",
     "loss of frequency lock after 8 set windows"),
    ("lock_det.sv", "wide_seen && wide_run == 5'd15", "wide_seen && wide_run == 5'd11",
     "loss of frequency lock after 12 set windows"),
    ("lock_det.sv", "if (reversals == 3'd3) dlock <= 1'b1;", "if (reversals == 3'd1) dlock <= 1'b1;",
     "duty lock after 2 reversals"),
    ("lock_det.sv", "if (reversals == 3'd3) dlock <= 1'b1;", "if (reversals == 3'd2) dlock <= 1'b1;",
     "duty lock after 3 reversals"),
    ("pwcl.sv", "if (end_run >= 4'd7) cal_fail <= 1'b1;", "if (end_run >= 4'd3) cal_fail <= 1'b1;",
     "cal_fail after 4 pushes"),
    ("pwcl.sv", "if (end_run >= 4'd7) cal_fail <= 1'b1;", "if (end_run >= 4'd11) cal_fail <= 1'b1;",
     "cal_fail after 12 pushes"),
    ("telduty_logic.sv", "(duty_restart || cal_fail || !duty_active)", "(duty_restart || !duty_active)",
     "cal_fail does not clear duty lock"),
    ("pwcl.sv", "run && mode == TRACK && !start", "run && mode != IDLE && !start",
     "reversals counted in the search"),
    ("telduty_logic.sv", "always_ff @(posedge step_clk or negedge ref_rst_n)\n    if (!ref_rst_n) clr",
     "always_ff @(posedge ref_clk or negedge ref_rst_n)\n    if (!ref_rst_n) clr",
     "clr toggled on the rising reference edge"),
    ("band_search.sv", "if (window_count > 8'd32)", "if (window_count > 8'd33)",
     "band search keeps a bit at a count of 33"),
    ("lock_det.sv", ": count_error >= 8'd2 && count_miss", ": count_error >= 8'd3 && count_miss",
     "loss by count needs an error of 3"),
    ("lock_det.sv", "first_window   <= 1'b1;\n        strict_windows <= 2'd2;",
     "first_window   <= 1'b1;\n        strict_windows <= 2'd0;",
     "no exact windows after lock"),
    ("lock_det.sv", "count_error >= 8'd2 && count_miss);", "count_error >= 8'd2);",
     "loss by count after one window"),
    ("seq.sv", "REGULATOR_STEPS = 4'd15", "REGULATOR_STEPS = 4'd14", "regulator wait one step short"),
    ("seq.sv", "end else if (restart && state != START && state != REGULATOR) begin",
     "end else if (1'b0) begin", "a rate write does not restart the search"),
    ("reset_sync.sv", "<= {stage, 1'b1};", "<= {1'b1, 1'b1};", "reset released after one flop"),
    ("clock_div.sv", "if (!rst_n) phase <= 2'b01;", "if (!rst_n) phase <= 2'b00;",
     "clk75 starts one reference cycle later"),
    ("pwcl.sv", "assign longer    = high_term <= low_term;", "assign longer    = high_term < low_term;",
     "a tie shortens"),
    ("pwcl.sv", "if (longer == last_push && push_run == 2'd3) begin",
     "if (longer == last_push && push_run == 2'd2) begin", "a held code moves after 3 pushes"),
    ("telduty_logic.sv", "(duty_restart || cal_fail || !duty_active)", "(cal_fail || !duty_active)",
     "a new duty code does not clear duty lock"),
    ("fb_count.sv", "if (elapsed == 3'd7) begin", "if (elapsed == 3'd6) begin",
     "count window of 28 reference cycles"),
    ("band_search.sv", "SETTLE = 3'd5;", "SETTLE = 3'd3;", "band search settles two steps less"),
    ("telduty_logic.sv", "wide_meta <= wide;\n      wide_seen <= wide_meta;",
     "wide_meta <= wide;\n      wide_seen <= wide;", "wide taken through one flop"),
    ("seq.sv", "if (band_done && !search_start) next_state = ACQUIRE;", "if (band_done) next_state = ACQUIRE;",
     "a search restarted on its last step ends at once"),
    ("seq.sv", "ACQUIRE_STEPS   = 8'd150;", "ACQUIRE_STEPS   = 8'd100;", "acquisition gives up after 1.3 us"),
    ("lock_det.sv", "if (held_run && moved_up == last_lengthen) begin", "if (1'b0) begin",
     "held moves never clear duty lock"),

    # End rules: the half count, the count in hold, and duty lock at an end
    ("pwcl.sv", "assign off_by_half  = push >= 12'd32;", "assign off_by_half  = push >= 12'd64;",
     "an end needs a whole count to push"),
    ("pwcl.sv", "assign off_by_half  = push >= 12'd32;", "assign off_by_half  = push >= 12'd16;",
     "an end pushes from a quarter count"),
    ("pwcl.sv", "assign off_by_half  = push >= 12'd32;", "assign off_by_half  = push >= 12'd33;",
     "an end pushes from just over half a count"),
    ("pwcl.sv", "assign off_by_count = push >= 12'd64;", "assign off_by_count = push >= 12'd32;",
     "a held code pushes from half a count"),
    ("lock_det.sv", "        if (reached) dlock <= 1'b1;\n", "",
     "reaching the target at an end does not set duty lock"),
    ("pwcl.sv", "assign reached   = update && at_end && !off_by_half;", "assign reached   = update && at_end;",
     "every update at an end sets duty lock"),
    ("pwcl.sv", "assign reached   = update && at_end && !off_by_half;",
     "assign reached   = update && at_end && push == 12'd0;",
     "only a tie at an end sets duty lock"),
    ("pwcl.sv", "if (at_end && off_by_half) begin", "if (at_end && (!hold || off_by_count)) begin",
     "any push at an end counts toward cal_fail, as before"),
    ("pwcl.sv", "if (end_run >= 4'd7) cal_fail <= 1'b1;", "if (end_run >= 4'd6) cal_fail <= 1'b1;",
     "cal_fail after 7 pushes"),
    ("pwcl.sv", "if (end_run >= 4'd7) cal_fail <= 1'b1;", "if (end_run >= 4'd8) cal_fail <= 1'b1;",
     "cal_fail after 9 pushes"),

    # Both phases in each step
    ("pwcl.sv", "else if (phase == 2'b10 && mode != IDLE) sel <= 1'b1;",
     "else if (phase == 2'b11 && mode != IDLE) sel <= 1'b1;", "sel rises one reference cycle early"),
    ("pwcl.sv", "else if (phase == 2'b10 && mode != IDLE) sel <= 1'b1;",
     "else if (phase == 2'b00 && mode != IDLE) sel <= 1'b1;", "sel rises one reference cycle late"),
    ("pwcl.sv", "else if (phase == 2'b10 && mode != IDLE) sel <= 1'b1;", "else if (1'b0) sel <= 1'b1;",
     "sel never rises within a step"),
    ("pwcl.sv", "if (phase == 2'b11) high_count <= count;", "if (phase == 2'b10) high_count <= count;",
     "the high word is taken on the sel edge that clears it"),
    ("pwcl.sv", "if (phase == 2'b11) high_count <= count;", "if (phase == 2'b01) high_count <= count;",
     "the high word is taken on the step"),
    ("pwcl.sv", "if (phase == 2'b00) low_count  <= count;", "if (phase == 2'b11) low_count  <= count;",
     "the low word is taken in the high phase"),
    ("pwcl.sv", "assign low_term  = 12'(low_count) * 12'(duty);", "assign low_term  = 12'(count) * 12'(duty);",
     "the low word is read live on the step"),

    # Restarts
    ("lock_det.sv", "if (!freq_run || relock) begin\n        clear_run", "if (!freq_run) begin\n        clear_run",
     "a restart keeps frequency lock"),
    ("seq.sv", "state == ACQUIRE && !relock ? acquire_count", "state == ACQUIRE ? acquire_count",
     "a restart keeps the acquisition timer"),
    ("seq.sv", "assign relock = tick && (next_search || next_load);", "assign relock = tick && next_search;",
     "a preset start is no restart of acquisition"),
    ("telduty_logic.sv", "end else if (relock) begin\n      wide_meta", "end else if (1'b0) begin\n      wide_meta",
     "a restart keeps the wide samples"),
    ("telduty_logic.sv", "else if (tick && restart) div_sel <= ratio;", "else div_sel <= ratio;",
     "the divider takes a new ratio before the restart"),

    # Outputs to the analog blocks
    ("seq.sv", [("      ldo_en        <= ENABLE_RESET;\n", ""), ("      ldo_en        <= next_state != START;\n", ""),
                ("  assign search_run", "  assign ldo_en     = state != START || preset_start;\n  assign search_run")],
     None, "the regulator enable decodes the state"),
]


def apply(source, folder, name, old, new, about):
    """Copy the RTL and make one bug; old is a text and its replacement, or a list of pairs."""
    shutil.copytree(source, folder)
    path = Path(folder) / name
    text = path.read_text()
    for before, after in (old if isinstance(old, list) else [(old, new)]):
        if text.count(before) != 1:
            raise SystemExit(f"the text for '{about}' is found {text.count(before)} times in {name}")
        text = text.replace(before, after)
    path.write_text(f"// Deliberate test bug: {about}\n" + text)


def caught(output, returncode):
    """A bug is caught when the bench fails to run or a figure misses its limit."""
    if returncode != 0:
        return True
    values = dict(re.findall(r"^(\w+) = (-?[\d.]+)$", output, re.MULTILINE))
    return (float(values.get("failures", 1)) != 0 or float(values.get("calfail_raised", 0)) != 1
            or float(values.get("unknown_outputs", 1)) != 0)


def main():
    missed = []
    with tempfile.TemporaryDirectory() as work:
        for index, (name, old, new, about) in enumerate(MUTATIONS):
            folder = Path(work) / f"rtl{index}"
            apply(ROOT / "rtl", folder, name, old, new, about)
            proc = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--rtl", str(folder)],
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            failing = [line[5:] for line in proc.stdout.splitlines() if line.startswith("FAIL ")]
            mismatch = re.findall(r"^mismatches = (\d+)$", proc.stdout, re.MULTILINE)
            verdict = caught(proc.stdout, proc.returncode)
            if not verdict:
                missed.append(about)
            detail = f"model mismatches {'+'.join(mismatch) or 'none'}; failed: {'; '.join(failing) or 'none'}"
            print(f"{'caught' if verdict else 'MISSED'}: {about}: {detail}", flush=True)
    print(f"{len(MUTATIONS) - len(missed)} of {len(MUTATIONS)} bugs caught")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
