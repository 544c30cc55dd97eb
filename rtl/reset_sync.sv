// Reset synchroniser
module reset_sync (
    input  logic clk,
    input  logic rst_n_in,
    output logic rst_n_out
);

  logic [1:0] stages;

  // Assert at once, release after two edges
  always_ff @(posedge clk or negedge rst_n_in) begin
    if (!rst_n_in) stages <= 2'b00;
    else stages <= {stages[0], 1'b1};
  end

  assign rst_n_out = stages[1];

endmodule
