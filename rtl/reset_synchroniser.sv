`timescale 1ns / 1ps

// The chip reset is asserted at once and released on the second clock edge after it rises, so
// every flop of the domain leaves reset in the same cycle.
module reset_synchroniser (
    input  logic clk,
    input  logic reset_n,
    output logic synced_reset_n
);

  logic first;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      first          <= 1'b0;
      synced_reset_n <= 1'b0;
    end else begin
      first          <= 1'b1;
      synced_reset_n <= first;
    end
  end

endmodule
