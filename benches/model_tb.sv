// ============================================================================
// model_tb.sv : open-loop tones through the real-number model
// ============================================================================

`timescale 1ps / 1ps

module model_tb #(
    parameter int  CLASS  = 1,
    parameter int  RANGE  = 0,
    parameter real SUPPLY = 1.8
);
    // Tones are multiples of 50 kHz, so a 20 us window holds whole cycles of
    // each. 1 mV a tone keeps OUT far from its limits.
    localparam int  TONES     = 16;
    localparam real BASE      = 50.0e3;
    localparam real AMPLITUDE = 1.0e-3;
    localparam real START     = 2.0e-6;
    localparam real SETTLE    = 10.0e-6;
    localparam real WINDOW    = 20.0e-6;

    real vdd, vss, vref;
    real drive, amp_in, amp_out, net_out, net_inn;
    logic clk, rst_n, lc0, lc1, line;

    real frequency [0:TONES-1];
    real sum_drive_re [0:TONES-1], sum_drive_im [0:TONES-1];
    real sum_out_re   [0:TONES-1], sum_out_im   [0:TONES-1];
    real sum_inn_re   [0:TONES-1], sum_inn_im   [0:TONES-1];
    real t, phase, cosine, sine, dt, pi;
    int  multiple [0:TONES-1] = '{2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64, 96, 128, 192, 256, 384};
    int  samples;

    // loop opened at the feedback resistor: the amplifier sees the tones at
    // INN, the network sees them at OUT
    piccolo_amp amp (
        .VDD (vdd), .VSS (vss), .VREF (vref), .INN (amp_in), .OUT (amp_out),
        .CLK (clk), .RST_N (rst_n), .LC0 (lc0), .LC1 (lc1), .LINE (line)
    );

    piccolo_rfb net (.IN (vref), .OUT (net_out), .INN (net_inn));

    `include "model_params.svh"

    // ------------------------------------------------------------------------
    // Host: 100 ns clock, reset, class and range
    // ------------------------------------------------------------------------
    initial begin
        clk   = 0;
        rst_n = 0;
        lc0   = CLASS[0];
        lc1   = CLASS[1];
        line  = RANGE[0];
        #200000 rst_n = 1;
    end

    always #50000 clk = ~clk;

    // ------------------------------------------------------------------------
    // Tones and their sums
    // ------------------------------------------------------------------------
    initial begin
        pi      = $acos(-1.0);
        dt      = amp.STEP * 1.0e-12;
        vdd     = SUPPLY;
        vss     = 0.0;
        vref    = SUPPLY / 2;
        amp_in  = vref;
        net_out = vref;
        samples = 0;
        for (int k = 0; k < TONES; k++) begin
            frequency[k]    = BASE * multiple[k];
            sum_drive_re[k] = 0.0;
            sum_drive_im[k] = 0.0;
            sum_out_re[k]   = 0.0;
            sum_out_im[k]   = 0.0;
            sum_inn_re[k]   = 0.0;
            sum_inn_im[k]   = 0.0;
        end
        if (amp.STEP != net.STEP) $fatal(1, "model_tb: amplifier and network steps differ");
    end

    always #(amp.STEP) begin
        t = $realtime * 1.0e-12 - START;
        drive = 0.0;
        if (t > 0.0)
            for (int k = 0; k < TONES; k++)
                drive += AMPLITUDE * $sin(2.0 * pi * frequency[k] * t);
        amp_in  <= vref + drive;
        net_out <= vref + drive;

        // Each output lags its drive by one step, a phase error of
        // 360 f STEP degrees that leaves the gain as it is.
        if (t > SETTLE && t <= SETTLE + WINDOW) begin
            samples++;
            for (int k = 0; k < TONES; k++) begin
                phase  = 2.0 * pi * frequency[k] * t;
                cosine = $cos(phase);
                sine   = $sin(phase);
                sum_drive_re[k] += (amp.INN - vref) * cosine;
                sum_drive_im[k] -= (amp.INN - vref) * sine;
                sum_out_re[k]   += (amp_out - vref) * cosine;
                sum_out_im[k]   -= (amp_out - vref) * sine;
                sum_inn_re[k]   += (net_inn - vref) * cosine;
                sum_inn_im[k]   -= (net_inn - vref) * sine;
            end
        end

        if (t > SETTLE + WINDOW + dt) begin
            $display("code seg=%b rng=%b", amp.seg, amp.rng);
            $display("samples %0d step_ps %0d", samples, amp.STEP);
            for (int k = 0; k < TONES; k++)
                $display("tone %.6e %.9e %.9e %.9e %.9e %.9e %.9e", frequency[k],
                         sum_drive_re[k], sum_drive_im[k], sum_out_re[k], sum_out_im[k],
                         sum_inn_re[k], sum_inn_im[k]);
            $finish;
        end
    end
endmodule
