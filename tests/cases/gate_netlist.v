// Small flat netlist of kit cells in the form the stock flow writes
module top (clock,
    data,
    result,
    \odd$name );
 input clock;
 input [1:0] data;
 output [1:0] result;
 output \odd$name ;

 wire net1;
 wire \state[0] ;
 wire [1:0] bus;
 wire tie;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__inv_1 _1_ (.A(data[0]),
    .Y(net1));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.CLK(clock),
    .D(net1),
    .RESET_B(tie),
    .Q(\state[0] ));
 sky130_fd_sc_hd__conb_1 tie_cell (.HI(tie));
 sky130_fd_sc_hd__ha_1 adder (.A(\state[0] ),
    .B(data[1]),
    .COUT(bus[1]),
    .SUM());
 sky130_fd_sc_hd__inv_1 constant_inverter (.A(1'b0),
    .Y(bus[0]));
 assign result[0] = bus[0];
 assign result[1] = bus[1];
 assign \odd$name  = \state[0] ;
endmodule
