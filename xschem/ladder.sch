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
C {lab_pin.sym} -320 -170 0 0 {name=l22 lab=iref}
C {lab_pin.sym} -320 -200 0 0 {name=l23 lab=vdda}
T {mirror input: 10 uA from the bias block, L of 2 um for output resistance} -560 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=M2 l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} -120 -200 0 0 {name=l25 lab=iref}
C {lab_pin.sym} -80 -170 0 1 {name=l26 lab=dacp}
C {lab_pin.sym} -80 -200 0 1 {name=l27 lab=vdda}
T {20 times M1: 200 uA into the string, 0.75 V of headroom at vdda 2.7 V. At 150 uA the DAC kick still left Vref 3 mV low at the end of the amplify phase at ss_2v7_125.} -60 -260 0 0 0.25 0.25 {}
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
