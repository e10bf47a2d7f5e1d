// Logic testbench around a behavioural loop
`timescale 1ps/100fs

module logic_tb;
  parameter int COSIM        = 0;
  parameter int RATE         = 2;
  parameter int DUTY         = 32;
  parameter int PRESET_START = 0;
  parameter int BAND_PRESET  = 8;
  parameter int CODE_PRESET  = 32;

  // Detector by corner (ff, tt, ss): wide thresholds with fb late and early, the pump's UP and
  // DN mismatch (1 sigma) and the reset pulse; the random phase error in lock
  parameter real LAG_FF       = 15.0;
  parameter real LAG_TT       = 19.5;
  parameter real LAG_SS       = 26.0;
  parameter real LEAD_FF      = 15.0;
  parameter real LEAD_TT      = 19.5;
  parameter real LEAD_SS      = 26.0;
  parameter real MISMATCH_FF  = 0.097;
  parameter real MISMATCH_TT  = 0.084;
  parameter real MISMATCH_SS  = 0.070;
  parameter real PULSE_FF     = 27.1;
  parameter real PULSE_TT     = 35.2;
  parameter real PULSE_SS     = 47.8;
  parameter real JITTER_RMS   = 2.6;

  // Pick the figure of a corner: 0 ff, 1 tt, 2 ss
  function automatic real by_corner(input int corner, input real ff, input real tt, input real ss);
    return corner == 0 ? ff : corner == 1 ? tt : ss;
  endfunction

  function automatic real lag(input int corner);
    return by_corner(corner, LAG_FF, LAG_TT, LAG_SS);
  endfunction

  function automatic real lead(input int corner);
    return by_corner(corner, LEAD_FF, LEAD_TT, LEAD_SS);
  endfunction

  function automatic real mismatch(input int corner);
    return by_corner(corner, MISMATCH_FF, MISMATCH_TT, MISMATCH_SS);
  endfunction

  function automatic real reset_pulse_ps(input int corner);
    return by_corner(corner, PULSE_FF, PULSE_TT, PULSE_SS);
  endfunction

  function automatic string corner_name(input int corner);
    return corner == 0 ? "ff" : corner == 1 ? "tt" : "ss";
  endfunction

  localparam real REF_PERIOD = 3334.0;
  localparam real STEP_NS    = 4.0 * REF_PERIOD / 1000.0;

  // The closed-loop decks start the reference about 1 ns in
  localparam real REF_START  = COSIM ? 1020.0 : REF_PERIOD / 2.0;

  // Register map
  localparam logic [2:0] RATE_ADDR        = 3'd0;
  localparam logic [2:0] DUTY_ADDR        = 3'd1;
  localparam logic [2:0] CONTROL_ADDR     = 3'd2;
  localparam logic [2:0] BAND_PRESET_ADDR = 3'd3;
  localparam logic [2:0] CODE_PRESET_ADDR = 3'd4;
  localparam logic [2:0] STATUS_ADDR      = 3'd5;
  localparam logic [2:0] BAND_ADDR        = 3'd6;
  localparam logic [2:0] CODE_ADDR        = 3'd7;

  // Sequencer states
  localparam int START = 0, REGULATOR = 1, SEARCH = 2, ACQUIRE = 3, DUTY_LOOP = 4, READY = 5;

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
  wire  [2:0]  state;
  wire         logic_rst_n;
  wire  [1:0]  duty_mode;
  wire         duty_update;
  wire         duty_restart;

  integer failures = 0;
  integer checks = 0;
  integer mismatches = 0;
  integer compared = 0;
  integer unknown_outputs = 0;
  integer calfail_raised = 0;
  real    lock_ns_max = 0.0;
  integer duty_lock_updates = -1;
  real    duty_lock_ns = -1.0;
  real    release_time = 0.0;

  generate
    if (COSIM) begin : cosim
      wire [23:0] outputs;

      telduty_cosim #(
        .RATE         (RATE),
        .DUTY         (DUTY),
        .PRESET_START (PRESET_START),
        .BAND_PRESET  (BAND_PRESET),
        .CODE_PRESET  (CODE_PRESET)
      ) dut (
        .control   ({ref_clk, rst_n, wide, fb}),
        .word_high (word[47:24]),
        .word_low  (word[23:0]),
        .outputs   (outputs)
      );

      assign {clk75, clr, sel, code, band, icp, div_sel, cp_preset, ldo_en, div_rst_n,
              flock, dlock, cal_fail, ready} = outputs;
      assign reg_rdata = dut.logic_core.reg_rdata;
      assign state = dut.logic_core.sequencer.state;
      assign logic_rst_n = dut.rst_n;
      assign duty_mode = dut.logic_core.duty_loop.mode;
      assign duty_update = dut.logic_core.duty_loop.update;
      assign duty_restart = dut.logic_core.duty_loop.restart;
    end else begin : direct
      telduty_logic #(
        .RATE         (2'(RATE)),
        .DUTY         (6'(DUTY)),
        .PRESET_START (1'(PRESET_START)),
        .BAND_PRESET  (4'(BAND_PRESET)),
        .CODE_PRESET  (6'(CODE_PRESET))
      ) dut (.*);

      assign state = dut.sequencer.state;
      assign logic_rst_n = rst_n;
      assign duty_mode = dut.duty_loop.mode;
      assign duty_update = dut.duty_loop.update;
      assign duty_restart = dut.duty_loop.restart;
    end
  endgenerate

  logic_plant #(.REF_PERIOD(REF_PERIOD), .THRESHOLD_LAG(LAG_TT), .THRESHOLD_LEAD(LEAD_TT)) plant (.*);

  logic_model #(
    .RATE         (RATE),
    .DUTY         (DUTY),
    .PRESET_START (PRESET_START),
    .BAND_PRESET  (BAND_PRESET),
    .CODE_PRESET  (CODE_PRESET)
  ) model (
    .rst_n (logic_rst_n),
    .*
  );

  // Reference clock: integer picosecond edges, where the plant never puts an event
  initial begin
    #(REF_START);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD / 2.0);
      ref_clk = 1'b0;
      #(REF_PERIOD / 2.0);
    end
  end

  `include "logic_check.svh"

  // Compare the design with the model after every reference edge
  task automatic compare(input string when);
    string wrong;
    if (!model.valid) return;
    compared++;
    wrong = "";
    if (clk75 !== model.e_clk75) wrong = {wrong, " clk75"};
    if (clr !== model.e_clr) wrong = {wrong, " clr"};
    if (sel !== model.e_sel) wrong = {wrong, " sel"};
    if (code !== model.e_code) wrong = {wrong, $sformatf(" code %0d/%0d", code, model.e_code)};
    if (band !== model.e_band) wrong = {wrong, $sformatf(" band %0d/%0d", band, model.e_band)};
    if (state !== model.e_state) wrong = {wrong, $sformatf(" state %0d/%0d", state, model.e_state)};
    if (cp_preset !== model.e_cp_preset) wrong = {wrong, " cp_preset"};
    if (ldo_en !== model.e_ldo_en) wrong = {wrong, " ldo_en"};
    if (flock !== model.e_flock) wrong = {wrong, " flock"};
    if (dlock !== model.e_dlock) wrong = {wrong, " dlock"};
    if (cal_fail !== model.e_cal_fail) wrong = {wrong, " cal_fail"};
    if (ready !== model.e_ready) wrong = {wrong, " ready"};
    if (div_sel !== model.e_div_sel) wrong = {wrong, " div_sel"};
    if (icp !== 2'b01) wrong = {wrong, " icp"};
    if (div_rst_n !== logic_rst_n) wrong = {wrong, " div_rst_n"};
    if (reg_rdata !== model.e_rdata) wrong = {wrong, $sformatf(" rdata %0d/%0d", reg_rdata, model.e_rdata)};
    if (wrong != "") begin
      mismatches++;
      if (mismatches <= 20)
        $display("mismatch at %0.3f ns (%s):%s", $realtime / 1000.0, when, wrong);
    end
  endtask

  // Outputs with an unknown bit
  task automatic count_unknowns(input string when);
    logic [31:0] outputs;
    integer found;
    outputs = {clk75, clr, sel, code, band, icp, div_sel, cp_preset, ldo_en, div_rst_n,
               flock, dlock, cal_fail, ready, reg_rdata};
    found = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) found++;
    if (found) begin
      if (unknown_outputs < 20) $display("unknown outputs at %0.3f ns (%s): %b", $realtime / 1000.0, when, outputs);
      unknown_outputs += found;
    end
  endtask

  // Once the reset has met a reference edge, every output is known at every edge
  integer ref_edges_in_reset = 0;
  always @(ref_clk) begin
    if (!rst_n) ref_edges_in_reset++;
    #100;
    if (rst_n || ref_edges_in_reset >= 2) count_unknowns(ref_clk ? "rising edge" : "falling edge");
    compare(ref_clk ? "rising edge" : "falling edge");
  end

  always @(negedge rst_n) begin
    #1;
    compare("reset asserted");
  end

  // Duty lock may rise only in tracking
  localparam logic [1:0] TRACKING = 2'd2;
  integer locks_outside_tracking = 0;
  always @(posedge dlock) if (duty_mode !== TRACKING) locks_outside_tracking++;

  // Steps of the control logic since release, and the time of each code move
  integer steps = 0;
  integer first_move_step = -1;
  real    first_move_time = -1.0;
  integer last_wide_step = -1;
  integer wide_run_start = -1;
  bit     wide_before = 1'b0;
  integer flock_delay = -1;
  integer flock_step = -1;
  integer loss_delay = -1;
  always @(posedge clk75) begin
    steps++;
    if (wide === 1'b1) begin
      last_wide_step = steps;
      if (!wide_before) wide_run_start = steps;
    end
    wide_before = wide === 1'b1;
  end
  real    flock_time = -1.0;
  always @(posedge flock) begin
    flock_time = $realtime;
    #1 flock_delay = steps - last_wide_step;
    flock_step = steps;
  end
  always @(negedge flock) #1 loss_delay = steps - wide_run_start;
  integer dlock_step = -1;
  always @(code) #1 if (rst_n && first_move_step < 0 && steps > 0) begin
    first_move_step = steps;
    first_move_time = $realtime - 1.0;
  end
  always @(posedge dlock) #1 if (dlock_step < 0) dlock_step = steps;

  task automatic reset_pulse(input real hold_ns);
    @(negedge ref_clk);
    #500;
    rst_n = 1'b0;
    #(hold_ns * 1000.0);
    @(posedge ref_clk);
    #500;
    rst_n = 1'b1;
    release_time = $realtime;
    steps = 0;
    first_move_step = -1;
    dlock_step = -1;
  endtask

  task automatic write_reg(input logic [2:0] addr, input logic [7:0] value);
    @(posedge ref_clk);
    #300;
    reg_write = 1'b1;
    reg_addr = addr;
    reg_wdata = value;
    @(posedge ref_clk);
    #300;
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [7:0] value);
    @(posedge ref_clk);
    #300;
    reg_addr = addr;
    @(posedge ref_clk);
    #300;
    value = reg_rdata;
  endtask

  // Time from now until a condition holds, or -1 at the limit
  task automatic wait_both(input real limit_ns, output real at_ns);
    real start;
    start = $realtime;
    at_ns = -1.0;
    while ($realtime - start < limit_ns * 1000.0) begin
      @(negedge ref_clk);
      #200;
      if (flock === 1'b1 && dlock === 1'b1) begin
        at_ns = ($realtime - start) / 1000.0;
        return;
      end
    end
  endtask

  task automatic wait_state(input int wanted, input real limit_ns, output real at_ns);
    real start;
    start = $realtime;
    at_ns = -1.0;
    while ($realtime - start < limit_ns * 1000.0) begin
      @(negedge ref_clk);
      #200;
      if (state === wanted) begin
        at_ns = ($realtime - start) / 1000.0;
        return;
      end
    end
  endtask

  localparam int FLOCK = 0, DLOCK = 1, CAL_FAIL = 2;

  function automatic logic flag_value(input int which);
    case (which)
      FLOCK:   return flock;
      DLOCK:   return dlock;
      default: return cal_fail;
    endcase
  endfunction

  task automatic wait_flag(input int which, input bit wanted, input real limit_ns, output real at_ns);
    real start;
    start = $realtime;
    at_ns = -1.0;
    while ($realtime - start < limit_ns * 1000.0) begin
      @(negedge ref_clk);
      #200;
      if (flag_value(which) === wanted) begin
        at_ns = ($realtime - start) / 1000.0;
        return;
      end
    end
  endtask

  // Both flags set throughout, and the code still
  task automatic hold_check(input real ns, output bit held, output integer moves);
    real start;
    logic [5:0] last;
    start = $realtime;
    held = 1'b1;
    moves = 0;
    last = code;
    while ($realtime - start < ns * 1000.0) begin
      @(posedge clk75);
      #200;
      if (!(flock === 1'b1 && dlock === 1'b1)) held = 1'b0;
      if (code !== last) moves++;
      last = code;
    end
  endtask

  // Worst distance of the high time from the programmed duty while duty lock is set
  task automatic worst_locked_error(input real ns, input integer duty_code, output real worst);
    real start, error;
    start = $realtime;
    worst = 0.0;
    while ($realtime - start < ns * 1000.0) begin
      @(posedge clk75);
      #200;
      if (dlock === 1'b1) begin
        error = plant.high_time(code) - plant.out_period() * duty_code / 64.0;
        if (error < 0.0) error = -error;
        if (error > worst) worst = error;
      end
    end
  endtask

  // Start the ring at its lock point in a band, with fb early by the given time
  task automatic preset_plant(input integer b, input integer n, input real lead_ps);
    plant.vint = plant.lock_voltage(b, n);
    plant.vprop = 0.0;
    plant.first_rise = REF_START - lead_ps;
  endtask

  // Steps from the code first reading a value to cal_fail
  task automatic steps_to_cal_fail(input logic [5:0] end_code, output integer count);
    integer first;
    first = -1;
    count = -1;
    repeat (200) begin
      @(posedge clk75);
      #200;
      if (first < 0 && code == end_code) first = steps;
      if (cal_fail === 1'b1) begin
        if (first >= 0) count = steps - first;
        return;
      end
    end
  endtask

  // Tracking updates from a restart of the duty loop to duty lock, and the time from the
  // restart's step
  task automatic updates_to_duty_lock(output integer updates, output real ns);
    real begun;
    updates = 0;
    ns = -1.0;
    begun = -1.0;
    repeat (400) begin
      @(negedge clk75);
      if (duty_restart === 1'b1) begin
        @(posedge clk75);
        begun = $realtime;
        updates = 0;
      end else if (begun >= 0.0 && duty_update === 1'b1) begin
        updates++;
        @(posedge clk75);
        #200;
        if (dlock === 1'b1) begin
          ns = ($realtime - 200.0 - begun) / 1000.0;
          return;
        end
      end
    end
  endtask

  // Pump off with the ring exactly the given fraction off the rate, so each count window holds
  // a whole number of fb edges more or fewer
  task automatic open_loop(input real error);
    plant.pump_on = 1'b0;
    plant.vprop = 0.0;
    plant.vint = plant.lock_voltage(band, plant.ratio());
    plant.freq_error = error;
  endtask

  task automatic clear_faults();
    plant.freq_error = 0.0;
    plant.pump_on = 1'b1;
    plant.wide_stuck = 1'b0;
  endtask

  // Cold start from reset at one ratio: regulator, search, lock, duty
  task automatic cold_start(input integer n, input logic [1:0] rate_code);
    real regulator_ns, search_ns, acquire_ns, duty_ns, at_ns, start;
    integer expected;
    bit held;
    integer moves;
    clear_faults();
    plant.offset = -11.5;
    plant.cell_delay = 9.0;
    reset_pulse(50.0);
    start = $realtime;

    // The bus works from the second rising edge after release
    repeat (2) @(posedge ref_clk);
    if (rate_code != 2'd2) write_reg(RATE_ADDR, {6'd0, rate_code});
    wait_state(SEARCH, 400.0, regulator_ns);
    regulator_ns = ($realtime - start) / 1000.0;
    wait_state(ACQUIRE, 2000.0, search_ns);
    expected = plant.expected_band(n);
    $display("N = %0d: regulator wait ends at %0.1f ns, band search takes %0.1f ns, band %0d (model %0d)",
             n, regulator_ns, search_ns, band, expected);
    check(regulator_ns > 195.0 && regulator_ns <= 215.0, $sformatf("N = %0d: regulator wait of 200 ns", n));
    check(search_ns > 0.0 && search_ns <= 1400.0, $sformatf("N = %0d: band search within 1.4 us", n));
    check(band == expected, $sformatf("N = %0d: band search picks band %0d", n, expected));
    wait_state(DUTY_LOOP, 3000.0, acquire_ns);
    check(acquire_ns > 0.0 && acquire_ns <= 2000.0, $sformatf("N = %0d: frequency lock within 2 us of the search", n));
    check(flock_delay == 6, $sformatf("N = %0d: frequency lock 6 steps after the last wide sample (%0d)", n, flock_delay));
    wait_both(6000.0, duty_ns);
    at_ns = ($realtime - start) / 1000.0;
    $display("N = %0d: acquisition %0.1f ns, duty loop %0.1f ns, both flags at %0.1f ns from reset release",
             n, acquire_ns, duty_ns, at_ns);
    if (at_ns > lock_ns_max) lock_ns_max = at_ns;
    check(flock === 1'b1 && dlock === 1'b1 && at_ns <= 4200.0,
          $sformatf("N = %0d: cold start to both flags within 4.2 us", n));
    hold_check(400.0, held, moves);
    $display("N = %0d: %0d code moves in 400 ns of lock, code %0d", n, moves, code);
    check(held && moves <= 1 && ready === 1'b1, $sformatf("N = %0d: flags and ready hold for 400 ns, code moves once at most", n));
  endtask

  initial begin
    real at_ns, start, worst, moves_ns;
    bit held;
    integer moves, flip, pushes, updates;
    logic [7:0] value;

    if (COSIM) begin
      // Start as the closed-loop decks do: reset released at 60 ps, fb 20 ps early
      preset_plant(BAND_PRESET, 12, 19.5);
      plant.offset = -11.5;
      #10;
      count_unknowns("power-on");
      check(ldo_en === 1'b1 && band == BAND_PRESET && code == CODE_PRESET && sel === 1'b1,
            "presets on the outputs before the first reference edge");
      #50;
      rst_n = 1'b1;
      release_time = $realtime;
      flip = plant.flip_code();
      $display("flip code %0d, band %0d expected %0d", flip, BAND_PRESET, plant.expected_band(12));
      check(BAND_PRESET == plant.expected_band(12) && CODE_PRESET == flip + 1,
            "presets match the plant (band found by search, one code above the flip)");

      wait_both(400.0, at_ns);
      at_ns = ($realtime - release_time) / 1000.0;
      $display("both flags at %0.1f ns from reset release, flock at %0.1f ns; first code move at step %0d, %0.2f ns",
               at_ns, (flock_time - release_time) / 1000.0, first_move_step, (first_move_time - release_time) / 1000.0);
      check(at_ns <= 170.0, "preset start: both flags within 170 ns");
      check(first_move_step == 2, "preset start: first code move on the second step");
      // The preset start restarts acquisition on the first step, so lock comes 6 steps after
      // that step or after the last wide sample, whichever is later
      $display("preset start: frequency lock on step %0d, last wide sample on step %0d", flock_step, last_wide_step);
      check(flock_step - (last_wide_step > 1 ? last_wide_step : 1) == 6,
            "preset start: frequency lock 6 steps after the restart or the last wide sample");
      check(dlock_step == 7, $sformatf("preset start: duty lock on step 7, one move and four reversals (step %0d)", dlock_step));
      hold_check(30.0, held, moves);
      check(held && moves == 0, "preset start: flags and code hold for 30 ns");

      // Reset held with the reference running; the divider restarts at any phase
      reset_pulse(100.0);
      wait_both(2000.0, at_ns);
      at_ns = ($realtime - release_time) / 1000.0;
      $display("after a 100 ns reset: both flags at %0.1f ns", at_ns);
      check(at_ns > 0.0 && at_ns <= 1000.0, "preset start after a long reset: both flags within 1 us");
      hold_check(100.0, held, moves);
      check(held && moves == 0, "flags and code hold for 100 ns after the long reset");

    end else begin
      // Reset from time zero with the reference running
      #(10 * REF_PERIOD);
      check(unknown_outputs == 0 && ldo_en === 1'b0 && flock === 1'b0 && clk75 === 1'b0,
            "outputs known and at reset values in reset");

      // Cold starts at each ratio
      cold_start(12, 2'd2);
      cold_start(8, 2'd0);
      cold_start(10, 2'd1);

      // Register read-back
      read_reg(STATUS_ADDR, value);
      check(value == {1'b0, 3'(READY), 4'b1011}, $sformatf("status reads %02h in lock", value));
      read_reg(BAND_ADDR, value);
      check(value == {4'd0, band}, "band reads back");
      read_reg(CODE_ADDR, value);
      check(value == {2'd0, code}, "code reads back");
      write_reg(CODE_PRESET_ADDR, 8'h2a);
      read_reg(CODE_PRESET_ADDR, value);
      check(value == 8'h2a, "code preset writes and reads back");

      // Rate change while locked: search again and lock at the new ratio
      write_reg(RATE_ADDR, 8'd2);
      wait_flag(FLOCK, 1'b0, 3 * STEP_NS, at_ns);
      check(at_ns >= 0.0 && state === SEARCH && ldo_en === 1'b1, "rate write clears frequency lock and searches again");
      wait_both(4000.0, at_ns);
      check(at_ns > 0.0 && band == plant.expected_band(12), "locks again at N = 12 after the rate write");

      // Loss of frequency lock by wide, the ring held 3 % fast and then 1 % slow
      for (int i = 0; i < 2; i++) begin
        real fault;
        fault = i == 0 ? 0.03 : -0.01;

        // Past the exact windows after lock, so that wide and not the count loses it
        #(300 * 1000.0);
        plant.pump_on = 1'b0;
        plant.freq_error = fault;
        start = $realtime;
        wait_flag(FLOCK, 1'b0, 1000.0, at_ns);
        $display("ring %0.0f %% off: frequency lock lost after %0.1f ns, %0d steps after wide was first sampled",
                 fault * 100.0, at_ns, loss_delay);
        check(loss_delay == 17 && ldo_en === 1'b1,
              $sformatf("loss of frequency lock by wide after 16 set windows, ring %0.0f %% off", fault * 100.0));
        wait_state(SEARCH, 3 * STEP_NS, at_ns);
        check(at_ns >= 0.0, "back to band search after the loss");
        clear_faults();
        wait_both(4000.0, at_ns);
        check(at_ns > 0.0, "locks again after the loss");
      end

      // Loss by count with wide stuck clear, past the exact windows: an error of 2 fails, an
      // error of 1 holds
      #(300 * 1000.0);
      plant.wide_stuck = 1'b1;
      open_loop(2.0 / 32.0);
      wait_flag(FLOCK, 1'b0, 1000.0, at_ns);
      $display("ring 6.25 %% off, wide stuck clear: frequency lock lost after %0.1f ns", at_ns);
      check(at_ns > 0.0 && at_ns < 450.0, "loss of frequency lock by count, error of 2 in two windows");
      clear_faults();
      wait_both(4000.0, at_ns);
      check(at_ns > 0.0, "locks again after the loss by count");
      #(400 * 1000.0);
      plant.wide_stuck = 1'b1;
      open_loop(0.02);
      wait_flag(FLOCK, 1'b0, 1000.0, at_ns);
      check(at_ns < 0.0, "frequency lock holds with a count error of 1 after the first windows");

      // An error of 1 just after lock loses it
      clear_faults();
      write_reg(RATE_ADDR, 8'd2);
      wait_flag(FLOCK, 1'b0, 3 * STEP_NS, at_ns);
      wait_flag(FLOCK, 1'b1, 4000.0, at_ns);
      plant.wide_stuck = 1'b1;
      open_loop(0.02);
      wait_flag(FLOCK, 1'b0, 1000.0, at_ns);
      $display("ring 2 %% off from lock: frequency lock lost after %0.1f ns", at_ns);
      check(at_ns > 0.0 && at_ns < 400.0, "loss of frequency lock by a count error of 1 in the first windows");
      clear_faults();
      wait_both(4000.0, at_ns);
      check(at_ns > 0.0, "locks again after the first-window loss");

      // Acquisition that finds no lock in 2 us searches again
      plant.pump_on = 1'b0;
      plant.freq_error = 0.05;
      write_reg(RATE_ADDR, 8'd2);
      wait_state(ACQUIRE, 2000.0, at_ns);
      wait_state(SEARCH, 3000.0, at_ns);
      $display("acquisition with the pump off gives up after %0.1f ns", at_ns);
      check(at_ns > 1990.0 && at_ns < 2020.0 && flock === 1'b0, "acquisition gives up after 2 us");
      clear_faults();
      wait_both(4000.0, at_ns);
      check(at_ns > 0.0 && band == plant.expected_band(12), "locks after acquisition gave up");

      // A rate write at any of the last steps of a search starts it again for the new rate
      for (int k = 58; k <= 62; k++) begin
        write_reg(RATE_ADDR, 8'd0);
        wait_state(SEARCH, 3 * STEP_NS, at_ns);
        repeat (k) @(posedge clk75);
        start = $realtime;
        write_reg(RATE_ADDR, 8'd2);
        wait_both(4000.0, at_ns);
        at_ns = ($realtime - start) / 1000.0;
        $display("rate write %0d steps into a search: both flags %0.1f ns later, band %0d", k + 1, at_ns, band);
        check(at_ns < 2000.0 && band == plant.expected_band(12),
              $sformatf("rate write %0d steps into a search", k + 1));
      end

      // A new duty code clears duty lock and the loop locks to it
      write_reg(DUTY_ADDR, 8'd36);
      wait_flag(DLOCK, 1'b0, 3 * STEP_NS, at_ns);
      check(at_ns >= 0.0, "duty lock clears on a new duty code");
      wait_both(1000.0, at_ns);
      worst_locked_error(200.0, 36, worst);
      $display("duty code 36: both flags after %0.1f ns, worst locked error %0.2f ps", at_ns, worst);
      check(at_ns > 0.0 && worst <= 9.5, "locks to the new duty code");

      // Duty codes beyond reach at both ends
      write_reg(DUTY_ADDR, 8'd60);
      start = $realtime;
      steps_to_cal_fail(6'd63, pushes);
      at_ns = cal_fail === 1'b1 ? ($realtime - start) / 1000.0 : -1.0;
      $display("duty code 60: cal_fail after %0.1f ns, %0d steps after the code first reads 63", at_ns, pushes);
      check(pushes == 9, "cal_fail on the eighth push at the top end (the last SAR step, then 8 comparisons)");
      check(at_ns > 0.0 && code == 6'd63 && dlock === 1'b0 && ready === 1'b0, "cal_fail at the top end");
      calfail_raised = at_ns > 0.0;
      write_reg(DUTY_ADDR, 8'd4);
      wait_flag(CAL_FAIL, 1'b0, 3 * STEP_NS, at_ns);
      check(at_ns >= 0.0, "cal_fail clears on a new duty code");
      start = $realtime;
      steps_to_cal_fail(6'd0, pushes);
      at_ns = cal_fail === 1'b1 ? ($realtime - start) / 1000.0 : -1.0;
      $display("duty code 4: cal_fail after %0.1f ns, %0d steps after the code first reads 0", at_ns, pushes);
      check(pushes == 8, "cal_fail on the eighth push at the bottom end (8 comparisons)");
      check(at_ns > 0.0 && code == 6'd0 && dlock === 1'b0 && ready === 1'b0, "cal_fail at the bottom end");
      calfail_raised = calfail_raised && at_ns > 0.0;
      write_reg(DUTY_ADDR, 8'd32);
      wait_both(1000.0, at_ns);
      check(at_ns > 0.0 && cal_fail === 1'b0, "cal_fail clears and both flags return at a duty code in reach");

      // A calibration failure from duty lock clears it: lock with the flip at code 63, then
      // move the duty out of reach while the code is held
      write_reg(BAND_PRESET_ADDR, {4'd0, band});
      write_reg(CODE_PRESET_ADDR, 8'd63);
      plant.offset = -41.5;
      write_reg(CONTROL_ADDR, 8'd1);
      wait_flag(DLOCK, 1'b0, 3 * STEP_NS, at_ns);
      wait_both(1000.0, at_ns);
      check(at_ns > 0.0 && code >= 6'd62, "locks with the flip at the top code");
      plant.offset = -53.5;
      wait_flag(CAL_FAIL, 1'b1, 2000.0, at_ns);
      $display("duty out of reach in lock: cal_fail after %0.1f ns", at_ns);
      @(posedge clk75);
      #200;
      check(at_ns > 0.0 && dlock === 1'b0, "cal_fail from duty lock clears it on the next step");
      wait_flag(DLOCK, 1'b1, 200.0, at_ns);
      check(at_ns < 0.0 && cal_fail === 1'b1, "duty lock stays clear while cal_fail holds");

      // Preset start from the bus, and a 9 ps cell swept over one whole cell
      write_reg(BAND_PRESET_ADDR, {4'd0, band});
      write_reg(CODE_PRESET_ADDR, 8'd32);
      for (int i = 0; i < 7; i++) begin
        plant.offset = -4.5 + 1.5 * i;
        write_reg(CONTROL_ADDR, 8'd1);
        wait_flag(DLOCK, 1'b0, 3 * STEP_NS, at_ns);
        wait_both(1000.0, at_ns);
        worst_locked_error(200.0, 32, worst);
        $display("offset %0.1f ps: both flags after %0.1f ns, worst locked error %0.2f ps",
                 plant.offset, at_ns, worst);
        check(at_ns > 0.0 && worst <= 9.5, $sformatf("cell sweep, offset %0.1f ps", plant.offset));
      end

      // A tie at the balance code still dithers to duty lock
      plant.offset = 0.0;
      plant.cell_delay = 6.0;
      write_reg(CONTROL_ADDR, 8'd1);
      wait_flag(DLOCK, 1'b0, 3 * STEP_NS, at_ns);
      wait_both(1000.0, at_ns);
      check(at_ns > 0.0, "duty lock sets with a tie at the balance code");

      // A steady drift moves the held code twice the same way and clears duty lock
      plant.cell_delay = 9.0;
      write_reg(CONTROL_ADDR, 8'd1);
      wait_flag(DLOCK, 1'b0, 3 * STEP_NS, at_ns);
      wait_both(1000.0, at_ns);
      start = $realtime;
      while (dlock === 1'b1 && $realtime - start < 2000000.0) begin
        @(posedge clk75);
        plant.offset = plant.offset + 0.25;
      end
      check(dlock === 1'b0 && flock === 1'b1, "duty lock clears on a steady drift");

      // Duty lock from a preset start at the balance's upper code and one code above it
      clear_faults();
      plant.offset = -11.5;
      plant.cell_delay = 9.0;
      wait_both(2000.0, at_ns);
      flip = plant.flip_code();
      write_reg(BAND_PRESET_ADDR, {4'd0, band});
      for (int k = 0; k < 2; k++) begin
        write_reg(CODE_PRESET_ADDR, 8'(flip + k));
        write_reg(CONTROL_ADDR, 8'd1);
        updates_to_duty_lock(updates, at_ns);
        $display("preset code %0d, %0d above the balance's lower code: duty lock after %0d updates, %0.1f ns",
                 flip + k, k + 1, updates, at_ns);
        if (k == 0) begin
          duty_lock_updates = updates;
          duty_lock_ns = at_ns;
        end
        check(updates == 5 + k && at_ns > 0.0 && at_ns < (5.5 + k) * STEP_NS,
              $sformatf("duty lock %0d updates after a preset %0d above the balance's lower code",
                        5 + k, k + 1));
        wait_both(2000.0, at_ns);
      end

      // Targets about one cell past each end: a push of 53 against 64 for a count fails the
      // calibration on the eighth update at the end
      for (int side = 0; side < 2; side++) begin
        string end_name;
        end_name = "top";
        if (side) end_name = "bottom";
        plant.cell_delay = 8.8;
        plant.offset = side == 0 ? -6.9 : 8.4;
        write_reg(DUTY_ADDR, side == 0 ? 8'd43 : 8'd21);
        steps_to_cal_fail(side == 0 ? 6'd63 : 6'd0, pushes);
        $display("duty code %0d, one cell past the %s end: cal_fail %0d steps after the code first reads %0d",
                 side == 0 ? 43 : 21, end_name, pushes, side == 0 ? 63 : 0);
        check(pushes == (side == 0 ? 9 : 8) && cal_fail === 1'b1 && dlock === 1'b0 && ready === 1'b0,
              $sformatf("a target one cell past the %s end raises cal_fail on the eighth update", end_name));
      end

      // A region of pushes under half a count across each end reaches the target there
      for (int side = 0; side < 2; side++) begin
        plant.cell_delay = plant.out_period() / 47.0;
        plant.offset = side == 0 ? -45.0 : 39.5;
        if (side == 0) begin
          write_reg(DUTY_ADDR, 8'd32);
          write_reg(CODE_PRESET_ADDR, 8'd56);
          write_reg(CONTROL_ADDR, 8'd1);
        end else begin
          write_reg(DUTY_ADDR, 8'd30);
        end
        wait_flag(DLOCK, 1'b0, 3 * STEP_NS, at_ns);
        wait_both(2000.0, at_ns);
        hold_check(200.0, held, moves);
        $display("tie region across code %0d: both flags after %0.1f ns at code %0d, cal_fail %b",
                 side == 0 ? 63 : 0, at_ns, code, cal_fail);
        check(at_ns > 0.0 && held && moves == 0 && cal_fail === 1'b0 && code == (side == 0 ? 6'd63 : 6'd0),
              $sformatf("duty lock at code %0d with the tie region across it", side == 0 ? 63 : 0));
      end

      // From duty lock at code 63 on a tie, a push of exactly half a count at the end raises
      // cal_fail on the eighth update
      plant.cell_delay = plant.out_period() / 46.5;
      plant.offset = -45.0;
      write_reg(DUTY_ADDR, 8'd32);
      write_reg(CODE_PRESET_ADDR, 8'd56);
      write_reg(CONTROL_ADDR, 8'd1);
      wait_flag(DLOCK, 1'b0, 3 * STEP_NS, at_ns);
      wait_both(2000.0, at_ns);
      $display("cell of a 46.5th of the period: both flags after %0.1f ns at code %0d", at_ns, code);
      check(at_ns > 0.0 && code == 6'd63, "duty lock at code 63 on a tie");
      plant.offset = -49.4;
      start = $realtime;
      wait_flag(CAL_FAIL, 1'b1, 400.0, at_ns);
      $display("a push of half a count at code 63 in duty lock: cal_fail after %0.1f ns", at_ns);
      check(at_ns > 7 * STEP_NS && at_ns <= 9 * STEP_NS && code == 6'd63,
            "a push of half a count at the top end in duty lock raises cal_fail on the eighth update");
      plant.cell_delay = 9.0;
      plant.offset = -11.5;
      write_reg(DUTY_ADDR, 8'd32);
      wait_both(2000.0, at_ns);

      // Preset restart from READY to the band of N = 8 at N = 8, the ring 3 % fast
      write_reg(BAND_PRESET_ADDR, 8'(plant.expected_band(8)));
      plant.freq_error = 0.03;
      reg_addr = STATUS_ADDR;
      @(posedge ref_clk);
      #300;
      reg_write = 1'b1;
      reg_addr = RATE_ADDR;
      reg_wdata = 8'd0;
      @(posedge ref_clk);
      #300;
      reg_write = 1'b0;
      wait_flag(FLOCK, 1'b0, 3 * STEP_NS, at_ns);
      check(at_ns >= 0.0 && state === ACQUIRE && div_sel === 2'b00 && ready === 1'b0,
            "preset restart from READY: flock and ready clear at N = 8");
      start = $realtime;
      wait_state(DUTY_LOOP, 3000.0, at_ns);
      $display("preset restart to band %0d at N = 8, ring 3 %% fast: frequency lock %0.1f ns later, %0d steps after the last wide sample",
               band, at_ns, flock_delay);
      check(at_ns > 6 * STEP_NS && flock_delay == 6 && band == plant.expected_band(8),
            "preset restart from READY: acquisition locks again from clear windows after the restart");
      wait_both(2000.0, at_ns);
      check(at_ns > 0.0, "preset restart from READY: both flags at N = 8 with the ring 3 % fast");
      clear_faults();

      // Rate write read back through STATUS on the following reference edges
      write_reg(CONTROL_ADDR, 8'd0);
      wait_flag(FLOCK, 1'b0, 3 * STEP_NS, at_ns);
      wait_both(4000.0, at_ns);
      #(300 * 1000.0);

      // The write lands on the rising edge just after a step, so the step that takes it comes
      // 3.5 reference cycles later
      @(posedge clk75);
      #300;
      reg_write = 1'b1;
      reg_addr = RATE_ADDR;
      reg_wdata = 8'd2;
      @(posedge ref_clk);
      #300;
      reg_write = 1'b0;
      reg_addr = STATUS_ADDR;
      begin
        integer stale, changed_at;
        stale = 0;
        changed_at = -1;
        for (int edge_index = 0; edge_index < 12; edge_index++) begin
          @(posedge ref_clk);
          #300;
          if (div_sel === 2'b10 && changed_at < 0) changed_at = edge_index;
          if (div_sel === 2'b10 && (reg_rdata[0] !== 1'b0 || reg_rdata[3] !== 1'b0)) stale++;
          if (div_sel === 2'b00 && (reg_rdata[0] !== 1'b1 || reg_rdata[3] !== 1'b1)) stale++;
        end
        $display("rate write: div_sel reads the new ratio %0d reference edges after the write, %0d edges read a status that disagrees",
                 changed_at + 1, stale);
        check(changed_at == 3 && stale == 0,
              "rate write: STATUS reads flock and ready clear from the edge at which the ratio changes");
      end
      wait_both(4000.0, at_ns);
      check(at_ns > 0.0 && band == plant.expected_band(12), "locks again at N = 12 after the read-back");

      // A restart from ACQUIRE back to ACQUIRE starts the 2 us time-out again
      write_reg(BAND_PRESET_ADDR, {4'd0, band});
      plant.pump_on = 1'b0;
      plant.freq_error = 0.05;
      write_reg(CONTROL_ADDR, 8'd1);
      wait_state(ACQUIRE, 3 * STEP_NS, at_ns);
      #(1900 * 1000.0);
      check(state === ACQUIRE, "still acquiring 1.9 us after a preset restart");
      write_reg(CONTROL_ADDR, 8'd1);
      start = $realtime;
      wait_state(SEARCH, 3000.0, at_ns);
      $display("restart from ACQUIRE to ACQUIRE: acquisition gives up %0.1f ns after the second restart", at_ns);
      check(at_ns > 1990.0 && at_ns < 2020.0, "a restart from ACQUIRE to ACQUIRE clears the acquisition timer");
      clear_faults();
      wait_both(4000.0, at_ns);

      // In-lock phase error of a part 2 sigma off at each corner, with that corner's thresholds
      // and the offset toward the smaller one
      for (int corner = 0; corner < 3; corner++) begin
        real offset_ps, margin, nearer;
        integer flags_before, samples_before;
        offset_ps = 2.0 * mismatch(corner) * reset_pulse_ps(corner);
        nearer = lag(corner);
        if (lead(corner) < lag(corner)) begin
          offset_ps = -offset_ps;
          nearer = lead(corner);
        end
        plant.threshold_lag = lag(corner);
        plant.threshold_lead = lead(corner);
        plant.phase_offset = offset_ps;
        plant.jitter_rms = JITTER_RMS;
        plant.jitter_seed = 11 + corner;
        margin = (nearer - (offset_ps < 0.0 ? -offset_ps : offset_ps)) / JITTER_RMS;
        write_reg(BAND_PRESET_ADDR, {4'd0, band});
        write_reg(CONTROL_ADDR, 8'd1);
        wait_flag(FLOCK, 1'b0, 3 * STEP_NS, at_ns);
        wait_flag(FLOCK, 1'b1, 2000.0, at_ns);
        flags_before = plant.wide_flags;
        samples_before = plant.ref_samples;
        start = $realtime;
        wait_flag(FLOCK, 1'b0, 2000.0, moves_ns);
        $display("%s: thresholds %0.2f ps late and %0.2f ps early, offset %0.2f ps, random %0.1f ps rms, margin %0.2f sigma of the random error; lock after %0.1f ns, %0d of %0d cycles flagged in lock, %s",
                 corner_name(corner), lag(corner), lead(corner), offset_ps, JITTER_RMS, margin, at_ns,
                 plant.wide_flags - flags_before, plant.ref_samples - samples_before,
                 moves_ns < 0.0 ? "held for 2 us" : "lost");
        check(at_ns > 0.0 && moves_ns < 0.0,
              $sformatf("%s: locks and holds 2 us with a 2 sigma offset and random phase error", corner_name(corner)));

        // The ring 1 % off with the pump off: the detector must flag it within one window
        // (4 reference cycles) of the fault, and lock is lost 16 windows later
        for (int sign = 0; sign < 2; sign++) begin
          real cycles;
          plant.pump_on = 1'b0;
          plant.freq_error = sign ? -0.01 : 0.01;
          plant.first_flag = -1.0;
          start = $realtime;
          wait_flag(FLOCK, 1'b0, 1000.0, at_ns);
          cycles = plant.first_flag < 0.0 ? -1.0 : (plant.first_flag - start) / REF_PERIOD;
          $display("%s: ring %0d %% off, first flag %0.2f reference cycles after the fault, frequency lock lost after %0.1f ns, %0d steps after wide was first sampled",
                   corner_name(corner), sign ? -1 : 1, cycles, at_ns, loss_delay);
          check(at_ns > 0.0 && cycles > 0.0 && cycles <= 4.0 && loss_delay == 17,
                $sformatf("%s: ring %0d %% off is flagged within one window and loses lock", corner_name(corner), sign ? -1 : 1));
          clear_faults();
          wait_both(4000.0, at_ns);
          #(300 * 1000.0);
        end
      end
      plant.threshold_lag = lag(1);
      plant.threshold_lead = lead(1);
      plant.phase_offset = 0.0;
      plant.jitter_rms = 0.0;

      // Reset asserted between edges acts at once
      @(negedge ref_clk);
      #700;
      rst_n = 1'b0;
      #1;
      check(flock === 1'b0 && dlock === 1'b0 && ldo_en === 1'b0 && clk75 === 1'b0 && sel === 1'b1 &&
            band == 4'd8 && code == 6'd32 && div_rst_n === 1'b0, "reset acts before the next edge");
      #(100 * 1000.0);
    end

    check(plant.hidden_ref_samples == 0, "no reference sample falls inside a clear");
    check(locks_outside_tracking == 0, "duty lock rises only in tracking");
    check(mismatches == 0, $sformatf("design matches the model at %0d edges", compared));
    check(unknown_outputs == 0, "no unknown output in reset or after");
    failures = failures + mismatches;
    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $display("failures = %0d", failures);
    if (!COSIM) begin
      $display("calfail_raised = %0d", calfail_raised);
      $display("lock_ns_max = %0.1f", lock_ns_max);
      $display("duty_lock_updates = %0d", duty_lock_updates);
      $display("duty_lock_ns = %0.1f", duty_lock_ns);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(400.0 * 1.0e6);
    $display("FAIL testbench ran past 400 us");
    $finish;
  end
endmodule
