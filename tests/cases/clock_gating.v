// clock_gating.v  small routed netlist with known clock sources
module pll_control (reference_clock,
    feedback,
    enable_in,
    data,
    out);
 input reference_clock;
 input feedback;
 input enable_in;
 input [1:0] data;
 output out;

 wire root;
 wire leaf;
 wire gated_clock;
 wire gated_leaf;
 wire gated_inverted;
 wire feedback_leaf;
 wire \q[0] ;
 wire \q[1] ;
 wire sum;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0 (.A(reference_clock),
    .X(root));
 sky130_fd_sc_hd__clkbuf_1 clkbuf_1 (.A(root),
    .X(leaf));
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(enable_in),
    .GCLK(gated_clock),
    .CLK(root));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_2 (.A(gated_clock),
    .X(gated_leaf));
 sky130_fd_sc_hd__clkinv_1 clkinv_0 (.A(gated_leaf),
    .Y(gated_inverted));
 sky130_fd_sc_hd__dlygate4sd3_1 hold_0 (.A(feedback),
    .X(feedback_leaf));
 // two on the reference clock itself
 sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (.D(data[0]),
    .Q(\q[0] ),
    .RESET_B(enable_in),
    .CLK(leaf));
 sky130_fd_sc_hd__dfrtp_1 \sync[1]$_DFF_PN0_  (.D(\q[0] ),
    .Q(\q[1] ),
    .RESET_B(enable_in),
    .CLK(root));
 // four behind the gate, one of them on the falling edge
 sky130_fd_sc_hd__dfrtp_1 \a$_DFF_PN0_  (.D(sum),
    .Q(out),
    .RESET_B(enable_in),
    .CLK(gated_leaf));
 sky130_fd_sc_hd__dfstp_1 \b$_DFF_PN1_  (.D(sum),
    .SET_B(enable_in),
    .CLK(gated_clock));
 sky130_fd_sc_hd__dfrtp_1 \c$_DFF_PN0_  (.D(data[1]),
    .RESET_B(enable_in),
    .CLK(gated_leaf));
 sky130_fd_sc_hd__dfrtn_1 \d$_DFF_NN0_  (.D(sum),
    .RESET_B(enable_in),
    .CLK_N(gated_inverted));
 // one on feedback, through a delay cell
 sky130_fd_sc_hd__dfrtp_1 \e$_DFF_PN0_  (.D(sum),
    .RESET_B(enable_in),
    .CLK(feedback_leaf));
 sky130_fd_sc_hd__xor2_1 _1_ (.A(\q[1] ),
    .B(data[1]),
    .X(sum));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
endmodule
