v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco.sch  regulated ring oscillator with band bank} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=enable}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=bias}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=osc}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=osc_b}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vreg}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=vss}
C {regulator.sym} 400 0 0 0 {name=xregulator}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} 340 -20 0 0 {name=l3 lab=bias}
C {devices/lab_pin.sym} 340 0 0 0 {name=l4 lab=vreg}
C {devices/lab_pin.sym} 340 20 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 340 40 0 0 {name=l6 lab=vss}
T {VREG follows VCTRL, replica loop rejects supply ripple} 340 130 0 0 0.2 0.2 {}
C {ring.sym} 800 0 0 0 {name=xring}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l7 lab=vreg}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l8 lab=band0}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l9 lab=band1}
C {devices/lab_pin.sym} 740 -20 0 0 {name=l10 lab=band2}
C {devices/lab_pin.sym} 740 0 0 0 {name=l11 lab=enable}
C {devices/lab_pin.sym} 740 20 0 0 {name=l12 lab=osc}
C {devices/lab_pin.sym} 740 40 0 0 {name=l13 lab=osc_b}
C {devices/lab_pin.sym} 740 60 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 740 80 0 0 {name=l15 lab=vss}
T {three-stage ring with band bank, runs from VREG} 740 130 0 0 0.2 0.2 {}
