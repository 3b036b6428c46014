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
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inm dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=refp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=refm dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
T {inp} -55 -45 0 0 0.15 0.15 {}
T {inm} -55 -25 0 0 0.15 0.15 {}
T {refp} -55 -5 0 0 0.15 0.15 {}
T {refm} -55 15 0 0 0.15 0.15 {}
T {clk} -55 35 0 0 0.15 0.15 {}
T {q} 45 -5 0 0 0.15 0.15 {}
T {vdda} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {@symname} -30 -30 0 0 0.2 0.2 {}
T {@name} -30 -15 0 0 0.2 0.2 {}
