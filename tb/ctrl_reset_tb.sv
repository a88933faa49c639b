// ============================================================================
// ctrl_reset_tb.sv : reset test of the routed ctrl netlist
// ============================================================================

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real HALF = 50.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] lc    = 2'bxx;
    logic       line  = 1'bx;

    wire  [3:0] seg, seg_b;
    wire        rng, rng_b, mil, mil_b;

    logic [11:0] unknown = '0;
    int         unknown_outputs;

    ctrl dut (
        .CLK(clk), .RST_N(rst_n), .LC(lc), .LINE(line),
        .SEG(seg), .SEG_B(seg_b), .RNG(rng), .RNG_B(rng_b),
        .MIL(mil), .MIL_B(mil_b)
    );

    // Every output bit that is X or Z at any check is counted once.
    task automatic check(input string when);
        logic [11:0] outputs;
        outputs = {seg, seg_b, rng, rng_b, mil, mil_b};
        for (int index = 0; index < 12; index++) begin
            if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown output bit %0d of {SEG, SEG_B, RNG, RNG_B, MIL, MIL_B} %s: %b",
                         11 - index, when, outputs);
            end
        end
    endtask

    task automatic cycles(input int count, input string when);
        repeat (count) begin
            #(HALF) clk = 1'b1;
            #(HALF / 2) check(when);
            #(HALF / 2) clk = 1'b0;
        end
    endtask

    // Every flop starts unknown, and LC and LINE stay unknown until reset is
    // released, so no output may depend on them under reset.
    initial begin
        #10 rst_n = 1'b0;
        #10 check("with RST_N asserted and CLK stopped");
        cycles(3, "at edges under reset");
        #(HALF / 2) rst_n = 1'b1;
        #1 check("at the release of RST_N");
        #(HALF / 2 - 1) {line, lc} = 3'b1_01;
        cycles(6, "after the release");

        unknown_outputs = $countones(unknown);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
