v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by design/gen/cdac.py, edit that script} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {iopin.sym} -400 40 0 0 {name=p2 lab=hi8}
C {iopin.sym} -400 80 0 0 {name=p3 lab=hi7}
C {iopin.sym} -400 120 0 0 {name=p4 lab=hi6}
C {iopin.sym} -400 160 0 0 {name=p5 lab=hi5}
C {iopin.sym} -400 200 0 0 {name=p6 lab=hi4}
C {iopin.sym} -400 240 0 0 {name=p7 lab=hi3}
C {iopin.sym} -400 280 0 0 {name=p8 lab=hi2}
C {iopin.sym} -400 320 0 0 {name=p9 lab=hi1}
C {iopin.sym} -400 360 0 0 {name=p10 lab=hi0}
C {iopin.sym} -400 400 0 0 {name=p11 lab=lo8}
C {iopin.sym} -400 440 0 0 {name=p12 lab=lo7}
C {iopin.sym} -400 480 0 0 {name=p13 lab=lo6}
C {iopin.sym} -400 520 0 0 {name=p14 lab=lo5}
C {iopin.sym} -400 560 0 0 {name=p15 lab=lo4}
C {iopin.sym} -400 600 0 0 {name=p16 lab=lo3}
C {iopin.sym} -400 640 0 0 {name=p17 lab=lo2}
C {iopin.sym} -400 680 0 0 {name=p18 lab=lo1}
C {iopin.sym} -400 720 0 0 {name=p19 lab=lo0}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vrefp}
C {iopin.sym} -400 800 0 0 {name=p21 lab=vrefn}
C {iopin.sym} -400 840 0 0 {name=p22 lab=vdd}
C {iopin.sym} -400 880 0 0 {name=p23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=128 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=plate_a8}
T {128 units, half a of bit 8} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=plate_a8}
C {lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=hi8}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {about 90 ps with 0.36 pf at ss_cold} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=hi8}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=plate_a8}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vrefp}
T {rest on vrefp, reset has the track time} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=1.5e-6 l=1.5e-6 m=128 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=plate_b8}
T {128 units, half b of bit 8} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 sig_type=std_logic lab=drive_b8}
C {lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=lo8}
C {lab_pin.sym} 1620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {drives 24 um of gate} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=lo8}
C {lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=drive_b8}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {twice the n width} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 sig_type=std_logic lab=plate_b8}
C {lab_pin.sym} 2380 0 0 0 {name=l22 sig_type=std_logic lab=drive_b8}
C {lab_pin.sym} 2420 30 0 0 {name=l23 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {rest on vrefn, reset has the track time} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M6 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l25 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2780 0 0 0 {name=l26 sig_type=std_logic lab=drive_b8}
C {lab_pin.sym} 2820 30 0 0 {name=l27 sig_type=std_logic lab=plate_b8}
C {lab_pin.sym} 2820 0 0 0 {name=l28 sig_type=std_logic lab=vrefp}
T {moves half b on 0.8 v of drive} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C3 model=cap_cmim w=1.5e-6 l=1.5e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l29 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 330 0 0 {name=l30 sig_type=std_logic lab=plate_a7}
T {64 units, half a of bit 7} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l31 sig_type=std_logic lab=plate_a7}
C {lab_pin.sym} 380 300 0 0 {name=l32 sig_type=std_logic lab=hi7}
C {lab_pin.sym} 420 330 0 0 {name=l33 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {half the bit 8 driver} 340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 300 0 0 {name=l36 sig_type=std_logic lab=hi7}
C {lab_pin.sym} 820 330 0 0 {name=l37 sig_type=std_logic lab=plate_a7}
C {lab_pin.sym} 820 300 0 0 {name=l38 sig_type=std_logic lab=vrefp}
T {rest on vrefp, reset has the track time} 740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C4 model=cap_cmim w=1.5e-6 l=1.5e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l39 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 330 0 0 {name=l40 sig_type=std_logic lab=plate_b7}
T {64 units, half b of bit 7} 1140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 sig_type=std_logic lab=drive_b7}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=lo7}
C {lab_pin.sym} 1620 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {drives 12 um of gate} 1540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=lo7}
C {lab_pin.sym} 2020 330 0 0 {name=l47 sig_type=std_logic lab=drive_b7}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {twice the n width} 1940 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l49 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 2380 300 0 0 {name=l50 sig_type=std_logic lab=drive_b7}
C {lab_pin.sym} 2420 330 0 0 {name=l51 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {rest on vrefn, reset has the track time} 2340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M12 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l53 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2780 300 0 0 {name=l54 sig_type=std_logic lab=drive_b7}
C {lab_pin.sym} 2820 330 0 0 {name=l55 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 2820 300 0 0 {name=l56 sig_type=std_logic lab=vrefp}
T {half the bit 8 driver} 2740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C5 model=cap_cmim w=1.5e-6 l=1.5e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l57 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 630 0 0 {name=l58 sig_type=std_logic lab=plate_a6}
T {32 units, half a of bit 6} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l59 sig_type=std_logic lab=plate_a6}
C {lab_pin.sym} 380 600 0 0 {name=l60 sig_type=std_logic lab=hi6}
C {lab_pin.sym} 420 630 0 0 {name=l61 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {scaled with the load} 340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M14 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l63 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 600 0 0 {name=l64 sig_type=std_logic lab=hi6}
C {lab_pin.sym} 820 630 0 0 {name=l65 sig_type=std_logic lab=plate_a6}
C {lab_pin.sym} 820 600 0 0 {name=l66 sig_type=std_logic lab=vrefp}
T {rest on vrefp, reset has the track time} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C6 model=cap_cmim w=1.5e-6 l=1.5e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l67 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 630 0 0 {name=l68 sig_type=std_logic lab=plate_b6}
T {32 units, half b of bit 6} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l69 sig_type=std_logic lab=drive_b6}
C {lab_pin.sym} 1580 600 0 0 {name=l70 sig_type=std_logic lab=lo6}
C {lab_pin.sym} 1620 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {minimum size} 1540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l74 sig_type=std_logic lab=lo6}
C {lab_pin.sym} 2020 630 0 0 {name=l75 sig_type=std_logic lab=drive_b6}
C {lab_pin.sym} 2020 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {twice the n width} 1940 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l77 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 2380 600 0 0 {name=l78 sig_type=std_logic lab=drive_b6}
C {lab_pin.sym} 2420 630 0 0 {name=l79 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {rest on vrefn, reset has the track time} 2340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M18 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l81 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2780 600 0 0 {name=l82 sig_type=std_logic lab=drive_b6}
C {lab_pin.sym} 2820 630 0 0 {name=l83 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 2820 600 0 0 {name=l84 sig_type=std_logic lab=vrefp}
T {scaled with the load} 2740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C7 model=cap_cmim w=1.5e-6 l=1.5e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l85 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 930 0 0 {name=l86 sig_type=std_logic lab=plate_a5}
T {16 units, half a of bit 5} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l87 sig_type=std_logic lab=plate_a5}
C {lab_pin.sym} 380 900 0 0 {name=l88 sig_type=std_logic lab=hi5}
C {lab_pin.sym} 420 930 0 0 {name=l89 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 900 0 0 {name=l90 sig_type=std_logic lab=vss}
T {scaled with the load} 340 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M20 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l91 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 900 0 0 {name=l92 sig_type=std_logic lab=hi5}
C {lab_pin.sym} 820 930 0 0 {name=l93 sig_type=std_logic lab=plate_a5}
C {lab_pin.sym} 820 900 0 0 {name=l94 sig_type=std_logic lab=vrefp}
T {rest on vrefp, reset has the track time} 740 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C8 model=cap_cmim w=1.5e-6 l=1.5e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l95 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 930 0 0 {name=l96 sig_type=std_logic lab=plate_b5}
T {16 units, half b of bit 5} 1140 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l97 sig_type=std_logic lab=drive_b5}
C {lab_pin.sym} 1580 900 0 0 {name=l98 sig_type=std_logic lab=lo5}
C {lab_pin.sym} 1620 930 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l100 sig_type=std_logic lab=vss}
T {minimum size} 1540 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l102 sig_type=std_logic lab=lo5}
C {lab_pin.sym} 2020 930 0 0 {name=l103 sig_type=std_logic lab=drive_b5}
C {lab_pin.sym} 2020 900 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {twice the n width} 1940 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l105 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 2380 900 0 0 {name=l106 sig_type=std_logic lab=drive_b5}
C {lab_pin.sym} 2420 930 0 0 {name=l107 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 900 0 0 {name=l108 sig_type=std_logic lab=vss}
T {rest on vrefn, reset has the track time} 2340 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=M24 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l109 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2780 900 0 0 {name=l110 sig_type=std_logic lab=drive_b5}
C {lab_pin.sym} 2820 930 0 0 {name=l111 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 2820 900 0 0 {name=l112 sig_type=std_logic lab=vrefp}
T {scaled with the load} 2740 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C9 model=cap_cmim w=1.5e-6 l=1.5e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l113 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1230 0 0 {name=l114 sig_type=std_logic lab=plate_a4}
T {8 units, half a of bit 4} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l115 sig_type=std_logic lab=plate_a4}
C {lab_pin.sym} 380 1200 0 0 {name=l116 sig_type=std_logic lab=hi4}
C {lab_pin.sym} 420 1230 0 0 {name=l117 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 1200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {minimum, load of 8 units or less} 340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l119 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 1200 0 0 {name=l120 sig_type=std_logic lab=hi4}
C {lab_pin.sym} 820 1230 0 0 {name=l121 sig_type=std_logic lab=plate_a4}
C {lab_pin.sym} 820 1200 0 0 {name=l122 sig_type=std_logic lab=vrefp}
T {rest on vrefp, reset has the track time} 740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C10 model=cap_cmim w=1.5e-6 l=1.5e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l123 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 1230 0 0 {name=l124 sig_type=std_logic lab=plate_b4}
T {8 units, half b of bit 4} 1140 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l125 sig_type=std_logic lab=drive_b4}
C {lab_pin.sym} 1580 1200 0 0 {name=l126 sig_type=std_logic lab=lo4}
C {lab_pin.sym} 1620 1230 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l128 sig_type=std_logic lab=vss}
T {minimum size} 1540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l130 sig_type=std_logic lab=lo4}
C {lab_pin.sym} 2020 1230 0 0 {name=l131 sig_type=std_logic lab=drive_b4}
C {lab_pin.sym} 2020 1200 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {twice the n width} 1940 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l133 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 2380 1200 0 0 {name=l134 sig_type=std_logic lab=drive_b4}
C {lab_pin.sym} 2420 1230 0 0 {name=l135 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 1200 0 0 {name=l136 sig_type=std_logic lab=vss}
T {rest on vrefn, reset has the track time} 2340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l137 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2780 1200 0 0 {name=l138 sig_type=std_logic lab=drive_b4}
C {lab_pin.sym} 2820 1230 0 0 {name=l139 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 2820 1200 0 0 {name=l140 sig_type=std_logic lab=vrefp}
T {small load, 1 um is enough} 2740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C11 model=cap_cmim w=1.5e-6 l=1.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l141 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1530 0 0 {name=l142 sig_type=std_logic lab=plate_a3}
T {4 units, half a of bit 3} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l143 sig_type=std_logic lab=plate_a3}
C {lab_pin.sym} 380 1500 0 0 {name=l144 sig_type=std_logic lab=hi3}
C {lab_pin.sym} 420 1530 0 0 {name=l145 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 1500 0 0 {name=l146 sig_type=std_logic lab=vss}
T {minimum, load of 8 units or less} 340 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l147 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 1500 0 0 {name=l148 sig_type=std_logic lab=hi3}
C {lab_pin.sym} 820 1530 0 0 {name=l149 sig_type=std_logic lab=plate_a3}
C {lab_pin.sym} 820 1500 0 0 {name=l150 sig_type=std_logic lab=vrefp}
T {rest on vrefp, reset has the track time} 740 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C12 model=cap_cmim w=1.5e-6 l=1.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l151 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 1530 0 0 {name=l152 sig_type=std_logic lab=plate_b3}
T {4 units, half b of bit 3} 1140 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l153 sig_type=std_logic lab=drive_b3}
C {lab_pin.sym} 1580 1500 0 0 {name=l154 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 1620 1530 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l156 sig_type=std_logic lab=vss}
T {minimum size} 1540 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1500 0 0 {name=l158 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 2020 1530 0 0 {name=l159 sig_type=std_logic lab=drive_b3}
C {lab_pin.sym} 2020 1500 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {twice the n width} 1940 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l161 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 2380 1500 0 0 {name=l162 sig_type=std_logic lab=drive_b3}
C {lab_pin.sym} 2420 1530 0 0 {name=l163 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 1500 0 0 {name=l164 sig_type=std_logic lab=vss}
T {rest on vrefn, reset has the track time} 2340 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l165 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2780 1500 0 0 {name=l166 sig_type=std_logic lab=drive_b3}
C {lab_pin.sym} 2820 1530 0 0 {name=l167 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 2820 1500 0 0 {name=l168 sig_type=std_logic lab=vrefp}
T {small load, 1 um is enough} 2740 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C13 model=cap_cmim w=1.5e-6 l=1.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l169 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1830 0 0 {name=l170 sig_type=std_logic lab=plate_a2}
T {2 units, half a of bit 2} -60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l171 sig_type=std_logic lab=plate_a2}
C {lab_pin.sym} 380 1800 0 0 {name=l172 sig_type=std_logic lab=hi2}
C {lab_pin.sym} 420 1830 0 0 {name=l173 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 1800 0 0 {name=l174 sig_type=std_logic lab=vss}
T {minimum, load of 8 units or less} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l175 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 1800 0 0 {name=l176 sig_type=std_logic lab=hi2}
C {lab_pin.sym} 820 1830 0 0 {name=l177 sig_type=std_logic lab=plate_a2}
C {lab_pin.sym} 820 1800 0 0 {name=l178 sig_type=std_logic lab=vrefp}
T {rest on vrefp, reset has the track time} 740 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=C14 model=cap_cmim w=1.5e-6 l=1.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l179 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 1830 0 0 {name=l180 sig_type=std_logic lab=plate_b2}
T {2 units, half b of bit 2} 1140 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l181 sig_type=std_logic lab=drive_b2}
C {lab_pin.sym} 1580 1800 0 0 {name=l182 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 1620 1830 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l184 sig_type=std_logic lab=vss}
T {minimum size} 1540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l186 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 2020 1830 0 0 {name=l187 sig_type=std_logic lab=drive_b2}
C {lab_pin.sym} 2020 1800 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {twice the n width} 1940 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l189 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 2380 1800 0 0 {name=l190 sig_type=std_logic lab=drive_b2}
C {lab_pin.sym} 2420 1830 0 0 {name=l191 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 1800 0 0 {name=l192 sig_type=std_logic lab=vss}
T {rest on vrefn, reset has the track time} 2340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 0 {name=l193 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2780 1800 0 0 {name=l194 sig_type=std_logic lab=drive_b2}
C {lab_pin.sym} 2820 1830 0 0 {name=l195 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 2820 1800 0 0 {name=l196 sig_type=std_logic lab=vrefp}
T {small load, 1 um is enough} 2740 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C15 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l197 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 2130 0 0 {name=l198 sig_type=std_logic lab=plate_a1}
T {1 units, half a of bit 1} -60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l199 sig_type=std_logic lab=plate_a1}
C {lab_pin.sym} 380 2100 0 0 {name=l200 sig_type=std_logic lab=hi1}
C {lab_pin.sym} 420 2130 0 0 {name=l201 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 2100 0 0 {name=l202 sig_type=std_logic lab=vss}
T {minimum, load of 8 units or less} 340 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l203 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 2100 0 0 {name=l204 sig_type=std_logic lab=hi1}
C {lab_pin.sym} 820 2130 0 0 {name=l205 sig_type=std_logic lab=plate_a1}
C {lab_pin.sym} 820 2100 0 0 {name=l206 sig_type=std_logic lab=vrefp}
T {rest on vrefp, reset has the track time} 740 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=C16 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l207 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 2130 0 0 {name=l208 sig_type=std_logic lab=plate_b1}
T {1 units, half b of bit 1} 1140 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l209 sig_type=std_logic lab=drive_b1}
C {lab_pin.sym} 1580 2100 0 0 {name=l210 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 1620 2130 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2100 0 0 {name=l212 sig_type=std_logic lab=vss}
T {minimum size} 1540 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 2100 0 0 {name=l214 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 2020 2130 0 0 {name=l215 sig_type=std_logic lab=drive_b1}
C {lab_pin.sym} 2020 2100 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {twice the n width} 1940 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l217 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 2380 2100 0 0 {name=l218 sig_type=std_logic lab=drive_b1}
C {lab_pin.sym} 2420 2130 0 0 {name=l219 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 2100 0 0 {name=l220 sig_type=std_logic lab=vss}
T {rest on vrefn, reset has the track time} 2340 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 0 {name=l221 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2780 2100 0 0 {name=l222 sig_type=std_logic lab=drive_b1}
C {lab_pin.sym} 2820 2130 0 0 {name=l223 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 2820 2100 0 0 {name=l224 sig_type=std_logic lab=vrefp}
T {small load, 1 um is enough} 2740 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C17 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l225 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 2430 0 0 {name=l226 sig_type=std_logic lab=plate0}
T {one unit, bit 0} -60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l227 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 380 2400 0 0 {name=l228 sig_type=std_logic lab=hi0}
C {lab_pin.sym} 420 2430 0 0 {name=l229 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 2400 0 0 {name=l230 sig_type=std_logic lab=vss}
T {one unit load} 340 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l231 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 2400 0 0 {name=l232 sig_type=std_logic lab=hi0}
C {lab_pin.sym} 820 2430 0 0 {name=l233 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 820 2400 0 0 {name=l234 sig_type=std_logic lab=vrefp}
T {one unit load} 740 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l235 sig_type=std_logic lab=spare0}
C {lab_pin.sym} 1180 2400 0 0 {name=l236 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 1220 2430 0 0 {name=l237 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 2400 0 0 {name=l238 sig_type=std_logic lab=vss}
T {copy of the bit 0 driver, drives nothing} 1140 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l239 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1580 2400 0 0 {name=l240 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 1620 2430 0 0 {name=l241 sig_type=std_logic lab=spare0}
C {lab_pin.sym} 1620 2400 0 0 {name=l242 sig_type=std_logic lab=vrefp}
T {copy of the bit 0 driver, drives nothing} 1540 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2400 0 0 {name=C18 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 0 {name=l243 sig_type=std_logic lab=top}
C {lab_pin.sym} 2000 2430 0 0 {name=l244 sig_type=std_logic lab=vrefn}
T {dummy unit, fixed on vrefn} 1940 2460 0 0 0.2 0.2 {}
C {capa.sym} 0 2700 0 0 {name=Cw_top m=1 value=10f}
C {lab_pin.sym} 0 2670 0 0 {name=l245 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 2730 0 0 {name=l246 sig_type=std_logic lab=vss}
T {wire estimate} -60 2760 0 0 0.2 0.2 {}
C {capa.sym} 400 2700 0 0 {name=Cw_plate_a8 m=1 value=3f}
C {lab_pin.sym} 400 2670 0 0 {name=l247 sig_type=std_logic lab=plate_a8}
C {lab_pin.sym} 400 2730 0 0 {name=l248 sig_type=std_logic lab=vss}
T {wire estimate} 340 2760 0 0 0.2 0.2 {}
C {capa.sym} 800 2700 0 0 {name=Cw_plate_b8 m=1 value=3f}
C {lab_pin.sym} 800 2670 0 0 {name=l249 sig_type=std_logic lab=plate_b8}
C {lab_pin.sym} 800 2730 0 0 {name=l250 sig_type=std_logic lab=vss}
T {wire estimate} 740 2760 0 0 0.2 0.2 {}
C {capa.sym} 1200 2700 0 0 {name=Cw_plate_a7 m=1 value=2f}
C {lab_pin.sym} 1200 2670 0 0 {name=l251 sig_type=std_logic lab=plate_a7}
C {lab_pin.sym} 1200 2730 0 0 {name=l252 sig_type=std_logic lab=vss}
T {wire estimate} 1140 2760 0 0 0.2 0.2 {}
C {capa.sym} 1600 2700 0 0 {name=Cw_plate_b7 m=1 value=2f}
C {lab_pin.sym} 1600 2670 0 0 {name=l253 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 1600 2730 0 0 {name=l254 sig_type=std_logic lab=vss}
T {wire estimate} 1540 2760 0 0 0.2 0.2 {}
C {capa.sym} 2000 2700 0 0 {name=Cw_drive_b8 m=1 value=2f}
C {lab_pin.sym} 2000 2670 0 0 {name=l255 sig_type=std_logic lab=drive_b8}
C {lab_pin.sym} 2000 2730 0 0 {name=l256 sig_type=std_logic lab=vss}
T {wire estimate} 1940 2760 0 0 0.2 0.2 {}
C {capa.sym} 2400 2700 0 0 {name=Cw_hi8 m=1 value=4f}
C {lab_pin.sym} 2400 2670 0 0 {name=l257 sig_type=std_logic lab=hi8}
C {lab_pin.sym} 2400 2730 0 0 {name=l258 sig_type=std_logic lab=vss}
T {wire estimate} 2340 2760 0 0 0.2 0.2 {}
C {capa.sym} 2800 2700 0 0 {name=Cw_lo8 m=1 value=4f}
C {lab_pin.sym} 2800 2670 0 0 {name=l259 sig_type=std_logic lab=lo8}
C {lab_pin.sym} 2800 2730 0 0 {name=l260 sig_type=std_logic lab=vss}
T {wire estimate} 2740 2760 0 0 0.2 0.2 {}
