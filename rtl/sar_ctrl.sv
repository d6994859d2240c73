// Conversion controller of the hakion channel.
// CLK is gated by PD at the input, and PD release passes a two-flop synchronizer
// before the sequencer runs. START is high from release through START_CYCLES more
// cycles while the bias precharges its reference loop and the storage gate; then the
// sequencer holds the cycle-1 state (reference selected, auto-zero loop closed) for
// WARM_CYCLES, and runs 12-cycle conversions: auto-zero, two settling cycles, eight
// SAR decisions MSB first, and a cycle that loads CODE and pulses VALID. Node C is in
// reset except in cycle 1, where PRESET drives it to the clamp level in the first half
// and the weak clamp alone holds it in the second.
`timescale 1ns/1ps

module sar_ctrl #(
    // 2 + 7 + 15 cycles before the first conversion, whose code is loaded 35 cycles
    // after release at the latest clock phase (2.92 us, within the 3 us of wake-up)
    parameter int START_CYCLES = 7,
    parameter int WARM_CYCLES = 15
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       comp,
    output logic       sel_ref,
    output logic       sel_sig,
    output logic       az,
    output logic       track,
    output logic       rstc,
    output logic [7:0] dac,
    output logic [7:0] code,
    output logic       valid,
    output logic       start,
    output logic       preset
);

    localparam int LAST_CYCLE = 11;
    localparam int FIRST_SAR = 3;
    localparam int LAST_SAR = 10;

    logic       gclk;
    logic       reset_n;
    logic [1:0] sync;
    logic       run;
    logic [3:0] starting;
    logic [4:0] warm;
    logic [3:0] cycle;
    logic [3:0] starting_next;
    logic [4:0] warm_next;
    logic [3:0] cycle_next;
    logic       sar;
    logic [7:0] result;
    logic [7:0] trial;
    logic       az_late;

    // clock gate and the active-low reset that every register shares
    assign gclk = clk & ~pd;
    assign reset_n = ~pd;

    // PD release synchronizer
    always_ff @(posedge gclk or negedge reset_n) begin
        if (!reset_n) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    end
    assign run = sync[1];

    // sequencer
    always_comb begin
        starting_next = starting;
        warm_next     = warm;
        cycle_next    = cycle;
        if (!run) begin
            starting_next = 4'(START_CYCLES);
            warm_next     = 5'(WARM_CYCLES);
            cycle_next    = '0;
        end else if (starting != 0) begin
            starting_next = starting - 4'd1;
        end else if (warm != 0) begin
            warm_next = warm - 5'd1;
        end else if (cycle == 4'(LAST_CYCLE)) begin
            cycle_next = '0;
        end else begin
            cycle_next = cycle + 4'd1;
        end
    end

    always_ff @(posedge gclk or negedge reset_n) begin
        if (!reset_n) begin
            starting <= 4'(START_CYCLES);
            warm     <= 5'(WARM_CYCLES);
            cycle    <= '0;
        end else begin
            starting <= starting_next;
            warm     <= warm_next;
            cycle    <= cycle_next;
        end
    end

    // START is set in power-down, so it is already high at release; the channel gates it
    // with PD, which keeps the start switches open while the bias is off.
    always_ff @(posedge gclk or negedge reset_n) begin
        if (!reset_n) start <= 1'b1;
        else          start <= starting_next != 0;
    end

    // registered controls, decoded from the next state so that they never glitch
    always_ff @(posedge gclk or negedge reset_n) begin
        if (!reset_n) begin
            sel_ref <= 1'b0;
            sel_sig <= 1'b0;
            az      <= 1'b0;
            track   <= 1'b0;
            sar     <= 1'b0;
        end else begin
            sel_ref <= cycle_next == 0 || cycle_next == 4'(LAST_CYCLE);
            sel_sig <= cycle_next != 0 && cycle_next != 4'(LAST_CYCLE);
            az      <= cycle_next == 0;
            // the hold follows the reference again in the last cycle, so that cycle 1
            // starts settled whatever the conversion before it held
            track   <= cycle_next <= 4'd2 || cycle_next == 4'(LAST_CYCLE);
            sar     <= cycle_next >= 4'(FIRST_SAR) && cycle_next <= 4'(LAST_SAR);
        end
    end

    // node C is released in the second half of a SAR cycle and for the whole of cycle 1
    assign rstc = ~(sar & ~clk) & ~az;

    // PRESET covers the first half of cycle 1, or of the warm phase. az_late rises at the
    // falling edge after az, so the AND never glitches at either end of cycle 1.
    always_ff @(negedge gclk or negedge reset_n) begin
        if (!reset_n) az_late <= 1'b0;
        else          az_late <= az;
    end
    assign preset = az & ~az_late;

    // SAR register: the decision of the cycle that ends is read at its last edge
    assign trial = 8'h80 >> (cycle - 4'(FIRST_SAR));

    always_ff @(posedge gclk or negedge reset_n) begin
        if (!reset_n) begin
            result <= 8'h80;
        end else if (run && warm == 0 && cycle >= 4'(FIRST_SAR) && cycle < 4'(LAST_SAR)) begin
            result <= (comp ? result : result & ~trial) | (trial >> 1);
        end else begin
            result <= 8'h80;
        end
    end
    assign dac = result;

    // code register and VALID
    always_ff @(posedge gclk or negedge reset_n) begin
        if (!reset_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= run && warm == 0 && cycle == 4'(LAST_SAR);
            if (run && warm == 0 && cycle == 4'(LAST_SAR))
                code <= comp ? result : result & ~trial;
        end
    end

endmodule
