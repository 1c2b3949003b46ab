// Rail switch and isolation of the meter

module meter_power (
    input  logic test,
    input  logic clk,
    input  logic cmp,
    input  logic sdo_m,
    input  logic valid_m,
    input  logic hold_m,
    input  real  reset_delay,
    output logic clk_m,
    output logic cmp_m,
    output logic rst_n,
    output logic sdo,
    output logic sdo_valid,
    output logic hold
);

    // The meter's flops are unknown while its rail is off, and rst_n leaves x
    // as test rises so that the meter sees the edge of its asynchronous reset.
    // The outputs open 1 ns later, once the reset has cleared them.
    logic powered;

    initial begin
        rst_n = 1'bx;
        powered = 1'b0;
    end

    always @(posedge test) begin : release_reset
        rst_n = 1'b0;
        #1 powered = 1'b1;
        #(reset_delay * 1e9 - 1);
        rst_n = 1'b1;
    end

    always @(negedge test) begin
        disable release_reset;
        powered = 1'b0;
        rst_n = 1'bx;
    end

    // isolation while the rail is off
    assign clk_m = clk & test;
    assign cmp_m = cmp & test;
    assign sdo = sdo_m & powered;
    assign sdo_valid = valid_m & powered;
    assign hold = hold_m & powered;

endmodule
