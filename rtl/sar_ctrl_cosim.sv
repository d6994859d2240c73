// Single-vector wrapper of sar_ctrl for ngspice's d_cosim, whose Icarus bridge
// maps one input vector and one output vector by bit position.
`timescale 1ns/1ps

module sar_ctrl_cosim (
    input  logic [2:0]  ins,
    output logic [23:0] outs
);

    sar_ctrl control (
        .clk     (ins[2]),
        .pd      (ins[1]),
        .comp    (ins[0]),
        .sel_ref (outs[23]),
        .sel_sig (outs[22]),
        .az      (outs[21]),
        .track   (outs[20]),
        .rstc    (outs[19]),
        .dac     (outs[18:11]),
        .code    (outs[10:3]),
        .valid   (outs[2]),
        .start   (outs[1]),
        .preset  (outs[0])
    );

endmodule
