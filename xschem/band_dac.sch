v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -600 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -1000 -560 0 0 {name=p2 lab=vddl}
C {devices/iopin.sym} -1000 -520 0 0 {name=p3 lab=gnd}
C {devices/ipin.sym} -1000 -480 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} -1000 -440 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -1000 -400 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} -1000 -360 0 0 {name=p7 lab=ib_dac}
C {devices/ipin.sym} -1000 -160 0 0 {name=p12 lab=preset}
C {devices/opin.sym} -1000 -320 0 0 {name=p8 lab=vtail}
C {devices/opin.sym} -1000 -280 0 0 {name=p9 lab=band0_hb}
C {devices/opin.sym} -1000 -240 0 0 {name=p10 lab=band1_hb}
C {devices/opin.sym} -1000 -200 0 0 {name=p11 lab=band2_hb}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 0 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -30 0 1 {name=l1 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} -820 0 0 0 {name=l2 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} -780 30 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -780 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {ib_dac diode, 20 uA} -730 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 0 0 0 {name=M2 l=2u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -520 0 0 0 {name=l6 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} -480 30 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -480 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {twelve copies of m1, so the whole dac runs at
twelve times its first current} -430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -300 0 0 {name=M3 l=2u w=192u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {48 units of 4u/2u, 5 uA each;
long and wide for flicker} -430 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -300 0 0 {name=M4 l=2u w=288u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l13 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {72 units, always on} -30 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M5 l=2u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l17 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l20 sig_type=std_logic lab=vcc}
T {12 units, band0} 270 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M8 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l21 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l22 sig_type=std_logic lab=band0_hb}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l23 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {leg switch} 270 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 -100 0 0 {name=CLEG0 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 350 -130 0 0 {name=l25 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=M6 l=2u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l27 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l28 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l29 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l30 sig_type=std_logic lab=vcc}
T {24 units, band1} 570 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M9 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l31 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l32 sig_type=std_logic lab=band1_hb}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l33 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l34 sig_type=std_logic lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 650 -100 0 0 {name=CLEG1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 650 -130 0 0 {name=l35 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 650 -70 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M7 l=2u w=192u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l37 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l39 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {48 units, band2} 870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M10 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l41 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l42 sig_type=std_logic lab=band2_hb}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l43 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l44 sig_type=std_logic lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 950 -100 0 0 {name=CLEG2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 950 -130 0 0 {name=l45 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 950 -70 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M11 l=0.9u w=168u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l47 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 180 200 0 0 {name=l48 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 230 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {master, (6 + code) x 60 uA in 24 fingers of 7 um,
each tail is 37 such fingers; its 1/gm of about 0.2 kohm
settles c1 within 8 reference cycles through m36} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 520 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 490 0 1 {name=l51 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -820 520 0 0 {name=l52 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} -780 550 0 1 {name=l53 sig_type=std_logic lab=band0_b}
C {devices/lab_pin.sym} -780 520 0 1 {name=l54 sig_type=std_logic lab=vddl}
T {vddl inverter} -730 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 680 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 650 0 1 {name=l55 sig_type=std_logic lab=band0_b}
C {devices/lab_pin.sym} -820 680 0 0 {name=l56 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} -780 710 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -780 680 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 680 0 0 {name=M14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 650 0 1 {name=l59 sig_type=std_logic lab=shift0_n}
C {devices/lab_pin.sym} -420 680 0 0 {name=l60 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} -380 710 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -380 680 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {wide against the pull-up at vddl = 1.14 V} -330 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 680 0 0 {name=M15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 650 0 1 {name=l63 sig_type=std_logic lab=shift0_p}
C {devices/lab_pin.sym} -120 680 0 0 {name=l64 sig_type=std_logic lab=band0_b}
C {devices/lab_pin.sym} -80 710 0 1 {name=l65 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -80 680 0 1 {name=l66 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 520 0 0 {name=M16 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 490 0 1 {name=l67 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -420 520 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -380 550 0 1 {name=l69 sig_type=std_logic lab=shift0_n}
C {devices/lab_pin.sym} -380 520 0 1 {name=l70 sig_type=std_logic lab=vcc}
T {weak pull-up, gate on gnd,
0.5 to 1.2 uA while band0 is
high; as a cross-coupled pair
the shifter had a second state
that stopped the operating
point at ss and -40 C} -400 320 0 0 0.2 0.2 {}
T {the only cross-coupled device
left, so the output edges
stay fast both ways} -100 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 520 0 0 {name=M17 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 490 0 1 {name=l71 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -120 520 0 0 {name=l72 sig_type=std_logic lab=shift0_n}
C {devices/lab_pin.sym} -80 550 0 1 {name=l73 sig_type=std_logic lab=shift0_p}
C {devices/lab_pin.sym} -80 520 0 1 {name=l74 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=M18 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 280 520 0 0 {name=l76 sig_type=std_logic lab=shift0_p}
C {devices/lab_pin.sym} 320 550 0 1 {name=l77 sig_type=std_logic lab=band0_hb}
C {devices/lab_pin.sym} 320 520 0 1 {name=l78 sig_type=std_logic lab=vcc}
T {driver for the switch gates of seven
loads and the dac leg} 370 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 680 0 0 {name=M19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 650 0 1 {name=l79 sig_type=std_logic lab=band0_hb}
C {devices/lab_pin.sym} 280 680 0 0 {name=l80 sig_type=std_logic lab=shift0_p}
C {devices/lab_pin.sym} 320 710 0 1 {name=l81 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 320 680 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CBAND0_B model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l83 sig_type=std_logic lab=band0_b}
C {devices/lab_pin.sym} 600 630 0 0 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 720 600 0 0 {name=CSHIFT0_N model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l85 sig_type=std_logic lab=shift0_n}
C {devices/lab_pin.sym} 720 630 0 0 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=CSHIFT0_P model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l87 sig_type=std_logic lab=shift0_p}
C {devices/lab_pin.sym} 840 630 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 960 600 0 0 {name=CBAND0_HB model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l89 sig_type=std_logic lab=band0_hb}
C {devices/lab_pin.sym} 960 630 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 970 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 940 0 1 {name=l91 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -820 970 0 0 {name=l92 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} -780 1000 0 1 {name=l93 sig_type=std_logic lab=band1_b}
C {devices/lab_pin.sym} -780 970 0 1 {name=l94 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1130 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 1100 0 1 {name=l95 sig_type=std_logic lab=band1_b}
C {devices/lab_pin.sym} -820 1130 0 0 {name=l96 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} -780 1160 0 1 {name=l97 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -780 1130 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1130 0 0 {name=M22 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1100 0 1 {name=l99 sig_type=std_logic lab=shift1_n}
C {devices/lab_pin.sym} -420 1130 0 0 {name=l100 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} -380 1160 0 1 {name=l101 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -380 1130 0 1 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1130 0 0 {name=M23 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 1100 0 1 {name=l103 sig_type=std_logic lab=shift1_p}
C {devices/lab_pin.sym} -120 1130 0 0 {name=l104 sig_type=std_logic lab=band1_b}
C {devices/lab_pin.sym} -80 1160 0 1 {name=l105 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -80 1130 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 970 0 0 {name=M24 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 940 0 1 {name=l107 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -420 970 0 0 {name=l108 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -380 1000 0 1 {name=l109 sig_type=std_logic lab=shift1_n}
C {devices/lab_pin.sym} -380 970 0 1 {name=l110 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 970 0 0 {name=M25 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 940 0 1 {name=l111 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -120 970 0 0 {name=l112 sig_type=std_logic lab=shift1_n}
C {devices/lab_pin.sym} -80 1000 0 1 {name=l113 sig_type=std_logic lab=shift1_p}
C {devices/lab_pin.sym} -80 970 0 1 {name=l114 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 970 0 0 {name=M26 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 940 0 1 {name=l115 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 280 970 0 0 {name=l116 sig_type=std_logic lab=shift1_p}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l117 sig_type=std_logic lab=band1_hb}
C {devices/lab_pin.sym} 320 970 0 1 {name=l118 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1130 0 0 {name=M27 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l119 sig_type=std_logic lab=band1_hb}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l120 sig_type=std_logic lab=shift1_p}
C {devices/lab_pin.sym} 320 1160 0 1 {name=l121 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l122 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1050 0 0 {name=CBAND1_B model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 1020 0 0 {name=l123 sig_type=std_logic lab=band1_b}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 720 1050 0 0 {name=CSHIFT1_N model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l125 sig_type=std_logic lab=shift1_n}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l126 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 1050 0 0 {name=CSHIFT1_P model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 840 1020 0 0 {name=l127 sig_type=std_logic lab=shift1_p}
C {devices/lab_pin.sym} 840 1080 0 0 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 960 1050 0 0 {name=CBAND1_HB model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 960 1020 0 0 {name=l129 sig_type=std_logic lab=band1_hb}
C {devices/lab_pin.sym} 960 1080 0 0 {name=l130 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1420 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 1390 0 1 {name=l131 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -820 1420 0 0 {name=l132 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} -780 1450 0 1 {name=l133 sig_type=std_logic lab=band2_b}
C {devices/lab_pin.sym} -780 1420 0 1 {name=l134 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1580 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 1550 0 1 {name=l135 sig_type=std_logic lab=band2_b}
C {devices/lab_pin.sym} -820 1580 0 0 {name=l136 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} -780 1610 0 1 {name=l137 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -780 1580 0 1 {name=l138 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1580 0 0 {name=M30 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1550 0 1 {name=l139 sig_type=std_logic lab=shift2_n}
C {devices/lab_pin.sym} -420 1580 0 0 {name=l140 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} -380 1610 0 1 {name=l141 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -380 1580 0 1 {name=l142 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1580 0 0 {name=M31 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 1550 0 1 {name=l143 sig_type=std_logic lab=shift2_p}
C {devices/lab_pin.sym} -120 1580 0 0 {name=l144 sig_type=std_logic lab=band2_b}
C {devices/lab_pin.sym} -80 1610 0 1 {name=l145 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -80 1580 0 1 {name=l146 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1420 0 0 {name=M32 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1390 0 1 {name=l147 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -420 1420 0 0 {name=l148 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -380 1450 0 1 {name=l149 sig_type=std_logic lab=shift2_n}
C {devices/lab_pin.sym} -380 1420 0 1 {name=l150 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1420 0 0 {name=M33 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 1390 0 1 {name=l151 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -120 1420 0 0 {name=l152 sig_type=std_logic lab=shift2_n}
C {devices/lab_pin.sym} -80 1450 0 1 {name=l153 sig_type=std_logic lab=shift2_p}
C {devices/lab_pin.sym} -80 1420 0 1 {name=l154 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1420 0 0 {name=M34 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l155 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l156 sig_type=std_logic lab=shift2_p}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l157 sig_type=std_logic lab=band2_hb}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l158 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1580 0 0 {name=M35 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l159 sig_type=std_logic lab=band2_hb}
C {devices/lab_pin.sym} 280 1580 0 0 {name=l160 sig_type=std_logic lab=shift2_p}
C {devices/lab_pin.sym} 320 1610 0 1 {name=l161 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 320 1580 0 1 {name=l162 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CBAND2_B model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l163 sig_type=std_logic lab=band2_b}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l164 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 720 1500 0 0 {name=CSHIFT2_N model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l165 sig_type=std_logic lab=shift2_n}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l166 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 1500 0 0 {name=CSHIFT2_P model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l167 sig_type=std_logic lab=shift2_p}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l168 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 960 1500 0 0 {name=CBAND2_HB model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l169 sig_type=std_logic lab=band2_hb}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l170 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 -300 0 0 {name=CPBIAS model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l171 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l172 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1050 -300 0 0 {name=CVTAIL model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1050 -330 0 0 {name=l173 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1050 -270 0 0 {name=l174 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=CIB_DAC model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l175 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l176 sig_type=std_logic lab=gnd}
T {tail line filter} 1400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1400 -300 0 0 {name=R1
w=1e-6
l=62.7e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l177 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l178 sig_type=std_logic lab=vtail}
T {89 kohm, pole near 75 kHz with c1; its 4kTR in the
loop band goes as 1/(r c^2), the same as 50 kohm and 32 pF} 1460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -300 0 0 {name=C1
w=126.4e-6
l=126.4e-6
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l179 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l180 sig_type=std_logic lab=gnd}
T {24 pF} 1960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -300 0 0 {name=M36
w=60u
l=0.45u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l181 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l182 sig_type=std_logic lab=preset_h}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l183 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l184 sig_type=std_logic lab=gnd}
T {bypasses r1 while preset is high; wide, because
its on resistance adds to the master's 1/gm} 2360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -100 0 0 {name=M43
w=30u
l=0.45u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l219 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l220 sig_type=std_logic lab=preset_hb}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l221 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l222 sig_type=std_logic lab=gnd}
T {half-size dummy on the opposite phase takes back
part of the charge that m36 leaves on c1 as it opens} 2360 -120 0 0 0.2 0.2 {}
T {preset level shift} 1400 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l185 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l186 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l187 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l188 sig_type=std_logic lab=vddl}
T {vddl inverter} 1470 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 680 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l189 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l190 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l191 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1420 680 0 1 {name=l192 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 680 0 0 {name=M39 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l193 sig_type=std_logic lab=preset_hb}
C {devices/lab_pin.sym} 1780 680 0 0 {name=l194 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1820 710 0 1 {name=l195 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l196 sig_type=std_logic lab=gnd}
T {as in the band shifters} 1870 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 680 0 0 {name=M40 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l197 sig_type=std_logic lab=preset_h}
C {devices/lab_pin.sym} 2080 680 0 0 {name=l198 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 2120 710 0 1 {name=l199 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l200 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=M41 l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l201 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l202 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l203 sig_type=std_logic lab=preset_hb}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l204 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=M42 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l205 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l206 sig_type=std_logic lab=preset_hb}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l207 sig_type=std_logic lab=preset_h}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l208 sig_type=std_logic lab=vcc}
T {pull-up with its gate on gnd,
as in the band shifters; 3 to
7 uA while preset is high, so
m43 is on within about 20 ns
of the preset's fall} 1800 360 0 0 0.2 0.2 {}
T {cross-coupled; preset_h drives m36} 2170 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 -100 0 0 {name=CDIODE model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1350 -130 0 0 {name=l209 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 1350 -70 0 0 {name=l210 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 -100 0 0 {name=CPRESET_H model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l211 sig_type=std_logic lab=preset_h}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l212 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1650 -100 0 0 {name=CPRESET_HB model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1650 -130 0 0 {name=l213 sig_type=std_logic lab=preset_hb}
C {devices/lab_pin.sym} 1650 -70 0 0 {name=l214 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 -100 0 0 {name=CPRESET_B model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l215 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 1800 -70 0 0 {name=l216 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1950 -100 0 0 {name=CPRESET model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1950 -130 0 0 {name=l217 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1950 -70 0 0 {name=l218 sig_type=std_logic lab=gnd}
