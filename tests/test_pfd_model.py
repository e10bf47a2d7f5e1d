"""Tests of the behavioural detector's judgement of wide, with and without the in-lock errors"""

import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Ten reference cycles of 3333 ps; fb comes LAG_PS after each reference edge (negative: before)
BENCH = """`timescale 1ps/1fs
module bench;
  parameter real LAG_PS = 0.0;
  logic ref_clk = 0, fb = 0, clr = 0;
  wire up, dn, wide;
  integer cycle, flagged;
  pfd_model #(.WIDE_PS({wide}), .OFFSET_PS({offset}), .JITTER_PS({jitter}), .SEED(7)) detector (
    .ref_clk(ref_clk), .fb(fb), .clr(clr), .up(up), .dn(dn), .wide(wide));
  initial begin
    flagged = 0;
    #1000;
    for (cycle = 0; cycle < {cycles}; cycle = cycle + 1) begin
      if (LAG_PS >= 0) begin
        ref_clk = 1; #(LAG_PS) fb = 1;
      end else begin
        fb = 1; #(-LAG_PS) ref_clk = 1;
      end
      #100 if (up || dn) $display("stuck");
      if (wide) flagged = flagged + 1;
      clr = ~clr;
      #1500 ref_clk = 0; fb = 0;
      #1500;
    end
    $display("flagged %0d", flagged);
    $finish;
  end
endmodule
"""


def flagged(lag, wide=15.0, offset=0.0, jitter=0.0, cycles=10):
    """Cycles of a run in which wide was set."""
    with tempfile.TemporaryDirectory() as work:
        bench = Path(work) / "bench.sv"
        bench.write_text(BENCH.format(wide=wide, offset=offset, jitter=jitter, cycles=cycles))
        image = Path(work) / "bench.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "bench", f"-Pbench.LAG_PS={lag}", "-o", str(image),
                                str(bench), str(ROOT / "model" / "sv" / "pfd_model.sv")],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if build.returncode != 0:
            raise RuntimeError(build.stdout)
        run = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, text=True, check=True)
    lines = run.stdout.split()
    if "stuck" in lines:
        raise RuntimeError("UP or DN outlasted the later edge")
    return int(lines[lines.index("flagged") + 1])


class Threshold(unittest.TestCase):
    def test_pulses_either_side_of_the_threshold(self):
        self.assertEqual(flagged(14.0), 0)
        self.assertEqual(flagged(16.0), 10)
        self.assertEqual(flagged(-14.0), 0)
        self.assertEqual(flagged(-16.0), 10)


class StaticOffset(unittest.TestCase):
    def test_offset_adds_to_a_lagging_fb(self):
        # 10 + 6 is past 15 ps; 10 - 6 is not
        self.assertEqual(flagged(10.0, offset=6.0), 10)
        self.assertEqual(flagged(-10.0, offset=6.0), 0)

    def test_negative_offset_adds_to_a_leading_fb(self):
        self.assertEqual(flagged(-10.0, offset=-6.0), 10)
        self.assertEqual(flagged(10.0, offset=-6.0), 0)

    def test_offset_alone_sets_wide_at_zero_error(self):
        self.assertEqual(flagged(0.0, offset=16.0), 10)
        self.assertEqual(flagged(0.0, offset=14.0), 0)


class Jitter(unittest.TestCase):
    def test_share_of_flagged_cycles_follows_the_normal_tail(self):
        # 400 cycles with 8 ps of offset and 7 ps rms: wide is set where the draw passes 1 sigma,
        # 15.9 % of cycles, about 64 with a spread of 7
        count = flagged(0.0, offset=8.0, jitter=7.0, cycles=400)
        self.assertGreater(count, 40)
        self.assertLess(count, 90)

    def test_seed_is_fixed(self):
        self.assertEqual(flagged(0.0, offset=8.0, jitter=7.0, cycles=50),
                         flagged(0.0, offset=8.0, jitter=7.0, cycles=50))

    def test_no_jitter_by_default(self):
        self.assertEqual(flagged(14.9, cycles=50), 0)


if __name__ == "__main__":
    unittest.main()
