v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -600 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -1000 -560 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -1000 -520 0 0 {name=p3 lab=x_p}
C {devices/ipin.sym} -1000 -480 0 0 {name=p4 lab=x_n}
C {devices/ipin.sym} -1000 -440 0 0 {name=p5 lab=y_p}
C {devices/ipin.sym} -1000 -400 0 0 {name=p6 lab=y_n}
C {devices/ipin.sym} -1000 -360 0 0 {name=p7 lab=cx}
C {devices/ipin.sym} -1000 -320 0 0 {name=p8 lab=cy}
C {devices/ipin.sym} -1000 -280 0 0 {name=p9 lab=vtail}
C {devices/ipin.sym} -1000 -240 0 0 {name=p10 lab=band0_hb}
C {devices/ipin.sym} -1000 -200 0 0 {name=p11 lab=band1_hb}
C {devices/ipin.sym} -1000 -160 0 0 {name=p12 lab=band2_hb}
C {devices/opin.sym} -1000 -120 0 0 {name=p13 lab=out_p}
C {devices/opin.sym} -1000 -80 0 0 {name=p14 lab=out_n}
C {sg13g2_pr/npn13G2.sym} -700 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -680 70 0 1 {name=l1 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -720 100 0 0 {name=l2 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} -680 130 0 1 {name=l3 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} -680 100 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {one emitter, least collector
capacitance on the output} -630 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -500 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -480 70 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -520 100 0 0 {name=l6 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} -480 130 0 1 {name=l7 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} -480 100 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -200 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 70 0 1 {name=l9 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -220 100 0 0 {name=l10 sig_type=std_logic lab=y_p}
C {devices/lab_pin.sym} -180 130 0 1 {name=l11 sig_type=std_logic lab=ey}
C {devices/lab_pin.sym} -180 100 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=y_n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=ey}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {quad not degenerated, it takes
the full ring swing} 70 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -600 350 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -580 320 0 1 {name=l17 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} -620 350 0 0 {name=l18 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} -580 380 0 1 {name=l19 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} -580 350 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {lower pair, one emitter, larger ones
load ex and ey and skew f(C)} -530 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 350 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -80 320 0 1 {name=l21 sig_type=std_logic lab=ey}
C {devices/lab_pin.sym} -120 350 0 0 {name=l22 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} -80 380 0 1 {name=l23 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} -80 350 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {matches q5} -30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1000 350 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -980 320 0 1 {name=l25 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} -1020 350 0 0 {name=l26 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} -980 380 0 1 {name=l27 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} -980 350 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {q7 and q8 form the x diode} -930 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1000 500 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -980 470 0 1 {name=l29 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} -1020 500 0 0 {name=l30 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} -980 530 0 1 {name=l31 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} -980 500 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {twice the y diode area, so the x pair
takes half the ratio of ix / iy,
to straighten f(C)} -930 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 350 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 320 0 1 {name=l33 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 280 350 0 0 {name=l34 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 320 380 0 1 {name=l35 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 320 350 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {y diode} 370 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 750 0 0 {name=R9 w=1u l=29.35u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1000 720 0 0 {name=l37 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} -1000 780 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {7.7 kohm holds the diodes near 0.46 V, the tail
at 0.28 to 0.4 V and the forward vbc of the
lower pair below 40 mV over corners} -930 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -370 600 0 0 {name=M1 l=0.9u w=259u ng=37 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -350 570 0 1 {name=l39 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} -390 600 0 0 {name=l40 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} -350 630 0 1 {name=l41 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -350 600 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {same tail as ecl_inv} -300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C1 model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l43 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 500 130 0 0 {name=l44 sig_type=std_logic lab=out_n}
T {40 fF, smaller than the inverters'
so the combiner adds little delay} 570 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -700 0 0 {name=R1 w=1u l=1.76u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l45 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 -670 0 0 {name=l46 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rppd.sym} 900 -700 0 0 {name=R2 w=1u l=1.76u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l47 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 900 -670 0 0 {name=l48 sig_type=std_logic lab=out_p}
T {526 ohm base load on each side,
6 of the 6 + code units} 1220 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -500 0 0 {name=M10 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l49 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 560 -500 0 0 {name=l50 sig_type=std_logic lab=band0_hb}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l51 sig_type=std_logic lab=s0_n}
C {devices/lab_pin.sym} 600 -500 0 1 {name=l52 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 750 -440 0 0 {name=R3 w=1u l=10.08u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 -470 0 0 {name=l53 sig_type=std_logic lab=s0_n}
C {devices/lab_pin.sym} 750 -410 0 0 {name=l54 sig_type=std_logic lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 830 -440 0 0 {name=CS0_N model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 830 -470 0 0 {name=l55 sig_type=std_logic lab=s0_n}
C {devices/lab_pin.sym} 830 -410 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -500 0 0 {name=M11 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l57 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 -500 0 0 {name=l58 sig_type=std_logic lab=band0_hb}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l59 sig_type=std_logic lab=s0_p}
C {devices/lab_pin.sym} 900 -500 0 1 {name=l60 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1050 -440 0 0 {name=R4 w=1u l=10.08u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 -470 0 0 {name=l61 sig_type=std_logic lab=s0_p}
C {devices/lab_pin.sym} 1050 -410 0 0 {name=l62 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 1130 -440 0 0 {name=CS0_P model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1130 -470 0 0 {name=l63 sig_type=std_logic lab=s0_p}
C {devices/lab_pin.sym} 1130 -410 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {band0: 1 unit of 3.16 kohm, the switch's
480 ohm on-resistance counted in} 1220 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -300 0 0 {name=M12 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l66 sig_type=std_logic lab=band1_hb}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l67 sig_type=std_logic lab=s1_n}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l68 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 750 -240 0 0 {name=R5 w=1u l=4.88u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 -270 0 0 {name=l69 sig_type=std_logic lab=s1_n}
C {devices/lab_pin.sym} 750 -210 0 0 {name=l70 sig_type=std_logic lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 830 -240 0 0 {name=CS1_N model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 830 -270 0 0 {name=l71 sig_type=std_logic lab=s1_n}
C {devices/lab_pin.sym} 830 -210 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -300 0 0 {name=M13 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l73 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l74 sig_type=std_logic lab=band1_hb}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l75 sig_type=std_logic lab=s1_p}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l76 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1050 -240 0 0 {name=R6 w=1u l=4.88u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 -270 0 0 {name=l77 sig_type=std_logic lab=s1_p}
C {devices/lab_pin.sym} 1050 -210 0 0 {name=l78 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 1130 -240 0 0 {name=CS1_P model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1130 -270 0 0 {name=l79 sig_type=std_logic lab=s1_p}
C {devices/lab_pin.sym} 1130 -210 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {band1: 2 units of 3.16 kohm, the switch's
240 ohm on-resistance counted in} 1220 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -100 0 0 {name=M14 l=0.4u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l81 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l82 sig_type=std_logic lab=band2_hb}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l83 sig_type=std_logic lab=s2_n}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l84 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 750 -40 0 0 {name=R7 w=1u l=2.31u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 -70 0 0 {name=l85 sig_type=std_logic lab=s2_n}
C {devices/lab_pin.sym} 750 -10 0 0 {name=l86 sig_type=std_logic lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 830 -40 0 0 {name=CS2_N model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 830 -70 0 0 {name=l87 sig_type=std_logic lab=s2_n}
C {devices/lab_pin.sym} 830 -10 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -100 0 0 {name=M15 l=0.4u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l89 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l90 sig_type=std_logic lab=band2_hb}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l91 sig_type=std_logic lab=s2_p}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l92 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1050 -40 0 0 {name=R8 w=1u l=2.31u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 -70 0 0 {name=l93 sig_type=std_logic lab=s2_p}
C {devices/lab_pin.sym} 1050 -10 0 0 {name=l94 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 1130 -40 0 0 {name=CS2_P model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1130 -70 0 0 {name=l95 sig_type=std_logic lab=s2_p}
C {devices/lab_pin.sym} 1130 -10 0 0 {name=l96 sig_type=std_logic lab=gnd}
T {band2: 4 units of 3.16 kohm, the switch's
120 ohm on-resistance counted in} 1220 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 800 0 0 {name=CEX model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -600 770 0 0 {name=l97 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} -600 830 0 0 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -450 800 0 0 {name=CEY model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -450 770 0 0 {name=l99 sig_type=std_logic lab=ey}
C {devices/lab_pin.sym} -450 830 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -300 800 0 0 {name=CT model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -300 770 0 0 {name=l101 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} -300 830 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -150 800 0 0 {name=CK model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -150 770 0 0 {name=l103 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} -150 830 0 0 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CCX model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l105 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 0 830 0 0 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 150 800 0 0 {name=CCY model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 150 770 0 0 {name=l107 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 150 830 0 0 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=COUT_P model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l109 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 300 830 0 0 {name=l110 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 450 800 0 0 {name=COUT_N model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 770 0 0 {name=l111 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 450 830 0 0 {name=l112 sig_type=std_logic lab=gnd}
