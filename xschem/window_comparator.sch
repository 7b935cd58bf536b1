v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window_comparator.sch  two strobed comparators on VCTRL} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 40 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=v_high}
C {devices/ipin.sym} -300 120 0 0 {name=p3 lab=v_dac}
C {devices/ipin.sym} -300 160 0 0 {name=p4 lab=strobe}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=enable}
C {devices/ipin.sym} -300 240 0 0 {name=p6 lab=bias}
C {devices/opin.sym} -300 280 0 0 {name=p7 lab=above_high}
C {devices/opin.sym} -300 320 0 0 {name=p8 lab=above_dac}
C {devices/iopin.sym} -300 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p10 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=XENB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=enable}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=enable_b}
T {standby control} 40 45 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 320 0 0 0 {name=XCKN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 -20 0 0 {name=l3 lab=strobe}
C {devices/lab_pin.sym} 260 20 0 0 {name=l4 lab=enable}
C {devices/lab_pin.sym} 380 0 0 1 {name=l5 lab=clock_b}
T {strobe passes only when enabled} 360 45 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 640 0 0 0 {name=XCK VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=clock_b}
C {devices/lab_pin.sym} 680 0 0 1 {name=l7 lab=clock}
T {drives both latch clocks} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNB L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l8 lab=bias}
C {devices/lab_pin.sym} 940 0 0 0 {name=l9 lab=bias}
C {devices/lab_pin.sym} 980 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l11 lab=vss}
T {bias diode, long for matching to the tails} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l12 lab=tail_gate}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l13 lab=enable}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l14 lab=bias}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l15 lab=vss}
T {connects the tails when enabled} 1320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l16 lab=tail_gate}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=enable_b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
T {tails off in standby} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT_high L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l20 lab=tail_high}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 lab=tail_gate}
C {devices/lab_pin.sym} 20 230 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l23 lab=vss}
T {copy of the bias diode, 10 uA} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MA_high L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l24 lab=pre_n_high}
C {devices/lab_pin.sym} 300 200 0 0 {name=l25 lab=vctrl_filtered}
C {devices/lab_pin.sym} 340 230 0 1 {name=l26 lab=tail_high}
C {devices/lab_pin.sym} 340 200 0 1 {name=l27 lab=vss}
T {large area for offset, weak inversion for gain} 360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MB_high L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l28 lab=pre_p_high}
C {devices/lab_pin.sym} 620 200 0 0 {name=l29 lab=v_high}
C {devices/lab_pin.sym} 660 230 0 1 {name=l30 lab=tail_high}
C {devices/lab_pin.sym} 660 200 0 1 {name=l31 lab=vss}
T {large area for offset, weak inversion for gain} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=CT_high model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 1 {name=l32 lab=tail_high}
C {devices/lab_pin.sym} 960 230 0 1 {name=l33 lab=vss}
T {holds the tail, so one input cannot pull the other through it} 1000 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 200 0 0 {name=RA_high W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l35 lab=pre_n_high}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l36 lab=vss}
T {load drop of 0.5 V tracks the bias current} 1320 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RB_high W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l38 lab=pre_p_high}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l39 lab=vss}
T {load drop of 0.5 V tracks the bias current} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MT2_high L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l40 lab=tail2_high}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l41 lab=tail_gate}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l43 lab=vss}
T {copy of the bias diode, 10 uA} 1960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 200 0 0 {name=MC_high L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l44 lab=amp_n_high}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l45 lab=pre_p_high}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l46 lab=tail2_high}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l47 lab=vss}
T {offset divided by the first-stage gain} 2280 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MD_high L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l48 lab=amp_p_high}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 lab=pre_n_high}
C {devices/lab_pin.sym} 20 430 0 1 {name=l50 lab=tail2_high}
C {devices/lab_pin.sym} 20 400 0 1 {name=l51 lab=vss}
T {offset divided by the first-stage gain} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 400 0 0 {name=RC_high W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 370 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 320 430 0 1 {name=l53 lab=amp_n_high}
C {devices/lab_pin.sym} 300 400 0 0 {name=l54 lab=vss}
T {load drop of 0.5 V tracks the bias current} 360 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 400 0 0 {name=RD_high W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 370 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 640 430 0 1 {name=l56 lab=amp_p_high}
C {devices/lab_pin.sym} 620 400 0 0 {name=l57 lab=vss}
T {load drop of 0.5 V tracks the bias current} 680 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=ML0_high L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l58 lab=latch_tail_high}
C {devices/lab_pin.sym} -20 600 0 0 {name=l59 lab=clock}
C {devices/lab_pin.sym} 20 630 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l61 lab=vss}
T {latch tail, fast decision} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=ML1_high L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l62 lab=x_high}
C {devices/lab_pin.sym} 300 600 0 0 {name=l63 lab=amp_p_high}
C {devices/lab_pin.sym} 340 630 0 1 {name=l64 lab=latch_tail_high}
C {devices/lab_pin.sym} 340 600 0 1 {name=l65 lab=vss}
T {latch input, its offset is divided by both preamp gains} 360 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=ML2_high L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l66 lab=y_high}
C {devices/lab_pin.sym} 620 600 0 0 {name=l67 lab=amp_n_high}
C {devices/lab_pin.sym} 660 630 0 1 {name=l68 lab=latch_tail_high}
C {devices/lab_pin.sym} 660 600 0 1 {name=l69 lab=vss}
T {latch input, its offset is divided by both preamp gains} 680 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=ML3_high L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l70 lab=set_b_high}
C {devices/lab_pin.sym} 940 600 0 0 {name=l71 lab=reset_b_high}
C {devices/lab_pin.sym} 980 630 0 1 {name=l72 lab=x_high}
C {devices/lab_pin.sym} 980 600 0 1 {name=l73 lab=vss}
T {cross-coupled pair} 1000 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=ML4_high L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l74 lab=reset_b_high}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l75 lab=set_b_high}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l76 lab=y_high}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l77 lab=vss}
T {cross-coupled pair} 1320 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=ML5_high L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l78 lab=set_b_high}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l79 lab=reset_b_high}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l81 lab=vdd}
T {cross-coupled pair} 1640 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=ML6_high L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l82 lab=reset_b_high}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l83 lab=set_b_high}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l85 lab=vdd}
T {cross-coupled pair} 1960 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=ML7_high L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l86 lab=set_b_high}
C {devices/lab_pin.sym} -20 800 0 0 {name=l87 lab=clock}
C {devices/lab_pin.sym} 20 770 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l89 lab=vdd}
T {reset while the clock is low} 40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 800 0 0 {name=ML8_high L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 830 0 1 {name=l90 lab=reset_b_high}
C {devices/lab_pin.sym} 300 800 0 0 {name=l91 lab=clock}
C {devices/lab_pin.sym} 340 770 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 340 800 0 1 {name=l93 lab=vdd}
T {reset while the clock is low} 360 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 800 0 0 {name=ML9_high L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 830 0 1 {name=l94 lab=x_high}
C {devices/lab_pin.sym} 620 800 0 0 {name=l95 lab=clock}
C {devices/lab_pin.sym} 660 770 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 660 800 0 1 {name=l97 lab=vdd}
T {reset while the clock is low} 680 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=ML10_high L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 830 0 1 {name=l98 lab=y_high}
C {devices/lab_pin.sym} 940 800 0 0 {name=l99 lab=clock}
C {devices/lab_pin.sym} 980 770 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 980 800 0 1 {name=l101 lab=vdd}
T {reset while the clock is low} 1000 845 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1280 800 0 0 {name=XSI_high VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l102 lab=set_b_high}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l103 lab=set_high}
T {equal loads on both latch nodes, no memory of the last decision} 1320 845 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 800 0 0 {name=XRI_high VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 800 0 0 {name=l104 lab=reset_b_high}
C {devices/lab_pin.sym} 1640 800 0 1 {name=l105 lab=reset_high}
T {equal loads on both latch nodes, no memory of the last decision} 1640 845 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1920 800 0 0 {name=XSET_high VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 780 0 0 {name=l106 lab=reset_high}
C {devices/lab_pin.sym} 1860 820 0 0 {name=l107 lab=hold_b_high}
C {devices/lab_pin.sym} 1980 800 0 1 {name=l108 lab=above_high}
T {holds the decision until the next strobe} 1960 845 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2240 800 0 0 {name=XRST_high VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2180 780 0 0 {name=l109 lab=set_high}
C {devices/lab_pin.sym} 2180 820 0 0 {name=l110 lab=above_high}
C {devices/lab_pin.sym} 2300 800 0 1 {name=l111 lab=hold_b_high}
T {holds the decision until the next strobe} 2280 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MT_dac L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l112 lab=tail_dac}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l113 lab=tail_gate}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l115 lab=vss}
T {copy of the bias diode, 10 uA} 40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=MA_dac L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l116 lab=pre_n_dac}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l117 lab=vctrl_filtered}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l118 lab=tail_dac}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l119 lab=vss}
T {large area for offset, weak inversion for gain} 360 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MB_dac L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l120 lab=pre_p_dac}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l121 lab=v_dac}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l122 lab=tail_dac}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l123 lab=vss}
T {large area for offset, weak inversion for gain} 680 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1200 0 0 {name=CT_dac model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1170 0 1 {name=l124 lab=tail_dac}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l125 lab=vss}
T {holds the tail, so one input cannot pull the other through it} 1000 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1200 0 0 {name=RA_dac W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l127 lab=pre_n_dac}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l128 lab=vss}
T {load drop of 0.5 V tracks the bias current} 1320 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RB_dac W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l130 lab=pre_p_dac}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l131 lab=vss}
T {load drop of 0.5 V tracks the bias current} 1640 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1200 0 0 {name=MT2_dac L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l132 lab=tail2_dac}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l133 lab=tail_gate}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l135 lab=vss}
T {copy of the bias diode, 10 uA} 1960 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1200 0 0 {name=MC_dac L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l136 lab=amp_n_dac}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l137 lab=pre_p_dac}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l138 lab=tail2_dac}
C {devices/lab_pin.sym} 2260 1200 0 1 {name=l139 lab=vss}
T {offset divided by the first-stage gain} 2280 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MD_dac L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l140 lab=amp_p_dac}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l141 lab=pre_n_dac}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l142 lab=tail2_dac}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l143 lab=vss}
T {offset divided by the first-stage gain} 40 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1400 0 0 {name=RC_dac W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l145 lab=amp_n_dac}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l146 lab=vss}
T {load drop of 0.5 V tracks the bias current} 360 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1400 0 0 {name=RD_dac W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1370 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l148 lab=amp_p_dac}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l149 lab=vss}
T {load drop of 0.5 V tracks the bias current} 680 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=ML0_dac L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l150 lab=latch_tail_dac}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l151 lab=clock}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l153 lab=vss}
T {latch tail, fast decision} 40 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1600 0 0 {name=ML1_dac L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l154 lab=x_dac}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l155 lab=amp_p_dac}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l156 lab=latch_tail_dac}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l157 lab=vss}
T {latch input, its offset is divided by both preamp gains} 360 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1600 0 0 {name=ML2_dac L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l158 lab=y_dac}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l159 lab=amp_n_dac}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l160 lab=latch_tail_dac}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l161 lab=vss}
T {latch input, its offset is divided by both preamp gains} 680 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=ML3_dac L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l162 lab=set_b_dac}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l163 lab=reset_b_dac}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l164 lab=x_dac}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l165 lab=vss}
T {cross-coupled pair} 1000 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=ML4_dac L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l166 lab=reset_b_dac}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l167 lab=set_b_dac}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l168 lab=y_dac}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l169 lab=vss}
T {cross-coupled pair} 1320 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=ML5_dac L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l170 lab=set_b_dac}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l171 lab=reset_b_dac}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l173 lab=vdd}
T {cross-coupled pair} 1640 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1600 0 0 {name=ML6_dac L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l174 lab=reset_b_dac}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l175 lab=set_b_dac}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l177 lab=vdd}
T {cross-coupled pair} 1960 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=ML7_dac L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l178 lab=set_b_dac}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l179 lab=clock}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l181 lab=vdd}
T {reset while the clock is low} 40 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1800 0 0 {name=ML8_dac L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l182 lab=reset_b_dac}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l183 lab=clock}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l185 lab=vdd}
T {reset while the clock is low} 360 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1800 0 0 {name=ML9_dac L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l186 lab=x_dac}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l187 lab=clock}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l189 lab=vdd}
T {reset while the clock is low} 680 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1800 0 0 {name=ML10_dac L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l190 lab=y_dac}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l191 lab=clock}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l193 lab=vdd}
T {reset while the clock is low} 1000 1845 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1280 1800 0 0 {name=XSI_dac VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l194 lab=set_b_dac}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l195 lab=set_dac}
T {equal loads on both latch nodes, no memory of the last decision} 1320 1845 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 1800 0 0 {name=XRI_dac VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 1800 0 0 {name=l196 lab=reset_b_dac}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l197 lab=reset_dac}
T {equal loads on both latch nodes, no memory of the last decision} 1640 1845 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1920 1800 0 0 {name=XSET_dac VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 1780 0 0 {name=l198 lab=reset_dac}
C {devices/lab_pin.sym} 1860 1820 0 0 {name=l199 lab=hold_b_dac}
C {devices/lab_pin.sym} 1980 1800 0 1 {name=l200 lab=above_dac}
T {holds the decision until the next strobe} 1960 1845 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2240 1800 0 0 {name=XRST_dac VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2180 1780 0 0 {name=l201 lab=set_dac}
C {devices/lab_pin.sym} 2180 1820 0 0 {name=l202 lab=above_dac}
C {devices/lab_pin.sym} 2300 1800 0 1 {name=l203 lab=hold_b_dac}
T {holds the decision until the next strobe} 2280 1845 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2200 0 0 {name=cw_vctrl value=5f m=1}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l204 lab=vctrl}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l205 lab=vss}
T {wire load, estimated} 30 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2200 0 0 {name=cw_above_high value=10f m=1}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l206 lab=above_high}
C {devices/lab_pin.sym} 300 2230 0 0 {name=l207 lab=vss}
T {wire load, estimated} 330 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2200 0 0 {name=cw_above_dac value=10f m=1}
C {devices/lab_pin.sym} 600 2170 0 0 {name=l208 lab=above_dac}
C {devices/lab_pin.sym} 600 2230 0 0 {name=l209 lab=vss}
T {wire load, estimated} 630 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2200 0 0 {name=cw_clock value=3f m=1}
C {devices/lab_pin.sym} 900 2170 0 0 {name=l210 lab=clock}
C {devices/lab_pin.sym} 900 2230 0 0 {name=l211 lab=vss}
T {wire load, estimated} 930 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2200 0 0 {name=cw_clock_b value=2f m=1}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=l212 lab=clock_b}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=l213 lab=vss}
T {wire load, estimated} 1230 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2200 0 0 {name=cw_tail_gate value=2f m=1}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l214 lab=tail_gate}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l215 lab=vss}
T {wire load, estimated} 1530 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2200 0 0 {name=cw_bias value=5f m=1}
C {devices/lab_pin.sym} 1800 2170 0 0 {name=l216 lab=bias}
C {devices/lab_pin.sym} 1800 2230 0 0 {name=l217 lab=vss}
T {wire load, estimated} 1830 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2200 0 0 {name=cw_pre_n_high value=1f m=1}
C {devices/lab_pin.sym} 2100 2170 0 0 {name=l218 lab=pre_n_high}
C {devices/lab_pin.sym} 2100 2230 0 0 {name=l219 lab=vss}
T {wire load, estimated} 2130 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2400 0 0 {name=cw_pre_p_high value=1f m=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l220 lab=pre_p_high}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l221 lab=vss}
T {wire load, estimated} 30 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2400 0 0 {name=cw_amp_n_high value=1f m=1}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l222 lab=amp_n_high}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l223 lab=vss}
T {wire load, estimated} 330 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2400 0 0 {name=cw_amp_p_high value=1f m=1}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l224 lab=amp_p_high}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l225 lab=vss}
T {wire load, estimated} 630 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2400 0 0 {name=cw_set_b_high value=1f m=1}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l226 lab=set_b_high}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l227 lab=vss}
T {wire load, estimated} 930 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2400 0 0 {name=cw_reset_b_high value=1f m=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l228 lab=reset_b_high}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l229 lab=vss}
T {wire load, estimated} 1230 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2400 0 0 {name=cw_x_high value=1f m=1}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l230 lab=x_high}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l231 lab=vss}
T {wire load, estimated} 1530 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2400 0 0 {name=cw_y_high value=1f m=1}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l232 lab=y_high}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l233 lab=vss}
T {wire load, estimated} 1830 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2400 0 0 {name=cw_pre_n_dac value=1f m=1}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l234 lab=pre_n_dac}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l235 lab=vss}
T {wire load, estimated} 2130 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2600 0 0 {name=cw_pre_p_dac value=1f m=1}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l236 lab=pre_p_dac}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l237 lab=vss}
T {wire load, estimated} 30 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2600 0 0 {name=cw_amp_n_dac value=1f m=1}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l238 lab=amp_n_dac}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l239 lab=vss}
T {wire load, estimated} 330 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2600 0 0 {name=cw_amp_p_dac value=1f m=1}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l240 lab=amp_p_dac}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l241 lab=vss}
T {wire load, estimated} 630 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2600 0 0 {name=cw_set_b_dac value=1f m=1}
C {devices/lab_pin.sym} 900 2570 0 0 {name=l242 lab=set_b_dac}
C {devices/lab_pin.sym} 900 2630 0 0 {name=l243 lab=vss}
T {wire load, estimated} 930 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2600 0 0 {name=cw_reset_b_dac value=1f m=1}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l244 lab=reset_b_dac}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l245 lab=vss}
T {wire load, estimated} 1230 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2600 0 0 {name=cw_x_dac value=1f m=1}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l246 lab=x_dac}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l247 lab=vss}
T {wire load, estimated} 1530 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2600 0 0 {name=cw_y_dac value=1f m=1}
C {devices/lab_pin.sym} 1800 2570 0 0 {name=l248 lab=y_dac}
C {devices/lab_pin.sym} 1800 2630 0 0 {name=l249 lab=vss}
T {wire load, estimated} 1830 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2800 0 0 {name=Rinput W=0.69 L=172.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l250 lab=vctrl}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l251 lab=vctrl_filtered}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l252 lab=vss}
T {about 500 k; with Cinput and the input gates a 0.15 us low-pass} 30 2845 0 0 0.2 0.2 {}
T {Both VCTRL inputs sit behind this low-pass. On VCTRL itself the gate-drain capacitance of MA_high and MA_dac, whose drains follow VDD through their resistor loads, put the supply tone on VCTRL. The strobes, a reference period apart, see VCTRL 0.15 us late, and its kickback is filtered too.} 30 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2800 0 0 {name=Cinput model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2770 0 1 {name=l253 lab=vctrl_filtered}
C {devices/lab_pin.sym} 300 2830 0 1 {name=l254 lab=vss}
T {0.1 pF, holds the input against kickback} 330 2845 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2800 0 0 {name=cw_vctrl_filtered value=2f m=1}
C {devices/lab_pin.sym} 600 2770 0 0 {name=l255 lab=vctrl_filtered}
C {devices/lab_pin.sym} 600 2830 0 0 {name=l256 lab=vss}
T {wire load, estimated} 630 2845 0 0 0.2 0.2 {}
