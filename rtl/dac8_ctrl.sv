module dac8_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [7:0] code,
    input  logic       range,
    input  logic       pd,
    output logic [7:0] q,
    output logic       range_q
);

    logic [7:0] code_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q  <= 8'd0;
            range_q <= 1'b0;
        end else if (load) begin
            code_q  <= code;
            range_q <= range;
        end
    end

    // power-down sends every ladder leg to vss and leaves the register as it is
    assign q = pd ? 8'd0 : code_q;

endmodule
