v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {tgate.sym} -1000 -300 0 0 {name=x1 wn=0.5u wp=0.5u}
C {lab_pin.sym} -1040 -300 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -960 -300 0 1 {name=l2 lab=held_inp}
C {lab_pin.sym} -1000 -340 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} -1000 -260 0 1 {name=l4 lab=clk}
C {lab_pin.sym} -1020 -340 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} -980 -260 0 1 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -860 -270 0 0 {name=C1 model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -860 -300 0 0 {name=l7 lab=held_inp}
C {lab_pin.sym} -860 -240 0 0 {name=l8 lab=vss}
C {tgate.sym} -1000 -140 0 0 {name=x2 wn=0.5u wp=0.5u}
C {lab_pin.sym} -1040 -140 0 0 {name=l9 lab=inm}
C {lab_pin.sym} -960 -140 0 1 {name=l10 lab=held_inm}
C {lab_pin.sym} -1000 -180 0 1 {name=l11 lab=clkb}
C {lab_pin.sym} -1000 -100 0 1 {name=l12 lab=clk}
C {lab_pin.sym} -1020 -180 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} -980 -100 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -860 -110 0 0 {name=C2 model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -860 -140 0 0 {name=l15 lab=held_inm}
C {lab_pin.sym} -860 -80 0 0 {name=l16 lab=vss}
C {tgate.sym} -1000 20 0 0 {name=x3 wn=0.5u wp=0.5u}
C {lab_pin.sym} -1040 20 0 0 {name=l17 lab=refp}
C {lab_pin.sym} -960 20 0 1 {name=l18 lab=held_refp}
C {lab_pin.sym} -1000 -20 0 1 {name=l19 lab=clkb}
C {lab_pin.sym} -1000 60 0 1 {name=l20 lab=clk}
C {lab_pin.sym} -1020 -20 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} -980 60 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -860 50 0 0 {name=C3 model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -860 20 0 0 {name=l23 lab=held_refp}
C {lab_pin.sym} -860 80 0 0 {name=l24 lab=vss}
C {tgate.sym} -1000 180 0 0 {name=x4 wn=0.5u wp=0.5u}
C {lab_pin.sym} -1040 180 0 0 {name=l25 lab=refm}
C {lab_pin.sym} -960 180 0 1 {name=l26 lab=held_refm}
C {lab_pin.sym} -1000 140 0 1 {name=l27 lab=clkb}
C {lab_pin.sym} -1000 220 0 1 {name=l28 lab=clk}
C {lab_pin.sym} -1020 140 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} -980 220 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -860 210 0 0 {name=C4 model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -860 180 0 0 {name=l31 lab=held_refm}
C {lab_pin.sym} -860 240 0 0 {name=l32 lab=vss}
T {samplers track while clk is low and open on its rising edge, before the tail turns on} -1160 -400 0 0 0.25 0.25 {}
T {0.5 um switches inject little charge, so the ladder side and the signal side are sampled with the same small error} -1160 -370 0 0 0.25 0.25 {}
T {48 fF cmim on each held gate limits its drop during the decision, and the drop is alike on all four gates} -800 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=M1 l=1.2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l33 lab=midn}
C {lab_pin.sym} -320 0 0 0 {name=l34 lab=held_inp}
C {lab_pin.sym} -280 30 0 1 {name=l35 lab=tail}
C {lab_pin.sym} -280 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=M2 l=1.2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l37 lab=midn}
C {lab_pin.sym} -120 0 0 0 {name=l38 lab=held_refm}
C {lab_pin.sym} -80 30 0 1 {name=l39 lab=tail}
C {lab_pin.sym} -80 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M3 l=1.2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l41 lab=midp}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=held_inm}
C {lab_pin.sym} 320 30 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M4 l=1.2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l45 lab=midp}
C {lab_pin.sym} 480 0 0 0 {name=l46 lab=held_refp}
C {lab_pin.sym} 520 30 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l48 lab=vss}
T {separate devices of 14.4 um2 give 2 x 7 mV um / sqrt(14.4 um2) = 3.7 mV input-referred} -300 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M5 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l50 lab=clkd}
C {lab_pin.sym} 120 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l52 lab=vss}
T {tail switch on the delayed clock} 160 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=M6 l=0.8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l53 lab=outn}
C {lab_pin.sym} -120 -200 0 0 {name=l54 lab=outp}
C {lab_pin.sym} -80 -170 0 1 {name=l55 lab=midn}
C {lab_pin.sym} -80 -200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M7 l=0.8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 280 -200 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 320 -170 0 1 {name=l59 lab=midp}
C {lab_pin.sym} 320 -200 0 1 {name=l60 lab=vss}
T {latch nmos of 3.2 um2 each, so the latch adds little to the input offset} 360 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -400 0 0 {name=M8 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} -120 -400 0 0 {name=l62 lab=outp}
C {lab_pin.sym} -80 -370 0 1 {name=l63 lab=outn}
C {lab_pin.sym} -80 -400 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M9 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 280 -400 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 320 -370 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 320 -400 0 1 {name=l68 lab=vdda}
T {latch pmos restore the losing side to vdda, 1.5 um2 each for matching} -100 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -200 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} -520 -200 0 0 {name=l70 lab=clkd}
C {lab_pin.sym} -480 -170 0 1 {name=l71 lab=midn}
C {lab_pin.sym} -480 -200 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -400 0 0 {name=M11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -430 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} -520 -400 0 0 {name=l74 lab=clkd}
C {lab_pin.sym} -480 -370 0 1 {name=l75 lab=outn}
C {lab_pin.sym} -480 -400 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=M12 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 680 -400 0 0 {name=l78 lab=clkd}
C {lab_pin.sym} 720 -370 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 720 -400 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M13 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 680 -200 0 0 {name=l82 lab=clkd}
C {lab_pin.sym} 720 -170 0 1 {name=l83 lab=midp}
C {lab_pin.sym} 720 -200 0 1 {name=l84 lab=vdda}
T {reset pulls all four internal nodes to vdda while clk is low} 640 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -800 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -830 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} -1020 -800 0 0 {name=l86 lab=clk}
C {lab_pin.sym} -980 -770 0 1 {name=l87 lab=clkb}
C {lab_pin.sym} -980 -800 0 1 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -650 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -680 0 1 {name=l89 lab=clkb}
C {lab_pin.sym} -1020 -650 0 0 {name=l90 lab=clk}
C {lab_pin.sym} -980 -620 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -980 -650 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -800 0 0 {name=M16 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -830 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} -820 -800 0 0 {name=l94 lab=clkb}
C {lab_pin.sym} -780 -770 0 1 {name=l95 lab=clkd}
C {lab_pin.sym} -780 -800 0 1 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -650 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -680 0 1 {name=l97 lab=clkd}
C {lab_pin.sym} -820 -650 0 0 {name=l98 lab=clkb}
C {lab_pin.sym} -780 -620 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -780 -650 0 1 {name=l100 lab=vss}
T {clkb opens the nmos of the samplers, clkd one inverter later starts the decision} -1000 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M18 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 980 -400 0 0 {name=l102 lab=outn}
C {lab_pin.sym} 1020 -370 0 1 {name=l103 lab=set}
C {lab_pin.sym} 1020 -400 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -250 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l105 lab=set}
C {lab_pin.sym} 980 -250 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 1020 -220 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M20 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 1180 -400 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 1220 -370 0 1 {name=l111 lab=reset}
C {lab_pin.sym} 1220 -400 0 1 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -250 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l113 lab=reset}
C {lab_pin.sym} 1180 -250 0 0 {name=l114 lab=outp}
C {lab_pin.sym} 1220 -220 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 -250 0 1 {name=l116 lab=vss}
T {set and reset have a low threshold, so they rise only once an output falls well below the common-mode dip} 1000 -160 0 0 0.25 0.25 {}
T {they also give both latch outputs the same load whatever q holds} 1000 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M22 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 1480 -400 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 1520 -370 0 1 {name=l119 lab=stack_state}
C {lab_pin.sym} 1520 -400 0 1 {name=l120 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -250 0 0 {name=M23 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l121 lab=stack_state}
C {lab_pin.sym} 1480 -250 0 0 {name=l122 lab=reset}
C {lab_pin.sym} 1520 -220 0 1 {name=l123 lab=state}
C {lab_pin.sym} 1520 -250 0 1 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l125 lab=state}
C {lab_pin.sym} 1480 -100 0 0 {name=l126 lab=reset}
C {lab_pin.sym} 1520 -70 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l129 lab=state}
C {lab_pin.sym} 1680 -100 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 1720 -70 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=M26 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 1880 -400 0 0 {name=l134 lab=state}
C {lab_pin.sym} 1920 -370 0 1 {name=l135 lab=stack_qb}
C {lab_pin.sym} 1920 -400 0 1 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -250 0 0 {name=M27 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 1 {name=l137 lab=stack_qb}
C {lab_pin.sym} 1880 -250 0 0 {name=l138 lab=set}
C {lab_pin.sym} 1920 -220 0 1 {name=l139 lab=qb}
C {lab_pin.sym} 1920 -250 0 1 {name=l140 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l141 lab=qb}
C {lab_pin.sym} 1880 -100 0 0 {name=l142 lab=set}
C {lab_pin.sym} 1920 -70 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1920 -100 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -100 0 0 {name=M29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l145 lab=qb}
C {lab_pin.sym} 2080 -100 0 0 {name=l146 lab=state}
C {lab_pin.sym} 2120 -70 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2120 -100 0 1 {name=l148 lab=vss}
T {nor latch holds the decision through reset, small because it drives only the output stage} 1500 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=M30 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l149 lab=vdda}
C {lab_pin.sym} 2380 -400 0 0 {name=l150 lab=qb}
C {lab_pin.sym} 2420 -370 0 1 {name=l151 lab=q}
C {lab_pin.sym} 2420 -400 0 1 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -250 0 0 {name=M31 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l153 lab=q}
C {lab_pin.sym} 2380 -250 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 2420 -220 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2420 -250 0 1 {name=l156 lab=vss}
T {drives about 20 fF of logic inputs} 2460 -330 0 0 0.25 0.25 {}
C {iopin.sym} -1400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -1400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 40 0 0 {name=p3 lab=inp}
C {ipin.sym} -1400 60 0 0 {name=p4 lab=inm}
C {ipin.sym} -1400 80 0 0 {name=p5 lab=refp}
C {ipin.sym} -1400 100 0 0 {name=p6 lab=refm}
C {ipin.sym} -1400 120 0 0 {name=p7 lab=clk}
C {opin.sym} -1400 140 0 0 {name=p8 lab=q}
