// Reference model of the control logic
`timescale 1ps/100fs

module logic_model #(
  parameter int RATE         = 2,
  parameter int DUTY         = 32,
  parameter int PRESET_START = 0,
  parameter int BAND_PRESET  = 8,
  parameter int CODE_PRESET  = 32
) (
  input logic        ref_clk,
  input logic        rst_n,
  input logic        wide,
  input logic        fb,
  input logic [47:0] word,
  input logic        reg_write,
  input logic [2:0]  reg_addr,
  input logic [7:0]  reg_wdata
);
  localparam int START = 0, REGULATOR = 1, SEARCH = 2, ACQUIRE = 3, DUTY_LOOP = 4, READY = 5;
  localparam int IDLE = 0, SAR = 1, TRACK = 2;

  typedef struct packed {
    // timing
    int  negedges;
    bit  clk75;
    bit  clr;
    // wide and fb samples
    bit  wide_first, wide_used;
    int  fb_first, fb_used;
    int  window_base, window_steps, window_count;
    bit  window_done;
    // sequencer
    int  state, regulator_steps, acquire_steps, div_sel;
    bit  presets_in_use, search_begin, band_from_preset, duty_begin, ldo_en;
    // band search
    int  band, trial_bit, settle_steps;
    bit  searching, counting, search_done;
    // frequency lock
    bit  flock;
    int  clear_windows, wide_windows;
    bit  window_in_flight;
    int  exact_windows;
    bit  last_window_bad;
    // duty loop
    int  mode, code, high, low, sar_bit, duty_seen, pushes, end_pushes;
    bit  sel, last_push, moved, cal_fail;
    // duty lock
    bit  dlock, held_once, have_direction, direction;
    int  reversals;
  } state_t;

  state_t now;
  bit     valid = 1'b0;
  int     release_edges;
  bit     released;
  bit     stepped;
  int     fb_reset_edges;
  int     fb_edges;

  // Registers on the reference clock
  int  rate, duty, preset_start, band_preset, code_preset;
  bit  request;
  int  rdata;

  // Expected outputs
  logic       e_clk75, e_clr, e_sel, e_cp_preset, e_ldo_en, e_flock, e_dlock, e_cal_fail, e_ready;
  logic [5:0] e_code;
  logic [3:0] e_band;
  logic [1:0] e_div_sel;
  logic [2:0] e_state;
  logic [7:0] e_rdata;

  function automatic int ratio_select(input int value);
    return value == 0 ? 0 : value == 1 ? 1 : 2;
  endfunction

  function automatic int ones(input logic [47:0] value);
    ones = 0;
    foreach (value[i]) ones += value[i];
  endfunction

  task automatic reset_all();
    now = '0;
    now.band      = BAND_PRESET;
    now.code      = CODE_PRESET;
    now.sel       = 1'b1;
    now.sar_bit   = 5;
    now.duty_seen = 32;
    now.wide_first = 1'b1;
    now.wide_used  = 1'b1;
    now.trial_bit  = 3;
    now.window_in_flight = 1'b1;
    now.exact_windows    = 2;
    now.ldo_en  = PRESET_START;
    now.div_sel = ratio_select(RATE);
    rate = RATE;
    duty = DUTY;
    preset_start = PRESET_START;
    band_preset = BAND_PRESET;
    code_preset = CODE_PRESET;
    request = 1'b0;
    rdata = 0;
    released = 1'b0;
    release_edges = 0;
    stepped = 1'b0;
    fb_reset_edges = 0;
    fb_edges = 0;
    valid = 1'b1;
  endtask

  function automatic int status_of(input state_t s);
    return s.state * 16 + (s.state == READY) * 8 + s.cal_fail * 4 + s.dlock * 2 + s.flock;
  endfunction

  // One step of the control logic
  function automatic state_t advance(input state_t s, input bit wide_in, input int fb_in,
                                     input int word_ones);
    state_t n;
    bit preset_now, duty_run, track, freq_run, restart_window;
    bit begin_run, new_duty, duty_restart, update, lengthen, at_end, off_count, off_half, hold;
    bit relock, reached;
    bit gain, lose_wide, lose_count, judged;
    int error, high_term, low_term, push, sampled;

    n = s;

    // Window clear and the two synchronisers
    n.clr = !s.clr;
    n.wide_first = wide_in;
    n.wide_used  = s.wide_first;
    n.fb_first   = fb_in;
    n.fb_used    = s.fb_first;
    sampled      = s.fb_used;

    // Decodes of this step
    preset_now = s.state == START && preset_start;
    duty_run   = preset_now || (s.state == ACQUIRE && s.presets_in_use) ||
                 s.state == DUTY_LOOP || s.state == READY;
    track      = preset_now || s.presets_in_use;
    freq_run   = s.state == ACQUIRE || s.state == DUTY_LOOP || s.state == READY;
    restart_window = s.searching && !s.counting && s.settle_steps == 5;

    // fb windows of eight steps
    n.window_done = 1'b0;
    if (restart_window) begin
      n.window_base  = sampled;
      n.window_steps = 0;
    end else begin
      n.window_steps = (s.window_steps + 1) % 8;
      if (s.window_steps == 7) begin
        n.window_base  = sampled;
        n.window_count = (sampled - s.window_base) & 255;
        n.window_done  = 1'b1;
      end
    end

    // Sequencer
    n.search_begin = 1'b0;
    n.band_from_preset = 1'b0;
    n.duty_begin = 1'b0;
    if (request && preset_start && s.state != START) begin
      n.state = ACQUIRE;
      n.presets_in_use = 1'b1;
      n.band_from_preset = 1'b1;
      n.duty_begin = 1'b1;
    end else if (request && s.state != START && s.state != REGULATOR) begin
      n.state = SEARCH;
      n.presets_in_use = 1'b0;
      n.search_begin = 1'b1;
    end else begin
      case (s.state)
        START: begin
          if (preset_start) begin
            n.state = ACQUIRE;
            n.presets_in_use = 1'b1;
            n.band_from_preset = 1'b1;
          end else begin
            n.state = REGULATOR;
            n.regulator_steps = 0;
          end
        end
        REGULATOR: begin
          n.regulator_steps = s.regulator_steps + 1;
          if (n.regulator_steps == 15) begin
            n.state = SEARCH;
            n.search_begin = 1'b1;
          end
        end
        SEARCH:
          if (s.search_done && !s.search_begin) n.state = ACQUIRE;
        ACQUIRE: begin
          // Acquisition gives up after 2 us
          if (s.flock) n.state = DUTY_LOOP;
          else if (s.acquire_steps == 149) begin
            n.state = SEARCH;
            n.presets_in_use = 1'b0;
            n.search_begin = 1'b1;
          end
        end
        default:
          if (!s.flock) begin
            n.state = SEARCH;
            n.presets_in_use = 1'b0;
            n.search_begin = 1'b1;
          end else begin
            n.state = s.dlock ? READY : DUTY_LOOP;
          end
      endcase
    end

    // A restart of acquisition clears the lock, its windows and the time-out; the ratio and
    // the regulator enable are flops that change at the step
    relock = n.search_begin || n.band_from_preset;
    if (relock) begin
      n.wide_first = 1'b1;
      n.wide_used  = 1'b1;
    end
    n.acquire_steps = s.state == ACQUIRE && !relock ? (s.acquire_steps + 1) % 256 : 0;
    if (request) n.div_sel = ratio_select(rate);
    n.ldo_en = n.state != START;

    // Band search
    if (s.state != SEARCH) begin
      n.searching = 1'b0;
      n.counting = 1'b0;
      n.search_done = 1'b0;
      if (s.band_from_preset) n.band = band_preset;
    end else if (s.search_begin) begin
      n.band = 8;
      n.trial_bit = 3;
      n.searching = 1'b1;
      n.counting = 1'b0;
      n.settle_steps = 0;
      n.search_done = 1'b0;
    end else if (s.searching && !s.counting) begin
      n.settle_steps = (s.settle_steps + 1) % 8;
      if (restart_window) n.counting = 1'b1;
    end else if (s.searching && s.window_done) begin
      if (s.window_count > 32) n.band = s.band & ~(1 << s.trial_bit);
      n.counting = 1'b0;
      n.settle_steps = 0;
      if (s.trial_bit == 0) begin
        n.searching = 1'b0;
        n.search_done = 1'b1;
      end else begin
        n.band = n.band | (1 << (s.trial_bit - 1));
        n.trial_bit = s.trial_bit - 1;
      end
    end

    // Frequency lock
    error = s.window_count > 32 ? s.window_count - 32 : 32 - s.window_count;
    gain = !s.wide_used && s.clear_windows == 3;
    lose_wide = s.wide_used && s.wide_windows == 15;
    judged = s.flock && s.window_done && !s.window_in_flight;
    lose_count = judged && (s.exact_windows > 0 ? error != 0 : error >= 2 && s.last_window_bad);
    if (!freq_run || relock) begin
      n.flock = 1'b0;
      n.clear_windows = 0;
      n.wide_windows = 0;
    end else begin
      n.clear_windows = s.wide_used ? 0 : (s.clear_windows < 4 ? s.clear_windows + 1 : 4);
      n.wide_windows  = s.wide_used ? (s.wide_windows < 16 ? s.wide_windows + 1 : 16) : 0;
      n.flock = s.flock ? !(lose_wide || lose_count) : gain;
    end
    if (!s.flock) begin
      n.window_in_flight = 1'b1;
      n.exact_windows = 2;
      n.last_window_bad = 1'b0;
    end else if (s.window_done) begin
      if (s.window_in_flight) n.window_in_flight = 1'b0;
      else if (s.exact_windows > 0) n.exact_windows = s.exact_windows - 1;
      else n.last_window_bad = error >= 2;
    end

    // Duty loop: H*(64 - D) against L*D from the words of the last step, a tie lengthening
    hold = s.dlock;
    high_term = s.high * (64 - duty);
    low_term  = s.low * duty;
    lengthen  = high_term <= low_term;
    push      = lengthen ? low_term - high_term : high_term - low_term;
    off_count = push >= 64;
    off_half  = push >= 32;
    at_end    = lengthen ? s.code == 63 : s.code == 0;
    begin_run = duty_run && (s.mode == IDLE || s.duty_begin);
    new_duty  = duty_run && s.mode != IDLE && duty != s.duty_seen;
    duty_restart = begin_run || new_duty;
    update  = duty_run && s.mode == TRACK && !s.duty_begin && !new_duty;
    reached = update && at_end && !off_half;
    n.sel   = !duty_run;

    n.moved = 1'b0;
    if (!duty_run) begin
      n.mode = IDLE;
      n.code = code_preset;
      n.duty_seen = duty;
      n.pushes = 0;
      n.end_pushes = 0;
      n.cal_fail = 1'b0;
    end else if (duty_restart) begin
      n.mode = (begin_run && track) ? TRACK : SAR;
      n.code = (begin_run && track) ? code_preset : 32;
      n.duty_seen = duty;
      n.sar_bit = 5;
      n.pushes = 0;
      n.end_pushes = 0;
      n.cal_fail = 1'b0;
    end else begin
      if (s.mode == SAR) begin
        n.code = lengthen ? s.code : s.code & ~(1 << s.sar_bit);
        if (s.sar_bit == 0) n.mode = TRACK;
        else begin
          n.code = n.code | (1 << (s.sar_bit - 1));
          n.sar_bit = s.sar_bit - 1;
        end
      end else begin
        // Pushes of half a count or more against an end: eight in a row fail the calibration
        if (at_end && off_half) begin
          n.end_pushes = s.end_pushes < 15 ? s.end_pushes + 1 : 15;
          if (n.end_pushes >= 8) n.cal_fail = 1'b1;
        end else begin
          n.end_pushes = 0;
          n.cal_fail = 1'b0;
        end
        if (!hold) begin
          n.pushes = 0;
          if (!at_end) n.code = lengthen ? s.code + 1 : s.code - 1;
        end else if (!off_count) begin
          n.pushes = 0;
        end else begin
          // In hold, the fourth push the same way moves the code
          n.last_push = lengthen;
          n.pushes = (s.pushes > 0 && lengthen != s.last_push) ? 1 : s.pushes + 1;
          if (n.pushes == 4) begin
            n.pushes = 0;
            if (!at_end) begin
              n.code = lengthen ? s.code + 1 : s.code - 1;
              n.moved = 1'b1;
            end
          end
        end
      end
    end

    // Duty lock
    if (duty_restart || s.cal_fail || s.mode == IDLE) begin
      n.reversals = 0;
      n.held_once = 1'b0;
      n.have_direction = 1'b0;
      n.dlock = 1'b0;
    end else if (s.moved) begin
      if (s.held_once && s.last_push == s.direction) begin
        n.dlock = 1'b0;
        n.reversals = 0;
        n.held_once = 1'b0;
        n.have_direction = 1'b0;
      end else begin
        n.held_once = 1'b1;
      end
      n.direction = s.last_push;
    end else if (update && !s.dlock) begin
      n.direction = lengthen;
      n.have_direction = 1'b1;
      n.held_once = 1'b0;
      if (reached) n.dlock = 1'b1;
      if (s.have_direction && lengthen != s.direction) begin
        n.reversals = s.reversals + 1;
        if (n.reversals == 4) n.dlock = 1'b1;
      end
    end
    return n;
  endfunction

  task automatic show();
    e_clk75     = now.clk75;
    e_clr       = now.clr;
    e_sel       = now.sel;
    e_code      = now.code;
    e_band      = now.band;
    e_cp_preset = now.state == REGULATOR || now.state == SEARCH;
    e_ldo_en    = now.ldo_en;
    e_flock     = now.flock;
    e_dlock     = now.dlock;
    e_cal_fail  = now.cal_fail;
    e_ready     = now.state == READY;
    e_state     = now.state;
    e_div_sel   = now.div_sel;
    e_rdata     = rdata;
  endtask

  initial begin
    {e_clk75, e_clr, e_sel, e_cp_preset, e_ldo_en, e_flock, e_dlock, e_cal_fail, e_ready} = 'x;
    {e_code, e_band, e_div_sel, e_state, e_rdata} = 'x;
  end

  // Reset acts at once
  always @(negedge rst_n) begin
    reset_all();
    show();
  end

  // Rising edge: reset release, registers, read data
  always @(posedge ref_clk) begin
    if (rst_n !== 1'b1) begin
      reset_all();
    end else if (valid) begin
      if (!released) begin
        release_edges++;
        released = release_edges == 2;
      end else begin
        case (reg_addr)
          0: rdata = rate;
          1: rdata = duty;
          2: rdata = preset_start;
          3: rdata = band_preset;
          4: rdata = code_preset;
          5: rdata = status_of(now);
          6: rdata = now.band;
          default: rdata = now.code;
        endcase
        if (stepped) request = 1'b0;
        if (reg_write) begin
          case (reg_addr)
            0: rate = reg_wdata[1:0];
            1: duty = reg_wdata[5:0];
            2: preset_start = reg_wdata[0];
            3: band_preset = reg_wdata[3:0];
            4: code_preset = reg_wdata[5:0];
            default: ;
          endcase
          if (reg_addr == 0 || reg_addr == 2) request = 1'b1;
        end
      end
    end
    show();
  end

  // Falling edge: clk75 and the control step
  always @(negedge ref_clk) begin
    if (valid && released && rst_n === 1'b1) begin
      stepped = now.negedges % 4 == 0;
      now.clk75 = now.negedges % 4 < 2;
      if (stepped) now = advance(now, wide, fb_edges & 255, ones(word));

      // Both words within the step: the high word, sel up, the low word
      case (now.negedges % 4)
        1: now.high = ones(word);
        2: if (now.mode != IDLE) now.sel = 1'b1;
        3: now.low = ones(word);
        default: ;
      endcase
      now.negedges++;
    end
    show();
  end

  // fb edges count from the third after release
  always @(posedge fb) begin
    if (valid && released && rst_n === 1'b1) begin
      if (fb_reset_edges < 2) fb_reset_edges++;
      else fb_edges++;
    end
  end
endmodule
