v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {wn, wp from the caller. Default 0.6u and 1.2u: the hv pmos carries about half the current of the hv nmos per um, so twice the width balances the edges} -40 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=wn ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 0 0 0 {name=M2 l=0.4u w=wp ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 200 0 0 0 {name=l7 lab=a}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vdda}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 40 0 0 {name=p3 lab=a}
C {opin.sym} -500 60 0 0 {name=p4 lab=y}
