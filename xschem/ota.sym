v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 0 100 0 120 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=ibias dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inm dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outm dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vcm dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cmr dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=cmrb dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=cma dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=cmab dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=rst dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=rstb dir=in}
B 5 97.5 17.5 102.5 22.5 {name=scp dir=in}
B 5 97.5 37.5 102.5 42.5 {name=scm dir=in}
T {inp} -75 -85 0 0 0.15 0.15 {}
T {inm} -75 -65 0 0 0.15 0.15 {}
T {vcm} -75 -45 0 0 0.15 0.15 {}
T {cmr} -75 -25 0 0 0.15 0.15 {}
T {cmrb} -75 -5 0 0 0.15 0.15 {}
T {cma} -75 15 0 0 0.15 0.15 {}
T {cmab} -75 35 0 0 0.15 0.15 {}
T {rst} -75 55 0 0 0.15 0.15 {}
T {rstb} -75 75 0 0 0.15 0.15 {}
T {outp} 50 -45 0 0 0.15 0.15 {}
T {outm} 50 -25 0 0 0.15 0.15 {}
T {scp} 55 15 0 0 0.15 0.15 {}
T {scm} 55 35 0 0 0.15 0.15 {}
T {vdda} -35 -95 0 0 0.15 0.15 {}
T {ibias} 10 -95 0 0 0.15 0.15 {}
T {vss} -8 85 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.2 0.2 {}
T {@name} -30 -5 0 0 0.2 0.2 {}
