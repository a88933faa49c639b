// ============================================================================
// ctrl_model.sv : reference model of the load-class and range control
// ============================================================================

module ctrl_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] LC,
    input  logic       LINE,
    output logic [3:0] SEG,
    output logic       RNG,
    output logic       MIL
);

    // request as {range, load class}
    localparam logic [2:0] HEADPHONE_CLASS3 = 3'b0_11;

    logic [2:0] first;
    logic [2:0] second;
    logic [2:0] last_sample;
    logic [2:0] code;
    logic [1:0] load_class;

    // Two synchronising flops, then a register of the last synchronised
    // sample. The code moves only when two samples in a row agree.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            first       <= HEADPHONE_CLASS3;
            second      <= HEADPHONE_CLASS3;
            last_sample <= HEADPHONE_CLASS3;
            code        <= HEADPHONE_CLASS3;
        end else begin
            first       <= {LINE, LC};
            second      <= first;
            last_sample <= second;
            if (second == last_sample)
                code <= second;
        end
    end

    // one segment per load class
    assign load_class = code[1:0];
    assign RNG        = code[2];
    assign MIL        = code[2] || load_class >= 2'd2;

    always_comb begin
        case (load_class)
            2'd0:    SEG = 4'b0001;
            2'd1:    SEG = 4'b0010;
            2'd2:    SEG = 4'b0100;
            default: SEG = 4'b1000;
        endcase
    end

endmodule
