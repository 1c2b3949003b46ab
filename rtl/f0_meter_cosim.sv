// ngspice d_cosim wrapper for f0_meter
`timescale 1ns / 1ps

// One input and one output vector keep the port order fixed. d_cosim gives the
// first node listed in each instance bracket to the vector's MSB, so the
// instance lists [cmp rst_n clk] and [~hold sdo_valid sdo] in this order.
module f0_meter_cosim (
    input  wire [2:0] din,
    output wire [2:0] dout
);

    wire hold;

    f0_meter meter (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .sdo      (dout[0]),
        .sdo_valid(dout[1]),
        .hold     (hold)
    );

    // hold leaves inverted so that every bit is 0 in reset, the value d_cosim
    // starts its outputs at. Otherwise the reset value reaches ngspice late, at
    // its first time step, with an "impossible delay" warning.
    assign dout[2] = ~hold;

endmodule
