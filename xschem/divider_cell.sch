v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_cell.sch  TSPC divide-by-2/3 cell} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clock}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=mod_in_b}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=p}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=reset}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=a}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=m}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=m_b}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Ma1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=a_p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {series stack of three, widened} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Ma2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=a_p2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=m}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=a_p1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {series stack of three, widened} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Ma3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=a_p2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=p}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=a_p1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {series stack of three, widened} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Ma4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=a_x}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=clock}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=a_p2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {opens stage 1 while the clock is high} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Ma12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=a_x}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {minimum for the stage 1 load} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Ma13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l21 lab=a_x}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 lab=m}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 lab=a_n1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l24 lab=vss}
T {minimum for the stage 1 load} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=Ma14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l25 lab=a_n1}
C {devices/lab_pin.sym} 380 240 0 0 {name=l26 lab=p}
C {devices/lab_pin.sym} 420 270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 240 0 1 {name=l28 lab=vss}
T {minimum for the stage 1 load} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=Ma5 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l29 lab=a_y}
C {devices/lab_pin.sym} 780 240 0 0 {name=l30 lab=clock}
C {devices/lab_pin.sym} 820 210 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 240 0 1 {name=l32 lab=vdd}
T {precharge while the clock is low} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=Ma6 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l33 lab=a_y}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l34 lab=a_x}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l35 lab=a_s2}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l36 lab=vss}
T {evaluates within a quarter period at ss_hot} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=Ma7 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l37 lab=a_s2}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l38 lab=clock}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l40 lab=vss}
T {evaluates within a quarter period at ss_hot} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=Ma8 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l41 lab=a}
C {devices/lab_pin.sym} -20 480 0 0 {name=l42 lab=a_y}
C {devices/lab_pin.sym} 20 450 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l44 lab=vdd}
T {drives the next cell clock} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=Ma9 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l45 lab=a}
C {devices/lab_pin.sym} 380 480 0 0 {name=l46 lab=clock}
C {devices/lab_pin.sym} 420 510 0 1 {name=l47 lab=a_s3}
C {devices/lab_pin.sym} 420 480 0 1 {name=l48 lab=vss}
T {drives the next cell clock} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=Ma10 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l49 lab=a_s3}
C {devices/lab_pin.sym} 780 480 0 0 {name=l50 lab=a_y}
C {devices/lab_pin.sym} 820 510 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 480 0 1 {name=l52 lab=vss}
T {drives the next cell clock} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=Ma11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l53 lab=a}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l54 lab=reset}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l56 lab=vss}
T {no contention: stage 3 is off with the clock low} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=Mm1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l57 lab=m_p1}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l58 lab=a_b}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l60 lab=vdd}
T {series stack of three, widened} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=Mm2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 lab=m_p2}
C {devices/lab_pin.sym} -20 720 0 0 {name=l62 lab=mod_in_b}
C {devices/lab_pin.sym} 20 690 0 1 {name=l63 lab=m_p1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l64 lab=vdd}
T {series stack of three, widened} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=Mm3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l65 lab=m_x}
C {devices/lab_pin.sym} 380 720 0 0 {name=l66 lab=clock}
C {devices/lab_pin.sym} 420 690 0 1 {name=l67 lab=m_p2}
C {devices/lab_pin.sym} 420 720 0 1 {name=l68 lab=vdd}
T {opens stage 1 while the clock is high} 440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=Mm12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 1 {name=l69 lab=m_x}
C {devices/lab_pin.sym} 780 720 0 0 {name=l70 lab=a_b}
C {devices/lab_pin.sym} 820 750 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 720 0 1 {name=l72 lab=vss}
T {minimum for the stage 1 load} 840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=Mm13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l73 lab=m_x}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l74 lab=mod_in_b}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l76 lab=vss}
T {minimum for the stage 1 load} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=Mm5 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l77 lab=m_y}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l78 lab=clock}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l80 lab=vdd}
T {precharge while the clock is low} 1640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=Mm6 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l81 lab=m_y}
C {devices/lab_pin.sym} -20 960 0 0 {name=l82 lab=m_x}
C {devices/lab_pin.sym} 20 990 0 1 {name=l83 lab=m_s2}
C {devices/lab_pin.sym} 20 960 0 1 {name=l84 lab=vss}
T {evaluates within a quarter period at ss_hot} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=Mm7 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l85 lab=m_s2}
C {devices/lab_pin.sym} 380 960 0 0 {name=l86 lab=clock}
C {devices/lab_pin.sym} 420 990 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 420 960 0 1 {name=l88 lab=vss}
T {evaluates within a quarter period at ss_hot} 440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=Mm8 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 990 0 1 {name=l89 lab=m}
C {devices/lab_pin.sym} 780 960 0 0 {name=l90 lab=m_y}
C {devices/lab_pin.sym} 820 930 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 960 0 1 {name=l92 lab=vdd}
T {m stays low across edges, so no TSPC output glitch} 840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=Mm9 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l93 lab=m}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l94 lab=clock}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l95 lab=m_s3}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l96 lab=vss}
T {m stays low across edges, so no TSPC output glitch} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=Mm10 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l97 lab=m_s3}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l98 lab=m_y}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l100 lab=vss}
T {m stays low across edges, so no TSPC output glitch} 1640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mm11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l101 lab=m}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l102 lab=reset}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l104 lab=vss}
T {no contention: stage 3 is off with the clock low} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=Mi1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l105 lab=a_b}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l106 lab=a}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l108 lab=vss}
T {light load on a} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mi2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l109 lab=a_b}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l110 lab=a}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l112 lab=vdd}
T {light load on a} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mi3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l113 lab=m_b}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l114 lab=m}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l116 lab=vss}
T {light load on m} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mi4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l117 lab=m_b}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l118 lab=m}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l120 lab=vdd}
T {light load on m} 1640 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1440 0 0 {name=cw1 m=1 value=1f}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l121 lab=a}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l122 lab=vss}
T {wire load, estimated} 40 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1440 0 0 {name=cw2 m=1 value=1f}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l123 lab=m}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l124 lab=vss}
T {wire load, estimated} 440 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1440 0 0 {name=cw3 m=1 value=0.5f}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l125 lab=a_x}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l126 lab=vss}
T {wire load, estimated} 840 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1440 0 0 {name=cw4 m=1 value=0.5f}
C {devices/lab_pin.sym} 1200 1410 0 0 {name=l127 lab=m_x}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l128 lab=vss}
T {wire load, estimated} 1240 1480 0 0 0.2 0.2 {}
