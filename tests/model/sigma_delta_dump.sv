`timescale 1ns / 1ps

// Plays a code sequence into rtl/sigma_delta.sv and writes sel and overflow after every clock edge.
// Each entry holds a force flag above the 6-bit code. A flagged entry deposits both error states at
// opposite limits before its edge, since no legal code sequence reaches saturation.
module sigma_delta_dump;

  localparam int Entries = 4096;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic [5:0] code = 6'd0;
  logic sel;
  logic overflow;
  logic [6:0] sequence_memory[Entries];
  string codes_path;
  string bits_path;
  int count;
  int out;

  sigma_delta dut (
      .clk(clk),
      .reset_n(reset_n),
      .code(code),
      .sel(sel),
      .overflow(overflow)
  );

  always #1 clk = ~clk;

  initial begin
    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("bits=%s", bits_path)
        || !$value$plusargs("count=%d", count)) begin
      $display("FAIL: +codes=, +bits= and +count= are needed");
      $fatal(1);
    end
    if (count < 1 || count > Entries) begin
      $display("FAIL: count %0d outside 1 to %0d", count, Entries);
      $fatal(1);
    end
    $readmemh(codes_path, sequence_memory, 0, count - 1);
    out = $fopen(bits_path, "w");
    if (out == 0) begin
      $display("FAIL: cannot write %s", bits_path);
      $fatal(1);
    end
    repeat (2) @(negedge clk);
    reset_n = 1'b1;
    for (int index = 0; index < count; index++) begin
      code = sequence_memory[index][5:0];
      if (sequence_memory[index][6]) begin
        force dut.error_1 = 18'sd100352;
        force dut.error_2 = -18'sd100352;
        #0.1;
        release dut.error_1;
        release dut.error_2;
      end
      @(negedge clk);
      $fdisplay(out, "%b %b", sel, overflow);
    end
    $fclose(out);
    $finish;
  end

endmodule
