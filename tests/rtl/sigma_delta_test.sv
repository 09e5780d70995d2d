`timescale 1ns / 1ps

module sigma_delta_test;

  localparam int HoldCycles = 8192;
  localparam int ErrorLimit = 100352;
  localparam int ForcedCycles = 64;

  // 190 holds of four checks, two code-0 holds, the reset and the forced overflow
  localparam int ExpectedChecks = 190 * 4 + 2 + 1 + 4;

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

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // Hold one code and judge its stream
  // The reference is a plain integer model of the same recursion, started from cleared errors
  // one cycle after the code is applied, because the first edge only clears.
  task automatic hold_code(input int value);
    int ones;
    int peak;
    int mismatches;
    int zero_violations;
    bit overflow_seen;
    int reference_error_1;
    int reference_error_2;
    int reference_sum;
    int reference_error;
    bit expected_sel;

    ones = 0;
    peak = 0;
    mismatches = 0;
    zero_violations = 0;
    overflow_seen = 1'b0;
    reference_error_1 = 0;
    reference_error_2 = 0;
    expected_sel = 1'b0;

    code = value[5:0];
    for (int cycle = 0; cycle < HoldCycles; cycle++) begin
      @(negedge clk);
      ones += int'(sel);
      if (sel !== expected_sel) mismatches++;
      if (overflow !== 1'b0) overflow_seen = 1'b1;
      if (magnitude(int'(dut.error_raw)) > peak) peak = magnitude(int'(dut.error_raw));
      if (value == 0 && (sel !== 1'b0 || dut.error_1 !== '0 || dut.error_2 !== '0))
        zero_violations++;

      reference_sum = value * 64 - 2 * reference_error_1 + reference_error_2;
      expected_sel = reference_sum >= 2048;
      reference_error = (expected_sel ? 4096 : 0) - reference_sum;
      reference_error_2 = reference_error_1;
      reference_error_1 = reference_error;
    end

    check(magnitude(ones - 128 * value) <= 64,
          $sformatf("code %0d: %0d ones in %0d cycles, mean %f against %f", value, ones,
                    HoldCycles, real'(ones) / HoldCycles, real'(value) / 64.0));
    check(peak <= ErrorLimit,
          $sformatf("code %0d: error peaks at %0d LSB, limit %0d", value, peak, ErrorLimit));
    check(!overflow_seen, $sformatf("code %0d: overflow set", value));
    check(mismatches == 0,
          $sformatf("code %0d: sel differs from the reference in %0d cycles", value, mismatches));
    if (value == 0)
      check(zero_violations == 0,
            $sformatf("code 0: sel high or errors not clear in %0d cycles", zero_violations));
  endtask

  // Forced overflow
  // No legal input reaches the limit, so the errors are deposited at opposite limits, which
  // puts the next raw error far beyond it.
  task automatic force_overflow();
    int ones;
    bit clamped;
    bit held;
    bit recovered;

    code = 6'd63;
    repeat (16) @(negedge clk);
    force dut.error_1 = 18'sd100352;
    force dut.error_2 = -18'sd100352;
    #0.1;
    release dut.error_1;
    release dut.error_2;

    @(negedge clk);
    clamped = overflow === 1'b1 && int'(dut.error_1) == ErrorLimit;
    check(clamped, $sformatf("forced: overflow %b, error %0d after a deposit beyond the limit",
                             overflow, int'(dut.error_1)));

    held = 1'b1;
    for (int cycle = 0; cycle < ForcedCycles; cycle++) begin
      @(negedge clk);
      if (overflow !== 1'b1) held = 1'b0;
      if (magnitude(int'(dut.error_1)) > ErrorLimit || magnitude(int'(dut.error_2)) > ErrorLimit)
        held = 1'b0;
    end
    check(held, "forced: overflow not held or errors beyond the limit while code 63 is held");

    code = 6'd62;
    @(negedge clk);
    check(overflow === 1'b0, "forced: overflow not cleared by a code change");

    ones = 0;
    recovered = 1'b1;
    for (int cycle = 1; cycle < HoldCycles; cycle++) begin
      @(negedge clk);
      ones += int'(sel);
      if (overflow !== 1'b0) recovered = 1'b0;
    end
    check(magnitude(ones - 128 * 62) <= 64 && recovered,
          $sformatf("forced: code 62 after overflow gives %0d ones, overflow %b", ones, overflow));
  endtask

  initial begin
    repeat (4) @(negedge clk);
    check(sel === 1'b0 && overflow === 1'b0,
          $sformatf("reset: sel %b, overflow %b", sel, overflow));
    reset_n = 1'b1;

    for (int value = 63; value >= 0; value--) hold_code(value);
    for (int value = 1; value <= 63; value++) hold_code(value);
    for (int value = 62; value >= 0; value--) hold_code(value);

    force_overflow();

    check(passed + failed == ExpectedChecks,
          $sformatf("%0d checks ran, %0d expected", passed + failed, ExpectedChecks));
    $display("sigma_delta: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

  // Time-out
  initial begin
    #5_000_000;
    $display("FAIL time-out");
    $display("sigma_delta: %0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule
