`timescale 1ns / 1ps

// Writes the trim that rtl/calibration.sv takes after reset, then the trim it picks for every sum of
// the two half-settling times, with both times forced since no loop drives the early sampler here.
module trim_step_dump;

  logic clk = 1'b0;
  logic reset_n = 1'b1;
  logic done;
  logic fail;
  logic [1:0] band;
  logic [3:0] trim;
  logic [5:0] code;
  logic preset;
  logic pfd_reset;
  logic pump_enable;
  logic search;
  logic [11:0] down_time;
  logic [11:0] up_time;
  string picks_path;
  int out;

  calibration dut (
      .clk(clk),
      .reset_n(reset_n),
      .start(1'b0),
      .stop(1'b0),
      .above(1'b0),
      .below(1'b0),
      .early(1'b0),
      .done(done),
      .fail(fail),
      .band(band),
      .trim(trim),
      .code(code),
      .preset(preset),
      .pfd_reset(pfd_reset),
      .pump_enable(pump_enable),
      .search(search)
  );

  initial begin
    if (!$value$plusargs("picks=%s", picks_path)) begin
      $display("FAIL: +picks= is needed");
      $fatal(1);
    end
    out = $fopen(picks_path, "w");
    if (out == 0) begin
      $display("FAIL: cannot write %s", picks_path);
      $fatal(1);
    end
    #1 reset_n = 1'b0;
    #1;
    $fdisplay(out, "start %0d", trim);
    force dut.down_time = down_time;
    force dut.up_time = up_time;
    for (int sum = 0; sum <= 8190; sum++) begin
      down_time = 12'(sum < 4095 ? sum : 4095);
      up_time = 12'(sum - int'(down_time));
      #1;
      $fdisplay(out, "%0d %0d", sum, dut.trim_pick);
    end
    $fclose(out);
    $finish;
  end

endmodule
