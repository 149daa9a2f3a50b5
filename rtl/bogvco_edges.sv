module bogvco_edges (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       ref_fall_rst_n,
    input  logic       div,
    input  logic       div_rst_n,
    output logic [7:0] count
);

  logic [7:0] binary;
  logic [7:0] next;
  logic [7:0] gray;
  logic [7:0] meta;
  logic [7:0] gray_fall;
  logic [7:0] gray_rise;

  // gray count of divided edges
  assign next = binary + 8'd1;

  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= next;
      gray   <= next ^ (next >> 1);
    end

  // the falling reference edge samples 4 ns away from a divided edge in lock, where a rising
  // edge would read n or n + 1 at random
  always_ff @(negedge ref_clk or negedge ref_fall_rst_n)
    if (!ref_fall_rst_n) begin
      meta      <= '0;
      gray_fall <= '0;
    end else begin
      meta      <= gray;
      gray_fall <= meta;
    end

  function automatic logic [7:0] to_binary(input logic [7:0] code);
    logic [7:0] value;
    value[7] = code[7];
    for (int index = 6; index >= 0; index--) value[index] = value[index+1] ^ code[index];
    return value;
  endfunction

  // registered on the rising edge before and after the conversion, so no logic has half a
  // cycle and every reader sees the same count
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_rise <= '0;
      count     <= '0;
    end else begin
      gray_rise <= gray_fall;
      count     <= to_binary(gray_rise);
    end

endmodule
