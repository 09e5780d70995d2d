`timescale 1ns / 1ps

// The logic of ratstrobe: registers and the loss-of-reference watchdog in pclk, and the sequencer,
// calibration, lock monitor and modulator in clk4. sel comes straight from the modulator's flop,
// and lor gates the pump and the PFD here without a clock, since clk4 stops with the reference.
module ratstrobe_logic (
    input  logic       clk4,
    input  logic       pclk,
    input  logic       reset_n,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,

    input  logic       above,
    input  logic       below,
    input  logic       early,

    output logic       sel,
    output logic       pump_enable,
    output logic       preset,
    output logic       search,
    output logic [1:0] band,
    output logic [3:0] trim,
    output logic       pfd_reset,
    output logic       bias_enable
);

  logic pclk_reset_n;
  logic clk4_reset_n;

  logic lor;
  logic lor_clk4;

  logic above_synced;
  logic below_synced;
  logic early_synced;

  logic enable;
  logic standby;
  logic calibrate;
  logic band_override;
  logic [5:0] code;
  logic [1:0] band_write;
  logic [3:0] trim_write;

  logic calibration_start;
  logic calibration_stop;
  logic calibration_done;
  logic calibration_fail;
  logic [1:0] calibration_band;
  logic [3:0] calibration_trim;
  logic [5:0] calibration_code;
  logic calibration_preset;
  logic calibration_pfd_reset;
  logic calibration_pump_enable;
  logic calibration_search;

  logic [5:0] modulator_code;
  logic sequencer_pump_enable;
  logic sequencer_pfd_reset;
  logic tracking;
  logic standby_ack;
  logic calibrated;
  logic cal_fail;
  logic lock;
  logic out_of_range;
  logic overflow;

  // Resets
  reset_synchroniser pclk_reset (
      .clk(pclk),
      .reset_n(reset_n),
      .synced_reset_n(pclk_reset_n)
  );

  reset_synchroniser clk4_reset (
      .clk(clk4),
      .reset_n(reset_n),
      .synced_reset_n(clk4_reset_n)
  );

  // Analog inputs
  synchroniser above_synchroniser (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .data(above),
      .synced(above_synced)
  );

  synchroniser below_synchroniser (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .data(below),
      .synced(below_synced)
  );

  synchroniser early_synchroniser (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .data(early),
      .synced(early_synced)
  );

  registers registers (
      .pclk(pclk),
      .pclk_reset_n(pclk_reset_n),
      .clk4(clk4),
      .clk4_reset_n(clk4_reset_n),
      .psel(psel),
      .penable(penable),
      .pwrite(pwrite),
      .paddr(paddr),
      .pwdata(pwdata),
      .prdata(prdata),
      .pready(pready),
      .pslverr(pslverr),
      .lor(lor),
      .lock(lock),
      .calibrated(calibrated),
      .cal_fail(cal_fail),
      .standby_ack(standby_ack),
      .out_of_range(out_of_range),
      .overflow(overflow),
      .band_in_use(band),
      .trim_in_use(trim),
      .enable(enable),
      .standby(standby),
      .calibrate(calibrate),
      .band_override(band_override),
      .code(code),
      .band_write(band_write),
      .trim_write(trim_write)
  );

  lor_watchdog lor_watchdog (
      .pclk(pclk),
      .pclk_reset_n(pclk_reset_n),
      .clk4(clk4),
      .clk4_reset_n(clk4_reset_n),
      .lor(lor),
      .lor_clk4(lor_clk4)
  );

  calibration calibration (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .start(calibration_start),
      .stop(calibration_stop),
      .above(above_synced),
      .below(below_synced),
      .early(early_synced),
      .done(calibration_done),
      .fail(calibration_fail),
      .band(calibration_band),
      .trim(calibration_trim),
      .code(calibration_code),
      .preset(calibration_preset),
      .pfd_reset(calibration_pfd_reset),
      .pump_enable(calibration_pump_enable),
      .search(calibration_search)
  );

  sequencer sequencer (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .enable(enable),
      .standby(standby),
      .calibrate(calibrate),
      .band_override(band_override),
      .code(code),
      .band_write(band_write),
      .trim_write(trim_write),
      .lor(lor_clk4),
      .above(above_synced),
      .below(below_synced),
      .calibration_start(calibration_start),
      .calibration_stop(calibration_stop),
      .calibration_done(calibration_done),
      .calibration_fail(calibration_fail),
      .calibration_band(calibration_band),
      .calibration_trim(calibration_trim),
      .calibration_code(calibration_code),
      .calibration_preset(calibration_preset),
      .calibration_pfd_reset(calibration_pfd_reset),
      .calibration_pump_enable(calibration_pump_enable),
      .calibration_search(calibration_search),
      .modulator_code(modulator_code),
      .pump_enable(sequencer_pump_enable),
      .preset(preset),
      .pfd_reset(sequencer_pfd_reset),
      .search(search),
      .band(band),
      .trim(trim),
      .bias_enable(bias_enable),
      .tracking(tracking),
      .standby_ack(standby_ack),
      .calibrated(calibrated),
      .cal_fail(cal_fail)
  );

  lock_monitor lock_monitor (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .tracking(tracking),
      .above(above_synced),
      .below(below_synced),
      .lock(lock),
      .out_of_range(out_of_range)
  );

  sigma_delta modulator (
      .clk(clk4),
      .reset_n(clk4_reset_n),
      .code(modulator_code),
      .sel(sel),
      .overflow(overflow)
  );

  // Gating by lor
  assign pump_enable = sequencer_pump_enable && !lor;
  assign pfd_reset   = sequencer_pfd_reset || lor;

endmodule
