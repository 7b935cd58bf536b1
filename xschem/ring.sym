v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vreg dir=inout}
T {vreg} -52 -84 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=band0 dir=in}
T {band0} -52 -64 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=band1 dir=in}
T {band1} -52 -44 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=band2 dir=in}
T {band2} -52 -24 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=enable dir=in}
T {enable} -52 -4 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=osc dir=out}
T {osc} -52 16 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=osc_b dir=out}
T {osc_b} -52 36 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vdd dir=inout}
T {vdd} -52 56 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
T {vss} -52 76 0 0 0.15 0.15 {}
T {@symname} -30 -120 0 0 0.2 0.2 {}
T {@name} -30 105 0 0 0.2 0.2 {}
