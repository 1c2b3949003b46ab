// Hysteretic comparator of vout about vcm, low while disabled

module comparator (
    input  real  v,
    input  logic enable,
    input  real  threshold,
    output logic out
);

    initial out = 1'b0;

    // The comparator takes the sign of v as it powers up and keeps it until v
    // passes the opposite threshold.
    always @(posedge enable)
        out = v > 0.0;

    always @(v or enable)
        if (!enable) out = 1'b0;
        else if (v > threshold) out = 1'b1;
        else if (v < -threshold) out = 1'b0;

endmodule
