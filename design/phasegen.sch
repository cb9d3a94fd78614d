v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by design/gen/core_cells.py, edit that script} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=clk}
C {iopin.sym} -600 40 0 0 {name=p2 lab=comp_en}
C {iopin.sym} -600 80 0 0 {name=p3 lab=tg}
C {iopin.sym} -600 120 0 0 {name=p4 lab=amp}
C {iopin.sym} -600 160 0 0 {name=p5 lab=ampb}
C {iopin.sym} -600 200 0 0 {name=p6 lab=lat}
C {iopin.sym} -600 240 0 0 {name=p7 lab=clrb}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {clock input} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPCK l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=comp_en}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=comp_en}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNGa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=g}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {amplify window} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MNGb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=g}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPGa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l25 lab=xg}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 3020 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPGb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l29 lab=g}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 3520 -30 0 0 {name=l31 lab=xg}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNAB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=ampb}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=g}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {reset drive} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPAB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l37 lab=ampb}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=g}
C {lab_pin.sym} 520 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=amp}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=ampb}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=vss}
T {after ampb, so no overlap} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l45 lab=amp}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=ampb}
C {lab_pin.sym} 1520 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPDL l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l49 lab=vd}
C {lab_pin.sym} 1980 400 0 0 {name=l50 lab=tg}
C {lab_pin.sym} 2020 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2020 400 0 0 {name=l52 lab=vdd}
T {mirror of tail, window tracks c/i} 2040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNDL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l53 lab=vd}
C {lab_pin.sym} 2480 400 0 0 {name=l54 lab=ampb}
C {lab_pin.sym} 2520 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2520 400 0 0 {name=l56 lab=vss}
T {delay reset} 2540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MCDL l=0.15u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l58 lab=vd}
C {lab_pin.sym} 3020 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 3020 400 0 0 {name=l60 lab=vdd}
T {same gate cap as trim} 3040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 0 {name=l61 lab=gdb}
C {lab_pin.sym} 3480 400 0 0 {name=l62 lab=vd}
C {lab_pin.sym} 3520 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3520 400 0 0 {name=l64 lab=vss}
T {window threshold} 3540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l65 lab=gdb}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=vd}
C {lab_pin.sym} 20 770 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l69 lab=gd}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=gdb}
C {lab_pin.sym} 520 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l73 lab=gd}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=gdb}
C {lab_pin.sym} 1020 770 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNLa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l77 lab=lat}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=ampb}
C {lab_pin.sym} 1520 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=vss}
T {latch release} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNLb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l81 lab=lat}
C {lab_pin.sym} 1980 800 0 0 {name=l82 lab=gdb}
C {lab_pin.sym} 2020 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MPLa l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l85 lab=xl}
C {lab_pin.sym} 2480 800 0 0 {name=l86 lab=ampb}
C {lab_pin.sym} 2520 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2520 800 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MPLb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l89 lab=lat}
C {lab_pin.sym} 2980 800 0 0 {name=l90 lab=gdb}
C {lab_pin.sym} 3020 770 0 0 {name=l91 lab=xl}
C {lab_pin.sym} 3020 800 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=MNC1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 770 0 0 {name=l93 lab=xclr}
C {lab_pin.sym} 3480 800 0 0 {name=l94 lab=g}
C {lab_pin.sym} 3520 830 0 0 {name=l95 lab=xc1}
C {lab_pin.sym} 3520 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNC1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=xc1}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=gdb}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPC1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l101 lab=xclr}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=g}
C {lab_pin.sym} 520 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPC1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l105 lab=xclr}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=gdb}
C {lab_pin.sym} 1020 1170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNC2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l109 lab=clr}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=comp_en}
C {lab_pin.sym} 1520 1230 0 0 {name=l111 lab=xc2}
C {lab_pin.sym} 1520 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNC2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l113 lab=xc2}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 lab=xclr}
C {lab_pin.sym} 2020 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MPC2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 0 {name=l117 lab=clr}
C {lab_pin.sym} 2480 1200 0 0 {name=l118 lab=comp_en}
C {lab_pin.sym} 2520 1170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2520 1200 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MPC2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1230 0 0 {name=l121 lab=clr}
C {lab_pin.sym} 2980 1200 0 0 {name=l122 lab=xclr}
C {lab_pin.sym} 3020 1170 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 3020 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1200 0 0 {name=MNC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 0 {name=l125 lab=clrb}
C {lab_pin.sym} 3480 1200 0 0 {name=l126 lab=clr}
C {lab_pin.sym} 3520 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 3520 1200 0 0 {name=l128 lab=vss}
T {clear from falling edge to release} 3540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l129 lab=clrb}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=clr}
C {lab_pin.sym} 20 1570 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l132 lab=vdd}
C {capa.sym} 500 1600 0 0 {name=Cw_amp m=1 value=2f}
C {lab_pin.sym} 500 1570 0 0 {name=l133 lab=amp}
C {lab_pin.sym} 500 1630 0 0 {name=l134 lab=vss}
T {wire estimate} 540 1650 0 0 0.2 0.2 {}
C {capa.sym} 1000 1600 0 0 {name=Cw_ampb m=1 value=3f}
C {lab_pin.sym} 1000 1570 0 0 {name=l135 lab=ampb}
C {lab_pin.sym} 1000 1630 0 0 {name=l136 lab=vss}
T {wire estimate} 1040 1650 0 0 0.2 0.2 {}
C {capa.sym} 1500 1600 0 0 {name=Cw_lat m=1 value=3f}
C {lab_pin.sym} 1500 1570 0 0 {name=l137 lab=lat}
C {lab_pin.sym} 1500 1630 0 0 {name=l138 lab=vss}
T {wire estimate} 1540 1650 0 0 0.2 0.2 {}
C {capa.sym} 2000 1600 0 0 {name=Cw_clrb m=1 value=3f}
C {lab_pin.sym} 2000 1570 0 0 {name=l139 lab=clrb}
C {lab_pin.sym} 2000 1630 0 0 {name=l140 lab=vss}
T {wire estimate} 2040 1650 0 0 0.2 0.2 {}
C {capa.sym} 2500 1600 0 0 {name=Cw_vd m=1 value=1f}
C {lab_pin.sym} 2500 1570 0 0 {name=l141 lab=vd}
C {lab_pin.sym} 2500 1630 0 0 {name=l142 lab=vss}
T {wire estimate} 2540 1650 0 0 0.2 0.2 {}
