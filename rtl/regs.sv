// Register block

module regs #(
  parameter logic [1:0] RATE         = 2'd2,
  parameter logic [5:0] DUTY         = 6'd32,
  parameter logic       PRESET_START = 1'b0,
  parameter logic [3:0] BAND_PRESET  = 4'd8,
  parameter logic [5:0] CODE_PRESET  = 6'd32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  input  logic       stepped,
  input  logic [6:0] status,
  input  logic [3:0] band,
  input  logic [5:0] code,
  output logic [1:0] ratio,
  output logic [5:0] duty,
  output logic       preset_start,
  output logic [3:0] band_preset,
  output logic [5:0] code_preset,
  output logic       restart
);
  localparam logic [2:0] RATE_ADDR        = 3'd0;
  localparam logic [2:0] DUTY_ADDR        = 3'd1;
  localparam logic [2:0] CONTROL_ADDR     = 3'd2;
  localparam logic [2:0] BAND_PRESET_ADDR = 3'd3;
  localparam logic [2:0] CODE_PRESET_ADDR = 3'd4;
  localparam logic [2:0] STATUS_ADDR      = 3'd5;
  localparam logic [2:0] BAND_ADDR        = 3'd6;
  localparam logic [2:0] CODE_ADDR        = 3'd7;

  logic [1:0] rate;
  logic [7:0] read_value;

  // Divider select: N = 8, 10, 12, and 12 for the spare code
  function automatic logic [1:0] select(input logic [1:0] value);
    case (value)
      2'd0:    return 2'b00;
      2'd1:    return 2'b01;
      default: return 2'b10;
    endcase
  endfunction

  // Writable registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rate         <= RATE;
      duty         <= DUTY;
      preset_start <= PRESET_START;
      band_preset  <= BAND_PRESET;
      code_preset  <= CODE_PRESET;
    end else if (write) begin
      case (addr)
        RATE_ADDR:        rate         <= wdata[1:0];
        DUTY_ADDR:        duty         <= wdata[5:0];
        CONTROL_ADDR:     preset_start <= wdata[0];
        BAND_PRESET_ADDR: band_preset  <= wdata[3:0];
        CODE_PRESET_ADDR: code_preset  <= wdata[5:0];
        default: ;
      endcase
    end

  // The divider takes the ratio at the step that takes the restart
  assign ratio = select(rate);

  // Hold a restart request until the control logic has stepped once with it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) restart <= 1'b0;
    else if (write && (addr == RATE_ADDR || addr == CONTROL_ADDR)) restart <= 1'b1;
    else if (stepped) restart <= 1'b0;

  // Read one cycle after the address
  always_comb begin
    case (addr)
      RATE_ADDR:        read_value = {6'd0, rate};
      DUTY_ADDR:        read_value = {2'd0, duty};
      CONTROL_ADDR:     read_value = {7'd0, preset_start};
      BAND_PRESET_ADDR: read_value = {4'd0, band_preset};
      CODE_PRESET_ADDR: read_value = {2'd0, code_preset};
      STATUS_ADDR:      read_value = {1'b0, status};
      BAND_ADDR:        read_value = {4'd0, band};
      CODE_ADDR:        read_value = {2'd0, code};
      default:          read_value = 8'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else        rdata <= read_value;
endmodule
