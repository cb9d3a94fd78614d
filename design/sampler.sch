v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by design/gen/sampler.py, edit that script} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vinp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vinn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=topp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=topn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=sample}
C {iopin.sym} -400 200 0 0 {name=p6 lab=cal}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sample}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {drives both pmos and nmos dummy gates} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=sample}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {about 100 ps into 0.1 pf} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=track}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {drives the lighter track line} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=track}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {twice the n width} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=short_off}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {short gates only} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=short_off}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {short gates only} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=short_on}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=short_off}
C {lab_pin.sym} 2420 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {short gates only} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=short_off}
C {lab_pin.sym} 2820 30 0 0 {name=l31 sig_type=std_logic lab=short_on}
C {lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {short gates only} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M9 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=topp}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {narrow, off leakage at ff_hot sets the width} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=topp}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=well_p}
T {small, flattens the on-resistance sum, own well} 340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 sig_type=std_logic lab=topp}
C {lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 330 0 0 {name=l43 sig_type=std_logic lab=topp}
C {lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {half-size dummy} 740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l45 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=track}
C {lab_pin.sym} 1220 330 0 0 {name=l47 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=well_p}
T {half-size dummy} 1140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l49 sig_type=std_logic lab=well_p}
C {lab_pin.sym} 1580 300 0 0 {name=l50 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1620 330 0 0 {name=l51 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1620 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {well tie, boosted gate covers mid-range} 1540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l53 sig_type=std_logic lab=well_p}
C {lab_pin.sym} 1980 300 0 0 {name=l54 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 330 0 0 {name=l55 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 2020 300 0 0 {name=l56 sig_type=std_logic lab=well_p}
T {well tie near the top of the range} 1940 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l57 sig_type=std_logic lab=well_p}
C {lab_pin.sym} 2380 300 0 0 {name=l58 sig_type=std_logic lab=track}
C {lab_pin.sym} 2420 330 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 300 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {well to vdd in hold, own well, stiff against input steps} 2340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l61 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 0 630 0 0 {name=l62 sig_type=std_logic lab=base_p}
T {large against the gate load, 16 um square} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l63 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 380 600 0 0 {name=l64 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 630 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l66 sig_type=std_logic lab=vss}
T {bottom plate to ground in hold} 340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l67 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 780 600 0 0 {name=l68 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 820 630 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l70 sig_type=std_logic lab=boost_p}
T {recharges top plate, well on boost} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l71 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1180 600 0 0 {name=l72 sig_type=std_logic lab=link_p}
C {lab_pin.sym} 1220 630 0 0 {name=l73 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 1220 600 0 0 {name=l74 sig_type=std_logic lab=boost_p}
T {lifts the gate, well on boost} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l75 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 1580 600 0 0 {name=l76 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1620 630 0 0 {name=l77 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1620 600 0 0 {name=l78 sig_type=std_logic lab=vss}
T {stacks the capacitor on the input} 1540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l79 sig_type=std_logic lab=link_p}
C {lab_pin.sym} 1980 600 0 0 {name=l80 sig_type=std_logic lab=track}
C {lab_pin.sym} 2020 630 0 0 {name=l81 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 2020 600 0 0 {name=l82 sig_type=std_logic lab=vss}
T {starts the lift from a low base} 1940 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l83 sig_type=std_logic lab=link_p}
C {lab_pin.sym} 2380 600 0 0 {name=l84 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2420 630 0 0 {name=l85 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 2420 600 0 0 {name=l86 sig_type=std_logic lab=vss}
T {keeps link on the input at high inputs} 2340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l87 sig_type=std_logic lab=link_p}
C {lab_pin.sym} 2780 600 0 0 {name=l88 sig_type=std_logic lab=track}
C {lab_pin.sym} 2820 630 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 600 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {link to vdd in hold} 2740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M23 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l91 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -20 900 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l93 sig_type=std_logic lab=guard_p}
C {lab_pin.sym} 20 900 0 0 {name=l94 sig_type=std_logic lab=vss}
T {guard keeps the lower switch under vdd} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M24 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l95 sig_type=std_logic lab=guard_p}
C {lab_pin.sym} 380 900 0 0 {name=l96 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 930 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l98 sig_type=std_logic lab=vss}
T {holds the gate low against input steps} 340 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l99 sig_type=std_logic lab=topn}
C {lab_pin.sym} -20 1200 0 0 {name=l100 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 1230 0 0 {name=l101 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 20 1200 0 0 {name=l102 sig_type=std_logic lab=vss}
T {narrow, off leakage at ff_hot sets the width} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l103 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 380 1200 0 0 {name=l104 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 1230 0 0 {name=l105 sig_type=std_logic lab=topn}
C {lab_pin.sym} 420 1200 0 0 {name=l106 sig_type=std_logic lab=well_n}
T {small, flattens the on-resistance sum, own well} 340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M27 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l107 sig_type=std_logic lab=topn}
C {lab_pin.sym} 780 1200 0 0 {name=l108 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 1230 0 0 {name=l109 sig_type=std_logic lab=topn}
C {lab_pin.sym} 820 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
T {half-size dummy} 740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l111 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1180 1200 0 0 {name=l112 sig_type=std_logic lab=track}
C {lab_pin.sym} 1220 1230 0 0 {name=l113 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1220 1200 0 0 {name=l114 sig_type=std_logic lab=well_n}
T {half-size dummy} 1140 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l115 sig_type=std_logic lab=well_n}
C {lab_pin.sym} 1580 1200 0 0 {name=l116 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1620 1230 0 0 {name=l117 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1620 1200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {well tie, boosted gate covers mid-range} 1540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l119 sig_type=std_logic lab=well_n}
C {lab_pin.sym} 1980 1200 0 0 {name=l120 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 1230 0 0 {name=l121 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 2020 1200 0 0 {name=l122 sig_type=std_logic lab=well_n}
T {well tie near the top of the range} 1940 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l123 sig_type=std_logic lab=well_n}
C {lab_pin.sym} 2380 1200 0 0 {name=l124 sig_type=std_logic lab=track}
C {lab_pin.sym} 2420 1230 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {well to vdd in hold, own well, stiff against input steps} 2340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l127 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 0 1530 0 0 {name=l128 sig_type=std_logic lab=base_n}
T {large against the gate load, 16 um square} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l129 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 380 1500 0 0 {name=l130 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 1530 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l132 sig_type=std_logic lab=vss}
T {bottom plate to ground in hold} 340 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l133 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 780 1500 0 0 {name=l134 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 820 1530 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l136 sig_type=std_logic lab=boost_n}
T {recharges top plate, well on boost} 740 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l137 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l138 sig_type=std_logic lab=link_n}
C {lab_pin.sym} 1220 1530 0 0 {name=l139 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 1220 1500 0 0 {name=l140 sig_type=std_logic lab=boost_n}
T {lifts the gate, well on boost} 1140 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l141 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 1580 1500 0 0 {name=l142 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1620 1530 0 0 {name=l143 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1620 1500 0 0 {name=l144 sig_type=std_logic lab=vss}
T {stacks the capacitor on the input} 1540 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l145 sig_type=std_logic lab=link_n}
C {lab_pin.sym} 1980 1500 0 0 {name=l146 sig_type=std_logic lab=track}
C {lab_pin.sym} 2020 1530 0 0 {name=l147 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 2020 1500 0 0 {name=l148 sig_type=std_logic lab=vss}
T {starts the lift from a low base} 1940 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l149 sig_type=std_logic lab=link_n}
C {lab_pin.sym} 2380 1500 0 0 {name=l150 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2420 1530 0 0 {name=l151 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 2420 1500 0 0 {name=l152 sig_type=std_logic lab=vss}
T {keeps link on the input at high inputs} 2340 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l153 sig_type=std_logic lab=link_n}
C {lab_pin.sym} 2780 1500 0 0 {name=l154 sig_type=std_logic lab=track}
C {lab_pin.sym} 2820 1530 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1500 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {link to vdd in hold} 2740 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M39 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l157 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -20 1800 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l159 sig_type=std_logic lab=guard_n}
C {lab_pin.sym} 20 1800 0 0 {name=l160 sig_type=std_logic lab=vss}
T {guard keeps the lower switch under vdd} -60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M40 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l161 sig_type=std_logic lab=guard_n}
C {lab_pin.sym} 380 1800 0 0 {name=l162 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 1830 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l164 sig_type=std_logic lab=vss}
T {holds the gate low against input steps} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M41 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l165 sig_type=std_logic lab=topp}
C {lab_pin.sym} -20 2100 0 0 {name=l166 sig_type=std_logic lab=short_on}
C {lab_pin.sym} 20 2130 0 0 {name=l167 sig_type=std_logic lab=short_mid}
C {lab_pin.sym} 20 2100 0 0 {name=l168 sig_type=std_logic lab=vss}
T {pair is 2.2 kohm at 0.4 v, ss_cold} -60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M42 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l169 sig_type=std_logic lab=short_mid}
C {lab_pin.sym} 380 2100 0 0 {name=l170 sig_type=std_logic lab=short_on}
C {lab_pin.sym} 420 2130 0 0 {name=l171 sig_type=std_logic lab=topn}
C {lab_pin.sym} 420 2100 0 0 {name=l172 sig_type=std_logic lab=vss}
T {same as its partner} 340 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=M43 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l173 sig_type=std_logic lab=topn}
C {lab_pin.sym} 780 2100 0 0 {name=l174 sig_type=std_logic lab=short_off}
C {lab_pin.sym} 820 2130 0 0 {name=l175 sig_type=std_logic lab=topp}
C {lab_pin.sym} 820 2100 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {helps above mid-range} 740 2160 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cw_topp m=1 value=3f}
C {lab_pin.sym} 0 2370 0 0 {name=l177 sig_type=std_logic lab=topp}
C {lab_pin.sym} 0 2430 0 0 {name=l178 sig_type=std_logic lab=vss}
T {wire estimate} -60 2460 0 0 0.2 0.2 {}
C {capa.sym} 400 2400 0 0 {name=Cw_topn m=1 value=3f}
C {lab_pin.sym} 400 2370 0 0 {name=l179 sig_type=std_logic lab=topn}
C {lab_pin.sym} 400 2430 0 0 {name=l180 sig_type=std_logic lab=vss}
T {wire estimate} 340 2460 0 0 0.2 0.2 {}
C {capa.sym} 800 2400 0 0 {name=Cw_vinp m=1 value=3f}
C {lab_pin.sym} 800 2370 0 0 {name=l181 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 800 2430 0 0 {name=l182 sig_type=std_logic lab=vss}
T {wire estimate} 740 2460 0 0 0.2 0.2 {}
C {capa.sym} 1200 2400 0 0 {name=Cw_vinn m=1 value=3f}
C {lab_pin.sym} 1200 2370 0 0 {name=l183 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1200 2430 0 0 {name=l184 sig_type=std_logic lab=vss}
T {wire estimate} 1140 2460 0 0 0.2 0.2 {}
C {capa.sym} 1600 2400 0 0 {name=Cw_hold m=1 value=6f}
C {lab_pin.sym} 1600 2370 0 0 {name=l185 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1600 2430 0 0 {name=l186 sig_type=std_logic lab=vss}
T {wire estimate} 1540 2460 0 0 0.2 0.2 {}
C {capa.sym} 2000 2400 0 0 {name=Cw_track m=1 value=6f}
C {lab_pin.sym} 2000 2370 0 0 {name=l187 sig_type=std_logic lab=track}
C {lab_pin.sym} 2000 2430 0 0 {name=l188 sig_type=std_logic lab=vss}
T {wire estimate} 1940 2460 0 0 0.2 0.2 {}
C {capa.sym} 2400 2400 0 0 {name=Cw_gate_p m=1 value=2f}
C {lab_pin.sym} 2400 2370 0 0 {name=l189 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2400 2430 0 0 {name=l190 sig_type=std_logic lab=vss}
T {wire estimate} 2340 2460 0 0 0.2 0.2 {}
C {capa.sym} 2800 2400 0 0 {name=Cw_gate_n m=1 value=2f}
C {lab_pin.sym} 2800 2370 0 0 {name=l191 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2800 2430 0 0 {name=l192 sig_type=std_logic lab=vss}
T {wire estimate} 2740 2460 0 0 0.2 0.2 {}
