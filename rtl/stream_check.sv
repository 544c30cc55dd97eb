// One-bit PRBS stream check
module stream_check (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    input  logic       prbs15,
    input  logic [7:0] bits,
    output logic       error
);

  // Every fourth bit of PRBS7 or PRBS15 follows the pattern's own recurrence, so each bit is checked against the
  // stream's earlier bits and no seed is needed. A run of 7 zeros (15 for PRBS15) also counts as an error, because
  // a stream stuck at zero satisfies the recurrence.
  localparam int HISTORY = 15;

  logic [HISTORY-1:0] history;
  logic [        4:0] seen;

  logic [HISTORY+7:0] stream;
  logic [        7:0] wrong;
  logic [        4:0] earlier;
  logic               recurrence;
  logic               zeros;

  always_comb begin
    stream = {bits, history};
    for (int i = 0; i < 8; i++) begin
      earlier = seen + 5'(i);
      if (prbs15) begin
        recurrence = stream[HISTORY+i] ^ stream[HISTORY+i-14] ^ stream[HISTORY+i-15];
        zeros      = stream[HISTORY+i-:15] == 15'd0;
        wrong[i]   = (earlier >= 5'd15 && recurrence) || (earlier >= 5'd14 && zeros);
      end else begin
        recurrence = stream[HISTORY+i] ^ stream[HISTORY+i-6] ^ stream[HISTORY+i-7];
        zeros      = stream[HISTORY+i-:7] == 7'd0;
        wrong[i]   = (earlier >= 5'd7 && recurrence) || (earlier >= 5'd6 && zeros);
      end
    end
  end

  // Keep the window's last bits, newest in the top bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      seen    <= 5'd0;
      error   <= 1'b0;
    end else if (clear) begin
      seen  <= 5'd0;
      error <= 1'b0;
    end else if (enable) begin
      history <= stream[HISTORY+7-:HISTORY];
      seen    <= (seen >= 5'd7) ? 5'd15 : seen + 5'd8;
      if (wrong != 8'd0) error <= 1'b1;
    end
  end

endmodule
