`timescale 1ns / 1ps

// Second-order single-bit error-feedback modulator that picks the phase detector's reference.
// Every clk4 cycle the quantizer sees the code, scaled to 4096 LSB a TD, minus twice the last
// quantization error plus the one before, so the noise transfer is (1 - z^-1)^2 and the mean of
// sel is code/64. The errors are cleared whenever the code changes, and held clear with sel low at
// code 0. From a cleared state they peak at 100352 LSB (1568 code steps, at codes 1 and 63), so
// they are stored in 18 bits and saturate there, which sets overflow until the next clear.
module sigma_delta (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [5:0] code,
    output logic       sel,
    output logic       overflow
);

  localparam int ErrorWidth = 18;
  localparam int SumWidth = 20;

  localparam logic signed [SumWidth-1:0] FullScale = 20'sd4096;
  localparam logic signed [SumWidth-1:0] Threshold = 20'sd2048;
  localparam logic signed [SumWidth-1:0] ErrorLimit = 20'sd100352;

  logic [5:0] code_held;
  logic signed [ErrorWidth-1:0] error_1;
  logic signed [ErrorWidth-1:0] error_2;

  logic signed [SumWidth-1:0] input_level;
  logic signed [SumWidth-1:0] quantizer_in;
  logic signed [SumWidth-1:0] error_raw;
  logic signed [ErrorWidth-1:0] error_next;
  logic sel_next;
  logic saturated;
  logic clear;

  // Quantizer and error, 20-bit signed
  // The sum spans -301056 to 305088 and the raw error -300992 to 301056, so 20 bits never wrap.
  always_comb begin
    input_level  = {8'd0, code_held, 6'd0};
    quantizer_in = input_level - (SumWidth'(error_1) <<< 1) + SumWidth'(error_2);
    sel_next     = quantizer_in >= Threshold;
    error_raw    = (sel_next ? FullScale : '0) - quantizer_in;
  end

  // Saturate to 18 bits
  always_comb begin
    saturated = 1'b1;
    if (error_raw > ErrorLimit) begin
      error_next = ErrorWidth'(ErrorLimit);
    end else if (error_raw < -ErrorLimit) begin
      error_next = ErrorWidth'(-ErrorLimit);
    end else begin
      error_next = ErrorWidth'(error_raw);
      saturated  = 1'b0;
    end
  end

  assign clear = (code != code_held) || (code == 6'd0);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code_held <= 6'd0;
      error_1   <= '0;
      error_2   <= '0;
      sel       <= 1'b0;
      overflow  <= 1'b0;
    end else if (clear) begin
      code_held <= code;
      error_1   <= '0;
      error_2   <= '0;
      sel       <= 1'b0;
      overflow  <= 1'b0;
    end else begin
      error_1  <= error_next;
      error_2  <= error_1;
      sel      <= sel_next;
      overflow <= overflow | saturated;
    end
  end

endmodule
