// Margin scan
module margin_scan (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       advance,
    input  logic [7:0] code_wait,
    input  logic       hold,
    input  logic [6:0] trained_code,
    input  logic [6:0] bottom,
    input  logic [6:0] top,
    input  logic       word_error,
    output logic [6:0] scan_code,
    output logic       stepping,
    output logic [6:0] step_code,
    output logic [6:0] lowest,
    output logic [6:0] highest,
    output logic       done
);

  localparam logic [1:0] PHASE_DOWN = 2'd0;
  localparam logic [1:0] PHASE_UP = 2'd1;
  localparam logic [1:0] PHASE_RESTORE = 2'd2;

  logic       started;
  logic       busy;
  logic [1:0] phase;
  logic       failed;

  logic       counting;
  logic       last;
  logic       init;
  logic       step_failed;
  logic       go_up;
  logic       go_restore;
  logic       finish;
  logic       timer_start;

  step_timer #(
      .COUNT_CYCLES(32)
  ) timer (
      .clk      (clk),
      .rst_n    (rst_n),
      .clear    (!run),
      .advance  (advance),
      .start    (timer_start),
      .hold     (hold),
      .code_wait(code_wait),
      .counting (counting),
      .last     (last)
  );

  // Decide where the next step goes
  always_comb begin
    init        = run && !started;
    step_failed = failed || word_error;
    go_up       = 1'b0;
    go_restore  = 1'b0;
    finish      = 1'b0;
    if (init) begin
      go_up = trained_code == bottom;
    end else if (busy && last) begin
      case (phase)
        PHASE_DOWN: go_up = step_failed || step_code == bottom;
        PHASE_UP:   go_restore = step_failed || step_code == top;
        default:    ;
      endcase
      if (go_up && trained_code == top) go_restore = 1'b1;
    end
    if (busy && phase == PHASE_RESTORE && counting) finish = 1'b1;
    timer_start = advance && (init || (busy && last && phase != PHASE_RESTORE));
  end

  // Step down from the trained code, then up, then restore it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started   <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      phase     <= PHASE_DOWN;
      step_code <= 7'd0;
      failed    <= 1'b0;
      lowest    <= 7'd0;
      highest   <= 7'd0;
    end else if (!run) begin
      started <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
    end else if (advance) begin
      done <= 1'b0;

      // Note any error in the window
      if (!counting || last) failed <= 1'b0;
      else if (word_error) failed <= 1'b1;

      if (init) begin
        started <= 1'b1;
        busy    <= 1'b1;
        lowest  <= trained_code;
        highest <= trained_code;
      end else if (busy && last && phase == PHASE_DOWN && !step_failed) begin
        lowest <= step_code;
      end else if (busy && last && phase == PHASE_UP && !step_failed) begin
        highest <= step_code;
      end

      if (init || (busy && last)) begin
        if (go_restore) begin
          phase     <= PHASE_RESTORE;
          step_code <= trained_code;
        end else if (go_up) begin
          phase     <= PHASE_UP;
          step_code <= trained_code + 7'd1;
        end else if (init) begin
          phase     <= PHASE_DOWN;
          step_code <= trained_code - 7'd1;
        end else if (phase == PHASE_DOWN) begin
          step_code <= step_code - 7'd1;
        end else begin
          step_code <= step_code + 7'd1;
        end
      end

      if (finish) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

  assign scan_code = busy ? step_code : trained_code;
  assign stepping  = busy;

endmodule
