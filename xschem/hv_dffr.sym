v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=r dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
T {vdda} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {d} -55 -25 0 0 0.15 0.15 {}
T {clk} -55 -5 0 0 0.15 0.15 {}
T {r} -55 15 0 0 0.15 0.15 {}
T {q} 55 -25 0 1 0.15 0.15 {}
T {@symname} -25 -20 0 0 0.2 0.2 {}
T {@name} -25 0 0 0 0.2 0.2 {}
