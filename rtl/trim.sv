// Slicer offset trim
module trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        advance,
    input  logic [ 7:0] code_wait,
    input  logic [31:0] samples,
    output logic [41:0] codes,
    output logic [ 5:0] unreachable,
    output logic        done
);

  localparam logic [1:0] ROUND_MID = 2'd0;
  localparam logic [1:0] ROUND_LO = 2'd1;
  localparam logic [1:0] ROUND_HI = 2'd2;
  localparam logic [1:0] ROUND_END = 2'd3;

  localparam logic [6:0] CODE_BOTTOM = 7'd0;
  localparam logic [6:0] CODE_TOP = 7'd127;
  localparam logic [6:0] CODE_RESET = 7'd64;
  localparam logic [1:0] RETRIES = 2'd2;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + {3'd0, bits[i]};
  endfunction

  logic                 started;
  logic                 busy;
  logic [1:0]           round;
  logic [2:0]           step_index;
  logic [1:0]           active;
  logic [1:0]           outer_ok;
  logic [1:0][1:0]      retries;
  logic [1:0][6:0]      lo_code;
  logic [1:0][6:0]      mid_code;
  logic [1:0][6:0]      hi_code;
  logic [1:0][6:0]      fire_count;
  logic [1:0][6:0]      lsb_count;

  logic [15:0]          msb;
  logic [15:0]          lsb;
  logic [1:0][7:0]      fire;
  logic [1:0][6:0]      fire_total;
  logic [1:0][6:0]      lsb_total;
  logic [1:0]           pass;
  logic [1:0]           lsb_pass;
  logic                 judge;
  logic                 decide;
  logic [1:0][6:0]      trial;
  logic [1:0][6:0]      result;

  logic                 counting;
  logic                 last;
  logic                 init;
  logic                 round_end;
  logic [1:0]           retry;
  logic [5:0]           stuck_flags;
  logic [5:0]           outer_flags;
  logic [1:0]           outer_now;
  logic                 finish;
  logic                 timer_start;
  logic                 unit_load;

  // Split the word into the two halves
  always_comb begin
    for (int h = 0; h < 2; h++) begin
      for (int j = 0; j < 8; j++) begin
        msb[8*h+j] = samples[4*j+2*h+1];
        lsb[8*h+j] = samples[4*j+2*h];
      end
    end
  end

  // Pick the decision that shows the slicer under trim
  always_comb begin
    for (int h = 0; h < 2; h++) begin
      case (round)
        ROUND_MID: fire[h] = msb[8*h+:8];
        ROUND_LO:  fire[h] = lsb[8*h+:8];
        default:   fire[h] = ~lsb[8*h+:8];
      endcase
      fire_total[h] = fire_count[h] + {3'd0, ones(fire[h])};
      lsb_total[h]  = lsb_count[h] + {3'd0, ones(lsb[8*h+:8])};
    end
  end

  step_timer #(
      .COUNT_CYCLES(8)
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

  for (genvar h = 0; h < 2; h++) begin : g_unit
    bisect unit (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (unit_load),
        .low_init (CODE_BOTTOM),
        .high_init(CODE_TOP),
        .step     (advance && busy && decide),
        .pass     (pass[h]),
        .trial    (trial[h]),
        .result   (result[h])
    );
  end

  // Judge each half at the end of a round
  always_comb begin
    init        = run && !started;
    round_end   = busy && decide && (step_index == 3'd6);
    outer_now   = (round == ROUND_MID) ? lsb_pass : outer_ok;
    retry       = 2'b00;
    stuck_flags = 6'd0;
    outer_flags = 6'd0;
    for (int h = 0; h < 2; h++) begin
      if (active[h] && (result[h] == CODE_BOTTOM || result[h] == CODE_TOP)) begin
        if (retries[h] != RETRIES) retry[h] = 1'b1;
        else begin
          case (round)
            ROUND_MID: stuck_flags[3*h+1] = 1'b1;
            ROUND_LO:  stuck_flags[3*h] = 1'b1;
            default:   stuck_flags[3*h+2] = 1'b1;
          endcase
        end
      end
      if (!outer_now[h]) begin
        outer_flags[3*h]   = 1'b1;
        outer_flags[3*h+2] = 1'b1;
      end
    end
    finish = round_end && (retry == 2'b00) &&
        ((round == ROUND_HI) || (round == ROUND_MID && outer_now == 2'b00));
    timer_start = advance && (init || (busy && decide && !finish));
    unit_load   = advance && (init || round_end);
  end

  // Trim mid, then lo, then hi
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started     <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      round       <= ROUND_END;
      step_index  <= 3'd0;
      active      <= 2'b00;
      outer_ok    <= 2'b00;
      retries     <= '0;
      unreachable <= 6'd0;
      lo_code     <= {2{CODE_BOTTOM}};
      mid_code    <= {2{CODE_RESET}};
      hi_code     <= {2{CODE_TOP}};
      fire_count  <= '0;
      lsb_count   <= '0;
      judge       <= 1'b0;
      decide      <= 1'b0;
      pass        <= 2'b00;
      lsb_pass    <= 2'b00;
    end else if (!run) begin
      started <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
      judge   <= 1'b0;
      decide  <= 1'b0;
    end else if (advance) begin
      done <= 1'b0;

      // Accumulate the window, judge it a cycle after its last word and act on that a cycle later, so that no
      // path runs from a word through its count and decision into the search in one clk125 period
      judge  <= last;
      decide <= judge;
      for (int h = 0; h < 2; h++) begin
        if (counting) begin
          fire_count[h] <= fire_total[h];
          lsb_count[h]  <= lsb_total[h];
        end else if (!judge) begin
          fire_count[h] <= 7'd0;
          lsb_count[h]  <= 7'd0;
        end
        if (judge) begin
          pass[h]     <= fire_count[h] > 7'd32;
          lsb_pass[h] <= lsb_count[h] > 7'd32;
        end
      end

      if (init) begin
        started     <= 1'b1;
        busy        <= 1'b1;
        round       <= ROUND_MID;
        step_index  <= 3'd0;
        active      <= 2'b11;
        outer_ok    <= 2'b00;
        retries     <= '0;
        unreachable <= 6'd0;
        lo_code     <= {2{CODE_BOTTOM}};
        mid_code    <= {2{CODE_RESET}};
        hi_code     <= {2{CODE_TOP}};
      end else if (busy && decide) begin
        if (round == ROUND_MID) outer_ok <= lsb_pass;

        if (!round_end) begin
          step_index <= step_index + 3'd1;
        end else begin
          step_index <= 3'd0;

          // Keep each finished search
          for (int h = 0; h < 2; h++) begin
            if (active[h]) begin
              case (round)
                ROUND_MID: mid_code[h] <= result[h];
                ROUND_LO:  lo_code[h] <= result[h];
                default:   hi_code[h] <= result[h];
              endcase
              if (retry[h]) retries[h] <= retries[h] + 2'd1;
            end
          end

          if (retry != 2'b00) begin
            active      <= retry;
            unreachable <= unreachable | stuck_flags;
          end else begin
            retries <= '0;
            case (round)
              ROUND_MID: begin
                unreachable <= unreachable | stuck_flags | outer_flags;
                active      <= outer_now;
                round       <= (outer_now == 2'b00) ? ROUND_END : ROUND_LO;
              end
              ROUND_LO: begin
                unreachable <= unreachable | stuck_flags;
                active      <= outer_ok;
                round       <= ROUND_HI;
              end
              default: begin
                unreachable <= unreachable | stuck_flags;
                active      <= 2'b00;
                round       <= ROUND_END;
              end
            endcase
          end

          if (finish) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end
  end

  // Park the other outer slicer at its end code
  always_comb begin
    for (int h = 0; h < 2; h++) begin
      codes[21*h+7+:7] = (round == ROUND_MID && active[h]) ? trial[h] : mid_code[h];
      case (round)
        ROUND_MID: codes[21*h+:7] = CODE_BOTTOM;
        ROUND_LO:  codes[21*h+:7] = active[h] ? trial[h] : lo_code[h];
        ROUND_HI:  codes[21*h+:7] = CODE_BOTTOM;
        default:   codes[21*h+:7] = lo_code[h];
      endcase
      case (round)
        ROUND_MID: codes[21*h+14+:7] = CODE_TOP;
        ROUND_LO:  codes[21*h+14+:7] = CODE_TOP;
        ROUND_HI:  codes[21*h+14+:7] = active[h] ? trial[h] : hi_code[h];
        default:   codes[21*h+14+:7] = hi_code[h];
      endcase
    end
  end

endmodule
