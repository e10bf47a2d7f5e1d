// Gate-level run of the logic around the behavioural loop
`timescale 1ps/100fs

module logic_gates_tb;
  localparam real REF_PERIOD = 3334.0;
  localparam int  BITS = 17;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  wire         wide, fb;
  wire  [47:0] word;
  wire         clk75, clr, sel, cp_preset, ldo_en, div_rst_n, flock, dlock, cal_fail, ready;
  wire  [5:0]  code;
  wire  [3:0]  band;
  wire  [1:0]  icp, div_sel;
  wire  [7:0]  reg_rdata;

  integer checks = 0;
  integer failures = 0;
  bit     released = 1'b0;

  telduty_logic dut (.*);

  logic_plant #(.REF_PERIOD(REF_PERIOD)) plant (.*);

  initial begin
    #(REF_PERIOD / 2.0);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD / 2.0);
      ref_clk = 1'b0;
      #(REF_PERIOD / 2.0);
    end
  end

  `include "logic_check.svh"

  // Outputs to the analog blocks, bit by bit: the shortest time between two edges of each after
  // the release, and the enable's edges
  wire [BITS-1:0] analog = {clk75, clr, sel, code, band, div_sel, cp_preset, ldo_en};
  real    shortest[BITS];
  integer enable_edges = 0;

  for (genvar i = 0; i < BITS; i++) begin : watch
    real last = -1.0;
    initial shortest[i] = 1.0e9;
    always @(analog[i]) if (released) begin
      if (last >= 0.0 && $realtime - last < shortest[i]) shortest[i] = $realtime - last;
      last = $realtime;
    end
  end

  always @(ldo_en) if (released) enable_edges++;

  function automatic string bit_name(input int i);
    case (i)
      16: return "clk75";
      15: return "clr";
      14: return "sel";
      13, 12, 11, 10, 9, 8: return $sformatf("code[%0d]", i - 8);
      7, 6, 5, 4: return $sformatf("band[%0d]", i - 4);
      3, 2: return $sformatf("div_sel[%0d]", i - 2);
      1: return "cp_preset";
      default: return "ldo_en";
    endcase
  endfunction

  task automatic wait_ready(input real limit_ns, output real at_ns);
    real start;
    start = $realtime;
    at_ns = -1.0;
    while ($realtime - start < limit_ns * 1000.0) begin
      @(negedge ref_clk);
      #200;
      if (ready === 1'b1) begin
        at_ns = ($realtime - start) / 1000.0;
        return;
      end
    end
  endtask

  initial begin
    real at_ns, start, worst;
    integer worst_bit, readies;
    plant.offset = -11.5;

    // Cold start, then a rate write from READY: ACQUIRE to DUTY (011 to 100) twice and READY to
    // SEARCH (101 to 010) once, the changes that flip every state bit
    #(10 * REF_PERIOD);
    @(posedge ref_clk);
    #500;
    rst_n = 1'b1;
    released = 1'b1;
    start = $realtime;
    wait_ready(4000.0, at_ns);
    $display("gate-level cold start: ready at %0.1f ns", at_ns);
    check(at_ns > 0.0 && flock === 1'b1 && dlock === 1'b1, "gate level: cold start reaches ready");
    #(200 * 1000.0);
    @(posedge ref_clk);
    #300;
    reg_write = 1'b1;
    reg_addr = 3'd0;
    reg_wdata = 8'd2;
    @(posedge ref_clk);
    #300;
    reg_write = 1'b0;
    #(30 * 1000.0);
    check(ready === 1'b0, "gate level: a rate write leaves ready");
    wait_ready(4000.0, at_ns);
    $display("gate-level rate write: ready again after %0.1f ns", at_ns);
    check(at_ns > 0.0, "gate level: ready again after the rate write");
    #(100 * 1000.0);

    // Every edge of a flop output is at least a reference half period from the last
    worst = 1.0e9;
    worst_bit = 0;
    for (int i = 0; i < BITS; i++) if (shortest[i] < worst) begin
      worst = shortest[i];
      worst_bit = i;
    end
    $display("enable edges after release %0d; shortest pulse on an analog output %0.1f ps (%s)",
             enable_edges, worst, bit_name(worst_bit));
    check(enable_edges == 1, "gate level: the regulator enable rises once and never glitches");
    check(worst >= 1000.0, "gate level: no pulse under 1 ns on any output to an analog block");
    $display("gate_checks = %0d", checks);
    $display("gate_failures = %0d", failures);
    $finish;
  end

  initial begin
    #(20.0 * 1.0e6);
    $display("FAIL gate-level run past 20 us");
    $finish;
  end
endmodule
