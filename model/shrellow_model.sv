`timescale 1ns / 1ps

// Real-number model of the Shrellow channel. Four tanh-limited OTAs charge C1
// (vout) and C2 (v1), all voltages taken about vcm, and the gain word scales
// Gm1. Test mode reverses Gm4 onto its test leg, feeds Gm1 from vstep on its
// code-4 leg, takes the lag trim off vout and runs the real f0_meter behind a
// hysteretic comparator and the meter's power switch.

module shrellow_model #(parameter real TAU_SCALE = 1.0) (
    input  real        vin,       // input about vcm, V
    input  logic [2:0] a,
    input  logic       test,
    input  logic       clk,       // 100 kHz tester clock
    output real        vout,      // output about vcm, V
    output logic       cmp,       // comparator output, before the meter's input isolation
    output logic       sdo,
    output logic       sdo_valid
);

    // Parameters, defaults from the block runs at tt. Each can be replaced at
    // time 0 by a line "name value" (SI units) in the file given by +params=FILE.
    real ib1_1 = 4.262e-9,     vl1_1 = 0.1578,     go1_1 = 6.9e-12;
    real ib1_2 = 8.520e-9,     vl1_2 = 0.1584,     go1_2 = 10.0e-12;
    real ib1_4 = 17.249e-9,    vl1_4 = 0.1588,     go1_4 = 27.3e-12;
    real ib1_test = 17.249e-9, vl1_test = 0.1588,  go1_test = 27.3e-12;
    real ib2 = 15.589e-9,      vl2 = 0.1584,       go2 = 26.7e-12;
    real ib3 = 15.598e-9,      vl3 = 0.1584,       go3 = 29.4e-12;
    real ib4 = 4.688e-9,       vl4 = 0.1581,       go4 = 8.8e-12;
    real ib4_test = 1.113e-9,  vl4_test = 0.1540,  go4_test = 8.6e-12;
    real c1 = 10.708e-12;        // vout, the core and every cell on it but the trim
    real c_load = 1.003e-12;     // next stage on vout
    real c_trim = 1.181e-12;     // lag trim, on vout in bandpass mode only
    real c2 = 10.624e-12;        // v1
    real v_step = 20e-3;         // vstep about vcm
    real v_hyst = 1.1e-3;        // comparator thresholds, plus and minus
    real t_reset = 20e-6;        // meter reset after test rises

    initial begin : load_parameters
        string file, name;
        real value;
        int fd, count;

        if ($value$plusargs("params=%s", file)) begin
            fd = $fopen(file, "r");
            if (fd == 0) $fatal(1, "shrellow_model: cannot open %s", file);
            while (!$feof(fd)) begin
                count = $fscanf(fd, " %s %f ", name, value);
                if (count == 2) set_parameter(name, value);
                else if (count != -1) $fatal(1, "shrellow_model: cannot read %s", file);
            end
            $fclose(fd);
        end
    end

    // Icarus cannot take a case on a string, hence the chain
    `define PARAMETER(x) else if (name == `"x`") x = value;

    task automatic set_parameter(input string name, input real value);
        if (0) ;
        `PARAMETER(ib1_1)
        `PARAMETER(vl1_1)
        `PARAMETER(go1_1)
        `PARAMETER(ib1_2)
        `PARAMETER(vl1_2)
        `PARAMETER(go1_2)
        `PARAMETER(ib1_4)
        `PARAMETER(vl1_4)
        `PARAMETER(go1_4)
        `PARAMETER(ib1_test)
        `PARAMETER(vl1_test)
        `PARAMETER(go1_test)
        `PARAMETER(ib2)
        `PARAMETER(vl2)
        `PARAMETER(go2)
        `PARAMETER(ib3)
        `PARAMETER(vl3)
        `PARAMETER(go3)
        `PARAMETER(ib4)
        `PARAMETER(vl4)
        `PARAMETER(go4)
        `PARAMETER(ib4_test)
        `PARAMETER(vl4_test)
        `PARAMETER(go4_test)
        `PARAMETER(c1)
        `PARAMETER(c_load)
        `PARAMETER(c_trim)
        `PARAMETER(c2)
        `PARAMETER(v_step)
        `PARAMETER(v_hyst)
        `PARAMETER(t_reset)
        else $fatal(1, "shrellow_model: unknown parameter %s", name);
    endtask

    `undef PARAMETER

    // Gm1 on the word's legs, or on its code-4 leg in test mode. The legs share
    // one load, so their currents and transconductances add.
    real ib1, vl1, go1;

    always @* begin
        real gm1;
        if (test) begin
            ib1 = ib1_test;
            gm1 = ib1_test / vl1_test;
            go1 = go1_test;
        end else begin
            ib1 = (a[0] ? ib1_1 : 0.0) + (a[1] ? ib1_2 : 0.0) + (a[2] ? ib1_4 : 0.0);
            gm1 = (a[0] ? ib1_1 / vl1_1 : 0.0) + (a[1] ? ib1_2 / vl1_2 : 0.0)
                  + (a[2] ? ib1_4 / vl1_4 : 0.0);
            go1 = (a[0] ? go1_1 : 0.0) + (a[1] ? go1_2 : 0.0) + (a[2] ? go1_4 : 0.0);
        end
        vl1 = gm1 > 0.0 ? ib1 / gm1 : 1.0;
    end

    // Gm4 reversed onto its test leg in test mode
    real ib4_now, vl4_now, go4_now;

    always @* begin
        ib4_now = test ? ib4_test : ib4;
        vl4_now = test ? vl4_test : vl4;
        go4_now = test ? go4_test : go4;
    end

    // Node voltages that the OTAs see. The integrator moves them to its
    // predicted state inside a step, so vout and v1 keep the accepted state.
    real vout_node, v1_node;
    real v1;
    real g1_input, g4_plus, g4_minus;
    real i1, i2, i3, i4;

    assign g1_input = test ? v_step : vin;
    assign g4_plus = test ? vout_node : 0.0;
    assign g4_minus = test ? 0.0 : vout_node;

    ota gm1 (.vp(g1_input), .vn(0.0), .vo(vout_node), .ib(ib1), .vl(vl1), .go(go1), .i(i1));
    ota gm2 (.vp(vout_node), .vn(0.0), .vo(v1_node), .ib(TAU_SCALE * ib2), .vl(vl2), .go(TAU_SCALE * go2), .i(i2));
    ota gm3 (.vp(0.0), .vn(v1_node), .vo(vout_node), .ib(TAU_SCALE * ib3), .vl(vl3), .go(TAU_SCALE * go3), .i(i3));
    ota gm4 (.vp(g4_plus), .vn(g4_minus), .vo(vout_node), .ib(ib4_now), .vl(vl4_now), .go(go4_now), .i(i4));

    // test mode: comparator, meter power and the meter
    logic clk_m, cmp_m, rst_n, sdo_m, valid_m, hold_m, hold;

    // hyst_comp's latch is held low while hold is high
    comparator squarer (.v(vout), .enable(test && !hold), .threshold(v_hyst), .out(cmp));

    meter_power power (
        .test(test), .clk(clk), .cmp(cmp), .sdo_m(sdo_m), .valid_m(valid_m), .hold_m(hold_m),
        .reset_delay(t_reset), .clk_m(clk_m), .cmp_m(cmp_m), .rst_n(rst_n),
        .sdo(sdo), .sdo_valid(sdo_valid), .hold(hold)
    );

    f0_meter meter (
        .clk(clk_m), .rst_n(rst_n), .cmp(cmp_m), .sdo(sdo_m), .sdo_valid(valid_m), .hold(hold_m)
    );

    // Heun's method (explicit trapezoidal) at 0.5 us. Forward Euler at this
    // step grows an undamped 1.4 kHz oscillation by about 1.4 % a period, which
    // would move Q by about 2 % and the growth of the test oscillation by about
    // 6 %, while Heun's error is near 1e-7 a period and needs no Newton loop on
    // the tanh. A probe delay of 1 ps lets the OTAs follow the node voltages
    // between the two evaluations of a step.
    localparam real STEP = 0.5e-6;
    localparam real PROBE_NS = 0.001;

    real c_vout;
    real vout_slope, v1_slope, vout_next, v1_next;

    assign c_vout = c1 + c_load + (test ? 0.0 : c_trim);

    initial begin
        vout = 0.0;
        v1 = 0.0;
        vout_node = 0.0;
        v1_node = 0.0;

        forever begin
            // slope at the accepted state
            vout_node = vout;
            v1_node = v1;
            #(PROBE_NS);
            vout_slope = (i1 + i3 + i4) / c_vout;
            v1_slope = i2 / c2;

            // predictor, then slope at its end
            vout_node = vout + STEP * vout_slope;
            v1_node = v1 + STEP * v1_slope;
            #(PROBE_NS);
            vout_next = vout + 0.5 * STEP * (vout_slope + (i1 + i3 + i4) / c_vout);
            v1_next = v1 + 0.5 * STEP * (v1_slope + i2 / c2);

            // hold_sw ties both nodes to vcm
            if (hold) begin
                vout_next = 0.0;
                v1_next = 0.0;
            end

            #(STEP * 1e9 - 2 * PROBE_NS);
            vout = vout_next;
            v1 = v1_next;
        end
    end

endmodule
