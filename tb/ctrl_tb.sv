// ============================================================================
// ctrl_tb.sv : self-checking testbench of ctrl against ctrl_model
// ============================================================================

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real HALF = 50.0;

    // codes as {LINE, LC}
    localparam logic [2:0] RESET_CODE = 3'b0_11;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] lc    = 2'd0;
    logic       line  = 1'b1;

    logic [3:0] seg, seg_b, model_seg;
    logic       rng, rng_b, model_rng;
    logic       mil, mil_b, model_mil;

    int    failures  = 0;
    string case_name = "reset";

    ctrl dut (
        .CLK(clk), .RST_N(rst_n), .LC(lc), .LINE(line),
        .SEG(seg), .SEG_B(seg_b), .RNG(rng), .RNG_B(rng_b),
        .MIL(mil), .MIL_B(mil_b)
    );

    ctrl_model model (
        .CLK(clk), .RST_N(rst_n), .LC(lc), .LINE(line),
        .SEG(model_seg), .RNG(model_rng), .MIL(model_mil)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    function automatic logic [3:0] segment(input logic [2:0] code);
        return 4'b0001 << code[1:0];
    endfunction

    function automatic string name(input logic [2:0] code);
        string range_name;
        range_name = code[2] ? "line-out" : "headphone";
        return $sformatf("class %0d %s", code[1:0], range_name);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s at %0t ps (SEG %b SEG_B %b RNG %b RNG_B %b MIL %b MIL_B %b)",
                 case_name, message, $time, seg, seg_b, rng, rng_b, mil, mil_b);
    endtask

    function automatic logic shows(input logic [2:0] code);
        return seg === segment(code) && rng === code[2] && mil === (code[2] | code[1]);
    endfunction

    // against the model, and each output against its complement
    task automatic compare();
        if (seg !== model_seg || rng !== model_rng || mil !== model_mil)
            fail($sformatf("model gives SEG %b RNG %b MIL %b", model_seg, model_rng, model_mil));
        if (seg_b !== ~seg || rng_b !== ~rng || mil_b !== ~mil)
            fail("complement outputs disagree");
    endtask

    task automatic expect_code(input logic [2:0] code, input string when);
        compare();
        if (!shows(code))
            fail($sformatf("%s, expected %s", when, name(code)));
    endtask

    task automatic expect_either(input logic [2:0] old_code, input logic [2:0] new_code,
                                 input string when);
        compare();
        if (!shows(old_code) && !shows(new_code))
            fail($sformatf("%s, expected %s or %s", when, name(old_code), name(new_code)));
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Each cycle starts and ends with CLK low, halfway between rising edges,
    // and the outputs are compared with the model after every rising edge.
    task automatic cycles(input int count);
        repeat (count) begin
            #(HALF) clk = 1'b1;
            #1 compare();
            #(HALF - 1) clk = 1'b0;
        end
    endtask

    task automatic drive(input logic [2:0] code);
        {line, lc} = code;
    endtask

    // one rising edge under reset, and the release 75 ns before the next
    task automatic reset_pulse();
        #(HALF / 2) rst_n = 1'b0;
        #1 expect_code(RESET_CODE, "while RST_N is asserted");
        #(HALF / 2 - 1) clk = 1'b1;
        #1 expect_code(RESET_CODE, "at an edge under reset");
        #(HALF - 1) clk = 1'b0;
        #(HALF / 2) rst_n = 1'b1;
    endtask

    // from reset: the new code must appear on the fourth edge, not before
    task automatic from_reset(input logic [2:0] code);
        case_name = $sformatf("from reset to %s", name(code));
        reset_pulse();
        drive(code);
        cycles(3);
        expect_code(RESET_CODE, "three edges after the change");
        cycles(1);
        expect_code(code, "four edges after the change");
        cycles(4);
        expect_code(code, "eight edges after the change");
    endtask

    // settled on a code, from reset
    task automatic settle(input logic [2:0] code);
        reset_pulse();
        drive(code);
        cycles(6);
        if (!shows(code))
            fail($sformatf("did not settle on %s", name(code)));
    endtask

    // The bits of the request change one per rising edge, in the order that
    // order gives ("0" is LC[0], "2" is LINE). No intermediate code may appear.
    task automatic skewed(input logic [2:0] old_code, input logic [2:0] new_code,
                          input string order);
        logic [2:0] request;
        int         bit_index;
        case_name = $sformatf("skewed %s to %s, bits in the order %s", name(old_code),
                              name(new_code), order);
        settle(old_code);
        request = old_code;
        for (int step = 0; step < order.len(); step++) begin
            bit_index = order[step] - 8'h30;
            if (request[bit_index] != new_code[bit_index]) begin
                request[bit_index] = new_code[bit_index];
                drive(request);
                cycles(1);
                expect_either(old_code, new_code, "while the bits change");
            end
        end
        repeat (3) begin
            cycles(1);
            expect_either(old_code, new_code, "after the last bit");
        end
        expect_code(new_code, "four edges after the last bit");
    endtask

    // The request changes inside the setup window of one edge: early bits
    // just before it, late bits just after. That edge does not count.
    task automatic setup_window(input logic [2:0] old_code, input logic [2:0] new_code,
                                input logic [2:0] early, input string label);
        case_name = $sformatf("setup window, %s, %s to %s", label, name(old_code),
                              name(new_code));
        settle(old_code);
        #(HALF - 0.01) drive((new_code & early) | (old_code & ~early));
        #0.01 clk = 1'b1;
        #0.01 drive(new_code);
        #1 expect_either(old_code, new_code, "at the edge of the change");
        #(HALF - 1.01) clk = 1'b0;
        repeat (4) begin
            cycles(1);
            expect_either(old_code, new_code, "after the change");
        end
        expect_code(new_code, "four edges after the edge of the change");
    endtask

    // Four edges after the change CLK stops, low or high, and the code holds.
    task automatic clock_stop(input logic [2:0] old_code, input logic [2:0] new_code,
                              input logic stop_high);
        case_name = $sformatf("clock stops %s, %s to %s", stop_high ? "high" : "low",
                              name(old_code), name(new_code));
        settle(old_code);
        drive(new_code);
        cycles(3);
        #(HALF) clk = 1'b1;
        #1 expect_code(new_code, "on the fourth edge");
        if (!stop_high)
            #(HALF - 1) clk = 1'b0;
        repeat (10) begin
            #1000 expect_code(new_code, "with CLK stopped");
        end
        if (stop_high)
            #(HALF - 1) clk = 1'b0;
    endtask

    // RST_N asserted between edges while running, then released with the
    // request unchanged.
    task automatic reset_in_run(input logic [2:0] code, input logic [2:0] pending);
        case_name = $sformatf("reset in mid-run, %s with %s requested", name(code),
                              name(pending));
        settle(code);
        drive(pending);
        cycles(2);
        #(HALF + 20) clk = 1'b1;
        rst_n = 1'b0;
        #1 expect_code(RESET_CODE, "just after RST_N is asserted");
        #(HALF - 21) clk = 1'b0;
        cycles(3);
        expect_code(RESET_CODE, "with CLK running under reset");
        #(HALF / 2) rst_n = 1'b1;
        #(HALF / 2);
        cycles(3);
        expect_code(RESET_CODE, "three edges after the release");
        cycles(1);
        expect_code(pending, "four edges after the release");
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        // reset code from power-up, with CLK running
        #1 rst_n = 1'b0;
        #1 expect_code(RESET_CODE, "at power-up under reset");
        #(2 * HALF - 2);
        cycles(3);
        expect_code(RESET_CODE, "with CLK running under reset");
        rst_n = 1'b1;

        // every class and range
        for (int code = 0; code < 8; code++)
            from_reset(code[2:0]);

        // two bits one edge apart, in both orders
        skewed(3'b0_00, 3'b0_11, "012");
        skewed(3'b0_00, 3'b0_11, "102");
        skewed(3'b0_11, 3'b0_00, "012");
        skewed(3'b0_11, 3'b0_00, "102");
        skewed(3'b1_01, 3'b1_10, "012");
        skewed(3'b1_01, 3'b1_10, "102");
        skewed(3'b1_10, 3'b1_01, "012");
        skewed(3'b0_00, 3'b1_01, "201");
        skewed(3'b0_00, 3'b1_01, "021");

        // three bits, one edge apart
        skewed(3'b0_00, 3'b1_11, "012");
        skewed(3'b1_11, 3'b0_00, "210");

        // inside the setup window
        setup_window(3'b0_01, 3'b1_10, 3'b111, "whole change before the edge");
        setup_window(3'b0_01, 3'b1_10, 3'b000, "whole change after the edge");
        setup_window(3'b0_00, 3'b0_11, 3'b001, "LC[0] before and LC[1] after");
        setup_window(3'b0_00, 3'b0_11, 3'b010, "LC[1] before and LC[0] after");
        setup_window(3'b1_10, 3'b0_01, 3'b100, "LINE before and LC after");

        // CLK stops four edges after the last change
        clock_stop(3'b0_11, 3'b0_00, 1'b0);
        clock_stop(3'b0_00, 3'b1_10, 1'b1);
        clock_stop(3'b1_10, 3'b0_01, 1'b0);

        // RST_N in mid-run
        reset_in_run(3'b1_01, 3'b1_01);
        reset_in_run(3'b0_00, 3'b1_10);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
