`include "constants.vams"
`include "disciplines.vams"

module oscillator(vctrl, band0, band1, band2, tap_p, tap_n);
    input vctrl, band0, band1, band2;
    output tap_p, tap_n;
    electrical vctrl, band0, band1, band2, tap_p, tap_n;

    // converter per band: C = (1 - tanh(kb_0 + kb_1 u + ... + kb_5 u^5)) / 2, u = vctrl - vmid
    parameter real vmid = 1.5;
    parameter real k0_0 = 0.0; parameter real k0_1 = 4.0; parameter real k0_2 = 0.0; parameter real k0_3 = 0.0; parameter real k0_4 = 0.0; parameter real k0_5 = 0.0;
    parameter real k1_0 = 0.0; parameter real k1_1 = 4.0; parameter real k1_2 = 0.0; parameter real k1_3 = 0.0; parameter real k1_4 = 0.0; parameter real k1_5 = 0.0;
    parameter real k2_0 = 0.0; parameter real k2_1 = 4.0; parameter real k2_2 = 0.0; parameter real k2_3 = 0.0; parameter real k2_4 = 0.0; parameter real k2_5 = 0.0;
    parameter real k3_0 = 0.0; parameter real k3_1 = 4.0; parameter real k3_2 = 0.0; parameter real k3_3 = 0.0; parameter real k3_4 = 0.0; parameter real k3_5 = 0.0;
    parameter real k4_0 = 0.0; parameter real k4_1 = 4.0; parameter real k4_2 = 0.0; parameter real k4_3 = 0.0; parameter real k4_4 = 0.0; parameter real k4_5 = 0.0;
    parameter real k5_0 = 0.0; parameter real k5_1 = 4.0; parameter real k5_2 = 0.0; parameter real k5_3 = 0.0; parameter real k5_4 = 0.0; parameter real k5_5 = 0.0;
    parameter real k6_0 = 0.0; parameter real k6_1 = 4.0; parameter real k6_2 = 0.0; parameter real k6_3 = 0.0; parameter real k6_4 = 0.0; parameter real k6_5 = 0.0;
    parameter real k7_0 = 0.0; parameter real k7_1 = 4.0; parameter real k7_2 = 0.0; parameter real k7_3 = 0.0; parameter real k7_4 = 0.0; parameter real k7_5 = 0.0;

    // delay per band
    parameter real td0 = 73.33e-12 from (0:inf);
    parameter real td1 = 61.83e-12 from (0:inf);
    parameter real td2 = 53.50e-12 from (0:inf);
    parameter real td3 = 46.80e-12 from (0:inf);
    parameter real td4 = 41.86e-12 from (0:inf);
    parameter real td5 = 37.51e-12 from (0:inf);
    parameter real td6 = 34.00e-12 from (0:inf);
    parameter real td7 = 31.04e-12 from (0:inf);

    // deviation from the law per band: d0 + d1 w + ... + d6 w^6, w = C - 0.5
    parameter real d0_0 = 0.0; parameter real d0_1 = 0.0; parameter real d0_2 = 0.0; parameter real d0_3 = 0.0; parameter real d0_4 = 0.0; parameter real d0_5 = 0.0; parameter real d0_6 = 0.0;
    parameter real d1_0 = 0.0; parameter real d1_1 = 0.0; parameter real d1_2 = 0.0; parameter real d1_3 = 0.0; parameter real d1_4 = 0.0; parameter real d1_5 = 0.0; parameter real d1_6 = 0.0;
    parameter real d2_0 = 0.0; parameter real d2_1 = 0.0; parameter real d2_2 = 0.0; parameter real d2_3 = 0.0; parameter real d2_4 = 0.0; parameter real d2_5 = 0.0; parameter real d2_6 = 0.0;
    parameter real d3_0 = 0.0; parameter real d3_1 = 0.0; parameter real d3_2 = 0.0; parameter real d3_3 = 0.0; parameter real d3_4 = 0.0; parameter real d3_5 = 0.0; parameter real d3_6 = 0.0;
    parameter real d4_0 = 0.0; parameter real d4_1 = 0.0; parameter real d4_2 = 0.0; parameter real d4_3 = 0.0; parameter real d4_4 = 0.0; parameter real d4_5 = 0.0; parameter real d4_6 = 0.0;
    parameter real d5_0 = 0.0; parameter real d5_1 = 0.0; parameter real d5_2 = 0.0; parameter real d5_3 = 0.0; parameter real d5_4 = 0.0; parameter real d5_5 = 0.0; parameter real d5_6 = 0.0;
    parameter real d6_0 = 0.0; parameter real d6_1 = 0.0; parameter real d6_2 = 0.0; parameter real d6_3 = 0.0; parameter real d6_4 = 0.0; parameter real d6_5 = 0.0; parameter real d6_6 = 0.0;
    parameter real d7_0 = 0.0; parameter real d7_1 = 0.0; parameter real d7_2 = 0.0; parameter real d7_3 = 0.0; parameter real d7_4 = 0.0; parameter real d7_5 = 0.0; parameter real d7_6 = 0.0;

    // band inputs and output levels
    parameter real vthreshold = 0.6;
    parameter real vsharp = 0.02 from (0:inf);
    parameter real vcm = 2.35;
    parameter real swing = 0.3 from (0:inf);
    parameter real steepness = 1.0 from (0:inf);

    real u, x, c, b0, b1, b2, w0, w1, w2, w3, w4, w5, w6, w7, td, dev, f, phase, shape;

    analog begin
        u = V(vctrl) - vmid;

        b0 = 0.5 * (1.0 + tanh((V(band0) - vthreshold) / vsharp));
        b1 = 0.5 * (1.0 + tanh((V(band1) - vthreshold) / vsharp));
        b2 = 0.5 * (1.0 + tanh((V(band2) - vthreshold) / vsharp));
        w0 = (1 - b2) * (1 - b1) * (1 - b0);
        w1 = (1 - b2) * (1 - b1) * b0;
        w2 = (1 - b2) * b1 * (1 - b0);
        w3 = (1 - b2) * b1 * b0;
        w4 = b2 * (1 - b1) * (1 - b0);
        w5 = b2 * (1 - b1) * b0;
        w6 = b2 * b1 * (1 - b0);
        w7 = b2 * b1 * b0;
        x = w0 * (k0_0 + u * (k0_1 + u * (k0_2 + u * (k0_3 + u * (k0_4 + u * k0_5)))))
          + w1 * (k1_0 + u * (k1_1 + u * (k1_2 + u * (k1_3 + u * (k1_4 + u * k1_5)))))
          + w2 * (k2_0 + u * (k2_1 + u * (k2_2 + u * (k2_3 + u * (k2_4 + u * k2_5)))))
          + w3 * (k3_0 + u * (k3_1 + u * (k3_2 + u * (k3_3 + u * (k3_4 + u * k3_5)))))
          + w4 * (k4_0 + u * (k4_1 + u * (k4_2 + u * (k4_3 + u * (k4_4 + u * k4_5)))))
          + w5 * (k5_0 + u * (k5_1 + u * (k5_2 + u * (k5_3 + u * (k5_4 + u * k5_5)))))
          + w6 * (k6_0 + u * (k6_1 + u * (k6_2 + u * (k6_3 + u * (k6_4 + u * k6_5)))))
          + w7 * (k7_0 + u * (k7_1 + u * (k7_2 + u * (k7_3 + u * (k7_4 + u * k7_5)))));
        c = 0.5 * (1.0 - tanh(x));
        td = w0 * td0 + w1 * td1 + w2 * td2 + w3 * td3 + w4 * td4 + w5 * td5 + w6 * td6 + w7 * td7;

        x = c - 0.5;
        dev = w0 * (d0_0 + x * (d0_1 + x * (d0_2 + x * (d0_3 + x * (d0_4 + x * (d0_5 + x * d0_6))))))
            + w1 * (d1_0 + x * (d1_1 + x * (d1_2 + x * (d1_3 + x * (d1_4 + x * (d1_5 + x * d1_6))))))
            + w2 * (d2_0 + x * (d2_1 + x * (d2_2 + x * (d2_3 + x * (d2_4 + x * (d2_5 + x * d2_6))))))
            + w3 * (d3_0 + x * (d3_1 + x * (d3_2 + x * (d3_3 + x * (d3_4 + x * (d3_5 + x * d3_6))))))
            + w4 * (d4_0 + x * (d4_1 + x * (d4_2 + x * (d4_3 + x * (d4_4 + x * (d4_5 + x * d4_6))))))
            + w5 * (d5_0 + x * (d5_1 + x * (d5_2 + x * (d5_3 + x * (d5_4 + x * (d5_5 + x * d5_6))))))
            + w6 * (d6_0 + x * (d6_1 + x * (d6_2 + x * (d6_3 + x * (d6_4 + x * (d6_5 + x * d6_6))))))
            + w7 * (d7_0 + x * (d7_1 + x * (d7_2 + x * (d7_3 + x * (d7_4 + x * (d7_5 + x * d7_6))))));

        f = (1.0 + dev) / ((6.0 + 4.0 * c) * td);
        phase = idt(f, 0.0);

        // a mild tanh of a sine, so that its crossings interpolate well between coarse time
        // points; the phase starts a quarter cycle back so the tap begins at its low level
        shape = tanh(steepness * sin(`M_TWO_PI * (phase - 0.25))) / tanh(steepness);
        V(tap_p) <+ vcm + 0.5 * swing * shape;
        V(tap_n) <+ vcm - 0.5 * swing * shape;
    end
endmodule
