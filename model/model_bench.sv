`timescale 1ns / 1ps

// Runs of the channel model for the model bench, chosen by +mode:
//   impulse  response to a short input pulse, its spectrum, then f0, Q and gain
//   tone     sine of +amplitude (V peak) at +frequency, vout written to +wave
//   test     test entry at 1 ms, the first code read from sdo
// +code sets the gain word (1 unless given) and +params the model's parameters.

module model_bench;

    real vin;
    logic [2:0] a;
    logic test;
    logic clk;
    real vout;
    logic cmp, sdo, sdo_valid;

    shrellow_model dut (
        .vin(vin), .a(a), .test(test), .clk(clk),
        .vout(vout), .cmp(cmp), .sdo(sdo), .sdo_valid(sdo_valid)
    );

    // tester clock
    initial clk = 1'b0;
    always #5000 clk = ~clk;

    localparam real PI = 3.141592653589793;
    localparam real SAMPLE = 4e-6;

    string mode, wave;
    int code;
    real amplitude, frequency;

    initial begin
        vin = 0.0;
        test = 1'b0;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: no +mode");
        if (!$value$plusargs("code=%d", code)) code = 1;
        a = code[2:0];
        if (mode == "impulse") run_impulse();
        else if (mode == "tone") run_tone();
        else if (mode == "test") run_test();
        else $fatal(1, "model_bench: unknown mode %s", mode);
        $finish;
    end

    // Spectrum of the pulse response on a log grid, 500 points a decade from
    // 400 Hz to 6 kHz, by rotating phasors sampled every 4 us. The pulse is
    // 1 mV for 1 us, small enough for every tanh to stay linear.
    localparam int POINTS = 589;
    localparam real PULSE = 1e-3;
    localparam real WIDTH = 1e-6;

    task automatic run_impulse();
        real re[POINTS], im[POINTS], rot_re[POINTS], rot_im[POINTS], ph_re[POINTS], ph_im[POINTS];
        real f[POINTS], gain[POINTS];
        real t, t0, x, y, peak, half_power, f_low, f_high, f0, q;
        int k, n, top;

        for (k = 0; k < POINTS; k++) begin
            f[k] = 400.0 * 10.0 ** (k / 500.0);
            re[k] = 0.0;
            im[k] = 0.0;
            ph_re[k] = 1.0;
            ph_im[k] = 0.0;
            rot_re[k] = $cos(2.0 * PI * f[k] * SAMPLE);
            rot_im[k] = -$sin(2.0 * PI * f[k] * SAMPLE);
        end

        // pulse, placed between steps of the model
        #(100e3 + 250);
        vin = PULSE;
        #(WIDTH * 1e9);
        vin = 0.0;
        t0 = 100e-6 + 250e-9;

        // 20 ms of response, about 22 time constants at f0 = 1.4 kHz and Q = 4
        for (n = 0; n < 5000; n++) begin
            #(SAMPLE * 1e9);
            for (k = 0; k < POINTS; k++) begin
                re[k] += vout * ph_re[k];
                im[k] += vout * ph_im[k];
                x = ph_re[k] * rot_re[k] - ph_im[k] * rot_im[k];
                y = ph_re[k] * rot_im[k] + ph_im[k] * rot_re[k];
                ph_re[k] = x;
                ph_im[k] = y;
            end
        end

        // peak and -3 dB points, interpolated linearly between grid points
        top = 0;
        for (k = 0; k < POINTS; k++) begin
            gain[k] = SAMPLE * $sqrt(re[k] ** 2 + im[k] ** 2) / (PULSE * WIDTH);
            if (gain[k] > gain[top]) top = k;
        end
        peak = gain[top];
        if (top == 0 || top == POINTS - 1) $fatal(1, "model_bench: the peak is at the half_power of the grid");
        half_power = peak / $sqrt(2.0);
        f_low = 0.0;
        f_high = 0.0;
        for (k = top; k > 0; k--)
            if (gain[k - 1] < half_power) begin
                f_low = f[k - 1] + (f[k] - f[k - 1]) * (half_power - gain[k - 1]) / (gain[k] - gain[k - 1]);
                break;
            end
        for (k = top; k < POINTS - 1; k++)
            if (gain[k + 1] < half_power) begin
                f_high = f[k] + (f[k + 1] - f[k]) * (gain[k] - half_power) / (gain[k] - gain[k + 1]);
                break;
            end
        if (f_low == 0.0 || f_high == 0.0) $fatal(1, "model_bench: no -3 dB point within the grid");
        f0 = $sqrt(f_low * f_high);
        q = f0 / (f_high - f_low);
        $display("f0_model_hz = %.4f", f0);
        $display("q_model = %.5f", q);
        $display("gain_model = %.5f", peak);
    endtask

    // Sine from time 0, settled over +settle periods (12 unless given), then
    // five periods written to +wave as time and vout
    task automatic run_tone();
        int fd, n, settle, steps;
        real t;

        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_bench: no +amplitude");
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model_bench: no +frequency");
        if (!$value$plusargs("wave=%s", wave)) $fatal(1, "model_bench: no +wave");
        if (!$value$plusargs("settle=%d", settle)) settle = 12;
        fd = $fopen(wave, "w");
        if (fd == 0) $fatal(1, "model_bench: cannot write %s", wave);

        steps = $rtoi((settle + 5) / frequency / 0.5e-6) + 1;
        for (n = 0; n < steps; n++) begin
            t = n * 0.5e-6;
            vin = amplitude * $sin(2.0 * PI * frequency * t);
            #500;
            if (t >= settle / frequency)
                $fdisplay(fd, "%.9e %.9e", $realtime * 1e-9, vout);
        end
        $fclose(fd);
    endtask

    // Test entry at 1 ms under no input, then the first word of sdo, read at
    // the falling clock edges while sdo_valid is high
    task automatic run_test();
        int bits, value, edges;
        real t_test, t_word;

        edges = 0;
        fork
            forever @(posedge cmp) edges++;
        join_none

        #1e6;
        test = 1'b1;
        t_test = $realtime;
        fork : wait_word
            @(posedge sdo_valid);
            #20e6 $fatal(1, "model_bench: no code within 20 ms of test entry");
        join_any
        disable wait_word;
        t_word = $realtime;

        value = 0;
        for (bits = 0; bits < 10; bits++) begin
            @(negedge clk);
            if (!sdo_valid) $fatal(1, "model_bench: sdo_valid fell after %0d bits", bits);
            value = value * 2 + sdo;
        end
        $display("code = %0d", value);
        $display("t_code_ms = %.4f", (t_word - t_test) * 1e-6);
        $display("cmp_rises = %0d", edges);
        $display("f0_code_hz = %.4f", 2.0 * 100e3 / value);
    endtask

endmodule
