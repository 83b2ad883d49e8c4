`timescale 1ns / 1ps

// d_cosim maps its node lists onto the ports in declaration order, most significant bit
// first, so the register is reached through one input and one output vector of fixed order
module dac8_cosim (
    input  logic [11:0] drive,
    output logic [8:0]  sense
);

    dac8_ctrl register (
        .clk     (drive[11]),
        .rst_n   (drive[10]),
        .load    (drive[9]),
        .range   (drive[8]),
        .code    (drive[7:0]),
        .pd      (1'b0),
        .q       (sense[7:0]),
        .range_q (sense[8])
    );

    initial $display("dac8_cosim: started");

endmodule
