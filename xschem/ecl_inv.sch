v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -600 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -1000 -560 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -1000 -520 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -1000 -480 0 0 {name=p4 lab=in_n}
C {devices/ipin.sym} -1000 -440 0 0 {name=p5 lab=vtail}
C {devices/ipin.sym} -1000 -400 0 0 {name=p6 lab=band0_hb}
C {devices/ipin.sym} -1000 -360 0 0 {name=p7 lab=band1_hb}
C {devices/ipin.sym} -1000 -320 0 0 {name=p8 lab=band2_hb}
C {devices/opin.sym} -1000 -280 0 0 {name=p9 lab=out_p}
C {devices/opin.sym} -1000 -240 0 0 {name=p10 lab=out_n}
C {sg13g2_pr/npn13G2.sym} -600 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -580 270 0 1 {name=l1 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -620 300 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} -580 330 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -580 300 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {two emitters, 1.3 mA peak at band 7} -530 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -280 270 0 1 {name=l5 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -320 300 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} -280 330 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -280 300 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {matches q1} -230 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 550 0 0 {name=M1 l=0.9u w=259u ng=37 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -430 520 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -470 550 0 0 {name=l10 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} -430 580 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -430 550 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {18.5 x the dac master, twice minimum length
for flicker noise} -380 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=C1 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l13 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 100 330 0 0 {name=l14 sig_type=std_logic lab=out_n}
T {66 fF across the outputs sets td
near 40 ps at band 4} 170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=R1 w=1u l=1.76u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l16 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rppd.sym} 700 -500 0 0 {name=R2 w=1u l=1.76u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l18 sig_type=std_logic lab=out_p}
T {526 ohm base load on each side,
6 of the 6 + code units} 1020 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -300 0 0 {name=M10 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l20 sig_type=std_logic lab=band0_hb}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l21 sig_type=std_logic lab=s0_n}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l22 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 550 -240 0 0 {name=R3 w=1u l=10.08u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 -270 0 0 {name=l23 sig_type=std_logic lab=s0_n}
C {devices/lab_pin.sym} 550 -210 0 0 {name=l24 sig_type=std_logic lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 630 -240 0 0 {name=CS0_N model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 630 -270 0 0 {name=l25 sig_type=std_logic lab=s0_n}
C {devices/lab_pin.sym} 630 -210 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=M11 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l27 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l28 sig_type=std_logic lab=band0_hb}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l29 sig_type=std_logic lab=s0_p}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l30 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 850 -240 0 0 {name=R4 w=1u l=10.08u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 -270 0 0 {name=l31 sig_type=std_logic lab=s0_p}
C {devices/lab_pin.sym} 850 -210 0 0 {name=l32 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 930 -240 0 0 {name=CS0_P model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 930 -270 0 0 {name=l33 sig_type=std_logic lab=s0_p}
C {devices/lab_pin.sym} 930 -210 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {band0: 1 unit of 3.16 kohm, the switch's
480 ohm on-resistance counted in} 1020 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -100 0 0 {name=M12 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l36 sig_type=std_logic lab=band1_hb}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l37 sig_type=std_logic lab=s1_n}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l38 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 550 -40 0 0 {name=R5 w=1u l=4.88u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 -70 0 0 {name=l39 sig_type=std_logic lab=s1_n}
C {devices/lab_pin.sym} 550 -10 0 0 {name=l40 sig_type=std_logic lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 630 -40 0 0 {name=CS1_N model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 630 -70 0 0 {name=l41 sig_type=std_logic lab=s1_n}
C {devices/lab_pin.sym} 630 -10 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -100 0 0 {name=M13 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l44 sig_type=std_logic lab=band1_hb}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l45 sig_type=std_logic lab=s1_p}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l46 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 850 -40 0 0 {name=R6 w=1u l=4.88u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 -70 0 0 {name=l47 sig_type=std_logic lab=s1_p}
C {devices/lab_pin.sym} 850 -10 0 0 {name=l48 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 930 -40 0 0 {name=CS1_P model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 930 -70 0 0 {name=l49 sig_type=std_logic lab=s1_p}
C {devices/lab_pin.sym} 930 -10 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {band1: 2 units of 3.16 kohm, the switch's
240 ohm on-resistance counted in} 1020 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 100 0 0 {name=M14 l=0.4u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 360 100 0 0 {name=l52 sig_type=std_logic lab=band2_hb}
C {devices/lab_pin.sym} 400 130 0 1 {name=l53 sig_type=std_logic lab=s2_n}
C {devices/lab_pin.sym} 400 100 0 1 {name=l54 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 550 160 0 0 {name=R7 w=1u l=2.31u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 130 0 0 {name=l55 sig_type=std_logic lab=s2_n}
C {devices/lab_pin.sym} 550 190 0 0 {name=l56 sig_type=std_logic lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 630 160 0 0 {name=CS2_N model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 630 130 0 0 {name=l57 sig_type=std_logic lab=s2_n}
C {devices/lab_pin.sym} 630 190 0 0 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 100 0 0 {name=M15 l=0.4u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 1 {name=l59 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 660 100 0 0 {name=l60 sig_type=std_logic lab=band2_hb}
C {devices/lab_pin.sym} 700 130 0 1 {name=l61 sig_type=std_logic lab=s2_p}
C {devices/lab_pin.sym} 700 100 0 1 {name=l62 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 850 160 0 0 {name=R8 w=1u l=2.31u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 130 0 0 {name=l63 sig_type=std_logic lab=s2_p}
C {devices/lab_pin.sym} 850 190 0 0 {name=l64 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 930 160 0 0 {name=CS2_P model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 930 130 0 0 {name=l65 sig_type=std_logic lab=s2_p}
C {devices/lab_pin.sym} 930 190 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {band2: 4 units of 3.16 kohm, the switch's
120 ohm on-resistance counted in} 1020 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -450 750 0 0 {name=CTAIL model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -450 720 0 0 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -450 780 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 100 550 0 0 {name=COUT_P model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 100 520 0 0 {name=l69 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 100 580 0 0 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 250 550 0 0 {name=COUT_N model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 250 520 0 0 {name=l71 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 250 580 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {out_p, out_n: 50 um to the next stage} 50 650 0 0 0.2 0.2 {}
