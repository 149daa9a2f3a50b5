v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=vddl}
C {iopin.sym} -400 -520 0 1 {name=p3 lab=gnd}
C {iopin.sym} -400 -480 0 1 {name=p4 lab=in_p}
C {iopin.sym} -400 -440 0 1 {name=p5 lab=in_n}
C {iopin.sym} -400 -400 0 1 {name=p6 lab=en}
C {iopin.sym} -400 -360 0 1 {name=p7 lab=ib}
C {iopin.sym} -400 -320 0 1 {name=p8 lab=clk_p}
C {iopin.sym} -400 -280 0 1 {name=p9 lab=clk_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {diode for the 20 uA from ib, one unit finger} -40 48 0 0 0.2 0.2 {}
T {every tail below is a whole number of these fingers} -40 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=x1 VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -40 400 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 400 0 1 {name=l6 sig_type=std_logic lab=en_bar}
T {complement of en in the vddl domain} -40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R1 w=0.5u l=14.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 280 0 0 {name=l8 sig_type=std_logic lab=enable_p}
C {sg13g2_pr/rppd.sym} 550 250 0 0 {name=R2 w=0.5u l=14.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 220 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 550 280 0 0 {name=l10 sig_type=std_logic lab=enable_n}
T {40 uA x R gives 300 mV} 510 298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l11 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 280 400 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 430 0 1 {name=l13 sig_type=std_logic lab=enable_tail}
C {lab_pin.sym} 320 400 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {hv pair, drains sit near vcc} 260 448 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 400 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 370 0 1 {name=l15 sig_type=std_logic lab=enable_p}
C {lab_pin.sym} 530 400 0 0 {name=l16 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 570 430 0 1 {name=l17 sig_type=std_logic lab=enable_tail}
C {lab_pin.sym} 570 400 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 550 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 520 0 1 {name=l19 sig_type=std_logic lab=enable_tail}
C {lab_pin.sym} 400 550 0 0 {name=l20 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 580 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 550 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {slow path, asynchronous input} 380 598 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 980 0 0 0 {name=l24 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1020 30 0 1 {name=l25 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 1020 0 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {nx=1 keeps the tap buffer load small} 960 48 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 0 0 0 {name=l28 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1320 30 0 1 {name=l29 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1320 0 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M5 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l31 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 980 200 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 230 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 200 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {follower bias} 960 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M6 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l35 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1280 200 0 0 {name=l36 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1320 230 0 1 {name=l37 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 200 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {flop 1 master, open while the clock is high} 1960 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -250 0 0 {name=R3 w=0.5u l=3.38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -280 0 0 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2000 -220 0 0 {name=l40 sig_type=std_logic lab=sample1_p}
C {sg13g2_pr/rppd.sym} 2250 -250 0 0 {name=R4 w=0.5u l=3.38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 -280 0 0 {name=l41 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2250 -220 0 0 {name=l42 sig_type=std_logic lab=sample1_n}
T {300 mV swing at the tail current} 2210 -202 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -50 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -80 0 1 {name=l43 sig_type=std_logic lab=sample1_n}
C {lab_pin.sym} 1980 -50 0 0 {name=l44 sig_type=std_logic lab=enable_p}
C {lab_pin.sym} 2020 -20 0 1 {name=l45 sig_type=std_logic lab=track_a}
C {lab_pin.sym} 2020 -50 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2250 -50 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2270 -80 0 1 {name=l47 sig_type=std_logic lab=sample1_p}
C {lab_pin.sym} 2230 -50 0 0 {name=l48 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 2270 -20 0 1 {name=l49 sig_type=std_logic lab=track_a}
C {lab_pin.sym} 2270 -50 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2500 -50 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 -80 0 1 {name=l51 sig_type=std_logic lab=sample1_n}
C {lab_pin.sym} 2480 -50 0 0 {name=l52 sig_type=std_logic lab=sample1_p}
C {lab_pin.sym} 2520 -20 0 1 {name=l53 sig_type=std_logic lab=hold_a}
C {lab_pin.sym} 2520 -50 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2750 -50 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2770 -80 0 1 {name=l55 sig_type=std_logic lab=sample1_p}
C {lab_pin.sym} 2730 -50 0 0 {name=l56 sig_type=std_logic lab=sample1_n}
C {lab_pin.sym} 2770 -20 0 1 {name=l57 sig_type=std_logic lab=hold_a}
C {lab_pin.sym} 2770 -50 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {regenerative pair} 2710 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2150 150 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2170 120 0 1 {name=l59 sig_type=std_logic lab=track_a}
C {lab_pin.sym} 2130 150 0 0 {name=l60 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 2170 180 0 1 {name=l61 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 2170 150 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2550 150 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2570 120 0 1 {name=l63 sig_type=std_logic lab=hold_a}
C {lab_pin.sym} 2530 150 0 0 {name=l64 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 2570 180 0 1 {name=l65 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 2570 150 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {clock pair, one vbe below the data} 2510 198 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 330 0 0 {name=M7 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 300 0 1 {name=l67 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 2330 330 0 0 {name=l68 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2370 360 0 1 {name=l69 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2370 330 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {flop 1 slave, open while the clock is low} 3060 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 -250 0 0 {name=R5 w=0.5u l=3.38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -280 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3100 -220 0 0 {name=l72 sig_type=std_logic lab=sync_p}
C {sg13g2_pr/rppd.sym} 3350 -250 0 0 {name=R6 w=0.5u l=3.38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3350 -280 0 0 {name=l73 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3350 -220 0 0 {name=l74 sig_type=std_logic lab=sync_n}
T {300 mV swing at the tail current} 3310 -202 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3100 -50 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3120 -80 0 1 {name=l75 sig_type=std_logic lab=sync_n}
C {lab_pin.sym} 3080 -50 0 0 {name=l76 sig_type=std_logic lab=sample1_p}
C {lab_pin.sym} 3120 -20 0 1 {name=l77 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 3120 -50 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3350 -50 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3370 -80 0 1 {name=l79 sig_type=std_logic lab=sync_p}
C {lab_pin.sym} 3330 -50 0 0 {name=l80 sig_type=std_logic lab=sample1_n}
C {lab_pin.sym} 3370 -20 0 1 {name=l81 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 3370 -50 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3600 -50 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -80 0 1 {name=l83 sig_type=std_logic lab=sync_n}
C {lab_pin.sym} 3580 -50 0 0 {name=l84 sig_type=std_logic lab=sync_p}
C {lab_pin.sym} 3620 -20 0 1 {name=l85 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3620 -50 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3850 -50 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3870 -80 0 1 {name=l87 sig_type=std_logic lab=sync_p}
C {lab_pin.sym} 3830 -50 0 0 {name=l88 sig_type=std_logic lab=sync_n}
C {lab_pin.sym} 3870 -20 0 1 {name=l89 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3870 -50 0 1 {name=l90 sig_type=std_logic lab=gnd}
T {regenerative pair} 3810 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3250 150 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3270 120 0 1 {name=l91 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 3230 150 0 0 {name=l92 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 3270 180 0 1 {name=l93 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 3270 150 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3650 150 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3670 120 0 1 {name=l95 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3630 150 0 0 {name=l96 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 3670 180 0 1 {name=l97 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 3670 150 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {clock pair, one vbe below the data} 3610 198 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 330 0 0 {name=M8 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 300 0 1 {name=l99 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 3430 330 0 0 {name=l100 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3470 360 0 1 {name=l101 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3470 330 0 1 {name=l102 sig_type=std_logic lab=gnd}
T {flop 2 master} 4160 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -250 0 0 {name=R7 w=0.5u l=3.38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -280 0 0 {name=l103 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4200 -220 0 0 {name=l104 sig_type=std_logic lab=sample2_p}
C {sg13g2_pr/rppd.sym} 4450 -250 0 0 {name=R8 w=0.5u l=3.38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4450 -280 0 0 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4450 -220 0 0 {name=l106 sig_type=std_logic lab=sample2_n}
T {300 mV swing at the tail current} 4410 -202 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4200 -50 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 -80 0 1 {name=l107 sig_type=std_logic lab=sample2_n}
C {lab_pin.sym} 4180 -50 0 0 {name=l108 sig_type=std_logic lab=sync_p}
C {lab_pin.sym} 4220 -20 0 1 {name=l109 sig_type=std_logic lab=track_c}
C {lab_pin.sym} 4220 -50 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4450 -50 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4470 -80 0 1 {name=l111 sig_type=std_logic lab=sample2_p}
C {lab_pin.sym} 4430 -50 0 0 {name=l112 sig_type=std_logic lab=sync_n}
C {lab_pin.sym} 4470 -20 0 1 {name=l113 sig_type=std_logic lab=track_c}
C {lab_pin.sym} 4470 -50 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4700 -50 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4720 -80 0 1 {name=l115 sig_type=std_logic lab=sample2_n}
C {lab_pin.sym} 4680 -50 0 0 {name=l116 sig_type=std_logic lab=sample2_p}
C {lab_pin.sym} 4720 -20 0 1 {name=l117 sig_type=std_logic lab=hold_c}
C {lab_pin.sym} 4720 -50 0 1 {name=l118 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4950 -50 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4970 -80 0 1 {name=l119 sig_type=std_logic lab=sample2_p}
C {lab_pin.sym} 4930 -50 0 0 {name=l120 sig_type=std_logic lab=sample2_n}
C {lab_pin.sym} 4970 -20 0 1 {name=l121 sig_type=std_logic lab=hold_c}
C {lab_pin.sym} 4970 -50 0 1 {name=l122 sig_type=std_logic lab=gnd}
T {regenerative pair} 4910 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4350 150 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4370 120 0 1 {name=l123 sig_type=std_logic lab=track_c}
C {lab_pin.sym} 4330 150 0 0 {name=l124 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 4370 180 0 1 {name=l125 sig_type=std_logic lab=tail_c}
C {lab_pin.sym} 4370 150 0 1 {name=l126 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4750 150 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4770 120 0 1 {name=l127 sig_type=std_logic lab=hold_c}
C {lab_pin.sym} 4730 150 0 0 {name=l128 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 4770 180 0 1 {name=l129 sig_type=std_logic lab=tail_c}
C {lab_pin.sym} 4770 150 0 1 {name=l130 sig_type=std_logic lab=gnd}
T {clock pair, one vbe below the data} 4710 198 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4550 330 0 0 {name=M9 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4570 300 0 1 {name=l131 sig_type=std_logic lab=tail_c}
C {lab_pin.sym} 4530 330 0 0 {name=l132 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4570 360 0 1 {name=l133 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4570 330 0 1 {name=l134 sig_type=std_logic lab=gnd}
T {flop 2 slave, gate changes just after the falling edge} 5260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5300 -250 0 0 {name=R9 w=0.5u l=3.38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 -280 0 0 {name=l135 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5300 -220 0 0 {name=l136 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/rppd.sym} 5550 -250 0 0 {name=R10 w=0.5u l=3.38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5550 -280 0 0 {name=l137 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5550 -220 0 0 {name=l138 sig_type=std_logic lab=gate_n}
T {300 mV swing at the tail current} 5510 -202 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5300 -50 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5320 -80 0 1 {name=l139 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 5280 -50 0 0 {name=l140 sig_type=std_logic lab=sample2_p}
C {lab_pin.sym} 5320 -20 0 1 {name=l141 sig_type=std_logic lab=track_d}
C {lab_pin.sym} 5320 -50 0 1 {name=l142 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5550 -50 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5570 -80 0 1 {name=l143 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 5530 -50 0 0 {name=l144 sig_type=std_logic lab=sample2_n}
C {lab_pin.sym} 5570 -20 0 1 {name=l145 sig_type=std_logic lab=track_d}
C {lab_pin.sym} 5570 -50 0 1 {name=l146 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5800 -50 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5820 -80 0 1 {name=l147 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 5780 -50 0 0 {name=l148 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 5820 -20 0 1 {name=l149 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 5820 -50 0 1 {name=l150 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 6050 -50 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6070 -80 0 1 {name=l151 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 6030 -50 0 0 {name=l152 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 6070 -20 0 1 {name=l153 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 6070 -50 0 1 {name=l154 sig_type=std_logic lab=gnd}
T {regenerative pair} 6010 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5450 150 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5470 120 0 1 {name=l155 sig_type=std_logic lab=track_d}
C {lab_pin.sym} 5430 150 0 0 {name=l156 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 5470 180 0 1 {name=l157 sig_type=std_logic lab=tail_d}
C {lab_pin.sym} 5470 150 0 1 {name=l158 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5850 150 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5870 120 0 1 {name=l159 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 5830 150 0 0 {name=l160 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 5870 180 0 1 {name=l161 sig_type=std_logic lab=tail_d}
C {lab_pin.sym} 5870 150 0 1 {name=l162 sig_type=std_logic lab=gnd}
T {clock pair, one vbe below the data} 5810 198 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5650 330 0 0 {name=M10 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5670 300 0 1 {name=l163 sig_type=std_logic lab=tail_d}
C {lab_pin.sym} 5630 330 0 0 {name=l164 sig_type=std_logic lab=ib}
C {lab_pin.sym} 5670 360 0 1 {name=l165 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5670 330 0 1 {name=l166 sig_type=std_logic lab=gnd}
T {predriver, and of clock and gate, low whenever the clock is low} 6460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6500 -250 0 0 {name=R11 w=2u l=2.045u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 -280 0 0 {name=l167 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 6500 -220 0 0 {name=l168 sig_type=std_logic lab=drive_p}
C {sg13g2_pr/rppd.sym} 6750 -250 0 0 {name=R12 w=2u l=2.045u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6750 -280 0 0 {name=l169 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 6750 -220 0 0 {name=l170 sig_type=std_logic lab=drive_n}
T {300 mV into the output pair} 6710 -202 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6500 -50 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6520 -80 0 1 {name=l171 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 6480 -50 0 0 {name=l172 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 6520 -20 0 1 {name=l173 sig_type=std_logic lab=gate_tail}
C {lab_pin.sym} 6520 -50 0 1 {name=l174 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 6750 -50 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6770 -80 0 1 {name=l175 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 6730 -50 0 0 {name=l176 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 6770 -20 0 1 {name=l177 sig_type=std_logic lab=gate_tail}
C {lab_pin.sym} 6770 -50 0 1 {name=l178 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 7000 -50 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7020 -80 0 1 {name=l179 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 6980 -50 0 0 {name=l180 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 7020 -20 0 1 {name=l181 sig_type=std_logic lab=pass_tail}
C {lab_pin.sym} 7020 -50 0 1 {name=l182 sig_type=std_logic lab=gnd}
T {cascode, holds the clock_n collector near vcc - vbe} 6960 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6650 150 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6670 120 0 1 {name=l183 sig_type=std_logic lab=gate_tail}
C {lab_pin.sym} 6630 150 0 0 {name=l184 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 6670 180 0 1 {name=l185 sig_type=std_logic lab=drive_tail}
C {lab_pin.sym} 6670 150 0 1 {name=l186 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 7050 150 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7070 120 0 1 {name=l187 sig_type=std_logic lab=pass_tail}
C {lab_pin.sym} 7030 150 0 0 {name=l188 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 7070 180 0 1 {name=l189 sig_type=std_logic lab=drive_tail}
C {lab_pin.sym} 7070 150 0 1 {name=l190 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6850 330 0 0 {name=M11 l=1u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6870 300 0 1 {name=l191 sig_type=std_logic lab=drive_tail}
C {lab_pin.sym} 6830 330 0 0 {name=l192 sig_type=std_logic lab=ib}
C {lab_pin.sym} 6870 360 0 1 {name=l193 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6870 330 0 1 {name=l194 sig_type=std_logic lab=gnd}
T {1 mA} 6810 378 0 0 0.2 0.2 {}
T {output pair, 8 mA into 25 ohm per side gives 400 mVpp differential} 7660 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7700 -250 0 0 {name=R13 w=20u l=3.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7700 -280 0 0 {name=l195 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 7700 -220 0 0 {name=l196 sig_type=std_logic lab=clk_p}
C {sg13g2_pr/rppd.sym} 7950 -250 0 0 {name=R14 w=20u l=3.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7950 -280 0 0 {name=l197 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 7950 -220 0 0 {name=l198 sig_type=std_logic lab=clk_n}
T {50 ohm back-termination, 20 um wide for 4 mA} 7910 -202 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 7700 -50 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 7720 -80 0 1 {name=l199 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 7680 -50 0 0 {name=l200 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 7720 -20 0 1 {name=l201 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 7720 -50 0 1 {name=l202 sig_type=std_logic lab=gnd}
T {nx=4 near peak ft at 8 mA} 7660 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 7950 -50 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 7970 -80 0 1 {name=l203 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 7930 -50 0 0 {name=l204 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 7970 -20 0 1 {name=l205 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 7970 -50 0 1 {name=l206 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 150 0 0 {name=M12 l=1u w=4000u ng=400 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 120 0 1 {name=l207 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 7780 150 0 0 {name=l208 sig_type=std_logic lab=ib}
C {lab_pin.sym} 7820 180 0 1 {name=l209 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 7820 150 0 1 {name=l210 sig_type=std_logic lab=gnd}
T {400 fingers for 8 mA} 7760 198 0 0 0.2 0.2 {}
T {wire loads at 0.1 fF/um} -40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 950 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 920 0 0 {name=l211 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 980 0 0 {name=l212 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 950 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 920 0 0 {name=l213 sig_type=std_logic lab=en}
C {lab_pin.sym} 200 980 0 0 {name=l214 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 400 950 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 920 0 0 {name=l215 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 400 980 0 0 {name=l216 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 950 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 920 0 0 {name=l217 sig_type=std_logic lab=enable_p}
C {lab_pin.sym} 600 980 0 0 {name=l218 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 950 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 920 0 0 {name=l219 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 800 980 0 0 {name=l220 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1000 950 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 920 0 0 {name=l221 sig_type=std_logic lab=enable_tail}
C {lab_pin.sym} 1000 980 0 0 {name=l222 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 950 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 920 0 0 {name=l223 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 1200 980 0 0 {name=l224 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 950 0 0 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1400 920 0 0 {name=l225 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1400 980 0 0 {name=l226 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 950 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 920 0 0 {name=l227 sig_type=std_logic lab=sample1_p}
C {lab_pin.sym} 1600 980 0 0 {name=l228 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 950 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 920 0 0 {name=l229 sig_type=std_logic lab=sample1_n}
C {lab_pin.sym} 1800 980 0 0 {name=l230 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2000 950 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 920 0 0 {name=l231 sig_type=std_logic lab=sync_p}
C {lab_pin.sym} 2000 980 0 0 {name=l232 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2200 950 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 920 0 0 {name=l233 sig_type=std_logic lab=sync_n}
C {lab_pin.sym} 2200 980 0 0 {name=l234 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 1150 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1120 0 0 {name=l235 sig_type=std_logic lab=sample2_p}
C {lab_pin.sym} 0 1180 0 0 {name=l236 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 1150 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 1120 0 0 {name=l237 sig_type=std_logic lab=sample2_n}
C {lab_pin.sym} 200 1180 0 0 {name=l238 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 400 1150 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1120 0 0 {name=l239 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 400 1180 0 0 {name=l240 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1150 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1120 0 0 {name=l241 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 600 1180 0 0 {name=l242 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 1150 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1120 0 0 {name=l243 sig_type=std_logic lab=track_a}
C {lab_pin.sym} 800 1180 0 0 {name=l244 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1000 1150 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1120 0 0 {name=l245 sig_type=std_logic lab=hold_a}
C {lab_pin.sym} 1000 1180 0 0 {name=l246 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 1150 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1120 0 0 {name=l247 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 1200 1180 0 0 {name=l248 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 1150 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 1120 0 0 {name=l249 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1400 1180 0 0 {name=l250 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 1150 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1120 0 0 {name=l251 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1600 1180 0 0 {name=l252 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 1150 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1120 0 0 {name=l253 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1800 1180 0 0 {name=l254 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2000 1150 0 0 {name=C23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1120 0 0 {name=l255 sig_type=std_logic lab=track_c}
C {lab_pin.sym} 2000 1180 0 0 {name=l256 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2200 1150 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 1120 0 0 {name=l257 sig_type=std_logic lab=hold_c}
C {lab_pin.sym} 2200 1180 0 0 {name=l258 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 1350 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1320 0 0 {name=l259 sig_type=std_logic lab=tail_c}
C {lab_pin.sym} 0 1380 0 0 {name=l260 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 1350 0 0 {name=C26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1320 0 0 {name=l261 sig_type=std_logic lab=track_d}
C {lab_pin.sym} 200 1380 0 0 {name=l262 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 400 1350 0 0 {name=C27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1320 0 0 {name=l263 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 400 1380 0 0 {name=l264 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1350 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1320 0 0 {name=l265 sig_type=std_logic lab=tail_d}
C {lab_pin.sym} 600 1380 0 0 {name=l266 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 1350 0 0 {name=C29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1320 0 0 {name=l267 sig_type=std_logic lab=gate_tail}
C {lab_pin.sym} 800 1380 0 0 {name=l268 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1000 1350 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1320 0 0 {name=l269 sig_type=std_logic lab=pass_tail}
C {lab_pin.sym} 1000 1380 0 0 {name=l270 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 1350 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1320 0 0 {name=l271 sig_type=std_logic lab=drive_tail}
C {lab_pin.sym} 1200 1380 0 0 {name=l272 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 1350 0 0 {name=C32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1320 0 0 {name=l273 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 1400 1380 0 0 {name=l274 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 1350 0 0 {name=C33 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1320 0 0 {name=l275 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 1600 1380 0 0 {name=l276 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 1350 0 0 {name=C34 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1320 0 0 {name=l277 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 1800 1380 0 0 {name=l278 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2000 1350 0 0 {name=C35 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 1320 0 0 {name=l279 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 2000 1380 0 0 {name=l280 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2200 1350 0 0 {name=C36 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 1320 0 0 {name=l281 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 2200 1380 0 0 {name=l282 sig_type=std_logic lab=gnd}
