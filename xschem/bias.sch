v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Vgs/R unit current reference with start-up} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 40 0 0 {name=p1 lab=enable}
C {devices/opin.sym} -300 80 0 0 {name=p2 lab=i_pump}
C {devices/opin.sym} -300 120 0 0 {name=p3 lab=i_regulator}
C {devices/opin.sym} -300 160 0 0 {name=p4 lab=i_comparator}
C {devices/opin.sym} -300 200 0 0 {name=p5 lab=i_buffer}
C {devices/iopin.sym} -300 240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=enable_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {drives only switch gates} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNE L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=enable_b}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=enable}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {drives only switch gates} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=follower_gate}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=reference}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {density near the zero-tempco point of its gate voltage} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=MN2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 300 200 0 0 {name=l14 lab=follower_gate}
C {devices/lab_pin.sym} 340 230 0 1 {name=l15 lab=reference}
C {devices/lab_pin.sym} 340 200 0 1 {name=l16 lab=vss}
T {low-threshold follower keeps MP2 out of triode at 1.71 V} 360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=R1 W=0.69 L=351 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 170 0 1 {name=l17 lab=reference}
C {devices/lab_pin.sym} 640 230 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l19 lab=vss}
T {same poly as the loop filter R, so pump current times filter R holds} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 200 0 0 {name=MP1 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 940 200 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 980 170 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l23 lab=vdd}
T {low threshold for headroom at 1.71 V} 1000 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 200 0 0 {name=MP2 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l24 lab=follower_gate}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l27 lab=vdd}
T {low threshold for headroom at 1.71 V} 1320 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPS L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l28 lab=start}
C {devices/lab_pin.sym} -20 400 0 0 {name=l29 lab=enable_b}
C {devices/lab_pin.sym} 20 370 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l31 lab=vdd}
T {weak pull-up, loses to MNS once running} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=MNS L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l32 lab=start}
C {devices/lab_pin.sym} 300 400 0 0 {name=l33 lab=reference}
C {devices/lab_pin.sym} 340 430 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=l35 lab=vss}
T {low threshold senses the core running} 360 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MNK L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l37 lab=start}
C {devices/lab_pin.sym} 660 430 0 1 {name=l38 lab=follower_gate}
C {devices/lab_pin.sym} 660 400 0 1 {name=l39 lab=vss}
T {kick lifts the follower gate, cut off once running} 680 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MND1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l40 lab=start}
C {devices/lab_pin.sym} 940 400 0 0 {name=l41 lab=enable_b}
C {devices/lab_pin.sym} 980 430 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 980 400 0 1 {name=l43 lab=vss}
T {holds the kick off in standby} 1000 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPD L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l44 lab=pbias}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=enable}
C {devices/lab_pin.sym} 20 570 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l47 lab=vdd}
T {standby, every mirror and output off} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MND2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l48 lab=follower_gate}
C {devices/lab_pin.sym} 300 600 0 0 {name=l49 lab=enable_b}
C {devices/lab_pin.sym} 340 630 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l51 lab=vss}
T {standby, follower off} 360 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP3 L=1 W=1.48 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l52 lab=i_pump}
C {devices/lab_pin.sym} -20 800 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 20 770 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l55 lab=vdd}
T {width ratio to MP1 sets the pump current's floor, 15% at tt} 40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 800 0 0 {name=MP4 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 830 0 1 {name=l56 lab=i_regulator}
C {devices/lab_pin.sym} 300 800 0 0 {name=l57 lab=pbias}
C {devices/lab_pin.sym} 340 770 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 340 800 0 1 {name=l59 lab=vdd}
T {width ratio to MP1 sets 10 uA} 360 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 800 0 0 {name=MP5 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 830 0 1 {name=l60 lab=i_comparator}
C {devices/lab_pin.sym} 620 800 0 0 {name=l61 lab=pbias}
C {devices/lab_pin.sym} 660 770 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 660 800 0 1 {name=l63 lab=vdd}
T {width ratio to MP1 sets 10 uA} 680 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 800 0 0 {name=MP6 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 830 0 1 {name=l64 lab=i_buffer}
C {devices/lab_pin.sym} 940 800 0 0 {name=l65 lab=pbias}
C {devices/lab_pin.sym} 980 770 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 980 800 0 1 {name=l67 lab=vdd}
T {width ratio to MP1 sets 10 uA} 1000 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=cw_i_pump value=10f m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l68 lab=i_pump}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l69 lab=vss}
T {wire load, estimated} 30 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1200 0 0 {name=cw_i_regulator value=20f m=1}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l70 lab=i_regulator}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l71 lab=vss}
T {wire load, estimated} 330 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1200 0 0 {name=cw_i_comparator value=10f m=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l72 lab=i_comparator}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l73 lab=vss}
T {wire load, estimated} 630 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1200 0 0 {name=cw_i_buffer value=10f m=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l74 lab=i_buffer}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l75 lab=vss}
T {wire load, estimated} 930 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=cw_pbias value=5f m=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l76 lab=pbias}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l77 lab=vss}
T {wire load, estimated} 1230 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1200 0 0 {name=cw_follower_gate value=2f m=1}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l78 lab=follower_gate}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l79 lab=vss}
T {wire load, estimated} 1530 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1200 0 0 {name=cw_reference value=2f m=1}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l80 lab=reference}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l81 lab=vss}
T {wire load, estimated} 1830 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1200 0 0 {name=cw_start value=1f m=1}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l82 lab=start}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l83 lab=vss}
T {wire load, estimated} 2130 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=cw_enable_b value=2f m=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l84 lab=enable_b}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l85 lab=vss}
T {wire load, estimated} 30 1445 0 0 0.2 0.2 {}
