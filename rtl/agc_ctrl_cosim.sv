// ngspice d_cosim wrapper for agc_ctrl
`timescale 1ns / 1ps

// One input and one output vector keep the port order fixed. d_cosim gives the
// first node listed in each instance bracket to the vector's MSB, so the
// instance lists [done lo hi a2 a1 a0 rst_n tick] and
// [ready restart clear g2 g1 g0] in this order. Every output is a flop cleared
// by rst_n, so all of them start at 0 like d_cosim's own outputs.
module agc_ctrl_cosim (
    input  wire [7:0] din,
    output wire [5:0] dout
);

    agc_ctrl controller (
        .tick   (din[0]),
        .rst_n  (din[1]),
        .a      (din[4:2]),
        .hi     (din[5]),
        .lo     (din[6]),
        .done   (din[7]),
        .g      (dout[2:0]),
        .clear  (dout[3]),
        .restart(dout[4]),
        .ready  (dout[5])
    );

endmodule
