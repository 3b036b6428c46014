v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {OTA reset pair. Every driver of a switch pair is a 1.2u/2.4u inverter or a gate of the same drive, for up to 80 fF of tgate gates and wire} -40 -90 0 0 0.25 0.25 {}
C {hv_inv.sym} 120 20 0 0 {name=x1 wn=1.2u wp=2.4u}
C {lab_pin.sym} 120 -40 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 120 80 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 40 20 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 200 20 0 1 {name=l4 lab=rob}
C {hv_inv.sym} 580 20 0 0 {name=x2 wn=1.2u wp=2.4u}
C {lab_pin.sym} 580 -40 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} 580 80 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 500 20 0 0 {name=l7 lab=rob}
C {lab_pin.sym} 660 20 0 1 {name=l8 lab=ro}
T {top plate: phs or rst, series pmos 4.8u} -40 230 0 0 0.25 0.25 {}
C {hv_nor2.sym} 120 340 0 0 {name=x3 wn=1.2u wp=4.8u}
C {lab_pin.sym} 120 280 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 120 400 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 40 340 0 0 {name=l11 lab=phs}
C {lab_pin.sym} 40 360 0 0 {name=l12 lab=rst}
C {lab_pin.sym} 200 340 0 1 {name=l13 lab=tsb}
C {hv_inv.sym} 580 340 0 0 {name=x4 wn=1.2u wp=2.4u}
C {lab_pin.sym} 580 280 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 580 400 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 500 340 0 0 {name=l16 lab=tsb}
C {lab_pin.sym} 660 340 0 1 {name=l17 lab=ts}
T {phase delays: long-channel inverter pairs give about 2 ns. The 2.6u devices make the delayed phases rise later than they fall, which makes up for the extra gates in the bs path and keeps the gap between bs and fa near 5.5 ns} -40 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M1 l=2.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l18 lab=tsdb}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 640 0 0 {name=l20 lab=ts}
C {lab_pin.sym} 20 640 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 640 0 0 {name=M2 l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 610 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 240 670 0 1 {name=l23 lab=tsdb}
C {lab_pin.sym} 200 640 0 0 {name=l24 lab=ts}
C {lab_pin.sym} 240 640 0 1 {name=l25 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 640 0 0 {name=M3 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 610 0 1 {name=l26 lab=tsd}
C {lab_pin.sym} 460 670 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l28 lab=tsdb}
C {lab_pin.sym} 460 640 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 640 0 0 {name=M4 l=2.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 610 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 680 670 0 1 {name=l31 lab=tsd}
C {lab_pin.sym} 640 640 0 0 {name=l32 lab=tsdb}
C {lab_pin.sym} 680 640 0 1 {name=l33 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 640 0 0 {name=M5 l=2.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 610 0 1 {name=l34 lab=phab}
C {lab_pin.sym} 900 670 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 860 640 0 0 {name=l36 lab=pha}
C {lab_pin.sym} 900 640 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 640 0 0 {name=M6 l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 610 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 1120 670 0 1 {name=l39 lab=phab}
C {lab_pin.sym} 1080 640 0 0 {name=l40 lab=pha}
C {lab_pin.sym} 1120 640 0 1 {name=l41 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 640 0 0 {name=M7 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 610 0 1 {name=l42 lab=phad}
C {lab_pin.sym} 1340 670 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 640 0 0 {name=l44 lab=phab}
C {lab_pin.sym} 1340 640 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 640 0 0 {name=M8 l=2.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 610 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 1560 670 0 1 {name=l47 lab=phad}
C {lab_pin.sym} 1520 640 0 0 {name=l48 lab=phab}
C {lab_pin.sym} 1560 640 0 1 {name=l49 lab=vdda}
T {bottom plate: ts delayed, so that a reset turns fa off before bs turns on} -40 830 0 0 0.25 0.25 {}
C {hv_inv.sym} 120 940 0 0 {name=x5 wn=1.2u wp=2.4u}
C {lab_pin.sym} 120 880 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 120 1000 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 40 940 0 0 {name=l52 lab=tsd}
C {lab_pin.sym} 200 940 0 1 {name=l53 lab=bsb}
C {hv_inv.sym} 580 940 0 0 {name=x6 wn=1.2u wp=2.4u}
C {lab_pin.sym} 580 880 0 0 {name=l54 lab=vdda}
C {lab_pin.sym} 580 1000 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 500 940 0 0 {name=l56 lab=bsb}
C {lab_pin.sym} 660 940 0 1 {name=l57 lab=bs}
T {feedback: delayed pha and not rst, series nmos 2.4u} -40 1150 0 0 0.25 0.25 {}
C {hv_nand2.sym} 120 1260 0 0 {name=x7 wn=2.4u wp=2.4u}
C {lab_pin.sym} 120 1200 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 120 1320 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 40 1260 0 0 {name=l60 lab=phad}
C {lab_pin.sym} 40 1280 0 0 {name=l61 lab=rob}
C {lab_pin.sym} 200 1260 0 1 {name=l62 lab=fab}
C {hv_inv.sym} 580 1260 0 0 {name=x8 wn=1.2u wp=2.4u}
C {lab_pin.sym} 580 1200 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 580 1320 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 500 1260 0 0 {name=l65 lab=fab}
C {lab_pin.sym} 660 1260 0 1 {name=l66 lab=fa}
T {raw bit} -40 1470 0 0 0.25 0.25 {}
C {hv_nor2.sym} 120 1580 0 0 {name=x9}
C {lab_pin.sym} 120 1520 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 120 1640 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 40 1580 0 0 {name=l69 lab=hi}
C {lab_pin.sym} 40 1600 0 0 {name=l70 lab=lo}
C {lab_pin.sym} 200 1580 0 1 {name=l71 lab=rawb}
C {hv_inv.sym} 580 1580 0 0 {name=x10}
C {lab_pin.sym} 580 1520 0 0 {name=l72 lab=vdda}
C {lab_pin.sym} 580 1640 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 500 1580 0 0 {name=l74 lab=rawb}
C {lab_pin.sym} 660 1580 0 1 {name=l75 lab=raw}
T {DAC decode. dp and dm wait for dzb high, and dz waits for dp and dm low, so a decision that changes while fa is on breaks before it makes. The NAND3 keep their 1.8u series nmos, which delays the turn-on a little more} -40 1790 0 0 0.25 0.25 {}
C {hv_nand3.sym} 120 1920 0 0 {name=x11 wn=1.8u wp=2.4u}
C {lab_pin.sym} 120 1840 0 0 {name=l76 lab=vdda}
C {lab_pin.sym} 120 2000 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 40 1900 0 0 {name=l78 lab=fa}
C {lab_pin.sym} 40 1920 0 0 {name=l79 lab=hi}
C {lab_pin.sym} 40 1940 0 0 {name=l80 lab=dzb}
C {lab_pin.sym} 200 1900 0 1 {name=l81 lab=dpb}
C {hv_inv.sym} 580 1900 0 0 {name=x12 wn=1.2u wp=2.4u}
C {lab_pin.sym} 580 1840 0 0 {name=l82 lab=vdda}
C {lab_pin.sym} 580 1960 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 500 1900 0 0 {name=l84 lab=dpb}
C {lab_pin.sym} 660 1900 0 1 {name=l85 lab=dp}
C {hv_nand3.sym} 1040 1920 0 0 {name=x13 wn=1.8u wp=2.4u}
C {lab_pin.sym} 1040 1840 0 0 {name=l86 lab=vdda}
C {lab_pin.sym} 1040 2000 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 960 1900 0 0 {name=l88 lab=fa}
C {lab_pin.sym} 960 1920 0 0 {name=l89 lab=lo}
C {lab_pin.sym} 960 1940 0 0 {name=l90 lab=dzb}
C {lab_pin.sym} 1120 1900 0 1 {name=l91 lab=dmb}
C {hv_inv.sym} 1500 1900 0 0 {name=x14 wn=1.2u wp=2.4u}
C {lab_pin.sym} 1500 1840 0 0 {name=l92 lab=vdda}
C {lab_pin.sym} 1500 1960 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1420 1900 0 0 {name=l94 lab=dmb}
C {lab_pin.sym} 1580 1900 0 1 {name=l95 lab=dm}
T {dz rises through four series pmos of 4.8u, slower than the other drivers, which only delays its turn-on} -40 2150 0 0 0.25 0.25 {}
C {hv_nor4.sym} 120 2280 0 0 {name=x15 wn=1.2u wp=4.8u}
C {lab_pin.sym} 120 2200 0 0 {name=l96 lab=vdda}
C {lab_pin.sym} 120 2360 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 40 2260 0 0 {name=l98 lab=fab}
C {lab_pin.sym} 40 2280 0 0 {name=l99 lab=raw}
C {lab_pin.sym} 40 2300 0 0 {name=l100 lab=dp}
C {lab_pin.sym} 40 2320 0 0 {name=l101 lab=dm}
C {lab_pin.sym} 200 2260 0 1 {name=l102 lab=dz}
C {hv_inv.sym} 580 2260 0 0 {name=x16 wn=1.2u wp=2.4u}
C {lab_pin.sym} 580 2200 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} 580 2320 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 500 2260 0 0 {name=l105 lab=dz}
C {lab_pin.sym} 660 2260 0 1 {name=l106 lab=dzb}
T {comparator clock: the advanced phase, held low by hold (the external reset) so that the comparators stay precharged through power-up instead of deciding on a rising supply. The internal reset leaves them running, so a range-guard restart sees fresh decisions. Series pmos 9.6u, sized for two comparators} -40 2510 0 0 0.25 0.25 {}
C {hv_nor2.sym} 120 2620 0 0 {name=x17 wn=2.4u wp=9.6u}
C {lab_pin.sym} 120 2560 0 0 {name=l107 lab=vdda}
C {lab_pin.sym} 120 2680 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 40 2620 0 0 {name=l109 lab=phs}
C {lab_pin.sym} 40 2640 0 0 {name=l300 lab=hold}
C {lab_pin.sym} 200 2620 0 1 {name=l110 lab=clk}
T {mux buffers: the 3u nmos slows the falling enb, the wide devices make turn-off fast, so a select change breaks before it makes. 6u delayed the make by about 30 ns at ss_2v7_125 on the drawn wire, a third of the sampling phase} -40 2830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2920 0 0 {name=M9 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l111 lab=mnb}
C {lab_pin.sym} 20 2950 0 1 {name=l112 lab=vss}
C {lab_pin.sym} -20 2920 0 0 {name=l113 lab=seln}
C {lab_pin.sym} 20 2920 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2920 0 0 {name=M10 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2890 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 240 2950 0 1 {name=l116 lab=mnb}
C {lab_pin.sym} 200 2920 0 0 {name=l117 lab=seln}
C {lab_pin.sym} 240 2920 0 1 {name=l118 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2920 0 0 {name=M11 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2890 0 1 {name=l119 lab=mn}
C {lab_pin.sym} 460 2950 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 420 2920 0 0 {name=l121 lab=mnb}
C {lab_pin.sym} 460 2920 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 2920 0 0 {name=M12 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2890 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 680 2950 0 1 {name=l124 lab=mn}
C {lab_pin.sym} 640 2920 0 0 {name=l125 lab=mnb}
C {lab_pin.sym} 680 2920 0 1 {name=l126 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2920 0 0 {name=M13 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2890 0 1 {name=l127 lab=mpb}
C {lab_pin.sym} 900 2950 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 860 2920 0 0 {name=l129 lab=selp}
C {lab_pin.sym} 900 2920 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2920 0 0 {name=M14 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2890 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 1120 2950 0 1 {name=l132 lab=mpb}
C {lab_pin.sym} 1080 2920 0 0 {name=l133 lab=selp}
C {lab_pin.sym} 1120 2920 0 1 {name=l134 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 2920 0 0 {name=M15 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2890 0 1 {name=l135 lab=mp}
C {lab_pin.sym} 1340 2950 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1300 2920 0 0 {name=l137 lab=mpb}
C {lab_pin.sym} 1340 2920 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 2920 0 0 {name=M16 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2890 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 1560 2950 0 1 {name=l140 lab=mp}
C {lab_pin.sym} 1520 2920 0 0 {name=l141 lab=mpb}
C {lab_pin.sym} 1560 2920 0 1 {name=l142 lab=vdda}
T {mux buffers for selz and selm} -40 3110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=M17 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l143 lab=mzb}
C {lab_pin.sym} 20 3230 0 1 {name=l144 lab=vss}
C {lab_pin.sym} -20 3200 0 0 {name=l145 lab=selz}
C {lab_pin.sym} 20 3200 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 3200 0 0 {name=M18 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 3170 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 240 3230 0 1 {name=l148 lab=mzb}
C {lab_pin.sym} 200 3200 0 0 {name=l149 lab=selz}
C {lab_pin.sym} 240 3200 0 1 {name=l150 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 3200 0 0 {name=M19 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3170 0 1 {name=l151 lab=mz}
C {lab_pin.sym} 460 3230 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 420 3200 0 0 {name=l153 lab=mzb}
C {lab_pin.sym} 460 3200 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 3200 0 0 {name=M20 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3170 0 1 {name=l155 lab=vdda}
C {lab_pin.sym} 680 3230 0 1 {name=l156 lab=mz}
C {lab_pin.sym} 640 3200 0 0 {name=l157 lab=mzb}
C {lab_pin.sym} 680 3200 0 1 {name=l158 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 3200 0 0 {name=M21 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3170 0 1 {name=l159 lab=mmb}
C {lab_pin.sym} 900 3230 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 860 3200 0 0 {name=l161 lab=selm}
C {lab_pin.sym} 900 3200 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3200 0 0 {name=M22 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3170 0 1 {name=l163 lab=vdda}
C {lab_pin.sym} 1120 3230 0 1 {name=l164 lab=mmb}
C {lab_pin.sym} 1080 3200 0 0 {name=l165 lab=selm}
C {lab_pin.sym} 1120 3200 0 1 {name=l166 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 3200 0 0 {name=M23 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 3170 0 1 {name=l167 lab=mm}
C {lab_pin.sym} 1340 3230 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1300 3200 0 0 {name=l169 lab=mmb}
C {lab_pin.sym} 1340 3200 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 3200 0 0 {name=M24 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 3170 0 1 {name=l171 lab=vdda}
C {lab_pin.sym} 1560 3230 0 1 {name=l172 lab=mm}
C {lab_pin.sym} 1520 3200 0 0 {name=l173 lab=mmb}
C {lab_pin.sym} 1560 3200 0 1 {name=l174 lab=vdda}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 40 0 0 {name=p3 lab=phs}
C {ipin.sym} -500 60 0 0 {name=p4 lab=pha}
C {ipin.sym} -500 80 0 0 {name=p5 lab=rst}
C {ipin.sym} -500 700 0 0 {name=p36 lab=hold}
C {ipin.sym} -500 100 0 0 {name=p6 lab=hi}
C {ipin.sym} -500 120 0 0 {name=p7 lab=lo}
C {ipin.sym} -500 140 0 0 {name=p8 lab=seln}
C {ipin.sym} -500 160 0 0 {name=p9 lab=selp}
C {ipin.sym} -500 180 0 0 {name=p10 lab=selz}
C {ipin.sym} -500 200 0 0 {name=p11 lab=selm}
C {opin.sym} -500 220 0 0 {name=p12 lab=ts}
C {opin.sym} -500 240 0 0 {name=p13 lab=tsb}
C {opin.sym} -500 260 0 0 {name=p14 lab=bs}
C {opin.sym} -500 280 0 0 {name=p15 lab=bsb}
C {opin.sym} -500 300 0 0 {name=p16 lab=fa}
C {opin.sym} -500 320 0 0 {name=p17 lab=fab}
C {opin.sym} -500 340 0 0 {name=p18 lab=dp}
C {opin.sym} -500 360 0 0 {name=p19 lab=dpb}
C {opin.sym} -500 380 0 0 {name=p20 lab=dz}
C {opin.sym} -500 400 0 0 {name=p21 lab=dzb}
C {opin.sym} -500 420 0 0 {name=p22 lab=dm}
C {opin.sym} -500 440 0 0 {name=p23 lab=dmb}
C {opin.sym} -500 460 0 0 {name=p24 lab=mn}
C {opin.sym} -500 480 0 0 {name=p25 lab=mnb}
C {opin.sym} -500 500 0 0 {name=p26 lab=mp}
C {opin.sym} -500 520 0 0 {name=p27 lab=mpb}
C {opin.sym} -500 540 0 0 {name=p28 lab=mz}
C {opin.sym} -500 560 0 0 {name=p29 lab=mzb}
C {opin.sym} -500 580 0 0 {name=p30 lab=mm}
C {opin.sym} -500 600 0 0 {name=p31 lab=mmb}
C {opin.sym} -500 620 0 0 {name=p32 lab=ro}
C {opin.sym} -500 640 0 0 {name=p33 lab=rob}
C {opin.sym} -500 660 0 0 {name=p34 lab=clk}
C {opin.sym} -500 680 0 0 {name=p35 lab=raw}
