// Self-checking bench of agc_ctrl with behavioural detector latches and hold-off timer
`timescale 1ns / 1ps

module agc_ctrl_tb;

    localparam real MS = 1_000_000.0;
    localparam real TICK_2K = 0.5 * MS;
    localparam real TICK_1K = 1.0 * MS;
    localparam real TICK_500 = 2.0 * MS;
    localparam real HOLDOFF = 2.7 * MS;          // 3 tau at 1.4 kHz
    localparam real HOLDOFF_LOW_IREF = 10.8 * MS; // iref at 0.25 times nominal
    localparam real PEAK_SPACING = 357_000.0;    // half a period at 1.4 kHz
    localparam int SILENT_TICKS = 64;

    logic tick = 1'b0;
    logic rst_n;
    logic [2:0] a;
    logic hi, lo, done;
    logic [2:0] g;
    logic clear, restart, ready;

    agc_ctrl dut (
        .tick(tick), .rst_n(rst_n), .a(a), .hi(hi), .lo(lo), .done(done),
        .g(g), .clear(clear), .restart(restart), .ready(ready)
    );

    // tick
    // Clearing tick_on stops the tick low at the end of the current period.
    real tick_period = TICK_2K;
    bit tick_on = 1'b1;
    int ticks = 0;
    real last_edge = -1.0;

    always begin
        wait (tick_on);
        tick = 1'b1;
        ticks++;
        last_edge = $realtime;
        #(tick_period / 2) tick = 1'b0;
        #(tick_period / 2);
    end

    // hold-off timer
    // restart holds done low, and done rises holdoff_time after restart falls.
    real holdoff_time = HOLDOFF;
    bit timer_stuck = 1'b0;
    int timer_generation = 0;

    task automatic time_holdoff(input int generation);
        #(holdoff_time);
        if (generation == timer_generation && !timer_stuck) done = 1'b1;
    endtask

    always @(restart) begin
        timer_generation++;
        done = 1'b0;
        if (restart === 1'b0) fork time_holdoff(timer_generation); join_none
    end

    // detector latches
    // A loud source sets its latch at every half period of f0, and clear holds
    // both latches low.
    bit hi_loud = 1'b0;
    bit lo_loud = 1'b0;

    task automatic hi_event();
        if (clear !== 1'b1) hi = 1'b1;
    endtask

    task automatic lo_event();
        if (clear !== 1'b1) lo = 1'b1;
    endtask

    always @(posedge clear) begin
        hi = 1'b0;
        lo = 1'b0;
    end

    always #(PEAK_SPACING) begin
        if (hi_loud) hi_event();
        if (lo_loud) lo_event();
    end

    // checks
    string case_name = "power_up";
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string message);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %.3f ms: %s", case_name, $realtime / MS, message);
        end
    endtask

    // Icarus 13 reads $isunknown of a concatenation as 1, so the outputs form a vector.
    logic [5:0] outputs;

    assign outputs = {g, clear, restart, ready};

    // unknown outputs
    // Every tick from the first assertion of rst_n is checked just after its
    // rising edge and at its falling edge, and counted once.
    int reset_unknowns = 0;
    int reset_ticks = 0;
    bit unknown_checking = 1'b0;
    bit unknown_seen;

    always @(posedge tick) if (unknown_checking) begin
        reset_ticks++;
        #1;
        unknown_seen = $isunknown(outputs);
        @(negedge tick);
        if ($isunknown(outputs)) unknown_seen = 1'b1;
        if (unknown_seen) begin
            reset_unknowns++;
            $display("unknown output at %.3f ms: g %b clear %b restart %b ready %b",
                     $realtime / MS, g, clear, restart, ready);
        end
    end

    // rule monitors
    // Each monitor keeps its count and first message, and the case turns them
    // into one check each when it ends.
    int glitches, double_clears, silent_changes, idle_restarts, ready_falls;
    int early_readies, bad_steps, out_of_range;
    string glitch_note, double_clear_note, silent_change_note, idle_restart_note;
    string ready_fall_note, early_ready_note, bad_step_note, out_of_range_note;

    task automatic clear_monitors();
        glitches = 0;
        double_clears = 0;
        silent_changes = 0;
        idle_restarts = 0;
        ready_falls = 0;
        early_readies = 0;
        bad_steps = 0;
        out_of_range = 0;
    endtask

    task automatic note(inout int count, inout string first, input string message);
        if (count == 0) first = $sformatf("%s (%.3f ms)", message, $realtime / MS);
        count++;
    endtask

    // outputs move only on a rising tick edge or with rst_n low
    always @(g or clear or restart or ready)
        if (rst_n === 1'b1 && $realtime != last_edge)
            note(glitches, glitch_note, $sformatf("outputs changed %.1f us after a tick edge",
                                                  ($realtime - last_edge) / 1000.0));

    // steps of the case, from restart
    int step_tick[$];
    real step_time[$];
    int step_g[$];

    // outputs before this edge, and a at the last four edges
    logic [2:0] g_before = '0;
    bit clear_before = 1'b0;
    bit restart_before = 1'b0;
    bit ready_before = 1'b0;
    logic [2:0] a_history [4];

    always @(negedge rst_n) begin
        g_before = '0;
        clear_before = 1'b0;
        restart_before = 1'b0;
        ready_before = 1'b0;
    end

    function automatic bit a_seen(input logic [2:0] value);
        foreach (a_history[i]) if (a_history[i] === value) return 1'b1;
        return 1'b0;
    endfunction

    function automatic int a_highest();
        int highest = 0;
        foreach (a_history[i]) if (a_history[i] > highest) highest = a_history[i];
        return highest;
    endfunction

    always @(posedge tick) begin
        #1;
        if (rst_n === 1'b1 && !$isunknown(outputs)) begin
            if (restart) begin
                step_tick.push_back(ticks);
                step_time.push_back(last_edge);
                step_g.push_back(g);
            end

            if (g != g_before && !(restart && (clear || clear_before)))
                note(silent_changes, silent_change_note,
                     $sformatf("g %0d to %0d without restart and clear", g_before, g));
            if (restart && g == g_before && ready_before)
                note(idle_restarts, idle_restart_note, $sformatf("restart with g held at %0d", g));
            if (clear && clear_before)
                note(double_clears, double_clear_note, "clear high for two tick periods");
            if (ready_before && !ready)
                note(ready_falls, ready_fall_note, "ready fell");
            if (ready && !ready_before && !(restart_before && g == g_before))
                note(early_readies, early_ready_note, "ready rose other than one tick after the load");

            // A change is a halving, a rise by one, or a move to a recent a.
            if (ready_before && g != g_before
                    && !(g_before >= 2 && g == (g_before + 1) / 2)
                    && !(g == g_before + 1 && g <= a_highest())
                    && !(a_seen(g) && (g < g_before || g_before == 0)))
                note(bad_steps, bad_step_note, $sformatf("g %0d to %0d", g_before, g));

            if (ready && a_history[0] === a && a_history[1] === a && a_history[2] === a
                    && a_history[3] === a && (g > a || (a != 0 && g == 0)))
                note(out_of_range, out_of_range_note, $sformatf("g %0d with a held at %0d", g, a));
        end
        g_before = g;
        clear_before = clear;
        restart_before = restart;
        ready_before = ready;
        a_history[3] = a_history[2];
        a_history[2] = a_history[1];
        a_history[1] = a_history[0];
        a_history[0] = a;
    end

    // case framing
    task automatic forget_steps();
        step_tick.delete();
        step_time.delete();
        step_g.delete();
    endtask

    task automatic start_case(input string name);
        case_name = name;
        clear_monitors();
        forget_steps();
    endtask

    task automatic finish_case();
        check(glitches == 0, $sformatf("%0d glitches, first %s", glitches, glitch_note));
        check(double_clears == 0, $sformatf("%0d double clears, first %s", double_clears, double_clear_note));
        check(silent_changes == 0, $sformatf("%0d unmarked changes, first %s", silent_changes, silent_change_note));
        check(idle_restarts == 0, $sformatf("%0d idle restarts, first %s", idle_restarts, idle_restart_note));
        check(ready_falls == 0, $sformatf("%0d ready falls, first %s", ready_falls, ready_fall_note));
        check(early_readies == 0, $sformatf("%0d early readies, first %s", early_readies, early_ready_note));
        check(bad_steps == 0, $sformatf("%0d bad steps, first %s", bad_steps, bad_step_note));
        check(out_of_range == 0, $sformatf("%0d out-of-range codes, first %s", out_of_range, out_of_range_note));
        $display("%s: %0d steps, g %0d", case_name, step_g.size(), g);
    endtask

    // stimulus helpers
    function automatic string rate(input real period);
        return $sformatf("%0dhz", $rtoi(1.0e9 / period + 0.5));
    endfunction

    task automatic wait_ticks(input int count);
        repeat (count) @(posedge tick);
    endtask

    // a quarter period after the next rising edge, well clear of both edges
    task automatic next_quarter();
        @(posedge tick);
        #(tick_period / 4);
    endtask

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    task automatic power_down(input int hold_ticks);
        rst_n = 1'b0;
        hi_loud = 1'b0;
        lo_loud = 1'b0;
        wait_ticks(hold_ticks);
    endtask

    // Releases rst_n a given time after a rising edge and waits for ready,
    // returning the number of edges that took.
    task automatic power_up(input real phase, output int edges);
        int release_tick;
        @(posedge tick);
        if (phase > 0.0) #(phase);
        rst_n = 1'b1;
        release_tick = ticks;
        edges = 0;
        while (ready !== 1'b1 && edges < 10) begin
            @(posedge tick);
            #1;
            edges = ticks - release_tick;
        end
        check(ready === 1'b1, "ready never rose");
    endtask

    // waits for a port to rise, for at most a number of edges
    task automatic wait_ready(input int max_ticks);
        int start = ticks;
        while (ready !== 1'b1 && ticks - start < max_ticks) @(ready or posedge tick);
    endtask

    task automatic wait_restart(input int max_ticks);
        int start = ticks;
        while (restart !== 1'b1 && ticks - start < max_ticks) @(restart or posedge tick);
    endtask

    task automatic wait_steps(input int count, input int max_ticks);
        int start = ticks;
        while (step_g.size() < count && ticks - start < max_ticks) begin
            @(posedge tick);
            #2;
        end
    endtask

    // reset release and load
    task automatic case_reset_load(input logic [2:0] ceiling, input real period, input real phase);
        int edges;
        start_case($sformatf("reset_load_a%0d_%s", ceiling, rate(period)));
        power_down(3);
        tick_period = period;
        a = ceiling;
        hi = 1'b0;
        lo = 1'b0;
        wait_ticks(3);
        #(period / 4);
        check(outputs === '0, $sformatf("outputs %b in reset", outputs));

        power_up(phase, edges);
        if (phase > 0.0) check(edges == 4, $sformatf("ready %0d edges after the release", edges));
        else check(edges >= 3 && edges <= 4, $sformatf("ready %0d edges after a release at an edge", edges));
        check(g === ceiling, $sformatf("g %0d after a load of %0d", g, ceiling));
        check(step_g.size() == 1 && step_tick[0] == ticks - 1,
              "the load is not a single step one tick before ready");

        // nothing moves in silence
        wait_ticks(3 * $rtoi(holdoff_time / period) + 10);
        check(g === ceiling && step_g.size() == 1, $sformatf("g %0d after %0d steps in silence", g, step_g.size()));

        // agc falls mid-tick
        #(period / 3) rst_n = 1'b0;
        #1 check(outputs === '0, $sformatf("outputs %b 1 ns into reset", outputs));
        finish_case();
    endtask

    // hold-off: single hi events, and R3.1's tone one code too loud
    task automatic case_holdoff(input real period, input real holdoff);
        int edges, event_tick;
        real restart_fall;
        start_case($sformatf("holdoff_%s_%0.1fms", rate(period), holdoff / MS));
        power_down(3);
        tick_period = period;
        holdoff_time = holdoff;
        a = 3'd3;
        hi = 1'b0;
        lo = 1'b0;
        power_up(period / 2, edges);

        // A lone event an edge after done rises comes after the timer but
        // before the hold-off ends, which is at most three edges after done.
        restart_fall = step_time[0] + period;
        wait_until(restart_fall + holdoff + 1.0);
        check(done === 1'b1, "timer did not run");
        next_quarter();
        hi_event();
        wait_ticks(3);
        #(period / 4);
        check(g === 3'd3 && step_g.size() == 1, $sformatf("g %0d after a hi event at the end of the hold-off", g));
        check(hi === 1'b0, "hi event in the hold-off not cleared");

        // one event past the hold-off
        event_tick = ticks;
        hi_event();
        wait_steps(2, 6);
        check(step_g.size() == 2 && step_g[1] == 2, $sformatf("g %0d after a hi event past the hold-off", g));
        if (step_g.size() == 2)
            check(step_tick[1] - event_tick == 3, $sformatf("step %0d edges after the hi event", step_tick[1] - event_tick));

        // The step leaves the tone at 0.93 vhi, and its own transient keeps
        // hi firing for 2.2 tau after it (0.73 of the hold-off). Single
        // events follow the restart and come just before done.
        restart_fall = step_time[step_time.size() - 1] + period;
        lo_loud = 1'b1;
        hi_loud = 1'b1;
        wait_until(restart_fall + period / 4);
        hi_event();
        wait_until(restart_fall + 0.73 * holdoff - period);
        hi_loud = 1'b0;
        wait_until(restart_fall + holdoff - 50_000.0);
        hi_event();
        wait_until($realtime + 3.0 * holdoff + 80.0 * period);
        check(g === 3'd2 && step_g.size() == 2, $sformatf("g %0d after %0d steps under the tone", g, step_g.size()));
        holdoff_time = HOLDOFF;
        finish_case();
    endtask

    // attack from 6 under a hi held on: one step per hold-off (R3.7)
    task automatic case_attack(input real period, input real holdoff);
        int edges;
        real interval;
        start_case($sformatf("attack_%s_%0.1fms", rate(period), holdoff / MS));
        power_down(3);
        tick_period = period;
        holdoff_time = holdoff;
        a = 3'd6;
        hi = 1'b1;
        lo = 1'b1;
        hi_loud = 1'b1;
        lo_loud = 1'b1;
        power_up(period / 3, edges);

        wait_steps(4, 4 * $rtoi((holdoff + 10.0 * period) / period));
        check(step_g.size() == 4, $sformatf("%0d steps before the time-out", step_g.size()));
        if (step_g.size() == 4) begin
            check(step_g[0] == 6 && step_g[1] == 3 && step_g[2] == 2 && step_g[3] == 1,
                  $sformatf("codes %0d %0d %0d %0d", step_g[0], step_g[1], step_g[2], step_g[3]));
            for (int i = 1; i < 4; i++) begin
                interval = step_time[i] - step_time[i - 1];
                check(interval > period + holdoff, $sformatf("step %0d %.2f ms after the last, inside its hold-off", i, interval / MS));
                check(interval < holdoff + 9.0 * period, $sformatf("step %0d %.2f ms after the last", i, interval / MS));
            end
            $display("%s: attack from 6 to 1 in %.2f ms after the load", case_name,
                     (step_time[3] - step_time[0]) / MS);
        end

        wait_until($realtime + 3.0 * holdoff + 20.0 * period);
        check(g === 3'd1 && step_g.size() == 4, $sformatf("g %0d after %0d steps", g, step_g.size()));
        holdoff_time = HOLDOFF;
        finish_case();
    endtask

    // release in silence, and lo events that hold it off
    task automatic case_release(input real period);
        int edges, first;
        start_case($sformatf("release_%s", rate(period)));
        power_down(3);
        tick_period = period;
        a = 3'd6;
        hi_loud = 1'b1;
        lo_loud = 1'b1;
        power_up(period / 2, edges);
        wait_steps(4, 200);
        check(g === 3'd1, $sformatf("g %0d after the attack", g));

        // silence
        hi_loud = 1'b0;
        lo_loud = 1'b0;
        first = ticks;
        wait_steps(9, 6 * SILENT_TICKS + 10);
        check(step_g.size() == 9, $sformatf("%0d steps in silence", step_g.size() - 4));
        if (step_g.size() == 9) begin
            check(step_tick[4] - first >= SILENT_TICKS && step_tick[4] - first <= SILENT_TICKS + 3,
                  $sformatf("first rise %0d ticks into the silence", step_tick[4] - first));
            for (int i = 4; i < 9; i++) begin
                check(step_g[i] == i - 2, $sformatf("rise %0d to %0d", i - 3, step_g[i]));
                if (i > 4)
                    check(step_tick[i] - step_tick[i - 1] == SILENT_TICKS,
                          $sformatf("rise %0d %0d ticks after the last", i - 3, step_tick[i] - step_tick[i - 1]));
            end
        end
        wait_ticks(3 * SILENT_TICKS);
        check(g === 3'd6 && step_g.size() == 9, $sformatf("g %0d above the ceiling of 6", g));

        // At a = 7 the count wraps with g at 7.
        a = 3'd7;
        wait_ticks(SILENT_TICKS + 4);
        check(g === 3'd7, $sformatf("g %0d in silence with a at 7", g));
        wait_ticks(3 * SILENT_TICKS);
        check(g === 3'd7 && step_g.size() == 10, $sformatf("g %0d after %0d steps with a at 7", g, step_g.size()));

        // lo every 10 ticks, then every 60, from g = 1
        a = 3'd6;
        hi_loud = 1'b1;
        lo_loud = 1'b1;
        wait_steps(14, 200);
        hi_loud = 1'b0;
        lo_loud = 1'b0;
        check(g === 3'd1, $sformatf("g %0d after the second attack", g));
        repeat (40) begin
            next_quarter();
            lo_event();
            wait_ticks(9);
        end
        check(g === 3'd1 && step_g.size() == 14, $sformatf("g %0d with lo every 10 ticks", g));
        repeat (6) begin
            next_quarter();
            lo_event();
            wait_ticks(59);
        end
        check(g === 3'd1 && step_g.size() == 14, $sformatf("g %0d with lo every 60 ticks", g));
        wait_steps(15, SILENT_TICKS + 10);
        check(step_g.size() == 15 && step_g[14] == 2, "no rise once lo stopped");
        finish_case();
    endtask

    // ceiling lowered and raised under a tone between vlo and vhi (R3.6)
    task automatic case_ceiling(input real period);
        int edges, change_tick;
        logic [2:0] lowest;
        start_case($sformatf("ceiling_%s", rate(period)));
        power_down(3);
        tick_period = period;
        a = 3'd6;
        lo_loud = 1'b1;
        power_up(period / 5, edges);
        wait_until($realtime + HOLDOFF + 10.0 * period);

        next_quarter();
        a = 3'd3;
        change_tick = ticks;
        wait_steps(2, 5);
        check(step_g.size() == 2 && step_g[1] == 3, $sformatf("g %0d after a fell to 3", g));
        if (step_g.size() == 2)
            check(step_tick[1] - change_tick == 3, $sformatf("clamped %0d edges after a fell", step_tick[1] - change_tick));

        next_quarter();
        a = 3'd6;
        wait_ticks(3 * SILENT_TICKS);
        check(g === 3'd3 && step_g.size() == 2, $sformatf("g %0d under the tone after a rose to 6", g));

        lo_loud = 1'b0;
        wait_steps(5, 3 * SILENT_TICKS + 10);
        check(g === 3'd6, $sformatf("g %0d after silence with a at 6", g));

        // a from 4 to 3 with bit 2 falling 10 ns before an edge and bits 1
        // and 0 rising 10 ns after it, so one sample reads 0; then back to 4
        // through a sample of 7
        a = 3'd4;
        wait_ticks(6);
        check(g === 3'd4, $sformatf("g %0d with a at 4", g));
        lowest = g;
        @(posedge tick);
        #(period - 10.0) a = 3'd0;
        #20.0 a = 3'd3;
        repeat (6) begin
            @(posedge tick);
            #1;
            if (g < lowest) lowest = g;
        end
        check(lowest == 3'd3 && g === 3'd3, $sformatf("g fell to %0d as a moved from 4 to 3", lowest));
        @(posedge tick);
        #(period - 10.0) a = 3'd7;
        #20.0 a = 3'd4;
        wait_ticks(6);
        check(g === 3'd3, $sformatf("g %0d as a moved from 3 to 4", g));
        finish_case();
    endtask

    // a = 0 mutes, and a = 1 holds g at 1
    task automatic case_mute(input real period);
        int edges;
        logic [2:0] lowest;
        start_case($sformatf("mute_%s", rate(period)));
        power_down(3);
        tick_period = period;
        a = 3'd0;
        hi_loud = 1'b1;
        lo_loud = 1'b1;
        power_up(period / 2, edges);
        check(g === 3'd0, $sformatf("g %0d loaded from a = 0", g));
        wait_ticks(50);
        check(g === 3'd0 && step_g.size() == 1, $sformatf("g %0d muted", g));

        next_quarter();
        a = 3'd1;
        wait_ticks(3);
        #1 check(g === 3'd1, $sformatf("g %0d 3 edges after a rose to 1", g));
        lowest = g;
        repeat (3 * $rtoi(HOLDOFF / period) + 50) begin
            @(posedge tick);
            #1;
            if (g < lowest) lowest = g;
        end
        hi_loud = 1'b0;
        lo_loud = 1'b0;
        repeat (3 * SILENT_TICKS) begin
            @(posedge tick);
            #1;
            if (g < lowest) lowest = g;
        end
        check(lowest == 3'd1 && g === 3'd1, $sformatf("g reached %0d with a at 1", lowest));

        next_quarter();
        a = 3'd0;
        wait_ticks(3);
        #1 check(g === 3'd0, $sformatf("g %0d 3 edges after a fell to 0", g));
        next_quarter();
        a = 3'd5;
        wait_ticks(3);
        #1 check(g === 3'd5, $sformatf("g %0d 3 edges after a rose from 0 to 5", g));
        finish_case();
    endtask

    // done held low: hi is never acted on, and g still rises in silence
    task automatic case_timer_stuck(input real period);
        int edges;
        start_case($sformatf("timer_stuck_%s", rate(period)));
        power_down(3);
        tick_period = period;
        timer_stuck = 1'b1;
        done = 1'b0;
        a = 3'd6;
        hi_loud = 1'b1;
        lo_loud = 1'b1;
        power_up(period / 2, edges);
        wait_ticks(300);
        check(g === 3'd6 && step_g.size() == 1, $sformatf("g %0d after %0d steps under hi", g, step_g.size()));

        next_quarter();
        a = 3'd2;
        wait_ticks(4);
        check(g === 3'd2, $sformatf("g %0d after a fell to 2", g));

        a = 3'd5;
        hi_loud = 1'b0;
        lo_loud = 1'b0;
        wait_steps(5, 4 * SILENT_TICKS + 10);
        check(g === 3'd5 && step_g.size() == 5, $sformatf("g %0d after %0d steps in silence", g, step_g.size()));
        if (step_g.size() == 5)
            check(step_tick[4] - step_tick[3] == SILENT_TICKS && step_tick[3] - step_tick[2] == SILENT_TICKS,
                  "rises not 64 ticks apart");
        timer_stuck = 1'b0;
        finish_case();
    endtask

    // tick stopped at the release, with restart high, in the hold-off and in silence
    task automatic case_tick_stop(input real period);
        int edges, resume_tick;
        logic [5:0] held;
        start_case($sformatf("tick_stop_%s", rate(period)));
        power_down(3);
        tick_period = period;
        a = 3'd6;
        tick_on = 1'b0;
        #(2.0 * period);
        rst_n = 1'b1;
        #(20.0 * MS);
        check(outputs === '0, $sformatf("outputs %b with the tick stopped after the release", outputs));
        tick_on = 1'b1;
        resume_tick = ticks;
        wait_ready(10);
        #1;
        check(ticks - resume_tick == 4, $sformatf("ready %0d edges after the tick resumed", ticks - resume_tick));
        check(g === 3'd6, $sformatf("g %0d loaded", g));

        // stopped with restart high, a hi event in the stop
        @(posedge tick);
        #1 check(restart === 1'b0, "restart still high after ready");
        power_down(3);
        forget_steps();
        @(posedge tick);
        #(period / 2) rst_n = 1'b1;
        wait_restart(10);
        tick_on = 1'b0;
        #(2.0 * period);
        held = outputs;
        check(restart === 1'b1 && done === 1'b0, "restart low or done high in the stop");
        hi_event();
        #(30.0 * MS);
        check(outputs === held, $sformatf("outputs %b moved from %b with the tick stopped", outputs, held));
        tick_on = 1'b1;
        wait_until($realtime + HOLDOFF + 8.0 * period);
        check(g === 3'd6 && step_g.size() == 1, $sformatf("g %0d after a hi event in a stopped restart", g));
        next_quarter();
        hi_event();
        wait_steps(2, 6);
        check(g === 3'd3, $sformatf("g %0d after a hi event past the hold-off", g));

        // stopped in the hold-off while done rises, hi events before and after
        wait_ticks(2);
        tick_on = 1'b0;
        #(2.0 * period);
        hi_event();
        #(HOLDOFF + 5.0 * MS);
        check(done === 1'b1, "timer did not run in the stop");
        hi_event();
        #(5.0 * MS);
        tick_on = 1'b1;
        wait_ticks(6);
        check(g === 3'd3 && step_g.size() == 2, $sformatf("g %0d after hi events in a stopped hold-off", g));
        next_quarter();
        hi_event();
        wait_steps(3, 6);
        check(g === 3'd2, $sformatf("g %0d after a hi event past the hold-off", g));

        // stopped 30 ticks into silence; the rise comes 64 ticks after the step
        wait_ticks(30);
        tick_on = 1'b0;
        #(200.0 * MS);
        check(g === 3'd2, $sformatf("g %0d in a stopped silence", g));
        tick_on = 1'b1;
        wait_steps(4, SILENT_TICKS);
        check(step_g.size() == 4 && step_tick[3] - step_tick[2] == SILENT_TICKS,
              "rise not 64 ticks after the step across the stop");
        finish_case();
    endtask

    // both latches and done set at the release: the load stands (R5.8)
    task automatic case_latched_release(input real period);
        int edges;
        start_case($sformatf("latched_release_%s", rate(period)));
        power_down(3);
        tick_period = period;
        a = 3'd6;
        hi = 1'b1;
        lo = 1'b1;
        done = 1'b1;
        power_up(period / 2, edges);
        check(hi === 1'b0 && lo === 1'b0, "latches not cleared by the load");

        // a hi event once the load's clear has fallen, with done high before it
        next_quarter();
        hi_event();
        wait_until($realtime + HOLDOFF + 10.0 * period);
        check(g === 3'd6 && step_g.size() == 1, $sformatf("g %0d after %0d steps", g, step_g.size()));

        // test falls in agc mode: a reset under g = 3 with every latch set
        next_quarter();
        hi_event();
        wait_steps(2, 6);
        check(g === 3'd3, $sformatf("g %0d after a hi event", g));
        wait_ticks(5);
        rst_n = 1'b0;
        hi = 1'b1;
        lo = 1'b1;
        done = 1'b1;
        wait_ticks(5);
        forget_steps();
        power_up(0.0, edges);
        wait_until($realtime + HOLDOFF + 10.0 * period);
        check(g === 3'd6 && step_g.size() == 1, $sformatf("g %0d after %0d steps from the second release", g, step_g.size()));
        finish_case();
    endtask

    initial begin
        // power-up: tick runs with every flop and input unknown
        rst_n = 1'bx;
        a = 3'bx;
        hi = 1'bx;
        lo = 1'bx;
        done = 1'bx;
        wait_ticks(3);
        #(TICK_2K / 3) rst_n = 1'b0;
        unknown_checking = 1'b1;
        wait_ticks(2);
        done = 1'b1;

        case_reset_load(3'd6, TICK_2K, TICK_2K / 2);
        case_reset_load(3'd3, TICK_500, 0.0);
        case_reset_load(3'd1, TICK_2K, 1.0);
        case_reset_load(3'd0, TICK_500, TICK_500 / 4);

        case_holdoff(TICK_2K, HOLDOFF);
        case_holdoff(TICK_1K, HOLDOFF);
        case_holdoff(TICK_500, HOLDOFF);
        case_holdoff(TICK_2K, HOLDOFF_LOW_IREF);
        case_holdoff(TICK_500, HOLDOFF_LOW_IREF);

        case_attack(TICK_2K, HOLDOFF);
        case_attack(TICK_500, HOLDOFF);
        case_attack(TICK_2K, HOLDOFF_LOW_IREF);
        case_attack(TICK_500, HOLDOFF_LOW_IREF);

        case_release(TICK_2K);
        case_release(TICK_500);

        case_ceiling(TICK_2K);
        case_ceiling(TICK_500);

        case_mute(TICK_2K);
        case_mute(TICK_500);

        case_timer_stuck(TICK_2K);
        case_timer_stuck(TICK_500);

        case_tick_stop(TICK_2K);
        case_tick_stop(TICK_500);

        case_latched_release(TICK_2K);
        case_latched_release(TICK_500);

        unknown_checking = 1'b0;
        $display("reset_ticks = %0d", reset_ticks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A run that hangs prints no figure.
    initial begin
        #(60_000.0 * MS);
        $display("agc_ctrl bench timed out at %.1f ms", $realtime / MS);
        $finish;
    end

endmodule
