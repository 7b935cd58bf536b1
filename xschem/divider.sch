v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch  TSPC programmable divider, N = 10 to 18} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk_div}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=ratio0}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=ratio1}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=ratio2}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=ratio3}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=ratio4}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=reset_b}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=feedback}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mc1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=clock_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_div}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input inverter, light load on clk_div} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mc2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=clock_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=clk_div}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {input inverter, light load on clk_div} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Ms1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=sync_p1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=reset_b}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {stage 1 of the synchroniser} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Ms2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=sync_x}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=clock_b}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=sync_p1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {stage 1 of the synchroniser} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Ms3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=sync_x}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=reset_b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {stage 1 of the synchroniser} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=Ms4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=sync_y}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 lab=clock_b}
C {devices/lab_pin.sym} 20 210 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l24 lab=vdd}
T {stage 2 of the synchroniser} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=Ms5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l25 lab=sync_y}
C {devices/lab_pin.sym} 380 240 0 0 {name=l26 lab=sync_x}
C {devices/lab_pin.sym} 420 270 0 1 {name=l27 lab=sync_n2}
C {devices/lab_pin.sym} 420 240 0 1 {name=l28 lab=vss}
T {stage 2 of the synchroniser} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=Ms6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l29 lab=sync_n2}
C {devices/lab_pin.sym} 780 240 0 0 {name=l30 lab=clock_b}
C {devices/lab_pin.sym} 820 270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 240 0 1 {name=l32 lab=vss}
T {stage 2 of the synchroniser} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=Ms7 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l33 lab=reset}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l34 lab=sync_y}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l36 lab=vdd}
T {drives eight reset gates} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=Ms8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l37 lab=reset}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l38 lab=clock_b}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l39 lab=sync_n3}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l40 lab=vss}
T {drives eight reset gates} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Ms9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l41 lab=sync_n3}
C {devices/lab_pin.sym} -20 480 0 0 {name=l42 lab=sync_y}
C {devices/lab_pin.sym} 20 510 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l44 lab=vss}
T {drives eight reset gates} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=Mg1 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 1 {name=l45 lab=gate_p}
C {devices/lab_pin.sym} 380 480 0 0 {name=l46 lab=reset}
C {devices/lab_pin.sym} 420 450 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 1 {name=l48 lab=vdd}
T {series pair drives six clock gates} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=Mg2 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 1 {name=l49 lab=clock}
C {devices/lab_pin.sym} 780 480 0 0 {name=l50 lab=clock_b}
C {devices/lab_pin.sym} 820 450 0 1 {name=l51 lab=gate_p}
C {devices/lab_pin.sym} 820 480 0 1 {name=l52 lab=vdd}
T {series pair drives six clock gates} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=Mg3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l53 lab=clock}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l54 lab=clock_b}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l56 lab=vss}
T {pulls the clock low} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=Mg4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l57 lab=clock}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l58 lab=reset}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l60 lab=vss}
T {holds the clock low in reset} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Mx1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l61 lab=ratio4_b}
C {devices/lab_pin.sym} -20 720 0 0 {name=l62 lab=ratio4}
C {devices/lab_pin.sym} 20 750 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l64 lab=vss}
T {static} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=Mx2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l65 lab=ratio4_b}
C {devices/lab_pin.sym} 380 720 0 0 {name=l66 lab=ratio4}
C {devices/lab_pin.sym} 420 690 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 420 720 0 1 {name=l68 lab=vdd}
T {static} 440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 720 0 0 {name=Mx3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 1 {name=l69 lab=extend_p}
C {devices/lab_pin.sym} 780 720 0 0 {name=l70 lab=ratio4_b}
C {devices/lab_pin.sym} 820 690 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 820 720 0 1 {name=l72 lab=vdd}
T {cell 2 samples it at a quarter rate} 840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=Mx4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l73 lab=mod_b2}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l74 lab=m3}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l75 lab=extend_p}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l76 lab=vdd}
T {cell 2 samples it at a quarter rate} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=Mx5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l77 lab=mod_b2}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l78 lab=ratio4_b}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l80 lab=vss}
T {cell 2 samples it at a quarter rate} 1640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=Mx6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l81 lab=mod_b2}
C {devices/lab_pin.sym} -20 960 0 0 {name=l82 lab=m3}
C {devices/lab_pin.sym} 20 990 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l84 lab=vss}
T {cell 2 samples it at a quarter rate} 40 1000 0 0 0.2 0.2 {}
C {divider_cell.sym} 400 960 0 0 {name=xcell0}
C {devices/lab_pin.sym} 340 800 0 0 {name=l85 lab=clock}
C {devices/lab_pin.sym} 340 840 0 0 {name=l86 lab=m_b1}
C {devices/lab_pin.sym} 340 880 0 0 {name=l87 lab=ratio0}
C {devices/lab_pin.sym} 340 920 0 0 {name=l88 lab=reset}
C {devices/lab_pin.sym} 340 960 0 0 {name=l89 lab=a0}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l90 lab=m0}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l91 lab=m_b0}
C {devices/lab_pin.sym} 340 1080 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l93 lab=vss}
T {2/3 cell 0} 440 1000 0 0 0.2 0.2 {}
C {divider_cell.sym} 800 960 0 0 {name=xcell1}
C {devices/lab_pin.sym} 740 800 0 0 {name=l94 lab=a0}
C {devices/lab_pin.sym} 740 840 0 0 {name=l95 lab=m_b2}
C {devices/lab_pin.sym} 740 880 0 0 {name=l96 lab=ratio1}
C {devices/lab_pin.sym} 740 920 0 0 {name=l97 lab=reset}
C {devices/lab_pin.sym} 740 960 0 0 {name=l98 lab=a1}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l99 lab=m1}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l100 lab=m_b1}
C {devices/lab_pin.sym} 740 1080 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 740 1120 0 0 {name=l102 lab=vss}
T {2/3 cell 1} 840 1000 0 0 0.2 0.2 {}
C {divider_cell.sym} 1200 960 0 0 {name=xcell2}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l103 lab=a1}
C {devices/lab_pin.sym} 1140 840 0 0 {name=l104 lab=mod_b2}
C {devices/lab_pin.sym} 1140 880 0 0 {name=l105 lab=ratio2}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l106 lab=reset}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l107 lab=a2}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l108 lab=m2}
C {devices/lab_pin.sym} 1140 1040 0 0 {name=l109 lab=m_b2}
C {devices/lab_pin.sym} 1140 1080 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1140 1120 0 0 {name=l111 lab=vss}
T {2/3 cell 2} 1240 1000 0 0 0.2 0.2 {}
C {divider_cell.sym} 1600 960 0 0 {name=xcell3}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l112 lab=a2}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l114 lab=ratio3}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l115 lab=reset}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l116 lab=a3}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l117 lab=m3}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l118 lab=m_b3}
C {devices/lab_pin.sym} 1540 1080 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1540 1120 0 0 {name=l120 lab=vss}
T {2/3 cell 3} 1640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mo1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l121 lab=feedback_b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=m_b0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l124 lab=vss}
T {retimed pulse from cell 0} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mo2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l125 lab=feedback_b}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l126 lab=m_b0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l128 lab=vdd}
T {retimed pulse from cell 0} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=Mo3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l129 lab=feedback}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l130 lab=feedback_b}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l132 lab=vss}
T {drives the pfd clock pin and wire} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=Mo4 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l133 lab=feedback}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l134 lab=feedback_b}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l136 lab=vdd}
T {drives the pfd clock pin and wire} 1240 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1200 0 0 {name=cw1 m=1 value=3f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l137 lab=clock}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l138 lab=vss}
T {wire load, estimated} 1640 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1440 0 0 {name=cw2 m=1 value=5f}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l139 lab=reset}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l140 lab=vss}
T {wire load, estimated} 40 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1440 0 0 {name=cw3 m=1 value=10f}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l141 lab=feedback}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l142 lab=vss}
T {wire load, estimated} 440 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1440 0 0 {name=cw4 m=1 value=1f}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l143 lab=a0}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l144 lab=vss}
T {wire load, estimated} 840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=Ms10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l145 lab=sync_x}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l146 lab=reset_b}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l148 lab=vdd}
T {asynchronous set of stage 1} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=Ms11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l149 lab=reset}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l150 lab=reset_b}
C {devices/lab_pin.sym} 420 1650 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 420 1680 0 1 {name=l152 lab=vdd}
T {asynchronous set of reset} 440 1720 0 0 0.2 0.2 {}
T {Reset is set at once and released on a clock edge. Without the two set devices, reset and stage 1 are dynamic nodes that float while clk_div stands high, and the whole loop's operating point fails at ff_cold.} 0 1800 0 0 0.2 0.2 {}
