v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 -60 200 60 200 {}
L 4 -60 -200 -60 200 {}
L 4 60 -200 60 200 {}
B 5 -62.5 -162.5 -57.5 -157.5 {name=clock dir=in}
T {clock} -52 -166 0 0 0.15 0.15 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=mod_in_b dir=in}
T {mod_in_b} -52 -126 0 0 0.15 0.15 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=p dir=in}
T {p} -52 -86 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=reset dir=in}
T {reset} -52 -46 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=out}
T {a} -52 -6 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=m dir=out}
T {m} -52 34 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=m_b dir=out}
T {m_b} -52 74 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vdd dir=inout}
T {vdd} -52 114 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=vss dir=inout}
T {vss} -52 154 0 0 0.15 0.15 {}
