// Sampling phase search
module phase_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        second,
    input  logic        advance,
    input  logic [ 7:0] code_wait,
    input  logic        prbs15,
    input  logic [31:0] samples,
    input  logic [ 6:0] start_code,
    input  logic        moving,
    output logic [ 6:0] target,
    output logic [ 6:0] centre,
    output logic [ 6:0] low_edge,
    output logic [ 6:0] high_edge,
    output logic [ 6:0] mid_low_edge,
    output logic [ 6:0] mid_high_edge,
    output logic        done,
    output logic        failed
);

  localparam logic [2:0] STAGE_COARSE = 3'd0;
  localparam logic [2:0] STAGE_ANCHOR = 3'd1;
  localparam logic [2:0] STAGE_LOWER = 3'd2;
  localparam logic [2:0] STAGE_UPPER = 3'd3;
  localparam logic [2:0] STAGE_END = 3'd4;

  // Coarse steps of 8 codes, and the reach of each edge from the first passing code. The step below it failed, and
  // so does that step 64 codes (one UI) later, which bounds the upper edge.
  localparam logic [6:0] COARSE_STEP = 7'd8;
  localparam logic [3:0] COARSE_LIMIT = 4'd15;
  localparam logic [6:0] LOWER_REACH = 7'd7;
  localparam logic [6:0] UPPER_REACH = 7'd55;

  logic        started;
  logic        busy;
  logic [2:0]  stage;
  logic        launch;
  logic        judge;
  logic        arriving;
  logic        failed_seen;
  logic [3:0]  coarse_count;
  logic [6:0]  coarse_code;
  logic [6:0]  anchor;
  logic [6:0]  lower_distance;
  logic [6:0]  reach_low;
  logic [6:0]  reach_high;

  logic [15:0] msb;
  logic [15:0] lsb;
  logic [ 3:0] error;
  logic [ 3:0] used;
  logic        pass;
  logic        init;
  logic        counting;
  logic        last;
  logic        timer_start;
  logic        unit_load;
  logic [ 6:0] unit_reach;
  logic [ 6:0] distance;
  logic [ 6:0] found;
  logic        unit_open;
  logic        searching;
  logic [ 7:0] spread;
  logic [ 6:0] midway;
  logic [ 6:0] target_next;

  // Split the word into the two halves' msb and lsb streams
  always_comb begin
    for (int h = 0; h < 2; h++) begin
      for (int j = 0; j < 8; j++) begin
        msb[8*h+j] = samples[4*j+2*h+1];
        lsb[8*h+j] = samples[4*j+2*h];
      end
    end
  end

  step_timer #(
      .COUNT_CYCLES(16)
  ) timer (
      .clk      (clk),
      .rst_n    (rst_n),
      .clear    (!run),
      .advance  (advance),
      .start    (timer_start),
      .hold     (moving),
      .code_wait(code_wait),
      .counting (counting),
      .last     (last)
  );

  for (genvar h = 0; h < 2; h++) begin : g_half
    stream_check msb_check (
        .clk   (clk),
        .rst_n (rst_n),
        .clear (timer_start),
        .enable(advance && counting),
        .prbs15(prbs15),
        .bits  (msb[8*h+:8]),
        .error (error[2*h])
    );

    stream_check lsb_check (
        .clk   (clk),
        .rst_n (rst_n),
        .clear (timer_start),
        .enable(advance && counting),
        .prbs15(prbs15),
        .bits  (lsb[8*h+:8]),
        .error (error[2*h+1])
    );
  end

  // Bisect the distance from the anchor of the edge under search, keeping the highest passing distance
  assign distance  = 7'(({1'b0, reach_low} + {1'b0, reach_high} + 8'd1) >> 1);
  assign unit_open = reach_low != reach_high;
  assign found     = reach_low;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reach_low  <= 7'd0;
      reach_high <= 7'd0;
    end else if (unit_load) begin
      reach_low  <= 7'd0;
      reach_high <= unit_reach;
    end else if (advance && busy && judge && searching && unit_open) begin
      if (pass) reach_low <= distance;
      else reach_high <= distance - 7'd1;
    end
  end

  // The first search judges the mid eyes alone, the second all three on msb and lsb
  assign used = second ? 4'b1111 : 4'b0101;
  assign pass = (error & used) == 4'd0;
  assign searching = stage == STAGE_LOWER || stage == STAGE_UPPER;

  // Place the code midway between the edges, rounding up
  assign spread = {1'b0, found} - {1'b0, lower_distance} + 8'd1;
  assign midway = anchor + 7'($signed(spread) >>> 1);

  always_comb begin
    init        = run && !started;
    timer_start = advance && busy && launch && (!searching || unit_open);
    unit_load   = 1'b0;
    unit_reach  = 7'd0;
    if (advance && busy && judge && stage == STAGE_COARSE && failed_seen && pass) begin
      unit_load  = 1'b1;
      unit_reach = LOWER_REACH;
    end else if (advance && busy && judge && stage == STAGE_ANCHOR && pass) begin
      unit_load  = 1'b1;
      unit_reach = anchor - mid_low_edge;
    end else if (advance && busy && launch && stage == STAGE_LOWER && !unit_open) begin
      unit_load  = 1'b1;
      unit_reach = second ? mid_high_edge - anchor : UPPER_REACH;
    end
  end

  always_comb begin
    case (stage)
      STAGE_COARSE: target_next = coarse_code;
      STAGE_ANCHOR: target_next = anchor;
      STAGE_LOWER:  target_next = anchor - distance;
      STAGE_UPPER:  target_next = anchor + distance;
      default:      target_next = centre;
    endcase
  end

  // Register the code, because the bisection's arithmetic, the stepper's decode and the code wait's hold together do
  // not fit in one clk125 period at the slow corner. The code then reaches the stepper a cycle after a step starts,
  // inside the code wait that the hold restarts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) target <= 7'd0;
    else target <= target_next;
  end

  // Step coarsely to a failing and then a passing code, then bisect each edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started        <= 1'b0;
      busy           <= 1'b0;
      stage          <= STAGE_END;
      launch         <= 1'b0;
      judge          <= 1'b0;
      arriving       <= 1'b0;
      failed_seen    <= 1'b0;
      coarse_count   <= 4'd0;
      coarse_code    <= 7'd0;
      anchor         <= 7'd0;
      lower_distance <= 7'd0;
      centre         <= 7'd0;
      low_edge       <= 7'd0;
      high_edge      <= 7'd0;
      mid_low_edge   <= 7'd0;
      mid_high_edge  <= 7'd0;
      done           <= 1'b0;
      failed         <= 1'b0;
    end else if (!run) begin
      started  <= 1'b0;
      busy     <= 1'b0;
      launch   <= 1'b0;
      judge    <= 1'b0;
      arriving <= 1'b0;
      done     <= 1'b0;
      failed   <= 1'b0;
    end else if (advance) begin
      done   <= 1'b0;
      failed <= 1'b0;
      launch <= 1'b0;
      judge  <= busy && last;

      if (init) begin
        started      <= 1'b1;
        busy         <= 1'b1;
        launch       <= 1'b1;
        failed_seen  <= 1'b0;
        coarse_count <= 4'd0;
        coarse_code  <= start_code;
        anchor       <= start_code;
        stage        <= second ? STAGE_ANCHOR : STAGE_COARSE;
      end else if (busy && judge) begin
        launch <= 1'b1;
        case (stage)
          STAGE_COARSE: begin
            if (failed_seen && pass) begin
              anchor <= coarse_code;
              stage  <= STAGE_LOWER;
            end else if (!failed_seen && !pass) begin
              failed_seen  <= 1'b1;
              coarse_count <= 4'd0;
              coarse_code  <= coarse_code + COARSE_STEP;
            end else if (coarse_count == COARSE_LIMIT) begin
              busy   <= 1'b0;
              launch <= 1'b0;
              failed <= 1'b1;
            end else begin
              coarse_count <= coarse_count + 4'd1;
              coarse_code  <= coarse_code + COARSE_STEP;
            end
          end
          STAGE_ANCHOR: begin
            if (pass) begin
              stage <= STAGE_LOWER;
            end else begin
              busy   <= 1'b0;
              launch <= 1'b0;
              failed <= 1'b1;
            end
          end
          default: ;
        endcase
      end else if (busy && launch && !unit_open) begin

        // An edge is found when its bisection has closed
        if (stage == STAGE_LOWER) begin
          lower_distance <= found;
          stage          <= STAGE_UPPER;
          launch         <= 1'b1;
        end else if (stage == STAGE_UPPER) begin
          arriving  <= 1'b1;
          stage     <= STAGE_END;
          centre    <= midway;
          low_edge  <= anchor - lower_distance;
          high_edge <= anchor + found;
          if (!second) begin
            mid_low_edge  <= anchor - lower_distance;
            mid_high_edge <= anchor + found;
          end
        end
      end else if (busy && arriving && target == centre && !moving) begin

        // Finish once the interpolator has reached the centre, so that the next state counts from it
        busy     <= 1'b0;
        arriving <= 1'b0;
        done     <= 1'b1;
      end
    end
  end

endmodule
