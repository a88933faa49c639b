// ============================================================================
// model_records_tb.sv : closed-loop tone through the real-number model
// ============================================================================

`timescale 1ps / 1ps

module model_records_tb #(
    parameter int  STEP      = 10000,
    parameter int  RANGE     = 0,
    parameter int  CLASS     = 1,
    parameter real SUPPLY    = 1.8,
    parameter real RLOAD     = 32.0,
    parameter real CLOAD     = 100.0e-12,
    parameter real FREQUENCY = 1.0e3,
    parameter real LEVEL     = 1.0,
    parameter int  SETTLE    = 1,
    parameter int  PERIODS   = 1,
    parameter int  HARMONICS = 10,
    // class step: change LC to NEW_CLASS at CHANGE and back at RETURN
    // seconds after the tone starts; 0 leaves LC alone
    parameter int  NEW_CLASS = 2,
    parameter real CHANGE    = 0.0,
    parameter real RETURN    = 0.0,
    parameter real DETAIL    = 10.0e-6,
    parameter int  DECIMATE  = 100
);
    localparam real START = 2.0e-6;

    real vdd, vss, vref, vin;
    real out, out_held;
    logic clk, rst_n, line;
    logic [1:0] lc, lc_held;

    real t, dt, pi, theta, cosine, sine, ck, sk, next_ck;
    real sum_re [1:HARMONICS];
    real sum_im [1:HARMONICS];
    real worst [0:1];
    real last_miss [0:1];
    real difference;
    int  samples, step_count, phase;
    bit  changing;

    // driver under test, and a copy that holds its class
    piccolo_drive #(.STEP(STEP), .RLOAD(RLOAD), .CLOAD(CLOAD)) dut (
        .VDD (vdd), .VSS (vss), .VREF (vref), .IN (vin), .OUT (out),
        .CLK (clk), .RST_N (rst_n), .LC0 (lc[0]), .LC1 (lc[1]), .LINE (line)
    );

    if (CHANGE > 0.0) begin : held
        piccolo_drive #(.STEP(STEP), .RLOAD(RLOAD), .CLOAD(CLOAD)) dut (
            .VDD (vdd), .VSS (vss), .VREF (vref), .IN (vin), .OUT (out_held),
            .CLK (clk), .RST_N (rst_n), .LC0 (lc_held[0]), .LC1 (lc_held[1]), .LINE (line)
        );
    end

    // ------------------------------------------------------------------------
    // Host: 100 ns clock, reset, class and range
    // ------------------------------------------------------------------------
    initial begin
        clk     = 0;
        rst_n   = 0;
        lc      = CLASS[1:0];
        lc_held = CLASS[1:0];
        line    = RANGE[0];
        #200000 rst_n = 1;
    end

    always #50000 clk = ~clk;

    // ------------------------------------------------------------------------
    // Tone, harmonic sums and the class step
    // ------------------------------------------------------------------------
    initial begin
        pi       = $acos(-1.0);
        dt       = STEP * 1.0e-12;
        vdd      = SUPPLY;
        vss      = 0.0;
        vref     = SUPPLY / 2;
        vin      = vref;
        samples  = 0;
        changing = (CHANGE > 0.0);
        step_count = 0;
        for (int k = 0; k < 2; k++) begin
            worst[k]     = 0.0;
            last_miss[k] = -1.0;
        end
        for (int k = 1; k <= HARMONICS; k++) begin
            sum_re[k] = 0.0;
            sum_im[k] = 0.0;
        end
    end

    // The amplifier's gain is -1, so the input carries the output's level.
    always #(STEP) begin
        t = $realtime * 1.0e-12 - START;
        if (t > 0.0) vin <= vref + 0.5 * LEVEL * $sin(2.0 * pi * FREQUENCY * t);

        if (changing && t >= CHANGE && t < RETURN) lc <= NEW_CLASS[1:0];
        if (changing && t >= RETURN) lc <= CLASS[1:0];

        // window of whole periods after SETTLE periods, one step late for
        // OUT, which lags its input by a step
        if (t > SETTLE / FREQUENCY + dt && t <= (SETTLE + PERIODS) / FREQUENCY + dt) begin
            samples++;
            theta  = 2.0 * pi * FREQUENCY * (t - dt);
            cosine = $cos(theta);
            sine   = $sin(theta);
            ck     = cosine;
            sk     = sine;
            for (int k = 1; k <= HARMONICS; k++) begin
                sum_re[k] += (out - vref) * ck;
                sum_im[k] -= (out - vref) * sk;
                next_ck = ck * cosine - sk * sine;
                sk      = sk * cosine + ck * sine;
                ck      = next_ck;
            end
        end

        // Difference from the copy that holds its class, for each change:
        // its worst and the last time that it exceeds 1 mV. Every step is
        // printed for DETAIL after a change, every DECIMATE-th step later.
        if (changing && t >= CHANGE) begin
            phase      = (t >= RETURN) ? 1 : 0;
            difference = out - out_held;
            if (difference > 1.0e-3 || difference < -1.0e-3) last_miss[phase] = t;
            if (difference > worst[phase])  worst[phase] = difference;
            if (-difference > worst[phase]) worst[phase] = -difference;
            if (t - CHANGE < DETAIL || (t >= RETURN && t - RETURN < DETAIL) || step_count % DECIMATE == 0)
                $display("difference %.9e %.9e", t, difference);
            step_count++;
        end

        if (t > (SETTLE + PERIODS) / FREQUENCY + 2.0 * dt) begin
            $display("code seg=%b rng=%b mil=%b", dut.seg, dut.rng, dut.mil);
            $display("samples %0d", samples);
            for (int k = 1; k <= HARMONICS; k++)
                $display("harmonic %0d %.9e %.9e", k, sum_re[k], sum_im[k]);
            if (changing)
                for (int k = 0; k < 2; k++)
                    $display("change %0d worst %.9e last_miss %.9e", k, worst[k], last_miss[k]);
            $finish;
        end
    end
endmodule
