// Control and status registers
module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [ 4:0] reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    output logic        start,
    output logic        warm,
    output logic        prbs15,
    output logic        scan_start,
    output logic [ 2:0] scan_slicer,
    output logic        code_override,
    output logic        gen_enable,
    output logic        gen_prbs15,
    output logic [41:0] override_codes,
    output logic [ 7:0] code_wait,
    output logic [ 7:0] settle_cycles,
    output logic [ 7:0] train_limit,
    output logic [ 7:0] lock_limit,
    output logic        error_clear,
    input  logic [ 3:0] state,
    input  logic        locked,
    input  logic [ 5:0] timeouts,
    input  logic [ 5:0] unreachable,
    input  logic        order,
    input  logic        scan_done,
    input  logic [15:0] lock_time,
    input  logic [15:0] error_count,
    input  logic [ 6:0] scan_low,
    input  logic [ 6:0] scan_high,
    input  logic        scan_valid,
    input  logic [41:0] codes_in_use,
    output logic [ 6:0] phase_host,
    output logic        phase_override,
    input  logic [ 6:0] phase_in_use,
    input  logic [ 6:0] trained_phase,
    input  logic        phase_trained,
    input  logic [27:0] phase_edges
);

  localparam logic [4:0] ADDR_CTRL = 5'h00;
  localparam logic [4:0] ADDR_STATUS = 5'h01;
  localparam logic [4:0] ADDR_LOCKTIME = 5'h02;
  localparam logic [4:0] ADDR_ERRCNT = 5'h03;
  localparam logic [4:0] ADDR_SCAN = 5'h04;
  localparam logic [4:0] ADDR_CODE0 = 5'h05;
  localparam logic [4:0] ADDR_TIMEOUT = 5'h0B;
  localparam logic [4:0] ADDR_PHASE = 5'h0C;
  localparam logic [4:0] ADDR_EDGES = 5'h0D;

  localparam logic [3:0] STATE_IDLE = 4'd15;
  localparam logic [31:0] TIMEOUT_RESET = {8'd32, 8'd80, 8'd64, 8'd8};

  logic [31:0] timeout;
  logic [31:0] read_value;
  logic        ctrl_write;

  assign ctrl_write  = reg_we && reg_addr == ADDR_CTRL;
  assign error_clear = reg_we && reg_addr == ADDR_ERRCNT;

  assign code_wait     = timeout[7:0];
  assign settle_cycles = timeout[15:8];
  assign train_limit   = timeout[23:16];
  assign lock_limit    = timeout[31:24];

  // Store writes, with start and scan_start clearing themselves
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b0;
      warm           <= 1'b0;
      prbs15         <= 1'b0;
      scan_start     <= 1'b0;
      scan_slicer    <= 3'd0;
      code_override  <= 1'b0;
      gen_enable     <= 1'b0;
      gen_prbs15     <= 1'b0;
      override_codes <= {6{7'd64}};
      timeout        <= TIMEOUT_RESET;
      phase_host     <= 7'd0;
      phase_override <= 1'b0;
    end else begin
      start      <= ctrl_write && reg_wdata[0];
      scan_start <= ctrl_write && reg_wdata[3];
      if (ctrl_write) begin
        warm          <= reg_wdata[1];
        prbs15        <= reg_wdata[2];
        scan_slicer   <= reg_wdata[6:4];
        code_override <= reg_wdata[7];
        gen_enable    <= reg_wdata[8];
        gen_prbs15    <= reg_wdata[9];
      end
      for (int i = 0; i < 6; i++) begin
        if (reg_we && reg_addr == ADDR_CODE0 + 5'(i)) override_codes[7*i+:7] <= reg_wdata[6:0];
      end
      if (reg_we && reg_addr == ADDR_TIMEOUT) timeout <= reg_wdata;
      if (reg_we && reg_addr == ADDR_PHASE) begin
        phase_host     <= reg_wdata[6:0];
        phase_override <= reg_wdata[7];
      end
    end
  end

  // Select the addressed register
  always_comb begin
    read_value = 32'd0;
    case (reg_addr)
      ADDR_CTRL: begin
        read_value[7:0] = {code_override, scan_slicer, scan_start, prbs15, warm, start};
        read_value[9:8] = {gen_prbs15, gen_enable};
      end
      ADDR_STATUS: begin
        read_value[3:0]   = code_override ? STATE_IDLE : state;
        read_value[4]     = locked;
        read_value[10:5]  = timeouts;
        read_value[16:11] = unreachable;
        read_value[17]    = order;
        read_value[18]    = scan_done;
      end
      ADDR_LOCKTIME: read_value[15:0] = lock_time;
      ADDR_ERRCNT: read_value[15:0] = error_count;
      ADDR_SCAN: begin
        read_value[6:0]  = scan_low;
        read_value[14:8] = scan_high;
        read_value[16]   = scan_valid;
      end
      5'h05, 5'h06, 5'h07, 5'h08, 5'h09, 5'h0A: begin
        for (int i = 0; i < 6; i++) begin
          if (reg_addr == ADDR_CODE0 + 5'(i)) read_value[6:0] = codes_in_use[7*i+:7];
        end
      end
      ADDR_TIMEOUT: read_value = timeout;
      ADDR_PHASE: begin
        read_value[6:0]   = phase_host;
        read_value[7]     = phase_override;
        read_value[14:8]  = phase_in_use;
        read_value[22:16] = trained_phase;
        read_value[24]    = phase_trained;
      end
      ADDR_EDGES: begin
        read_value[6:0]   = phase_edges[6:0];
        read_value[14:8]  = phase_edges[13:7];
        read_value[22:16] = phase_edges[20:14];
        read_value[30:24] = phase_edges[27:21];
      end
      default: ;
    endcase
  end

  // Register the read, so that no path runs from reg_addr through the chip to reg_rdata within one period
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= 32'd0;
    else reg_rdata <= read_value;
  end

endmodule
