v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {local clock inverter at minimum inverter size, for the six clocked gates of the cell} -40 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 0 0 0 {name=M2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 200 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vdda}
T {master input gate, open while clk is low. Minimum inverter widths: it only charges m1} -40 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=M3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=d}
C {lab_pin.sym} 20 310 0 1 {name=l10 lab=m1}
C {lab_pin.sym} -20 280 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 280 0 0 {name=M4 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 250 0 1 {name=l13 lab=d}
C {lab_pin.sym} 240 310 0 1 {name=l14 lab=m1}
C {lab_pin.sym} 200 280 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 240 280 0 1 {name=l16 lab=vdda}
T {master inverter, minimum size for the slave gate and the keeper} -40 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=m2}
C {lab_pin.sym} 20 590 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 560 0 0 {name=l19 lab=m1}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 560 0 0 {name=M6 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 530 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 240 590 0 1 {name=l22 lab=m2}
C {lab_pin.sym} 200 560 0 0 {name=l23 lab=m1}
C {lab_pin.sym} 240 560 0 1 {name=l24 lab=vdda}
T {master keeper: NOR of m2 and r, clocked on while clk is high, minimum widths because it only holds m1. Reset clears m1 only here, because the master content reaches q only while clk is high} -40 750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=M7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l25 lab=m1}
C {lab_pin.sym} 20 870 0 1 {name=l26 lab=mk}
C {lab_pin.sym} -20 840 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 20 840 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 840 0 0 {name=M8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 810 0 1 {name=l29 lab=mk}
C {lab_pin.sym} 240 870 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 200 840 0 0 {name=l31 lab=m2}
C {lab_pin.sym} 240 840 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 840 0 0 {name=M9 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 810 0 1 {name=l33 lab=mk}
C {lab_pin.sym} 460 870 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 420 840 0 0 {name=l35 lab=r}
C {lab_pin.sym} 460 840 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 840 0 0 {name=M10 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 810 0 1 {name=l37 lab=mp1}
C {lab_pin.sym} 680 870 0 1 {name=l38 lab=m1}
C {lab_pin.sym} 640 840 0 0 {name=l39 lab=clkb}
C {lab_pin.sym} 680 840 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 840 0 0 {name=M11 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 810 0 1 {name=l41 lab=mp2}
C {lab_pin.sym} 900 870 0 1 {name=l42 lab=mp1}
C {lab_pin.sym} 860 840 0 0 {name=l43 lab=m2}
C {lab_pin.sym} 900 840 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 840 0 0 {name=M12 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 810 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1120 870 0 1 {name=l46 lab=mp2}
C {lab_pin.sym} 1080 840 0 0 {name=l47 lab=r}
C {lab_pin.sym} 1120 840 0 1 {name=l48 lab=vdda}
T {slave input gate, open while clk is high, minimum widths} -40 1030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=M13 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l49 lab=m2}
C {lab_pin.sym} 20 1150 0 1 {name=l50 lab=s1}
C {lab_pin.sym} -20 1120 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 20 1120 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1120 0 0 {name=M14 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1090 0 1 {name=l53 lab=m2}
C {lab_pin.sym} 240 1150 0 1 {name=l54 lab=s1}
C {lab_pin.sym} 200 1120 0 0 {name=l55 lab=clkb}
C {lab_pin.sym} 240 1120 0 1 {name=l56 lab=vdda}
T {slave NOR drives q: parallel nmos 0.6u, series pmos 2.4u for the drive of hv_inv; r forces q low at once} -40 1310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M15 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l57 lab=q}
C {lab_pin.sym} 20 1430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l59 lab=s1}
C {lab_pin.sym} 20 1400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1400 0 0 {name=M16 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1370 0 1 {name=l61 lab=q}
C {lab_pin.sym} 240 1430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 200 1400 0 0 {name=l63 lab=r}
C {lab_pin.sym} 240 1400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1400 0 0 {name=M17 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 460 1430 0 1 {name=l66 lab=sp}
C {lab_pin.sym} 420 1400 0 0 {name=l67 lab=r}
C {lab_pin.sym} 460 1400 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1400 0 0 {name=M18 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1370 0 1 {name=l69 lab=sp}
C {lab_pin.sym} 680 1430 0 1 {name=l70 lab=q}
C {lab_pin.sym} 640 1400 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 680 1400 0 1 {name=l72 lab=vdda}
T {slave keeper: inverter of q, clocked on while clk is low, minimum widths because it only holds s1} -40 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=M19 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l73 lab=s1}
C {lab_pin.sym} 20 1710 0 1 {name=l74 lab=sk}
C {lab_pin.sym} -20 1680 0 0 {name=l75 lab=clkb}
C {lab_pin.sym} 20 1680 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1680 0 0 {name=M20 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1650 0 1 {name=l77 lab=sk}
C {lab_pin.sym} 240 1710 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 200 1680 0 0 {name=l79 lab=q}
C {lab_pin.sym} 240 1680 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1680 0 0 {name=M21 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1650 0 1 {name=l81 lab=sq}
C {lab_pin.sym} 460 1710 0 1 {name=l82 lab=s1}
C {lab_pin.sym} 420 1680 0 0 {name=l83 lab=clk}
C {lab_pin.sym} 460 1680 0 1 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1680 0 0 {name=M22 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1650 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 680 1710 0 1 {name=l86 lab=sq}
C {lab_pin.sym} 640 1680 0 0 {name=l87 lab=q}
C {lab_pin.sym} 680 1680 0 1 {name=l88 lab=vdda}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 40 0 0 {name=p3 lab=d}
C {ipin.sym} -500 60 0 0 {name=p4 lab=clk}
C {ipin.sym} -500 80 0 0 {name=p5 lab=r}
C {opin.sym} -500 100 0 0 {name=p6 lab=q}
