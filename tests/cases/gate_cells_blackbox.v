// Directions of five kit cells, in the form of the kit's blackbox Verilog
module sky130_fd_sc_hd__inv_1 (Y, A);
    output Y;
    input  A;
    supply1 VPWR;
    supply0 VGND;
endmodule
module sky130_fd_sc_hd__dfrtp_1 (Q, CLK, D, RESET_B);
    output Q;
    input  CLK;
    input  D;
    input  RESET_B;
endmodule
module sky130_fd_sc_hd__conb_1 (HI, LO);
    output HI;
    output LO;
endmodule
module sky130_fd_sc_hd__ha_1 (COUT, SUM, A, B);
    output COUT;
    output SUM;
    input  A;
    input  B;
endmodule
module sky130_fd_sc_hd__tapvpwrvgnd_1 ();
endmodule
