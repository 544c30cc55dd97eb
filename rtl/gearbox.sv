// 16 to 32 bit gearbox
module gearbox (
    input  logic        rx_clk,
    input  logic        rx_rst_n,
    input  logic        clk125,
    input  logic        rst_n,
    input  logic        clk125_high,
    input  logic [15:0] rx_data,
    input  logic        order,
    output logic [31:0] raw_word,
    output logic [31:0] stream_word
);

  logic [15:0] captured;
  logic [15:0] first_half;
  logic [31:0] rx_word;

  // Capture half a period after the demux changes rx_data
  always_ff @(negedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) captured <= 16'd0;
    else captured <= rx_data;
  end

  // Pair the rx_data words, updating where clk125 falls
  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      first_half <= 16'd0;
      rx_word    <= 32'd0;
    end else if (!clk125_high) begin
      first_half <= captured;
    end else begin
      rx_word <= {captured, first_half};
    end
  end

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) raw_word <= 32'd0;
    else raw_word <= rx_word;
  end

  // Swap each symbol pair when the odd half is first
  always_comb begin
    for (int j = 0; j < 8; j++) begin
      stream_word[4*j+:4] = order ? {raw_word[4*j+:2], raw_word[4*j+2+:2]} : raw_word[4*j+:4];
    end
  end

endmodule
