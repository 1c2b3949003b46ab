// Self-checking bench of f0_meter inside the channel model
`timescale 1ns / 1ps

// One run of the model with its own clock and test line. The case records the
// comparator's edges and the clock, works out every code that the meter should
// send from them, and reads each frame from sdo at the falling clock edges.
module meter_case #(
    parameter string NAME = "case",
    parameter real TAU_SCALE = 1.0,
    parameter real CLK_PHASE = 0.0,    // first rising clock edge, ns
    parameter real TEST_AT = 0.0,      // test rises, ns, or never when negative
    parameter bit CMP_LOW = 1'b0,      // comparator forced low
    parameter bit DROP_TEST = 1'b0,    // test falls three cycles into the first frame, then returns
    parameter real CMP_PERIOD = 0.0    // comparator forced to this period from 300 us after test rises, ns
) (
    input  logic done,
    output int   failures
);

    localparam real CLK_PERIOD = 10000.0;
    localparam int CODE_BITS = 10;
    localparam int CODE_MAX = 1023;
    localparam int WATCHDOG_CYCLES = 560;
    localparam int MAX_EDGES = 256;
    localparam real DROP_TIME = 1_000_000.0;

    logic clk = 1'b0;
    logic test = 1'b0;
    logic [2:0] a = 3'd1;
    real vin = 0.0;
    real vout;
    logic cmp, sdo, sdo_valid;

    shrellow_model #(.TAU_SCALE(TAU_SCALE)) model (
        .vin(vin), .a(a), .test(test), .clk(clk),
        .vout(vout), .cmp(cmp), .sdo(sdo), .sdo_valid(sdo_valid)
    );

    initial begin
        #(CLK_PHASE);
        forever begin
            clk = 1'b1;
            #(CLK_PERIOD / 2) clk = 1'b0;
            #(CLK_PERIOD / 2);
        end
    end

    initial failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %.1f us: %s", NAME, $realtime / 1000.0, message);
    endtask

    // clock edges up to a time
    function automatic int clock_edges(input real t);
        if (t < CLK_PHASE) return 0;
        return $rtoi($floor((t - CLK_PHASE) / CLK_PERIOD)) + 1;
    endfunction

    // comparator forced for the cases that need it
    logic cmp_drive = 1'b0;
    real cmp_half_period = 0.0;

    always begin
        if (cmp_half_period > 0.0) #(cmp_half_period) cmp_drive = ~cmp_drive;
        else #(CLK_PERIOD);
    end

    initial if (CMP_LOW) force model.cmp = 1'b0;

    initial if (CMP_PERIOD > 0.0) begin
        force model.cmp = cmp_drive;
        wait (test === 1'b1);
        #(300_000.0);
        forever begin
            cmp_drive = 1'b1;
            #(CMP_PERIOD / 2) cmp_drive = 1'b0;
            #(CMP_PERIOD / 2);
        end
    end

    // sessions of test mode
    int sessions = 0;
    real session_start = 0.0;
    real rise_time[MAX_EDGES];
    real fall_time[MAX_EDGES];
    int rises, falls;
    int frames_in_session;
    int measured_codes = 0;
    int watchdog_codes = 0;
    int last_window_end = -1;

    task automatic raise_test();
        test = 1'b1;
        sessions++;
        session_start = $realtime;
        rises = 0;
        falls = 0;
        frames_in_session = 0;
        last_window_end = -1;
    endtask

    // A rise at time 0 waits until every process has started, so that the
    // model's meter_power sees it.
    initial begin
        if (TEST_AT == 0.0) #0 raise_test();
        else if (TEST_AT > 0.0) #(TEST_AT) raise_test();
        else begin
            force model.cmp = cmp_drive;
            cmp_half_period = 357_000.0;
            #(3_000_000.0) cmp_half_period = 48_770.0;
            #(2_000_000.0) cmp_half_period = 2_500.0;
        end
    end

    always @(cmp) if (test) begin
        if (cmp === 1'b1 && rises < MAX_EDGES) rise_time[rises++] = $realtime;
        if (cmp === 1'b0 && falls < MAX_EDGES) fall_time[falls++] = $realtime;
    end

    // outputs low and known while test is low
    bit low_failed = 1'b0;
    bit unknown_failed = 1'b0;

    always @(sdo or sdo_valid or test or negedge clk) begin
        #0;
        if (!test && (sdo !== 1'b0 || sdo_valid !== 1'b0) && !low_failed) begin
            low_failed = 1'b1;
            fail($sformatf("sdo %b, sdo_valid %b with test low", sdo, sdo_valid));
        end
    end

    // Icarus 13 reads $isunknown of a concatenation as 1, so the pair is a vector.
    logic [1:0] outputs;

    assign outputs = {sdo, sdo_valid};

    always @(negedge clk)
        if ($isunknown(outputs) && !unknown_failed) begin
            unknown_failed = 1'b1;
            fail($sformatf("sdo %b, sdo_valid %b unknown", sdo, sdo_valid));
        end

    // frames, read at the falling clock edge
    int frame_bits = 0;
    int frame_code;
    real frame_load;
    bit frame_dropped = 1'b0;

    always @(posedge sdo_valid) if (test) frame_load = $realtime;

    always @(negedge clk) begin
        if (sdo_valid === 1'b1 && test) begin
            if (frame_bits == 0) frame_code = 0;
            frame_code = (frame_code << 1) | (sdo === 1'b1);
            frame_bits++;
        end else if (frame_bits > 0) begin
            if (!test) frame_dropped = 1'b1;
            else check_frame();
            frame_bits = 0;
        end
    end

    // test dropped during the first frame, then raised again after a
    // millisecond with the comparator forced through clock-like toggling
    initial if (DROP_TEST) begin
        wait (sdo_valid === 1'b1);
        repeat (3) @(posedge clk);
        #(CLK_PERIOD / 4) test = 1'b0;
        force model.cmp = cmp_drive;
        cmp_half_period = 4_870.0;
        #(DROP_TIME);
        cmp_half_period = 0.0;
        release model.cmp;
        @(negedge clk) #(1_234.0) raise_test();
    end

    task automatic check_frame();
        int closing_fall, opening_fall, closing_rise, opening_rise;
        int rise_count, fall_count, expected, cycles;
        real period_count;

        frames_in_session++;
        cycles = clock_edges(frame_load) - clock_edges(session_start);
        if (frame_bits != CODE_BITS)
            fail($sformatf("sdo_valid high for %0d cycles", frame_bits));

        // The watchdog frame is the first of its session and comes 560
        // cycles after the reset release, 20 us after test rises.
        if (frame_code == CODE_MAX && frames_in_session == 1
                && cycles >= WATCHDOG_CYCLES && cycles <= WATCHDOG_CYCLES + 10) begin
            watchdog_codes++;
            last_window_end = -1;
            $display("%s: code %0d after %0d cycles of test mode, from the watchdog", NAME, frame_code, cycles);
            return;
        end

        // closing falling edge: the last one before the load
        closing_fall = -1;
        for (int i = 0; i < falls; i++) if (fall_time[i] < frame_load) closing_fall = i;
        closing_rise = -1;
        if (closing_fall >= 0)
            for (int i = 0; i < rises; i++) if (rise_time[i] < fall_time[closing_fall]) closing_rise = i;
        opening_fall = closing_fall - 2;
        opening_rise = closing_rise - 2;
        if (opening_fall < 0 || opening_rise < 0) begin
            fail($sformatf("code %0d after %0d cycles with no closed window", frame_code, cycles));
            return;
        end

        measured_codes++;
        rise_count = clock_edges(rise_time[closing_rise]) - clock_edges(rise_time[opening_rise]);
        fall_count = clock_edges(fall_time[closing_fall]) - clock_edges(fall_time[opening_fall]);
        expected = (rise_count + fall_count + 1) / 2;
        period_count = (rise_time[closing_rise] - rise_time[opening_rise]
                        + fall_time[closing_fall] - fall_time[opening_fall]) / (2.0 * CLK_PERIOD);
        $display("%s: code %0d, expected %0d from %0d and %0d cycles (two periods %.2f cycles, f0 %.0f Hz)",
                 NAME, frame_code, expected, rise_count, fall_count, period_count,
                 2.0e9 / (period_count * CLK_PERIOD));

        if (frame_code < expected - 1 || frame_code > expected + 1)
            fail($sformatf("code %0d against %0d counted from the comparator", frame_code, expected));

        // The first window ignores the first rising edge and later ones follow
        // at once, so every window opens on an even rising edge of the session.
        // A window that closes during the watchdog frame sends no code.
        if (opening_rise % 2 != 1)
            fail($sformatf("window opens on rising edge %0d of the session", opening_rise + 1));
        else if (frames_in_session == 1 && opening_rise != 1)
            fail($sformatf("first window opens on rising edge %0d of the session", opening_rise + 1));
        else if (last_window_end >= 0 && opening_rise != last_window_end)
            fail("windows do not follow at once");
        last_window_end = closing_rise;

        if (frame_load - fall_time[closing_fall] > 3 * CLK_PERIOD)
            fail("code loaded more than three cycles after its closing edge");
    endtask

    // what each case must have seen
    always @(posedge done) begin
        if (frame_bits > CODE_BITS) fail($sformatf("sdo_valid high for %0d cycles at the end of the run", frame_bits));
        if (TEST_AT < 0.0) begin
            if (measured_codes + watchdog_codes != 0) fail("frame with test low");
        end else if (CMP_LOW) begin
            if (watchdog_codes != 1 || measured_codes != 0)
                fail($sformatf("%0d watchdog and %0d measured codes, one watchdog code expected",
                               watchdog_codes, measured_codes));
        end else if (CMP_PERIOD > 0.0) begin
            if (watchdog_codes != 1 || measured_codes == 0)
                fail($sformatf("%0d watchdog and %0d measured codes, a watchdog code and then codes expected",
                               watchdog_codes, measured_codes));
        end else begin
            if (measured_codes == 0) fail("no measured code");
            if (watchdog_codes != 0) fail("watchdog code while the channel oscillates");
        end
        if (DROP_TEST) begin
            if (!frame_dropped) fail("no frame was cut by test falling");
            if (sessions != 2) fail($sformatf("%0d sessions of test mode, 2 expected", sessions));
        end
    end

endmodule

module f0_meter_tb;

    localparam real RUN_TIME = 10_000_000.0;

    logic done = 1'b0;

    // codes over 900 to 2100 Hz
    int code_failures[9];

    meter_case #(.NAME("tau_0.62"), .TAU_SCALE(0.62), .CLK_PHASE(1_234.5), .TEST_AT(100_000.0))
        tau_0_62 (.done(done), .failures(code_failures[0]));
    meter_case #(.NAME("tau_0.72"), .TAU_SCALE(0.72), .CLK_PHASE(4_321.7), .TEST_AT(101_000.0))
        tau_0_72 (.done(done), .failures(code_failures[1]));
    meter_case #(.NAME("tau_0.81"), .TAU_SCALE(0.81), .CLK_PHASE(7_777.1), .TEST_AT(102_500.0))
        tau_0_81 (.done(done), .failures(code_failures[2]));
    meter_case #(.NAME("tau_0.90"), .TAU_SCALE(0.90), .CLK_PHASE(250.3), .TEST_AT(103_300.0))
        tau_0_90 (.done(done), .failures(code_failures[3]));
    meter_case #(.NAME("tau_1.00"), .TAU_SCALE(1.00), .CLK_PHASE(3_333.3), .TEST_AT(104_900.0))
        tau_1_00 (.done(done), .failures(code_failures[4]));
    meter_case #(.NAME("tau_1.12"), .TAU_SCALE(1.12), .CLK_PHASE(9_100.9), .TEST_AT(105_050.0))
        tau_1_12 (.done(done), .failures(code_failures[5]));
    meter_case #(.NAME("tau_1.25"), .TAU_SCALE(1.25), .CLK_PHASE(5_600.2), .TEST_AT(106_700.0))
        tau_1_25 (.done(done), .failures(code_failures[6]));
    meter_case #(.NAME("tau_1.38"), .TAU_SCALE(1.38), .CLK_PHASE(2_020.6), .TEST_AT(107_100.0))
        tau_1_38 (.done(done), .failures(code_failures[7]));
    meter_case #(.NAME("tau_1.55"), .TAU_SCALE(1.55), .CLK_PHASE(8_888.8), .TEST_AT(108_800.0))
        tau_1_55 (.done(done), .failures(code_failures[8]));

    // no oscillation: the watchdog sends 1023
    int watchdog_failures;
    meter_case #(.NAME("cmp_low"), .CLK_PHASE(6_543.2), .TEST_AT(50_000.0), .CMP_LOW(1'b1))
        cmp_low (.done(done), .failures(watchdog_failures));

    // The first window closes five cycles into the watchdog frame.
    int late_window_failures;
    meter_case #(.NAME("late_window"), .CLK_PHASE(3_141.6), .TEST_AT(50_000.0), .CMP_PERIOD(1_532_900.0))
        late_window (.done(done), .failures(late_window_failures));

    // power-up in test mode: the reset releases 20 us in, 5.7 us after a rising clock edge
    int power_up_failures;
    meter_case #(.NAME("power_up"), .CLK_PHASE(4_300.0), .TEST_AT(0.0))
        power_up (.done(done), .failures(power_up_failures));

    // test low throughout, the comparator forced to toggle
    int test_low_failures;
    meter_case #(.NAME("test_low"), .CLK_PHASE(1_111.1), .TEST_AT(-1.0))
        test_low (.done(done), .failures(test_low_failures));

    // test falls during a frame and returns
    int drop_failures;
    meter_case #(.NAME("test_drop"), .CLK_PHASE(2_468.0), .TEST_AT(60_000.0), .DROP_TEST(1'b1))
        test_drop (.done(done), .failures(drop_failures));

    int failures;

    initial begin
        #(RUN_TIME) done = 1'b1;
        #1;
        failures = watchdog_failures + late_window_failures + power_up_failures + test_low_failures + drop_failures;
        foreach (code_failures[i]) failures += code_failures[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
