v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by design/gen/cdac.py, edit that script} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=top}
C {iopin.sym} -600 40 0 0 {name=p2 lab=hi8}
C {iopin.sym} -600 80 0 0 {name=p3 lab=hi7}
C {iopin.sym} -600 120 0 0 {name=p4 lab=hi6}
C {iopin.sym} -600 160 0 0 {name=p5 lab=hi5}
C {iopin.sym} -600 200 0 0 {name=p6 lab=hi4}
C {iopin.sym} -600 240 0 0 {name=p7 lab=hi3}
C {iopin.sym} -600 280 0 0 {name=p8 lab=hi2}
C {iopin.sym} -600 320 0 0 {name=p9 lab=hi1}
C {iopin.sym} -600 360 0 0 {name=p10 lab=hi0}
C {iopin.sym} -600 400 0 0 {name=p11 lab=lo8}
C {iopin.sym} -600 440 0 0 {name=p12 lab=lo7}
C {iopin.sym} -600 480 0 0 {name=p13 lab=lo6}
C {iopin.sym} -600 520 0 0 {name=p14 lab=lo5}
C {iopin.sym} -600 560 0 0 {name=p15 lab=lo4}
C {iopin.sym} -600 600 0 0 {name=p16 lab=lo3}
C {iopin.sym} -600 640 0 0 {name=p17 lab=lo2}
C {iopin.sym} -600 680 0 0 {name=p18 lab=lo1}
C {iopin.sym} -600 720 0 0 {name=p19 lab=lo0}
C {iopin.sym} -600 760 0 0 {name=p20 lab=vrefp}
C {iopin.sym} -600 800 0 0 {name=p21 lab=vrefn}
C {iopin.sym} -600 840 0 0 {name=p22 lab=vdd}
C {iopin.sym} -600 880 0 0 {name=p23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=128 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=plate_a8}
T {128 units, half a of bit 8} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=plate_a8}
C {lab_pin.sym} 480 0 0 0 {name=l4 lab=hi8}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=vrefn}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=vss}
T {about 90 ps with 0.36 pf at ss_cold} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l7 lab=plate_a8}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=hi8}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=vrefp}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=vrefp}
T {rest on vrefp, reset has the track time} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=1.5e-6 l=1.5e-6 m=128 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=top}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=plate_b8}
T {128 units, half b of bit 8} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=drive_b8}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=lo8}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=vss}
T {drives 24 um of gate} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l17 lab=drive_b8}
C {lab_pin.sym} 2480 0 0 0 {name=l18 lab=lo8}
C {lab_pin.sym} 2520 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l20 lab=vdd}
T {twice the n width} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 lab=plate_b8}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=drive_b8}
C {lab_pin.sym} 3020 30 0 0 {name=l23 lab=vrefn}
C {lab_pin.sym} 3020 0 0 0 {name=l24 lab=vss}
T {rest on vrefn, reset has the track time} 3040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=M6 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l25 lab=plate_b8}
C {lab_pin.sym} 3480 0 0 0 {name=l26 lab=drive_b8}
C {lab_pin.sym} 3520 -30 0 0 {name=l27 lab=vrefp}
C {lab_pin.sym} 3520 0 0 0 {name=l28 lab=vrefp}
T {moves half b on 0.8 v of drive} 3540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C3 model=cap_cmim w=1.5e-6 l=1.5e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l29 lab=top}
C {lab_pin.sym} 0 430 0 0 {name=l30 lab=plate_a7}
T {64 units, half a of bit 7} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l31 lab=plate_a7}
C {lab_pin.sym} 480 400 0 0 {name=l32 lab=hi7}
C {lab_pin.sym} 520 430 0 0 {name=l33 lab=vrefn}
C {lab_pin.sym} 520 400 0 0 {name=l34 lab=vss}
T {half the bit 8 driver} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M8 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l35 lab=plate_a7}
C {lab_pin.sym} 980 400 0 0 {name=l36 lab=hi7}
C {lab_pin.sym} 1020 370 0 0 {name=l37 lab=vrefp}
C {lab_pin.sym} 1020 400 0 0 {name=l38 lab=vrefp}
T {rest on vrefp, reset has the track time} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=C4 model=cap_cmim w=1.5e-6 l=1.5e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l39 lab=top}
C {lab_pin.sym} 1500 430 0 0 {name=l40 lab=plate_b7}
T {64 units, half b of bit 7} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l41 lab=drive_b7}
C {lab_pin.sym} 1980 400 0 0 {name=l42 lab=lo7}
C {lab_pin.sym} 2020 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l44 lab=vss}
T {drives 12 um of gate} 2040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l45 lab=drive_b7}
C {lab_pin.sym} 2480 400 0 0 {name=l46 lab=lo7}
C {lab_pin.sym} 2520 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l48 lab=vdd}
T {twice the n width} 2540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l49 lab=plate_b7}
C {lab_pin.sym} 2980 400 0 0 {name=l50 lab=drive_b7}
C {lab_pin.sym} 3020 430 0 0 {name=l51 lab=vrefn}
C {lab_pin.sym} 3020 400 0 0 {name=l52 lab=vss}
T {rest on vrefn, reset has the track time} 3040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 400 0 0 {name=M12 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 430 0 0 {name=l53 lab=plate_b7}
C {lab_pin.sym} 3480 400 0 0 {name=l54 lab=drive_b7}
C {lab_pin.sym} 3520 370 0 0 {name=l55 lab=vrefp}
C {lab_pin.sym} 3520 400 0 0 {name=l56 lab=vrefp}
T {half the bit 8 driver} 3540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C5 model=cap_cmim w=1.5e-6 l=1.5e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l57 lab=top}
C {lab_pin.sym} 0 830 0 0 {name=l58 lab=plate_a6}
T {32 units, half a of bit 6} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l59 lab=plate_a6}
C {lab_pin.sym} 480 800 0 0 {name=l60 lab=hi6}
C {lab_pin.sym} 520 830 0 0 {name=l61 lab=vrefn}
C {lab_pin.sym} 520 800 0 0 {name=l62 lab=vss}
T {scaled with the load} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M14 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l63 lab=plate_a6}
C {lab_pin.sym} 980 800 0 0 {name=l64 lab=hi6}
C {lab_pin.sym} 1020 770 0 0 {name=l65 lab=vrefp}
C {lab_pin.sym} 1020 800 0 0 {name=l66 lab=vrefp}
T {rest on vrefp, reset has the track time} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=C6 model=cap_cmim w=1.5e-6 l=1.5e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l67 lab=top}
C {lab_pin.sym} 1500 830 0 0 {name=l68 lab=plate_b6}
T {32 units, half b of bit 6} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l69 lab=drive_b6}
C {lab_pin.sym} 1980 800 0 0 {name=l70 lab=lo6}
C {lab_pin.sym} 2020 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l72 lab=vss}
T {minimum size} 2040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l73 lab=drive_b6}
C {lab_pin.sym} 2480 800 0 0 {name=l74 lab=lo6}
C {lab_pin.sym} 2520 770 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2520 800 0 0 {name=l76 lab=vdd}
T {twice the n width} 2540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l77 lab=plate_b6}
C {lab_pin.sym} 2980 800 0 0 {name=l78 lab=drive_b6}
C {lab_pin.sym} 3020 830 0 0 {name=l79 lab=vrefn}
C {lab_pin.sym} 3020 800 0 0 {name=l80 lab=vss}
T {rest on vrefn, reset has the track time} 3040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 800 0 0 {name=M18 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 830 0 0 {name=l81 lab=plate_b6}
C {lab_pin.sym} 3480 800 0 0 {name=l82 lab=drive_b6}
C {lab_pin.sym} 3520 770 0 0 {name=l83 lab=vrefp}
C {lab_pin.sym} 3520 800 0 0 {name=l84 lab=vrefp}
T {scaled with the load} 3540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C7 model=cap_cmim w=1.5e-6 l=1.5e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l85 lab=top}
C {lab_pin.sym} 0 1230 0 0 {name=l86 lab=plate_a5}
T {16 units, half a of bit 5} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l87 lab=plate_a5}
C {lab_pin.sym} 480 1200 0 0 {name=l88 lab=hi5}
C {lab_pin.sym} 520 1230 0 0 {name=l89 lab=vrefn}
C {lab_pin.sym} 520 1200 0 0 {name=l90 lab=vss}
T {scaled with the load} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M20 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l91 lab=plate_a5}
C {lab_pin.sym} 980 1200 0 0 {name=l92 lab=hi5}
C {lab_pin.sym} 1020 1170 0 0 {name=l93 lab=vrefp}
C {lab_pin.sym} 1020 1200 0 0 {name=l94 lab=vrefp}
T {rest on vrefp, reset has the track time} 1040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=C8 model=cap_cmim w=1.5e-6 l=1.5e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l95 lab=top}
C {lab_pin.sym} 1500 1230 0 0 {name=l96 lab=plate_b5}
T {16 units, half b of bit 5} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l97 lab=drive_b5}
C {lab_pin.sym} 1980 1200 0 0 {name=l98 lab=lo5}
C {lab_pin.sym} 2020 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l100 lab=vss}
T {minimum size} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 0 {name=l101 lab=drive_b5}
C {lab_pin.sym} 2480 1200 0 0 {name=l102 lab=lo5}
C {lab_pin.sym} 2520 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2520 1200 0 0 {name=l104 lab=vdd}
T {twice the n width} 2540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l105 lab=plate_b5}
C {lab_pin.sym} 2980 1200 0 0 {name=l106 lab=drive_b5}
C {lab_pin.sym} 3020 1230 0 0 {name=l107 lab=vrefn}
C {lab_pin.sym} 3020 1200 0 0 {name=l108 lab=vss}
T {rest on vrefn, reset has the track time} 3040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1200 0 0 {name=M24 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1230 0 0 {name=l109 lab=plate_b5}
C {lab_pin.sym} 3480 1200 0 0 {name=l110 lab=drive_b5}
C {lab_pin.sym} 3520 1170 0 0 {name=l111 lab=vrefp}
C {lab_pin.sym} 3520 1200 0 0 {name=l112 lab=vrefp}
T {scaled with the load} 3540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C9 model=cap_cmim w=1.5e-6 l=1.5e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l113 lab=top}
C {lab_pin.sym} 0 1630 0 0 {name=l114 lab=plate_a4}
T {8 units, half a of bit 4} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l115 lab=plate_a4}
C {lab_pin.sym} 480 1600 0 0 {name=l116 lab=hi4}
C {lab_pin.sym} 520 1630 0 0 {name=l117 lab=vrefn}
C {lab_pin.sym} 520 1600 0 0 {name=l118 lab=vss}
T {minimum, load of 8 units or less} 540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l119 lab=plate_a4}
C {lab_pin.sym} 980 1600 0 0 {name=l120 lab=hi4}
C {lab_pin.sym} 1020 1570 0 0 {name=l121 lab=vrefp}
C {lab_pin.sym} 1020 1600 0 0 {name=l122 lab=vrefp}
T {rest on vrefp, reset has the track time} 1040 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=C10 model=cap_cmim w=1.5e-6 l=1.5e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l123 lab=top}
C {lab_pin.sym} 1500 1630 0 0 {name=l124 lab=plate_b4}
T {8 units, half b of bit 4} 1540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l125 lab=drive_b4}
C {lab_pin.sym} 1980 1600 0 0 {name=l126 lab=lo4}
C {lab_pin.sym} 2020 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l128 lab=vss}
T {minimum size} 2040 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1600 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1630 0 0 {name=l129 lab=drive_b4}
C {lab_pin.sym} 2480 1600 0 0 {name=l130 lab=lo4}
C {lab_pin.sym} 2520 1570 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2520 1600 0 0 {name=l132 lab=vdd}
T {twice the n width} 2540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l133 lab=plate_b4}
C {lab_pin.sym} 2980 1600 0 0 {name=l134 lab=drive_b4}
C {lab_pin.sym} 3020 1630 0 0 {name=l135 lab=vrefn}
C {lab_pin.sym} 3020 1600 0 0 {name=l136 lab=vss}
T {rest on vrefn, reset has the track time} 3040 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1600 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1630 0 0 {name=l137 lab=plate_b4}
C {lab_pin.sym} 3480 1600 0 0 {name=l138 lab=drive_b4}
C {lab_pin.sym} 3520 1570 0 0 {name=l139 lab=vrefp}
C {lab_pin.sym} 3520 1600 0 0 {name=l140 lab=vrefp}
T {small load, 1 um is enough} 3540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C11 model=cap_cmim w=1.5e-6 l=1.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l141 lab=top}
C {lab_pin.sym} 0 2030 0 0 {name=l142 lab=plate_a3}
T {4 units, half a of bit 3} 40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l143 lab=plate_a3}
C {lab_pin.sym} 480 2000 0 0 {name=l144 lab=hi3}
C {lab_pin.sym} 520 2030 0 0 {name=l145 lab=vrefn}
C {lab_pin.sym} 520 2000 0 0 {name=l146 lab=vss}
T {minimum, load of 8 units or less} 540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 0 {name=l147 lab=plate_a3}
C {lab_pin.sym} 980 2000 0 0 {name=l148 lab=hi3}
C {lab_pin.sym} 1020 1970 0 0 {name=l149 lab=vrefp}
C {lab_pin.sym} 1020 2000 0 0 {name=l150 lab=vrefp}
T {rest on vrefp, reset has the track time} 1040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=C12 model=cap_cmim w=1.5e-6 l=1.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l151 lab=top}
C {lab_pin.sym} 1500 2030 0 0 {name=l152 lab=plate_b3}
T {4 units, half b of bit 3} 1540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l153 lab=drive_b3}
C {lab_pin.sym} 1980 2000 0 0 {name=l154 lab=lo3}
C {lab_pin.sym} 2020 2030 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2020 2000 0 0 {name=l156 lab=vss}
T {minimum size} 2040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2000 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2030 0 0 {name=l157 lab=drive_b3}
C {lab_pin.sym} 2480 2000 0 0 {name=l158 lab=lo3}
C {lab_pin.sym} 2520 1970 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2520 2000 0 0 {name=l160 lab=vdd}
T {twice the n width} 2540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2000 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=l161 lab=plate_b3}
C {lab_pin.sym} 2980 2000 0 0 {name=l162 lab=drive_b3}
C {lab_pin.sym} 3020 2030 0 0 {name=l163 lab=vrefn}
C {lab_pin.sym} 3020 2000 0 0 {name=l164 lab=vss}
T {rest on vrefn, reset has the track time} 3040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2000 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2030 0 0 {name=l165 lab=plate_b3}
C {lab_pin.sym} 3480 2000 0 0 {name=l166 lab=drive_b3}
C {lab_pin.sym} 3520 1970 0 0 {name=l167 lab=vrefp}
C {lab_pin.sym} 3520 2000 0 0 {name=l168 lab=vrefp}
T {small load, 1 um is enough} 3540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C13 model=cap_cmim w=1.5e-6 l=1.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l169 lab=top}
C {lab_pin.sym} 0 2430 0 0 {name=l170 lab=plate_a2}
T {2 units, half a of bit 2} 40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l171 lab=plate_a2}
C {lab_pin.sym} 480 2400 0 0 {name=l172 lab=hi2}
C {lab_pin.sym} 520 2430 0 0 {name=l173 lab=vrefn}
C {lab_pin.sym} 520 2400 0 0 {name=l174 lab=vss}
T {minimum, load of 8 units or less} 540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 0 {name=l175 lab=plate_a2}
C {lab_pin.sym} 980 2400 0 0 {name=l176 lab=hi2}
C {lab_pin.sym} 1020 2370 0 0 {name=l177 lab=vrefp}
C {lab_pin.sym} 1020 2400 0 0 {name=l178 lab=vrefp}
T {rest on vrefp, reset has the track time} 1040 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2400 0 0 {name=C14 model=cap_cmim w=1.5e-6 l=1.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l179 lab=top}
C {lab_pin.sym} 1500 2430 0 0 {name=l180 lab=plate_b2}
T {2 units, half b of bit 2} 1540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l181 lab=drive_b2}
C {lab_pin.sym} 1980 2400 0 0 {name=l182 lab=lo2}
C {lab_pin.sym} 2020 2430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l184 lab=vss}
T {minimum size} 2040 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2400 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2430 0 0 {name=l185 lab=drive_b2}
C {lab_pin.sym} 2480 2400 0 0 {name=l186 lab=lo2}
C {lab_pin.sym} 2520 2370 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2520 2400 0 0 {name=l188 lab=vdd}
T {twice the n width} 2540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2400 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 0 {name=l189 lab=plate_b2}
C {lab_pin.sym} 2980 2400 0 0 {name=l190 lab=drive_b2}
C {lab_pin.sym} 3020 2430 0 0 {name=l191 lab=vrefn}
C {lab_pin.sym} 3020 2400 0 0 {name=l192 lab=vss}
T {rest on vrefn, reset has the track time} 3040 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2400 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2430 0 0 {name=l193 lab=plate_b2}
C {lab_pin.sym} 3480 2400 0 0 {name=l194 lab=drive_b2}
C {lab_pin.sym} 3520 2370 0 0 {name=l195 lab=vrefp}
C {lab_pin.sym} 3520 2400 0 0 {name=l196 lab=vrefp}
T {small load, 1 um is enough} 3540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=C15 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l197 lab=top}
C {lab_pin.sym} 0 2830 0 0 {name=l198 lab=plate_a1}
T {1 units, half a of bit 1} 40 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2800 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l199 lab=plate_a1}
C {lab_pin.sym} 480 2800 0 0 {name=l200 lab=hi1}
C {lab_pin.sym} 520 2830 0 0 {name=l201 lab=vrefn}
C {lab_pin.sym} 520 2800 0 0 {name=l202 lab=vss}
T {minimum, load of 8 units or less} 540 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2800 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2830 0 0 {name=l203 lab=plate_a1}
C {lab_pin.sym} 980 2800 0 0 {name=l204 lab=hi1}
C {lab_pin.sym} 1020 2770 0 0 {name=l205 lab=vrefp}
C {lab_pin.sym} 1020 2800 0 0 {name=l206 lab=vrefp}
T {rest on vrefp, reset has the track time} 1040 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2800 0 0 {name=C16 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 0 {name=l207 lab=top}
C {lab_pin.sym} 1500 2830 0 0 {name=l208 lab=plate_b1}
T {1 units, half b of bit 1} 1540 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l209 lab=drive_b1}
C {lab_pin.sym} 1980 2800 0 0 {name=l210 lab=lo1}
C {lab_pin.sym} 2020 2830 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2020 2800 0 0 {name=l212 lab=vss}
T {minimum size} 2040 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2800 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2830 0 0 {name=l213 lab=drive_b1}
C {lab_pin.sym} 2480 2800 0 0 {name=l214 lab=lo1}
C {lab_pin.sym} 2520 2770 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2520 2800 0 0 {name=l216 lab=vdd}
T {twice the n width} 2540 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2800 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2770 0 0 {name=l217 lab=plate_b1}
C {lab_pin.sym} 2980 2800 0 0 {name=l218 lab=drive_b1}
C {lab_pin.sym} 3020 2830 0 0 {name=l219 lab=vrefn}
C {lab_pin.sym} 3020 2800 0 0 {name=l220 lab=vss}
T {rest on vrefn, reset has the track time} 3040 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2800 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2830 0 0 {name=l221 lab=plate_b1}
C {lab_pin.sym} 3480 2800 0 0 {name=l222 lab=drive_b1}
C {lab_pin.sym} 3520 2770 0 0 {name=l223 lab=vrefp}
C {lab_pin.sym} 3520 2800 0 0 {name=l224 lab=vrefp}
T {small load, 1 um is enough} 3540 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3200 0 0 {name=C17 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l225 lab=top}
C {lab_pin.sym} 0 3230 0 0 {name=l226 lab=plate0}
T {one unit, bit 0} 40 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3200 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=l227 lab=plate0}
C {lab_pin.sym} 480 3200 0 0 {name=l228 lab=hi0}
C {lab_pin.sym} 520 3230 0 0 {name=l229 lab=vrefn}
C {lab_pin.sym} 520 3200 0 0 {name=l230 lab=vss}
T {one unit load} 540 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3200 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3230 0 0 {name=l231 lab=plate0}
C {lab_pin.sym} 980 3200 0 0 {name=l232 lab=hi0}
C {lab_pin.sym} 1020 3170 0 0 {name=l233 lab=vrefp}
C {lab_pin.sym} 1020 3200 0 0 {name=l234 lab=vrefp}
T {one unit load} 1040 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l235 lab=spare0}
C {lab_pin.sym} 1480 3200 0 0 {name=l236 lab=lo0}
C {lab_pin.sym} 1520 3230 0 0 {name=l237 lab=vrefn}
C {lab_pin.sym} 1520 3200 0 0 {name=l238 lab=vss}
T {copy of the bit 0 driver, drives nothing} 1540 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3200 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3230 0 0 {name=l239 lab=spare0}
C {lab_pin.sym} 1980 3200 0 0 {name=l240 lab=lo0}
C {lab_pin.sym} 2020 3170 0 0 {name=l241 lab=vrefp}
C {lab_pin.sym} 2020 3200 0 0 {name=l242 lab=vrefp}
T {copy of the bit 0 driver, drives nothing} 2040 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 3200 0 0 {name=C18 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 3170 0 0 {name=l243 lab=top}
C {lab_pin.sym} 2500 3230 0 0 {name=l244 lab=vrefn}
T {dummy unit, fixed on vrefn} 2540 3250 0 0 0.2 0.2 {}
