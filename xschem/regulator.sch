v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {regulator.sch  replica-compensated regulator for the ring} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=enable}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=bias}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vreg}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=0.5 W=27 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=mirror}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=vreg}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=tail_main}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {main pair, nine tenths of the input gm} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 0 0 0 {name=M2 L=0.5 W=27 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l5 lab=gate}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 680 30 0 1 {name=l7 lab=tail_main}
C {devices/lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {main pair, low threshold for headroom at high VCTRL} 700 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 0 {name=M3 L=0.6 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=replica}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l11 lab=tail_replica}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l12 lab=vss}
T {replica pair, about a tenth of the gm sets k} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 0 0 0 {name=M4 L=0.6 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l13 lab=gate}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l15 lab=tail_replica}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l16 lab=vss}
T {replica pair, high overdrive for a wide linear range} 1420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 160 0 0 {name=M5 L=0.5 W=45 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 160 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 320 190 0 1 {name=l19 lab=mirror}
C {devices/lab_pin.sym} 320 160 0 1 {name=l20 lab=vdd}
T {load on VDD so the gate tracks the supply} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 160 0 0 {name=M6 L=0.5 W=45 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 130 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 640 160 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 680 190 0 1 {name=l23 lab=gate}
C {devices/lab_pin.sym} 680 160 0 1 {name=l24 lab=vdd}
T {low threshold keeps the mirror node high} 700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 160 0 0 {name=M7 L=0.5 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 130 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1000 160 0 0 {name=l26 lab=gate}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l27 lab=vreg}
C {devices/lab_pin.sym} 1040 160 0 1 {name=l28 lab=vdd}
T {sized for 0.3 V dropout at 1.3 mA, ss_hot} 1060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 160 0 0 {name=M8 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1360 160 0 0 {name=l30 lab=gate}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l31 lab=replica}
C {devices/lab_pin.sym} 1400 160 0 1 {name=l32 lab=vdd}
T {one eighth of the pass device, same finger width} 1420 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 320 0 0 {name=M9 L=0.5 W=1.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l33 lab=replica}
C {devices/lab_pin.sym} 280 320 0 0 {name=l34 lab=replica}
C {devices/lab_pin.sym} 320 350 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 320 0 1 {name=l36 lab=vss}
T {replica load, diode tracks the ring current and its slope} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 320 0 0 {name=M10 L=4 W=2700 nf=50 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 290 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 640 320 0 0 {name=l38 lab=vreg}
C {devices/lab_pin.sym} 680 350 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 680 320 0 1 {name=l40 lab=vss}
T {about 80 pF decap in 50 fingers} 700 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 320 0 0 {name=M11 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l41 lab=bias}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l42 lab=bias}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1040 320 0 1 {name=l44 lab=vss}
T {diode for the 10 uA bias input; units of 4/2 um, four times the gate area at the same W/L, so the mirror's gates filter the bias cell's supply ripple} 1060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=M12 L=2 W=4 nf=1 mult=27 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l45 lab=tail_main}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l46 lab=bias}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1400 320 0 1 {name=l48 lab=vss}
T {main tail, 27 units of the bias} 1420 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M13 L=2 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=l49 lab=tail_replica}
C {devices/lab_pin.sym} 280 480 0 0 {name=l50 lab=bias}
C {devices/lab_pin.sym} 320 510 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 480 0 1 {name=l52 lab=vss}
T {replica tail, 8 units set k near 0.09} 340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 480 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 450 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 640 480 0 0 {name=l54 lab=enable}
C {devices/lab_pin.sym} 680 510 0 1 {name=l55 lab=gate}
C {devices/lab_pin.sym} 680 480 0 1 {name=l56 lab=vdd}
T {turns the pass device off in standby} 700 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 480 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l57 lab=bias}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l58 lab=enable_b}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1040 480 0 1 {name=l60 lab=vss}
T {turns the tails off in standby} 1060 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 480 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1360 480 0 0 {name=l62 lab=enable}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l63 lab=enable_b}
C {devices/lab_pin.sym} 1400 480 0 1 {name=l64 lab=vdd}
T {enable inverter} 1420 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 610 0 1 {name=l65 lab=enable_b}
C {devices/lab_pin.sym} 280 640 0 0 {name=l66 lab=enable}
C {devices/lab_pin.sym} 320 670 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 320 640 0 1 {name=l68 lab=vss}
T {enable inverter} 340 630 0 0 0.2 0.2 {}
