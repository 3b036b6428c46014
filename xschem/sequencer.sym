v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdda dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ph1 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ph2 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rst dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ahi dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=alo dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=bhi dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=blo dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=rst_s dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=sela_n dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=sela_p dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=sela_z dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=sela_m dir=out}
B 5 97.5 17.5 102.5 22.5 {name=selb_n dir=out}
B 5 97.5 37.5 102.5 42.5 {name=selb_p dir=out}
B 5 97.5 57.5 102.5 62.5 {name=selb_z dir=out}
B 5 97.5 77.5 102.5 82.5 {name=selb_m dir=out}
B 5 97.5 97.5 102.5 102.5 {name=run dir=out}
T {vdda} 5 -115 0 0 0.15 0.15 {}
T {vss} 5 105 0 0 0.15 0.15 {}
T {ph1} -75 -85 0 0 0.15 0.15 {}
T {ph2} -75 -65 0 0 0.15 0.15 {}
T {rst} -75 -45 0 0 0.15 0.15 {}
T {ahi} -75 -25 0 0 0.15 0.15 {}
T {alo} -75 -5 0 0 0.15 0.15 {}
T {bhi} -75 15 0 0 0.15 0.15 {}
T {blo} -75 35 0 0 0.15 0.15 {}
T {rst_s} 75 -85 0 1 0.15 0.15 {}
T {sela_n} 75 -65 0 1 0.15 0.15 {}
T {sela_p} 75 -45 0 1 0.15 0.15 {}
T {sela_z} 75 -25 0 1 0.15 0.15 {}
T {sela_m} 75 -5 0 1 0.15 0.15 {}
T {selb_n} 75 15 0 1 0.15 0.15 {}
T {selb_p} 75 35 0 1 0.15 0.15 {}
T {selb_z} 75 55 0 1 0.15 0.15 {}
T {selb_m} 75 75 0 1 0.15 0.15 {}
T {run} 75 95 0 1 0.15 0.15 {}
T {@symname} -25 -20 0 0 0.2 0.2 {}
T {@name} -25 0 0 0 0.2 0.2 {}
