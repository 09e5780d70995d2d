`timescale 1ps / 1ps

module sigma_delta_cosim (
    input  wire [7:0] inputs,
    output wire [1:0] outputs
);

  // The deck sees one vector each way, because vlnggen (Verilator) reorders ports. d_cosim lists
  // a vector from its most significant bit, so the deck's lists read
  // [clk4 reset_n code5 code4 code3 code2 code1 code0] and [sel overflow].
  sigma_delta modulator (
      .clk(inputs[7]),
      .reset_n(inputs[6]),
      .code(inputs[5:0]),
      .sel(outputs[1]),
      .overflow(outputs[0])
  );

endmodule
