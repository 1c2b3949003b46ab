// Test-mode frequency meter for the oscillating biquad. After the reset release
// it keeps hold high for 16 clock cycles, ignores the first rising edge of the
// comparator, then counts clk cycles over two periods between rising edges and
// over two periods between falling edges. The rounded mean of the two counts is
// shifted out MSB first on sdo, and a watchdog shifts out 1023 instead when no
// code has been loaded 560 cycles after the reset release.

module f0_meter (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    output logic sdo,
    output logic sdo_valid,
    output logic hold
);

    localparam int CODE_BITS = 10;
    localparam int HOLD_CYCLES = 16;
    localparam int WATCHDOG_CYCLES = 560;

    localparam logic [CODE_BITS-1:0] CODE_MAX = '1;

    // Every flop is cleared directly by rst_n. Only its release is synchronised,
    // and all other flops hold their reset value until released rises, so the
    // asynchronous release of rst_n never meets a changing D input.

    // reset release
    logic [1:0] reset_sync;
    logic released;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign released = reset_sync[1];

    // comparator synchroniser and edge detection
    logic [1:0] cmp_sync;
    logic cmp_previous;
    logic cmp_rise;
    logic cmp_fall;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cmp_sync <= '0;
            cmp_previous <= 1'b0;
        end else begin
            cmp_sync <= {cmp_sync[0], cmp};
            cmp_previous <= cmp_sync[1];
        end

    assign cmp_rise = cmp_sync[1] & ~cmp_previous;
    assign cmp_fall = ~cmp_sync[1] & cmp_previous;

    // hold
    logic [3:0] hold_count;
    logic hold_done;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hold_count <= '0;
            hold_done <= 1'b0;
        end else if (released && !hold_done) begin
            if (hold_count == 4'(HOLD_CYCLES - 1)) hold_done <= 1'b1;
            else hold_count <= hold_count + 4'd1;
        end

    assign hold = ~hold_done;

    // rising-edge window
    logic first_rise_seen;
    logic rise_open;
    logic rise_period_done;
    logic [CODE_BITS-1:0] rise_count;
    logic [CODE_BITS-1:0] rise_total;
    logic rise_closed;
    logic rise_edge;
    logic code_ready;

    assign rise_edge = hold_done && cmp_rise;

    // The closing edge of one window opens the next, so windows follow at once.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first_rise_seen <= 1'b0;
            rise_open <= 1'b0;
            rise_period_done <= 1'b0;
            rise_count <= '0;
        end else if (rise_edge && !first_rise_seen) begin
            first_rise_seen <= 1'b1;
        end else if (rise_edge && (!rise_open || rise_period_done)) begin
            rise_open <= 1'b1;
            rise_period_done <= 1'b0;
            rise_count <= CODE_BITS'(1);
        end else if (rise_open) begin
            if (rise_edge) rise_period_done <= 1'b1;
            if (rise_count != CODE_MAX) rise_count <= rise_count + 1'b1;
        end

    // falling-edge window
    logic fall_open;
    logic fall_period_done;
    logic [CODE_BITS-1:0] fall_count;
    logic fall_edge;

    // The falling window opens on the first falling edge after the rising window
    // opened. Edges of one synchronised signal alternate, so it always closes
    // after the rising window of the same pair.
    assign fall_edge = rise_open && cmp_fall;
    assign code_ready = fall_edge && fall_open && fall_period_done && rise_closed;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fall_open <= 1'b0;
            fall_period_done <= 1'b0;
            fall_count <= '0;
        end else if (fall_edge && (!fall_open || fall_period_done)) begin
            fall_open <= 1'b1;
            fall_period_done <= 1'b0;
            fall_count <= CODE_BITS'(1);
        end else if (fall_open) begin
            if (fall_edge) fall_period_done <= 1'b1;
            if (fall_count != CODE_MAX) fall_count <= fall_count + 1'b1;
        end

    // rising count capture
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rise_total <= '0;
            rise_closed <= 1'b0;
        end else if (rise_edge && rise_open && rise_period_done) begin
            rise_total <= rise_count;
            rise_closed <= 1'b1;
        end else if (code_ready) begin
            rise_closed <= 1'b0;
        end

    // code
    // Both counts saturate at 1023, so the rounded mean cannot exceed 1023.
    logic [CODE_BITS-1:0] code;

    assign code = CODE_BITS'(({1'b0, rise_total} + {1'b0, fall_count} + 1'b1) >> 1);

    // watchdog
    logic [CODE_BITS-1:0] watchdog_count;
    logic code_loaded;
    logic watchdog_expired;

    assign watchdog_expired = released && !code_loaded
                              && watchdog_count == CODE_BITS'(WATCHDOG_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) watchdog_count <= '0;
        else if (released && !code_loaded && !watchdog_expired)
            watchdog_count <= watchdog_count + 1'b1;

    // shift out
    // A window that closes while a frame is going out sends no code, so that
    // every frame stays 10 cycles long. This happens only when the first
    // window closes within 10 cycles of the watchdog load.
    logic [CODE_BITS-1:0] shift_register;
    logic [3:0] shift_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_loaded <= 1'b0;
            shift_register <= '0;
            shift_count <= '0;
            sdo_valid <= 1'b0;
        end else if ((code_ready || watchdog_expired) && !sdo_valid) begin
            code_loaded <= 1'b1;
            shift_register <= code_ready ? code : CODE_MAX;
            shift_count <= 4'(CODE_BITS - 1);
            sdo_valid <= 1'b1;
        end else if (sdo_valid) begin
            shift_register <= {shift_register[CODE_BITS-2:0], 1'b0};
            if (shift_count == '0) sdo_valid <= 1'b0;
            else shift_count <= shift_count - 4'd1;
        end

    // Ten shifts leave zeros behind, so sdo is low outside a frame.
    assign sdo = shift_register[CODE_BITS-1];

endmodule
