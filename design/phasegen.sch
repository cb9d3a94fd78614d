v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -40 0 1 {name=p1 lab=clk}
C {iopin.sym} 340 -40 0 1 {name=p2 lab=comp_en}
C {iopin.sym} 40 420 0 1 {name=p3 lab=tg}
C {iopin.sym} 980 -40 0 0 {name=p4 lab=amp}
C {iopin.sym} 840 -170 0 0 {name=p5 lab=ampb}
C {iopin.sym} 940 490 0 0 {name=p6 lab=lat}
C {iopin.sym} 680 960 0 0 {name=p7 lab=clrb}
C {iopin.sym} 0 -200 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 120 0 1 {name=p9 lab=vss}
T {clock input} 60 -280 0 0 0.3 0.3 {}
T {amplify window: clk low and comp_en high} 360 -280 0 0 0.3 0.3 {}
T {delay line and latch release} 60 220 0 0 0.3 0.3 {}
T {hold clear: in reset, from the delay line's reset to the falling edge,
so that the outputs' fall never kicks the latch while it amplifies} 60 700 0 0 0.3 0.3 {}
N 0 -200 1000 -200 {lab=vdd}
N 0 120 1000 120 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPCK l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MNCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {the same load on clk
as a kit buffer} 140 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 20 0 1 {name=l2 lab=vss}
N 120 -200 120 -130 {lab=vdd}
N 120 -70 120 -40 {lab=clkb}
N 120 -40 120 -10 {lab=clkb}
N 120 50 120 120 {lab=vss}
N 80 -100 60 -100 {lab=clk}
N 60 -100 60 20 {lab=clk}
N 60 20 80 20 {lab=clk}
N 40 -40 60 -40 {lab=clk}
N 120 -40 160 -40 {lab=clkb}
C {lab_pin.sym} 160 -40 0 1 {name=l3 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 420 20 0 1 {name=l5 lab=vss}
N 420 -200 420 -130 {lab=vdd}
N 420 -70 420 -40 {lab=enb}
N 420 -40 420 -10 {lab=enb}
N 420 50 420 120 {lab=vss}
N 380 -100 360 -100 {lab=comp_en}
N 360 -100 360 20 {lab=comp_en}
N 360 20 380 20 {lab=comp_en}
N 340 -40 360 -40 {lab=comp_en}
N 420 -40 530 -40 {lab=enb}
C {lab_pin.sym} 470 -40 0 0 {name=l6 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MPGa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPGb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MNGa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 40 0 1 {name=MNGb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor: fast edges into the
ampb driver} 640 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 620 40 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 660 40 0 0 {name=l10 lab=vss}
N 620 -200 620 -170 {lab=vdd}
N 620 -110 620 -90 {lab=xg}
C {lab_pin.sym} 620 -100 0 0 {name=l11 lab=xg}
N 620 -30 620 -10 {lab=g}
N 620 -10 620 10 {lab=g}
N 620 -10 660 -10 {lab=g}
N 660 -10 660 10 {lab=g}
N 620 70 620 120 {lab=vss}
N 660 70 660 120 {lab=vss}
N 580 -140 560 -140 {lab=clk}
N 560 -140 560 40 {lab=clk}
N 560 40 580 40 {lab=clk}
N 520 -120 560 -120 {lab=clk}
C {lab_pin.sym} 520 -120 0 0 {name=l12 lab=clk}
N 580 -60 530 -60 {lab=enb}
N 530 -60 530 100 {lab=enb}
N 530 100 700 100 {lab=enb}
N 700 100 700 40 {lab=enb}
N 660 -10 740 -10 {lab=g}
C {lab_pin.sym} 700 -10 0 0 {name=l13 lab=g}
N 740 -10 740 -40 {lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPAB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MNAB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the reset devices
and the kick capacitor} 760 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -100 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 820 20 0 1 {name=l15 lab=vss}
N 820 -200 820 -130 {lab=vdd}
N 820 -70 820 -40 {lab=ampb}
N 820 -40 820 -10 {lab=ampb}
N 820 50 820 120 {lab=vss}
N 780 -100 760 -100 {lab=g}
N 760 -100 760 20 {lab=g}
N 760 20 780 20 {lab=g}
N 740 -40 760 -40 {lab=g}
N 820 -40 880 -40 {lab=ampb}
N 840 -40 840 -170 {lab=ampb}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 20 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {after ampb,
so no overlap} 940 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 -100 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 940 20 0 1 {name=l17 lab=vss}
N 940 -200 940 -130 {lab=vdd}
N 940 -70 940 -40 {lab=amp}
N 940 -40 940 -10 {lab=amp}
N 940 50 940 120 {lab=vss}
N 900 -100 880 -100 {lab=ampb}
N 880 -100 880 20 {lab=ampb}
N 880 20 900 20 {lab=ampb}
N 940 -40 980 -40 {lab=amp}
N 0 300 1200 300 {lab=vdd}
C {lab_pin.sym} 0 300 0 0 {name=l18 lab=vdd}
N 0 620 1200 620 {lab=vss}
C {lab_pin.sym} 0 620 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=MPDL l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror of the tail, a third of it:
window tracks c/i with wiring} 130 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 420 0 1 {name=l20 lab=vdd}
N 120 300 120 390 {lab=vdd}
N 40 420 80 420 {lab=tg}
N 120 450 120 460 {lab=vd}
N 120 460 120 510 {lab=vd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MNDL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delay reset} 130 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 540 0 0 {name=l21 lab=ampb}
C {lab_pin.sym} 120 540 0 1 {name=l22 lab=vss}
N 120 570 120 620 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 420 0 0 {name=MCDL l=0.18u w=3.0u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate cap of the trim's finger size;
wiring is a third of vd, as of ip} 290 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 420 0 1 {name=l23 lab=vdd}
N 260 390 260 300 {lab=vdd}
N 260 450 280 450 {lab=vdd}
N 280 450 280 300 {lab=vdd}
N 220 420 200 420 {lab=vd}
N 200 420 200 460 {lab=vd}
N 120 460 200 460 {lab=vd}
N 200 460 380 460 {lab=vd}
C {lab_pin.sym} 330 460 0 0 {name=l24 lab=vd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window threshold} 450 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 400 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 440 520 0 1 {name=l26 lab=vss}
N 440 300 440 370 {lab=vdd}
N 440 430 440 460 {lab=gdb}
N 440 460 440 490 {lab=gdb}
N 440 550 440 620 {lab=vss}
N 400 400 380 400 {lab=vd}
N 380 400 380 520 {lab=vd}
N 380 520 400 520 {lab=vd}
N 440 460 730 460 {lab=gdb}
C {lab_pin.sym} 600 460 0 0 {name=l27 lab=gdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 360 0 0 {name=MPLa l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=MPLb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=MNLa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 540 0 1 {name=MNLb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor: releases the latch tail,
sized for its 4u gate} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 360 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 820 440 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 540 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 860 540 0 0 {name=l31 lab=vss}
N 820 300 820 330 {lab=vdd}
N 820 390 820 410 {lab=xl}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=xl}
N 820 470 820 490 {lab=lat}
N 820 490 820 510 {lab=lat}
N 820 490 860 490 {lab=lat}
N 860 490 860 510 {lab=lat}
N 820 570 820 620 {lab=vss}
N 860 570 860 620 {lab=vss}
N 780 360 760 360 {lab=ampb}
N 760 360 760 540 {lab=ampb}
N 760 540 780 540 {lab=ampb}
N 720 380 760 380 {lab=ampb}
C {lab_pin.sym} 720 380 0 0 {name=l33 lab=ampb}
N 780 440 730 440 {lab=gdb}
N 730 440 730 600 {lab=gdb}
N 730 600 900 600 {lab=gdb}
N 900 600 900 540 {lab=gdb}
N 860 490 940 490 {lab=lat}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second inverter: the same
load on gdb at both edges} 1130 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 400 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1120 520 0 1 {name=l35 lab=vss}
N 1120 300 1120 370 {lab=vdd}
N 1120 430 1120 460 {lab=gd}
N 1120 460 1120 490 {lab=gd}
N 1120 550 1120 620 {lab=vss}
N 1080 400 1060 400 {lab=gdb}
N 1060 400 1060 520 {lab=gdb}
N 1060 520 1080 520 {lab=gdb}
N 1040 460 1060 460 {lab=gdb}
C {lab_pin.sym} 1040 460 0 0 {name=l36 lab=gdb}
N 1120 460 1160 460 {lab=gd}
C {lab_pin.sym} 1160 460 0 1 {name=l37 lab=gd}
N 0 800 700 800 {lab=vdd}
C {lab_pin.sym} 0 800 0 0 {name=l38 lab=vdd}
N 0 1120 700 1120 {lab=vss}
C {lab_pin.sym} 0 1120 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MPC1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 900 0 1 {name=MPC1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MNC1a l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1080 0 1 {name=MNC1b l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum: a slow path
with half a cycle to spare} 60 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 900 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 160 900 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 120 1000 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 120 1080 0 0 {name=l43 lab=vss}
N 120 800 120 870 {lab=vdd}
N 160 800 160 870 {lab=vdd}
N 120 1110 120 1120 {lab=vss}
N 120 930 120 950 {lab=xclr}
N 120 950 120 970 {lab=xclr}
N 160 930 160 950 {lab=xclr}
N 120 950 160 950 {lab=xclr}
N 120 1030 120 1050 {lab=xc1}
C {lab_pin.sym} 120 1040 0 1 {name=l44 lab=xc1}
N 80 900 60 900 {lab=ampb}
N 60 900 60 1000 {lab=ampb}
N 60 1000 80 1000 {lab=ampb}
N 20 940 60 940 {lab=ampb}
C {lab_pin.sym} 20 940 0 0 {name=l45 lab=ampb}
N 200 900 220 900 {lab=gdb}
N 220 900 220 1080 {lab=gdb}
N 220 1080 160 1080 {lab=gdb}
C {lab_pin.sym} 220 1080 0 1 {name=l46 lab=gdb}
N 160 950 240 950 {lab=xclr}
N 240 950 240 830 {lab=xclr}
N 240 830 520 830 {lab=xclr}
C {lab_pin.sym} 300 830 0 0 {name=l47 lab=xclr}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPC2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 900 0 1 {name=MPC2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNC2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1080 0 1 {name=MNC2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 900 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 460 900 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 420 1080 0 0 {name=l51 lab=vss}
N 420 800 420 870 {lab=vdd}
N 460 800 460 870 {lab=vdd}
N 420 1110 420 1120 {lab=vss}
N 420 930 420 950 {lab=clr}
N 420 950 420 970 {lab=clr}
N 460 930 460 950 {lab=clr}
N 420 950 460 950 {lab=clr}
N 420 1030 420 1050 {lab=xc2}
C {lab_pin.sym} 420 1040 0 1 {name=l52 lab=xc2}
N 380 900 360 900 {lab=comp_en}
N 360 900 360 1000 {lab=comp_en}
N 360 1000 380 1000 {lab=comp_en}
N 320 940 360 940 {lab=comp_en}
C {lab_pin.sym} 320 940 0 0 {name=l53 lab=comp_en}
N 500 900 520 900 {lab=xclr}
N 520 830 520 1080 {lab=xclr}
N 520 1080 460 1080 {lab=xclr}
N 460 950 540 950 {lab=clr}
N 540 950 540 960 {lab=clr}
N 540 960 580 960 {lab=clr}
C {lab_pin.sym} 540 950 0 1 {name=l54 lab=clr}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 0 {name=MPC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1020 0 0 {name=MNC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 900 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 640 1020 0 1 {name=l56 lab=vss}
N 640 800 640 870 {lab=vdd}
N 640 930 640 960 {lab=clrb}
N 640 960 640 990 {lab=clrb}
N 640 1050 640 1120 {lab=vss}
N 600 900 580 900 {lab=clr}
N 580 900 580 1020 {lab=clr}
N 580 1020 600 1020 {lab=clr}
N 640 960 680 960 {lab=clrb}
