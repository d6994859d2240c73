// Single-vector wrapper of sar_ctrl for ngspice's d_cosim, whose Icarus bridge
// maps one input vector and one output vector by bit position.
`timescale 1ns/1ps

module sar_ctrl_cosim (
    input  logic [2:0]  ins,
    output logic [22:0] outs
);

    // The transfer and offset benches start the analog blocks from their operating point,
    // so they keep the first cut's twelve cycles before the first conversion and their
    // read windows.
    sar_ctrl #(.START_CYCLES(2), .WARM_CYCLES(10)) control (
        .clk     (ins[2]),
        .pd      (ins[1]),
        .comp    (ins[0]),
        .sel_ref (outs[22]),
        .sel_sig (outs[21]),
        .az      (outs[20]),
        .track   (outs[19]),
        .rstc    (outs[18]),
        .dac     (outs[17:10]),
        .code    (outs[9:2]),
        .valid   (outs[1]),
        .start   (outs[0])
    );

endmodule
