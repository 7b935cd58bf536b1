v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch  series RC filter in four settings, R bypass for precharge} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=r_select0}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=r_select1}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=precharge}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_stdcells/nor2_1.sym} 0 0 0 0 {name=xtap0 VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=r_select0}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=r_select1}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=tap0_on}
T {setting 0, 24 k} 30 65 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2b_1.sym} 300 0 0 0 {name=xtap1 VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -20 0 0 {name=l4 lab=r_select1}
C {devices/lab_pin.sym} 240 20 0 0 {name=l5 lab=r_select0}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 lab=tap1_on}
T {setting 1, 20 k} 330 65 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2b_1.sym} 600 0 0 0 {name=xtap2 VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 -20 0 0 {name=l7 lab=r_select0}
C {devices/lab_pin.sym} 540 20 0 0 {name=l8 lab=r_select1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l9 lab=tap2_on}
T {setting 2, 17 k} 630 65 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 900 0 0 0 {name=xtap3 VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 -20 0 0 {name=l10 lab=r_select0}
C {devices/lab_pin.sym} 840 20 0 0 {name=l11 lab=r_select1}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 lab=tap3_on}
T {setting 3, 15 k} 930 65 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 0 0 0 {name=xtap0_invert VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l13 lab=tap0_on}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=tap0_off}
T {complement for the pass gate} 1230 65 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 0 0 0 {name=xtap1_invert VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 0 0 0 {name=l15 lab=tap1_on}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l16 lab=tap1_off}
T {complement for the pass gate} 1530 65 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 0 0 0 {name=xtap2_invert VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 0 0 0 {name=l17 lab=tap2_on}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l18 lab=tap2_off}
T {complement for the pass gate} 1830 65 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 0 0 0 {name=xtap3_invert VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 0 0 0 {name=l19 lab=tap3_on}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l20 lab=tap3_off}
T {complement for the pass gate} 2130 65 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 250 0 0 {name=xprecharge_invert VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 250 0 0 {name=l21 lab=precharge}
C {devices/lab_pin.sym} 40 250 0 0 {name=l22 lab=precharge_b}
T {complement for the bypass gate} 30 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=Rseg0 W=0.69 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l23 lab=vctrl}
C {devices/lab_pin.sym} 300 280 0 0 {name=l24 lab=tap3}
C {devices/lab_pin.sym} 280 250 0 0 {name=l25 lab=vss}
T {15 k less the pass gate; same poly as the bias resistor} 330 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=Rseg1 W=0.69 L=3.14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l26 lab=tap3}
C {devices/lab_pin.sym} 600 280 0 0 {name=l27 lab=tap2}
C {devices/lab_pin.sym} 580 250 0 0 {name=l28 lab=vss}
T {adds 2 k for setting 2} 630 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=Rseg2 W=0.69 L=5.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l29 lab=tap2}
C {devices/lab_pin.sym} 900 280 0 0 {name=l30 lab=tap1}
C {devices/lab_pin.sym} 880 250 0 0 {name=l31 lab=vss}
T {adds 3 k for setting 1} 930 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=Rseg3 W=0.69 L=7.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l32 lab=tap1}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l33 lab=tap0}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l34 lab=vss}
T {adds 4 k for setting 0} 1230 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=Mtap0_p L=0.15 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l35 lab=c1_top}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l36 lab=tap0}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l37 lab=tap0_off}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l38 lab=vdd_quiet}
T {wide for a small series resistance against R; well on the quiet supply} 1530 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=Mtap0_n L=0.15 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l39 lab=c1_top}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l40 lab=tap0}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l41 lab=tap0_on}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l42 lab=vss}
T {complement half of the pass gate} 1830 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=Mtap1_p L=0.15 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l43 lab=c1_top}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l44 lab=tap1}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l45 lab=tap1_off}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l46 lab=vdd_quiet}
T {wide for a small series resistance against R} 2130 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mtap1_n L=0.15 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l47 lab=c1_top}
C {devices/lab_pin.sym} 20 530 0 0 {name=l48 lab=tap1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l49 lab=tap1_on}
C {devices/lab_pin.sym} 20 500 0 0 {name=l50 lab=vss}
T {complement half of the pass gate} 30 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Mtap2_p L=0.15 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l51 lab=c1_top}
C {devices/lab_pin.sym} 320 530 0 0 {name=l52 lab=tap2}
C {devices/lab_pin.sym} 280 500 0 0 {name=l53 lab=tap2_off}
C {devices/lab_pin.sym} 320 500 0 0 {name=l54 lab=vdd_quiet}
T {wide for a small series resistance against R} 330 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mtap2_n L=0.15 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l55 lab=c1_top}
C {devices/lab_pin.sym} 620 530 0 0 {name=l56 lab=tap2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l57 lab=tap2_on}
C {devices/lab_pin.sym} 620 500 0 0 {name=l58 lab=vss}
T {complement half of the pass gate} 630 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=Mtap3_p L=0.15 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l59 lab=c1_top}
C {devices/lab_pin.sym} 920 530 0 0 {name=l60 lab=tap3}
C {devices/lab_pin.sym} 880 500 0 0 {name=l61 lab=tap3_off}
C {devices/lab_pin.sym} 920 500 0 0 {name=l62 lab=vdd_quiet}
T {wide for a small series resistance against R} 930 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=Mtap3_n L=0.15 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l63 lab=c1_top}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l64 lab=tap3}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l65 lab=tap3_on}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l66 lab=vss}
T {complement half of the pass gate} 1230 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=Mbypass_p L=0.15 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l67 lab=c1_top}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l68 lab=vctrl}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l69 lab=precharge_b}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l70 lab=vdd_quiet}
T {wide so the precharge buffer, not this gate, sets the time; its drain on VCTRL sits in the quiet well} 1530 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=Mbypass_n L=0.15 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l71 lab=c1_top}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l72 lab=vctrl}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l73 lab=precharge}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l74 lab=vss}
T {complement half of the bypass gate} 1830 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=C1_base model=cap_mim_m3_1 W=22.36 L=22.36 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l75 lab=c1_top}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l76 lab=vss}
T {15.2 pF for setting 0} 2130 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=C1_step1 model=cap_mim_m3_1 W=22.36 L=22.36 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 720 0 0 {name=l77 lab=c1_top}
C {devices/lab_pin.sym} 0 780 0 0 {name=l78 lab=c1_step1}
T {adds 3.0 pF from setting 1} 30 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 750 0 0 {name=C1_step2 model=cap_mim_m3_1 W=22.36 L=23.52 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 300 720 0 0 {name=l79 lab=c1_top}
C {devices/lab_pin.sym} 300 780 0 0 {name=l80 lab=c1_step2}
T {adds 3.2 pF from setting 2} 330 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=C1_step3 model=cap_mim_m3_1 W=22.36 L=21.15 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 600 720 0 0 {name=l81 lab=c1_top}
C {devices/lab_pin.sym} 600 780 0 0 {name=l82 lab=c1_step3}
T {adds 2.9 pF for setting 3} 630 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 750 0 0 {name=C2_base model=cap_mim_m3_1 W=16.96 L=16.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 720 0 0 {name=l83 lab=vctrl}
C {devices/lab_pin.sym} 900 780 0 0 {name=l84 lab=vss}
T {0.61 pF for setting 0; the blocks on VCTRL add about 0.14 pF, so the loop sees C1/20} 930 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 750 0 0 {name=C2_step1 model=cap_mim_m3_1 W=8.63 L=8.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l85 lab=vctrl}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l86 lab=c2_step1}
T {adds 0.15 pF from setting 1} 1230 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 750 0 0 {name=C2_step2 model=cap_mim_m3_1 W=8.85 L=8.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l87 lab=vctrl}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l88 lab=c2_step2}
T {adds 0.16 pF from setting 2} 1530 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 750 0 0 {name=C2_step3 model=cap_mim_m3_1 W=8.40 L=8.40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 720 0 0 {name=l89 lab=vctrl}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l90 lab=c2_step3}
T {adds 0.14 pF for setting 3} 1830 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=Mc1_step1 L=0.15 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l91 lab=c1_step1}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l93 lab=tap0_off}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l94 lab=vss}
T {bottom-plate switch, small against R} 2130 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mc2_step1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l95 lab=c2_step1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l97 lab=tap0_off}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l98 lab=vss}
T {bottom-plate switch for a small step} 30 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mc1_step2 L=0.15 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l99 lab=c1_step2}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l101 lab=r_select1}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l102 lab=vss}
T {bottom-plate switch, small against R} 330 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Mc2_step2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l103 lab=c2_step2}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l105 lab=r_select1}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l106 lab=vss}
T {bottom-plate switch for a small step} 630 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=Mc1_step3 L=0.15 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l107 lab=c1_step3}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l109 lab=tap3_on}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l110 lab=vss}
T {bottom-plate switch, small against R} 930 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=Mc2_step3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l111 lab=c2_step3}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l113 lab=tap3_on}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l114 lab=vss}
T {bottom-plate switch for a small step} 1230 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1000 0 0 {name=cw_vctrl value=20f m=1}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l115 lab=vctrl}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l116 lab=vss}
T {wire load, estimated} 1530 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1000 0 0 {name=cw_zero value=20f m=1}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l117 lab=c1_top}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l118 lab=vss}
T {wire load, estimated} 1830 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1250 0 0 {name=Rquiet W=0.69 L=100 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l120 lab=vdd_quiet}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l121 lab=vss}
T {about 290 k; with Mquiet a 0.3 MHz low-pass, -35 dB at 20 MHz} 30 1295 0 0 0.2 0.2 {}
T {The switch wells and their drivers sit on this filtered supply. On raw VDD the off bypass PMOS (drain junction and gate overlap) put the supply tone on VCTRL.} 30 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=Mquiet L=10 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l123 lab=vdd_quiet}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l125 lab=vss}
T {MOS capacitor of the quiet supply, about 1.7 pF; the logic only leaks from it} 330 1295 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1250 0 0 {name=cw_quiet value=10f m=1}
C {devices/lab_pin.sym} 600 1220 0 0 {name=l126 lab=vdd_quiet}
C {devices/lab_pin.sym} 600 1280 0 0 {name=l127 lab=vss}
T {wire load, estimated} 630 1295 0 0 0.2 0.2 {}
