// Hysteretic comparator of vout about vcm, low while disabled

module comparator (
    input  real  v,
    input  logic enable,
    input  real  threshold,
    output logic out
);

    initial out = 1'b0;

    // The comparator starts low when it is let go.
    always @(posedge enable)
        out = 1'b0;

    always @(v or enable)
        if (!enable) out = 1'b0;
        else if (v > threshold) out = 1'b1;
        else if (v < -threshold) out = 1'b0;

endmodule
