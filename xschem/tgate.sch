v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {wn, wp set by the caller: on-resistance against the load it drives} -260 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=wn ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M2 l=0.4u w=wp ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdda}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 20 0 0 {name=p6 lab=vss}
