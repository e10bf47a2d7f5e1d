// Feedback edge counter

module fb_count (
  input  logic       fb,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tick,
  input  logic       restart,
  output logic       done,
  output logic [7:0] count
);
  logic       fb_rst_n;
  logic [7:0] fb_binary;
  logic [7:0] fb_gray;
  logic [7:0] next_binary;
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;
  logic [7:0] sampled;
  logic [7:0] base;
  logic [2:0] elapsed;

  reset_sync fb_reset (
    .clk        (fb),
    .rst_n      (rst_n),
    .rst_sync_n (fb_rst_n)
  );

  // Count fb rising edges in Gray code, so a sample taken at any moment is one count out at most
  assign next_binary = fb_binary + 8'd1;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= next_binary;
      fb_gray   <= next_binary ^ (next_binary >> 1);
    end

  // Bring the count across in two flops
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else if (tick) begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < 8; i++) sampled[i] = ^(gray_sync >> i);

  // Take the difference over eight steps (32 reference cycles)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      base    <= '0;
      elapsed <= '0;
      done    <= 1'b0;
      count   <= '0;
    end else if (tick) begin
      done <= 1'b0;
      if (restart) begin
        base    <= sampled;
        elapsed <= '0;
      end else begin
        elapsed <= elapsed + 3'd1;
        if (elapsed == 3'd7) begin
          base  <= sampled;
          count <= sampled - base;
          done  <= 1'b1;
        end
      end
    end
endmodule
