v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_buffer.sch  level shifter and fabric clock driver} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=osc}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=osc_b}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vreg}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=enable}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=clk_out}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=clk_div}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=ME1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=enable_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {static, minimum} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=ME2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=enable_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=enable}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {static, minimum} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MRa1 L=0.15 W=1.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=ring_a_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=osc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {trip near vreg/2 keeps the duty cycle} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MRa2 L=0.35 W=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=ring_a_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=osc}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vreg}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vreg}
T {trip near vreg/2 keeps the duty cycle} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MRa3 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=gated_a}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=ring_a_b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {enable gate in the vreg domain} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MRa4 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l21 lab=gated_a}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 lab=enable_b}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l24 lab=vss}
T {enable gate in the vreg domain} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 240 0 0 {name=MRa5 L=0.35 W=6.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 lab=stack_a}
C {devices/lab_pin.sym} 380 240 0 0 {name=l26 lab=enable_b}
C {devices/lab_pin.sym} 420 210 0 1 {name=l27 lab=vreg}
C {devices/lab_pin.sym} 420 240 0 1 {name=l28 lab=vreg}
T {series pair, 3x the pull-down for rise time} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 240 0 0 {name=MRa6 L=0.35 W=6.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l29 lab=gated_a}
C {devices/lab_pin.sym} 780 240 0 0 {name=l30 lab=ring_a_b}
C {devices/lab_pin.sym} 820 210 0 1 {name=l31 lab=stack_a}
C {devices/lab_pin.sym} 820 240 0 1 {name=l32 lab=vreg}
T {series pair, 3x the pull-down for rise time} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 480 0 0 {name=MP1 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l57 lab=pull_down}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l58 lab=gated_a}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l60 lab=vss}
T {drives the 12 um pull-down gate} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MP2 L=0.35 W=8.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 lab=pull_down}
C {devices/lab_pin.sym} -20 720 0 0 {name=l62 lab=gated_a}
C {devices/lab_pin.sym} 20 690 0 1 {name=l63 lab=vreg}
C {devices/lab_pin.sym} 20 720 0 1 {name=l64 lab=vreg}
T {drives the 12 um pull-down gate} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 720 0 0 {name=ML1 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l65 lab=pull_up}
C {devices/lab_pin.sym} 380 720 0 0 {name=l66 lab=gated_a}
C {devices/lab_pin.sym} 420 750 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 420 720 0 1 {name=l68 lab=vss}
T {LVT beats the latch from vreg = 0.85 V at ss_hot} 440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 720 0 0 {name=ML2 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 1 {name=l69 lab=pull_up_b}
C {devices/lab_pin.sym} 780 720 0 0 {name=l70 lab=ring_a_b}
C {devices/lab_pin.sym} 820 750 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 720 0 1 {name=l72 lab=vss}
T {LVT beats the latch from vreg = 0.85 V at ss_hot} 840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=ML3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l73 lab=pull_up}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l74 lab=pull_up_b}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l76 lab=vdd}
T {weak latch, flips at 0.85 V gate drive} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=ML4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l77 lab=pull_up_b}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l78 lab=pull_up}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l80 lab=vdd}
T {weak latch, flips at 0.85 V gate drive} 1640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=ML5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l81 lab=pull_up}
C {devices/lab_pin.sym} -20 960 0 0 {name=l82 lab=enable}
C {devices/lab_pin.sym} 20 930 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l84 lab=vdd}
T {parks the pmos driver off without vreg} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 960 0 0 {name=MD1 L=0.15 W=12.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l85 lab=clk_out}
C {devices/lab_pin.sym} 380 960 0 0 {name=l86 lab=pull_down}
C {devices/lab_pin.sym} 420 990 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 420 960 0 1 {name=l88 lab=vss}
T {vreg gate drive, fall delay rises with vdd} 440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=MD2 L=0.15 W=20.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 990 0 1 {name=l89 lab=clk_out}
C {devices/lab_pin.sym} 780 960 0 0 {name=l90 lab=pull_up}
C {devices/lab_pin.sym} 820 930 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 960 0 1 {name=l92 lab=vdd}
T {rise delay falls with vdd and offsets the pull-down} 840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l93 lab=clk_out}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l94 lab=enable_b}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l96 lab=vss}
T {parks clk_out low without vreg} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 960 0 0 {name=MV1 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l97 lab=divide}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l98 lab=osc_b}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l100 lab=vss}
T {LVT, driven by the ring itself, wins from osc_b = 0.7 V} 1640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MV3 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l105 lab=divide}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l106 lab=osc_b}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l108 lab=vdd}
T {weak while osc_b is high, so MV1 wins} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MV5 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l113 lab=clk_div}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l114 lab=divide}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l116 lab=vss}
T {divider input near 5 fF} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MV6 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l117 lab=clk_div}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l118 lab=enable_b}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l120 lab=vss}
T {parks clk_div low} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MV7 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l121 lab=stack_div}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l122 lab=enable_b}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l124 lab=vdd}
T {series pair for divider input near 5 fF} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=MV8 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l125 lab=clk_div}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l126 lab=divide}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l127 lab=stack_div}
C {devices/lab_pin.sym} 420 1440 0 1 {name=l128 lab=vdd}
T {series pair for divider input near 5 fF} 440 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1440 0 0 {name=cw1 m=1 value=1f}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l129 lab=ring_a_b}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l130 lab=vss}
T {wire load, estimated} 840 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1440 0 0 {name=cw2 m=1 value=2f}
C {devices/lab_pin.sym} 1200 1410 0 0 {name=l131 lab=gated_a}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l132 lab=vss}
T {wire load, estimated} 1240 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1440 0 0 {name=cw3 m=1 value=2f}
C {devices/lab_pin.sym} 1600 1410 0 0 {name=l133 lab=pull_down}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l134 lab=vss}
T {wire load, estimated} 1640 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1680 0 0 {name=cw4 m=1 value=2f}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l135 lab=pull_up}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l136 lab=vss}
T {wire load, estimated} 40 1720 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1680 0 0 {name=cw5 m=1 value=5f}
C {devices/lab_pin.sym} 400 1650 0 0 {name=l137 lab=clk_out}
C {devices/lab_pin.sym} 400 1710 0 0 {name=l138 lab=vss}
T {wire load, estimated} 440 1720 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1680 0 0 {name=cw7 m=1 value=1f}
C {devices/lab_pin.sym} 1200 1650 0 0 {name=l141 lab=divide}
C {devices/lab_pin.sym} 1200 1710 0 0 {name=l142 lab=vss}
T {wire load, estimated} 1240 1720 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1680 0 0 {name=cw8 m=1 value=5f}
C {devices/lab_pin.sym} 1600 1650 0 0 {name=l143 lab=clk_div}
C {devices/lab_pin.sym} 1600 1710 0 0 {name=l144 lab=vss}
T {wire load, estimated} 1640 1720 0 0 0.2 0.2 {}
T {The divider branch is a ratioed level shifter driven by osc_b alone, with no vreg-domain gate in front of it, so clk_div keeps toggling down to vreg = 0.7 V at ss, 1.71 V and -40 C, below the lowest precharge tap.} 0 1800 0 0 0.2 0.2 {}
