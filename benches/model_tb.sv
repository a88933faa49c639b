// ============================================================================
// model_tb.sv : closed-loop tones through the real-number model
// ============================================================================

`timescale 1ps / 1ps

module model_tb #(
    parameter int  RANGE  = 0,
    parameter real SUPPLY = 1.8,
    parameter real RLOAD  = 32.0,
    parameter int  STEP   = 2000
);
    // Tones are multiples of 50 kHz, so a 20 us window holds whole cycles of
    // each. 10 uV a tone keeps O2 inside the flat middle of the output
    // stage's nonlinear table, so the loop is read at its operating point.
    localparam int  TONES     = 16;
    localparam real BASE      = 50.0e3;
    localparam real AMPLITUDE = 10.0e-6;
    localparam real START     = 2.0e-6;
    localparam real SETTLE    = 10.0e-6;
    localparam real WINDOW    = 20.0e-6;

    real vdd, vss, vref, vin, in_used;
    real out_light, out_heavy;
    logic clk, rst_n, line;

    real frequency [0:TONES-1];
    real sum_in_re    [0:TONES-1], sum_in_im    [0:TONES-1];
    real sum_light_re [0:TONES-1], sum_light_im [0:TONES-1];
    real sum_heavy_re [0:TONES-1], sum_heavy_im [0:TONES-1];
    real t, phase, cosine, sine, dt, pi, drive;
    int  multiple [0:TONES-1] = '{2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64, 96, 128, 192, 256, 384};
    int  samples;

    // the model_ugb load with class 1, and 10 nF with class 3
    piccolo_drive #(.STEP(STEP), .RLOAD(RLOAD), .CLOAD(100.0e-12)) light (
        .VDD (vdd), .VSS (vss), .VREF (vref), .IN (vin), .OUT (out_light),
        .CLK (clk), .RST_N (rst_n), .LC0 (1'b1), .LC1 (1'b0), .LINE (line)
    );

    piccolo_drive #(.STEP(STEP), .RLOAD(RLOAD), .CLOAD(10.0e-9)) heavy (
        .VDD (vdd), .VSS (vss), .VREF (vref), .IN (vin), .OUT (out_heavy),
        .CLK (clk), .RST_N (rst_n), .LC0 (1'b1), .LC1 (1'b1), .LINE (line)
    );

    // ------------------------------------------------------------------------
    // Host: 100 ns clock, reset, class and range
    // ------------------------------------------------------------------------
    initial begin
        clk   = 0;
        rst_n = 0;
        line  = RANGE[0];
        #200000 rst_n = 1;
    end

    always #50000 clk = ~clk;

    // ------------------------------------------------------------------------
    // Tones and their sums
    // ------------------------------------------------------------------------
    initial begin
        pi      = $acos(-1.0);
        dt      = STEP * 1.0e-12;
        vdd     = SUPPLY;
        vss     = 0.0;
        vref    = SUPPLY / 2;
        vin     = vref;
        in_used = vref;
        samples = 0;
        for (int k = 0; k < TONES; k++) begin
            frequency[k]    = BASE * multiple[k];
            sum_in_re[k]    = 0.0;
            sum_in_im[k]    = 0.0;
            sum_light_re[k] = 0.0;
            sum_light_im[k] = 0.0;
            sum_heavy_re[k] = 0.0;
            sum_heavy_im[k] = 0.0;
        end
    end

    // A driver's step at time t reads the IN set at t - STEP, and its OUT
    // shows at t + STEP. OUT read here is therefore paired with the IN read
    // one step earlier, in_used.
    always #(STEP) begin
        t = $realtime * 1.0e-12 - START;
        if (t > SETTLE && t <= SETTLE + WINDOW) begin
            samples++;
            for (int k = 0; k < TONES; k++) begin
                phase  = 2.0 * pi * frequency[k] * t;
                cosine = $cos(phase);
                sine   = $sin(phase);
                sum_in_re[k]    += (in_used - vref) * cosine;
                sum_in_im[k]    -= (in_used - vref) * sine;
                sum_light_re[k] += (out_light - vref) * cosine;
                sum_light_im[k] -= (out_light - vref) * sine;
                sum_heavy_re[k] += (out_heavy - vref) * cosine;
                sum_heavy_im[k] -= (out_heavy - vref) * sine;
            end
        end
        in_used = vin;

        drive = 0.0;
        if (t > 0.0)
            for (int k = 0; k < TONES; k++)
                drive += AMPLITUDE * $sin(2.0 * pi * frequency[k] * t);
        vin <= vref + drive;

        if (t > SETTLE + WINDOW) begin
            $display("code light seg=%b rng=%b mil=%b", light.seg, light.rng, light.mil);
            $display("code heavy seg=%b rng=%b mil=%b", heavy.seg, heavy.rng, heavy.mil);
            $display("samples %0d step_ps %0d", samples, STEP);
            for (int k = 0; k < TONES; k++) begin
                $display("tone light %.6e %.9e %.9e %.9e %.9e", frequency[k],
                         sum_in_re[k], sum_in_im[k], sum_light_re[k], sum_light_im[k]);
                $display("tone heavy %.6e %.9e %.9e %.9e %.9e", frequency[k],
                         sum_in_re[k], sum_in_im[k], sum_heavy_re[k], sum_heavy_im[k]);
            end
            $finish;
        end
    end
endmodule
