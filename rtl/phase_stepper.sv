// Phase interpolator stepper
module phase_stepper (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [ 6:0] target,
    output logic [ 6:0] code,
    output logic [63:0] pi_sel
);

  localparam int SLICES = 32;
  localparam int QUADRANT = 32;

  logic [6:0] distance;
  logic [6:0] code_next;

  // Gray select of every slice at a code. Slice j's low bit is set for codes j+1 to j+64 and its high bit for
  // codes j+33 to j+96, modulo 128, so neighbouring codes differ in one wire.
  function automatic logic [63:0] select_of(input logic [6:0] phase);
    logic [6:0] low_offset;
    logic [6:0] high_offset;
    for (int j = 0; j < SLICES; j++) begin
      low_offset       = phase - 7'(j + 1);
      high_offset      = phase - 7'(j + 1 + QUADRANT);
      select_of[2*j]   = low_offset < 7'd64;
      select_of[2*j+1] = high_offset < 7'd64;
    end
  endfunction

  // Step one code the shorter way round, upwards for a half turn
  assign distance = target - code;
  always_comb begin
    if (distance == 7'd0) code_next = code;
    else if (distance <= 7'd64) code_next = code + 7'd1;
    else code_next = code - 7'd1;
  end

  // Register the selects of the next code, so that no decode follows the flops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= 7'd0;
      pi_sel <= 64'd0;
    end else begin
      code   <= code_next;
      pi_sel <= select_of(code_next);
    end
  end

endmodule
