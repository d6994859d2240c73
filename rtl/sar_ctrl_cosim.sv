// Single-vector wrapper of sar_ctrl for ngspice's d_cosim, whose Icarus bridge
// maps one input vector and one output vector by bit position.
`timescale 1ns/1ps

module sar_ctrl_cosim (
    input  logic [2:0]  ins,
    output logic [22:0] outs
);

    sar_ctrl control (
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
        .preset  (outs[0])
    );

endmodule
