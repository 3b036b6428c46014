v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 1 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -180 0 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l4 lab=vss}
T {master: 10 uA from the bench, L of 2 um for matching and output resistance} -480 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M5 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l20 lab=iladder}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=M6 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l24 lab=iota_a}
C {lab_pin.sym} 140 0 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 180 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M7 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l28 lab=iota_b}
C {lab_pin.sym} 300 0 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 340 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l31 lab=vss}
T {1:1 copies of M1, 10 uA each to the ladder and the two OTAs} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 170 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} -400 230 0 0 {name=l41 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} -300 230 0 0 {name=l43 lab=vss}
T {0.3 pF on the mirror gates: the switching OTAs kick them through the drain overlap of M6 and M7} -480 260 0 0 0.25 0.25 {}
C {iopin.sym} -500 100 0 0 {name=p1 lab=vss}
C {iopin.sym} -500 120 0 0 {name=p2 lab=ibias}
C {iopin.sym} -500 140 0 0 {name=p3 lab=iladder}
C {iopin.sym} -500 160 0 0 {name=p4 lab=iota_a}
C {iopin.sym} -500 180 0 0 {name=p5 lab=iota_b}
