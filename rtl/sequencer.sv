// Training sequencer
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        advance,
    input  logic        start,
    input  logic        warm,
    input  logic        scan_start,
    input  logic [ 2:0] scan_slicer,
    input  logic [ 7:0] code_wait,
    input  logic [ 7:0] settle_cycles,
    input  logic [ 7:0] train_limit,
    input  logic [ 7:0] lock_limit,
    input  logic        prbs15,
    input  logic        phase_override,
    input  logic [ 6:0] phase_host,
    input  logic [ 6:0] phase_in_use,
    input  logic [31:0] samples,
    input  logic        checked,
    input  logic [ 4:0] errors,
    output logic [41:0] codes,
    output logic [ 6:0] phase,
    output logic [ 6:0] trained_phase,
    output logic        phase_trained,
    output logic [27:0] phase_edges,
    output logic        cal,
    output logic        seed,
    output logic        monitor,
    output logic        locking,
    output logic        order,
    output logic [ 3:0] state,
    output logic        locked,
    output logic [ 5:0] timeouts,
    output logic [ 5:0] unreachable,
    output logic        scan_done,
    output logic        scan_valid,
    output logic [ 6:0] scan_low,
    output logic [ 6:0] scan_high,
    output logic [15:0] lock_time
);

  localparam logic [3:0] SETTLE = 4'd0;
  localparam logic [3:0] OFFSET = 4'd1;
  localparam logic [3:0] PHASE = 4'd2;
  localparam logic [3:0] THRESH = 4'd3;
  localparam logic [3:0] CENTRE = 4'd4;
  localparam logic [3:0] LOCK = 4'd5;
  localparam logic [3:0] LOCKED = 4'd6;
  localparam logic [3:0] SCAN = 4'd7;
  localparam logic [3:0] FAILED = 4'd8;

  localparam logic [1:0] LOCK_WAIT = 2'd0;
  localparam logic [1:0] LOCK_SEED = 2'd1;
  localparam logic [1:0] LOCK_CHECK = 2'd2;
  localparam logic [1:0] LOCK_FLUSH = 2'd3;

  localparam int TIMEOUT_OFFSET = 1;
  localparam int TIMEOUT_PHASE = 2;
  localparam int TIMEOUT_THRESH = 3;
  localparam int TIMEOUT_CENTRE = 4;
  localparam int TIMEOUT_LOCK = 5;

  localparam logic [41:0] CODES_RESET = {6{7'd64}};
  localparam logic [6:0] PHASE_RESET = 7'd0;
  localparam logic [2:0] SCAN_PHASE = 3'd6;

  // The phase scan turns back one step short of a UI either side, where the next eye would begin
  localparam logic [6:0] PHASE_SCAN_REACH = 7'd63;
  localparam logic [1:0] LOCK_WORDS = 2'd3;

  logic [41:0] kept;
  logic [12:0] state_cycles;
  logic        warm_start;
  logic [ 1:0] lock_phase;
  logic [ 7:0] lock_wait;
  logic [ 1:0] good_words;
  logic [ 2:0] scan_index;

  logic [41:0] trim_codes;
  logic [ 5:0] trim_flags;
  logic        trim_done;
  logic [41:0] adapt_codes;
  logic        adapt_done;
  logic [ 6:0] scan_code;
  logic        scan_finished;
  logic [13:0] mid_codes;
  logic [ 6:0] trained_code;
  logic [ 6:0] scan_bottom;
  logic [ 6:0] scan_top;
  logic        scan_phase;
  logic        moving;
  logic [ 6:0] phase_next;
  logic [ 6:0] phase_held;
  logic        scan_stepping;
  logic [ 6:0] scan_step;

  logic [ 6:0] kept_phase;
  logic [ 6:0] search_code;
  logic [ 6:0] search_centre;
  logic [ 6:0] search_low;
  logic [ 6:0] search_high;
  logic [ 6:0] mid_low;
  logic [ 6:0] mid_high;
  logic        search_done;
  logic        search_failed;

  logic        settle_over;
  logic        train_over;
  logic        lock_over;
  logic        settle_reached;
  logic        train_reached;
  logic        lock_reached;
  logic [12:0] cycles_next;
  logic        training;

  // Compare with the time limits a cycle late, because a compare of 13 bits and the state change after it do not
  // fit in one clk125 period at the slow corner. The count is 0 for a cycle after every change of state, which
  // keeps a result of the state before from acting.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_reached <= 1'b0;
      train_reached  <= 1'b0;
      lock_reached   <= 1'b0;
    end else begin
      settle_reached <= {1'b0, state_cycles} + 14'd1 >= {6'd0, settle_cycles};
      train_reached  <= state_cycles >= {1'b0, train_limit, 4'd0};
      lock_reached   <= state_cycles >= {1'b0, lock_limit, 4'd0};
    end
  end

  always_comb begin
    settle_over = settle_reached && state_cycles != 13'd0;
    train_over  = train_reached && state_cycles != 13'd0;
    lock_over   = lock_reached && state_cycles != 13'd0;
    cycles_next = (state_cycles == 13'h1FFF) ? state_cycles : state_cycles + 13'd1;
    training    = state == SETTLE || state == OFFSET || state == PHASE || state == THRESH || state == CENTRE ||
                  state == LOCK;
    mid_codes   = {kept[28+:7], kept[7+:7]};
    scan_phase  = scan_index == SCAN_PHASE;
    trained_code = kept_phase;
    for (int i = 0; i < 6; i++) begin
      if (scan_index == 3'(i)) trained_code = kept[7*i+:7];
    end
    scan_bottom = scan_phase ? kept_phase - PHASE_SCAN_REACH : 7'd0;
    scan_top    = scan_phase ? kept_phase + PHASE_SCAN_REACH : 7'd127;
    moving      = phase_in_use != phase || phase_held != phase_next;
  end

  phase_search phase_find (
      .clk          (clk),
      .rst_n        (rst_n),
      .run          ((state == PHASE || state == CENTRE) && !phase_override),
      .second       (state == CENTRE),
      .advance      (advance),
      .code_wait    (code_wait),
      .prbs15       (prbs15),
      .samples      (samples),
      .start_code   (kept_phase),
      .moving       (moving),
      .target       (search_code),
      .centre       (search_centre),
      .low_edge     (search_low),
      .high_edge    (search_high),
      .mid_low_edge (mid_low),
      .mid_high_edge(mid_high),
      .done         (search_done),
      .failed       (search_failed)
  );

  trim offset_trim (
      .clk        (clk),
      .rst_n      (rst_n),
      .run        (state == OFFSET),
      .advance    (advance),
      .code_wait  (code_wait),
      .samples    (samples),
      .codes      (trim_codes),
      .unreachable(trim_flags),
      .done       (trim_done)
  );

  adapt threshold_adapt (
      .clk      (clk),
      .rst_n    (rst_n),
      .run      (state == THRESH),
      .advance  (advance),
      .code_wait(code_wait),
      .samples  (samples),
      .mid_codes(mid_codes),
      .codes    (adapt_codes),
      .done     (adapt_done)
  );

  margin_scan scan (
      .clk         (clk),
      .rst_n       (rst_n),
      .run         (state == SCAN),
      .advance     (advance),
      .code_wait   (code_wait),
      .hold        (scan_phase && moving),
      .trained_code(trained_code),
      .bottom      (scan_bottom),
      .top         (scan_top),
      .word_error  (checked && errors != 5'd0),
      .scan_code   (scan_code),
      .stepping    (scan_stepping),
      .step_code   (scan_step),
      .lowest      (scan_low),
      .highest     (scan_high),
      .done        (scan_finished)
  );

  // Lock on 64 error-free symbols after the seed word
  always_comb begin
    seed    = advance && state == LOCK && lock_phase == LOCK_SEED;
    locking = advance && state == LOCK && !lock_over && lock_phase == LOCK_CHECK && checked &&
        errors == 5'd0 && good_words == LOCK_WORDS;
    monitor = state == LOCKED;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SETTLE;
      state_cycles <= 13'd0;
      kept         <= CODES_RESET;
      kept_phase   <= PHASE_RESET;
      phase_trained <= 1'b0;
      phase_edges  <= 28'd0;
      warm_start   <= 1'b0;
      order        <= 1'b0;
      locked       <= 1'b0;
      timeouts     <= 6'd0;
      unreachable  <= 6'd0;
      scan_done    <= 1'b0;
      scan_valid   <= 1'b0;
      scan_index   <= 3'd0;
      lock_time    <= 16'd0;
      lock_phase   <= LOCK_WAIT;
      lock_wait    <= 8'd0;
      good_words   <= 2'd0;
    end else if (start) begin

      // Restart, keeping codes and order on a warm start
      state        <= SETTLE;
      state_cycles <= 13'd0;
      warm_start   <= warm;
      locked       <= 1'b0;
      timeouts     <= 6'd0;
      unreachable  <= 6'd0;
      scan_done    <= 1'b0;
      scan_valid   <= 1'b0;
      lock_time    <= 16'd0;
      if (!warm) begin
        kept          <= CODES_RESET;
        kept_phase    <= PHASE_RESET;
        phase_trained <= 1'b0;
        order         <= 1'b0;
      end
    end else begin

      // The host's code replaces the trained one, except while a scan moves it. It does so under code_override
      // too, so that the host can set the phase while training is paused.
      if (phase_override && state != SCAN) kept_phase <= phase_host;
      if (advance) begin
        state_cycles <= cycles_next;
        if (training && lock_time != 16'hFFFF) lock_time <= lock_time + 16'd1;

        case (state)
          SETTLE: begin
            if (settle_over) begin
              state_cycles <= 13'd0;
              if (warm_start) begin
                state      <= LOCK;
                lock_phase <= LOCK_WAIT;
                lock_wait  <= code_wait;
              end else begin
                state <= OFFSET;
              end
            end
          end

          OFFSET: begin
            if (trim_done) begin
              state_cycles <= 13'd0;
              kept         <= trim_codes;
              unreachable  <= trim_flags;
              if (trim_flags != 6'd0) begin
                state                    <= FAILED;
                timeouts[TIMEOUT_OFFSET] <= 1'b1;
              end else begin
                state <= PHASE;
              end
            end else if (train_over) begin
              state                    <= FAILED;
              kept                     <= codes;
              unreachable              <= trim_flags;
              timeouts[TIMEOUT_OFFSET] <= 1'b1;
            end
          end

          // The mid eyes' search, or the host's code under override
          PHASE: begin
            if (phase_override) begin
              state_cycles <= 13'd0;
              state        <= THRESH;
            end else if (search_done) begin
              state_cycles <= 13'd0;
              kept_phase   <= search_centre;
              state        <= THRESH;
            end else if (search_failed || train_over) begin
              state                   <= FAILED;
              kept_phase              <= search_code;
              timeouts[TIMEOUT_PHASE] <= 1'b1;
            end
          end

          THRESH: begin
            if (adapt_done) begin
              state_cycles <= 13'd0;
              kept         <= adapt_codes;
              state        <= CENTRE;
            end else if (train_over) begin
              state                    <= FAILED;
              kept                     <= codes;
              timeouts[TIMEOUT_THRESH] <= 1'b1;
            end
          end

          // All three eyes' search from the mid eyes' centre
          CENTRE: begin
            if (phase_override) begin
              state_cycles <= 13'd0;
              state        <= LOCK;
              lock_phase   <= LOCK_WAIT;
              lock_wait    <= code_wait;
            end else if (search_done) begin
              state_cycles      <= 13'd0;
              kept_phase        <= search_centre;
              phase_edges       <= {mid_high, mid_low, search_high, search_low};
              phase_trained     <= 1'b1;
              state             <= LOCK;
              lock_phase        <= LOCK_WAIT;
              lock_wait         <= code_wait;
            end else if (search_failed || train_over) begin
              state                    <= FAILED;
              kept_phase               <= search_code;
              timeouts[TIMEOUT_CENTRE] <= 1'b1;
            end
          end

          LOCK: begin
            if (lock_over) begin
              state                  <= FAILED;
              timeouts[TIMEOUT_LOCK] <= 1'b1;
            end else begin
              case (lock_phase)
                LOCK_WAIT: begin
                  if (lock_wait == 8'd0) lock_phase <= LOCK_SEED;
                  else lock_wait <= lock_wait - 8'd1;
                end
                LOCK_SEED: begin
                  lock_phase <= LOCK_FLUSH;
                  good_words <= 2'd0;
                end

                // Skip the checker's result of the word before the seed, still in its pipeline
                LOCK_FLUSH: lock_phase <= LOCK_CHECK;
                default: begin
                  if (checked) begin
                    if (errors != 5'd0) begin
                      order      <= !order;
                      lock_phase <= LOCK_SEED;
                    end else if (locking) begin
                      state        <= LOCKED;
                      state_cycles <= 13'd0;
                      locked       <= 1'b1;
                    end else begin
                      good_words <= good_words + 2'd1;
                    end
                  end
                end
              endcase
            end
          end

          LOCKED: begin
            if (scan_start && scan_slicer <= SCAN_PHASE) begin
              state        <= SCAN;
              state_cycles <= 13'd0;
              scan_index   <= scan_slicer;
              scan_done    <= 1'b0;
              scan_valid   <= 1'b0;
            end
          end

          SCAN: begin
            if (scan_finished) begin
              state        <= LOCKED;
              state_cycles <= 13'd0;
              scan_done    <= 1'b1;
              scan_valid   <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // Select the codes in use by state
  always_comb begin
    case (state)
      OFFSET:  codes = trim_codes;
      THRESH:  codes = adapt_codes;
      SCAN: begin
        codes = kept;
        for (int i = 0; i < 6; i++) begin
          if (scan_index == 3'(i)) codes[7*i+:7] = scan_code;
        end
      end
      default: codes = kept;
    endcase
    cal = state == SETTLE || state == OFFSET;

    case (state)
      PHASE, CENTRE: phase_next = search_code;
      SCAN:          phase_next = scan_phase && scan_stepping ? scan_step : kept_phase;
      default:       phase_next = kept_phase;
    endcase
    trained_phase = kept_phase;

    // Take the host's code straight from its register, so that a write moves the code from the next edge
    phase = phase_override && state != SCAN ? phase_host : phase_held;
  end

  // Register the training's code before the stepper, whose distance, step and decode of 64 selects take most of a
  // clk125 period at the slow corner. The hold of the code waits also counts the cycle that the code spends here.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase_held <= PHASE_RESET;
    else phase_held <= phase_next;
  end

endmodule
