// =============================================================================
// nartic_cal_cosim.sv       nartic_cal with one vector each way
// =============================================================================

// vlnggen orders the ports of the top module by itself, so the d_cosim
// instance sees exactly one input and one output vector, MSB first.
module nartic_cal_cosim (
    input  logic [2:0] in_bits,
    output logic [6:0] out_bits
);

    nartic_cal calibration (
        .clk     (in_bits[0]),
        .rstn    (in_bits[1]),
        .cmp     (in_bits[2]),
        .dout    (out_bits[6]),
        .caldone (out_bits[5]),
        .cal     (out_bits[4]),
        .trim    (out_bits[3:0])
    );

endmodule
