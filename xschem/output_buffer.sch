v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_buffer.sch  level shifter, gated fabric clock driver, divider branch} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=osc}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=osc_b}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vreg}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=enable}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=locked}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=clk_out}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=clk_div}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=ML2 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l38 lab=osc_buffered}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l39 lab=pull_up}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l40 lab=vdd}
T {nearly off with osc_buffered high, so ML1 wins; returns MD2's gate to vdd within half a period} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=ME3 L=0.15 W=10.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l41 lab=shifter_foot}
C {devices/lab_pin.sym} -20 480 0 0 {name=l42 lab=gate_open}
C {devices/lab_pin.sym} 20 510 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l44 lab=vss}
T {clock gate's foot, at vdd gate drive, wide} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=ML5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 380 480 0 0 {name=l46 lab=gate_open}
C {devices/lab_pin.sym} 420 510 0 1 {name=l47 lab=pull_up}
C {devices/lab_pin.sym} 420 480 0 1 {name=l48 lab=vdd}
T {parks the pmos driver off while the gate is closed and without vreg} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 480 0 0 {name=MD1 L=0.15 W=16.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l49 lab=clk_out}
C {devices/lab_pin.sym} 780 480 0 0 {name=l50 lab=pull_down}
C {devices/lab_pin.sym} 820 510 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 480 0 1 {name=l52 lab=vss}
T {vreg gate drive, fall delay rises with vdd} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MD2 L=0.15 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l54 lab=pull_up}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l55 lab=clk_out}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l56 lab=vdd}
T {wide, so its rise, earlier at higher vdd, is short enough for the shifter to offset} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l57 lab=clk_out}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l58 lab=gate_closed}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l60 lab=vss}
T {holds clk_out low while the gate is closed and without vreg} 1640 520 0 0 0.2 0.2 {}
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
T {Both clk_out edges pass three vreg inverters and one vreg-gated NMOS (ML1 into pull_up, MD1 into clk_out), so they slow together at low vreg; clk_out keeps a duty cycle of 48 to 52% at the lowest precharge tap and 48 to 54% at 900 MHz.} 0 1680 0 0 0.2 0.2 {}
T {The rise of clk_out is the shifter's fight (ML1 against ML2, later at higher vdd) followed by MD2's rise (earlier at higher vdd). MD2 is wide so that its share stays short and the two nearly cancel, also at ss, 1.71 V and -40 C, where the standard PMOS has little overdrive.} 0 1760 0 0 0.2 0.2 {}
T {The level shifter is ratioed: ML2 sees osc_buffered on its gate, so it is nearly off while ML1 pulls down, and no latch has to be overpowered at 0.8 V gate drive. The gate acts only on the vdd side (ME3, ML5, MD3), because a vreg-domain gate lacks drive at ss, 1.71 V and -40 C.} 0 1840 0 0 0.2 0.2 {}
T {The divider branch is a ratioed level shifter driven by osc_b alone, with no vreg-domain gate in front of it, so clk_div keeps toggling down to vreg = 0.7 V at ss, 1.71 V and -40 C, below the lowest precharge tap.} 0 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MG1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l100 lab=gate_clock_b}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l101 lab=clk_div}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l103 lab=vss}
T {light load on clk_div; drives both flip-flop clocks and the latch} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=MG2 L=0.15 W=1.28 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l105 lab=clk_div}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l106 lab=gate_clock_b}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l107 lab=vdd}
T {twice the NMOS width} 440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MG3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l108 lab=gate_clock}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l109 lab=gate_clock_b}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l111 lab=vss}
T {minimum, drives only two latch gates} 840 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=MG4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l113 lab=gate_clock_b}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l114 lab=gate_clock}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l115 lab=vdd}
T {minimum} 1240 2240 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 2440 0 0 {name=xsync1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 2420 0 0 {name=l116 lab=gate_clock_b}
C {devices/lab_pin.sym} -90 2440 0 0 {name=l117 lab=locked}
C {devices/lab_pin.sym} -90 2460 0 0 {name=l118 lab=enable}
C {devices/lab_pin.sym} 90 2420 0 0 {name=l119 lab=locked_first}
T {synchroniser, first stage; cleared while enable is low} 30 2505 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 2440 0 0 {name=xsync2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 2420 0 0 {name=l120 lab=gate_clock_b}
C {devices/lab_pin.sym} 310 2440 0 0 {name=l121 lab=locked_first}
C {devices/lab_pin.sym} 310 2460 0 0 {name=l122 lab=enable}
C {devices/lab_pin.sym} 490 2420 0 0 {name=l123 lab=locked_synced}
T {second stage; a whole clk_out period to resolve} 430 2505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2680 0 0 {name=MC1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} -20 2680 0 0 {name=l125 lab=locked_synced}
C {devices/lab_pin.sym} 20 2710 0 1 {name=l126 lab=latch_high}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l127 lab=vdd}
T {data gate; 2 um so hold_b moves within about 70 ps at ss_hot} 40 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2680 0 0 {name=MC2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2650 0 1 {name=l128 lab=latch_high}
C {devices/lab_pin.sym} 380 2680 0 0 {name=l129 lab=gate_clock_b}
C {devices/lab_pin.sym} 420 2710 0 1 {name=l130 lab=hold_b}
C {devices/lab_pin.sym} 420 2680 0 1 {name=l131 lab=vdd}
T {clock switch beside the output} 440 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2680 0 0 {name=MC3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2650 0 1 {name=l132 lab=hold_b}
C {devices/lab_pin.sym} 780 2680 0 0 {name=l133 lab=gate_clock}
C {devices/lab_pin.sym} 820 2710 0 1 {name=l134 lab=latch_low}
C {devices/lab_pin.sym} 820 2680 0 1 {name=l135 lab=vss}
T {clock switch beside the output} 840 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2680 0 0 {name=MC4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2650 0 1 {name=l136 lab=latch_low}
C {devices/lab_pin.sym} 1180 2680 0 0 {name=l137 lab=locked_synced}
C {devices/lab_pin.sym} 1220 2710 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1220 2680 0 1 {name=l139 lab=vss}
T {data gate; half the PMOS width} 1240 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2920 0 0 {name=MN1 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} -20 2920 0 0 {name=l141 lab=enable_b}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l142 lab=nor_high}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l143 lab=vdd}
T {static input at the rail; 4 um pairs so gate_open (ME3 and ML5) rises within about 80 ps at ss_hot} 40 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2920 0 0 {name=MN2 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2890 0 1 {name=l144 lab=nor_high}
C {devices/lab_pin.sym} 380 2920 0 0 {name=l145 lab=hold_b}
C {devices/lab_pin.sym} 420 2950 0 1 {name=l146 lab=gate_open}
C {devices/lab_pin.sym} 420 2920 0 1 {name=l147 lab=vdd}
T {switching input beside the output} 440 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2920 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2890 0 1 {name=l148 lab=gate_open}
C {devices/lab_pin.sym} 780 2920 0 0 {name=l149 lab=hold_b}
C {devices/lab_pin.sym} 820 2950 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 820 2920 0 1 {name=l151 lab=vss}
T {falls as fast as the PMOS pair rises} 840 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2920 0 0 {name=MN4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2890 0 1 {name=l152 lab=gate_open}
C {devices/lab_pin.sym} 1180 2920 0 0 {name=l153 lab=enable_b}
C {devices/lab_pin.sym} 1220 2950 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1220 2920 0 1 {name=l155 lab=vss}
T {closes the gate at once when enable falls} 1240 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3160 0 0 {name=MF1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3130 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} -20 3160 0 0 {name=l157 lab=gate_open}
C {devices/lab_pin.sym} 20 3190 0 1 {name=l158 lab=keep_high}
C {devices/lab_pin.sym} 20 3160 0 1 {name=l159 lab=vdd}
T {keeper, minimum: off whenever the data gate drives} 40 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3160 0 0 {name=MF2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3130 0 1 {name=l160 lab=keep_high}
C {devices/lab_pin.sym} 380 3160 0 0 {name=l161 lab=gate_clock}
C {devices/lab_pin.sym} 420 3190 0 1 {name=l162 lab=hold_b}
C {devices/lab_pin.sym} 420 3160 0 1 {name=l163 lab=vdd}
T {keeper clock switch} 440 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3160 0 0 {name=MF3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3130 0 1 {name=l164 lab=hold_b}
C {devices/lab_pin.sym} 780 3160 0 0 {name=l165 lab=gate_clock_b}
C {devices/lab_pin.sym} 820 3190 0 1 {name=l166 lab=keep_low}
C {devices/lab_pin.sym} 820 3160 0 1 {name=l167 lab=vss}
T {keeper clock switch} 840 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3160 0 0 {name=MF4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3130 0 1 {name=l168 lab=keep_low}
C {devices/lab_pin.sym} 1180 3160 0 0 {name=l169 lab=gate_open}
C {devices/lab_pin.sym} 1220 3190 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1220 3160 0 1 {name=l171 lab=vss}
T {keeper, minimum} 1240 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=MK1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l172 lab=gate_closed}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l173 lab=gate_open}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l175 lab=vss}
T {drives MD3 alone} 40 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3400 0 0 {name=MK2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l177 lab=gate_open}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l178 lab=gate_closed}
C {devices/lab_pin.sym} 420 3400 0 1 {name=l179 lab=vdd}
T {drives MD3 alone} 440 3440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3640 0 0 {name=cw9 m=1 value=2f}
C {devices/lab_pin.sym} 0 3610 0 0 {name=l180 lab=gate_clock_b}
C {devices/lab_pin.sym} 0 3670 0 0 {name=l181 lab=vss}
T {wire load, estimated} 40 3680 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 3640 0 0 {name=cw10 m=1 value=1f}
C {devices/lab_pin.sym} 400 3610 0 0 {name=l182 lab=gate_clock}
C {devices/lab_pin.sym} 400 3670 0 0 {name=l183 lab=vss}
T {wire load, estimated} 440 3680 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 3640 0 0 {name=cw11 m=1 value=1f}
C {devices/lab_pin.sym} 800 3610 0 0 {name=l184 lab=hold_b}
C {devices/lab_pin.sym} 800 3670 0 0 {name=l185 lab=vss}
T {wire load, estimated} 840 3680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3640 0 0 {name=cw12 m=1 value=3f}
C {devices/lab_pin.sym} 1200 3610 0 0 {name=l186 lab=gate_open}
C {devices/lab_pin.sym} 1200 3670 0 0 {name=l187 lab=vss}
T {wire load, estimated: runs to ME3 and ML5} 1240 3680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 3640 0 0 {name=cw13 m=1 value=1f}
C {devices/lab_pin.sym} 1600 3610 0 0 {name=l188 lab=locked_synced}
C {devices/lab_pin.sym} 1600 3670 0 0 {name=l189 lab=vss}
T {wire load, estimated} 1640 3680 0 0 0.2 0.2 {}
T {The gate on clk_out is the level shifter itself: ME3 in series with ML1, and ML5 beside ML2, make pull_up a NAND of osc_buffered and gate_open, and MD3 holds clk_out low while the gate is closed, so the clock path has no device more than before and keeps its delay and its supply sensitivity.} 0 3880 0 0 0.2 0.2 {}
T {gate_open may change only while osc_buffered is low. A latch transparent while gate_clock (clk_div buffered, high while clk_out is low) is high holds it. The kit's latches take about 0.6 ns from gate to output at ss, which is more than half a period at 900 MHz, so the latch is drawn here: a clocked inverter, the NOR with enable_b and a keeper.} 0 3960 0 0 0.2 0.2 {}
T {The synchroniser's flip-flops are clocked as the latch closes (gate_clock_b rising, near the rising edge of clk_out), so locked_synced changes a clock-to-output delay after the latch has closed and is settled a whole period, less that delay, before the latch closes again. At slow corners it may arrive while the latch is open, where it passes within the same low phase.} 0 4040 0 0 0.2 0.2 {}
T {enable clears both flip-flops and, through the NOR, closes the gate at once. pll_control drops locked at least one reference cycle before enable, so the gate is closed on a clk_out low phase before the ring stops; the NOR makes the closed state certain from power-up.} 0 4120 0 0 0.2 0.2 {}
