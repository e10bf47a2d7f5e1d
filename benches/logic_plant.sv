// Behavioural PLL and duty path around the logic
`timescale 1ps/100fs

module logic_plant #(
  parameter real REF_PERIOD     = 3334.0,
  parameter real THRESHOLD_LAG  = 20.87,
  parameter real THRESHOLD_LEAD = 19.60
) (
  input  logic        ref_clk,
  input  logic        clr,
  input  logic        sel,
  input  logic [5:0]  code,
  input  logic [3:0]  band,
  input  logic [1:0]  div_sel,
  input  logic        cp_preset,
  input  logic        ldo_en,
  input  logic        div_rst_n,
  output logic        fb,
  output logic        wide,
  output logic [47:0] word
);
  // Ring: each band's frequency at the preset voltage, and Kvco/f of 4 /V about it
  localparam real BAND_LOW   = 2.1e9;
  localparam real BAND_RATIO = 1.06;
  localparam real KVCO       = 4.0;
  localparam real V_PRESET   = 0.475;

  // Detector: reset pulse and the clear as the detector sees clr; the wide thresholds, the
  // samplers' delays past the reset pulse with fb late (lag) and early (lead), are variables
  // that a case may set
  localparam real RESET_PULSE = 25.0;
  localparam real CLEAR_DELAY = 30.0;
  localparam real CLEAR_WIDTH = 70.0;

  // Pump and filter: volts per picosecond of phase error, proportional and integral
  localparam real PROPORTIONAL = 0.15 / (KVCO * REF_PERIOD);
  localparam real INTEGRAL     = 0.006 / (KVCO * REF_PERIOD);

  // Converter settles this long after sel or the code moves
  localparam real WORD_DELAY = 700.0;

  // State and faults that the cases set
  real    vint = V_PRESET;
  real    vprop = 0.0;
  real    freq_error = 0.0;
  real    first_rise = 0.0;
  bit     pump_on = 1'b1;
  bit     wide_stuck = 1'b0;
  real    cell_delay = 9.0;
  real    step = 1.5;
  real    offset = 0.0;
  integer hidden_ref_samples = 0;
  integer pump_events = 0;
  integer wide_flags = 0;
  real    first_flag = -1.0;
  integer ref_samples = 0;

  // In-lock phase error: the pump's static offset (the loop settles with fb this much late) and
  // a seeded random error on every fb edge, not accumulated
  real    threshold_lag = THRESHOLD_LAG;
  real    threshold_lead = THRESHOLD_LEAD;
  real    phase_offset = 0.0;
  real    jitter_rms = 0.0;
  integer jitter_seed = 1;

  bit  up = 1'b0;
  bit  dn = 1'b0;
  real up_time = 0.0;
  real dn_time = 0.0;
  bit  clearing = 1'b0;

  function automatic integer ratio();
    case (div_sel)
      2'b00:   return 8;
      2'b01:   return 10;
      default: return 12;
    endcase
  endfunction

  function automatic real band_frequency(input integer b);
    return BAND_LOW * (BAND_RATIO ** b);
  endfunction

  function automatic real vctrl();
    return cp_preset ? V_PRESET : vint + vprop;
  endfunction

  function automatic real ring_frequency();
    real f;
    f = band_frequency(band) * (1.0 + KVCO * (vctrl() - V_PRESET)) * (1.0 + freq_error);
    return f < 1.0e8 ? 1.0e8 : f;
  endfunction

  // Lock voltage of a band at a ratio, for presets
  function automatic real lock_voltage(input integer b, input integer n);
    return V_PRESET + (n * 1.0e12 / REF_PERIOD / band_frequency(b) - 1.0) / KVCO;
  endfunction

  // Highest band at or below the rate at the preset voltage
  function automatic integer expected_band(input integer n);
    expected_band = 0;
    for (int b = 0; b < 16; b++)
      if (band_frequency(b) <= n * 1.0e12 / REF_PERIOD) expected_band = b;
  endfunction

  // Put an event half a picosecond off the grid, where no reference edge can fall
  function automatic real off_grid(input real t);
    return $floor(t) + 0.5;
  endfunction

  // Random error of one fb edge, whole picoseconds so the edge stays off the grid
  function automatic real edge_jitter();
    if (jitter_rms == 0.0) return 0.0;
    return $floor(jitter_rms * $dist_normal(jitter_seed, 0, 1000) / 1000.0 + 0.5);
  endfunction

  // Divided ring: each fb period follows vctrl at its start
  initial begin
    real next_rise, rise, period;
    fb = 1'b0;
    forever begin
      if (!(ldo_en === 1'b1 && div_rst_n === 1'b1)) begin
        fb = 1'b0;
        @(ldo_en or div_rst_n);
        next_rise = first_rise > $realtime ? off_grid(first_rise) : off_grid($realtime + 200.0);
      end else begin
        rise = next_rise + edge_jitter();
        #((rise > $realtime ? rise : $realtime) - $realtime);
        if (ldo_en === 1'b1 && div_rst_n === 1'b1) begin
          fb = 1'b1;
          period = ratio() * 1.0e12 / ring_frequency();
          #(off_grid($realtime + period / 2.0) - $realtime);
          fb = 1'b0;
          next_rise = off_grid(next_rise + period);
          if (next_rise <= $realtime) next_rise = off_grid($realtime + 1.0);
        end
      end
    end
  end

  // Pump charge for each pair of edges, then the detector resets
  real pair_error;

  task automatic pair_done();
    pair_error = dn_time - up_time - phase_offset;
    fork
      begin
        #(RESET_PULSE);
        up = 1'b0;
        dn = 1'b0;
        pump_events++;
        if (cp_preset) begin
          vint  = V_PRESET;
          vprop = 0.0;
        end else if (pump_on) begin
          vint  = vint + INTEGRAL * pair_error;
          vprop = PROPORTIONAL * pair_error;
        end
      end
    join_none
  endtask

  // Samplers: set wide when UP or DN is still high its threshold past the reset pulse. Each
  // side has its own task without arguments, because Icarus lets a forked thread of an automatic
  // task read the arguments of a later call.
  task automatic sample_ref();
    fork
      begin
        #(RESET_PULSE + threshold_lag);
        ref_samples++;
        if (up && !wide_stuck) begin
          wide_flags++;
          if (first_flag < 0.0) first_flag = $realtime;
        end
        if (clearing) begin
          hidden_ref_samples++;
          if (hidden_ref_samples <= 5) $display("reference sample inside a clear at %0.3f ns", $realtime / 1000.0);
        end else if (up && !wide_stuck) begin
          wide = 1'b1;
        end
      end
    join_none
  endtask

  task automatic sample_fb();
    fork
      begin
        #(RESET_PULSE + threshold_lead);
        if (dn && !wide_stuck) begin
          wide_flags++;
          if (first_flag < 0.0) first_flag = $realtime;
          if (!clearing) wide = 1'b1;
        end
      end
    join_none
  endtask

  initial wide = 1'b0;

  always @(posedge cp_preset) begin
    vint  = V_PRESET;
    vprop = 0.0;
  end

  always @(posedge ref_clk) begin
    if (!up) begin
      up = 1'b1;
      up_time = $realtime;
      if (dn) pair_done();
    end
    sample_ref();
  end

  always @(posedge fb) begin
    if (!dn) begin
      dn = 1'b1;
      dn_time = $realtime;
      if (up) pair_done();
    end
    sample_fb();
  end

  // Clear: the flag drops and both samplers are blind while the pulse lasts. The first
  // reset takes clr out of X, which is no edge.
  logic clr_last = 1'bx;

  always @(clr) begin
    if (!$isunknown(clr_last)) fork
      begin
        #(CLEAR_DELAY);
        clearing = 1'b1;
        wide = 1'b0;
        #(CLEAR_WIDTH);
        clearing = 1'b0;
      end
    join_none
    clr_last = clr;
  end

  // Duty path: modulator, then a converter with a quantised cell_delay
  function automatic real out_period();
    return REF_PERIOD / ratio();
  endfunction

  function automatic real high_time(input integer m);
    return out_period() / 2.0 + offset + step * (m - 32);
  endfunction

  function automatic logic [47:0] thermometer(input real span);
    integer count;
    count = $floor(span / cell_delay);
    if (count < 0) count = 0;
    if (count > 48) count = 48;
    return count == 0 ? 48'd0 : ({48{1'b1}} >> (48 - count));
  endfunction

  // Code at which the converter first says shorten, for D = 32
  function automatic integer flip_code();
    for (int m = 0; m < 64; m++)
      if ($floor(high_time(m) / cell_delay) > $floor((out_period() - high_time(m)) / cell_delay)) return m;
    return 63;
  endfunction

  initial word = '0;

  always @(sel or code) begin
    fork
      begin
        #(WORD_DELAY);
        word = sel ? thermometer(out_period() - high_time(code)) : thermometer(high_time(code));
      end
    join_none
  end
endmodule
