// ============================================================================
// model_gate_tb.sv : DC gain of piccolo_drive with synthetic parameters
// ============================================================================

`timescale 1ps / 1ps

module model_gate_tb #(
    parameter int CLASS = 3,
    parameter int STEP  = 10000
);
    real vin, out;
    logic clk, rst_n;

    piccolo_drive #(.STEP(STEP), .RLOAD(1.0e3), .CLOAD(1.0e-12)) dut (
        .VDD (1.8), .VSS (0.0), .VREF (0.9), .IN (vin), .OUT (out),
        .CLK (clk), .RST_N (rst_n), .LC0 (CLASS[0]), .LC1 (CLASS[1]), .LINE (1'b0)
    );

    initial begin
        clk   = 0;
        rst_n = 0;
        vin   = 0.9;
        #200000 rst_n = 1;
        #800000 vin = 0.901;
        #30000000 $display("code seg=%b rng=%b mil=%b", dut.seg, dut.rng, dut.mil);
        $display("gain %.12e", (out - 0.9) / 1.0e-3);
        $finish;
    end

    always #50000 clk = ~clk;
endmodule
