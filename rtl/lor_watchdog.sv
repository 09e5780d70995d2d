`timescale 1ns / 1ps

// Loss of reference, seen from pclk. A request toggled in pclk comes back from clk4 through a
// synchroniser each way, and a new request goes out as soon as the last one is back. When one has
// been missing for 8 pclk cycles, lor is set; it gates the pump and the PFD at the top and is
// passed to clk4, and it is cleared only after clk4 has seen it and returned a request again.
module lor_watchdog (
    input  logic pclk,
    input  logic pclk_reset_n,
    input  logic clk4,
    input  logic clk4_reset_n,
    output logic lor,
    output logic lor_clk4
);

  localparam int MissingLimit = 8;

  typedef enum logic [1:0] {
    Normal,
    Lost,
    Recover
  } state_t;

  state_t state;
  logic request;
  logic lor_request;
  logic [3:0] missing;

  logic acknowledge;
  logic acknowledge_synced;
  logic lor_seen_synced;
  logic returned;

  // clk4 side
  // The synchronised request is itself the acknowledgement, and the synchronised lor request is
  // returned the same way.
  synchroniser request_synchroniser (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .data(request),
      .synced(acknowledge)
  );

  synchroniser lor_synchroniser (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .data(lor_request),
      .synced(lor_clk4)
  );

  // pclk side
  synchroniser acknowledge_synchroniser (
      .clk(pclk),
      .reset_n(pclk_reset_n),
      .data(acknowledge),
      .synced(acknowledge_synced)
  );

  synchroniser lor_seen_synchroniser (
      .clk(pclk),
      .reset_n(pclk_reset_n),
      .data(lor_clk4),
      .synced(lor_seen_synced)
  );

  assign returned = acknowledge_synced == request;

  // Handshake and miss count
  always_ff @(posedge pclk or negedge pclk_reset_n) begin
    if (!pclk_reset_n) begin
      request <= 1'b0;
      missing <= '0;
    end else if (returned) begin
      request <= ~request;
      missing <= '0;
    end else if (missing != 4'(MissingLimit)) begin
      missing <= missing + 4'd1;
    end
  end

  // Lost and recovered
  // Recovery needs a fresh acknowledgement as well as the returned lor, because a lor_seen left
  // high by a clock that stopped again would otherwise clear lor with no clk4 running.
  always_ff @(posedge pclk or negedge pclk_reset_n) begin
    if (!pclk_reset_n) begin
      state       <= Normal;
      lor         <= 1'b0;
      lor_request <= 1'b0;
    end else begin
      case (state)
        Normal: begin
          if (!returned && missing == 4'(MissingLimit - 1)) begin
            state       <= Lost;
            lor         <= 1'b1;
            lor_request <= 1'b1;
          end
        end
        Lost: begin
          if (returned && lor_seen_synced) begin
            state       <= Recover;
            lor         <= 1'b0;
            lor_request <= 1'b0;
          end
        end
        default: begin
          if (!returned && missing == 4'(MissingLimit - 1)) begin
            state       <= Lost;
            lor         <= 1'b1;
            lor_request <= 1'b1;
          end else if (!lor_seen_synced) begin
            state <= Normal;
          end
        end
      endcase
    end
  end

endmodule
