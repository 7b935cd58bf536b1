v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch  tri-state phase detector with registered lock window} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=feedback}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=reset_b}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=up}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=up_b}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=down}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=down_b}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=in_window}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref_gated}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=pulse_reset_b}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=up_state}
T {up state, cleared by the shared reset} 30 65 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 300 0 0 0 {name=xdown VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -20 0 0 {name=l5 lab=feedback_gated}
C {devices/lab_pin.sym} 210 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 210 20 0 0 {name=l7 lab=pulse_reset_b}
C {devices/lab_pin.sym} 390 -20 0 0 {name=l8 lab=down_state}
T {down state, cleared by the shared reset} 330 65 0 0 0.2 0.2 {}
C {sky130_stdcells/a21boi_1.sym} 600 0 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 520 -40 0 0 {name=l9 lab=up_state}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 lab=down_state}
C {devices/lab_pin.sym} 520 40 0 0 {name=l200 lab=reset_b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l11 lab=both_b}
T {both states high, or reset_b low, starts the reset} 630 65 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 900 0 0 0 {name=xreset1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=both_b}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 lab=reset_mid}
T {reset delay against a dead zone, first half} 930 65 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 1200 0 0 0 {name=xreset2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 lab=reset_mid}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 lab=pulse_reset_b}
T {second half, 0.2 to 0.4 ns in all} 1230 65 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1500 0 0 0 {name=xup_invert VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 0 0 0 {name=l16 lab=up_state}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l17 lab=up_state_b}
T {first stage of the true output} 1530 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mup_pass_n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l18 lab=up_state}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l19 lab=up_pass}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l21 lab=vss}
T {always-on pass gate matches one inverter delay} 1830 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mup_pass_p L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l22 lab=up_state}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=up_pass}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l25 lab=vdd}
T {always-on pass gate, complement half} 2130 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=Mup_p L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=up}
C {devices/lab_pin.sym} -20 250 0 0 {name=l28 lab=up_state_b}
C {devices/lab_pin.sym} 20 250 0 0 {name=l29 lab=vdd}
T {weak pull-up delays the dummy switch opening; 1 um against mismatch} 30 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=Mup_n L=0.15 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l30 lab=up}
C {devices/lab_pin.sym} 320 280 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 250 0 0 {name=l32 lab=up_state_b}
C {devices/lab_pin.sym} 320 250 0 0 {name=l33 lab=vss}
T {strong pull-down closes the dummy switch early} 330 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=Mup_b_p L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=up_b}
C {devices/lab_pin.sym} 580 250 0 0 {name=l36 lab=up_pass}
C {devices/lab_pin.sym} 620 250 0 0 {name=l37 lab=vdd}
T {weak pull-up, vctrl switch opens late} 630 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=Mup_b_n L=0.15 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l38 lab=up_b}
C {devices/lab_pin.sym} 920 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 880 250 0 0 {name=l40 lab=up_pass}
C {devices/lab_pin.sym} 920 250 0 0 {name=l41 lab=vss}
T {strong pull-down, vctrl switch closes early} 930 295 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1200 250 0 0 {name=xdown_invert VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 250 0 0 {name=l42 lab=down_state}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l43 lab=down_state_b}
T {first stage of the true output} 1230 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=Mdown_pass_n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l44 lab=down_state}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l45 lab=down_pass}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l47 lab=vss}
T {always-on pass gate matches one inverter delay} 1530 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=Mdown_pass_p L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l48 lab=down_state}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l49 lab=down_pass}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l51 lab=vdd}
T {always-on pass gate, complement half} 1830 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=Mdown_p L=0.15 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l53 lab=down}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l54 lab=down_state_b}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l55 lab=vdd}
T {strong pull-up closes the vctrl switch early} 2130 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mdown_n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l56 lab=down}
C {devices/lab_pin.sym} 20 530 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l58 lab=down_state_b}
C {devices/lab_pin.sym} 20 500 0 0 {name=l59 lab=vss}
T {weak pull-down opens the vctrl switch late} 30 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Mdown_b_p L=0.15 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 320 530 0 0 {name=l61 lab=down_b}
C {devices/lab_pin.sym} 280 500 0 0 {name=l62 lab=down_pass}
C {devices/lab_pin.sym} 320 500 0 0 {name=l63 lab=vdd}
T {strong pull-up, dummy switch closes early} 330 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mdown_b_n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l64 lab=down_b}
C {devices/lab_pin.sym} 620 530 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 580 500 0 0 {name=l66 lab=down_pass}
C {devices/lab_pin.sym} 620 500 0 0 {name=l67 lab=vss}
T {weak pull-down, dummy switch opens late} 630 545 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 500 0 0 {name=xup_late1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 500 0 0 {name=l68 lab=up_state}
C {devices/lab_pin.sym} 940 500 0 0 {name=l69 lab=up_late1}
T {pulse width limit, 1 of 3} 930 565 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 500 0 0 {name=xup_late2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 500 0 0 {name=l70 lab=up_late1}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l71 lab=up_late2}
T {pulse width limit, 2 of 3} 1230 565 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 500 0 0 {name=xup_late3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 500 0 0 {name=l72 lab=up_late2}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l73 lab=up_late}
T {pulse width limit, 3 of 3} 1530 565 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1800 500 0 0 {name=xdown_late1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 500 0 0 {name=l74 lab=down_state}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l75 lab=down_late1}
T {pulse width limit, 1 of 3} 1830 565 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2100 500 0 0 {name=xdown_late2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 500 0 0 {name=l76 lab=down_late1}
C {devices/lab_pin.sym} 2140 500 0 0 {name=l77 lab=down_late2}
T {pulse width limit, 2 of 3} 2130 565 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 750 0 0 {name=xdown_late3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 750 0 0 {name=l78 lab=down_late2}
C {devices/lab_pin.sym} 40 750 0 0 {name=l79 lab=down_late}
T {pulse width limit, 3 of 3} 30 815 0 0 0.2 0.2 {}
C {sky130_stdcells/a22o_1.sym} 300 750 0 0 {name=xwide VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 690 0 0 {name=l80 lab=up_state}
C {devices/lab_pin.sym} 220 730 0 0 {name=l81 lab=up_late}
C {devices/lab_pin.sym} 220 770 0 0 {name=l82 lab=down_state}
C {devices/lab_pin.sym} 220 810 0 0 {name=l83 lab=down_late}
C {devices/lab_pin.sym} 380 750 0 0 {name=l84 lab=wide}
T {high while either pulse outlasts its delay} 330 815 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 600 750 0 0 {name=xoutside VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 730 0 0 {name=l85 lab=clear}
C {devices/lab_pin.sym} 540 770 0 0 {name=l86 lab=inside_window}
C {devices/lab_pin.sym} 660 750 0 0 {name=l87 lab=outside_window}
T {window latch, cleared each cycle} 630 815 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 900 750 0 0 {name=xinside VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 730 0 0 {name=l88 lab=wide}
C {devices/lab_pin.sym} 840 770 0 0 {name=l89 lab=outside_window}
C {devices/lab_pin.sym} 960 750 0 0 {name=l90 lab=inside_window}
T {window latch, set half; low while wide is high} 930 815 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 750 0 0 {name=xref_invert VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 750 0 0 {name=l91 lab=ref_window}
C {devices/lab_pin.sym} 1240 750 0 0 {name=l92 lab=ref_b}
T {falling ref edge clocks the register} 1230 815 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1500 750 0 0 {name=xwindow VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 730 0 0 {name=l93 lab=ref_b}
C {devices/lab_pin.sym} 1410 750 0 0 {name=l94 lab=inside_window}
C {devices/lab_pin.sym} 1410 770 0 0 {name=l201 lab=reset_b}
C {devices/lab_pin.sym} 1590 730 0 0 {name=l95 lab=in_window}
T {one settled result for each ref cycle; low while the loop is off} 1530 815 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 1800 750 0 0 {name=xclear_start VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 750 0 0 {name=l96 lab=ref_window}
C {devices/lab_pin.sym} 1840 750 0 0 {name=l97 lab=ref_late1}
T {clear starts after the register hold time} 1830 815 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2100 750 0 0 {name=xclear_end VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 750 0 0 {name=l98 lab=ref_late1}
C {devices/lab_pin.sym} 2140 750 0 0 {name=l99 lab=ref_late2}
T {sets the width of the clear pulse} 2130 815 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2b_1.sym} 0 1000 0 0 {name=xclear VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 980 0 0 {name=l100 lab=ref_late1}
C {devices/lab_pin.sym} -60 1020 0 0 {name=l101 lab=ref_late2}
C {devices/lab_pin.sym} 60 1000 0 0 {name=l102 lab=clear}
T {pulse after the falling ref edge} 30 1065 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1000 0 0 {name=cw_up value=3f m=1}
C {devices/lab_pin.sym} 300 970 0 0 {name=l103 lab=up}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l104 lab=vss}
T {wire load, estimated} 330 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1000 0 0 {name=cw_up_b value=3f m=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l105 lab=up_b}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l106 lab=vss}
T {wire load, estimated} 630 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1000 0 0 {name=cw_down value=3f m=1}
C {devices/lab_pin.sym} 900 970 0 0 {name=l107 lab=down}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l108 lab=vss}
T {wire load, estimated} 930 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1000 0 0 {name=cw_down_b value=3f m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l109 lab=down_b}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l110 lab=vss}
T {wire load, estimated} 1230 1045 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} 300 1250 0 0 {name=xref_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 1240 0 0 {name=l202 lab=ref}
C {devices/lab_pin.sym} 210 1260 0 0 {name=l203 lab=reset_b}
C {devices/lab_pin.sym} 390 1240 0 0 {name=l204 lab=ref_gated}
T {kit clock gate: ref stopped while the loop is off, first edge a whole cycle after reset_b rises} 330 1315 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} 900 1250 0 0 {name=xfeedback_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 1240 0 0 {name=l205 lab=feedback}
C {devices/lab_pin.sym} 810 1260 0 0 {name=l206 lab=reset_b}
C {devices/lab_pin.sym} 990 1240 0 0 {name=l207 lab=feedback_gated}
T {the same cell on feedback, so both inputs keep equal delays} 930 1315 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} 1500 1250 0 0 {name=xwindow_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 1240 0 0 {name=l208 lab=ref}
C {devices/lab_pin.sym} 1410 1260 0 0 {name=l209 lab=reset_b}
C {devices/lab_pin.sym} 1590 1240 0 0 {name=l210 lab=ref_window}
T {a third gate for the window's clock and clear, so that each flip-flop's gate drives its clock pin alone and up and down start together} 1530 1315 0 0 0.2 0.2 {}
T {While reset_b (the divider's reset from pll_control) is low, the loop is off: both flip-flops and the window register are held cleared, and the clock gates hold their outputs low. The gates' latches are transparent while their clock is low, so reset_b, which rises just after a reference edge, passes on the next low phase and the first gated edge is never cut short.} 0 1450 0 0 0.2 0.2 {}
