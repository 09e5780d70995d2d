`timescale 1ns / 1ps

// APB register block in pclk, and the crossing of its settings into clk4. A write to CTRL, CODE
// or BAND updates held data and toggles an update flag, which clk4 synchronises before it takes
// the whole set at once; the write waits (pready low) while an earlier update is still on its way,
// unless lor says clk4 has stopped. Status comes back to pclk through synchronisers.
module registers (
    input  logic       pclk,
    input  logic       pclk_reset_n,
    input  logic       clk4,
    input  logic       clk4_reset_n,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,

    input  logic       lor,

    input  logic       lock,
    input  logic       calibrated,
    input  logic       cal_fail,
    input  logic       standby_ack,
    input  logic       out_of_range,
    input  logic       overflow,
    input  logic [1:0] band_in_use,
    input  logic [3:0] trim_in_use,

    output logic       enable,
    output logic       standby,
    output logic       calibrate,
    output logic       band_override,
    output logic [5:0] code,
    output logic [1:0] band_write,
    output logic [3:0] trim_write
);

  localparam logic [3:0] AddressCtrl = 4'h0;
  localparam logic [3:0] AddressCode = 4'h1;
  localparam logic [3:0] AddressBand = 4'h2;
  localparam logic [3:0] AddressStatus = 4'h3;

  logic       held_enable;
  logic       held_standby;
  logic       held_calibrate;
  logic       held_band_override;
  logic [5:0] held_code;
  logic [1:0] held_band;
  logic [3:0] held_trim;
  logic       update;

  logic       update_seen;
  logic       update_synced;
  logic       update_returned;
  logic       pending;

  logic       known;
  logic       setting;
  logic       access;
  logic       written;

  logic [5:0] status;
  logic [5:0] status_synced;
  logic [5:0] in_use;
  logic [7:0] status_read;
  logic [5:0] in_use_synced;

  // Address decode
  assign known   = paddr <= AddressStatus;
  assign setting = paddr < AddressStatus;
  assign access  = psel && penable;
  assign pending = update != update_returned;

  assign pready  = !(access && pwrite && setting && pending && !lor);
  assign pslverr = access && !known;
  assign written = access && pwrite && setting && pready;

  // Held data
  // A second write while an update is pending can only happen under lor, with clk4 stopped, and it
  // joins the pending update rather than toggling the flag back.
  always_ff @(posedge pclk or negedge pclk_reset_n) begin
    if (!pclk_reset_n) begin
      held_enable        <= 1'b0;
      held_standby       <= 1'b0;
      held_calibrate     <= 1'b0;
      held_band_override <= 1'b0;
      held_code          <= '0;
      held_band          <= '0;
      held_trim          <= '0;
      update             <= 1'b0;
    end else if (written) begin
      held_calibrate <= 1'b0;
      case (paddr)
        AddressCtrl: begin
          held_enable        <= pwdata[0];
          held_standby       <= pwdata[1];
          held_calibrate     <= pwdata[2];
          held_band_override <= pwdata[3];
        end
        AddressCode: held_code <= pwdata[5:0];
        default: begin
          held_band <= pwdata[1:0];
          held_trim <= pwdata[5:2];
        end
      endcase
      if (!pending) update <= ~update;
    end
  end

  // Read data
  assign status_read = {1'b0, status_synced[5:3], lor, status_synced[2:0]};

  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        AddressCtrl:   prdata = {4'd0, held_band_override, held_calibrate && pending, held_standby,
                                 held_enable};
        AddressCode:   prdata = {2'd0, held_code};
        AddressBand:   prdata = {2'd0, in_use_synced};
        AddressStatus: prdata = status_read;
        default:       prdata = '0;
      endcase
    end
  end

  // Update into clk4
  synchroniser update_synchroniser (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .data(update),
      .synced(update_synced)
  );

  always_ff @(posedge clk4 or negedge clk4_reset_n) begin
    if (!clk4_reset_n) begin
      update_seen   <= 1'b0;
      enable        <= 1'b0;
      standby       <= 1'b0;
      calibrate     <= 1'b0;
      band_override <= 1'b0;
      code          <= '0;
      band_write    <= '0;
      trim_write    <= '0;
    end else begin
      update_seen <= update_synced;
      calibrate   <= 1'b0;
      if (update_synced != update_seen) begin
        enable        <= held_enable;
        standby       <= held_standby;
        calibrate     <= held_calibrate;
        band_override <= held_band_override;
        code          <= held_code;
        band_write    <= held_band;
        trim_write    <= held_trim;
      end
    end
  end

  synchroniser update_return_synchroniser (
      .clk(pclk),
      .reset_n(pclk_reset_n),
      .data(update_seen),
      .synced(update_returned)
  );

  // Status into pclk
  // lor lives in pclk already and is read directly, between cal_fail and standby_ack.
  assign status = {overflow, out_of_range, standby_ack, cal_fail, calibrated, lock};
  assign in_use = {trim_in_use, band_in_use};

  for (genvar i = 0; i < 6; i++) begin : status_bits
    synchroniser status_synchroniser (
        .clk(pclk),
        .reset_n(pclk_reset_n),
        .data(status[i]),
        .synced(status_synced[i])
    );
  end

  for (genvar i = 0; i < 6; i++) begin : in_use_bits
    synchroniser in_use_synchroniser (
        .clk(pclk),
        .reset_n(pclk_reset_n),
        .data(in_use[i]),
        .synced(in_use_synced[i])
    );
  end

endmodule
