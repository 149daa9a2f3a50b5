v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 40 0 1 {name=p2 lab=vddl}
C {devices/iopin.sym} -400 80 0 1 {name=p3 lab=gnd}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vmid}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_dac}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ib_vtoc}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ib_cp}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=ib_div2}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=ib_div23}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=ib_c2c}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=ib_out}
T {beta multiplier} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1
w=20u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {output unit, diode} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 0 0 0 {name=MP2
w=20u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l7 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vcc}
T {output unit} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=MN1
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 30 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {long for matching} 520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN2
w=16u
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l15 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 860 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {four units of mn1, k = 4} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RS
w=1u
l=35u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l17 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {9.1 kohm sets 20 uA at tt} 1080 50 0 0 0.2 0.2 {}
T {start-up} 0 170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MS3
w=0.3u
l=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 260 0 1 {name=l22 sig_type=std_logic lab=vcc}
T {weak pull-up, 0.5 to 1.2 uA} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 260 0 0 {name=MS2
w=1u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 230 0 1 {name=l23 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 260 260 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 290 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 300 260 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {sinks the pull-up once vbn is up} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 260 0 0 {name=MS1
w=1u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 230 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 260 0 0 {name=l28 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 580 290 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 580 260 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {pulls vbp down while the core is off} 520 310 0 0 0.2 0.2 {}
T {outputs} 0 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MO1
w=20u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 1 {name=l31 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} -20 520 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 520 0 1 {name=l34 sig_type=std_logic lab=vcc}
T {unit, 2u long for flicker and ro} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 520 0 0 {name=MO2
w=20u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 550 0 1 {name=l35 sig_type=std_logic lab=ib_vtoc}
C {devices/lab_pin.sym} 260 520 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 300 490 0 1 {name=l37 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 520 0 1 {name=l38 sig_type=std_logic lab=vcc}
T {unit} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 520 0 0 {name=MO3
w=20u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 550 0 1 {name=l39 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 540 520 0 0 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 490 0 1 {name=l41 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 520 0 1 {name=l42 sig_type=std_logic lab=vcc}
T {unit} 520 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MO4
w=20u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 550 0 1 {name=l43 sig_type=std_logic lab=ib_div2}
C {devices/lab_pin.sym} 820 520 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 490 0 1 {name=l45 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 520 0 1 {name=l46 sig_type=std_logic lab=vcc}
T {unit} 800 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 520 0 0 {name=MO5
w=20u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 550 0 1 {name=l47 sig_type=std_logic lab=ib_div23}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1140 490 0 1 {name=l49 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1140 520 0 1 {name=l50 sig_type=std_logic lab=vcc}
T {unit} 1080 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=MO6
w=20u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l51 sig_type=std_logic lab=ib_c2c}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l54 sig_type=std_logic lab=vcc}
T {unit} 1360 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MO7
w=20u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l55 sig_type=std_logic lab=ib_out}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l57 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l58 sig_type=std_logic lab=vcc}
T {unit} 1640 570 0 0 0.2 0.2 {}
T {vmid divider and filter} 0 690 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RT
w=1u
l=102u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 750 0 1 {name=l59 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 810 0 1 {name=l60 sig_type=std_logic lab=ndiv}
T {40 kohm divider, 8 kohm source} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 780 0 0 {name=RB
w=1u
l=52u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 750 0 1 {name=l61 sig_type=std_logic lab=ndiv}
C {devices/lab_pin.sym} 280 810 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {sets vmid near 1.5 V at tt} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 780 0 0 {name=RF
w=0.5u
l=3120u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 560 750 0 1 {name=l63 sig_type=std_logic lab=ndiv}
C {devices/lab_pin.sym} 560 810 0 1 {name=l64 sig_type=std_logic lab=vg}
T {1.6 Mohm, pole near 10 kHz with cf} 520 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=CF
w=81.6u
l=81.6u
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 840 750 0 1 {name=l65 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 840 810 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {10 pF} 800 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 780 0 0 {name=MSW
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l67 sig_type=std_logic lab=ndiv}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l68 sig_type=std_logic lab=rst_hb}
C {devices/lab_pin.sym} 1140 810 0 1 {name=l69 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {bypasses rf while rst_n is low} 1080 830 0 0 0.2 0.2 {}
T {vmid follower} 0 950 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RL
w=1u
l=38u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l71 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l72 sig_type=std_logic lab=vmid}
T {10 kohm, 100 uA load} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1040 0 0 {name=MF
w=400u
l=0.5u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 260 1040 0 0 {name=l74 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l75 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 300 1040 0 1 {name=l76 sig_type=std_logic lab=vmid}
T {weak inversion, gm sets the noise} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1040 0 0 {name=CO
w=81.6u
l=81.6u
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 560 1010 0 1 {name=l77 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {10 pF} 520 1090 0 0 0.2 0.2 {}
T {reset level shifter} 0 1210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MI1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l79 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l80 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l81 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l82 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1300 0 0 {name=MI2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l83 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 260 1300 0 0 {name=l84 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l85 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 300 1300 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1300 0 0 {name=ML1
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1270 0 1 {name=l87 sig_type=std_logic lab=rst_hb}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l88 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 580 1330 0 1 {name=l89 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l90 sig_type=std_logic lab=gnd}
T {wins over ml3 at vddl = 1.14 V} 520 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=ML2
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l91 sig_type=std_logic lab=rst_h}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l92 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l93 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l94 sig_type=std_logic lab=gnd}
T {same as ml1} 800 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1300 0 0 {name=ML3
w=0.3u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1330 0 1 {name=l95 sig_type=std_logic lab=rst_hb}
C {devices/lab_pin.sym} 1100 1300 0 0 {name=l96 sig_type=std_logic lab=rst_h}
C {devices/lab_pin.sym} 1140 1270 0 1 {name=l97 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l98 sig_type=std_logic lab=vcc}
T {pulls rst_hb up
once rst_h is low} 1080 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1300 0 0 {name=ML4
w=0.3u
l=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l99 sig_type=std_logic lab=rst_h}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l101 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l102 sig_type=std_logic lab=vcc}
T {weak pull-up, gate on gnd, 0.5 to 1.2 uA
during reset only; as a cross-coupled pair
the shifter had a second state that stopped
operating points at ss and -40 C} 1360 1350 0 0 0.2 0.2 {}
T {wire loads at 0.1 fF/um} 0 1470 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CW1
C=15f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l103 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {150 um over ten gates} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 1560 0 0 {name=CW2
C=4f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l105 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 560 1560 0 0 {name=CW3
C=2f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l107 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 560 1590 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=CW4
C=2f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1530 0 1 {name=l109 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 840 1590 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1120 1560 0 0 {name=CW5
C=5f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l111 sig_type=std_logic lab=ndiv}
C {devices/lab_pin.sym} 1120 1590 0 1 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 1560 0 0 {name=CW6
C=5f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l113 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1400 1590 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1680 1560 0 0 {name=CW7
C=3f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1530 0 1 {name=l115 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1680 1590 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=CW8
C=3f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l117 sig_type=std_logic lab=rst_h}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l118 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 280 1760 0 0 {name=CW9
C=3f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l119 sig_type=std_logic lab=rst_hb}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l120 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 560 1760 0 0 {name=CW10
C=10f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1730 0 1 {name=l121 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 560 1790 0 1 {name=l122 sig_type=std_logic lab=gnd}
T {100 um from the logic} 520 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1760 0 0 {name=CW11
C=40f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1730 0 1 {name=l123 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 840 1790 0 1 {name=l124 sig_type=std_logic lab=gnd}
T {400 um to converter and pump} 800 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1760 0 0 {name=CW12
C=30f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=l125 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 1120 1790 0 1 {name=l126 sig_type=std_logic lab=gnd}
T {300 um to each consumer} 1080 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1760 0 0 {name=CW13
C=30f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 1730 0 1 {name=l127 sig_type=std_logic lab=ib_vtoc}
C {devices/lab_pin.sym} 1400 1790 0 1 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1680 1760 0 0 {name=CW14
C=30f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1730 0 1 {name=l129 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1680 1790 0 1 {name=l130 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 1960 0 0 {name=CW15
C=30f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l131 sig_type=std_logic lab=ib_div2}
C {devices/lab_pin.sym} 0 1990 0 1 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 280 1960 0 0 {name=CW16
C=30f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1930 0 1 {name=l133 sig_type=std_logic lab=ib_div23}
C {devices/lab_pin.sym} 280 1990 0 1 {name=l134 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 560 1960 0 0 {name=CW17
C=30f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1930 0 1 {name=l135 sig_type=std_logic lab=ib_c2c}
C {devices/lab_pin.sym} 560 1990 0 1 {name=l136 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 1960 0 0 {name=CW18
C=30f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1930 0 1 {name=l137 sig_type=std_logic lab=ib_out}
C {devices/lab_pin.sym} 840 1990 0 1 {name=l138 sig_type=std_logic lab=gnd}
