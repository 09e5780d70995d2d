`timescale 1ns / 1ps

// Lock on the tracking thresholds. While the loop tracks, lock rises once both comparators have
// stayed quiet for the settle count, and falls only when one of them has fired for the fall count
// in a row, so ripple on a threshold does not toggle it. Out of range is the plain comparator state.
module lock_monitor (
    input  logic clk,
    input  logic reset_n,
    input  logic tracking,
    input  logic above,
    input  logic below,
    output logic lock,
    output logic out_of_range
);

  localparam int SettleCycles = 1024;
  localparam int FallCycles = 32;

  logic [10:0] quiet;
  logic [5:0] firing;
  logic fired;

  assign fired = above || below;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      lock         <= 1'b0;
      quiet        <= '0;
      firing       <= '0;
      out_of_range <= 1'b0;
    end else begin
      out_of_range <= tracking && fired;

      if (!tracking) begin
        lock   <= 1'b0;
        quiet  <= '0;
        firing <= '0;
      end else if (fired) begin
        quiet <= '0;
        if (firing == 6'(FallCycles - 1)) lock <= 1'b0;
        else firing <= firing + 6'd1;
      end else begin
        firing <= '0;
        if (quiet == 11'(SettleCycles - 1)) lock <= 1'b1;
        else quiet <= quiet + 11'd1;
      end
    end
  end

endmodule
