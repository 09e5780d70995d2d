`timescale 1ns / 1ps

// The flow's power run gives toggles to sel and bit 11 of both error registers at code 32 and
// holds every other modulator bit. This counts the toggles of each bit over 400 cycles.
module sigma_delta_activity_test;

  localparam int Cycles = 400;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic [5:0] code = 6'd0;
  logic sel;
  logic overflow;

  int passed = 0;
  int failed = 0;

  sigma_delta dut (
      .clk(clk),
      .reset_n(reset_n),
      .code(code),
      .sel(sel),
      .overflow(overflow)
  );

  always #1 clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  initial begin
    int sel_toggles;
    int error_1_toggles[18];
    int error_2_toggles[18];
    logic last_sel;
    logic [17:0] last_error_1;
    logic [17:0] last_error_2;

    sel_toggles = 0;
    for (int bit_index = 0; bit_index < 18; bit_index++) begin
      error_1_toggles[bit_index] = 0;
      error_2_toggles[bit_index] = 0;
    end

    // Code 32 from cleared errors
    repeat (2) @(posedge clk);
    reset_n = 1'b1;
    @(negedge clk);
    code = 6'd32;
    repeat (2) @(negedge clk);

    last_sel = sel;
    last_error_1 = dut.error_1;
    last_error_2 = dut.error_2;
    repeat (Cycles) begin
      @(negedge clk);
      sel_toggles += sel != last_sel;
      for (int bit_index = 0; bit_index < 18; bit_index++) begin
        error_1_toggles[bit_index] += dut.error_1[bit_index] != last_error_1[bit_index];
        error_2_toggles[bit_index] += dut.error_2[bit_index] != last_error_2[bit_index];
      end
      last_sel = sel;
      last_error_1 = dut.error_1;
      last_error_2 = dut.error_2;
    end

    check(sel_toggles == Cycles / 2, $sformatf("sel toggled %0d times in %0d cycles", sel_toggles, Cycles));
    for (int bit_index = 0; bit_index < 18; bit_index++) begin
      int expected;
      expected = bit_index == 11 ? Cycles / 2 : 0;
      check(error_1_toggles[bit_index] == expected,
            $sformatf("error_1[%0d] toggled %0d times, not %0d", bit_index, error_1_toggles[bit_index], expected));
      check(error_2_toggles[bit_index] == expected,
            $sformatf("error_2[%0d] toggled %0d times, not %0d", bit_index, error_2_toggles[bit_index], expected));
    end

    $display("sigma_delta_activity: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
