v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 520 20 0 1 {name=p1 lab=inp}
C {iopin.sym} 880 20 0 0 {name=p2 lab=inn}
C {iopin.sym} 640 80 0 0 {name=p3 lab=ip}
C {iopin.sym} 760 80 0 1 {name=p4 lab=in}
C {iopin.sym} 1560 -240 0 1 {name=p5 lab=amp}
C {iopin.sym} 1560 -220 0 1 {name=p6 lab=ampb}
C {iopin.sym} 1560 -200 0 1 {name=p7 lab=lat}
C {iopin.sym} 1560 -180 0 1 {name=p8 lab=clrb}
C {iopin.sym} 400 -70 0 0 {name=p9 lab=tg}
C {iopin.sym} 1840 -60 0 0 {name=p10 lab=outp}
C {iopin.sym} 2540 -60 0 0 {name=p11 lab=outn}
C {iopin.sym} 0 -200 0 1 {name=p12 lab=vdd}
C {iopin.sym} 0 200 0 1 {name=p13 lab=vss}
T {bias: tail current from rppd, on only while amplifying} 0 -280 0 0 0.3 0.3 {}
T {pmos pre-amplifier integrating onto ip and in} 500 -280 0 0 0.3 0.3 {}
T {double-tail latch} 1000 -280 0 0 0.3 0.3 {}
T {hold stage: nand latches, cleared by clrb} 1600 -280 0 0 0.3 0.3 {}
N 0 -200 420 -200 {lab=vdd}
N 0 200 420 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MPREF l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference diode, half the tail} 130 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -120 0 1 {name=l1 lab=vdd}
N 120 -200 120 -150 {lab=vdd}
N 80 -120 60 -120 {lab=tg}
N 60 -120 60 -70 {lab=tg}
N 60 -70 120 -70 {lab=tg}
N 120 -90 120 -70 {lab=tg}
N 120 -70 120 0 {lab=tg}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -120 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail off outside amplify} 270 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -120 0 0 {name=l3 lab=amp}
N 260 -200 260 -150 {lab=vdd}
N 260 -90 260 -70 {lab=tg}
N 120 -70 260 -70 {lab=tg}
C {sg13g2_pr/cap_cmim.sym} 340 -100 0 0 {name=CK model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {kicks tg near its bias at the edge} 350 -150 0 0 0.2 0.2 {}
N 340 -130 340 -160 {lab=ampb}
C {lab_pin.sym} 340 -160 0 0 {name=l4 lab=ampb}
N 260 -70 340 -70 {lab=tg}
N 340 -70 400 -70 {lab=tg}
C {sg13g2_pr/rppd.sym} 120 30 0 0 {name=R1 model=rppd w=0.5e-6 l=9e-6 b=0 m=1 body=vss spiceprefix=X}
T {sets tail current against the drawn ip and in} 140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MNREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference on only while amplifying} 130 130 0 0 0.2 0.2 {}
N 120 60 120 90 {lab=nref}
C {lab_pin.sym} 80 120 0 0 {name=l5 lab=amp}
C {lab_pin.sym} 120 120 0 1 {name=l6 lab=vss}
N 120 150 120 200 {lab=vss}
N 400 -70 400 -120 {lab=tg}
N 400 -120 660 -120 {lab=tg}
N 500 -200 900 -200 {lab=vdd}
C {lab_pin.sym} 500 -200 0 0 {name=l7 lab=vdd}
N 500 200 900 200 {lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -120 0 0 {name=MPT l=0.3u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail: saturated, 2.25 times the reference} 710 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -120 0 1 {name=l9 lab=vdd}
N 700 -200 700 -150 {lab=vdd}
N 700 -90 700 -40 {lab=cs}
N 600 -40 620 -40 {lab=cs}
N 620 -40 700 -40 {lab=cs}
N 700 -40 780 -40 {lab=cs}
N 780 -40 800 -40 {lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 20 0 0 {name=MP1 l=0.2u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {moderate inversion,
bulk on source} 630 0 0 0 0.2 0.2 {}
N 600 -40 600 -10 {lab=cs}
N 600 20 620 20 {lab=cs}
N 620 20 620 -40 {lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 20 0 1 {name=MP2 l=0.2u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800 -40 800 -10 {lab=cs}
N 800 20 780 20 {lab=cs}
N 780 20 780 -40 {lab=cs}
N 520 20 560 20 {lab=inp}
N 840 20 880 20 {lab=inn}
N 600 50 600 80 {lab=ip}
N 600 80 600 110 {lab=ip}
N 600 80 640 80 {lab=ip}
N 800 50 800 80 {lab=in}
N 800 80 800 110 {lab=in}
N 800 80 760 80 {lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 140 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset to ground,
small drain load} 630 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 140 0 0 {name=l10 lab=ampb}
C {lab_pin.sym} 600 140 0 1 {name=l11 lab=vss}
N 600 170 600 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 140 0 1 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 140 0 1 {name=l12 lab=ampb}
C {lab_pin.sym} 800 140 0 0 {name=l13 lab=vss}
N 800 170 800 200 {lab=vss}
N 1000 -200 1460 -200 {lab=vdd}
C {lab_pin.sym} 1000 -200 0 0 {name=l14 lab=vdd}
N 1000 260 1460 260 {lab=vss}
C {lab_pin.sym} 1000 260 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -120 0 0 {name=MPPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge high} 960 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -120 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1000 -120 0 0 {name=l17 lab=lat}
N 1040 -200 1040 -150 {lab=vdd}
N 1040 -90 1040 -80 {lab=lp}
N 1040 -80 1160 -80 {lab=lp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -120 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled latch, 2u: the search's votes
at ss_cold resolve before the rising edge} 1170 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -120 0 1 {name=l18 lab=vdd}
N 1160 -200 1160 -150 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 1 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 0 {name=l19 lab=vdd}
N 1280 -200 1280 -150 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -120 0 1 {name=MPPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -120 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1460 -120 0 1 {name=l21 lab=lat}
N 1420 -200 1420 -150 {lab=vdd}
N 1420 -90 1420 -80 {lab=ln}
N 1420 -80 1280 -80 {lab=ln}
N 1160 -90 1160 -30 {lab=lp}
N 1280 -90 1280 -30 {lab=ln}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=MNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 1 {name=MNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vss}
N 1120 -120 1100 -120 {lab=ln}
N 1100 -120 1100 0 {lab=ln}
N 1100 0 1120 0 {lab=ln}
N 1100 -70 1280 -70 {lab=ln}
C {lab_pin.sym} 1100 0 0 0 {name=l24 lab=ln}
N 1320 -120 1340 -120 {lab=lp}
N 1340 -120 1340 0 {lab=lp}
N 1340 0 1320 0 {lab=lp}
N 1160 -50 1340 -50 {lab=lp}
C {lab_pin.sym} 1340 0 0 1 {name=l25 lab=lp}
N 1160 30 1160 70 {lab=sp}
N 1280 30 1280 70 {lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MNI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch input, the pre-amp's gain hides
its offset; 4u starts the latch at ss_cold} 1440 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 100 0 0 {name=l26 lab=ip}
C {lab_pin.sym} 1160 100 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 1 {name=MNI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 100 0 1 {name=l28 lab=in}
C {lab_pin.sym} 1280 100 0 0 {name=l29 lab=vss}
N 1160 130 1160 150 {lab=lt}
N 1280 130 1280 150 {lab=lt}
N 1160 150 1220 150 {lab=lt}
N 1220 150 1280 150 {lab=lt}
N 1220 150 1220 170 {lab=lt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNLT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch tail} 1250 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=lat}
C {lab_pin.sym} 1220 200 0 1 {name=l31 lab=vss}
N 1220 230 1220 260 {lab=vss}
N 1600 -200 2840 -200 {lab=vdd}
C {lab_pin.sym} 1600 -200 0 0 {name=l32 lab=vdd}
N 1600 260 2840 260 {lab=vss}
C {lab_pin.sym} 1600 260 0 0 {name=l33 lab=vss}
T {hold latch for outp, 0.5u but for MPHPa:
a load, but MPHPa lifts outp when ln falls} 1620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -120 0 0 {name=MPHPa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -120 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -120 0 0 {name=MPHPb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -120 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNHPa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 100 0 1 {name=MNHPb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 100 0 0 {name=l37 lab=vss}
N 1700 -200 1700 -150 {lab=vdd}
N 1820 -200 1820 -150 {lab=vdd}
N 1700 -90 1700 -60 {lab=outp}
N 1700 -60 1700 -30 {lab=outp}
N 1820 -90 1820 -60 {lab=outp}
N 1700 -60 1820 -60 {lab=outp}
N 1700 30 1700 70 {lab=xhp}
C {lab_pin.sym} 1700 50 0 1 {name=l38 lab=xhp}
N 1700 130 1700 260 {lab=vss}
N 1660 -120 1640 -120 {lab=ln}
N 1640 -120 1640 0 {lab=ln}
N 1640 0 1660 0 {lab=ln}
N 1620 -60 1640 -60 {lab=ln}
C {lab_pin.sym} 1620 -60 0 0 {name=l39 lab=ln}
N 1780 -120 1760 -120 {lab=hqn}
N 1760 -120 1760 100 {lab=hqn}
N 1760 100 1740 100 {lab=hqn}
N 1760 100 1760 230 {lab=hqn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -120 0 0 {name=MPHPBa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -120 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -120 0 0 {name=MPHPBb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -120 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MNHPBa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 0 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 100 0 1 {name=MNHPBb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 100 0 0 {name=l43 lab=vss}
N 2000 -200 2000 -150 {lab=vdd}
N 2120 -200 2120 -150 {lab=vdd}
N 2000 -90 2000 -60 {lab=hqn}
N 2000 -60 2000 -30 {lab=hqn}
N 2120 -90 2120 -60 {lab=hqn}
N 2000 -60 2120 -60 {lab=hqn}
N 2000 30 2000 70 {lab=xhpb}
C {lab_pin.sym} 2000 50 0 1 {name=l44 lab=xhpb}
N 2000 130 2000 260 {lab=vss}
N 1960 -120 1940 -120 {lab=clrb}
N 1940 -120 1940 0 {lab=clrb}
N 1940 0 1960 0 {lab=clrb}
N 1920 -60 1940 -60 {lab=clrb}
C {lab_pin.sym} 1920 -60 0 0 {name=l45 lab=clrb}
N 2080 -120 2060 -120 {lab=outp}
N 2060 -120 2060 100 {lab=outp}
N 2060 100 2040 100 {lab=outp}
N 2060 100 2060 200 {lab=outp}
N 1820 -60 1840 -60 {lab=outp}
N 1840 -60 1840 200 {lab=outp}
N 1840 200 2060 200 {lab=outp}
N 2120 -60 2140 -60 {lab=hqn}
N 2140 -60 2140 230 {lab=hqn}
N 2140 230 1760 230 {lab=hqn}
T {hold latch for outn, the mirror} 2320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -120 0 0 {name=MPHNa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -120 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -120 0 0 {name=MPHNb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -120 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 0 0 0 {name=MNHNa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 100 0 1 {name=MNHNb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 100 0 0 {name=l49 lab=vss}
N 2400 -200 2400 -150 {lab=vdd}
N 2520 -200 2520 -150 {lab=vdd}
N 2400 -90 2400 -60 {lab=outn}
N 2400 -60 2400 -30 {lab=outn}
N 2520 -90 2520 -60 {lab=outn}
N 2400 -60 2520 -60 {lab=outn}
N 2400 30 2400 70 {lab=xhn}
C {lab_pin.sym} 2400 50 0 1 {name=l50 lab=xhn}
N 2400 130 2400 260 {lab=vss}
N 2360 -120 2340 -120 {lab=lp}
N 2340 -120 2340 0 {lab=lp}
N 2340 0 2360 0 {lab=lp}
N 2320 -60 2340 -60 {lab=lp}
C {lab_pin.sym} 2320 -60 0 0 {name=l51 lab=lp}
N 2480 -120 2460 -120 {lab=hqp}
N 2460 -120 2460 100 {lab=hqp}
N 2460 100 2440 100 {lab=hqp}
N 2460 100 2460 230 {lab=hqp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -120 0 0 {name=MPHNBa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -120 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -120 0 0 {name=MPHNBb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -120 0 1 {name=l53 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 0 0 0 {name=MNHNBa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 0 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 100 0 1 {name=MNHNBb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 100 0 0 {name=l55 lab=vss}
N 2700 -200 2700 -150 {lab=vdd}
N 2820 -200 2820 -150 {lab=vdd}
N 2700 -90 2700 -60 {lab=hqp}
N 2700 -60 2700 -30 {lab=hqp}
N 2820 -90 2820 -60 {lab=hqp}
N 2700 -60 2820 -60 {lab=hqp}
N 2700 30 2700 70 {lab=xhnb}
C {lab_pin.sym} 2700 50 0 1 {name=l56 lab=xhnb}
N 2700 130 2700 260 {lab=vss}
N 2660 -120 2640 -120 {lab=clrb}
N 2640 -120 2640 0 {lab=clrb}
N 2640 0 2660 0 {lab=clrb}
N 2620 -60 2640 -60 {lab=clrb}
C {lab_pin.sym} 2620 -60 0 0 {name=l57 lab=clrb}
N 2780 -120 2760 -120 {lab=outn}
N 2760 -120 2760 100 {lab=outn}
N 2760 100 2740 100 {lab=outn}
N 2760 100 2760 200 {lab=outn}
N 2520 -60 2540 -60 {lab=outn}
N 2540 -60 2540 200 {lab=outn}
N 2540 200 2760 200 {lab=outn}
N 2820 -60 2840 -60 {lab=hqp}
N 2840 -60 2840 230 {lab=hqp}
N 2840 230 2460 230 {lab=hqp}
C {lab_pin.sym} 700 -40 0 1 {name=l58 lab=cs}
C {lab_pin.sym} 120 75 0 1 {name=l59 lab=nref}
C {lab_pin.sym} 1160 50 0 0 {name=l60 lab=sp}
C {lab_pin.sym} 1280 50 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 1220 150 0 1 {name=l62 lab=lt}
C {lab_pin.sym} 2140 230 0 1 {name=l63 lab=hqn}
C {lab_pin.sym} 2840 230 0 1 {name=l64 lab=hqp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=MNEQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transmission gate that shorts sp and sn while the pre-amp
is reset, so the latch keeps no memory of the last decision,
with no path to ground from the precharged latch; the nmos
acts while both rise from ground, the pmos once they float
near vdd less a threshold, where the nmos is cut off; 1u
each leaves under 0.01 mV between them at the falling edge} 1000 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 10 0 1 {name=l65 lab=sn}
C {lab_pin.sym} 1060 40 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1020 40 0 0 {name=l67 lab=ampb}
N 1060 70 1160 70 {lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 170 0 0 {name=MPEQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 140 0 1 {name=l68 lab=sn}
C {lab_pin.sym} 1060 170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 170 0 0 {name=l70 lab=amp_local}
C {lab_pin.sym} 1060 200 0 1 {name=l71 lab=sp}
T {amp again from ampb, beside the latch,
so that no amp line passes ip and in} 640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 400 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 920 370 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 920 500 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 920 530 0 1 {name=l75 lab=vss}
N 920 430 920 470 {lab=amp_local}
C {lab_pin.sym} 920 450 0 1 {name=l76 lab=amp_local}
N 880 400 860 400 {lab=ampb}
N 860 400 860 500 {lab=ampb}
N 860 500 880 500 {lab=ampb}
C {lab_pin.sym} 860 450 0 0 {name=l77 lab=ampb}
