// Threshold adaptation
module adapt (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        advance,
    input  logic [ 7:0] code_wait,
    input  logic [31:0] samples,
    input  logic [13:0] mid_codes,
    output logic [41:0] codes,
    output logic        done
);

  localparam logic [6:0] CODE_BOTTOM = 7'd0;
  localparam logic [6:0] CODE_TOP = 7'd127;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + {3'd0, bits[i]};
  endfunction

  // Compare 4 * fire with 3 or 1 times the qualifying count
  function automatic logic above(input logic [8:0] fire, input logic [8:0] qualified,
                                 input logic upper_share);
    logic [10:0] scaled_fire;
    logic [10:0] scaled_qualified;
    scaled_fire = {fire, 2'b00};
    scaled_qualified = upper_share ? ({1'b0, qualified, 1'b0} + {2'b00, qualified})
                                   : {2'b00, qualified};
    above = scaled_fire > scaled_qualified;
  endfunction

  logic            started;
  logic            busy;
  logic            phase;
  logic [2:0]      step_index;
  logic [1:0][8:0] lo_fire_count;
  logic [1:0][8:0] lo_qual_count;
  logic [1:0][8:0] hi_fire_count;
  logic [1:0][8:0] hi_qual_count;
  logic [1:0][6:0] lo_first;
  logic [1:0][6:0] hi_first;
  logic [1:0][6:0] lo_placed;
  logic [1:0][6:0] hi_placed;

  logic [15:0]     msb;
  logic [15:0]     lsb;
  logic [1:0][8:0] lo_fire_total;
  logic [1:0][8:0] lo_qual_total;
  logic [1:0][8:0] hi_fire_total;
  logic [1:0][8:0] hi_qual_total;
  logic [1:0]      lo_pass;
  logic [1:0]      hi_pass;
  logic [1:0][6:0] lo_trial;
  logic [1:0][6:0] hi_trial;
  logic [1:0][6:0] lo_result;
  logic [1:0][6:0] hi_result;
  logic [1:0][6:0] mid;

  logic            counting;
  logic            last;
  logic            judge;
  logic            decide;
  logic            init;
  logic            round_end;
  logic            finish;
  logic            unit_step;
  logic            unit_load;
  logic            timer_start;

  // Split the word into the two halves
  always_comb begin
    for (int h = 0; h < 2; h++) begin
      mid[h] = mid_codes[7*h+:7];
      for (int j = 0; j < 8; j++) begin
        msb[8*h+j] = samples[4*j+2*h+1];
        lsb[8*h+j] = samples[4*j+2*h];
      end
    end
  end

  // Count hi on msb = 1 symbols and lo on msb = 0 symbols
  always_comb begin
    for (int h = 0; h < 2; h++) begin
      hi_qual_total[h] = hi_qual_count[h] + {5'd0, ones(msb[8*h+:8])};
      hi_fire_total[h] = hi_fire_count[h] + {5'd0, ones(msb[8*h+:8] & ~lsb[8*h+:8])};
      lo_qual_total[h] = lo_qual_count[h] + {5'd0, ones(~msb[8*h+:8])};
      lo_fire_total[h] = lo_fire_count[h] + {5'd0, ones(~msb[8*h+:8] & lsb[8*h+:8])};
    end
  end

  step_timer #(
      .COUNT_CYCLES(32)
  ) timer (
      .clk      (clk),
      .rst_n    (rst_n),
      .clear    (!run),
      .advance  (advance),
      .start    (timer_start),
      .hold     (1'b0),
      .code_wait(code_wait),
      .counting (counting),
      .last     (last)
  );

  always_comb begin
    init        = run && !started;
    round_end   = busy && decide && (step_index == 3'd6);
    finish      = round_end && phase;
    unit_step   = advance && busy && decide;
    unit_load   = advance && (init || round_end);
    timer_start = advance && (init || (busy && decide && !finish));
  end

  for (genvar h = 0; h < 2; h++) begin : g_unit
    bisect lo_unit (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (unit_load),
        .low_init (CODE_BOTTOM),
        .high_init(mid[h]),
        .step     (unit_step),
        .pass     (lo_pass[h]),
        .trial    (lo_trial[h]),
        .result   (lo_result[h])
    );

    bisect hi_unit (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (unit_load),
        .low_init (mid[h]),
        .high_init(CODE_TOP),
        .step     (unit_step),
        .pass     (hi_pass[h]),
        .trial    (hi_trial[h]),
        .result   (hi_result[h])
    );
  end

  // Search for 75 %, then 25 %, then place midway
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started       <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      phase         <= 1'b0;
      step_index    <= 3'd0;
      lo_fire_count <= '0;
      lo_qual_count <= '0;
      hi_fire_count <= '0;
      hi_qual_count <= '0;
      lo_first      <= '0;
      hi_first      <= '0;
      lo_placed     <= '0;
      hi_placed     <= '0;
      judge         <= 1'b0;
      decide        <= 1'b0;
      lo_pass       <= 2'b00;
      hi_pass       <= 2'b00;
    end else if (!run) begin
      started <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
      judge   <= 1'b0;
      decide  <= 1'b0;
    end else if (advance) begin
      done <= 1'b0;

      // Accumulate the window, judge it a cycle after its last word and act on that a cycle later, so that no
      // path runs from a word through its counts and comparison into the search in one clk125 period
      judge  <= last;
      decide <= judge;
      for (int h = 0; h < 2; h++) begin
        if (counting) begin
          lo_fire_count[h] <= lo_fire_total[h];
          lo_qual_count[h] <= lo_qual_total[h];
          hi_fire_count[h] <= hi_fire_total[h];
          hi_qual_count[h] <= hi_qual_total[h];
        end else if (!judge) begin
          lo_fire_count[h] <= 9'd0;
          lo_qual_count[h] <= 9'd0;
          hi_fire_count[h] <= 9'd0;
          hi_qual_count[h] <= 9'd0;
        end
        if (judge) begin
          hi_pass[h] <= above(hi_fire_count[h], hi_qual_count[h], !phase);
          lo_pass[h] <= above(lo_fire_count[h], lo_qual_count[h], !phase);
        end
      end

      if (init) begin
        started    <= 1'b1;
        busy       <= 1'b1;
        phase      <= 1'b0;
        step_index <= 3'd0;
      end else if (busy && decide) begin
        if (!round_end) begin
          step_index <= step_index + 3'd1;
        end else if (!phase) begin
          step_index <= 3'd0;
          phase      <= 1'b1;
          lo_first   <= lo_result;
          hi_first   <= hi_result;
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
          for (int h = 0; h < 2; h++) begin
            lo_placed[h] <= 7'((({1'b0, lo_first[h]} + {1'b0, lo_result[h]}) + 8'd1) >> 1);
            hi_placed[h] <= 7'((({1'b0, hi_first[h]} + {1'b0, hi_result[h]}) + 8'd1) >> 1);
          end
        end
      end
    end
  end

  // Present the trials while searching, the placed codes after
  always_comb begin
    for (int h = 0; h < 2; h++) begin
      codes[21*h+:7]    = busy ? lo_trial[h] : lo_placed[h];
      codes[21*h+7+:7]  = mid[h];
      codes[21*h+14+:7] = busy ? hi_trial[h] : hi_placed[h];
    end
  end

endmodule
