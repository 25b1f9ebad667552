// ============================================================================
// adc_ctrl_cosim.sv   controller with vector ports for d_cosim
// ============================================================================
`timescale 1ns / 1ps

// d_cosim connects one input vector and one output vector. The first node
// listed on the d_cosim instance is the highest bit of each vector.
module adc_ctrl_cosim (
    input  logic [3:0]  in_bus,
    output logic [13:0] out_bus
);

    adc_ctrl controller (
        .clk      (in_bus[3]),
        .pd       (in_bus[2]),
        .start    (in_bus[1]),
        .cmp      (in_bus[0]),
        .track    (out_bus[13]),
        .rst_ramp (out_bus[12]),
        .eoc      (out_bus[11]),
        .ready    (out_bus[10]),
        .code     (out_bus[9:0])
    );

endmodule
