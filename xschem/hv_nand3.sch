v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {three series nmos at three times the inverter width} -40 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=wn ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=mid1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 0 {name=M2 l=0.45u w=wn ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=mid1}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=mid2}
C {lab_pin.sym} 200 0 0 0 {name=l7 lab=b}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=M3 l=0.45u w=wn ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=mid2}
C {lab_pin.sym} 460 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=c}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vss}
T {parallel pmos at the inverter width} -40 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=M4 l=0.4u w=wp ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 20 310 0 1 {name=l14 lab=y}
C {lab_pin.sym} -20 280 0 0 {name=l15 lab=a}
C {lab_pin.sym} 20 280 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 280 0 0 {name=M5 l=0.4u w=wp ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 250 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 240 310 0 1 {name=l18 lab=y}
C {lab_pin.sym} 200 280 0 0 {name=l19 lab=b}
C {lab_pin.sym} 240 280 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 280 0 0 {name=M6 l=0.4u w=wp ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 250 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 460 310 0 1 {name=l22 lab=y}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=c}
C {lab_pin.sym} 460 280 0 1 {name=l24 lab=vdda}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 40 0 0 {name=p3 lab=a}
C {ipin.sym} -500 60 0 0 {name=p4 lab=b}
C {ipin.sym} -500 80 0 0 {name=p5 lab=c}
C {opin.sym} -500 100 0 0 {name=p6 lab=y}
