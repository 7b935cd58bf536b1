v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nokit_fet.sym} 200 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {wide for drive} 240 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=Cw value=5f}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
