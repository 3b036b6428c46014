v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.6u wp=4.8u"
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
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=c dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=d dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=y dir=out}
T {vdda} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {a} -55 -25 0 0 0.15 0.15 {}
T {b} -55 -5 0 0 0.15 0.15 {}
T {c} -55 15 0 0 0.15 0.15 {}
T {d} -55 35 0 0 0.15 0.15 {}
T {y} 55 -25 0 1 0.15 0.15 {}
T {@symname} -25 -20 0 0 0.2 0.2 {}
T {@name} -25 0 0 0 0.2 0.2 {}
