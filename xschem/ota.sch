v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1700 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -1700 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -1700 -360 0 0 {name=p3 lab=ibias}
C {ipin.sym} -1700 -340 0 0 {name=p4 lab=inp}
C {ipin.sym} -1700 -320 0 0 {name=p5 lab=inm}
C {opin.sym} -1700 -300 0 0 {name=p6 lab=outp}
C {opin.sym} -1700 -280 0 0 {name=p7 lab=outm}
C {ipin.sym} -1700 -260 0 0 {name=p8 lab=vcm}
C {ipin.sym} -1700 -240 0 0 {name=p9 lab=cmr}
C {ipin.sym} -1700 -220 0 0 {name=p10 lab=cmrb}
C {ipin.sym} -1700 -200 0 0 {name=p11 lab=cma}
C {ipin.sym} -1700 -180 0 0 {name=p12 lab=cmab}
C {ipin.sym} -1700 -160 0 0 {name=p13 lab=rst}
C {ipin.sym} -1700 -140 0 0 {name=p14 lab=rstb}
C {ipin.sym} -1700 -120 0 0 {name=p15 lab=scp}
C {ipin.sym} -1700 -100 0 0 {name=p16 lab=scm}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -400 0 0 {name=MB1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -430 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -1280 -370 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -1320 -400 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -1280 -400 0 1 {name=l4 lab=vdda}
T {ibias diode and master of M3 and M4: 20u/1u at 10 uA keeps the pin above 1.7 V at 2.7 V and -40 C} -1480 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -200 0 0 {name=MB2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -230 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -1280 -170 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} -1320 -200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} -1280 -200 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -60 0 0 {name=MB3C l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -90 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} -1280 -30 0 1 {name=l10 lab=vbn_stack}
C {lab_pin.sym} -1320 -60 0 0 {name=l11 lab=vcasn}
C {lab_pin.sym} -1280 -60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 80 0 0 {name=MB3 l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 50 0 1 {name=l13 lab=vbn_stack}
C {lab_pin.sym} -1280 110 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -1320 80 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} -1280 80 0 1 {name=l16 lab=vss}
T {vbn master, 10 uA: cascoded like the sinks so that it sees their drain voltage} -1480 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -400 0 0 {name=MB4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -430 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} -480 -370 0 1 {name=l18 lab=vcasn}
C {lab_pin.sym} -520 -400 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -480 -400 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -200 0 0 {name=MB5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 1 {name=l21 lab=vcasn}
C {lab_pin.sym} -480 -170 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -520 -200 0 0 {name=l23 lab=vcasn}
C {lab_pin.sym} -480 -200 0 1 {name=l24 lab=vss}
T {vcasn: 5 uA in 1u/4u sets the sinks about 0.45 V above vss} -680 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -20 0 0 {name=MB6 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -50 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -480 10 0 1 {name=l26 lab=vcasp}
C {lab_pin.sym} -520 -20 0 0 {name=l27 lab=vcasp}
C {lab_pin.sym} -480 -20 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 120 0 0 {name=MB7 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 90 0 1 {name=l29 lab=vcasp}
C {lab_pin.sym} -480 150 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -520 120 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} -480 120 0 1 {name=l32 lab=vss}
T {vcasp: 5 uA in 4u/4u leaves about 0.4 V across M3 and M4} -680 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=1u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 20 -370 0 1 {name=l34 lab=foldp}
C {lab_pin.sym} -20 -400 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 20 -400 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M4 l=1u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 320 -370 0 1 {name=l38 lab=foldm}
C {lab_pin.sym} 280 -400 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 320 -400 0 1 {name=l40 lab=vdda}
T {fold sources, 120 uA each: 12 times MB1, so that they still feed the whole tail current into one side while the pair slews} -40 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=M5 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l41 lab=foldp}
C {lab_pin.sym} 20 -230 0 1 {name=l42 lab=corep}
C {lab_pin.sym} -20 -260 0 0 {name=l43 lab=vcasp}
C {lab_pin.sym} 20 -260 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 0 {name=M6 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l45 lab=foldm}
C {lab_pin.sym} 320 -230 0 1 {name=l46 lab=corem}
C {lab_pin.sym} 280 -260 0 0 {name=l47 lab=vcasp}
C {lab_pin.sym} 320 -260 0 1 {name=l48 lab=vdda}
T {PMOS cascodes, 60 uA: short and wide for a high fold pole} 420 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l49 lab=foldp}
C {lab_pin.sym} 20 -70 0 1 {name=l50 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l51 lab=inp}
C {lab_pin.sym} 20 -100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M2 l=0.5u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l53 lab=foldm}
C {lab_pin.sym} 320 -70 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l55 lab=inm}
C {lab_pin.sym} 320 -100 0 1 {name=l56 lab=vss}
T {input pair, 60 uA each: NMOS for gm/Id (1.09 mS at 125 C), and the tail still keeps 0.49 V at 2.7 V and -40 C} 420 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 40 0 0 {name=M0 l=1u w=60u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 10 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 170 70 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 130 40 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 170 40 0 1 {name=l60 lab=vss}
T {tail, 120 uA: 24 units, 0.46 V of room at vcm 1.15 V and -40 C. At 80 uA the outputs still slewed 20 ns into the amplify phase at ss_2v7_125.} 420 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=M7 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l61 lab=corep}
C {lab_pin.sym} 20 210 0 1 {name=l62 lab=sinkp}
C {lab_pin.sym} -20 180 0 0 {name=l63 lab=vcasn}
C {lab_pin.sym} 20 180 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 180 0 0 {name=M8 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l65 lab=corem}
C {lab_pin.sym} 320 210 0 1 {name=l66 lab=sinkm}
C {lab_pin.sym} 280 180 0 0 {name=l67 lab=vcasn}
C {lab_pin.sym} 320 180 0 1 {name=l68 lab=vss}
T {NMOS cascodes, 60 uA: 1 um long for 2 dB more gain, the lower side set the output resistance at 0.5 um} 420 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M10 l=1u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l69 lab=sinkp}
C {lab_pin.sym} 20 350 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l71 lab=cmfb}
C {lab_pin.sym} 20 320 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 320 0 0 {name=M12 l=1u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l73 lab=sinkm}
C {lab_pin.sym} 320 350 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l75 lab=cmfb}
C {lab_pin.sym} 320 320 0 1 {name=l76 lab=vss}
T {sinks, 60 uA each and all of it under CMFB: a unit mismatch of the masters then moves the output CM by only a few mV} -140 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=CSP1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l77 lab=cmfb}
C {lab_pin.sym} 1000 -370 0 0 {name=l78 lab=scp}
C {sg13g2_pr/cap_cmim.sym} 1360 -400 0 0 {name=CSM1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -430 0 0 {name=l79 lab=cmfb}
C {lab_pin.sym} 1360 -370 0 0 {name=l80 lab=scm}
C {sg13g2_pr/cap_cmim.sym} 1080 -400 0 0 {name=CSP2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -430 0 0 {name=l81 lab=cmfb}
C {lab_pin.sym} 1080 -370 0 0 {name=l82 lab=scp}
C {sg13g2_pr/cap_cmim.sym} 1440 -400 0 0 {name=CSM2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -430 0 0 {name=l83 lab=cmfb}
C {lab_pin.sym} 1440 -370 0 0 {name=l84 lab=scm}
C {sg13g2_pr/cap_cmim.sym} 1160 -400 0 0 {name=CSP3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -430 0 0 {name=l85 lab=cmfb}
C {lab_pin.sym} 1160 -370 0 0 {name=l86 lab=scp}
C {sg13g2_pr/cap_cmim.sym} 1520 -400 0 0 {name=CSM3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l87 lab=cmfb}
C {lab_pin.sym} 1520 -370 0 0 {name=l88 lab=scm}
C {sg13g2_pr/cap_cmim.sym} 1240 -400 0 0 {name=CSP4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -430 0 0 {name=l89 lab=cmfb}
C {lab_pin.sym} 1240 -370 0 0 {name=l90 lab=scp}
C {sg13g2_pr/cap_cmim.sym} 1600 -400 0 0 {name=CSM4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 0 {name=l91 lab=cmfb}
C {lab_pin.sym} 1600 -370 0 0 {name=l92 lab=scm}
T {sensing capacitors, 4 units a side against about 165 fF of sink gates} 980 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -240 0 0 {name=CFP1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -270 0 0 {name=l93 lab=flyp_gate}
C {lab_pin.sym} 1000 -210 0 0 {name=l94 lab=flyp_out}
C {sg13g2_pr/cap_cmim.sym} 1360 -240 0 0 {name=CFM1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -270 0 0 {name=l95 lab=flym_gate}
C {lab_pin.sym} 1360 -210 0 0 {name=l96 lab=flym_out}
C {sg13g2_pr/cap_cmim.sym} 1080 -240 0 0 {name=CFP2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -270 0 0 {name=l97 lab=flyp_gate}
C {lab_pin.sym} 1080 -210 0 0 {name=l98 lab=flyp_out}
C {sg13g2_pr/cap_cmim.sym} 1440 -240 0 0 {name=CFM2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -270 0 0 {name=l99 lab=flym_gate}
C {lab_pin.sym} 1440 -210 0 0 {name=l100 lab=flym_out}
C {sg13g2_pr/cap_cmim.sym} 1160 -240 0 0 {name=CFP3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -270 0 0 {name=l101 lab=flyp_gate}
C {lab_pin.sym} 1160 -210 0 0 {name=l102 lab=flyp_out}
C {sg13g2_pr/cap_cmim.sym} 1520 -240 0 0 {name=CFM3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 0 {name=l103 lab=flym_gate}
C {lab_pin.sym} 1520 -210 0 0 {name=l104 lab=flym_out}
T {flying capacitors, 3 units a side: their refresh charge sets the output CM to vcm} 980 -310 0 0 0.25 0.25 {}
C {tgate.sym} 1100 -60 0 0 {name=xrefresh_p_out wn=0.5u wp=0.5u}
C {lab_pin.sym} 1060 -60 0 0 {name=l105 lab=flyp_out}
C {lab_pin.sym} 1140 -60 0 1 {name=l106 lab=vcm_filtered}
C {lab_pin.sym} 1100 -100 0 0 {name=l107 lab=cmr}
C {lab_pin.sym} 1100 -20 0 0 {name=l108 lab=cmrb}
C {lab_pin.sym} 1080 -100 0 0 {name=l109 lab=vdda}
C {lab_pin.sym} 1120 -20 0 1 {name=l110 lab=vss}
C {tgate.sym} 1300 -60 0 0 {name=xrefresh_p_gate wn=0.5u wp=0.5u}
C {lab_pin.sym} 1260 -60 0 0 {name=l111 lab=flyp_gate}
C {lab_pin.sym} 1340 -60 0 1 {name=l112 lab=vbn_filtered}
C {lab_pin.sym} 1300 -100 0 0 {name=l113 lab=cmr}
C {lab_pin.sym} 1300 -20 0 0 {name=l114 lab=cmrb}
C {lab_pin.sym} 1280 -100 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 1320 -20 0 1 {name=l116 lab=vss}
C {tgate.sym} 1500 -60 0 0 {name=xrefresh_m_out wn=0.5u wp=0.5u}
C {lab_pin.sym} 1460 -60 0 0 {name=l117 lab=flym_out}
C {lab_pin.sym} 1540 -60 0 1 {name=l118 lab=vcm_filtered}
C {lab_pin.sym} 1500 -100 0 0 {name=l119 lab=cmr}
C {lab_pin.sym} 1500 -20 0 0 {name=l120 lab=cmrb}
C {lab_pin.sym} 1480 -100 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 1520 -20 0 1 {name=l122 lab=vss}
C {tgate.sym} 1700 -60 0 0 {name=xrefresh_m_gate wn=0.5u wp=0.5u}
C {lab_pin.sym} 1660 -60 0 0 {name=l123 lab=flym_gate}
C {lab_pin.sym} 1740 -60 0 1 {name=l124 lab=vbn_filtered}
C {lab_pin.sym} 1700 -100 0 0 {name=l125 lab=cmr}
C {lab_pin.sym} 1700 -20 0 0 {name=l126 lab=cmrb}
C {lab_pin.sym} 1680 -100 0 0 {name=l127 lab=vdda}
C {lab_pin.sym} 1720 -20 0 1 {name=l128 lab=vss}
T {refresh switches: minimum size, their charge lands on the flying capacitors} 1000 -130 0 0 0.25 0.25 {}
C {tgate.sym} 1100 100 0 0 {name=xapply_p_out wn=0.5u wp=0.5u}
C {lab_pin.sym} 1060 100 0 0 {name=l129 lab=flyp_out}
C {lab_pin.sym} 1140 100 0 1 {name=l130 lab=scp}
C {lab_pin.sym} 1100 60 0 0 {name=l131 lab=cma}
C {lab_pin.sym} 1100 140 0 0 {name=l132 lab=cmab}
C {lab_pin.sym} 1080 60 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 1120 140 0 1 {name=l134 lab=vss}
C {tgate.sym} 1300 100 0 0 {name=xapply_p_gate wn=0.5u wp=0.5u}
C {lab_pin.sym} 1260 100 0 0 {name=l135 lab=flyp_gate}
C {lab_pin.sym} 1340 100 0 1 {name=l136 lab=cmfb}
C {lab_pin.sym} 1300 60 0 0 {name=l137 lab=cma}
C {lab_pin.sym} 1300 140 0 0 {name=l138 lab=cmab}
C {lab_pin.sym} 1280 60 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 1320 140 0 1 {name=l140 lab=vss}
C {tgate.sym} 1500 100 0 0 {name=xapply_m_out wn=0.5u wp=0.5u}
C {lab_pin.sym} 1460 100 0 0 {name=l141 lab=flym_out}
C {lab_pin.sym} 1540 100 0 1 {name=l142 lab=scm}
C {lab_pin.sym} 1500 60 0 0 {name=l143 lab=cma}
C {lab_pin.sym} 1500 140 0 0 {name=l144 lab=cmab}
C {lab_pin.sym} 1480 60 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 1520 140 0 1 {name=l146 lab=vss}
C {tgate.sym} 1700 100 0 0 {name=xapply_m_gate wn=0.5u wp=0.5u}
C {lab_pin.sym} 1660 100 0 0 {name=l147 lab=flym_gate}
C {lab_pin.sym} 1740 100 0 1 {name=l148 lab=cmfb}
C {lab_pin.sym} 1700 60 0 0 {name=l149 lab=cma}
C {lab_pin.sym} 1700 140 0 0 {name=l150 lab=cmab}
C {lab_pin.sym} 1680 60 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 1720 140 0 1 {name=l152 lab=vss}
T {apply switches} 1000 40 0 0 0.25 0.25 {}
C {tgate.sym} 1100 260 0 0 {name=xreset_p wn=2u wp=4u}
C {lab_pin.sym} 1060 260 0 0 {name=l153 lab=outp}
C {lab_pin.sym} 1140 260 0 1 {name=l154 lab=vcm}
C {lab_pin.sym} 1100 220 0 0 {name=l155 lab=rst}
C {lab_pin.sym} 1100 300 0 0 {name=l156 lab=rstb}
C {lab_pin.sym} 1080 220 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 1120 300 0 1 {name=l158 lab=vss}
C {tgate.sym} 1300 260 0 0 {name=xreset_m wn=2u wp=4u}
C {lab_pin.sym} 1260 260 0 0 {name=l159 lab=outm}
C {lab_pin.sym} 1340 260 0 1 {name=l160 lab=vcm}
C {lab_pin.sym} 1300 220 0 0 {name=l161 lab=rst}
C {lab_pin.sym} 1300 300 0 0 {name=l162 lab=rstb}
C {lab_pin.sym} 1280 220 0 0 {name=l163 lab=vdda}
C {lab_pin.sym} 1320 300 0 1 {name=l164 lab=vss}
C {tgate.sym} 1500 260 0 0 {name=xreset_cmfb wn=0.5u wp=0.5u}
C {lab_pin.sym} 1460 260 0 0 {name=l165 lab=cmfb}
C {lab_pin.sym} 1540 260 0 1 {name=l166 lab=vbn_filtered}
C {lab_pin.sym} 1500 220 0 0 {name=l167 lab=rst}
C {lab_pin.sym} 1500 300 0 0 {name=l168 lab=rstb}
C {lab_pin.sym} 1480 220 0 0 {name=l169 lab=vdda}
C {lab_pin.sym} 1520 300 0 1 {name=l170 lab=vss}
T {reset: outputs to vcm, cmfb to its refresh level} 1000 200 0 0 0.25 0.25 {}
C {tgate.sym} 1700 260 0 0 {name=xcore_p wn=4u wp=8u}
C {lab_pin.sym} 1660 260 0 0 {name=l171 lab=corep}
C {lab_pin.sym} 1740 260 0 1 {name=l172 lab=outp}
C {lab_pin.sym} 1700 220 0 0 {name=l173 lab=rstb}
C {lab_pin.sym} 1700 300 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 1680 220 0 0 {name=l175 lab=vdda}
C {lab_pin.sym} 1720 300 0 1 {name=l176 lab=vss}
C {tgate.sym} 1900 260 0 0 {name=xcore_m wn=4u wp=8u}
C {lab_pin.sym} 1860 260 0 0 {name=l177 lab=corem}
C {lab_pin.sym} 1940 260 0 1 {name=l178 lab=outm}
C {lab_pin.sym} 1900 220 0 0 {name=l179 lab=rstb}
C {lab_pin.sym} 1900 300 0 0 {name=l180 lab=rst}
C {lab_pin.sym} 1880 220 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 1920 300 0 1 {name=l182 lab=vss}
C {tgate.sym} 1700 420 0 0 {name=xpark_p wn=1u wp=2u}
C {lab_pin.sym} 1660 420 0 0 {name=l183 lab=corep}
C {lab_pin.sym} 1740 420 0 1 {name=l184 lab=vdda}
C {lab_pin.sym} 1700 380 0 0 {name=l185 lab=rst}
C {lab_pin.sym} 1700 460 0 0 {name=l186 lab=rstb}
C {lab_pin.sym} 1680 380 0 0 {name=l187 lab=vdda}
C {lab_pin.sym} 1720 460 0 1 {name=l188 lab=vss}
C {tgate.sym} 1900 420 0 0 {name=xpark_m wn=1u wp=2u}
C {lab_pin.sym} 1860 420 0 0 {name=l189 lab=corem}
C {lab_pin.sym} 1940 420 0 1 {name=l190 lab=vdda}
C {lab_pin.sym} 1900 380 0 0 {name=l191 lab=rst}
C {lab_pin.sym} 1900 460 0 0 {name=l192 lab=rstb}
C {lab_pin.sym} 1880 380 0 0 {name=l193 lab=vdda}
C {lab_pin.sym} 1920 460 0 1 {name=l194 lab=vss}
T {reset parks the core at vdda, away from the outputs, so that no imbalance current of the core flows into vcm and the sinks stay in saturation} 1600 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 -400 0 0 {name=RQC w=0.5u l=55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -430 0 0 {name=l195 lab=vcm}
C {lab_pin.sym} 1900 -370 0 0 {name=l196 lab=vcm_filtered}
C {sg13g2_pr/cap_cmim.sym} 2020 -400 0 0 {name=CQC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l197 lab=vcm_filtered}
C {lab_pin.sym} 2020 -370 0 0 {name=l198 lab=vss}
C {sg13g2_pr/rppd.sym} 1900 -220 0 0 {name=RQN w=0.5u l=55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -250 0 0 {name=l199 lab=vbn}
C {lab_pin.sym} 1900 -190 0 0 {name=l200 lab=vbn_filtered}
C {sg13g2_pr/cap_cmim.sym} 2020 -220 0 0 {name=CQN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 0 {name=l201 lab=vbn_filtered}
C {lab_pin.sym} 2020 -190 0 0 {name=l202 lab=vss}
T {28 kOhm and 0.49 pF: the refresh levels must not carry the kicks that every phase edge puts on vcm and vbn} 1860 -480 0 0 0.25 0.25 {}
