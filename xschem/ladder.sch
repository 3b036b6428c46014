v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=4.575u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=dacp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tap7}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=R2 w=2u l=4.575u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 0 0 {name=l3 lab=tap7}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=startp}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R3 w=2u l=4.575u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=startp}
C {lab_pin.sym} 0 190 0 0 {name=l6 lab=thp}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R4 w=2u l=4.575u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l7 lab=thp}
C {lab_pin.sym} 0 270 0 0 {name=l8 lab=vcm}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R5 w=2u l=4.575u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 0 350 0 0 {name=l10 lab=thm}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R6 w=2u l=4.575u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l11 lab=thm}
C {lab_pin.sym} 0 430 0 0 {name=l12 lab=startm}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R7 w=2u l=4.575u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l13 lab=startm}
C {lab_pin.sym} 0 510 0 0 {name=l14 lab=tap1}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=R8 w=2u l=4.575u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=l15 lab=tap1}
C {lab_pin.sym} 0 590 0 0 {name=l16 lab=dacm}
T {Vref/8 segment: 625 Ohm at 200 uA gives 125 mV, 2 um wide for ratio accuracy} 40 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R9 w=2u l=26.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l17 lab=dacm}
C {lab_pin.sym} 0 670 0 0 {name=l18 lab=vss}
T {bottom resistor: 3.5 kOhm at 200 uA puts the bottom tap at 0.7 V, so VCM is 1.2 V} 40 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 1 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -230 0 0 {name=l20 lab=vdda}
C {lab_pin.sym} -280 -200 0 1 {name=l21 lab=iref}
C {lab_pin.sym} -320 -170 0 0 {name=l22 lab=x1}
C {lab_pin.sym} -320 -200 0 0 {name=l23 lab=vdda}
T {mirror input: 10 uA from the bias block, L of 2 um for matching and output resistance} -620 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -100 0 1 {name=M4 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -130 0 0 {name=l28 lab=x1}
C {lab_pin.sym} -280 -100 0 1 {name=l29 lab=casc}
C {lab_pin.sym} -320 -70 0 0 {name=l30 lab=iref}
C {lab_pin.sym} -320 -100 0 0 {name=l31 lab=vdda}
T {M3 over 20, so that M1 sits at the drain voltage of M2} -620 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=M2 l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} -120 -200 0 0 {name=l25 lab=iref}
C {lab_pin.sym} -80 -170 0 1 {name=l26 lab=x2}
C {lab_pin.sym} -80 -200 0 1 {name=l27 lab=vdda}
T {20 times M1: 200 uA into the string. At 150 uA the DAC kick still left Vref 3 mV low at the end of the amplify phase at ss_2v7_125.} -60 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -100 0 0 {name=M3 l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l32 lab=x2}
C {lab_pin.sym} -120 -100 0 0 {name=l33 lab=casc}
C {lab_pin.sym} -80 -70 0 1 {name=l34 lab=dacp}
C {lab_pin.sym} -80 -100 0 1 {name=l35 lab=vdda}
T {Cascode of M2. Without it each DAC kick at dacp reached the mirror gate through the drain overlap of M2, and the gate took tens of ns to recover.
W/L of 400 keeps its saturation voltage near 0.21 V at ss_2v7_125, so M2 and M3 both stay saturated with dacp at 1.93 V from vdda 2.7 V.} -60 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -200 0 0 {name=M6 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -230 0 1 {name=l36 lab=vdda}
C {lab_pin.sym} -1120 -200 0 0 {name=l37 lab=iref}
C {lab_pin.sym} -1080 -170 0 1 {name=l38 lab=nb}
C {lab_pin.sym} -1080 -200 0 1 {name=l39 lab=vdda}
T {2.5 uA copy of M1 for the cascode bias} -1160 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 0 0 1 {name=M7 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 -30 0 0 {name=l40 lab=nb}
C {lab_pin.sym} -1080 0 0 1 {name=l41 lab=nb}
C {lab_pin.sym} -1120 30 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -1120 0 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 0 0 0 {name=M8 l=2u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -30 0 1 {name=l44 lab=casc}
C {lab_pin.sym} -920 0 0 0 {name=l45 lab=nb}
C {lab_pin.sym} -880 30 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -880 0 0 1 {name=l47 lab=vss}
T {4 times M7: 10 uA out of casc, so that casc recovers from a DAC kick well within the phase} -1160 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -200 0 1 {name=M5 l=4u w=7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -230 0 0 {name=l48 lab=vdda}
C {lab_pin.sym} -880 -200 0 1 {name=l49 lab=casc}
C {lab_pin.sym} -920 -170 0 0 {name=l50 lab=casc}
C {lab_pin.sym} -920 -200 0 0 {name=l51 lab=vdda}
T {Cascode bias: W/L of 1.75 at 10 uA holds M1 and M2 at 0.34 to 0.45 V, about 0.1 V above their saturation voltage at every corner.
casc has no capacitor of its own. 0.6 to 1.4 pF there slowed its settling in the reset and did not lower the tap spread.} -1160 -330 0 0 0.25 0.25 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 40 0 0 {name=p3 lab=iref}
C {iopin.sym} -500 60 0 0 {name=p4 lab=dacp}
C {iopin.sym} -500 80 0 0 {name=p5 lab=startp}
C {iopin.sym} -500 100 0 0 {name=p6 lab=thp}
C {iopin.sym} -500 120 0 0 {name=p7 lab=vcm}
C {iopin.sym} -500 140 0 0 {name=p8 lab=thm}
C {iopin.sym} -500 160 0 0 {name=p9 lab=startm}
C {iopin.sym} -500 180 0 0 {name=p10 lab=dacm}
