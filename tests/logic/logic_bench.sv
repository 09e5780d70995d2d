`timescale 1ns / 1fs

// Top of the cocotb bench. The femtosecond precision lets clk4 and pclk run at exact ratios of
// periods such as 1666666 fs, and the packed vectors let the loop read and drive the logic's analog
// side once a cycle.
module logic_bench;

  logic       clk4 = 1'b0;
  logic       pclk = 1'b0;
  logic       reset_n = 1'b1;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'd0;
  logic [7:0] pwdata = 8'd0;
  logic [7:0] prdata;
  logic       pready;
  logic       pslverr;

  logic [2:0] comparators = 3'b000;

  logic       sel;
  logic       pump_enable;
  logic       preset;
  logic       search;
  logic [1:0] band;
  logic [3:0] trim;
  logic       pfd_reset;
  logic       bias_enable;

  // {lock, sel, pump_enable, preset, search, band, trim, pfd_reset, bias_enable, modulator code}
  logic [18:0] analog_outputs;

  ratstrobe_logic logic_top (
      .clk4(clk4),
      .pclk(pclk),
      .reset_n(reset_n),
      .psel(psel),
      .penable(penable),
      .pwrite(pwrite),
      .paddr(paddr),
      .pwdata(pwdata),
      .prdata(prdata),
      .pready(pready),
      .pslverr(pslverr),
      .above(comparators[2]),
      .below(comparators[1]),
      .early(comparators[0]),
      .sel(sel),
      .pump_enable(pump_enable),
      .preset(preset),
      .search(search),
      .band(band),
      .trim(trim),
      .pfd_reset(pfd_reset),
      .bias_enable(bias_enable)
  );

  assign analog_outputs = {logic_top.lock, sel, pump_enable, preset, search, band, trim, pfd_reset, bias_enable,
                           logic_top.modulator_code};

endmodule
