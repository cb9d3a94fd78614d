v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=ip}
C {iopin.sym} -300 -160 0 1 {name=p2 lab=in}
C {iopin.sym} -300 -120 0 1 {name=p3 lab=trim5}
C {iopin.sym} -300 -80 0 1 {name=p4 lab=trim4}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=trim3}
C {iopin.sym} -300 0 0 1 {name=p6 lab=trim2}
C {iopin.sym} -300 40 0 1 {name=p7 lab=trim1}
C {iopin.sym} -300 80 0 1 {name=p8 lab=trim0}
C {iopin.sym} -300 120 0 1 {name=p9 lab=cal}
C {iopin.sym} -300 160 0 1 {name=p10 lab=vdd}
C {iopin.sym} -300 200 0 1 {name=p11 lab=vss}
T {pmos gate capacitors on ip and in, switched by their source and drain:
inverted (large) with the node at vdd, depleted (small) at ground} -300 -400 0 0 0.3 0.3 {}
T {bit 0} 3500 -280 0 0 0.3 0.3 {}
N 3500 -200 3960 -200 {}
C {lab_pin.sym} 3500 -200 0 0 {name=l0_1 lab=vdd}
N 3500 120 3960 120 {}
C {lab_pin.sym} 3500 120 0 0 {name=l0_2 lab=vss}
N 3500 300 3960 300 {}
C {lab_pin.sym} 3500 300 0 0 {name=l0_3 lab=vdd}
N 3500 620 3960 620 {}
C {lab_pin.sym} 3500 620 0 0 {name=l0_4 lab=vss}
C {lab_pin.sym} 3500 -40 0 0 {name=l0_5 lab=trim0}
N 3500 -40 3560 -40 {}
N 3520 -40 3520 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=MPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 20 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -100 0 1 {name=l0_6 lab=vdd}
C {lab_pin.sym} 3620 20 0 1 {name=l0_7 lab=vss}
N 3620 -200 3620 -130 {}
N 3620 -70 3620 -40 {}
N 3620 -40 3620 -10 {}
N 3620 50 3620 120 {}
N 3580 -100 3560 -100 {}
N 3560 -100 3560 20 {}
N 3560 20 3580 20 {}
N 3620 -40 3680 -40 {}
C {lab_pin.sym} 3650 -40 0 0 {name=l0_8 lab=trimb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -100 0 0 {name=MPDP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 20 0 0 {name=MNDP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 -100 0 1 {name=l0_9 lab=vdd}
C {lab_pin.sym} 3740 20 0 1 {name=l0_10 lab=vss}
N 3740 -200 3740 -130 {}
N 3740 -70 3740 -40 {}
N 3740 -40 3740 -10 {}
N 3740 50 3740 120 {}
N 3700 -100 3680 -100 {}
N 3680 -100 3680 20 {}
N 3680 20 3700 20 {}
N 3740 -40 3780 -40 {}
N 3780 -40 3780 -90 {}
N 3780 -90 3900 -90 {}
N 3900 -90 3900 -70 {}
N 3900 -10 3900 10 {}
N 3900 10 3780 10 {}
N 3780 10 3780 -40 {}
C {lab_pin.sym} 3840 -90 0 0 {name=l0_11 lab=tp0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -40 0 0 {name=MCP0 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3900 -40 0 1 {name=l0_12 lab=vdd}
N 3860 -40 3830 -40 {}
C {lab_pin.sym} 3830 -40 0 0 {name=l0_13 lab=ip}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 400 0 0 {name=MPDN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 520 0 0 {name=MNDN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 400 0 1 {name=l0_14 lab=vdd}
C {lab_pin.sym} 3740 520 0 1 {name=l0_15 lab=vss}
N 3740 300 3740 370 {}
N 3740 430 3740 460 {}
N 3740 460 3740 490 {}
N 3740 550 3740 620 {}
N 3700 400 3680 400 {}
N 3680 400 3680 520 {}
N 3680 520 3700 520 {}
N 3520 460 3680 460 {}
N 3740 460 3780 460 {}
N 3780 460 3780 410 {}
N 3780 410 3900 410 {}
N 3900 410 3900 430 {}
N 3900 490 3900 510 {}
N 3900 510 3780 510 {}
N 3780 510 3780 460 {}
C {lab_pin.sym} 3840 410 0 0 {name=l0_16 lab=tn0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 460 0 0 {name=MCN0 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3900 460 0 1 {name=l0_17 lab=vdd}
N 3860 460 3830 460 {}
C {lab_pin.sym} 3830 460 0 0 {name=l0_18 lab=in}
T {complement for the p side} 3560 150 0 0 0.2 0.2 {}
T {bit 1} 2800 -280 0 0 0.3 0.3 {}
N 2800 -200 3260 -200 {}
C {lab_pin.sym} 2800 -200 0 0 {name=l1_1 lab=vdd}
N 2800 120 3260 120 {}
C {lab_pin.sym} 2800 120 0 0 {name=l1_2 lab=vss}
N 2800 300 3260 300 {}
C {lab_pin.sym} 2800 300 0 0 {name=l1_3 lab=vdd}
N 2800 620 3260 620 {}
C {lab_pin.sym} 2800 620 0 0 {name=l1_4 lab=vss}
C {lab_pin.sym} 2800 -40 0 0 {name=l1_5 lab=trim1}
N 2800 -40 2860 -40 {}
N 2820 -40 2820 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 20 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -100 0 1 {name=l1_6 lab=vdd}
C {lab_pin.sym} 2920 20 0 1 {name=l1_7 lab=vss}
N 2920 -200 2920 -130 {}
N 2920 -70 2920 -40 {}
N 2920 -40 2920 -10 {}
N 2920 50 2920 120 {}
N 2880 -100 2860 -100 {}
N 2860 -100 2860 20 {}
N 2860 20 2880 20 {}
N 2920 -40 2980 -40 {}
C {lab_pin.sym} 2950 -40 0 0 {name=l1_8 lab=trimb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -100 0 0 {name=MPDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 20 0 0 {name=MNDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 -100 0 1 {name=l1_9 lab=vdd}
C {lab_pin.sym} 3040 20 0 1 {name=l1_10 lab=vss}
N 3040 -200 3040 -130 {}
N 3040 -70 3040 -40 {}
N 3040 -40 3040 -10 {}
N 3040 50 3040 120 {}
N 3000 -100 2980 -100 {}
N 2980 -100 2980 20 {}
N 2980 20 3000 20 {}
N 3040 -40 3080 -40 {}
N 3080 -40 3080 -90 {}
N 3080 -90 3200 -90 {}
N 3200 -90 3200 -70 {}
N 3200 -10 3200 10 {}
N 3200 10 3080 10 {}
N 3080 10 3080 -40 {}
C {lab_pin.sym} 3140 -90 0 0 {name=l1_11 lab=tp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -40 0 0 {name=MCP1 l=0.18u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 -40 0 1 {name=l1_12 lab=vdd}
N 3160 -40 3130 -40 {}
C {lab_pin.sym} 3130 -40 0 0 {name=l1_13 lab=ip}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 400 0 0 {name=MPDN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 520 0 0 {name=MNDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 400 0 1 {name=l1_14 lab=vdd}
C {lab_pin.sym} 3040 520 0 1 {name=l1_15 lab=vss}
N 3040 300 3040 370 {}
N 3040 430 3040 460 {}
N 3040 460 3040 490 {}
N 3040 550 3040 620 {}
N 3000 400 2980 400 {}
N 2980 400 2980 520 {}
N 2980 520 3000 520 {}
N 2820 460 2980 460 {}
N 3040 460 3080 460 {}
N 3080 460 3080 410 {}
N 3080 410 3200 410 {}
N 3200 410 3200 430 {}
N 3200 490 3200 510 {}
N 3200 510 3080 510 {}
N 3080 510 3080 460 {}
C {lab_pin.sym} 3140 410 0 0 {name=l1_16 lab=tn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 460 0 0 {name=MCN1 l=0.18u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 460 0 1 {name=l1_17 lab=vdd}
N 3160 460 3130 460 {}
C {lab_pin.sym} 3130 460 0 0 {name=l1_18 lab=in}
T {bit 2} 2100 -280 0 0 0.3 0.3 {}
N 2100 -200 2560 -200 {}
C {lab_pin.sym} 2100 -200 0 0 {name=l2_1 lab=vdd}
N 2100 120 2560 120 {}
C {lab_pin.sym} 2100 120 0 0 {name=l2_2 lab=vss}
N 2100 300 2560 300 {}
C {lab_pin.sym} 2100 300 0 0 {name=l2_3 lab=vdd}
N 2100 620 2560 620 {}
C {lab_pin.sym} 2100 620 0 0 {name=l2_4 lab=vss}
C {lab_pin.sym} 2100 -40 0 0 {name=l2_5 lab=trim2}
N 2100 -40 2160 -40 {}
N 2120 -40 2120 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 20 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -100 0 1 {name=l2_6 lab=vdd}
C {lab_pin.sym} 2220 20 0 1 {name=l2_7 lab=vss}
N 2220 -200 2220 -130 {}
N 2220 -70 2220 -40 {}
N 2220 -40 2220 -10 {}
N 2220 50 2220 120 {}
N 2180 -100 2160 -100 {}
N 2160 -100 2160 20 {}
N 2160 20 2180 20 {}
N 2220 -40 2280 -40 {}
C {lab_pin.sym} 2250 -40 0 0 {name=l2_8 lab=trimb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -100 0 0 {name=MPDP2 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 20 0 0 {name=MNDP2 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -100 0 1 {name=l2_9 lab=vdd}
C {lab_pin.sym} 2340 20 0 1 {name=l2_10 lab=vss}
N 2340 -200 2340 -130 {}
N 2340 -70 2340 -40 {}
N 2340 -40 2340 -10 {}
N 2340 50 2340 120 {}
N 2300 -100 2280 -100 {}
N 2280 -100 2280 20 {}
N 2280 20 2300 20 {}
N 2340 -40 2380 -40 {}
N 2380 -40 2380 -90 {}
N 2380 -90 2500 -90 {}
N 2500 -90 2500 -70 {}
N 2500 -10 2500 10 {}
N 2500 10 2380 10 {}
N 2380 10 2380 -40 {}
C {lab_pin.sym} 2440 -90 0 0 {name=l2_11 lab=tp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -40 0 0 {name=MCP2 l=0.18u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -40 0 1 {name=l2_12 lab=vdd}
N 2460 -40 2430 -40 {}
C {lab_pin.sym} 2430 -40 0 0 {name=l2_13 lab=ip}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 400 0 0 {name=MPDN2 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 520 0 0 {name=MNDN2 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 400 0 1 {name=l2_14 lab=vdd}
C {lab_pin.sym} 2340 520 0 1 {name=l2_15 lab=vss}
N 2340 300 2340 370 {}
N 2340 430 2340 460 {}
N 2340 460 2340 490 {}
N 2340 550 2340 620 {}
N 2300 400 2280 400 {}
N 2280 400 2280 520 {}
N 2280 520 2300 520 {}
N 2120 460 2280 460 {}
N 2340 460 2380 460 {}
N 2380 460 2380 410 {}
N 2380 410 2500 410 {}
N 2500 410 2500 430 {}
N 2500 490 2500 510 {}
N 2500 510 2380 510 {}
N 2380 510 2380 460 {}
C {lab_pin.sym} 2440 410 0 0 {name=l2_16 lab=tn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 460 0 0 {name=MCN2 l=0.18u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 460 0 1 {name=l2_17 lab=vdd}
N 2460 460 2430 460 {}
C {lab_pin.sym} 2430 460 0 0 {name=l2_18 lab=in}
T {bit 3} 1400 -280 0 0 0.3 0.3 {}
N 1400 -200 1860 -200 {}
C {lab_pin.sym} 1400 -200 0 0 {name=l3_1 lab=vdd}
N 1400 120 1860 120 {}
C {lab_pin.sym} 1400 120 0 0 {name=l3_2 lab=vss}
N 1400 300 1860 300 {}
C {lab_pin.sym} 1400 300 0 0 {name=l3_3 lab=vdd}
N 1400 620 1860 620 {}
C {lab_pin.sym} 1400 620 0 0 {name=l3_4 lab=vss}
C {lab_pin.sym} 1400 -40 0 0 {name=l3_5 lab=trim3}
N 1400 -40 1460 -40 {}
N 1420 -40 1420 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 20 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -100 0 1 {name=l3_6 lab=vdd}
C {lab_pin.sym} 1520 20 0 1 {name=l3_7 lab=vss}
N 1520 -200 1520 -130 {}
N 1520 -70 1520 -40 {}
N 1520 -40 1520 -10 {}
N 1520 50 1520 120 {}
N 1480 -100 1460 -100 {}
N 1460 -100 1460 20 {}
N 1460 20 1480 20 {}
N 1520 -40 1580 -40 {}
C {lab_pin.sym} 1550 -40 0 0 {name=l3_8 lab=trimb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -100 0 0 {name=MPDP3 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 20 0 0 {name=MNDP3 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -100 0 1 {name=l3_9 lab=vdd}
C {lab_pin.sym} 1640 20 0 1 {name=l3_10 lab=vss}
N 1640 -200 1640 -130 {}
N 1640 -70 1640 -40 {}
N 1640 -40 1640 -10 {}
N 1640 50 1640 120 {}
N 1600 -100 1580 -100 {}
N 1580 -100 1580 20 {}
N 1580 20 1600 20 {}
N 1640 -40 1680 -40 {}
N 1680 -40 1680 -90 {}
N 1680 -90 1800 -90 {}
N 1800 -90 1800 -70 {}
N 1800 -10 1800 10 {}
N 1800 10 1680 10 {}
N 1680 10 1680 -40 {}
C {lab_pin.sym} 1740 -90 0 0 {name=l3_11 lab=tp3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -40 0 0 {name=MCP3 l=0.18u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -40 0 1 {name=l3_12 lab=vdd}
N 1760 -40 1730 -40 {}
C {lab_pin.sym} 1730 -40 0 0 {name=l3_13 lab=ip}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 400 0 0 {name=MPDN3 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 520 0 0 {name=MNDN3 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 400 0 1 {name=l3_14 lab=vdd}
C {lab_pin.sym} 1640 520 0 1 {name=l3_15 lab=vss}
N 1640 300 1640 370 {}
N 1640 430 1640 460 {}
N 1640 460 1640 490 {}
N 1640 550 1640 620 {}
N 1600 400 1580 400 {}
N 1580 400 1580 520 {}
N 1580 520 1600 520 {}
N 1420 460 1580 460 {}
N 1640 460 1680 460 {}
N 1680 460 1680 410 {}
N 1680 410 1800 410 {}
N 1800 410 1800 430 {}
N 1800 490 1800 510 {}
N 1800 510 1680 510 {}
N 1680 510 1680 460 {}
C {lab_pin.sym} 1740 410 0 0 {name=l3_16 lab=tn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 460 0 0 {name=MCN3 l=0.18u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 460 0 1 {name=l3_17 lab=vdd}
N 1760 460 1730 460 {}
C {lab_pin.sym} 1730 460 0 0 {name=l3_18 lab=in}
T {bit 4} 700 -280 0 0 0.3 0.3 {}
N 700 -200 1160 -200 {}
C {lab_pin.sym} 700 -200 0 0 {name=l4_1 lab=vdd}
N 700 120 1160 120 {}
C {lab_pin.sym} 700 120 0 0 {name=l4_2 lab=vss}
N 700 300 1160 300 {}
C {lab_pin.sym} 700 300 0 0 {name=l4_3 lab=vdd}
N 700 620 1160 620 {}
C {lab_pin.sym} 700 620 0 0 {name=l4_4 lab=vss}
C {lab_pin.sym} 700 -40 0 0 {name=l4_5 lab=trim4}
N 700 -40 760 -40 {}
N 720 -40 720 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MNB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -100 0 1 {name=l4_6 lab=vdd}
C {lab_pin.sym} 820 20 0 1 {name=l4_7 lab=vss}
N 820 -200 820 -130 {}
N 820 -70 820 -40 {}
N 820 -40 820 -10 {}
N 820 50 820 120 {}
N 780 -100 760 -100 {}
N 760 -100 760 20 {}
N 760 20 780 20 {}
N 820 -40 880 -40 {}
C {lab_pin.sym} 850 -40 0 0 {name=l4_8 lab=trimb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 0 {name=MPDP4 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 20 0 0 {name=MNDP4 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -100 0 1 {name=l4_9 lab=vdd}
C {lab_pin.sym} 940 20 0 1 {name=l4_10 lab=vss}
N 940 -200 940 -130 {}
N 940 -70 940 -40 {}
N 940 -40 940 -10 {}
N 940 50 940 120 {}
N 900 -100 880 -100 {}
N 880 -100 880 20 {}
N 880 20 900 20 {}
N 940 -40 980 -40 {}
N 980 -40 980 -90 {}
N 980 -90 1100 -90 {}
N 1100 -90 1100 -70 {}
N 1100 -10 1100 10 {}
N 1100 10 980 10 {}
N 980 10 980 -40 {}
C {lab_pin.sym} 1040 -90 0 0 {name=l4_11 lab=tp4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -40 0 0 {name=MCP4 l=0.18u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -40 0 1 {name=l4_12 lab=vdd}
N 1060 -40 1030 -40 {}
C {lab_pin.sym} 1030 -40 0 0 {name=l4_13 lab=ip}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 400 0 0 {name=MPDN4 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 520 0 0 {name=MNDN4 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 400 0 1 {name=l4_14 lab=vdd}
C {lab_pin.sym} 940 520 0 1 {name=l4_15 lab=vss}
N 940 300 940 370 {}
N 940 430 940 460 {}
N 940 460 940 490 {}
N 940 550 940 620 {}
N 900 400 880 400 {}
N 880 400 880 520 {}
N 880 520 900 520 {}
N 720 460 880 460 {}
N 940 460 980 460 {}
N 980 460 980 410 {}
N 980 410 1100 410 {}
N 1100 410 1100 430 {}
N 1100 490 1100 510 {}
N 1100 510 980 510 {}
N 980 510 980 460 {}
C {lab_pin.sym} 1040 410 0 0 {name=l4_16 lab=tn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 460 0 0 {name=MCN4 l=0.18u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 460 0 1 {name=l4_17 lab=vdd}
N 1060 460 1030 460 {}
C {lab_pin.sym} 1030 460 0 0 {name=l4_18 lab=in}
T {bit 5} 0 -280 0 0 0.3 0.3 {}
N 0 -200 460 -200 {}
C {lab_pin.sym} 0 -200 0 0 {name=l5_1 lab=vdd}
N 0 120 460 120 {}
C {lab_pin.sym} 0 120 0 0 {name=l5_2 lab=vss}
N 0 300 460 300 {}
C {lab_pin.sym} 0 300 0 0 {name=l5_3 lab=vdd}
N 0 620 460 620 {}
C {lab_pin.sym} 0 620 0 0 {name=l5_4 lab=vss}
C {lab_pin.sym} 0 -40 0 0 {name=l5_5 lab=trim5}
N 0 -40 60 -40 {}
N 20 -40 20 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPB5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MNB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -100 0 1 {name=l5_6 lab=vdd}
C {lab_pin.sym} 120 20 0 1 {name=l5_7 lab=vss}
N 120 -200 120 -130 {}
N 120 -70 120 -40 {}
N 120 -40 120 -10 {}
N 120 50 120 120 {}
N 80 -100 60 -100 {}
N 60 -100 60 20 {}
N 60 20 80 20 {}
N 120 -40 180 -40 {}
C {lab_pin.sym} 150 -40 0 0 {name=l5_8 lab=trimb5}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -100 0 0 {name=MPDP5 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 20 0 0 {name=MNDP5 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -100 0 1 {name=l5_9 lab=vdd}
C {lab_pin.sym} 240 20 0 1 {name=l5_10 lab=vss}
N 240 -200 240 -130 {}
N 240 -70 240 -40 {}
N 240 -40 240 -10 {}
N 240 50 240 120 {}
N 200 -100 180 -100 {}
N 180 -100 180 20 {}
N 180 20 200 20 {}
N 240 -40 280 -40 {}
N 280 -40 280 -90 {}
N 280 -90 400 -90 {}
N 400 -90 400 -70 {}
N 400 -10 400 10 {}
N 400 10 280 10 {}
N 280 10 280 -40 {}
C {lab_pin.sym} 340 -90 0 0 {name=l5_11 lab=tp5}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -40 0 0 {name=MCP5 l=0.18u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -40 0 1 {name=l5_12 lab=vdd}
N 360 -40 330 -40 {}
C {lab_pin.sym} 330 -40 0 0 {name=l5_13 lab=ip}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 400 0 0 {name=MPDN5 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=MNDN5 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 400 0 1 {name=l5_14 lab=vdd}
C {lab_pin.sym} 240 520 0 1 {name=l5_15 lab=vss}
N 240 300 240 370 {}
N 240 430 240 460 {}
N 240 460 240 490 {}
N 240 550 240 620 {}
N 200 400 180 400 {}
N 180 400 180 520 {}
N 180 520 200 520 {}
N 20 460 180 460 {}
N 240 460 280 460 {}
N 280 460 280 410 {}
N 280 410 400 410 {}
N 400 410 400 430 {}
N 400 490 400 510 {}
N 400 510 280 510 {}
N 280 510 280 460 {}
C {lab_pin.sym} 340 410 0 0 {name=l5_16 lab=tn5}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 460 0 0 {name=MCN5 l=0.18u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 460 0 1 {name=l5_17 lab=vdd}
N 360 460 330 460 {}
C {lab_pin.sym} 330 460 0 0 {name=l5_18 lab=in}
T {drivers scale with the units,
equal rc on both sides} 150 150 0 0 0.2 0.2 {}
T {units switched by the code: 32 fingers of 0.3u x 0.18u} 300 60 0 0 0.2 0.2 {}
T {calibration half step and fixed units} 4200 -280 0 0 0.3 0.3 {}
N 4200 -200 4660 -200 {}
C {lab_pin.sym} 4200 -200 0 0 {name=lc_1 lab=vdd}
N 4200 120 4660 120 {}
C {lab_pin.sym} 4200 120 0 0 {name=lc_2 lab=vss}
C {lab_pin.sym} 4200 -40 0 0 {name=lc_5 lab=cal}
N 4200 -40 4260 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -100 0 0 {name=MPBC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 20 0 0 {name=MNBC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -100 0 1 {name=lc_6 lab=vdd}
C {lab_pin.sym} 4320 20 0 1 {name=lc_7 lab=vss}
N 4320 -200 4320 -130 {}
N 4320 -70 4320 -40 {}
N 4320 -40 4320 -10 {}
N 4320 50 4320 120 {}
N 4280 -100 4260 -100 {}
N 4260 -100 4260 20 {}
N 4260 20 4280 20 {}
N 4320 -40 4380 -40 {}
C {lab_pin.sym} 4350 -40 0 0 {name=lc_8 lab=calb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -100 0 0 {name=MPDNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 20 0 0 {name=MNDNC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 -100 0 1 {name=lc_9 lab=vdd}
C {lab_pin.sym} 4440 20 0 1 {name=lc_10 lab=vss}
N 4440 -200 4440 -130 {}
N 4440 -70 4440 -40 {}
N 4440 -40 4440 -10 {}
N 4440 50 4440 120 {}
N 4400 -100 4380 -100 {}
N 4380 -100 4380 20 {}
N 4380 20 4400 20 {}
N 4440 -40 4480 -40 {}
N 4480 -40 4480 -90 {}
N 4480 -90 4600 -90 {}
N 4600 -90 4600 -70 {}
N 4600 -10 4600 10 {}
N 4600 10 4480 10 {}
N 4480 10 4480 -40 {}
C {lab_pin.sym} 4540 -90 0 0 {name=lc_11 lab=tnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 -40 0 0 {name=MCNC l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4600 -40 0 1 {name=lc_12 lab=vdd}
N 4560 -40 4530 -40 {}
C {lab_pin.sym} 4530 -40 0 0 {name=lc_13 lab=in}
T {adds half a trim step on in while cal is high} 4640 60 0 0 0.2 0.2 {}
N 4200 300 4660 300 {}
C {lab_pin.sym} 4200 300 0 0 {name=lc_1 lab=vdd}
N 4200 620 4660 620 {}
C {lab_pin.sym} 4200 620 0 0 {name=lc_2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 400 0 0 {name=MPDPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 520 0 0 {name=MNDPC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 400 0 1 {name=lc_3 lab=vdd}
C {lab_pin.sym} 4440 520 0 1 {name=lc_4 lab=vss}
N 4440 300 4440 370 {}
N 4440 430 4440 460 {}
N 4440 460 4440 490 {}
N 4440 550 4440 620 {}
N 4400 400 4380 400 {}
N 4380 400 4380 520 {}
N 4380 520 4400 520 {}
N 4360 460 4380 460 {}
C {lab_pin.sym} 4360 460 0 0 {name=lc_5 lab=vdd}
N 4440 460 4480 460 {}
N 4480 460 4480 410 {}
N 4480 410 4600 410 {}
N 4600 410 4600 430 {}
N 4600 490 4600 510 {}
N 4600 510 4480 510 {}
N 4480 510 4480 460 {}
C {lab_pin.sym} 4540 410 0 0 {name=lc_6 lab=tpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 460 0 0 {name=MCPC l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4600 460 0 1 {name=lc_7 lab=vdd}
N 4560 460 4530 460 {}
C {lab_pin.sym} 4530 460 0 0 {name=lc_8 lab=ip}
T {dummy of the cal unit, never inverted} 4640 480 0 0 0.2 0.2 {}
N 4200 800 4660 800 {}
C {lab_pin.sym} 4200 800 0 0 {name=lf_1 lab=vdd}
N 4200 1120 4660 1120 {}
C {lab_pin.sym} 4200 1120 0 0 {name=lf_2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 900 0 0 {name=MPDNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 1020 0 0 {name=MNDNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 900 0 1 {name=lf_3 lab=vdd}
C {lab_pin.sym} 4440 1020 0 1 {name=lf_4 lab=vss}
N 4440 800 4440 870 {}
N 4440 930 4440 960 {}
N 4440 960 4440 990 {}
N 4440 1050 4440 1120 {}
N 4400 900 4380 900 {}
N 4380 900 4380 1020 {}
N 4380 1020 4400 1020 {}
N 4360 960 4380 960 {}
C {lab_pin.sym} 4360 960 0 0 {name=lf_5 lab=vss}
N 4440 960 4480 960 {}
N 4480 960 4480 910 {}
N 4480 910 4600 910 {}
N 4600 910 4600 930 {}
N 4600 990 4600 1010 {}
N 4600 1010 4480 1010 {}
N 4480 1010 4480 960 {}
C {lab_pin.sym} 4540 910 0 0 {name=lf_6 lab=tnf}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 960 0 0 {name=MCNF l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4600 960 0 1 {name=lf_7 lab=vdd}
N 4560 960 4530 960 {}
C {lab_pin.sym} 4530 960 0 0 {name=lf_8 lab=in}
T {fixed unit balances code 32} 4640 980 0 0 0.2 0.2 {}
N 4200 1300 4660 1300 {}
C {lab_pin.sym} 4200 1300 0 0 {name=lg_1 lab=vdd}
N 4200 1620 4660 1620 {}
C {lab_pin.sym} 4200 1620 0 0 {name=lg_2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 1400 0 0 {name=MPDPF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 1520 0 0 {name=MNDPF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 1400 0 1 {name=lg_3 lab=vdd}
C {lab_pin.sym} 4440 1520 0 1 {name=lg_4 lab=vss}
N 4440 1300 4440 1370 {}
N 4440 1430 4440 1460 {}
N 4440 1460 4440 1490 {}
N 4440 1550 4440 1620 {}
N 4400 1400 4380 1400 {}
N 4380 1400 4380 1520 {}
N 4380 1520 4400 1520 {}
N 4360 1460 4380 1460 {}
C {lab_pin.sym} 4360 1460 0 0 {name=lg_5 lab=vdd}
N 4440 1460 4480 1460 {}
N 4480 1460 4480 1410 {}
N 4480 1410 4600 1410 {}
N 4600 1410 4600 1430 {}
N 4600 1490 4600 1510 {}
N 4600 1510 4480 1510 {}
N 4480 1510 4480 1460 {}
C {lab_pin.sym} 4540 1410 0 0 {name=lg_6 lab=tpf}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 1460 0 0 {name=MCPF l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4600 1460 0 1 {name=lg_7 lab=vdd}
N 4560 1460 4530 1460 {}
C {lab_pin.sym} 4530 1460 0 0 {name=lg_8 lab=ip}
T {dummy, never inverted} 4640 1480 0 0 0.2 0.2 {}
