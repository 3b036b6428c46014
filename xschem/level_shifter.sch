v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input inverter on hv devices from vddd: thick oxide takes in up to 3.6 V, and with in at vdda the pmos gate sits more than 1.3 V above its source. The pmos is four times the nmos because its gate drive is only vddd} -40 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 0 0 0 {name=M2 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=vddd}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 200 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vddd}
T {core inverter restores a sharp 1.2 V edge for a stdcell flip-flop input of about 10 fF} -40 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=out}
C {lab_pin.sym} 20 310 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 280 0 0 {name=l11 lab=inb}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 280 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 250 0 1 {name=l13 lab=vddd}
C {lab_pin.sym} 240 310 0 1 {name=l14 lab=out}
C {lab_pin.sym} 200 280 0 0 {name=l15 lab=inb}
C {lab_pin.sym} 240 280 0 1 {name=l16 lab=vddd}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 40 0 0 {name=p3 lab=in}
C {opin.sym} -500 60 0 0 {name=p4 lab=out}
