v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by design/gen/core_cells.py, edit that script} -400 -200 0 0 0.3 0.3 {}
T {pmos input integrating pre-amplifier, double-tail latch, nand hold stage} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 80 0 0 {name=p3 lab=ip}
C {iopin.sym} -600 120 0 0 {name=p4 lab=in}
C {iopin.sym} -600 160 0 0 {name=p5 lab=amp}
C {iopin.sym} -600 200 0 0 {name=p6 lab=ampb}
C {iopin.sym} -600 240 0 0 {name=p7 lab=lat}
C {iopin.sym} -600 280 0 0 {name=p8 lab=clrb}
C {iopin.sym} -600 320 0 0 {name=p9 lab=tg}
C {iopin.sym} -600 360 0 0 {name=p10 lab=outp}
C {iopin.sym} -600 400 0 0 {name=p11 lab=outn}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.2u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ip}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=cs}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=cs}
T {input pair: moderate inversion, bulk on source} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP2 l=0.2u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=in}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=cs}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPT l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=cs}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=tg}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {tail: saturated, 2x reference} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPREF l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=tg}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=tg}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vdd}
T {reference diode} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1 model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=tg}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=nref}
T {sets tail current} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MNREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l19 lab=nref}
C {lab_pin.sym} 2480 0 0 0 {name=l20 lab=amp}
C {lab_pin.sym} 2520 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l22 lab=vss}
T {reference on only while amplifying} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l23 lab=tg}
C {lab_pin.sym} 2980 0 0 0 {name=l24 lab=amp}
C {lab_pin.sym} 3020 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l26 lab=vdd}
T {tail off outside amplify} 3040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CK model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l27 lab=ampb}
C {lab_pin.sym} 3500 30 0 0 {name=l28 lab=tg}
T {kicks tg near its bias at the edge} 3540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=ip}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=ampb}
C {lab_pin.sym} 20 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=vss}
T {reset: small drain load} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l33 lab=in}
C {lab_pin.sym} 480 400 0 0 {name=l34 lab=ampb}
C {lab_pin.sym} 520 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l37 lab=sp}
C {lab_pin.sym} 980 400 0 0 {name=l38 lab=ip}
C {lab_pin.sym} 1020 430 0 0 {name=l39 lab=lt}
C {lab_pin.sym} 1020 400 0 0 {name=l40 lab=vss}
T {latch input, gain of pre-amp hides its offset} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l41 lab=sn}
C {lab_pin.sym} 1480 400 0 0 {name=l42 lab=in}
C {lab_pin.sym} 1520 430 0 0 {name=l43 lab=lt}
C {lab_pin.sym} 1520 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNLT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=lt}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=lat}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vss}
T {latch tail} 2040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l49 lab=lp}
C {lab_pin.sym} 2480 400 0 0 {name=l50 lab=ln}
C {lab_pin.sym} 2520 430 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 2520 400 0 0 {name=l52 lab=vss}
T {cross-coupled latch} 2540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l53 lab=ln}
C {lab_pin.sym} 2980 400 0 0 {name=l54 lab=lp}
C {lab_pin.sym} 3020 430 0 0 {name=l55 lab=sn}
C {lab_pin.sym} 3020 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 400 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 430 0 0 {name=l57 lab=lp}
C {lab_pin.sym} 3480 400 0 0 {name=l58 lab=ln}
C {lab_pin.sym} 3520 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 3520 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l61 lab=ln}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=lp}
C {lab_pin.sym} 20 770 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MPPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 0 {name=l65 lab=lp}
C {lab_pin.sym} 480 800 0 0 {name=l66 lab=lat}
C {lab_pin.sym} 520 770 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l68 lab=vdd}
T {precharge high} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l69 lab=ln}
C {lab_pin.sym} 980 800 0 0 {name=l70 lab=lat}
C {lab_pin.sym} 1020 770 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNHPa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1480 800 0 0 {name=l74 lab=ln}
C {lab_pin.sym} 1520 830 0 0 {name=l75 lab=xhp}
C {lab_pin.sym} 1520 800 0 0 {name=l76 lab=vss}
T {hold latch for outp} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNHPb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l77 lab=xhp}
C {lab_pin.sym} 1980 800 0 0 {name=l78 lab=hqn}
C {lab_pin.sym} 2020 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MPHPa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 2480 800 0 0 {name=l82 lab=ln}
C {lab_pin.sym} 2520 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2520 800 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MPHPb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 2980 800 0 0 {name=l86 lab=hqn}
C {lab_pin.sym} 3020 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=MNHPBa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 770 0 0 {name=l89 lab=hqn}
C {lab_pin.sym} 3480 800 0 0 {name=l90 lab=clrb}
C {lab_pin.sym} 3520 830 0 0 {name=l91 lab=xhpb}
C {lab_pin.sym} 3520 800 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNHPBb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=xhpb}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPHPBa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l97 lab=hqn}
C {lab_pin.sym} 480 1200 0 0 {name=l98 lab=clrb}
C {lab_pin.sym} 520 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPHPBb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l101 lab=hqn}
C {lab_pin.sym} 980 1200 0 0 {name=l102 lab=outp}
C {lab_pin.sym} 1020 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNHNa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 1480 1200 0 0 {name=l106 lab=lp}
C {lab_pin.sym} 1520 1230 0 0 {name=l107 lab=xhn}
C {lab_pin.sym} 1520 1200 0 0 {name=l108 lab=vss}
T {hold latch for outn} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNHNb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l109 lab=xhn}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 lab=hqp}
C {lab_pin.sym} 2020 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MPHNa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 2480 1200 0 0 {name=l114 lab=lp}
C {lab_pin.sym} 2520 1170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2520 1200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MPHNb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1230 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 2980 1200 0 0 {name=l118 lab=hqp}
C {lab_pin.sym} 3020 1170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 3020 1200 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1200 0 0 {name=MNHNBa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 0 {name=l121 lab=hqp}
C {lab_pin.sym} 3480 1200 0 0 {name=l122 lab=clrb}
C {lab_pin.sym} 3520 1230 0 0 {name=l123 lab=xhnb}
C {lab_pin.sym} 3520 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNHNBb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l125 lab=xhnb}
C {lab_pin.sym} -20 1600 0 0 {name=l126 lab=outn}
C {lab_pin.sym} 20 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=MPHNBa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1630 0 0 {name=l129 lab=hqp}
C {lab_pin.sym} 480 1600 0 0 {name=l130 lab=clrb}
C {lab_pin.sym} 520 1570 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 520 1600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MPHNBb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l133 lab=hqp}
C {lab_pin.sym} 980 1600 0 0 {name=l134 lab=outn}
C {lab_pin.sym} 1020 1570 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l136 lab=vdd}
C {capa.sym} 1500 1600 0 0 {name=Cw_ip m=1 value=1f}
C {lab_pin.sym} 1500 1570 0 0 {name=l137 lab=ip}
C {lab_pin.sym} 1500 1630 0 0 {name=l138 lab=vss}
T {wire estimate} 1540 1650 0 0 0.2 0.2 {}
C {capa.sym} 2000 1600 0 0 {name=Cw_in m=1 value=1f}
C {lab_pin.sym} 2000 1570 0 0 {name=l139 lab=in}
C {lab_pin.sym} 2000 1630 0 0 {name=l140 lab=vss}
T {wire estimate} 2040 1650 0 0 0.2 0.2 {}
C {capa.sym} 2500 1600 0 0 {name=Cw_cs m=1 value=1f}
C {lab_pin.sym} 2500 1570 0 0 {name=l141 lab=cs}
C {lab_pin.sym} 2500 1630 0 0 {name=l142 lab=vss}
T {wire estimate} 2540 1650 0 0 0.2 0.2 {}
C {capa.sym} 3000 1600 0 0 {name=Cw_tg m=1 value=1f}
C {lab_pin.sym} 3000 1570 0 0 {name=l143 lab=tg}
C {lab_pin.sym} 3000 1630 0 0 {name=l144 lab=vss}
T {wire estimate} 3040 1650 0 0 0.2 0.2 {}
C {capa.sym} 3500 1600 0 0 {name=Cw_lp m=1 value=1f}
C {lab_pin.sym} 3500 1570 0 0 {name=l145 lab=lp}
C {lab_pin.sym} 3500 1630 0 0 {name=l146 lab=vss}
T {wire estimate} 3540 1650 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=Cw_ln m=1 value=1f}
C {lab_pin.sym} 0 1970 0 0 {name=l147 lab=ln}
C {lab_pin.sym} 0 2030 0 0 {name=l148 lab=vss}
T {wire estimate} 40 2050 0 0 0.2 0.2 {}
C {capa.sym} 500 2000 0 0 {name=Cw_outp m=1 value=2f}
C {lab_pin.sym} 500 1970 0 0 {name=l149 lab=outp}
C {lab_pin.sym} 500 2030 0 0 {name=l150 lab=vss}
T {wire estimate} 540 2050 0 0 0.2 0.2 {}
C {capa.sym} 1000 2000 0 0 {name=Cw_outn m=1 value=2f}
C {lab_pin.sym} 1000 1970 0 0 {name=l151 lab=outn}
C {lab_pin.sym} 1000 2030 0 0 {name=l152 lab=vss}
T {wire estimate} 1040 2050 0 0 0.2 0.2 {}
