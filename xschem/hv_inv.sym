v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.6u wp=1.2u"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
T {vdda} 5 -35 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {a} -55 -5 0 0 0.15 0.15 {}
T {y} 55 -5 0 1 0.15 0.15 {}
T {@symname} -25 -20 0 0 0.2 0.2 {}
T {@name} -25 0 0 0 0.2 0.2 {}
