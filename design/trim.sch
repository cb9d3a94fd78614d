v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by design/gen/core_cells.py, edit that script} -400 -200 0 0 0.3 0.3 {}
T {binary pmos gate capacitance on ip and in, switched by its source and drain} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=ip}
C {iopin.sym} -600 40 0 0 {name=p2 lab=in}
C {iopin.sym} -600 80 0 0 {name=p3 lab=trim5}
C {iopin.sym} -600 120 0 0 {name=p4 lab=trim4}
C {iopin.sym} -600 160 0 0 {name=p5 lab=trim3}
C {iopin.sym} -600 200 0 0 {name=p6 lab=trim2}
C {iopin.sym} -600 240 0 0 {name=p7 lab=trim1}
C {iopin.sym} -600 280 0 0 {name=p8 lab=trim0}
C {iopin.sym} -600 320 0 0 {name=p9 lab=cal}
C {iopin.sym} -600 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=trimb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trim0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {complement} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=trimb0}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=trim0}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNDP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=tp0}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=trimb0}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPDP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=tp0}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=trimb0}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNDN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=tn0}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=trim0}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPDN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l21 lab=tn0}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=trim0}
C {lab_pin.sym} 2520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MCP0 l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l25 lab=tp0}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=ip}
C {lab_pin.sym} 3020 -30 0 0 {name=l27 lab=tp0}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MCN0 l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l29 lab=tn0}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=in}
C {lab_pin.sym} 3520 -30 0 0 {name=l31 lab=tn0}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=trimb1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l37 lab=trimb1}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=trim1}
C {lab_pin.sym} 520 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=tp1}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=trimb1}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l45 lab=tp1}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=trimb1}
C {lab_pin.sym} 1520 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l49 lab=tn1}
C {lab_pin.sym} 1980 400 0 0 {name=l50 lab=trim1}
C {lab_pin.sym} 2020 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MPDN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l53 lab=tn1}
C {lab_pin.sym} 2480 400 0 0 {name=l54 lab=trim1}
C {lab_pin.sym} 2520 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MCP1 l=0.15u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=l57 lab=tp1}
C {lab_pin.sym} 2980 400 0 0 {name=l58 lab=ip}
C {lab_pin.sym} 3020 370 0 0 {name=l59 lab=tp1}
C {lab_pin.sym} 3020 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 400 0 0 {name=MCN1 l=0.15u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 430 0 0 {name=l61 lab=tn1}
C {lab_pin.sym} 3480 400 0 0 {name=l62 lab=in}
C {lab_pin.sym} 3520 370 0 0 {name=l63 lab=tn1}
C {lab_pin.sym} 3520 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=trimb2}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=trim2}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 0 {name=l69 lab=trimb2}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=trim2}
C {lab_pin.sym} 520 770 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNDP2 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l73 lab=tp2}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=trimb2}
C {lab_pin.sym} 1020 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPDP2 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l77 lab=tp2}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=trimb2}
C {lab_pin.sym} 1520 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNDN2 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l81 lab=tn2}
C {lab_pin.sym} 1980 800 0 0 {name=l82 lab=trim2}
C {lab_pin.sym} 2020 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MPDN2 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l85 lab=tn2}
C {lab_pin.sym} 2480 800 0 0 {name=l86 lab=trim2}
C {lab_pin.sym} 2520 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2520 800 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MCP2 l=0.15u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l89 lab=tp2}
C {lab_pin.sym} 2980 800 0 0 {name=l90 lab=ip}
C {lab_pin.sym} 3020 770 0 0 {name=l91 lab=tp2}
C {lab_pin.sym} 3020 800 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 800 0 0 {name=MCN2 l=0.15u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 830 0 0 {name=l93 lab=tn2}
C {lab_pin.sym} 3480 800 0 0 {name=l94 lab=in}
C {lab_pin.sym} 3520 770 0 0 {name=l95 lab=tn2}
C {lab_pin.sym} 3520 800 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=trimb3}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=trim3}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l101 lab=trimb3}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=trim3}
C {lab_pin.sym} 520 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNDP3 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l105 lab=tp3}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=trimb3}
C {lab_pin.sym} 1020 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPDP3 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l109 lab=tp3}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=trimb3}
C {lab_pin.sym} 1520 1170 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNDN3 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l113 lab=tn3}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 lab=trim3}
C {lab_pin.sym} 2020 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MPDN3 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 0 {name=l117 lab=tn3}
C {lab_pin.sym} 2480 1200 0 0 {name=l118 lab=trim3}
C {lab_pin.sym} 2520 1170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2520 1200 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MCP3 l=0.15u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1230 0 0 {name=l121 lab=tp3}
C {lab_pin.sym} 2980 1200 0 0 {name=l122 lab=ip}
C {lab_pin.sym} 3020 1170 0 0 {name=l123 lab=tp3}
C {lab_pin.sym} 3020 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1200 0 0 {name=MCN3 l=0.15u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1230 0 0 {name=l125 lab=tn3}
C {lab_pin.sym} 3480 1200 0 0 {name=l126 lab=in}
C {lab_pin.sym} 3520 1170 0 0 {name=l127 lab=tn3}
C {lab_pin.sym} 3520 1200 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l129 lab=trimb4}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=trim4}
C {lab_pin.sym} 20 1630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=MPB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1630 0 0 {name=l133 lab=trimb4}
C {lab_pin.sym} 480 1600 0 0 {name=l134 lab=trim4}
C {lab_pin.sym} 520 1570 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 520 1600 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MNDP4 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l137 lab=tp4}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=trimb4}
C {lab_pin.sym} 1020 1630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MPDP4 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 0 {name=l141 lab=tp4}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=trimb4}
C {lab_pin.sym} 1520 1570 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1520 1600 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MNDN4 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l145 lab=tn4}
C {lab_pin.sym} 1980 1600 0 0 {name=l146 lab=trim4}
C {lab_pin.sym} 2020 1630 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1600 0 0 {name=MPDN4 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1630 0 0 {name=l149 lab=tn4}
C {lab_pin.sym} 2480 1600 0 0 {name=l150 lab=trim4}
C {lab_pin.sym} 2520 1570 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2520 1600 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1600 0 0 {name=MCP4 l=0.15u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1630 0 0 {name=l153 lab=tp4}
C {lab_pin.sym} 2980 1600 0 0 {name=l154 lab=ip}
C {lab_pin.sym} 3020 1570 0 0 {name=l155 lab=tp4}
C {lab_pin.sym} 3020 1600 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1600 0 0 {name=MCN4 l=0.15u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1630 0 0 {name=l157 lab=tn4}
C {lab_pin.sym} 3480 1600 0 0 {name=l158 lab=in}
C {lab_pin.sym} 3520 1570 0 0 {name=l159 lab=tn4}
C {lab_pin.sym} 3520 1600 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l161 lab=trimb5}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=trim5}
C {lab_pin.sym} 20 2030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MPB5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2030 0 0 {name=l165 lab=trimb5}
C {lab_pin.sym} 480 2000 0 0 {name=l166 lab=trim5}
C {lab_pin.sym} 520 1970 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 520 2000 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MNDP5 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l169 lab=tp5}
C {lab_pin.sym} 980 2000 0 0 {name=l170 lab=trimb5}
C {lab_pin.sym} 1020 2030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=l172 lab=vss}
T {drivers scale with the units, equal rc on both sides} 1040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=MPDP5 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 0 {name=l173 lab=tp5}
C {lab_pin.sym} 1480 2000 0 0 {name=l174 lab=trimb5}
C {lab_pin.sym} 1520 1970 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1520 2000 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MNDN5 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l177 lab=tn5}
C {lab_pin.sym} 1980 2000 0 0 {name=l178 lab=trim5}
C {lab_pin.sym} 2020 2030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2020 2000 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2000 0 0 {name=MPDN5 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2030 0 0 {name=l181 lab=tn5}
C {lab_pin.sym} 2480 2000 0 0 {name=l182 lab=trim5}
C {lab_pin.sym} 2520 1970 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2520 2000 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2000 0 0 {name=MCP5 l=0.15u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2030 0 0 {name=l185 lab=tp5}
C {lab_pin.sym} 2980 2000 0 0 {name=l186 lab=ip}
C {lab_pin.sym} 3020 1970 0 0 {name=l187 lab=tp5}
C {lab_pin.sym} 3020 2000 0 0 {name=l188 lab=vdd}
T {32 units: inverted when the bit is high} 3040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2000 0 0 {name=MCN5 l=0.15u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2030 0 0 {name=l189 lab=tn5}
C {lab_pin.sym} 3480 2000 0 0 {name=l190 lab=in}
C {lab_pin.sym} 3520 1970 0 0 {name=l191 lab=tn5}
C {lab_pin.sym} 3520 2000 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNBC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l193 lab=calb}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=cal}
C {lab_pin.sym} 20 2430 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=MPBC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2430 0 0 {name=l197 lab=calb}
C {lab_pin.sym} 480 2400 0 0 {name=l198 lab=cal}
C {lab_pin.sym} 520 2370 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 520 2400 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=MNDNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l201 lab=tnf}
C {lab_pin.sym} 980 2400 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1020 2430 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MPDNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 0 {name=l205 lab=tnf}
C {lab_pin.sym} 1480 2400 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1520 2370 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1520 2400 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MNDPF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l209 lab=tpf}
C {lab_pin.sym} 1980 2400 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 2020 2430 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2400 0 0 {name=MPDPF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2430 0 0 {name=l213 lab=tpf}
C {lab_pin.sym} 2480 2400 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 2520 2370 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2520 2400 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2400 0 0 {name=MNDNC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 0 {name=l217 lab=tnc}
C {lab_pin.sym} 2980 2400 0 0 {name=l218 lab=calb}
C {lab_pin.sym} 3020 2430 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 3020 2400 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2400 0 0 {name=MPDNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2430 0 0 {name=l221 lab=tnc}
C {lab_pin.sym} 3480 2400 0 0 {name=l222 lab=calb}
C {lab_pin.sym} 3520 2370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 3520 2400 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNDPC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l225 lab=tpc}
C {lab_pin.sym} -20 2800 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 20 2830 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2800 0 0 {name=MPDPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2830 0 0 {name=l229 lab=tpc}
C {lab_pin.sym} 480 2800 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 520 2770 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 520 2800 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2800 0 0 {name=MCNF l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2830 0 0 {name=l233 lab=tnf}
C {lab_pin.sym} 980 2800 0 0 {name=l234 lab=in}
C {lab_pin.sym} 1020 2770 0 0 {name=l235 lab=tnf}
C {lab_pin.sym} 1020 2800 0 0 {name=l236 lab=vdd}
T {fixed unit balances code 32} 1040 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2800 0 0 {name=MCPF l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 0 {name=l237 lab=tpf}
C {lab_pin.sym} 1480 2800 0 0 {name=l238 lab=ip}
C {lab_pin.sym} 1520 2770 0 0 {name=l239 lab=tpf}
C {lab_pin.sym} 1520 2800 0 0 {name=l240 lab=vdd}
T {dummy, never inverted} 1540 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=MCNC l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2830 0 0 {name=l241 lab=tnc}
C {lab_pin.sym} 1980 2800 0 0 {name=l242 lab=in}
C {lab_pin.sym} 2020 2770 0 0 {name=l243 lab=tnc}
C {lab_pin.sym} 2020 2800 0 0 {name=l244 lab=vdd}
T {half a trim step while cal, measured} 2040 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2800 0 0 {name=MCPC l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2830 0 0 {name=l245 lab=tpc}
C {lab_pin.sym} 2480 2800 0 0 {name=l246 lab=ip}
C {lab_pin.sym} 2520 2770 0 0 {name=l247 lab=tpc}
C {lab_pin.sym} 2520 2800 0 0 {name=l248 lab=vdd}
T {dummy of the cal unit} 2540 2850 0 0 0.2 0.2 {}
