//------------------------------------------------------------------------------
// pll_control_cosim.sv  pll_control with one input and one output vector
//------------------------------------------------------------------------------
// ngspice's d_cosim maps its ports by position, so every port is packed into
// one vector each way. The first node of each d_cosim list is the vector's
// top bit, so the concatenations below read in the order of the deck's lists.
// feedback, the divided clock, is the input vector's highest bit, inputs[18],
// so it is the first node of the deck's input list; the other inputs keep
// their bits 17 to 0.
`timescale 1ps / 1ps
module pll_control_cosim #(
    parameter int SETTLE_CYCLES = 1024
) (
    input  logic [18:0] inputs,
    output logic [26:0] outputs
);

    logic       reference_clock, reset_n, standby;
    logic       in_window, above_high, above_dac, feedback;
    logic [2:0] address;
    logic [7:0] write_data;
    logic       write_enable;

    logic [7:0] read_data;
    logic [4:0] ratio;
    logic [2:0] band;
    logic [1:0] r_select;
    logic [3:0] dac;
    logic       enable, precharge, strobe, reset_b, locked;

    assign {feedback, reference_clock, reset_n, standby, in_window, above_high, above_dac,
            address, write_data, write_enable} = inputs;

    assign outputs = {ratio, band, r_select, dac, enable, precharge, strobe, reset_b, locked,
                      read_data};

    pll_control #(.SETTLE_CYCLES(SETTLE_CYCLES)) control (.*);

endmodule
