// Logic testbench around a behavioural loop
`timescale 1ps/1ps

module logic_tb;
  localparam real REF_PERIOD = 3333.333;
  localparam real OUT_PERIOD = REF_PERIOD / 12.0;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        wide = 1'b1;
  logic [47:0] word = '0;
  logic [5:0]  duty = 6'd32;
  logic [1:0]  rate = 2'd2;
  logic [3:0]  band_preset = 4'd8;
  logic [5:0]  code_preset = 6'd32;
  logic        fast_start = 1'b1;
  logic        clk75, clr, sel, cp_preset, ldo_en, div_rst_n, flock, dlock, cal_fail;
  logic [5:0]  code;
  logic [3:0]  band;
  logic [1:0]  icp, div_sel;

  telduty_logic dut (.*);

  // Loop model: phase error per reference cycle, duty through a quantised converter
  real phase_err = 0.0;
  real pull = 0.15;
  real drift = 0.0;
  real cell_delay = 9.0;
  real code_step = 1.05;
  real offset = 0.0;
  real worst_locked_err = 0.0;
  real drift_cases[4] = '{33.3, -33.3, 100.0, -100.0};
  integer failures = 0;
  integer checks = 0;
  integer calfail_raised = 0;
  integer unknown_outputs = 0;

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // Set wide 40 ps after a reference edge whose error exceeds 10 ps, as the PFD's samplers do
  always @(posedge ref_clk) begin
    phase_err = phase_err * (1.0 - pull) + drift;
    while (phase_err > REF_PERIOD / 2) phase_err = phase_err - REF_PERIOD;
    while (phase_err < -REF_PERIOD / 2) phase_err = phase_err + REF_PERIOD;
    if (phase_err > 10.0 || phase_err < -10.0) #40 wide = 1'b1;
  end

  // Clear wide shortly after each clr edge
  always @(clr) #10 wide = 1'b0;

  function automatic real high_time(input logic [5:0] m);
    return OUT_PERIOD / 2.0 + offset + code_step * (real'(m) - 32.0);
  endfunction

  function automatic logic [47:0] thermometer(input real span);
    integer count;
    count = $floor(span / cell_delay);
    if (count < 0) count = 0;
    if (count > 48) count = 48;
    return count == 0 ? 48'd0 : (48'hFFFF_FFFF_FFFF >> (48 - count));
  endfunction

  // Converter: the word follows sel and the code after a few output cycles
  always @(sel or code) begin
    #1000;
    word = sel ? thermometer(OUT_PERIOD - high_time(code)) : thermometer(high_time(code));
  end

  // Worst duty error while duty lock is set
  always @(posedge clk75) begin
    real error;
    error = high_time(code) - OUT_PERIOD * real'(duty) / 64.0;
    if (dlock && duty == 6'd32) begin
      if (error > worst_locked_err) worst_locked_err = error;
      if (-error > worst_locked_err) worst_locked_err = -error;
    end
  end

  // Lowest code at which the converter says shorten, for D = 32
  function automatic logic [5:0] flip_code();
    for (int m = 0; m < 64; m++)
      if ($floor(high_time(6'(m)) / cell_delay) > $floor((OUT_PERIOD - high_time(6'(m))) / cell_delay))
        return 6'(m);
    return 6'd63;
  endfunction

  task automatic check(input bit ok, input string name);
    checks = checks + 1;
    if (ok) $display("PASS %s", name);
    else begin
      failures = failures + 1;
      $display("FAIL %s", name);
    end
  endtask

  task automatic restart(input real start_err, input real start_offset, input logic [5:0] start_code);
    rst_n = 1'b0;
    phase_err = start_err;
    drift = 0.0;
    offset = start_offset;
    duty = 6'd32;
    code_preset = start_code;
    #(REF_PERIOD * 2);
    @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // Time at which both flags are first set, or -1
  task automatic wait_lock(input real limit_ns, output real at_ns);
    real start;
    start = $realtime;
    at_ns = -1.0;
    while (($realtime - start) < limit_ns * 1000.0) begin
      @(posedge clk75);
      #1;
      if (flock && dlock) begin
        at_ns = ($realtime - start) / 1000.0;
        return;
      end
    end
  endtask

  task automatic hold_check(input real ns, output bit held);
    real start;
    start = $realtime;
    held = 1'b1;
    while (($realtime - start) < ns * 1000.0) begin
      @(posedge clk75);
      if (!(flock && dlock)) held = 1'b0;
    end
  endtask

  // Outputs with an unknown bit
  function automatic integer unknown_count();
    logic [22:0] outputs;
    outputs = {clk75, clr, sel, code, band, icp, div_sel, cp_preset, ldo_en, div_rst_n,
               flock, dlock, cal_fail};
    unknown_count = 0;
    for (int i = 0; i < 23; i++) if ($isunknown(outputs[i])) unknown_count++;
  endfunction

  initial begin
    real at_ns, start;
    bit held;
    integer moves;
    logic [5:0] last_code;

    // Reset: every output known once reset is asserted, before any clock edge counts
    #1 rst_n = 1'b0;
    #1 unknown_outputs = unknown_count();
    check(unknown_outputs == 0, "outputs known in reset");

    // Preset start: fb 20 ps early, code one step above the converter's dither pair; both flags by 170 ns
    offset = -0.4;
    restart(-20.0, -0.4, flip_code() + 6'd1);
    wait_lock(400.0, at_ns);
    $display("both flags at %0.1f ns from preset", at_ns);
    check(at_ns > 0.0 && at_ns <= 170.0, "preset start locks both by 170 ns");
    hold_check(30.0, held);
    check(held, "both flags hold for 30 ns");

    // Code holds once duty lock is set
    last_code = code;
    moves = 0;
    repeat (24) begin
      @(posedge clk75);
      if (code != last_code) moves++;
      last_code = code;
    end
    check(moves <= 1, "code holds in duty lock");

    // Tie counts as lengthen: balance exactly on a code still dithers to a reversal
    restart(0.0, 0.0, 6'd32);
    wait_lock(600.0, at_ns);
    check(at_ns > 0.0, "duty lock sets with a tie at the balance code");

    // A 9 ps converter swept over one cell: lock sets and the error stays in budget
    for (int i = 0; i < 6; i++) begin
      worst_locked_err = 0.0;
      restart(0.0, -4.5 + 1.5 * i, 6'd32);
      wait_lock(800.0, at_ns);
      hold_check(200.0, held);
      $display("offset %0.1f ps: lock at %0.1f ns, worst locked error %0.2f ps",
               offset, at_ns, worst_locked_err);
      check(at_ns > 0.0 && worst_locked_err <= 9.5, $sformatf("cell sweep offset %0.1f ps", offset));
    end

    // Frequency lock is lost with the oscillator held 1 % and 3 % off, either side
    foreach (drift_cases[i]) begin
      restart(0.0, 0.0, 6'd32);
      wait_lock(600.0, at_ns);
      drift = drift_cases[i];
      pull = 0.0;
      start = $realtime;
      while (flock && ($realtime - start) < 600000.0) @(posedge clk75);
      $display("drift %0.1f ps a cycle: flock %s after %0.1f ns", drift, flock ? "still set" : "cleared",
               ($realtime - start) / 1000.0);
      check(!flock, $sformatf("loss of frequency lock at %0.1f ps a cycle", drift));
      pull = 0.15;
    end

    // Duty lock clears on a new duty code and the search restarts
    restart(0.0, 0.0, 6'd32);
    wait_lock(600.0, at_ns);
    duty = 6'd36;
    repeat (3) @(posedge clk75);
    check(!dlock, "duty lock clears when the duty code changes");

    // A duty code out of reach raises calibration failed and clears duty lock
    duty = 6'd60;
    start = $realtime;
    while (!cal_fail && ($realtime - start) < 2000000.0) @(posedge clk75);
    calfail_raised = cal_fail;
    check(cal_fail === 1'b1, "calibration failed on a duty code out of reach");
    check(!dlock, "duty lock clear while calibration fails");

    // Duty drifting past the held code clears duty lock
    restart(0.0, 0.0, 6'd32);
    wait_lock(600.0, at_ns);
    start = $realtime;
    while (dlock && ($realtime - start) < 2000000.0) begin
      @(posedge clk75);
      offset = offset + 0.25;
    end
    check(!dlock, "duty lock clears on a steady drift");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("calfail_raised = %0d", calfail_raised);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
