v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump.sch  current-steering pump, current scaled by the ratio} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=down}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=down_b}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=ratio0}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=ratio1}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=ratio2}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=ratio3}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=ratio4}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=bias}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=enable}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=vctrl}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -300 520 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mbias L=4.0 W=1.0 nf=1 mult=15 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=bias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=bias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode of 15 units takes the 7.2 uA input, so a unit carries 0.48 uA for a 1.2 to 2.2 MHz loop} 30 45 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=xenable_invert VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 0 0 0 {name=l5 lab=enable}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=enable_b}
T {complement for the enable gates} 330 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mgate_en_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 lab=bias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l8 lab=gate_enabled}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=enable}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
T {passes the bias gate when enabled} 630 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mgate_en_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 lab=bias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l12 lab=gate_enabled}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 lab=enable_b}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
T {complement half of the pass gate} 930 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mgate_en_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=gate_enabled}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=enable_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
T {holds the mirror off when disabled} 1230 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mpref_sink L=4.0 W=1.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 lab=pmos_bias}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=gate_enabled}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {feeds the PMOS diode 8 units} 1530 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mpref L=4.0 W=2.0 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l24 lab=pmos_bias}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=pmos_bias}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
T {PMOS diode of 8 units} 1830 45 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2100 0 0 0 {name=xselect0_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 -20 0 0 {name=l27 lab=ratio0}
C {devices/lab_pin.sym} 2040 20 0 0 {name=l28 lab=enable}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l29 lab=select0_b}
T {bit 0 on only when enabled} 2130 65 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 250 0 0 {name=xselect0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 250 0 0 {name=l30 lab=select0_b}
C {devices/lab_pin.sym} 40 250 0 0 {name=l31 lab=select0}
T {bit 0 select, true polarity} 30 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=Mn_pass0_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l32 lab=bias}
C {devices/lab_pin.sym} 320 280 0 0 {name=l33 lab=gate_n0}
C {devices/lab_pin.sym} 280 250 0 0 {name=l34 lab=select0}
C {devices/lab_pin.sym} 320 250 0 0 {name=l35 lab=vss}
T {static pass gate, no current flows} 330 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=Mn_pass0_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l36 lab=bias}
C {devices/lab_pin.sym} 620 280 0 0 {name=l37 lab=gate_n0}
C {devices/lab_pin.sym} 580 250 0 0 {name=l38 lab=select0_b}
C {devices/lab_pin.sym} 620 250 0 0 {name=l39 lab=vdd}
T {complement half of the pass gate} 630 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=Mn_off0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l40 lab=gate_n0}
C {devices/lab_pin.sym} 920 280 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 880 250 0 0 {name=l42 lab=select0_b}
C {devices/lab_pin.sym} 920 250 0 0 {name=l43 lab=vss}
T {turns the unused sinks off} 930 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=Msink0 L=4.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l44 lab=down_source}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l46 lab=gate_n0}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l47 lab=vss}
T {weight 1; long for output resistance over the vctrl range} 1230 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=Mp_pass0_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l48 lab=pmos_bias}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l49 lab=gate_p0}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l50 lab=select0}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l51 lab=vss}
T {static pass gate, no current flows} 1530 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=Mp_pass0_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l52 lab=pmos_bias}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l53 lab=gate_p0}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l54 lab=select0_b}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l55 lab=vdd}
T {complement half of the pass gate} 1830 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=Mp_off0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l57 lab=gate_p0}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l58 lab=select0}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l59 lab=vdd}
T {turns the unused sources off} 2130 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Msource0 L=4.0 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 0 {name=l61 lab=up_source}
C {devices/lab_pin.sym} -20 500 0 0 {name=l62 lab=gate_p0}
C {devices/lab_pin.sym} 20 500 0 0 {name=l63 lab=vdd}
T {weight 1; long for output resistance over the vctrl range} 30 545 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 500 0 0 {name=xselect1_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 480 0 0 {name=l64 lab=ratio1}
C {devices/lab_pin.sym} 240 520 0 0 {name=l65 lab=enable}
C {devices/lab_pin.sym} 360 500 0 0 {name=l66 lab=select1_b}
T {bit 1 on only when enabled} 330 565 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 500 0 0 {name=xselect1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 500 0 0 {name=l67 lab=select1_b}
C {devices/lab_pin.sym} 640 500 0 0 {name=l68 lab=select1}
T {bit 1 select, true polarity} 630 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Mn_pass1_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l69 lab=bias}
C {devices/lab_pin.sym} 920 530 0 0 {name=l70 lab=gate_n1}
C {devices/lab_pin.sym} 880 500 0 0 {name=l71 lab=select1}
C {devices/lab_pin.sym} 920 500 0 0 {name=l72 lab=vss}
T {static pass gate, no current flows} 930 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=Mn_pass1_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l73 lab=bias}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l74 lab=gate_n1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l75 lab=select1_b}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l76 lab=vdd}
T {complement half of the pass gate} 1230 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=Mn_off1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l77 lab=gate_n1}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l79 lab=select1_b}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l80 lab=vss}
T {turns the unused sinks off} 1530 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=Msink1 L=4.0 W=1.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l81 lab=down_source}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l83 lab=gate_n1}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l84 lab=vss}
T {weight 2; long for output resistance over the vctrl range} 1830 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=Mp_pass1_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l85 lab=pmos_bias}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l86 lab=gate_p1}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l87 lab=select1}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l88 lab=vss}
T {static pass gate, no current flows} 2130 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=Mp_pass1_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l89 lab=pmos_bias}
C {devices/lab_pin.sym} 20 780 0 0 {name=l90 lab=gate_p1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l91 lab=select1_b}
C {devices/lab_pin.sym} 20 750 0 0 {name=l92 lab=vdd}
T {complement half of the pass gate} 30 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=Mp_off1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 0 {name=l94 lab=gate_p1}
C {devices/lab_pin.sym} 280 750 0 0 {name=l95 lab=select1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l96 lab=vdd}
T {turns the unused sources off} 330 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=Msource1 L=4.0 W=2.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 620 780 0 0 {name=l98 lab=up_source}
C {devices/lab_pin.sym} 580 750 0 0 {name=l99 lab=gate_p1}
C {devices/lab_pin.sym} 620 750 0 0 {name=l100 lab=vdd}
T {weight 2; long for output resistance over the vctrl range} 630 795 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 900 750 0 0 {name=xselect2_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 730 0 0 {name=l101 lab=ratio2}
C {devices/lab_pin.sym} 840 770 0 0 {name=l102 lab=enable}
C {devices/lab_pin.sym} 960 750 0 0 {name=l103 lab=select2_b}
T {bit 2 on only when enabled} 930 815 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 750 0 0 {name=xselect2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 750 0 0 {name=l104 lab=select2_b}
C {devices/lab_pin.sym} 1240 750 0 0 {name=l105 lab=select2}
T {bit 2 select, true polarity} 1230 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=Mn_pass2_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l106 lab=bias}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l107 lab=gate_n2}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l108 lab=select2}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l109 lab=vss}
T {static pass gate, no current flows} 1530 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=Mn_pass2_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l110 lab=bias}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l111 lab=gate_n2}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l112 lab=select2_b}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l113 lab=vdd}
T {complement half of the pass gate} 1830 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=Mn_off2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l114 lab=gate_n2}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l116 lab=select2_b}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l117 lab=vss}
T {turns the unused sinks off} 2130 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Msink2 L=4.0 W=1.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l118 lab=down_source}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l120 lab=gate_n2}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l121 lab=vss}
T {weight 4; long for output resistance over the vctrl range} 30 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mp_pass2_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l122 lab=pmos_bias}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l123 lab=gate_p2}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l124 lab=select2}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l125 lab=vss}
T {static pass gate, no current flows} 330 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mp_pass2_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l126 lab=pmos_bias}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l127 lab=gate_p2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l128 lab=select2_b}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l129 lab=vdd}
T {complement half of the pass gate} 630 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=Mp_off2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l131 lab=gate_p2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l132 lab=select2}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l133 lab=vdd}
T {turns the unused sources off} 930 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=Msource2 L=4.0 W=2.0 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l135 lab=up_source}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l136 lab=gate_p2}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l137 lab=vdd}
T {weight 4; long for output resistance over the vctrl range} 1230 1045 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1500 1000 0 0 {name=xselect3_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1440 980 0 0 {name=l138 lab=ratio3}
C {devices/lab_pin.sym} 1440 1020 0 0 {name=l139 lab=enable}
C {devices/lab_pin.sym} 1560 1000 0 0 {name=l140 lab=select3_b}
T {bit 3 on only when enabled} 1530 1065 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 1000 0 0 {name=xselect3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 1000 0 0 {name=l141 lab=select3_b}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l142 lab=select3}
T {bit 3 select, true polarity} 1830 1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=Mn_pass3_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l143 lab=bias}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l144 lab=gate_n3}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l145 lab=select3}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l146 lab=vss}
T {static pass gate, no current flows} 2130 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=Mn_pass3_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l147 lab=bias}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l148 lab=gate_n3}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l149 lab=select3_b}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l150 lab=vdd}
T {complement half of the pass gate} 30 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=Mn_off3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l151 lab=gate_n3}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l153 lab=select3_b}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l154 lab=vss}
T {turns the unused sinks off} 330 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=Msink3 L=4.0 W=1.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l155 lab=down_source}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l157 lab=gate_n3}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l158 lab=vss}
T {weight 8; long for output resistance over the vctrl range} 630 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=Mp_pass3_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l159 lab=pmos_bias}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l160 lab=gate_p3}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l161 lab=select3}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l162 lab=vss}
T {static pass gate, no current flows} 930 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=Mp_pass3_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l163 lab=pmos_bias}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l164 lab=gate_p3}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l165 lab=select3_b}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l166 lab=vdd}
T {complement half of the pass gate} 1230 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=Mp_off3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l168 lab=gate_p3}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l169 lab=select3}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l170 lab=vdd}
T {turns the unused sources off} 1530 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=Msource3 L=4.0 W=2.0 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1220 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l172 lab=up_source}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l173 lab=gate_p3}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l174 lab=vdd}
T {weight 8; long for output resistance over the vctrl range} 1830 1295 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2100 1250 0 0 {name=xselect4_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 1230 0 0 {name=l175 lab=ratio4}
C {devices/lab_pin.sym} 2040 1270 0 0 {name=l176 lab=enable}
C {devices/lab_pin.sym} 2160 1250 0 0 {name=l177 lab=select4_b}
T {bit 4 on only when enabled} 2130 1315 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1500 0 0 {name=xselect4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1500 0 0 {name=l178 lab=select4_b}
C {devices/lab_pin.sym} 40 1500 0 0 {name=l179 lab=select4}
T {bit 4 select, true polarity} 30 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=Mn_pass4_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l180 lab=bias}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l181 lab=gate_n4}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l182 lab=select4}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l183 lab=vss}
T {static pass gate, no current flows} 330 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=Mn_pass4_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l184 lab=bias}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l185 lab=gate_n4}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l186 lab=select4_b}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l187 lab=vdd}
T {complement half of the pass gate} 630 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=Mn_off4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l188 lab=gate_n4}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l190 lab=select4_b}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l191 lab=vss}
T {turns the unused sinks off} 930 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Msink4 L=4.0 W=1.0 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l192 lab=down_source}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l194 lab=gate_n4}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l195 lab=vss}
T {weight 16; long for output resistance over the vctrl range} 1230 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=Mp_pass4_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l196 lab=pmos_bias}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l197 lab=gate_p4}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l198 lab=select4}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l199 lab=vss}
T {static pass gate, no current flows} 1530 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=Mp_pass4_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l200 lab=pmos_bias}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l201 lab=gate_p4}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l202 lab=select4_b}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l203 lab=vdd}
T {complement half of the pass gate} 1830 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=Mp_off4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l205 lab=gate_p4}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l206 lab=select4}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l207 lab=vdd}
T {turns the unused sources off} 2130 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=Msource4 L=4.0 W=2.0 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l209 lab=up_source}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l210 lab=gate_p4}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l211 lab=vdd}
T {weight 16; long for output resistance over the vctrl range} 30 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1750 0 0 {name=Mup_on L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1720 0 0 {name=l212 lab=up_source}
C {devices/lab_pin.sym} 320 1780 0 0 {name=l213 lab=vctrl}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l214 lab=up_b}
C {devices/lab_pin.sym} 320 1750 0 0 {name=l215 lab=vdd_quiet}
T {up current to vctrl; drain on VCTRL, so its well is on the quiet supply} 330 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=Mup_off L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1720 0 0 {name=l216 lab=up_source}
C {devices/lab_pin.sym} 620 1780 0 0 {name=l217 lab=dummy}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l218 lab=up}
C {devices/lab_pin.sym} 620 1750 0 0 {name=l219 lab=vdd_quiet}
T {same size as its twin so the node sees one load} 630 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=Mdown_on L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l220 lab=vctrl}
C {devices/lab_pin.sym} 920 1780 0 0 {name=l221 lab=down_source}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l222 lab=down}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l223 lab=vss}
T {down current from vctrl} 930 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=Mdown_off L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l224 lab=dummy}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l225 lab=down_source}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l226 lab=down_b}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l227 lab=vss}
T {same size as its twin so the node sees one load} 1230 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=Mamp_tail L=4.0 W=1.0 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1720 0 0 {name=l228 lab=amp_tail}
C {devices/lab_pin.sym} 1520 1780 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1480 1750 0 0 {name=l230 lab=gate_enabled}
C {devices/lab_pin.sym} 1520 1750 0 0 {name=l231 lab=vss}
T {24 units so the output covers the full pump current} 1530 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1750 0 0 {name=Mamp_in L=2.0 W=16.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1720 0 0 {name=l232 lab=amp_mirror}
C {devices/lab_pin.sym} 1820 1780 0 0 {name=l233 lab=amp_tail}
C {devices/lab_pin.sym} 1780 1750 0 0 {name=l234 lab=vctrl_filtered}
C {devices/lab_pin.sym} 1820 1750 0 0 {name=l235 lab=vss}
T {large for offset, which charges the up node at each pulse; low threshold for the tail at vctrl 0.9 V} 1830 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1750 0 0 {name=Mamp_follow L=2.0 W=16.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1720 0 0 {name=l236 lab=dummy}
C {devices/lab_pin.sym} 2120 1780 0 0 {name=l237 lab=amp_tail}
C {devices/lab_pin.sym} 2080 1750 0 0 {name=l238 lab=dummy}
C {devices/lab_pin.sym} 2120 1750 0 0 {name=l239 lab=vss}
T {matched to the input device} 2130 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=Mamp_load L=2.0 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l241 lab=amp_mirror}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l242 lab=amp_mirror}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l243 lab=vdd}
T {wide and low threshold for headroom at vctrl 1.4 V} 30 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2000 0 0 {name=Mamp_out L=2.0 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l245 lab=dummy}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l246 lab=amp_mirror}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l247 lab=vdd}
T {matched to the mirror diode} 330 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2000 0 0 {name=Cdummy model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l248 lab=dummy}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l249 lab=vss}
T {holds the dummy node through each pump pulse} 630 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2000 0 0 {name=cw_vctrl value=10f m=1}
C {devices/lab_pin.sym} 900 1970 0 0 {name=l250 lab=vctrl}
C {devices/lab_pin.sym} 900 2030 0 0 {name=l251 lab=vss}
T {wire load, estimated} 930 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2000 0 0 {name=cw_up_source value=5f m=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l252 lab=up_source}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l253 lab=vss}
T {wire load, estimated} 1230 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2000 0 0 {name=cw_down_source value=5f m=1}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l254 lab=down_source}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l255 lab=vss}
T {wire load, estimated} 1530 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 2000 0 0 {name=Rinput W=0.69 L=172.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1970 0 0 {name=l256 lab=vctrl}
C {devices/lab_pin.sym} 1800 2030 0 0 {name=l257 lab=vctrl_filtered}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l258 lab=vss}
T {about 500 k; with Cinput a 0.1 us low-pass into Mamp_in} 1830 2045 0 0 0.2 0.2 {}
T {The amplifier reads VCTRL through this low-pass. On VCTRL itself the gate-drain capacitance of Mamp_in, whose drain follows VDD through the mirror diode, put the supply tone on VCTRL. The dummy needs VCTRL only at the pace of the loop.} 1830 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2000 0 0 {name=Cinput model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1970 0 1 {name=l259 lab=vctrl_filtered}
C {devices/lab_pin.sym} 2100 2030 0 1 {name=l260 lab=vss}
T {0.1 pF, the gate alone follows its tail} 2130 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2250 0 0 {name=cw_vctrl_filtered value=2f m=1}
C {devices/lab_pin.sym} 0 2220 0 0 {name=l261 lab=vctrl_filtered}
C {devices/lab_pin.sym} 0 2280 0 0 {name=l262 lab=vss}
T {wire load, estimated} 30 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 2250 0 0 {name=Rquiet W=0.69 L=100 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2220 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 300 2280 0 0 {name=l264 lab=vdd_quiet}
C {devices/lab_pin.sym} 280 2250 0 0 {name=l265 lab=vss}
T {about 290 k; with Mquiet a 0.3 MHz low-pass for the up switches' well} 330 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2250 0 0 {name=Mquiet L=10 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2220 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l267 lab=vdd_quiet}
C {devices/lab_pin.sym} 620 2280 0 0 {name=l268 lab=vss}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l269 lab=vss}
T {MOS capacitor of the quiet supply, about 1.7 pF; the well only leaks from it} 630 2295 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2250 0 0 {name=cw_quiet value=10f m=1}
C {devices/lab_pin.sym} 900 2220 0 0 {name=l270 lab=vdd_quiet}
C {devices/lab_pin.sym} 900 2280 0 0 {name=l271 lab=vss}
T {wire load, estimated} 930 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=Mtrack L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l272 lab=track_drain}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l273 lab=track_source}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l274 lab=vctrl_filtered}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l275 lab=vss}
T {ring's NMOS type and length, moderate inversion, so its gate voltage follows the ring's threshold} 30 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2600 0 0 {name=Rtrack W=0.69 L=169 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l276 lab=track_source}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l277 lab=track_foot}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l278 lab=vss}
T {about 80 k of the filter R's poly, so tracking current times filter R holds} 330 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=Mtrack_enable L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l279 lab=track_foot}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l280 lab=vss}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l281 lab=enable}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l282 lab=vss}
T {standby, tracking branch off} 630 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2600 0 0 {name=Mtrack_load L=2.0 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l284 lab=track_drain}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l285 lab=track_drain}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l286 lab=vdd}
T {wide and low threshold for headroom over the follower at 1.71 V} 930 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2600 0 0 {name=Mtrack_out L=2.0 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l288 lab=bias}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l289 lab=track_drain}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l290 lab=vdd}
T {matched to the load, adds the tracking current to the unit reference} 1230 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2600 0 0 {name=cw_track_source value=5f m=1}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l291 lab=track_source}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l292 lab=vss}
T {wire load, estimated} 1530 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2600 0 0 {name=cw_track_drain value=3f m=1}
C {devices/lab_pin.sym} 1800 2570 0 0 {name=l293 lab=track_drain}
C {devices/lab_pin.sym} 1800 2630 0 0 {name=l294 lab=vss}
T {wire load, estimated} 1830 2645 0 0 0.2 0.2 {}
T {The unit reference is the bias cell's floor plus (VCTRL - Vgs)/Rtrack from Mtrack. The ring's gain is about f/(VCTRL - V0), with V0 its threshold, which is highest at slow and cold corners and low supply, so a pump current rising with VCTRL over a threshold of the ring's kind holds the loop gain over the corners and the window.} 30 2700 0 0 0.2 0.2 {}
