// Bisection search register
module bisect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] low_init,
    input  logic [6:0] high_init,
    input  logic       step,
    input  logic       pass,
    output logic [6:0] trial,
    output logic [6:0] result
);

  logic [6:0] low;
  logic [6:0] high;
  logic       open;

  assign trial = 7'(({1'b0, low} + {1'b0, high} + 8'd1) >> 1);
  assign open  = low != high;

  // Lowest code still possible once this step's decision is in
  assign result = (step && pass && open) ? trial : low;

  // Keep the trial when it passed, otherwise drop it and above
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low  <= 7'd0;
      high <= 7'd0;
    end else if (load) begin
      low  <= low_init;
      high <= high_init;
    end else if (step && open) begin
      if (pass) low <= trial;
      else high <= trial - 7'd1;
    end
  end

endmodule
