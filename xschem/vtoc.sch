v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -500 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -1300 -460 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -1300 -420 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -1300 -380 0 0 {name=p4 lab=vmid}
C {devices/ipin.sym} -1300 -340 0 0 {name=p5 lab=ib}
C {devices/opin.sym} -1300 -300 0 0 {name=p6 lab=cx}
C {devices/opin.sym} -1300 -260 0 0 {name=p7 lab=cy}
C {devices/ipin.sym} -1300 -220 0 0 {name=p8 lab=rst_n}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -500 0 0 {name=M4 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -470 0 1 {name=l8 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -820 -500 0 0 {name=l9 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -780 -530 0 1 {name=l10 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -780 -500 0 1 {name=l11 sig_type=std_logic lab=vcc}
T {weak inversion for low vsg, l = 1 um
puts the mirror pole above 100 MHz} -710 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -300 0 0 {name=M5 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -270 0 1 {name=l12 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} -820 -300 0 0 {name=l13 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -780 -330 0 1 {name=l14 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -780 -300 0 1 {name=l15 sig_type=std_logic lab=vcc}
T {ix, copy of m4} -710 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=M6 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l16 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l17 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l18 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l19 sig_type=std_logic lab=vcc}
T {low vsg at 58 uA keeps q1 out of
saturation at vctrl = 1.8 V} 890 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M7 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l20 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l21 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l22 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l23 sig_type=std_logic lab=vcc}
T {iy, copy of m6} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l24 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l25 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l26 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l27 sig_type=std_logic lab=gnd}
T {smallest hbt, 30 uA each side at C = 0.5} 890 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -800 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -780 -130 0 1 {name=l28 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -820 -100 0 0 {name=l29 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -780 -70 0 1 {name=l30 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} -780 -100 0 1 {name=l31 sig_type=std_logic lab=gnd}
T {matches q1} -710 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=26e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l32 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l33 sig_type=std_logic lab=e2}
T {r_e = 6.75 kohm, same rppd width as the
loop filter resistor} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 300 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 270 0 1 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -820 300 0 0 {name=l35 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -780 330 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -780 300 0 1 {name=l37 sig_type=std_logic lab=gnd}
T {bias diode, two 10u/4u fingers} -710 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M2 l=4u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l38 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 330 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l41 sig_type=std_logic lab=gnd}
T {30 uA in three fingers, vdsat about 0.25 V
for low noise, emitter above 0.48 V} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M3 l=4u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l42 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 330 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l45 sig_type=std_logic lab=gnd}
T {matches m2} 890 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l46 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l47 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l48 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l49 sig_type=std_logic lab=vcc}
T {one finger of m6, a sixth of ic1} 1690 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=M9 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l50 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l51 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l53 sig_type=std_logic lab=gnd}
T {folds the copy to ground} 1690 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M10 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l54 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l55 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l57 sig_type=std_logic lab=gnd}
T {sets the emitter current of q3} 1690 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l58 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l59 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l60 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l61 sig_type=std_logic lab=gnd}
T {replica of q1 at a sixth of its current} 2390 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -500 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=l62 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l63 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l64 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l65 sig_type=std_logic lab=vcc}
T {carries the base current of q3} 2390 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 300 0 0 {name=M12 l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l66 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l67 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l68 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l69 sig_type=std_logic lab=vcc}
T {six times m11, returns the base current
of q1 to vctrl} 2390 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1300 700 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -1300 670 0 0 {name=l70 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -1300 730 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -1100 700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -1100 670 0 0 {name=l72 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -1100 730 0 0 {name=l73 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -900 700 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -900 670 0 0 {name=l74 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} -900 730 0 0 {name=l75 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -700 700 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -700 670 0 0 {name=l76 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} -700 730 0 0 {name=l77 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -500 700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -500 670 0 0 {name=l78 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} -500 730 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -300 700 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -300 670 0 0 {name=l80 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} -300 730 0 0 {name=l81 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -100 700 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -100 670 0 0 {name=l82 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} -100 730 0 0 {name=l83 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 100 700 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 100 670 0 0 {name=l84 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 100 730 0 0 {name=l85 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 0 {name=l86 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 300 730 0 0 {name=l87 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 500 700 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 500 670 0 0 {name=l88 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 500 730 0 0 {name=l89 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 700 700 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 0 {name=l90 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 700 730 0 0 {name=l91 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 700 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 0 {name=l92 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 900 730 0 0 {name=l93 sig_type=std_logic lab=gnd}
T {wire loads at 0.1 fF/um} -1300 800 0 0 0.2 0.2 {}
T {the base current of q1 reaches 210 nA at 125 C in the slow hbt
models, so a replica returns it to vctrl} 1600 -700 0 0 0.2 0.2 {}
T {tail filter} -800 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -800 1100 0 0 {name=R2
w=1e-6
l=70.4e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -800 1070 0 1 {name=l94 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -800 1130 0 1 {name=l95 sig_type=std_logic lab=tail}
T {100 kohm, pole near 200 kHz with c13;
its 4kTR, 41 nV/rtHz, stays below the loop band} -740 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 1100 0 0 {name=C13
w=73e-6
l=73e-6
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} -300 1070 0 1 {name=l96 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -300 1130 0 1 {name=l97 sig_type=std_logic lab=gnd}
T {8 pF, small enough for the 20 uA of ib
to charge within the 1 us of reset} -240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=M13
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l98 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l99 sig_type=std_logic lab=reset_h}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l100 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l101 sig_type=std_logic lab=gnd}
T {bypasses r2 while rst_n is low; its on resistance
adds to 1/gm of m1 while c13 settles at ss and 125 C} 370 1120 0 0 0.2 0.2 {}
T {reset level shift} 800 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1100 0 0 {name=M14
w=0.3u
l=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l102 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l103 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l104 sig_type=std_logic lab=reset_h}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l105 sig_type=std_logic lab=vcc}
T {weak pull-up; the cell has no vddl,
so the shift is ratioed} 870 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=M15
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l106 sig_type=std_logic lab=reset_h}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l107 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l109 sig_type=std_logic lab=gnd}
T {wins over m14 at rst_n = 1.14 V} 870 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 700 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l110 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l111 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1300 700 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l112 sig_type=std_logic lab=reset_h}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l113 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l114 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l115 sig_type=std_logic lab=gnd}
