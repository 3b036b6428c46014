v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -260 80 -260 {}
L 4 80 -260 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -260 {}
L 4 0 -280 0 -260 {}
L 4 0 260 0 280 {}
L 4 -100 -220 -80 -220 {}
L 4 -100 -200 -80 -200 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -220 100 -220 {}
L 4 80 -200 100 -200 {}
L 4 80 -180 100 -180 {}
L 4 80 -160 100 -160 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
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
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
L 4 80 160 100 160 {}
L 4 80 180 100 180 {}
L 4 80 200 100 200 {}
L 4 80 220 100 220 {}
L 4 80 240 100 240 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdda dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
B 5 -102.5 -222.5 -97.5 -217.5 {name=phs dir=in}
B 5 -102.5 -202.5 -97.5 -197.5 {name=pha dir=in}
B 5 -102.5 -182.5 -97.5 -177.5 {name=rst dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=hold dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=hi dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=lo dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=seln dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=selp dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=selz dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=selm dir=in}
B 5 97.5 -222.5 102.5 -217.5 {name=ts dir=out}
B 5 97.5 -202.5 102.5 -197.5 {name=tsb dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=bs dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=bsb dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=fa dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=fab dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=dp dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=dpb dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=dz dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=dzb dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=dm dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=dmb dir=out}
B 5 97.5 17.5 102.5 22.5 {name=mn dir=out}
B 5 97.5 37.5 102.5 42.5 {name=mnb dir=out}
B 5 97.5 57.5 102.5 62.5 {name=mp dir=out}
B 5 97.5 77.5 102.5 82.5 {name=mpb dir=out}
B 5 97.5 97.5 102.5 102.5 {name=mz dir=out}
B 5 97.5 117.5 102.5 122.5 {name=mzb dir=out}
B 5 97.5 137.5 102.5 142.5 {name=mm dir=out}
B 5 97.5 157.5 102.5 162.5 {name=mmb dir=out}
B 5 97.5 177.5 102.5 182.5 {name=ro dir=out}
B 5 97.5 197.5 102.5 202.5 {name=rob dir=out}
B 5 97.5 217.5 102.5 222.5 {name=clk dir=out}
B 5 97.5 237.5 102.5 242.5 {name=raw dir=out}
T {vdda} 5 -255 0 0 0.15 0.15 {}
T {vss} 5 245 0 0 0.15 0.15 {}
T {phs} -75 -225 0 0 0.15 0.15 {}
T {pha} -75 -205 0 0 0.15 0.15 {}
T {rst} -75 -185 0 0 0.15 0.15 {}
T {hi} -75 -165 0 0 0.15 0.15 {}
T {lo} -75 -145 0 0 0.15 0.15 {}
T {seln} -75 -125 0 0 0.15 0.15 {}
T {selp} -75 -105 0 0 0.15 0.15 {}
T {selz} -75 -85 0 0 0.15 0.15 {}
T {selm} -75 -65 0 0 0.15 0.15 {}
T {hold} -75 -45 0 0 0.15 0.15 {}
T {ts} 75 -225 0 1 0.15 0.15 {}
T {tsb} 75 -205 0 1 0.15 0.15 {}
T {bs} 75 -185 0 1 0.15 0.15 {}
T {bsb} 75 -165 0 1 0.15 0.15 {}
T {fa} 75 -145 0 1 0.15 0.15 {}
T {fab} 75 -125 0 1 0.15 0.15 {}
T {dp} 75 -105 0 1 0.15 0.15 {}
T {dpb} 75 -85 0 1 0.15 0.15 {}
T {dz} 75 -65 0 1 0.15 0.15 {}
T {dzb} 75 -45 0 1 0.15 0.15 {}
T {dm} 75 -25 0 1 0.15 0.15 {}
T {dmb} 75 -5 0 1 0.15 0.15 {}
T {mn} 75 15 0 1 0.15 0.15 {}
T {mnb} 75 35 0 1 0.15 0.15 {}
T {mp} 75 55 0 1 0.15 0.15 {}
T {mpb} 75 75 0 1 0.15 0.15 {}
T {mz} 75 95 0 1 0.15 0.15 {}
T {mzb} 75 115 0 1 0.15 0.15 {}
T {mm} 75 135 0 1 0.15 0.15 {}
T {mmb} 75 155 0 1 0.15 0.15 {}
T {ro} 75 175 0 1 0.15 0.15 {}
T {rob} 75 195 0 1 0.15 0.15 {}
T {clk} 75 215 0 1 0.15 0.15 {}
T {raw} 75 235 0 1 0.15 0.15 {}
T {@symname} -25 -20 0 0 0.2 0.2 {}
T {@name} -25 0 0 0 0.2 0.2 {}
