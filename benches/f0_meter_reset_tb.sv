// Reset test of f0_meter: unknown outputs on any clock cycle after reset
`timescale 1ns / 1ps

module f0_meter_reset_tb;

    localparam real CLK_PERIOD = 10000.0;

    logic clk = 1'b0;
    logic rst_n;
    logic cmp;
    logic sdo, sdo_valid, hold;

    f0_meter dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .sdo(sdo), .sdo_valid(sdo_valid), .hold(hold)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // unknown outputs
    // Every cycle after the first assertion of reset is checked twice, just
    // after the rising edge and at the falling edge, and counted once.
    int unknowns = 0;
    int cycles = 0;
    bit checking = 1'b0;
    bit unknown_seen;

    // Icarus 13 reads $isunknown of a concatenation as 1, so the outputs form a vector.
    logic [2:0] outputs;

    assign outputs = {sdo, sdo_valid, hold};

    always @(posedge clk) if (checking) begin
        cycles++;
        #1;
        unknown_seen = $isunknown(outputs);
        @(negedge clk);
        if ($isunknown(outputs)) unknown_seen = 1'b1;
        if (unknown_seen) begin
            unknowns++;
            $display("unknown output at %.1f us: sdo %b sdo_valid %b hold %b", $realtime / 1000.0, sdo, sdo_valid, hold);
        end
    end

    // comparator square wave of a given half period, or a fixed level
    real cmp_half_period = 0.0;

    always begin
        if (cmp_half_period > 0.0) #(cmp_half_period) cmp = ~cmp;
        else #(CLK_PERIOD);
    end

    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // power-up: clk runs with every flop, rst_n and cmp unknown
        rst_n = 1'bx;
        cmp = 1'bx;
        run_cycles(3);

        // reset asserted mid-cycle with cmp unknown, released mid-cycle with cmp low
        #3100 rst_n = 1'b0;
        checking = 1'b1;
        run_cycles(3);
        cmp = 1'b0;
        #(CLK_PERIOD / 2) rst_n = 1'b1;
        run_cycles(600);

        // released on a falling edge with cmp high
        @(negedge clk) rst_n = 1'b0;
        cmp = 1'b1;
        run_cycles(2);
        @(negedge clk) rst_n = 1'b1;
        run_cycles(600);

        // released at the rising edge itself with cmp toggling at about 1.4 kHz
        #2000 rst_n = 1'b0;
        cmp = 1'b0;
        cmp_half_period = 357_000.0;
        run_cycles(4);
        @(posedge clk) rst_n = 1'b1;
        run_cycles(600);

        // asserted during a frame, released 1 ns after a rising edge with cmp
        // toggling near the clock
        wait (sdo_valid);
        run_cycles(3);
        #1 rst_n = 1'b0;
        cmp_half_period = 48_770.0;
        run_cycles(2);
        @(posedge clk) #1 rst_n = 1'b1;
        run_cycles(600);

        checking = 1'b0;
        $display("reset_cycles = %0d", cycles);
        if (cycles > 0) $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // A run that hangs prints no figure.
    initial begin
        #(CLK_PERIOD * 5000);
        $display("reset test timed out at %.1f us", $realtime / 1000.0);
        $finish;
    end

endmodule
