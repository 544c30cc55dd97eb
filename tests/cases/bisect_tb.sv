// Bisection unit against known comparators
`timescale 1ns / 1ps
module bisect_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic       step = 1'b0;
  logic       pass = 1'b0;
  logic [6:0] trial;
  logic [6:0] result;

  bisect unit (
      .clk      (clk),
      .rst_n    (rst_n),
      .load     (load),
      .low_init (7'd0),
      .high_init(7'd127),
      .step     (step),
      .pass     (pass),
      .trial    (trial),
      .result   (result)
  );

  always #5 clk = ~clk;

  // Search every trip code with a comparator of each sign, as trim runs the unit
  initial begin
    @(negedge clk);
    rst_n = 1'b1;
    for (int sign = 0; sign < 2; sign++) begin
      for (int trip = 0; trip < 128; trip++) begin
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        $write("sign %0d trip %0d codes", sign, trip);
        for (int k = 0; k < 7; k++) begin
          pass = (sign == 0) ? (trial <= trip) : (trial >= trip);
          $write(" %0d:%0d", trial, pass);
          step = 1'b1;
          @(negedge clk);
          step = 1'b0;
        end
        $display(" result %0d", result);
      end
    end
    $finish;
  end

endmodule
