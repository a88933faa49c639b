// ============================================================================
// ctrl.sv : load-class and range control for piccolo-drive
// ============================================================================

module ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] LC,
    input  logic       LINE,
    output logic [3:0] SEG,
    output logic [3:0] SEG_B,
    output logic       RNG,
    output logic       RNG_B,
    output logic       MIL,
    output logic       MIL_B
);

    // reset code {LINE, LC}: headphone range, class 3
    localparam logic [2:0] RESET_CODE = {1'b0, 2'b11};
    localparam logic [3:0] RESET_SEG  = 4'b0001 << RESET_CODE[1:0];

    // The large Miller capacitor serves the line-out range and classes 2 and 3.
    function automatic logic miller(input logic [2:0] code);
        return code[2] | code[1];
    endfunction

    logic [2:0] meta;
    logic [2:0] sync;
    logic [2:0] prev;

    // CLK must give 4 rising edges after the last change of LC or LINE before
    // it may stop. An edge that the change misses, or meets inside the setup
    // window, does not count.
    //
    // RST_N is released without a synchroniser. At the first edge after
    // release sync and prev reload the reset code and SEG/RNG keep theirs, so
    // a flop that leaves reset one edge late only adds one edge of latency.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            meta <= RESET_CODE;
            sync <= RESET_CODE;
            prev <= RESET_CODE;
            SEG  <= RESET_SEG;
            RNG  <= RESET_CODE[2];
            MIL  <= miller(RESET_CODE);
        end else begin
            meta <= {LINE, LC};
            sync <= meta;
            prev <= sync;
            if (sync == prev) begin
                SEG <= 4'b0001 << sync[1:0];
                RNG <= sync[2];
                MIL <= miller(sync);
            end
        end
    end

    // complementary outputs
    assign SEG_B = ~SEG;
    assign RNG_B = ~RNG;
    assign MIL_B = ~MIL;

endmodule
