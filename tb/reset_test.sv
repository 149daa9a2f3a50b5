`timescale 1ns / 1ps

module reset_test;

  logic       rst_n;
  logic       miso;
  logic       lock;
  logic       lor;
  logic [2:0] band;
  logic [2:0] icp;
  logic [2:0] s;
  logic       preset;
  logic       off;
  logic       arm;
  logic       clr;
  logic       en;
  logic       align;

  // every input but rst_n is left unknown, so only the asynchronous reset can set the outputs
  bogvco_logic dut (
      .\ref  (1'bx),
      .rst_n (rst_n),
      .div   (1'bx),
      .hold  (1'bx),
      .wide  (1'bx),
      .sclk  (1'bx),
      .csn   (1'bx),
      .mosi  (1'bx),
      .miso  (miso),
      .lock  (lock),
      .lor   (lor),
      .band  (band),
      .icp   (icp),
      .s     (s),
      .preset(preset),
      .off   (off),
      .arm   (arm),
      .clr   (clr),
      .en    (en),
      .align (align)
  );

  function automatic int unknown(input logic [15:0] bits, input int width);
    int total = 0;
    for (int index = 0; index < width; index++) if ($isunknown(bits[index])) total++;
    return total;
  endfunction

  initial begin
    int total;
    rst_n = 1'bx;
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100;
    total = unknown(16'(miso), 1) + unknown(16'(lock), 1) + unknown(16'(lor), 1)
          + unknown(16'(band), 3) + unknown(16'(icp), 3) + unknown(16'(s), 3)
          + unknown(16'(preset), 1) + unknown(16'(off), 1) + unknown(16'(arm), 1)
          + unknown(16'(clr), 1) + unknown(16'(en), 1) + unknown(16'(align), 1);
    $display("outputs miso %b lock %b lor %b band %b icp %b s %b preset %b off %b arm %b clr %b en %b align %b",
             miso, lock, lor, band, icp, s, preset, off, arm, clr, en, align);
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
