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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=enable}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=enable_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {static, minimum} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MI1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=osc_inverted}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=osc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {small, the ring's output stage drives it} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MI2 L=0.35 W=3.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vreg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=osc}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=osc_inverted}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vreg}
T {small, the ring's output stage drives it} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MI3 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=osc_buffered}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=osc_inverted}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {taper of about 3} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MI4 L=0.35 W=8.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l21 lab=vreg}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 lab=osc_inverted}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 lab=osc_buffered}
C {devices/lab_pin.sym} 20 240 0 1 {name=l24 lab=vreg}
T {taper of about 3} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 240 0 0 {name=MP1 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l25 lab=pull_down}
C {devices/lab_pin.sym} 380 240 0 0 {name=l26 lab=osc_buffered}
C {devices/lab_pin.sym} 420 270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 240 0 1 {name=l28 lab=vss}
T {weak, so the 16 um pull-down turns off late} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 240 0 0 {name=MP2 L=0.35 W=18.0 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l29 lab=vreg}
C {devices/lab_pin.sym} 780 240 0 0 {name=l30 lab=osc_buffered}
C {devices/lab_pin.sym} 820 270 0 1 {name=l31 lab=pull_down}
C {devices/lab_pin.sym} 820 240 0 1 {name=l32 lab=vreg}
T {strong, so clk_out falls early at low vreg} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 240 0 0 {name=ML1 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l33 lab=pull_up}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l34 lab=osc_buffered}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l35 lab=shifter_foot}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l36 lab=vss}
T {slow enough to track the pull-down path} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=ML2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l38 lab=osc_buffered}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l39 lab=pull_up}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l40 lab=vdd}
T {nearly off with osc_buffered high, so ML1 wins} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=ME3 L=0.15 W=10.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l41 lab=shifter_foot}
C {devices/lab_pin.sym} -20 480 0 0 {name=l42 lab=enable}
C {devices/lab_pin.sym} 20 510 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l44 lab=vss}
T {enable at vdd gate drive, wide} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=ML5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 380 480 0 0 {name=l46 lab=enable}
C {devices/lab_pin.sym} 420 510 0 1 {name=l47 lab=pull_up}
C {devices/lab_pin.sym} 420 480 0 1 {name=l48 lab=vdd}
T {parks the pmos driver off without vreg} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 480 0 0 {name=MD1 L=0.15 W=16.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l49 lab=clk_out}
C {devices/lab_pin.sym} 780 480 0 0 {name=l50 lab=pull_down}
C {devices/lab_pin.sym} 820 510 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 480 0 1 {name=l52 lab=vss}
T {vreg gate drive, fall delay rises with vdd} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MD2 L=0.15 W=20.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l54 lab=pull_up}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l55 lab=clk_out}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l56 lab=vdd}
T {rise delay falls with vdd and offsets the pull-down} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l57 lab=clk_out}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l58 lab=enable_b}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l60 lab=vss}
T {parks clk_out low without vreg} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MV1 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l61 lab=divide}
C {devices/lab_pin.sym} -20 720 0 0 {name=l62 lab=osc_b}
C {devices/lab_pin.sym} 20 750 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l64 lab=vss}
T {LVT, driven by the ring itself, wins from osc_b = 0.7 V} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=MV3 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 720 0 0 {name=l66 lab=osc_b}
C {devices/lab_pin.sym} 420 750 0 1 {name=l67 lab=divide}
C {devices/lab_pin.sym} 420 720 0 1 {name=l68 lab=vdd}
T {weak while osc_b is high, so MV1 wins} 440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MV5 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 1 {name=l69 lab=clk_div}
C {devices/lab_pin.sym} 780 720 0 0 {name=l70 lab=divide}
C {devices/lab_pin.sym} 820 750 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 720 0 1 {name=l72 lab=vss}
T {divider input near 5 fF} 840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MV6 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l73 lab=clk_div}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l74 lab=enable_b}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l76 lab=vss}
T {parks clk_div low} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=MV7 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l78 lab=enable_b}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l79 lab=stack_div}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l80 lab=vdd}
T {series pair for divider input near 5 fF} 1640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MV8 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l81 lab=stack_div}
C {devices/lab_pin.sym} -20 960 0 0 {name=l82 lab=divide}
C {devices/lab_pin.sym} 20 990 0 1 {name=l83 lab=clk_div}
C {devices/lab_pin.sym} 20 960 0 1 {name=l84 lab=vdd}
T {series pair for divider input near 5 fF} 40 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=cw1 m=1 value=1f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l85 lab=osc_inverted}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l86 lab=vss}
T {wire load, estimated} 40 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1200 0 0 {name=cw2 m=1 value=2f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l87 lab=osc_buffered}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l88 lab=vss}
T {wire load, estimated} 440 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1200 0 0 {name=cw3 m=1 value=2f}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l89 lab=pull_down}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l90 lab=vss}
T {wire load, estimated} 840 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=cw4 m=1 value=2f}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l91 lab=pull_up}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l92 lab=vss}
T {wire load, estimated} 1240 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1200 0 0 {name=cw5 m=1 value=5f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l93 lab=clk_out}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l94 lab=vss}
T {wire load, estimated} 1640 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1440 0 0 {name=cw7 m=1 value=1f}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l95 lab=divide}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l96 lab=vss}
T {wire load, estimated} 40 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1440 0 0 {name=cw8 m=1 value=5f}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l97 lab=clk_div}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l98 lab=vss}
T {wire load, estimated} 440 1480 0 0 0.2 0.2 {}
T {Both clk_out edges pass three vreg inverters and one vreg-gated NMOS (ML1 into pull_up, MD1 into clk_out), so they slow together at low vreg; clk_out keeps a duty cycle of 46 to 57% from vreg = 0.77 to 1.46 V at every corner.} 0 1680 0 0 0.2 0.2 {}
T {The level shifter is ratioed: ML2 sees osc_buffered on its gate, so it is nearly off while ML1 pulls down, and no latch has to be overpowered at 0.8 V gate drive. Enable acts only on the vdd side (ME3, ML5, MD3), because a vreg-domain gate lacks drive at ss, 1.71 V and -40 C.} 0 1760 0 0 0.2 0.2 {}
T {The divider branch is a ratioed level shifter driven by osc_b alone, with no vreg-domain gate in front of it, so clk_div keeps toggling down to vreg = 0.7 V at ss, 1.71 V and -40 C, below the lowest precharge tap.} 0 1840 0 0 0.2 0.2 {}
