v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clocks: the registers take the falling phase edges, the guard the rising ones. ph1b and ph2b each clock three or four flip-flops, so their inverters have twice the minimum width} -40 -90 0 0 0.25 0.25 {}
C {hv_inv.sym} 120 20 0 0 {name=x1 wn=1.2u wp=2.4u}
C {lab_pin.sym} 120 -40 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 120 80 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 40 20 0 0 {name=l3 lab=ph2}
C {lab_pin.sym} 200 20 0 1 {name=l4 lab=ph2b}
C {hv_inv.sym} 580 20 0 0 {name=x2 wn=1.2u wp=2.4u}
C {lab_pin.sym} 580 -40 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} 580 80 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 500 20 0 0 {name=l7 lab=ph1}
C {lab_pin.sym} 660 20 0 1 {name=l8 lab=ph1b}
C {hv_nand2.sym} 1040 20 0 0 {name=x3}
C {lab_pin.sym} 1040 -40 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 1040 80 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 960 20 0 0 {name=l11 lab=ph1b}
C {lab_pin.sym} 960 40 0 0 {name=l12 lab=ph2b}
C {lab_pin.sym} 1120 20 0 1 {name=l13 lab=guard_clk}
T {range guard: two equal outer decisions in a row} -40 230 0 0 0.25 0.25 {}
C {hv_nand2.sym} 120 340 0 0 {name=x4}
C {lab_pin.sym} 120 280 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 120 400 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 40 340 0 0 {name=l16 lab=ahi}
C {lab_pin.sym} 40 360 0 0 {name=l17 lab=bhi}
C {lab_pin.sym} 200 340 0 1 {name=l18 lab=high_pair}
C {hv_nand2.sym} 580 340 0 0 {name=x5}
C {lab_pin.sym} 580 280 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 580 400 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 500 340 0 0 {name=l21 lab=alo}
C {lab_pin.sym} 500 360 0 0 {name=l22 lab=blo}
C {lab_pin.sym} 660 340 0 1 {name=l23 lab=low_pair}
C {hv_nand2.sym} 1040 340 0 0 {name=x6}
C {lab_pin.sym} 1040 280 0 0 {name=l24 lab=vdda}
C {lab_pin.sym} 1040 400 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 960 340 0 0 {name=l26 lab=high_pair}
C {lab_pin.sym} 960 360 0 0 {name=l27 lab=low_pair}
C {lab_pin.sym} 1120 340 0 1 {name=l28 lab=hit}
C {hv_dffr.sym} 1500 360 0 0 {name=x7}
C {lab_pin.sym} 1500 280 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 1500 440 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1420 340 0 0 {name=l31 lab=armed}
C {lab_pin.sym} 1420 360 0 0 {name=l32 lab=guard_clk}
C {lab_pin.sym} 1420 380 0 0 {name=l33 lab=rst}
C {lab_pin.sym} 1580 340 0 1 {name=l34 lab=guard}
T {armed once q1 is set, when both stages have latched since the release, so that the guard never judges a comparator output left at its precharge level} -40 430 0 0 0.25 0.25 {}
C {hv_nand2.sym} 120 520 0 0 {name=x31}
C {lab_pin.sym} 120 460 0 0 {name=l148 lab=vdda}
C {lab_pin.sym} 120 580 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 40 520 0 0 {name=l150 lab=hit}
C {lab_pin.sym} 40 540 0 0 {name=l151 lab=q1}
C {lab_pin.sym} 200 520 0 1 {name=l152 lab=armed_b}
C {hv_inv.sym} 580 520 0 0 {name=x32}
C {lab_pin.sym} 580 460 0 0 {name=l153 lab=vdda}
C {lab_pin.sym} 580 580 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 500 520 0 0 {name=l155 lab=armed_b}
C {lab_pin.sym} 660 520 0 1 {name=l156 lab=armed}
T {internal reset: rst or the guard, inverter at twice the minimum width for seven flip-flops} -40 590 0 0 0.25 0.25 {}
C {hv_nor2.sym} 120 700 0 0 {name=x8}
C {lab_pin.sym} 120 640 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 120 760 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 40 700 0 0 {name=l37 lab=rst}
C {lab_pin.sym} 40 720 0 0 {name=l38 lab=guard}
C {lab_pin.sym} 200 700 0 1 {name=l39 lab=resetb}
C {hv_inv.sym} 580 700 0 0 {name=x9 wn=1.2u wp=2.4u}
C {lab_pin.sym} 580 640 0 0 {name=l40 lab=vdda}
C {lab_pin.sym} 580 760 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 500 700 0 0 {name=l42 lab=resetb}
C {lab_pin.sym} 660 700 0 1 {name=l43 lab=reset}
T {start register, shifts on the falling edge of ph2} -40 910 0 0 0.25 0.25 {}
C {hv_dffr.sym} 120 1040 0 0 {name=x10}
C {lab_pin.sym} 120 960 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} 120 1120 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 40 1020 0 0 {name=l46 lab=vdda}
C {lab_pin.sym} 40 1040 0 0 {name=l47 lab=ph2b}
C {lab_pin.sym} 40 1060 0 0 {name=l48 lab=reset}
C {lab_pin.sym} 200 1020 0 1 {name=l49 lab=q0}
C {hv_dffr.sym} 580 1040 0 0 {name=x11}
C {lab_pin.sym} 580 960 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 580 1120 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 500 1020 0 0 {name=l52 lab=q0}
C {lab_pin.sym} 500 1040 0 0 {name=l53 lab=ph2b}
C {lab_pin.sym} 500 1060 0 0 {name=l54 lab=reset}
C {lab_pin.sym} 660 1020 0 1 {name=l55 lab=q1}
C {hv_dffr.sym} 1040 1040 0 0 {name=x12}
C {lab_pin.sym} 1040 960 0 0 {name=l56 lab=vdda}
C {lab_pin.sym} 1040 1120 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 960 1020 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 960 1040 0 0 {name=l59 lab=ph2b}
C {lab_pin.sym} 960 1060 0 0 {name=l60 lab=reset}
C {lab_pin.sym} 1120 1020 0 1 {name=l61 lab=q2}
C {hv_dffr.sym} 1500 1040 0 0 {name=x13}
C {lab_pin.sym} 1500 960 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 1500 1120 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 1020 0 0 {name=l64 lab=q2}
C {lab_pin.sym} 1420 1040 0 0 {name=l65 lab=ph2b}
C {lab_pin.sym} 1420 1060 0 0 {name=l66 lab=reset}
C {lab_pin.sym} 1580 1020 0 1 {name=l67 lab=q3}
T {copy for stage B on the falling edge of ph1} -40 1270 0 0 0.25 0.25 {}
C {hv_dffr.sym} 120 1400 0 0 {name=x14}
C {lab_pin.sym} 120 1320 0 0 {name=l68 lab=vdda}
C {lab_pin.sym} 120 1480 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 40 1380 0 0 {name=l70 lab=q1}
C {lab_pin.sym} 40 1400 0 0 {name=l71 lab=ph1b}
C {lab_pin.sym} 40 1420 0 0 {name=l72 lab=reset}
C {lab_pin.sym} 200 1380 0 1 {name=l73 lab=qb1}
C {hv_dffr.sym} 580 1400 0 0 {name=x15}
C {lab_pin.sym} 580 1320 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 580 1480 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 500 1380 0 0 {name=l76 lab=q2}
C {lab_pin.sym} 500 1400 0 0 {name=l77 lab=ph1b}
C {lab_pin.sym} 500 1420 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 660 1380 0 1 {name=l79 lab=qb2}
C {hv_dffr.sym} 1040 1400 0 0 {name=x16}
C {lab_pin.sym} 1040 1320 0 0 {name=l80 lab=vdda}
C {lab_pin.sym} 1040 1480 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 960 1380 0 0 {name=l82 lab=q3}
C {lab_pin.sym} 960 1400 0 0 {name=l83 lab=ph1b}
C {lab_pin.sym} 960 1420 0 0 {name=l84 lab=reset}
C {lab_pin.sym} 1120 1380 0 1 {name=l85 lab=run}
T {stage A selects. Each select that turns off does so one gate earlier than the one that turns on. rst_s drives both stages, so its inverter has twice the minimum width} -40 1630 0 0 0.25 0.25 {}
C {hv_inv.sym} 120 1740 0 0 {name=x17 wn=1.2u wp=2.4u}
C {lab_pin.sym} 120 1680 0 0 {name=l86 lab=vdda}
C {lab_pin.sym} 120 1800 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 40 1740 0 0 {name=l88 lab=q0}
C {lab_pin.sym} 200 1740 0 1 {name=l89 lab=rst_s}
C {hv_nor2.sym} 580 1740 0 0 {name=x18}
C {lab_pin.sym} 580 1680 0 0 {name=l90 lab=vdda}
C {lab_pin.sym} 580 1800 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 500 1740 0 0 {name=l92 lab=rst_s}
C {lab_pin.sym} 500 1760 0 0 {name=l93 lab=q1}
C {lab_pin.sym} 660 1740 0 1 {name=l94 lab=sela_p}
C {hv_inv.sym} 1040 1740 0 0 {name=x19}
C {lab_pin.sym} 1040 1680 0 0 {name=l95 lab=vdda}
C {lab_pin.sym} 1040 1800 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 960 1740 0 0 {name=l97 lab=q1}
C {lab_pin.sym} 1120 1740 0 1 {name=l98 lab=q1b}
C {hv_nor2.sym} 1500 1740 0 0 {name=x20}
C {lab_pin.sym} 1500 1680 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 1500 1800 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1420 1740 0 0 {name=l101 lab=q1b}
C {lab_pin.sym} 1420 1760 0 0 {name=l102 lab=q2}
C {lab_pin.sym} 1580 1740 0 1 {name=l103 lab=sela_m}
C {hv_inv.sym} 1960 1740 0 0 {name=x21}
C {lab_pin.sym} 1960 1680 0 0 {name=l104 lab=vdda}
C {lab_pin.sym} 1960 1800 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1880 1740 0 0 {name=l106 lab=q2}
C {lab_pin.sym} 2040 1740 0 1 {name=l107 lab=q2b}
C {hv_oai21.sym} 2420 1760 0 0 {name=x22}
C {lab_pin.sym} 2420 1680 0 0 {name=l108 lab=vdda}
C {lab_pin.sym} 2420 1840 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2340 1740 0 0 {name=l110 lab=q2b}
C {lab_pin.sym} 2340 1760 0 0 {name=l111 lab=q3}
C {lab_pin.sym} 2340 1780 0 0 {name=l112 lab=q0}
C {lab_pin.sym} 2500 1740 0 1 {name=l113 lab=sela_z}
C {hv_inv.sym} 2880 1740 0 0 {name=x23}
C {lab_pin.sym} 2880 1680 0 0 {name=l114 lab=vdda}
C {lab_pin.sym} 2880 1800 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2800 1740 0 0 {name=l116 lab=q3}
C {lab_pin.sym} 2960 1740 0 1 {name=l117 lab=q3b}
C {hv_inv.sym} 3340 1740 0 0 {name=x24}
C {lab_pin.sym} 3340 1680 0 0 {name=l118 lab=vdda}
C {lab_pin.sym} 3340 1800 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3260 1740 0 0 {name=l120 lab=q3b}
C {lab_pin.sym} 3420 1740 0 1 {name=l121 lab=sela_n}
T {stage B selects} -40 1990 0 0 0.25 0.25 {}
C {hv_inv.sym} 120 2100 0 0 {name=x25}
C {lab_pin.sym} 120 2040 0 0 {name=l122 lab=vdda}
C {lab_pin.sym} 120 2160 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 40 2100 0 0 {name=l124 lab=qb1}
C {lab_pin.sym} 200 2100 0 1 {name=l125 lab=selb_z}
C {hv_nor2.sym} 580 2100 0 0 {name=x26}
C {lab_pin.sym} 580 2040 0 0 {name=l126 lab=vdda}
C {lab_pin.sym} 580 2160 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 500 2100 0 0 {name=l128 lab=selb_z}
C {lab_pin.sym} 500 2120 0 0 {name=l129 lab=qb2}
C {lab_pin.sym} 660 2100 0 1 {name=l130 lab=selb_p}
C {hv_inv.sym} 1040 2100 0 0 {name=x27}
C {lab_pin.sym} 1040 2040 0 0 {name=l131 lab=vdda}
C {lab_pin.sym} 1040 2160 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 960 2100 0 0 {name=l133 lab=qb2}
C {lab_pin.sym} 1120 2100 0 1 {name=l134 lab=qb2b}
C {hv_nor2.sym} 1500 2100 0 0 {name=x28}
C {lab_pin.sym} 1500 2040 0 0 {name=l135 lab=vdda}
C {lab_pin.sym} 1500 2160 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1420 2100 0 0 {name=l137 lab=qb2b}
C {lab_pin.sym} 1420 2120 0 0 {name=l138 lab=run}
C {lab_pin.sym} 1580 2100 0 1 {name=l139 lab=selb_m}
C {hv_inv.sym} 1960 2100 0 0 {name=x29}
C {lab_pin.sym} 1960 2040 0 0 {name=l140 lab=vdda}
C {lab_pin.sym} 1960 2160 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1880 2100 0 0 {name=l142 lab=run}
C {lab_pin.sym} 2040 2100 0 1 {name=l143 lab=runb}
C {hv_inv.sym} 2420 2100 0 0 {name=x30}
C {lab_pin.sym} 2420 2040 0 0 {name=l144 lab=vdda}
C {lab_pin.sym} 2420 2160 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2340 2100 0 0 {name=l146 lab=runb}
C {lab_pin.sym} 2500 2100 0 1 {name=l147 lab=selb_n}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 40 0 0 {name=p3 lab=ph1}
C {ipin.sym} -500 60 0 0 {name=p4 lab=ph2}
C {ipin.sym} -500 80 0 0 {name=p5 lab=rst}
C {ipin.sym} -500 100 0 0 {name=p6 lab=ahi}
C {ipin.sym} -500 120 0 0 {name=p7 lab=alo}
C {ipin.sym} -500 140 0 0 {name=p8 lab=bhi}
C {ipin.sym} -500 160 0 0 {name=p9 lab=blo}
C {opin.sym} -500 180 0 0 {name=p10 lab=rst_s}
C {opin.sym} -500 200 0 0 {name=p11 lab=sela_n}
C {opin.sym} -500 220 0 0 {name=p12 lab=sela_p}
C {opin.sym} -500 240 0 0 {name=p13 lab=sela_z}
C {opin.sym} -500 260 0 0 {name=p14 lab=sela_m}
C {opin.sym} -500 280 0 0 {name=p15 lab=selb_n}
C {opin.sym} -500 300 0 0 {name=p16 lab=selb_p}
C {opin.sym} -500 320 0 0 {name=p17 lab=selb_z}
C {opin.sym} -500 340 0 0 {name=p18 lab=selb_m}
C {opin.sym} -500 360 0 0 {name=p19 lab=run}
