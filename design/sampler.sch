v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 800 0 1 {name=p1 lab=vinp}
C {iopin.sym} -400 1500 0 1 {name=p2 lab=vinn}
C {iopin.sym} 600 600 0 0 {name=p3 lab=topp}
C {iopin.sym} 600 1300 0 0 {name=p4 lab=topn}
C {iopin.sym} 40 -40 0 1 {name=p5 lab=sample}
C {iopin.sym} 400 -40 0 1 {name=p6 lab=cal}
C {iopin.sym} 0 -200 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 120 0 1 {name=p8 lab=vss}
T {gate drivers} 0 -300 0 0 0.3 0.3 {}
N 0 -200 700 -200 {}
N 0 120 700 120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 100 ps into 0.1 pf} 10 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold drives both
dummy gates} 10 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 20 0 1 {name=l2 lab=vss}
N 120 -200 120 -130 {}
N 120 -70 120 -40 {}
N 120 -40 120 -10 {}
N 120 50 120 120 {}
N 80 -100 60 -100 {}
N 60 -100 60 20 {}
N 60 20 80 20 {}
N 40 -40 60 -40 {}
N 120 -40 180 -40 {}
C {lab_pin.sym} 150 -40 0 0 {name=l3 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -100 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the n width} 240 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 20 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the lighter
track line} 200 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -100 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 20 0 1 {name=l6 lab=vss}
N 240 -200 240 -130 {}
N 240 -70 240 -40 {}
N 240 -40 240 -10 {}
N 240 50 240 120 {}
N 200 -100 180 -100 {}
N 180 -100 180 20 {}
N 180 20 200 20 {}
N 240 -40 320 -40 {}
C {lab_pin.sym} 320 -40 0 1 {name=l7 lab=track}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 20 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short gates only} 500 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 20 0 1 {name=l10 lab=vss}
N 480 -200 480 -130 {}
N 480 -70 480 -40 {}
N 480 -40 480 -10 {}
N 480 50 480 120 {}
N 440 -100 420 -100 {}
N 420 -100 420 20 {}
N 420 20 440 20 {}
N 400 -40 420 -40 {}
N 480 -40 540 -40 {}
C {lab_pin.sym} 510 -40 0 0 {name=l11 lab=short_off}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 20 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -100 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 600 20 0 1 {name=l13 lab=vss}
N 600 -200 600 -130 {}
N 600 -70 600 -40 {}
N 600 -40 600 -10 {}
N 600 50 600 120 {}
N 560 -100 540 -100 {}
N 540 -100 540 20 {}
N 540 20 560 20 {}
N 600 -40 640 -40 {}
C {lab_pin.sym} 640 -40 0 1 {name=l14 lab=short_on}
T {calibration short: top plates together, inputs apart} 820 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M41 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair is 2.2 kohm
at 0.4 v, ss_cold} 720 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M42 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
N 920 -70 920 -30 {}
C {lab_pin.sym} 920 -50 0 1 {name=l17 lab=short_mid}
N 880 -100 860 -100 {}
N 860 -100 860 0 {}
N 860 0 880 0 {}
N 840 -50 860 -50 {}
C {lab_pin.sym} 840 -50 0 0 {name=l18 lab=short_on}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 2 1 {name=M43 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {helps above mid-range} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -50 0 0 {name=l19 lab=short_off}
C {lab_pin.sym} 1020 -50 0 1 {name=l20 lab=vdd}
N 920 -130 920 -160 {}
N 920 -160 1020 -160 {}
N 1020 -160 1020 -80 {}
C {lab_pin.sym} 970 -160 0 0 {name=l21 lab=topp}
N 920 30 920 60 {}
N 920 60 1020 60 {}
N 1020 60 1020 -20 {}
C {lab_pin.sym} 970 60 0 0 {name=l22 lab=topn}
T {p-side switch, nmos gate bootstrapped to vdd above the input} -1000 300 0 0 0.3 0.3 {}
N -1000 400 -200 400 {}
C {lab_pin.sym} -1000 400 0 0 {name=lP1 lab=vdd}
N -1000 860 -700 860 {}
C {lab_pin.sym} -1000 860 0 0 {name=lP2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 500 2 1 {name=M17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharges the capacitor in hold,
well on boost, wide so vdd
gives the gate its first charge} -990 410 0 0 0.2 0.2 {}
N -800 400 -800 470 {}
N -800 500 -780 500 {}
N -780 500 -780 550 {}
N -780 550 -800 550 {}
N -800 530 -800 580 {}
N -800 530 -600 530 {}
C {lab_pin.sym} -700 530 0 0 {name=lP3 lab=boost_p}
N -840 500 -860 500 {}
N -860 500 -860 660 {}
C {sg13g2_pr/cap_cmim.sym} -800 610 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {large against the gate
load, 16 um square} -780 600 0 0 0.2 0.2 {}
N -800 640 -800 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 730 0 0 {name=M16 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate to ground
in hold, wide for the
holding cap} -790 770 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 730 0 0 {name=lP4 lab=hold}
C {lab_pin.sym} -800 730 0 1 {name=lP5 lab=vss}
N -800 760 -800 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 560 2 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lifts the gate,
well on boost} -560 490 0 0 0.2 0.2 {}
N -600 560 -620 560 {}
N -620 560 -620 530 {}
N -600 590 -600 660 {}
N -560 560 -250 560 {}
N -950 660 60 660 {}
C {lab_pin.sym} -700 660 0 0 {name=lP6 lab=gate_p}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 730 0 0 {name=M19 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacks the capacitor on the input,
weak so the boost trails the plate
so the gate never leads it
by much more than vdd} -380 740 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 730 0 1 {name=lP7 lab=vss}
N -800 700 -400 700 {}
N -400 700 -250 700 {}
N -250 700 -150 700 {}
C {lab_pin.sym} -600 700 0 0 {name=lP8 lab=base_p}
C {sg13g2_pr/cap_cmim.sym} -520 730 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 760 0 0 {name=lP39 lab=vss}
T {holds the bottom
plate near ground
while the gate charges} -620 805 0 0 0.2 0.2 {}
N -440 730 -460 730 {}
N -460 730 -460 660 {}
N -400 760 -400 800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 500 2 1 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {link to vdd in hold} -230 470 0 0 0.2 0.2 {}
C {lab_pin.sym} -290 500 0 0 {name=lP9 lab=track}
C {lab_pin.sym} -250 500 0 1 {name=lP10 lab=vdd}
N -250 400 -250 470 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -270 600 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starts the lift
from a low base} -390 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -290 600 0 0 {name=lP11 lab=track}
C {lab_pin.sym} -250 600 0 1 {name=lP12 lab=vss}
N -250 530 -250 570 {}
N -250 550 -150 550 {}
N -150 550 -150 570 {}
C {lab_pin.sym} -200 550 0 1 {name=lP13 lab=link_p}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 600 0 1 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeps link on the input
at high inputs} -100 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -150 600 0 0 {name=lP14 lab=vss}
N -110 600 -90 600 {}
N -90 600 -90 660 {}
N -250 630 -250 700 {}
N -150 630 -150 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -970 740 0 0 {name=M23 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {guard keeps the lower
switch under vdd, 3 um
to keep its junction
off the gate} -1170 660 0 0 0.2 0.2 {}
C {lab_pin.sym} -990 740 0 0 {name=lP16 lab=vdd}
N -950 740 -920 740 {}
N -920 740 -920 785 {}
N -920 785 -950 785 {}
C {sg13g2_pr/isolbox.sym} -1240 845 0 0 {name=D1 model=isolbox l=6u w=6.5u spiceprefix=X}
T {isolated p-well on the guard's
source, so no n+ junction
sees the boost; 6 um x 6.5 um
holds the guard's 1.5 um fingers
1.24 um inside the buried layer} -1400 870 0 0 0.2 0.2 {}
N -1240 785 -950 785 {}
C {lab_pin.sym} -1240 845 0 0 {name=lP37 lab=vdd}
C {lab_pin.sym} -1240 905 0 0 {name=lP38 lab=vss}
N -950 710 -950 660 {}
N -950 770 -950 800 {}
C {lab_pin.sym} -950 785 0 0 {name=lP18 lab=guard_p}
C {sg13g2_pr/sg13_lv_nmos.sym} -970 830 0 0 {name=M24 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the gate low
against input steps} -1170 800 0 0 0.2 0.2 {}
C {lab_pin.sym} -990 830 0 0 {name=lP19 lab=hold}
C {lab_pin.sym} -950 830 0 1 {name=lP20 lab=vss}
N -400 800 260 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=M9 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow, off leakage
at ff_hot sets the width} 130 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 700 0 1 {name=lP22 lab=vss}
N 120 670 120 600 {}
N 120 730 120 800 {}
N 60 660 60 900 {}
N 60 700 80 700 {}
N 60 900 80 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 700 2 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, flattens the
on-resistance sum} 270 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 700 0 0 {name=lP23 lab=hold}
C {lab_pin.sym} 260 700 0 1 {name=lP24 lab=well_p}
N 260 670 260 600 {}
N 260 730 260 800 {}
N 120 600 600 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=M11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 660 0 0 {name=lP25 lab=hold}
C {lab_pin.sym} 420 660 0 1 {name=lP26 lab=vss}
N 420 630 420 600 {}
N 420 690 440 690 {}
N 440 690 440 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half-size dummies
on the top plate} 400 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 660 0 0 {name=lP27 lab=track}
C {lab_pin.sym} 540 660 0 1 {name=lP28 lab=well_p}
N 540 630 540 600 {}
N 540 690 560 690 {}
N 560 690 560 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 2 1 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {well follows the input
while tracking} 130 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 900 0 1 {name=lP30 lab=vss}
N 120 870 120 800 {}
N 120 930 120 1000 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 900 2 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 900 0 0 {name=lP31 lab=hold}
C {lab_pin.sym} 260 900 0 1 {name=lP32 lab=well_p}
N 260 870 260 800 {}
N 260 930 260 1000 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 940 2 1 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to vdd in hold,
stiff against input steps} 410 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 910 0 1 {name=lP33 lab=vdd}
C {lab_pin.sym} 360 940 0 0 {name=lP34 lab=track}
C {lab_pin.sym} 400 940 0 1 {name=lP35 lab=vdd}
N 400 970 400 1000 {}
N 120 1000 400 1000 {}
C {lab_pin.sym} 300 1000 0 0 {name=lP36 lab=well_p}
T {n-side switch, nmos gate bootstrapped to vdd above the input} -1000 1000 0 0 0.3 0.3 {}
N -1000 1100 -200 1100 {}
C {lab_pin.sym} -1000 1100 0 0 {name=lN1 lab=vdd}
N -1000 1560 -700 1560 {}
C {lab_pin.sym} -1000 1560 0 0 {name=lN2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 1200 2 1 {name=M33 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharges the capacitor in hold,
well on boost, wide so vdd
gives the gate its first charge} -990 1110 0 0 0.2 0.2 {}
N -800 1100 -800 1170 {}
N -800 1200 -780 1200 {}
N -780 1200 -780 1250 {}
N -780 1250 -800 1250 {}
N -800 1230 -800 1280 {}
N -800 1230 -600 1230 {}
C {lab_pin.sym} -700 1230 0 0 {name=lN3 lab=boost_n}
N -840 1200 -860 1200 {}
N -860 1200 -860 1360 {}
C {sg13g2_pr/cap_cmim.sym} -800 1310 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {large against the gate
load, 16 um square} -780 1300 0 0 0.2 0.2 {}
N -800 1340 -800 1400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 1430 0 0 {name=M32 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate to ground
in hold, wide for the
holding cap} -790 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 1430 0 0 {name=lN4 lab=hold}
C {lab_pin.sym} -800 1430 0 1 {name=lN5 lab=vss}
N -800 1460 -800 1560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 1260 2 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lifts the gate,
well on boost} -560 1190 0 0 0.2 0.2 {}
N -600 1260 -620 1260 {}
N -620 1260 -620 1230 {}
N -600 1290 -600 1360 {}
N -560 1260 -250 1260 {}
N -950 1360 60 1360 {}
C {lab_pin.sym} -700 1360 0 0 {name=lN6 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1430 0 0 {name=M35 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacks the capacitor on the input,
weak so the boost trails the plate
so the gate never leads it
by much more than vdd} -380 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 1430 0 1 {name=lN7 lab=vss}
N -800 1400 -400 1400 {}
N -400 1400 -250 1400 {}
N -250 1400 -150 1400 {}
C {lab_pin.sym} -600 1400 0 0 {name=lN8 lab=base_n}
C {sg13g2_pr/cap_cmim.sym} -520 1430 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 1460 0 0 {name=lN39 lab=vss}
T {holds the bottom
plate near ground
while the gate charges} -620 1505 0 0 0.2 0.2 {}
N -440 1430 -460 1430 {}
N -460 1430 -460 1360 {}
N -400 1460 -400 1500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 1200 2 1 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {link to vdd in hold} -230 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} -290 1200 0 0 {name=lN9 lab=track}
C {lab_pin.sym} -250 1200 0 1 {name=lN10 lab=vdd}
N -250 1100 -250 1170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -270 1300 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starts the lift
from a low base} -390 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} -290 1300 0 0 {name=lN11 lab=track}
C {lab_pin.sym} -250 1300 0 1 {name=lN12 lab=vss}
N -250 1230 -250 1270 {}
N -250 1250 -150 1250 {}
N -150 1250 -150 1270 {}
C {lab_pin.sym} -200 1250 0 1 {name=lN13 lab=link_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 1300 0 1 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeps link on the input
at high inputs} -100 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -150 1300 0 0 {name=lN14 lab=vss}
N -110 1300 -90 1300 {}
N -90 1300 -90 1360 {}
N -250 1330 -250 1400 {}
N -150 1330 -150 1400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -970 1440 0 0 {name=M39 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {guard keeps the lower
switch under vdd, 3 um
to keep its junction
off the gate} -1170 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} -990 1440 0 0 {name=lN16 lab=vdd}
N -950 1440 -920 1440 {}
N -920 1440 -920 1485 {}
N -920 1485 -950 1485 {}
C {sg13g2_pr/isolbox.sym} -1240 1545 0 0 {name=D2 model=isolbox l=6u w=6.5u spiceprefix=X}
T {isolated p-well on the guard's
source, so no n+ junction
sees the boost; 6 um x 6.5 um
holds the guard's 1.5 um fingers
1.24 um inside the buried layer} -1400 1570 0 0 0.2 0.2 {}
N -1240 1485 -950 1485 {}
C {lab_pin.sym} -1240 1545 0 0 {name=lN37 lab=vdd}
C {lab_pin.sym} -1240 1605 0 0 {name=lN38 lab=vss}
N -950 1410 -950 1360 {}
N -950 1470 -950 1500 {}
C {lab_pin.sym} -950 1485 0 0 {name=lN18 lab=guard_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -970 1530 0 0 {name=M40 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the gate low
against input steps} -1170 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} -990 1530 0 0 {name=lN19 lab=hold}
C {lab_pin.sym} -950 1530 0 1 {name=lN20 lab=vss}
N -400 1500 260 1500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=M25 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow, off leakage
at ff_hot sets the width} 130 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1400 0 1 {name=lN22 lab=vss}
N 120 1370 120 1300 {}
N 120 1430 120 1500 {}
N 60 1360 60 1600 {}
N 60 1400 80 1400 {}
N 60 1600 80 1600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1400 2 1 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, flattens the
on-resistance sum} 270 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1400 0 0 {name=lN23 lab=hold}
C {lab_pin.sym} 260 1400 0 1 {name=lN24 lab=well_n}
N 260 1370 260 1300 {}
N 260 1430 260 1500 {}
N 120 1300 600 1300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1360 0 0 {name=M27 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1360 0 0 {name=lN25 lab=hold}
C {lab_pin.sym} 420 1360 0 1 {name=lN26 lab=vss}
N 420 1330 420 1300 {}
N 420 1390 440 1390 {}
N 440 1390 440 1300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1360 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half-size dummies
on the top plate} 400 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1360 0 0 {name=lN27 lab=track}
C {lab_pin.sym} 540 1360 0 1 {name=lN28 lab=well_n}
N 540 1330 540 1300 {}
N 540 1390 560 1390 {}
N 560 1390 560 1300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 2 1 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {well follows the input
while tracking} 130 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1600 0 1 {name=lN30 lab=vss}
N 120 1570 120 1500 {}
N 120 1630 120 1700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1600 2 1 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1600 0 0 {name=lN31 lab=hold}
C {lab_pin.sym} 260 1600 0 1 {name=lN32 lab=well_n}
N 260 1570 260 1500 {}
N 260 1630 260 1700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1640 2 1 {name=M31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to vdd in hold,
stiff against input steps} 410 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1610 0 1 {name=lN33 lab=vdd}
C {lab_pin.sym} 360 1640 0 0 {name=lN34 lab=track}
C {lab_pin.sym} 400 1640 0 1 {name=lN35 lab=vdd}
N 400 1670 400 1700 {}
N 120 1700 400 1700 {}
C {lab_pin.sym} 300 1700 0 0 {name=lN36 lab=well_n}
T {off copies of the switches from the opposite input,
drawn beside them, so that an input step couples
into both plates alike} 700 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 700 0 0 {name=M44 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 670 0 1 {name=lX1 lab=topp}
C {lab_pin.sym} 740 700 0 0 {name=lX2 lab=vss}
C {lab_pin.sym} 780 730 0 1 {name=lX3 lab=vinn}
C {lab_pin.sym} 780 700 0 1 {name=lX4 lab=vss}
T {as xm9} 800 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 2 1 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=lX5 lab=topp}
C {lab_pin.sym} 880 700 0 0 {name=lX6 lab=vdd}
C {lab_pin.sym} 920 730 0 1 {name=lX7 lab=vinn}
C {lab_pin.sym} 920 700 0 1 {name=lX8 lab=well_p}
T {as xm10} 940 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1400 0 0 {name=M46 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1370 0 1 {name=lX9 lab=topn}
C {lab_pin.sym} 740 1400 0 0 {name=lX10 lab=vss}
C {lab_pin.sym} 780 1430 0 1 {name=lX11 lab=vinp}
C {lab_pin.sym} 780 1400 0 1 {name=lX12 lab=vss}
T {as xm25} 800 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 2 1 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=lX13 lab=topn}
C {lab_pin.sym} 880 1400 0 0 {name=lX14 lab=vdd}
C {lab_pin.sym} 920 1430 0 1 {name=lX15 lab=vinp}
C {lab_pin.sym} 920 1400 0 1 {name=lX16 lab=well_n}
T {as xm26} 940 1420 0 0 0.2 0.2 {}
