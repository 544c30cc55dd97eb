// Code wait and count window
module step_timer #(
    parameter int COUNT_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       advance,
    input  logic       start,
    input  logic       hold,
    input  logic [7:0] code_wait,
    output logic       counting,
    output logic       last
);

  localparam int INDEX_BITS = $clog2(COUNT_CYCLES);
  localparam logic [INDEX_BITS-1:0] LAST_INDEX = INDEX_BITS'(COUNT_CYCLES - 1);

  logic                  busy;
  logic [           7:0] wait_left;
  logic [INDEX_BITS-1:0] index;

  assign counting = busy && (wait_left == 8'd0);
  assign last     = counting && (index == LAST_INDEX);

  // Count down the wait, then the window. The wait starts again while hold is set, so that an interpolator code
  // still moving one step a cycle gets the whole wait after it arrives.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      wait_left <= 8'd0;
      index     <= '0;
    end else if (clear) begin
      busy      <= 1'b0;
      wait_left <= 8'd0;
      index     <= '0;
    end else if (advance) begin
      if (start) begin
        busy      <= 1'b1;
        wait_left <= code_wait;
        index     <= '0;
      end else if (busy) begin
        if (hold && !counting) wait_left <= code_wait;
        else if (wait_left != 8'd0) wait_left <= wait_left - 8'd1;
        else if (last) busy <= 1'b0;
        else index <= index + 1'b1;
      end
    end
  end

endmodule
