// giera receiver logic
module giera_logic (
    input  logic        rx_clk,
    input  logic [15:0] rx_data,
    input  logic        rst_n,
    input  logic [ 4:0] reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    output logic        clk125,
    output logic [31:0] word,
    output logic        word_valid,
    output logic [41:0] dac_code,
    output logic        cal,
    output logic [31:0] gen_word,
    output logic [63:0] pi_sel
);

  logic        rx_rst_n;
  logic        core_rst_n;
  logic        clk125_q;
  logic        clk125_phase;

  logic [31:0] raw_word;
  logic [31:0] stream_word;

  logic        start;
  logic        warm;
  logic        prbs15;
  logic        scan_start;
  logic [ 2:0] scan_slicer;
  logic        code_override;
  logic        gen_enable;
  logic        gen_prbs15;
  logic [41:0] override_codes;
  logic [ 7:0] code_wait;
  logic [ 7:0] settle_cycles;
  logic [ 7:0] train_limit;
  logic [ 7:0] lock_limit;
  logic        error_clear;
  logic [ 6:0] phase_host;
  logic        phase_override;
  logic [ 6:0] phase_target;
  logic [ 6:0] phase_in_use;
  logic [ 6:0] trained_phase;
  logic        phase_trained;
  logic [27:0] phase_edges;

  logic [41:0] codes;
  logic        train_cal;
  logic        seed;
  logic        monitor;
  logic        locking;
  logic        order;
  logic [ 3:0] state;
  logic        locked;
  logic [ 5:0] timeouts;
  logic [ 5:0] unreachable;
  logic        scan_done;
  logic        scan_valid;
  logic [ 6:0] scan_low;
  logic [ 6:0] scan_high;
  logic [15:0] lock_time;

  logic        checked;
  logic [ 4:0] errors;
  logic [15:0] error_count;

  // Release the rx_clk side first so that the divider starts cleanly
  reset_sync rx_reset (
      .clk      (rx_clk),
      .rst_n_in (rst_n),
      .rst_n_out(rx_rst_n)
  );

  // Divide rx_clk by two. The gearbox reads the phase from a twin register, so that the divider drives the clock
  // buffer alone and the flow never has to buffer a clock source net.
  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      clk125_q     <= 1'b0;
      clk125_phase <= 1'b0;
    end else begin
      clk125_q     <= !clk125_q;
      clk125_phase <= !clk125_phase;
    end
  end

  clock_buffer clk125_buffer (
      .clk_in (clk125_q),
      .clk_out(clk125)
  );

  reset_sync core_reset (
      .clk      (clk125),
      .rst_n_in (rst_n),
      .rst_n_out(core_rst_n)
  );

  gearbox words (
      .rx_clk     (rx_clk),
      .rx_rst_n   (rx_rst_n),
      .clk125     (clk125),
      .rst_n      (core_rst_n),
      .clk125_high(clk125_phase),
      .rx_data    (rx_data),
      .order      (order),
      .raw_word   (raw_word),
      .stream_word(stream_word)
  );

  registers control (
      .clk           (clk125),
      .rst_n         (core_rst_n),
      .reg_addr      (reg_addr),
      .reg_wdata     (reg_wdata),
      .reg_we        (reg_we),
      .reg_rdata     (reg_rdata),
      .start         (start),
      .warm          (warm),
      .prbs15        (prbs15),
      .scan_start    (scan_start),
      .scan_slicer   (scan_slicer),
      .code_override (code_override),
      .gen_enable    (gen_enable),
      .gen_prbs15    (gen_prbs15),
      .override_codes(override_codes),
      .code_wait     (code_wait),
      .settle_cycles (settle_cycles),
      .train_limit   (train_limit),
      .lock_limit    (lock_limit),
      .error_clear   (error_clear),
      .state         (state),
      .locked        (locked),
      .timeouts      (timeouts),
      .unreachable   (unreachable),
      .order         (order),
      .scan_done     (scan_done),
      .lock_time     (lock_time),
      .error_count   (error_count),
      .scan_low      (scan_low),
      .scan_high     (scan_high),
      .scan_valid    (scan_valid),
      .codes_in_use  (dac_code),
      .phase_host    (phase_host),
      .phase_override(phase_override),
      .phase_in_use  (phase_in_use),
      .trained_phase (trained_phase),
      .phase_trained (phase_trained),
      .phase_edges   (phase_edges)
  );

  sequencer trainer (
      .clk          (clk125),
      .rst_n        (core_rst_n),
      .advance      (!code_override),
      .start        (start),
      .warm         (warm),
      .scan_start   (scan_start),
      .scan_slicer  (scan_slicer),
      .code_wait    (code_wait),
      .settle_cycles(settle_cycles),
      .train_limit  (train_limit),
      .lock_limit   (lock_limit),
      .prbs15       (prbs15),
      .phase_override(phase_override),
      .phase_host   (phase_host),
      .phase_in_use (phase_in_use),
      .samples      (raw_word),
      .checked      (checked),
      .errors       (errors),
      .codes        (codes),
      .phase        (phase_target),
      .trained_phase(trained_phase),
      .phase_trained(phase_trained),
      .phase_edges  (phase_edges),
      .cal          (train_cal),
      .seed         (seed),
      .monitor      (monitor),
      .locking      (locking),
      .order        (order),
      .state        (state),
      .locked       (locked),
      .timeouts     (timeouts),
      .unreachable  (unreachable),
      .scan_done    (scan_done),
      .scan_valid   (scan_valid),
      .scan_low     (scan_low),
      .scan_high    (scan_high),
      .lock_time    (lock_time)
  );

  prbs_checker pattern_check (
      .clk        (clk125),
      .rst_n      (core_rst_n),
      .word       (stream_word),
      .prbs15     (prbs15),
      .seed       (seed),
      .monitor    (monitor),
      .count_clear(error_clear || start || locking),
      .checked    (checked),
      .errors     (errors),
      .error_count(error_count)
  );

  prbs_gen pattern_source (
      .clk   (clk125),
      .rst_n (core_rst_n),
      .enable(gen_enable),
      .prbs15(gen_prbs15),
      .word  (gen_word)
  );

  // Step the interpolator towards the sequencer's code, one code a cycle
  phase_stepper phase_step (
      .clk   (clk125),
      .rst_n (core_rst_n),
      .target(phase_target),
      .code  (phase_in_use),
      .pi_sel(pi_sel)
  );

  // Register every output towards the lane and the host
  always_ff @(posedge clk125 or negedge core_rst_n) begin
    if (!core_rst_n) begin
      word       <= 32'd0;
      word_valid <= 1'b0;
      dac_code   <= {6{7'd64}};
      cal        <= 1'b1;
    end else begin
      word       <= stream_word;
      word_valid <= locked;
      dac_code   <= code_override ? override_codes : codes;
      cal        <= train_cal;
    end
  end

endmodule
