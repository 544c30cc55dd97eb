// Clock buffer
module clock_buffer (
    input  logic clk_in,
    output logic clk_out
);

  // The flow defines the generated clock on this output
  assign clk_out = clk_in;

endmodule
