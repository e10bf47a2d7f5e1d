// Band search

module band_search #(
  parameter logic [3:0] BAND_RESET = 4'd8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tick,
  input  logic       run,
  input  logic       start,
  input  logic       load_preset,
  input  logic [3:0] band_preset,
  input  logic       window_done,
  input  logic [7:0] window_count,
  output logic [3:0] band,
  output logic       window_restart,
  output logic       done
);
  // Steps from a band change to the first sample of the count, so the ring settles for four
  localparam logic [2:0] SETTLE = 3'd5;

  logic       searching;
  logic       counting;
  logic [1:0] bit_index;
  logic [2:0] wait_count;

  assign window_restart = searching && !counting && wait_count == SETTLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band       <= BAND_RESET;
      searching  <= 1'b0;
      counting   <= 1'b0;
      bit_index  <= 2'd3;
      wait_count <= '0;
      done       <= 1'b0;
    end else if (tick) begin
      if (!run) begin
        searching <= 1'b0;
        counting  <= 1'b0;
        done      <= 1'b0;
        if (load_preset) band <= band_preset;

      end else if (start) begin
        // Try the top bit first
        band       <= 4'b1000;
        searching  <= 1'b1;
        counting   <= 1'b0;
        bit_index  <= 2'd3;
        wait_count <= '0;
        done       <= 1'b0;

      end else if (searching && !counting) begin
        wait_count <= wait_count + 3'd1;
        if (window_restart) counting <= 1'b1;

      end else if (searching && window_done) begin
        // Keep the bit only when the ring runs at or below the rate
        if (window_count > 8'd32) band[bit_index] <= 1'b0;
        counting   <= 1'b0;
        wait_count <= '0;
        if (bit_index == 2'd0) begin
          searching <= 1'b0;
          done      <= 1'b1;
        end else begin
          band[bit_index - 2'd1] <= 1'b1;
          bit_index <= bit_index - 2'd1;
        end
      end
    end
endmodule
