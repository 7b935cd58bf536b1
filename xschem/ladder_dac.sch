v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder_dac.sch  tap ladder, 16:1 mux and precharge buffer} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 40 0 0 {name=p1 lab=dac0}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=dac1}
C {devices/ipin.sym} -300 120 0 0 {name=p3 lab=dac2}
C {devices/ipin.sym} -300 160 0 0 {name=p4 lab=dac3}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=enable}
C {devices/ipin.sym} -300 240 0 0 {name=p6 lab=precharge}
C {devices/ipin.sym} -300 280 0 0 {name=p7 lab=bias}
C {devices/opin.sym} -300 320 0 0 {name=p8 lab=v_high}
C {devices/opin.sym} -300 360 0 0 {name=p9 lab=v_dac}
C {devices/iopin.sym} -300 400 0 0 {name=p10 lab=vctrl}
C {devices/iopin.sym} -300 440 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 480 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RTOP W=1 L=433.91 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=tap15}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {top of ladder and filter resistor, with CF a pole below 100 kHz} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RL15 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l4 lab=tap15}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=tap14}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RL14 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 lab=tap14}
C {devices/lab_pin.sym} 640 30 0 1 {name=l8 lab=tap13}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RL13 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l10 lab=tap13}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 lab=tap12}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=RL12 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=tap12}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 lab=tap11}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l15 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 1320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RL11 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l16 lab=tap11}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l17 lab=tap10}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=RL10 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l19 lab=tap10}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l20 lab=tap9}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l21 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=RL9 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l22 lab=tap9}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l23 lab=tap8}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l24 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 2280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RL8 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l25 lab=tap8}
C {devices/lab_pin.sym} 0 230 0 1 {name=l26 lab=tap7}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=RL7 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 170 0 1 {name=l28 lab=tap7}
C {devices/lab_pin.sym} 320 230 0 1 {name=l29 lab=tap6}
C {devices/lab_pin.sym} 300 200 0 0 {name=l30 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=RL6 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 170 0 1 {name=l31 lab=tap6}
C {devices/lab_pin.sym} 640 230 0 1 {name=l32 lab=tap5}
C {devices/lab_pin.sym} 620 200 0 0 {name=l33 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=RL5 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 170 0 1 {name=l34 lab=tap5}
C {devices/lab_pin.sym} 960 230 0 1 {name=l35 lab=tap4}
C {devices/lab_pin.sym} 940 200 0 0 {name=l36 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 1000 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 200 0 0 {name=RL4 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l37 lab=tap4}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l38 lab=tap3}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l39 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 1320 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RL3 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l40 lab=tap3}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l41 lab=tap2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 200 0 0 {name=RL2 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l43 lab=tap2}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l44 lab=tap1}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l45 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 1960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 200 0 0 {name=RL1 W=1 L=36.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 170 0 1 {name=l46 lab=tap1}
C {devices/lab_pin.sym} 2240 230 0 1 {name=l47 lab=tap0}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l48 lab=vss}
T {one 0.02 VDD step, 36 mV at 1.8 V} 2280 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RBOT W=1 L=887.92 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l49 lab=tap0}
C {devices/lab_pin.sym} 0 430 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=vss}
T {bottom 0.47 VDD of ladder} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=CF L=10 W=10 nf=1 mult=22 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l53 lab=tap15}
C {devices/lab_pin.sym} 20 630 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l55 lab=vss}
T {MOS cap, inverted at 1.3 V, sets the supply filter pole} 40 645 0 0 0.2 0.2 {}
T {The ladder and its filter stay on in standby. Their time constant is about 2 us,} 0 -160 0 0 0.3 0.3 {}
T {so a ladder switched off would make wake precharge and the first band decisions wrong.} 0 -130 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=XI0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 800 0 0 {name=l56 lab=dac0}
C {devices/lab_pin.sym} 40 800 0 1 {name=l57 lab=dac0_b}
T {complement for the PMOS tree} 40 845 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 320 800 0 0 {name=XI1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 280 800 0 0 {name=l58 lab=dac1}
C {devices/lab_pin.sym} 360 800 0 1 {name=l59 lab=dac1_b}
T {complement for the PMOS tree} 360 845 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 640 800 0 0 {name=XI2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 600 800 0 0 {name=l60 lab=dac2}
C {devices/lab_pin.sym} 680 800 0 1 {name=l61 lab=dac2_b}
T {complement for the PMOS tree} 680 845 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 960 800 0 0 {name=XI3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 800 0 0 {name=l62 lab=dac3}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l63 lab=dac3_b}
T {complement for the PMOS tree} 1000 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MX0_0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l64 lab=mux1_0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l65 lab=dac0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l66 lab=tap0}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l67 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 40 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1000 0 0 {name=MX0_1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l68 lab=mux1_0}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l69 lab=dac0_b}
C {devices/lab_pin.sym} 340 970 0 1 {name=l70 lab=tap1}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l71 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 360 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1000 0 0 {name=MX0_2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l72 lab=mux1_1}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l73 lab=dac0}
C {devices/lab_pin.sym} 660 970 0 1 {name=l74 lab=tap2}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l75 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 680 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1000 0 0 {name=MX0_3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l76 lab=mux1_1}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l77 lab=dac0_b}
C {devices/lab_pin.sym} 980 970 0 1 {name=l78 lab=tap3}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l79 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1000 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1000 0 0 {name=MX0_4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l80 lab=mux1_2}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l81 lab=dac0}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l82 lab=tap4}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l83 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1320 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MX0_5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l84 lab=mux1_2}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l85 lab=dac0_b}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l86 lab=tap5}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l87 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1640 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1000 0 0 {name=MX0_6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l88 lab=mux1_3}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l89 lab=dac0}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l90 lab=tap6}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l91 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1960 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1000 0 0 {name=MX0_7 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l92 lab=mux1_3}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l93 lab=dac0_b}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l94 lab=tap7}
C {devices/lab_pin.sym} 2260 1000 0 1 {name=l95 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 2280 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MX0_8 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l96 lab=mux1_4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 lab=dac0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l98 lab=tap8}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l99 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1200 0 0 {name=MX0_9 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l100 lab=mux1_4}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l101 lab=dac0_b}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l102 lab=tap9}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l103 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 360 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1200 0 0 {name=MX0_10 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l104 lab=mux1_5}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l105 lab=dac0}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l106 lab=tap10}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l107 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 680 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1200 0 0 {name=MX0_11 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l108 lab=mux1_5}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l109 lab=dac0_b}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l110 lab=tap11}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l111 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1000 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1200 0 0 {name=MX0_12 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l112 lab=mux1_6}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l113 lab=dac0}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l114 lab=tap12}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l115 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1320 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MX0_13 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l116 lab=mux1_6}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l117 lab=dac0_b}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l118 lab=tap13}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l119 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1640 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1200 0 0 {name=MX0_14 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l120 lab=mux1_7}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l121 lab=dac0}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l122 lab=tap14}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l123 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1960 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1200 0 0 {name=MX0_15 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l124 lab=mux1_7}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l125 lab=dac0_b}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l126 lab=tap15}
C {devices/lab_pin.sym} 2260 1200 0 1 {name=l127 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 2280 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MX1_0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l128 lab=mux2_0}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l129 lab=dac1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l130 lab=mux1_0}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l131 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 40 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1600 0 0 {name=MX1_1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l132 lab=mux2_0}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l133 lab=dac1_b}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l134 lab=mux1_1}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l135 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 360 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1600 0 0 {name=MX1_2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l136 lab=mux2_1}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l137 lab=dac1}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l138 lab=mux1_2}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l139 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 680 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1600 0 0 {name=MX1_3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l140 lab=mux2_1}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l141 lab=dac1_b}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l142 lab=mux1_3}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l143 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1000 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1600 0 0 {name=MX1_4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l144 lab=mux2_2}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l145 lab=dac1}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l146 lab=mux1_4}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l147 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1320 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=MX1_5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l148 lab=mux2_2}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l149 lab=dac1_b}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l150 lab=mux1_5}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l151 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1640 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1600 0 0 {name=MX1_6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l152 lab=mux2_3}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l153 lab=dac1}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l154 lab=mux1_6}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l155 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1960 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1600 0 0 {name=MX1_7 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l156 lab=mux2_3}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l157 lab=dac1_b}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l158 lab=mux1_7}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l159 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 2280 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MX2_0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l160 lab=mux3_0}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l161 lab=dac2}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l162 lab=mux2_0}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l163 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 40 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 2000 0 0 {name=MX2_1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 2030 0 1 {name=l164 lab=mux3_0}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l165 lab=dac2_b}
C {devices/lab_pin.sym} 340 1970 0 1 {name=l166 lab=mux2_1}
C {devices/lab_pin.sym} 340 2000 0 1 {name=l167 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 360 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2000 0 0 {name=MX2_2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l168 lab=mux3_1}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l169 lab=dac2}
C {devices/lab_pin.sym} 660 1970 0 1 {name=l170 lab=mux2_2}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l171 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 680 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 2000 0 0 {name=MX2_3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 2030 0 1 {name=l172 lab=mux3_1}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l173 lab=dac2_b}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l174 lab=mux2_3}
C {devices/lab_pin.sym} 980 2000 0 1 {name=l175 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 1000 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MX3_0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l176 lab=v_dac}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l177 lab=dac3}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l178 lab=mux3_0}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l179 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 40 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 2200 0 0 {name=MX3_1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 2230 0 1 {name=l180 lab=v_dac}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l181 lab=dac3_b}
C {devices/lab_pin.sym} 340 2170 0 1 {name=l182 lab=mux3_1}
C {devices/lab_pin.sym} 340 2200 0 1 {name=l183 lab=tap15}
T {low threshold, well on the filtered top tap keeps ripple out} 360 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RHIGH W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l184 lab=tap12}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l185 lab=v_high}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l186 lab=vss}
T {short link from tap 12 to the window output} 40 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 2400 0 0 {name=CDAC model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l187 lab=v_dac}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l188 lab=vss}
T {holds v_dac against comparator kicks, small for mux settling} 360 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2400 0 0 {name=CHIGH L=12 W=10 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l190 lab=v_high}
C {devices/lab_pin.sym} 660 2430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 660 2400 0 1 {name=l192 lab=vss}
T {MOS cap holds tap 12 against comparator input coupling} 680 2445 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 2600 0 0 {name=XNAND VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 2580 0 0 {name=l193 lab=precharge}
C {devices/lab_pin.sym} -60 2620 0 0 {name=l194 lab=enable}
C {devices/lab_pin.sym} 60 2600 0 1 {name=l195 lab=active_b}
T {buffer on only in precharge; quiet supply, so the off gate of MPS is quiet} 40 2645 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 320 2600 0 0 {name=XINV VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l196 lab=active_b}
C {devices/lab_pin.sym} 360 2600 0 1 {name=l197 lab=active}
T {buffer on only in precharge} 360 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MNB L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l198 lab=bias}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l199 lab=bias}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l201 lab=vss}
T {bias diode, low overdrive for tail headroom} 40 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2800 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2770 0 1 {name=l202 lab=tail_gate}
C {devices/lab_pin.sym} 300 2800 0 0 {name=l203 lab=active}
C {devices/lab_pin.sym} 340 2830 0 1 {name=l204 lab=bias}
C {devices/lab_pin.sym} 340 2800 0 1 {name=l205 lab=vss}
T {connects the tail mirror in precharge} 360 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2800 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2770 0 1 {name=l206 lab=tail_gate}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l207 lab=active_b}
C {devices/lab_pin.sym} 660 2830 0 1 {name=l208 lab=vss}
C {devices/lab_pin.sym} 660 2800 0 1 {name=l209 lab=vss}
T {tail off outside precharge} 680 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2800 0 0 {name=MPT L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2830 0 1 {name=l210 lab=tail}
C {devices/lab_pin.sym} 940 2800 0 0 {name=l211 lab=active}
C {devices/lab_pin.sym} 980 2770 0 1 {name=l212 lab=vdd_quiet}
C {devices/lab_pin.sym} 980 2800 0 1 {name=l213 lab=vdd_quiet}
T {tail to the quiet rail when off, so VCTRL cannot couple to v_dac through the pair} 1000 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2800 0 0 {name=MNT L=1 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2770 0 1 {name=l214 lab=tail}
C {devices/lab_pin.sym} 1260 2800 0 0 {name=l215 lab=tail_gate}
C {devices/lab_pin.sym} 1300 2830 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 1300 2800 0 1 {name=l217 lab=vss}
T {three fingers of MNB, 30 uA for the slew} 1320 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2800 0 0 {name=MN1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2770 0 1 {name=l218 lab=left}
C {devices/lab_pin.sym} 1580 2800 0 0 {name=l219 lab=v_dac}
C {devices/lab_pin.sym} 1620 2830 0 1 {name=l220 lab=tail}
C {devices/lab_pin.sym} 1620 2800 0 1 {name=l221 lab=vss}
T {low threshold keeps the tail in saturation at the lowest tap} 1640 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 2800 0 0 {name=MN2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 2770 0 1 {name=l222 lab=right}
C {devices/lab_pin.sym} 1900 2800 0 0 {name=l223 lab=vctrl}
C {devices/lab_pin.sym} 1940 2830 0 1 {name=l224 lab=tail}
C {devices/lab_pin.sym} 1940 2800 0 1 {name=l225 lab=vss}
T {low threshold keeps the tail in saturation at the lowest tap} 1960 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MP1 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l226 lab=left}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l227 lab=left}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l229 lab=vdd}
T {long, so drain voltage moves the ratio little} 40 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 3000 0 0 {name=MP2 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 3030 0 1 {name=l230 lab=right}
C {devices/lab_pin.sym} 300 3000 0 0 {name=l231 lab=right}
C {devices/lab_pin.sym} 340 2970 0 1 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 340 3000 0 1 {name=l233 lab=vdd}
T {long, so drain voltage moves the ratio little} 360 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3000 0 0 {name=MP3 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 3030 0 1 {name=l234 lab=sink_top}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l235 lab=right}
C {devices/lab_pin.sym} 660 2970 0 1 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 660 3000 0 1 {name=l237 lab=vdd}
T {long, copies the right branch to the sink mirror} 680 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 3000 0 0 {name=MN4 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 2970 0 1 {name=l238 lab=sink_top}
C {devices/lab_pin.sym} 940 3000 0 0 {name=l239 lab=sink_top}
C {devices/lab_pin.sym} 980 3030 0 1 {name=l240 lab=sink_gate}
C {devices/lab_pin.sym} 980 3000 0 1 {name=l241 lab=vss}
T {level shift gives MP3 the drain voltage of MP2} 1000 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3000 0 0 {name=MN3 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2970 0 1 {name=l242 lab=sink_gate}
C {devices/lab_pin.sym} 1260 3000 0 0 {name=l243 lab=sink_gate}
C {devices/lab_pin.sym} 1300 3030 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} 1300 3000 0 1 {name=l245 lab=vss}
T {sink diode, output mirrors it by ten} 1320 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3000 0 0 {name=MPU L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l246 lab=left}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l247 lab=active}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l249 lab=vdd}
T {source gate to the rail outside precharge} 1640 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3000 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2970 0 1 {name=l250 lab=sink_gate}
C {devices/lab_pin.sym} 1900 3000 0 0 {name=l251 lab=active_b}
C {devices/lab_pin.sym} 1940 3030 0 1 {name=l252 lab=vss}
C {devices/lab_pin.sym} 1940 3000 0 1 {name=l253 lab=vss}
T {sink gate to ground outside precharge} 1960 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MPO L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l254 lab=source_drain}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l255 lab=left}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l257 lab=vdd}
T {ten fingers of MP1, 300 uA slews 30 pF by 1.4 V in 0.15 us} 40 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 3200 0 0 {name=MPS L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 3230 0 1 {name=l258 lab=vctrl}
C {devices/lab_pin.sym} 300 3200 0 0 {name=l259 lab=active_b}
C {devices/lab_pin.sym} 340 3170 0 1 {name=l260 lab=source_drain}
C {devices/lab_pin.sym} 340 3200 0 1 {name=l261 lab=vdd_quiet}
T {regular threshold switch, 25 mV at 300 uA; drain on VCTRL, so its well is on the quiet supply} 360 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3200 0 0 {name=MNSW L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3170 0 1 {name=l262 lab=vctrl}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l263 lab=active}
C {devices/lab_pin.sym} 660 3230 0 1 {name=l264 lab=sink_drain}
C {devices/lab_pin.sym} 660 3200 0 1 {name=l265 lab=vss}
T {regular threshold switch} 680 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 3200 0 0 {name=MNOUT L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3170 0 1 {name=l266 lab=sink_drain}
C {devices/lab_pin.sym} 940 3200 0 0 {name=l267 lab=sink_gate}
C {devices/lab_pin.sym} 980 3230 0 1 {name=l268 lab=vss}
C {devices/lab_pin.sym} 980 3200 0 1 {name=l269 lab=vss}
T {ten fingers of MN3} 1000 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3200 0 0 {name=MNK L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3170 0 1 {name=l270 lab=source_drain}
C {devices/lab_pin.sym} 1260 3200 0 0 {name=l271 lab=active_b}
C {devices/lab_pin.sym} 1300 3230 0 1 {name=l272 lab=vss}
C {devices/lab_pin.sym} 1300 3200 0 1 {name=l273 lab=vss}
T {grounds the stack node so MPS is reverse biased when off} 1320 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3200 0 0 {name=MPK L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3230 0 1 {name=l274 lab=sink_drain}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l275 lab=active}
C {devices/lab_pin.sym} 1620 3170 0 1 {name=l276 lab=vdd_quiet}
C {devices/lab_pin.sym} 1620 3200 0 1 {name=l277 lab=vdd_quiet}
T {lifts the stack node so MNSW is reverse biased when off, from the quiet supply} 1640 3245 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3600 0 0 {name=cw_v_dac value=10f m=1}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l278 lab=v_dac}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l279 lab=vss}
T {wire load, estimated} 30 3645 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3600 0 0 {name=cw_v_high value=10f m=1}
C {devices/lab_pin.sym} 300 3570 0 0 {name=l280 lab=v_high}
C {devices/lab_pin.sym} 300 3630 0 0 {name=l281 lab=vss}
T {wire load, estimated} 330 3645 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3600 0 0 {name=cw_vctrl value=10f m=1}
C {devices/lab_pin.sym} 600 3570 0 0 {name=l282 lab=vctrl}
C {devices/lab_pin.sym} 600 3630 0 0 {name=l283 lab=vss}
T {wire load, estimated} 630 3645 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3600 0 0 {name=cw_tap15 value=10f m=1}
C {devices/lab_pin.sym} 900 3570 0 0 {name=l284 lab=tap15}
C {devices/lab_pin.sym} 900 3630 0 0 {name=l285 lab=vss}
T {wire load, estimated} 930 3645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3600 0 0 {name=cw_bias value=5f m=1}
C {devices/lab_pin.sym} 1200 3570 0 0 {name=l286 lab=bias}
C {devices/lab_pin.sym} 1200 3630 0 0 {name=l287 lab=vss}
T {wire load, estimated} 1230 3645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 3600 0 0 {name=cw_active value=2f m=1}
C {devices/lab_pin.sym} 1500 3570 0 0 {name=l288 lab=active}
C {devices/lab_pin.sym} 1500 3630 0 0 {name=l289 lab=vss}
T {wire load, estimated} 1530 3645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3600 0 0 {name=cw_active_b value=2f m=1}
C {devices/lab_pin.sym} 1800 3570 0 0 {name=l290 lab=active_b}
C {devices/lab_pin.sym} 1800 3630 0 0 {name=l291 lab=vss}
T {wire load, estimated} 1830 3645 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 3600 0 0 {name=cw_tail_gate value=2f m=1}
C {devices/lab_pin.sym} 2100 3570 0 0 {name=l292 lab=tail_gate}
C {devices/lab_pin.sym} 2100 3630 0 0 {name=l293 lab=vss}
T {wire load, estimated} 2130 3645 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3800 0 0 {name=cw_left value=2f m=1}
C {devices/lab_pin.sym} 0 3770 0 0 {name=l294 lab=left}
C {devices/lab_pin.sym} 0 3830 0 0 {name=l295 lab=vss}
T {wire load, estimated} 30 3845 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3800 0 0 {name=cw_sink_gate value=2f m=1}
C {devices/lab_pin.sym} 300 3770 0 0 {name=l296 lab=sink_gate}
C {devices/lab_pin.sym} 300 3830 0 0 {name=l297 lab=vss}
T {wire load, estimated} 330 3845 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3800 0 0 {name=cw_source_drain value=2f m=1}
C {devices/lab_pin.sym} 600 3770 0 0 {name=l298 lab=source_drain}
C {devices/lab_pin.sym} 600 3830 0 0 {name=l299 lab=vss}
T {wire load, estimated} 630 3845 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3800 0 0 {name=cw_sink_drain value=2f m=1}
C {devices/lab_pin.sym} 900 3770 0 0 {name=l300 lab=sink_drain}
C {devices/lab_pin.sym} 900 3830 0 0 {name=l301 lab=vss}
T {wire load, estimated} 930 3845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3800 0 0 {name=cw_tap0 value=1f m=1}
C {devices/lab_pin.sym} 1200 3770 0 0 {name=l302 lab=tap0}
C {devices/lab_pin.sym} 1200 3830 0 0 {name=l303 lab=vss}
T {wire load, estimated} 1230 3845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 3800 0 0 {name=cw_tap1 value=1f m=1}
C {devices/lab_pin.sym} 1500 3770 0 0 {name=l304 lab=tap1}
C {devices/lab_pin.sym} 1500 3830 0 0 {name=l305 lab=vss}
T {wire load, estimated} 1530 3845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3800 0 0 {name=cw_tap2 value=1f m=1}
C {devices/lab_pin.sym} 1800 3770 0 0 {name=l306 lab=tap2}
C {devices/lab_pin.sym} 1800 3830 0 0 {name=l307 lab=vss}
T {wire load, estimated} 1830 3845 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 3800 0 0 {name=cw_tap3 value=1f m=1}
C {devices/lab_pin.sym} 2100 3770 0 0 {name=l308 lab=tap3}
C {devices/lab_pin.sym} 2100 3830 0 0 {name=l309 lab=vss}
T {wire load, estimated} 2130 3845 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4000 0 0 {name=cw_tap4 value=1f m=1}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l310 lab=tap4}
C {devices/lab_pin.sym} 0 4030 0 0 {name=l311 lab=vss}
T {wire load, estimated} 30 4045 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 4000 0 0 {name=cw_tap5 value=1f m=1}
C {devices/lab_pin.sym} 300 3970 0 0 {name=l312 lab=tap5}
C {devices/lab_pin.sym} 300 4030 0 0 {name=l313 lab=vss}
T {wire load, estimated} 330 4045 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 4000 0 0 {name=cw_tap6 value=1f m=1}
C {devices/lab_pin.sym} 600 3970 0 0 {name=l314 lab=tap6}
C {devices/lab_pin.sym} 600 4030 0 0 {name=l315 lab=vss}
T {wire load, estimated} 630 4045 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 4000 0 0 {name=cw_tap7 value=1f m=1}
C {devices/lab_pin.sym} 900 3970 0 0 {name=l316 lab=tap7}
C {devices/lab_pin.sym} 900 4030 0 0 {name=l317 lab=vss}
T {wire load, estimated} 930 4045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 4000 0 0 {name=cw_tap8 value=1f m=1}
C {devices/lab_pin.sym} 1200 3970 0 0 {name=l318 lab=tap8}
C {devices/lab_pin.sym} 1200 4030 0 0 {name=l319 lab=vss}
T {wire load, estimated} 1230 4045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 4000 0 0 {name=cw_tap9 value=1f m=1}
C {devices/lab_pin.sym} 1500 3970 0 0 {name=l320 lab=tap9}
C {devices/lab_pin.sym} 1500 4030 0 0 {name=l321 lab=vss}
T {wire load, estimated} 1530 4045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 4000 0 0 {name=cw_tap10 value=1f m=1}
C {devices/lab_pin.sym} 1800 3970 0 0 {name=l322 lab=tap10}
C {devices/lab_pin.sym} 1800 4030 0 0 {name=l323 lab=vss}
T {wire load, estimated} 1830 4045 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4000 0 0 {name=cw_tap11 value=1f m=1}
C {devices/lab_pin.sym} 2100 3970 0 0 {name=l324 lab=tap11}
C {devices/lab_pin.sym} 2100 4030 0 0 {name=l325 lab=vss}
T {wire load, estimated} 2130 4045 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4200 0 0 {name=cw_tap12 value=1f m=1}
C {devices/lab_pin.sym} 0 4170 0 0 {name=l326 lab=tap12}
C {devices/lab_pin.sym} 0 4230 0 0 {name=l327 lab=vss}
T {wire load, estimated} 30 4245 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 4200 0 0 {name=cw_tap13 value=1f m=1}
C {devices/lab_pin.sym} 300 4170 0 0 {name=l328 lab=tap13}
C {devices/lab_pin.sym} 300 4230 0 0 {name=l329 lab=vss}
T {wire load, estimated} 330 4245 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 4200 0 0 {name=cw_tap14 value=1f m=1}
C {devices/lab_pin.sym} 600 4170 0 0 {name=l330 lab=tap14}
C {devices/lab_pin.sym} 600 4230 0 0 {name=l331 lab=vss}
T {wire load, estimated} 630 4245 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 4200 0 0 {name=cw_mux1_0 value=1f m=1}
C {devices/lab_pin.sym} 900 4170 0 0 {name=l332 lab=mux1_0}
C {devices/lab_pin.sym} 900 4230 0 0 {name=l333 lab=vss}
T {wire load, estimated} 930 4245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 4200 0 0 {name=cw_mux1_1 value=1f m=1}
C {devices/lab_pin.sym} 1200 4170 0 0 {name=l334 lab=mux1_1}
C {devices/lab_pin.sym} 1200 4230 0 0 {name=l335 lab=vss}
T {wire load, estimated} 1230 4245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 4200 0 0 {name=cw_mux1_2 value=1f m=1}
C {devices/lab_pin.sym} 1500 4170 0 0 {name=l336 lab=mux1_2}
C {devices/lab_pin.sym} 1500 4230 0 0 {name=l337 lab=vss}
T {wire load, estimated} 1530 4245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 4200 0 0 {name=cw_mux1_3 value=1f m=1}
C {devices/lab_pin.sym} 1800 4170 0 0 {name=l338 lab=mux1_3}
C {devices/lab_pin.sym} 1800 4230 0 0 {name=l339 lab=vss}
T {wire load, estimated} 1830 4245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4200 0 0 {name=cw_mux1_4 value=1f m=1}
C {devices/lab_pin.sym} 2100 4170 0 0 {name=l340 lab=mux1_4}
C {devices/lab_pin.sym} 2100 4230 0 0 {name=l341 lab=vss}
T {wire load, estimated} 2130 4245 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4400 0 0 {name=cw_mux1_5 value=1f m=1}
C {devices/lab_pin.sym} 0 4370 0 0 {name=l342 lab=mux1_5}
C {devices/lab_pin.sym} 0 4430 0 0 {name=l343 lab=vss}
T {wire load, estimated} 30 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 4400 0 0 {name=cw_mux1_6 value=1f m=1}
C {devices/lab_pin.sym} 300 4370 0 0 {name=l344 lab=mux1_6}
C {devices/lab_pin.sym} 300 4430 0 0 {name=l345 lab=vss}
T {wire load, estimated} 330 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 4400 0 0 {name=cw_mux1_7 value=1f m=1}
C {devices/lab_pin.sym} 600 4370 0 0 {name=l346 lab=mux1_7}
C {devices/lab_pin.sym} 600 4430 0 0 {name=l347 lab=vss}
T {wire load, estimated} 630 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 4400 0 0 {name=cw_mux2_0 value=1f m=1}
C {devices/lab_pin.sym} 900 4370 0 0 {name=l348 lab=mux2_0}
C {devices/lab_pin.sym} 900 4430 0 0 {name=l349 lab=vss}
T {wire load, estimated} 930 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 4400 0 0 {name=cw_mux2_1 value=1f m=1}
C {devices/lab_pin.sym} 1200 4370 0 0 {name=l350 lab=mux2_1}
C {devices/lab_pin.sym} 1200 4430 0 0 {name=l351 lab=vss}
T {wire load, estimated} 1230 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 4400 0 0 {name=cw_mux2_2 value=1f m=1}
C {devices/lab_pin.sym} 1500 4370 0 0 {name=l352 lab=mux2_2}
C {devices/lab_pin.sym} 1500 4430 0 0 {name=l353 lab=vss}
T {wire load, estimated} 1530 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 4400 0 0 {name=cw_mux2_3 value=1f m=1}
C {devices/lab_pin.sym} 1800 4370 0 0 {name=l354 lab=mux2_3}
C {devices/lab_pin.sym} 1800 4430 0 0 {name=l355 lab=vss}
T {wire load, estimated} 1830 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4400 0 0 {name=cw_mux3_0 value=1f m=1}
C {devices/lab_pin.sym} 2100 4370 0 0 {name=l356 lab=mux3_0}
C {devices/lab_pin.sym} 2100 4430 0 0 {name=l357 lab=vss}
T {wire load, estimated} 2130 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4600 0 0 {name=cw_mux3_1 value=1f m=1}
C {devices/lab_pin.sym} 0 4570 0 0 {name=l358 lab=mux3_1}
C {devices/lab_pin.sym} 0 4630 0 0 {name=l359 lab=vss}
T {wire load, estimated} 30 4645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 4900 0 0 {name=Rquiet W=0.69 L=100 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4870 0 0 {name=l360 lab=vdd}
C {devices/lab_pin.sym} 0 4930 0 0 {name=l361 lab=vdd_quiet}
C {devices/lab_pin.sym} -20 4900 0 0 {name=l362 lab=vss}
T {about 290 k; with Mquiet a 0.3 MHz low-pass, -35 dB at 20 MHz} 30 4945 0 0 0.2 0.2 {}
T {The output switch's well, its gate drivers and the off-state pull-ups sit on this filtered supply. On raw VDD the off switch MPS (drain junction and gate overlap) put the supply tone on VCTRL.} 30 4970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 4900 0 0 {name=Mquiet L=10 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 4870 0 0 {name=l363 lab=vss}
C {devices/lab_pin.sym} 280 4900 0 0 {name=l364 lab=vdd_quiet}
C {devices/lab_pin.sym} 320 4930 0 0 {name=l365 lab=vss}
C {devices/lab_pin.sym} 320 4900 0 0 {name=l366 lab=vss}
T {MOS capacitor of the quiet supply, about 1.7 pF; the gates draw only their switching charge} 330 4945 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 4900 0 0 {name=cw_quiet value=10f m=1}
C {devices/lab_pin.sym} 600 4870 0 0 {name=l367 lab=vdd_quiet}
C {devices/lab_pin.sym} 600 4930 0 0 {name=l368 lab=vss}
T {wire load, estimated} 630 4945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4900 0 0 {name=MPR L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 4930 0 1 {name=l369 lab=right}
C {devices/lab_pin.sym} 880 4900 0 0 {name=l370 lab=active}
C {devices/lab_pin.sym} 920 4870 0 1 {name=l371 lab=vdd_quiet}
C {devices/lab_pin.sym} 920 4900 0 1 {name=l372 lab=vdd_quiet}
T {holds the drain of MN2 on the quiet rail when off; left floating near VDD it coupled the tone through MN2 onto VCTRL} 940 4945 0 0 0.2 0.2 {}
