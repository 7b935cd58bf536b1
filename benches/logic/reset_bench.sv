//------------------------------------------------------------------------------
// reset_bench.sv  reset test of pll_control, unknown outputs counted
//------------------------------------------------------------------------------
`timescale 1ns / 1ps
module reset_bench;

    localparam int OUTPUT_BITS = 30;

    logic       reference_clock = 1'b0;
    logic       reset_n;
    logic       standby, in_window, above_high, above_dac, write_enable;
    logic       feedback_clock = 1'b0, divider_known;
    wire        feedback;
    logic [2:0] address;
    logic [7:0] write_data;
    wire  [7:0] read_data;
    wire  [4:0] ratio;
    wire  [2:0] band;
    wire  [1:0] r_select;
    wire  [3:0] dac;
    wire        enable, precharge, strobe, reset_b, locked;

    pll_control dut (.*);

    always #10 reference_clock = !reference_clock;

    // the divider's output: unknown at power-up, low while held, then the
    // divided clock, 3 ns after the reference edge
    always #10 feedback_clock = #3 !feedback_clock;
    assign feedback = !divider_known ? 1'bx : reset_b ? feedback_clock : 1'b0;

    wire [OUTPUT_BITS-1:0] outputs = {read_data, ratio, band, r_select, dac, enable, precharge, strobe,
                                      reset_b, locked};
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;

    task automatic sample();
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
        samples++;
    endtask

    // the analog inputs are unknown while reset is held, as at power-up
    task automatic inputs_unknown();
        {standby, in_window, above_high, above_dac} = 4'bxxxx;
        divider_known = 1'b0;
    endtask

    task automatic inputs_known();
        {standby, in_window, above_high, above_dac} = 4'b0000;
        divider_known = 1'b1;
    endtask

    initial begin
        inputs_unknown();
        write_enable = 1'b0;
        address      = 3'd0;
        write_data   = 8'h00;

        // power-up reset, outputs judged from 1 ns after it
        reset_n = 1'b0;
        #1 sample();
        repeat (4) @(negedge reference_clock) sample();

        // release, then every register read through the ladder wait, wake and search
        inputs_known();
        reset_n = 1'b1;
        repeat (1200) begin
            @(negedge reference_clock);
            address = address + 3'd1;
            sample();
        end

        // reset between clock edges in mid-search, with the inputs unknown again
        #3 reset_n = 1'b0;
        inputs_unknown();
        #1 sample();
        repeat (4) @(negedge reference_clock) sample();
        inputs_known();
        reset_n = 1'b1;
        repeat (100) begin
            @(negedge reference_clock);
            address = address + 3'd1;
            sample();
        end

        // reset into standby: the gated clock stops with every output known
        #3 reset_n = 1'b0;
        inputs_unknown();
        #1 sample();
        repeat (4) @(negedge reference_clock) sample();
        inputs_known();
        standby = 1'b1;
        reset_n = 1'b1;
        repeat (100) begin
            @(negedge reference_clock);
            address = address + 3'd1;
            sample();
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
