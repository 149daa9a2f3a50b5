// d_cosim sees one input vector and one output vector, because vlnggen reorders ports; the
// first node of each bracketed list in the deck is the top bit
module logic_cosim (
    input  logic [7:0]  in,
    output logic [17:0] out
);

    bogvco_logic core (
        .\ref   (in[7]),
        .rst_n  (in[6]),
        .div    (in[5]),
        .hold   (in[4]),
        .wide   (in[3]),
        .sclk   (in[2]),
        .csn    (in[1]),
        .mosi   (in[0]),
        .miso   (out[17]),
        .lock   (out[16]),
        .lor    (out[15]),
        .band   (out[14:12]),
        .icp    (out[11:9]),
        .s      (out[8:6]),
        .preset (out[5]),
        .off    (out[4]),
        .arm    (out[3]),
        .clr    (out[2]),
        .en     (out[1]),
        .align  (out[0])
    );

endmodule
