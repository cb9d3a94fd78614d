v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by design/gen/sampler.py, edit that script} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vinp}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vinn}
C {iopin.sym} -600 80 0 0 {name=p3 lab=topp}
C {iopin.sym} -600 120 0 0 {name=p4 lab=topn}
C {iopin.sym} -600 160 0 0 {name=p5 lab=sample}
C {iopin.sym} -600 200 0 0 {name=p6 lab=cal}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=hold}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sample}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {drives both pmos and nmos dummy gates} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=hold}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=sample}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
T {about 100 ps into 0.1 pf} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=track}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {drives the lighter track line} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=track}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vdd}
T {twice the n width} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=short_off}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {short gates only} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l21 lab=short_off}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=cal}
C {lab_pin.sym} 2520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vdd}
T {short gates only} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l25 lab=short_on}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=short_off}
C {lab_pin.sym} 3020 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=vss}
T {short gates only} 3040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l29 lab=short_on}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=short_off}
C {lab_pin.sym} 3520 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=vdd}
T {short gates only} 3540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=topp}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=gate_p}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vinp}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {narrow, off leakage at ff_hot sets the width} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l37 lab=topp}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 520 370 0 0 {name=l39 lab=vinp}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=well_p}
T {small, flattens the on-resistance sum, own well} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=topp}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=topp}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=vss}
T {half-size dummy} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l45 lab=topp}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=track}
C {lab_pin.sym} 1520 370 0 0 {name=l47 lab=topp}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=well_p}
T {half-size dummy} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l49 lab=well_p}
C {lab_pin.sym} 1980 400 0 0 {name=l50 lab=gate_p}
C {lab_pin.sym} 2020 430 0 0 {name=l51 lab=vinp}
C {lab_pin.sym} 2020 400 0 0 {name=l52 lab=vss}
T {well tie, boosted gate covers mid-range} 2040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l53 lab=vinp}
C {lab_pin.sym} 2480 400 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 2520 370 0 0 {name=l55 lab=well_p}
C {lab_pin.sym} 2520 400 0 0 {name=l56 lab=well_p}
T {well tie near the top of the range} 2540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l58 lab=track}
C {lab_pin.sym} 3020 370 0 0 {name=l59 lab=well_p}
C {lab_pin.sym} 3020 400 0 0 {name=l60 lab=vdd}
T {well to vdd in hold, own well, stiff against input steps} 3040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l61 lab=boost_p}
C {lab_pin.sym} 0 830 0 0 {name=l62 lab=base_p}
T {large against the gate load, 16 um square} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l63 lab=base_p}
C {lab_pin.sym} 480 800 0 0 {name=l64 lab=hold}
C {lab_pin.sym} 520 830 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l66 lab=vss}
T {bottom plate to ground in hold} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l68 lab=gate_p}
C {lab_pin.sym} 1020 770 0 0 {name=l69 lab=boost_p}
C {lab_pin.sym} 1020 800 0 0 {name=l70 lab=boost_p}
T {recharges top plate, well on boost} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l71 lab=boost_p}
C {lab_pin.sym} 1480 800 0 0 {name=l72 lab=link_p}
C {lab_pin.sym} 1520 770 0 0 {name=l73 lab=gate_p}
C {lab_pin.sym} 1520 800 0 0 {name=l74 lab=boost_p}
T {lifts the gate, well on boost} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l75 lab=base_p}
C {lab_pin.sym} 1980 800 0 0 {name=l76 lab=gate_p}
C {lab_pin.sym} 2020 830 0 0 {name=l77 lab=vinp}
C {lab_pin.sym} 2020 800 0 0 {name=l78 lab=vss}
T {stacks the capacitor on the input} 2040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l79 lab=link_p}
C {lab_pin.sym} 2480 800 0 0 {name=l80 lab=track}
C {lab_pin.sym} 2520 830 0 0 {name=l81 lab=base_p}
C {lab_pin.sym} 2520 800 0 0 {name=l82 lab=vss}
T {starts the lift from a low base} 2540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l83 lab=link_p}
C {lab_pin.sym} 2980 800 0 0 {name=l84 lab=gate_p}
C {lab_pin.sym} 3020 830 0 0 {name=l85 lab=base_p}
C {lab_pin.sym} 3020 800 0 0 {name=l86 lab=vss}
T {keeps link on the input at high inputs} 3040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 800 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 830 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3480 800 0 0 {name=l88 lab=track}
C {lab_pin.sym} 3520 770 0 0 {name=l89 lab=link_p}
C {lab_pin.sym} 3520 800 0 0 {name=l90 lab=vdd}
T {link to vdd in hold} 3540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M23 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=gate_p}
C {lab_pin.sym} -20 1200 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l93 lab=guard_p}
C {lab_pin.sym} 20 1200 0 0 {name=l94 lab=vss}
T {guard keeps the lower switch under vdd} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M24 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l95 lab=guard_p}
C {lab_pin.sym} 480 1200 0 0 {name=l96 lab=hold}
C {lab_pin.sym} 520 1230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l98 lab=vss}
T {holds the gate low against input steps} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M25 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l99 lab=topn}
C {lab_pin.sym} -20 1600 0 0 {name=l100 lab=gate_n}
C {lab_pin.sym} 20 1630 0 0 {name=l101 lab=vinn}
C {lab_pin.sym} 20 1600 0 0 {name=l102 lab=vss}
T {narrow, off leakage at ff_hot sets the width} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1630 0 0 {name=l103 lab=topn}
C {lab_pin.sym} 480 1600 0 0 {name=l104 lab=hold}
C {lab_pin.sym} 520 1570 0 0 {name=l105 lab=vinn}
C {lab_pin.sym} 520 1600 0 0 {name=l106 lab=well_n}
T {small, flattens the on-resistance sum, own well} 540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=M27 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l107 lab=topn}
C {lab_pin.sym} 980 1600 0 0 {name=l108 lab=hold}
C {lab_pin.sym} 1020 1630 0 0 {name=l109 lab=topn}
C {lab_pin.sym} 1020 1600 0 0 {name=l110 lab=vss}
T {half-size dummy} 1040 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 0 {name=l111 lab=topn}
C {lab_pin.sym} 1480 1600 0 0 {name=l112 lab=track}
C {lab_pin.sym} 1520 1570 0 0 {name=l113 lab=topn}
C {lab_pin.sym} 1520 1600 0 0 {name=l114 lab=well_n}
T {half-size dummy} 1540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l115 lab=well_n}
C {lab_pin.sym} 1980 1600 0 0 {name=l116 lab=gate_n}
C {lab_pin.sym} 2020 1630 0 0 {name=l117 lab=vinn}
C {lab_pin.sym} 2020 1600 0 0 {name=l118 lab=vss}
T {well tie, boosted gate covers mid-range} 2040 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1600 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1630 0 0 {name=l119 lab=vinn}
C {lab_pin.sym} 2480 1600 0 0 {name=l120 lab=hold}
C {lab_pin.sym} 2520 1570 0 0 {name=l121 lab=well_n}
C {lab_pin.sym} 2520 1600 0 0 {name=l122 lab=well_n}
T {well tie near the top of the range} 2540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1600 0 0 {name=M31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1630 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2980 1600 0 0 {name=l124 lab=track}
C {lab_pin.sym} 3020 1570 0 0 {name=l125 lab=well_n}
C {lab_pin.sym} 3020 1600 0 0 {name=l126 lab=vdd}
T {well to vdd in hold, own well, stiff against input steps} 3040 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l127 lab=boost_n}
C {lab_pin.sym} 0 2030 0 0 {name=l128 lab=base_n}
T {large against the gate load, 16 um square} 40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l129 lab=base_n}
C {lab_pin.sym} 480 2000 0 0 {name=l130 lab=hold}
C {lab_pin.sym} 520 2030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 520 2000 0 0 {name=l132 lab=vss}
T {bottom plate to ground in hold} 540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 980 2000 0 0 {name=l134 lab=gate_n}
C {lab_pin.sym} 1020 1970 0 0 {name=l135 lab=boost_n}
C {lab_pin.sym} 1020 2000 0 0 {name=l136 lab=boost_n}
T {recharges top plate, well on boost} 1040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 0 {name=l137 lab=boost_n}
C {lab_pin.sym} 1480 2000 0 0 {name=l138 lab=link_n}
C {lab_pin.sym} 1520 1970 0 0 {name=l139 lab=gate_n}
C {lab_pin.sym} 1520 2000 0 0 {name=l140 lab=boost_n}
T {lifts the gate, well on boost} 1540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l141 lab=base_n}
C {lab_pin.sym} 1980 2000 0 0 {name=l142 lab=gate_n}
C {lab_pin.sym} 2020 2030 0 0 {name=l143 lab=vinn}
C {lab_pin.sym} 2020 2000 0 0 {name=l144 lab=vss}
T {stacks the capacitor on the input} 2040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2000 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1970 0 0 {name=l145 lab=link_n}
C {lab_pin.sym} 2480 2000 0 0 {name=l146 lab=track}
C {lab_pin.sym} 2520 2030 0 0 {name=l147 lab=base_n}
C {lab_pin.sym} 2520 2000 0 0 {name=l148 lab=vss}
T {starts the lift from a low base} 2540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2000 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=l149 lab=link_n}
C {lab_pin.sym} 2980 2000 0 0 {name=l150 lab=gate_n}
C {lab_pin.sym} 3020 2030 0 0 {name=l151 lab=base_n}
C {lab_pin.sym} 3020 2000 0 0 {name=l152 lab=vss}
T {keeps link on the input at high inputs} 3040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2000 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2030 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 3480 2000 0 0 {name=l154 lab=track}
C {lab_pin.sym} 3520 1970 0 0 {name=l155 lab=link_n}
C {lab_pin.sym} 3520 2000 0 0 {name=l156 lab=vdd}
T {link to vdd in hold} 3540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M39 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l157 lab=gate_n}
C {lab_pin.sym} -20 2400 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l159 lab=guard_n}
C {lab_pin.sym} 20 2400 0 0 {name=l160 lab=vss}
T {guard keeps the lower switch under vdd} 40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=M40 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l161 lab=guard_n}
C {lab_pin.sym} 480 2400 0 0 {name=l162 lab=hold}
C {lab_pin.sym} 520 2430 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 520 2400 0 0 {name=l164 lab=vss}
T {holds the gate low against input steps} 540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=M41 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l165 lab=topp}
C {lab_pin.sym} -20 2800 0 0 {name=l166 lab=short_on}
C {lab_pin.sym} 20 2830 0 0 {name=l167 lab=short_mid}
C {lab_pin.sym} 20 2800 0 0 {name=l168 lab=vss}
T {pair is 2.2 kohm at 0.4 v, ss_cold} 40 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2800 0 0 {name=M42 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l169 lab=short_mid}
C {lab_pin.sym} 480 2800 0 0 {name=l170 lab=short_on}
C {lab_pin.sym} 520 2830 0 0 {name=l171 lab=topn}
C {lab_pin.sym} 520 2800 0 0 {name=l172 lab=vss}
T {same as its partner} 540 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2800 0 0 {name=M43 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2830 0 0 {name=l173 lab=topp}
C {lab_pin.sym} 980 2800 0 0 {name=l174 lab=short_off}
C {lab_pin.sym} 1020 2770 0 0 {name=l175 lab=topn}
C {lab_pin.sym} 1020 2800 0 0 {name=l176 lab=vdd}
T {helps above mid-range} 1040 2850 0 0 0.2 0.2 {}
C {capa.sym} 0 3200 0 0 {name=Cw_topp m=1 value=3f}
C {lab_pin.sym} 0 3170 0 0 {name=l177 lab=topp}
C {lab_pin.sym} 0 3230 0 0 {name=l178 lab=vss}
T {wire estimate} 40 3250 0 0 0.2 0.2 {}
C {capa.sym} 500 3200 0 0 {name=Cw_topn m=1 value=3f}
C {lab_pin.sym} 500 3170 0 0 {name=l179 lab=topn}
C {lab_pin.sym} 500 3230 0 0 {name=l180 lab=vss}
T {wire estimate} 540 3250 0 0 0.2 0.2 {}
C {capa.sym} 1000 3200 0 0 {name=Cw_vinp m=1 value=3f}
C {lab_pin.sym} 1000 3170 0 0 {name=l181 lab=vinp}
C {lab_pin.sym} 1000 3230 0 0 {name=l182 lab=vss}
T {wire estimate} 1040 3250 0 0 0.2 0.2 {}
C {capa.sym} 1500 3200 0 0 {name=Cw_vinn m=1 value=3f}
C {lab_pin.sym} 1500 3170 0 0 {name=l183 lab=vinn}
C {lab_pin.sym} 1500 3230 0 0 {name=l184 lab=vss}
T {wire estimate} 1540 3250 0 0 0.2 0.2 {}
C {capa.sym} 2000 3200 0 0 {name=Cw_hold m=1 value=6f}
C {lab_pin.sym} 2000 3170 0 0 {name=l185 lab=hold}
C {lab_pin.sym} 2000 3230 0 0 {name=l186 lab=vss}
T {wire estimate} 2040 3250 0 0 0.2 0.2 {}
C {capa.sym} 2500 3200 0 0 {name=Cw_track m=1 value=6f}
C {lab_pin.sym} 2500 3170 0 0 {name=l187 lab=track}
C {lab_pin.sym} 2500 3230 0 0 {name=l188 lab=vss}
T {wire estimate} 2540 3250 0 0 0.2 0.2 {}
C {capa.sym} 3000 3200 0 0 {name=Cw_gate_p m=1 value=2f}
C {lab_pin.sym} 3000 3170 0 0 {name=l189 lab=gate_p}
C {lab_pin.sym} 3000 3230 0 0 {name=l190 lab=vss}
T {wire estimate} 3040 3250 0 0 0.2 0.2 {}
C {capa.sym} 3500 3200 0 0 {name=Cw_gate_n m=1 value=2f}
C {lab_pin.sym} 3500 3170 0 0 {name=l191 lab=gate_n}
C {lab_pin.sym} 3500 3230 0 0 {name=l192 lab=vss}
T {wire estimate} 3540 3250 0 0 0.2 0.2 {}
