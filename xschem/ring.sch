v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring.sch  three-stage ring with band bank} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vreg}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=enable}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=osc}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=osc_b}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M1 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=ring_a}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=ring_c}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=enable_source}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vss}
T {minimum length: speed against the drawn wiring at ss_hot; flicker traded, jitter has room} 340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.35 W=24 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=ring_a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ring_c}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=vreg}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vreg}
T {body on vreg keeps supply ripple off the threshold} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M3 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l9 lab=ring_b}
C {devices/lab_pin.sym} 980 100 0 0 {name=l10 lab=ring_a}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l12 lab=vss}
T {minimum length: speed against the drawn wiring at ss_hot; flicker traded, jitter has room} 1040 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M4 L=0.35 W=24 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l13 lab=ring_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=ring_a}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l15 lab=vreg}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 lab=vreg}
T {body on vreg keeps supply ripple off the threshold} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 0 {name=M5 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l17 lab=ring_c}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l18 lab=ring_b}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l20 lab=vss}
T {minimum length: speed against the drawn wiring at ss_hot; flicker traded, jitter has room} 1740 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=M6 L=0.35 W=24 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l21 lab=ring_c}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=ring_b}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l23 lab=vreg}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=vreg}
T {body on vreg keeps supply ripple off the threshold} 1740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M7 L=0.15 W=24 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l25 lab=enable_source}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=enable_quiet}
C {devices/lab_pin.sym} 320 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l28 lab=vss}
T {enable foot, wide so the first stage keeps its speed; gate from the quiet driver} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l29 lab=ring_a}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l30 lab=enable_quiet}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l31 lab=vreg}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l32 lab=vreg}
T {holds the first stage high when disabled, so the ring starts from a defined state} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 100 0 0 {name=M9 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l33 lab=tap}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l34 lab=ring_a}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l36 lab=vss}
T {small first stage, light load on the ring} 2540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=M10 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l37 lab=tap}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l38 lab=ring_a}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l39 lab=vreg}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l40 lab=vreg}
T {twice the NMOS width for a trip point near vreg/2} 2540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 100 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l41 lab=osc}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l42 lab=tap}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l44 lab=vss}
T {drives the level shifter input} 3240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=M12 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l45 lab=osc}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l46 lab=tap}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l47 lab=vreg}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l48 lab=vreg}
T {twice the NMOS width for a trip point near vreg/2} 3240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 100 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 70 0 1 {name=l49 lab=tap_b}
C {devices/lab_pin.sym} 3880 100 0 0 {name=l50 lab=ring_a}
C {devices/lab_pin.sym} 3920 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 3920 100 0 1 {name=l52 lab=vss}
T {drives the level shifter input through the gate} 3940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 0 0 0 {name=M14 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l53 lab=tap_b}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l54 lab=ring_a}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l55 lab=vreg}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l56 lab=vreg}
T {twice the NMOS width for a trip point near vreg/2} 3940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 100 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 70 0 1 {name=l57 lab=osc_b}
C {devices/lab_pin.sym} 4580 100 0 0 {name=l58 lab=vreg}
C {devices/lab_pin.sym} 4620 130 0 1 {name=l59 lab=tap_b}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l60 lab=vss}
T {matches the delay of the first osc stage} 4640 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 0 0 0 {name=M16 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l61 lab=osc_b}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l63 lab=tap_b}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l64 lab=vreg}
T {passes the upper half of the swing} 4640 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 300 500 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 460 0 0 {name=l65 lab=band0}
C {devices/lab_pin.sym} 240 500 0 0 {name=l66 lab=band1}
C {devices/lab_pin.sym} 240 540 0 0 {name=l67 lab=band2}
C {devices/lab_pin.sym} 360 500 0 1 {name=l68 lab=unit_on0}
T {unit 0 on for band <= 0, static} 390 490 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 600 500 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 480 0 0 {name=l69 lab=band1}
C {devices/lab_pin.sym} 540 520 0 0 {name=l70 lab=band2}
C {devices/lab_pin.sym} 660 500 0 1 {name=l71 lab=unit_on1}
T {unit 1 on for band <= 1, static} 690 490 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 900 500 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 820 460 0 0 {name=l72 lab=band1}
C {devices/lab_pin.sym} 820 500 0 0 {name=l73 lab=band0}
C {devices/lab_pin.sym} 820 540 0 0 {name=l74 lab=band2}
C {devices/lab_pin.sym} 980 500 0 1 {name=l75 lab=unit_on2}
T {unit 2 on for band <= 2, static} 990 490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 500 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l76 lab=band2}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l77 lab=unit_on3}
T {unit 3 on for band <= 3, static} 1290 490 0 0 0.2 0.2 {}
C {sky130_stdcells/o21ai_1.sym} 1500 500 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l78 lab=band1}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l79 lab=band0}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l80 lab=band2}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l81 lab=unit_on4}
T {unit 4 on for band <= 4, static} 1590 490 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1800 500 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 480 0 0 {name=l82 lab=band1}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l83 lab=band2}
C {devices/lab_pin.sym} 1860 500 0 1 {name=l84 lab=unit_on5}
T {unit 5 on for band <= 5, static} 1890 490 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 2100 500 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 460 0 0 {name=l85 lab=band0}
C {devices/lab_pin.sym} 2040 500 0 0 {name=l86 lab=band1}
C {devices/lab_pin.sym} 2040 540 0 0 {name=l87 lab=band2}
C {devices/lab_pin.sym} 2160 500 0 1 {name=l88 lab=unit_on6}
T {unit 6 on for band <= 6, static} 2190 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l89 lab=ring_a}
C {devices/lab_pin.sym} 300 830 0 1 {name=l90 lab=bank_a0}
T {graded for a step of about 20% in f, top plate on the ring} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M17 L=0.15 W=6.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l91 lab=bank_a0}
C {devices/lab_pin.sym} 280 900 0 0 {name=l92 lab=unit_on0}
C {devices/lab_pin.sym} 320 930 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l94 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C2 model=cap_mim_m3_1 W=6.78 L=6.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 1 {name=l95 lab=ring_a}
C {devices/lab_pin.sym} 600 830 0 1 {name=l96 lab=bank_a1}
T {graded for a step of about 20% in f} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M18 L=0.15 W=5.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l97 lab=bank_a1}
C {devices/lab_pin.sym} 580 900 0 0 {name=l98 lab=unit_on1}
C {devices/lab_pin.sym} 620 930 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l100 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 640 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C3 model=cap_mim_m3_1 W=6.13 L=6.13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l101 lab=ring_a}
C {devices/lab_pin.sym} 900 830 0 1 {name=l102 lab=bank_a2}
T {graded for a step of about 20% in f} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M19 L=0.15 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l103 lab=bank_a2}
C {devices/lab_pin.sym} 880 900 0 0 {name=l104 lab=unit_on2}
C {devices/lab_pin.sym} 920 930 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 920 900 0 1 {name=l106 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 940 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C4 model=cap_mim_m3_1 W=5.53 L=5.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l107 lab=ring_a}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l108 lab=bank_a3}
T {graded for a step of about 20% in f} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M20 L=0.15 W=3.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l109 lab=bank_a3}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l110 lab=unit_on3}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l112 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 1240 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=C5 model=cap_mim_m3_1 W=4.99 L=4.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l113 lab=ring_a}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l114 lab=bank_a4}
T {graded for a step of about 20% in f} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M21 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l115 lab=bank_a4}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l116 lab=unit_on4}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l118 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 1540 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 800 0 0 {name=C6 model=cap_mim_m3_1 W=4.51 L=4.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l119 lab=ring_a}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l120 lab=bank_a5}
T {graded for a step of about 20% in f} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M22 L=0.15 W=2.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l121 lab=bank_a5}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l122 lab=unit_on5}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l124 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 1840 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 800 0 0 {name=C7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l125 lab=ring_a}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l126 lab=bank_a6}
T {graded for a step of about 20% in f} 2140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M23 L=0.15 W=2.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l127 lab=bank_a6}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l128 lab=unit_on6}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l130 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 2140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=C8 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l131 lab=ring_b}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l132 lab=bank_b0}
T {graded for a step of about 20% in f, top plate on the ring} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M24 L=0.15 W=6.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l133 lab=bank_b0}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l134 lab=unit_on0}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l136 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 340 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=C9 model=cap_mim_m3_1 W=6.78 L=6.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l137 lab=ring_b}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l138 lab=bank_b1}
T {graded for a step of about 20% in f} 640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M25 L=0.15 W=5.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l139 lab=bank_b1}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l140 lab=unit_on1}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l142 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 640 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=C10 model=cap_mim_m3_1 W=6.13 L=6.13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l143 lab=ring_b}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l144 lab=bank_b2}
T {graded for a step of about 20% in f} 940 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M26 L=0.15 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l145 lab=bank_b2}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l146 lab=unit_on2}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l148 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 940 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=C11 model=cap_mim_m3_1 W=5.53 L=5.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l149 lab=ring_b}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l150 lab=bank_b3}
T {graded for a step of about 20% in f} 1240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M27 L=0.15 W=3.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l151 lab=bank_b3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l152 lab=unit_on3}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l154 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 1240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1100 0 0 {name=C12 model=cap_mim_m3_1 W=4.99 L=4.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l155 lab=ring_b}
C {devices/lab_pin.sym} 1500 1130 0 1 {name=l156 lab=bank_b4}
T {graded for a step of about 20% in f} 1540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M28 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l157 lab=bank_b4}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l158 lab=unit_on4}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l160 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 1540 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=C13 model=cap_mim_m3_1 W=4.51 L=4.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l161 lab=ring_b}
C {devices/lab_pin.sym} 1800 1130 0 1 {name=l162 lab=bank_b5}
T {graded for a step of about 20% in f} 1840 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M29 L=0.15 W=2.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l163 lab=bank_b5}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l164 lab=unit_on5}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l166 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 1840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1100 0 0 {name=C14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l167 lab=ring_b}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l168 lab=bank_b6}
T {graded for a step of about 20% in f} 2140 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M30 L=0.15 W=2.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l169 lab=bank_b6}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l170 lab=unit_on6}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l172 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 2140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=C15 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l173 lab=ring_c}
C {devices/lab_pin.sym} 300 1430 0 1 {name=l174 lab=bank_c0}
T {graded for a step of about 20% in f, top plate on the ring} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M31 L=0.15 W=6.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l175 lab=bank_c0}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l176 lab=unit_on0}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l178 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 340 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C16 model=cap_mim_m3_1 W=6.78 L=6.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l179 lab=ring_c}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l180 lab=bank_c1}
T {graded for a step of about 20% in f} 640 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M32 L=0.15 W=5.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l181 lab=bank_c1}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l182 lab=unit_on1}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l184 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 640 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1400 0 0 {name=C17 model=cap_mim_m3_1 W=6.13 L=6.13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l185 lab=ring_c}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l186 lab=bank_c2}
T {graded for a step of about 20% in f} 940 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M33 L=0.15 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l187 lab=bank_c2}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l188 lab=unit_on2}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l190 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 940 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=C18 model=cap_mim_m3_1 W=5.53 L=5.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l191 lab=ring_c}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l192 lab=bank_c3}
T {graded for a step of about 20% in f} 1240 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M34 L=0.15 W=3.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l193 lab=bank_c3}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l194 lab=unit_on3}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l196 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 1240 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=C19 model=cap_mim_m3_1 W=4.99 L=4.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 1 {name=l197 lab=ring_c}
C {devices/lab_pin.sym} 1500 1430 0 1 {name=l198 lab=bank_c4}
T {graded for a step of about 20% in f} 1540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M35 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l199 lab=bank_c4}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l200 lab=unit_on4}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l202 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 1540 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1400 0 0 {name=C20 model=cap_mim_m3_1 W=4.51 L=4.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1370 0 1 {name=l203 lab=ring_c}
C {devices/lab_pin.sym} 1800 1430 0 1 {name=l204 lab=bank_c5}
T {graded for a step of about 20% in f} 1840 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M36 L=0.15 W=2.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l205 lab=bank_c5}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l206 lab=unit_on5}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l208 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 1840 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1400 0 0 {name=C21 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 1 {name=l209 lab=ring_c}
C {devices/lab_pin.sym} 2100 1430 0 1 {name=l210 lab=bank_c6}
T {graded for a step of about 20% in f} 2140 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=M37 L=0.15 W=2.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l211 lab=bank_c6}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l212 lab=unit_on6}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l214 lab=vss}
T {on-resistance times the unit near 18 ps, narrow for a small off-state load in band 7} 2140 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 2500 500 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd_quiet VPWR=vdd_quiet prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 500 0 0 {name=l267 lab=enable}
C {devices/lab_pin.sym} 2540 500 0 1 {name=l268 lab=enable_quiet}
T {drives the foot and pull-up gates from the quiet supply, so the tone on VDD does not modulate the foot; size 4 keeps the start within 0.15 ns of a direct drive} 2570 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2800 500 0 0 {name=R1 W=0.69 L=100 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 470 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 2800 530 0 1 {name=l270 lab=vdd_quiet}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l271 lab=vss}
T {about 290 k; with M38 a 0.3 MHz low-pass, -35 dB at 20 MHz} 2830 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 500 0 0 {name=M38 L=10 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 470 0 1 {name=l272 lab=vss}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l273 lab=vdd_quiet}
C {devices/lab_pin.sym} 3120 530 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 3120 500 0 1 {name=l275 lab=vss}
T {MOS capacitor of the quiet supply, about 1.7 pF; the buffer draws only its switching charge} 3140 490 0 0 0.2 0.2 {}
