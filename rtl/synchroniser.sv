`timescale 1ns / 1ps

// Two flops bring one asynchronous bit into the clock's domain. A vector is only passed through
// a row of these where its bits are quasi-static or a held-data handshake covers it.
module synchroniser (
    input  logic clk,
    input  logic reset_n,
    input  logic data,
    output logic synced
);

  logic first;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      first  <= 1'b0;
      synced <= 1'b0;
    end else begin
      first  <= data;
      synced <= first;
    end
  end

endmodule
