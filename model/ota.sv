// Tanh-limited transconductor with output conductance, current into its output node

module ota (
    input  real vp,
    input  real vn,
    input  real vo,
    input  real ib,
    input  real vl,
    input  real go,
    output real i
);

    assign i = ib * $tanh((vp - vn) / vl) - go * vo;

endmodule
