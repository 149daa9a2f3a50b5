v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 1 {name=p2 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=mod}
C {iopin.sym} -400 200 0 1 {name=p6 lab=ib}
C {opin.sym} -400 240 0 0 {name=p7 lab=out_p}
C {opin.sym} -400 280 0 0 {name=p8 lab=out_n}
T {clock followers, bias and reference} 0 -210 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mdiode
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {one unit, takes the 20 uA bias at about 0.75 V} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qefp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {drops the clock one vbe to the lower pairs} 260 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qefn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Mefp
l=0.5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {120 ua keeps the follower fast into the clock pairs} 860 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mefn
l=0.5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW_ck_p
model=cparasitic C=4f spiceprefix=X
}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1500 30 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW_ck_n
model=cparasitic C=4f spiceprefix=X
}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1800 30 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rref
w=1u
l=7.4u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -30 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2100 30 0 0 {name=l26 sig_type=std_logic lab=vref}
T {half the latch swing below vcc} 2060 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Mref
l=0.5u
w=30u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 260 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 290 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 260 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=Cref
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 230 0 0 {name=l31 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 290 0 0 {name=l32 sig_type=std_logic lab=vcc}
T {holds vref to vcc through the clock edges} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=CW_vref
model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 600 230 0 0 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 290 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {modulus level, high mod pulls x low} 0 810 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=Rx
w=1u
l=13.3u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 990 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 1050 0 0 {name=l36 sig_type=std_logic lab=x}
T {0.3 v at the switched current} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1020 0 0 {name=Mx
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 990 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 1020 0 0 {name=l38 sig_type=std_logic lab=mod}
C {lab_pin.sym} 320 1050 0 1 {name=l39 sig_type=std_logic lab=xs}
C {lab_pin.sym} 320 1020 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {tail switch on the modulus, the only load on the counter flop} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1020 0 0 {name=Mxs
l=0.5u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 990 0 1 {name=l41 sig_type=std_logic lab=xs}
C {lab_pin.sym} 580 1020 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 1050 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 1020 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 1020 0 0 {name=CW_x
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 900 990 0 0 {name=l45 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 1050 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 1020 0 0 {name=CW_xs
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 990 0 0 {name=l47 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1200 1050 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {first flop, d1 = nor(q1, q2)} 0 1570 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 1780 0 0 {name=Rm1p
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1750 0 0 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 1810 0 0 {name=l50 sig_type=std_logic lab=m1_p}
T {3.6 um of rppd, about 1 kohm for 0.3 v at 300 ua} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1780 0 0 {name=Rm1n
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 1750 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 1810 0 0 {name=l52 sig_type=std_logic lab=m1_n}
C {sg13g2_pr/npn13G2.sym} 600 1780 0 0 {name=Qm1a
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 1750 0 1 {name=l53 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 580 1780 0 0 {name=l54 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 620 1810 0 1 {name=l55 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 620 1780 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {either input high pulls m1_p low} 560 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1780 0 0 {name=Qm1b
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 1750 0 1 {name=l57 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 880 1780 0 0 {name=l58 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 920 1810 0 1 {name=l59 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 920 1780 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1780 0 0 {name=Qm1r
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 1750 0 1 {name=l61 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 1180 1780 0 0 {name=l62 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1220 1810 0 1 {name=l63 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 1220 1780 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {vref sits mid swing} 1160 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1780 0 0 {name=Qm1hp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 1750 0 1 {name=l65 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 1480 1780 0 0 {name=l66 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 1520 1810 0 1 {name=l67 sig_type=std_logic lab=m1_h}
C {lab_pin.sym} 1520 1780 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 1780 0 0 {name=Qm1hn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 1750 0 1 {name=l69 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 1780 1780 0 0 {name=l70 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 1820 1810 0 1 {name=l71 sig_type=std_logic lab=m1_h}
C {lab_pin.sym} 1820 1780 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 1780 0 0 {name=Qm1cs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 1750 0 1 {name=l73 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 2080 1780 0 0 {name=l74 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2120 1810 0 1 {name=l75 sig_type=std_logic lab=m1_t}
C {lab_pin.sym} 2120 1780 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 2040 0 0 {name=Qm1ch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 2010 0 1 {name=l77 sig_type=std_logic lab=m1_h}
C {lab_pin.sym} -20 2040 0 0 {name=l78 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 20 2070 0 1 {name=l79 sig_type=std_logic lab=m1_t}
C {lab_pin.sym} 20 2040 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2040 0 0 {name=Mm1
l=0.5u
w=150u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 2010 0 1 {name=l81 sig_type=std_logic lab=m1_t}
C {lab_pin.sym} 280 2040 0 0 {name=l82 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 2070 0 1 {name=l83 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 2040 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 2040 0 0 {name=CW_m1_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 600 2010 0 0 {name=l85 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 600 2070 0 0 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 2040 0 0 {name=CW_m1_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 900 2010 0 0 {name=l87 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 900 2070 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 2040 0 0 {name=CW_m1_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 2010 0 0 {name=l89 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 1200 2070 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 2040 0 0 {name=CW_m1_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 2010 0 0 {name=l91 sig_type=std_logic lab=m1_h}
C {lab_pin.sym} 1500 2070 0 0 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 2040 0 0 {name=CW_m1_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1800 2010 0 0 {name=l93 sig_type=std_logic lab=m1_t}
C {lab_pin.sym} 1800 2070 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2100 2040 0 0 {name=Rs1p
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 2010 0 0 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2100 2070 0 0 {name=l96 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=Rs1n
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2270 0 0 {name=l97 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 2330 0 0 {name=l98 sig_type=std_logic lab=out_p}
C {sg13g2_pr/npn13G2.sym} 300 2300 0 0 {name=Qs1dp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 2270 0 1 {name=l99 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 280 2300 0 0 {name=l100 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 320 2330 0 1 {name=l101 sig_type=std_logic lab=s1_s}
C {lab_pin.sym} 320 2300 0 1 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 2300 0 0 {name=Qs1dn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 2270 0 1 {name=l103 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 580 2300 0 0 {name=l104 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 620 2330 0 1 {name=l105 sig_type=std_logic lab=s1_s}
C {lab_pin.sym} 620 2300 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 2300 0 0 {name=Qs1hp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 2270 0 1 {name=l107 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 880 2300 0 0 {name=l108 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 920 2330 0 1 {name=l109 sig_type=std_logic lab=s1_h}
C {lab_pin.sym} 920 2300 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 2300 0 0 {name=Qs1hn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 2270 0 1 {name=l111 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1180 2300 0 0 {name=l112 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1220 2330 0 1 {name=l113 sig_type=std_logic lab=s1_h}
C {lab_pin.sym} 1220 2300 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 2300 0 0 {name=Qs1cs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 2270 0 1 {name=l115 sig_type=std_logic lab=s1_s}
C {lab_pin.sym} 1480 2300 0 0 {name=l116 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1520 2330 0 1 {name=l117 sig_type=std_logic lab=s1_t}
C {lab_pin.sym} 1520 2300 0 1 {name=l118 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 2300 0 0 {name=Qs1ch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 2270 0 1 {name=l119 sig_type=std_logic lab=s1_h}
C {lab_pin.sym} 1780 2300 0 0 {name=l120 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1820 2330 0 1 {name=l121 sig_type=std_logic lab=s1_t}
C {lab_pin.sym} 1820 2300 0 1 {name=l122 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2300 0 0 {name=Ms1
l=0.5u
w=150u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2270 0 1 {name=l123 sig_type=std_logic lab=s1_t}
C {lab_pin.sym} 2080 2300 0 0 {name=l124 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2120 2330 0 1 {name=l125 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 2300 0 1 {name=l126 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 2560 0 0 {name=CW_out_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 0 2530 0 0 {name=l127 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 0 2590 0 0 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 2560 0 0 {name=CW_out_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 300 2530 0 0 {name=l129 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 300 2590 0 0 {name=l130 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 2560 0 0 {name=CW_s1_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 600 2530 0 0 {name=l131 sig_type=std_logic lab=s1_s}
C {lab_pin.sym} 600 2590 0 0 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 2560 0 0 {name=CW_s1_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 900 2530 0 0 {name=l133 sig_type=std_logic lab=s1_h}
C {lab_pin.sym} 900 2590 0 0 {name=l134 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 2560 0 0 {name=CW_s1_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 2530 0 0 {name=l135 sig_type=std_logic lab=s1_t}
C {lab_pin.sym} 1200 2590 0 0 {name=l136 sig_type=std_logic lab=gnd}
T {second flop, d2 = q1 and mod} 0 3110 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 3320 0 0 {name=Rm2p
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3290 0 0 {name=l137 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 3350 0 0 {name=l138 sig_type=std_logic lab=m2_p}
C {sg13g2_pr/rppd.sym} 300 3320 0 0 {name=Rm2n
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 3290 0 0 {name=l139 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 3350 0 0 {name=l140 sig_type=std_logic lab=m2_n}
C {sg13g2_pr/npn13G2.sym} 600 3320 0 0 {name=Qm2a
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 3290 0 1 {name=l141 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 580 3320 0 0 {name=l142 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 620 3350 0 1 {name=l143 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 620 3320 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {out_p is q1 inverted} 560 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 3320 0 0 {name=Qm2b
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 3290 0 1 {name=l145 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 880 3320 0 0 {name=l146 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 3350 0 1 {name=l147 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 920 3320 0 1 {name=l148 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 3320 0 0 {name=Qm2r
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 3290 0 1 {name=l149 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 1180 3320 0 0 {name=l150 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1220 3350 0 1 {name=l151 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 1220 3320 0 1 {name=l152 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 3320 0 0 {name=Qm2hp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 3290 0 1 {name=l153 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 1480 3320 0 0 {name=l154 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 1520 3350 0 1 {name=l155 sig_type=std_logic lab=m2_h}
C {lab_pin.sym} 1520 3320 0 1 {name=l156 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 3320 0 0 {name=Qm2hn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 3290 0 1 {name=l157 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 1780 3320 0 0 {name=l158 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 1820 3350 0 1 {name=l159 sig_type=std_logic lab=m2_h}
C {lab_pin.sym} 1820 3320 0 1 {name=l160 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 3320 0 0 {name=Qm2cs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 3290 0 1 {name=l161 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 2080 3320 0 0 {name=l162 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2120 3350 0 1 {name=l163 sig_type=std_logic lab=m2_t}
C {lab_pin.sym} 2120 3320 0 1 {name=l164 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 3580 0 0 {name=Qm2ch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 3550 0 1 {name=l165 sig_type=std_logic lab=m2_h}
C {lab_pin.sym} -20 3580 0 0 {name=l166 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 20 3610 0 1 {name=l167 sig_type=std_logic lab=m2_t}
C {lab_pin.sym} 20 3580 0 1 {name=l168 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3580 0 0 {name=Mm2
l=0.5u
w=150u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 3550 0 1 {name=l169 sig_type=std_logic lab=m2_t}
C {lab_pin.sym} 280 3580 0 0 {name=l170 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 3610 0 1 {name=l171 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 3580 0 1 {name=l172 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 3580 0 0 {name=CW_m2_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 600 3550 0 0 {name=l173 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 600 3610 0 0 {name=l174 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 3580 0 0 {name=CW_m2_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 900 3550 0 0 {name=l175 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 900 3610 0 0 {name=l176 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 3580 0 0 {name=CW_m2_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 3550 0 0 {name=l177 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 1200 3610 0 0 {name=l178 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 3580 0 0 {name=CW_m2_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 3550 0 0 {name=l179 sig_type=std_logic lab=m2_h}
C {lab_pin.sym} 1500 3610 0 0 {name=l180 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 3580 0 0 {name=CW_m2_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1800 3550 0 0 {name=l181 sig_type=std_logic lab=m2_t}
C {lab_pin.sym} 1800 3610 0 0 {name=l182 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2100 3580 0 0 {name=Rs2p
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 3550 0 0 {name=l183 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2100 3610 0 0 {name=l184 sig_type=std_logic lab=q2_p}
C {sg13g2_pr/rppd.sym} 0 3840 0 0 {name=Rs2n
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3810 0 0 {name=l185 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 3870 0 0 {name=l186 sig_type=std_logic lab=q2_n}
C {sg13g2_pr/npn13G2.sym} 300 3840 0 0 {name=Qs2dp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 3810 0 1 {name=l187 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 280 3840 0 0 {name=l188 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 320 3870 0 1 {name=l189 sig_type=std_logic lab=s2_s}
C {lab_pin.sym} 320 3840 0 1 {name=l190 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 3840 0 0 {name=Qs2dn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 3810 0 1 {name=l191 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 580 3840 0 0 {name=l192 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 620 3870 0 1 {name=l193 sig_type=std_logic lab=s2_s}
C {lab_pin.sym} 620 3840 0 1 {name=l194 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 3840 0 0 {name=Qs2hp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 3810 0 1 {name=l195 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 880 3840 0 0 {name=l196 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 920 3870 0 1 {name=l197 sig_type=std_logic lab=s2_h}
C {lab_pin.sym} 920 3840 0 1 {name=l198 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 3840 0 0 {name=Qs2hn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 3810 0 1 {name=l199 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 1180 3840 0 0 {name=l200 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 1220 3870 0 1 {name=l201 sig_type=std_logic lab=s2_h}
C {lab_pin.sym} 1220 3840 0 1 {name=l202 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 3840 0 0 {name=Qs2cs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 3810 0 1 {name=l203 sig_type=std_logic lab=s2_s}
C {lab_pin.sym} 1480 3840 0 0 {name=l204 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1520 3870 0 1 {name=l205 sig_type=std_logic lab=s2_t}
C {lab_pin.sym} 1520 3840 0 1 {name=l206 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 3840 0 0 {name=Qs2ch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 3810 0 1 {name=l207 sig_type=std_logic lab=s2_h}
C {lab_pin.sym} 1780 3840 0 0 {name=l208 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1820 3870 0 1 {name=l209 sig_type=std_logic lab=s2_t}
C {lab_pin.sym} 1820 3840 0 1 {name=l210 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3840 0 0 {name=Ms2
l=0.5u
w=150u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3810 0 1 {name=l211 sig_type=std_logic lab=s2_t}
C {lab_pin.sym} 2080 3840 0 0 {name=l212 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2120 3870 0 1 {name=l213 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 3840 0 1 {name=l214 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 4100 0 0 {name=CW_q2_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 0 4070 0 0 {name=l215 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 0 4130 0 0 {name=l216 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 4100 0 0 {name=CW_q2_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 300 4070 0 0 {name=l217 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 300 4130 0 0 {name=l218 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 4100 0 0 {name=CW_s2_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 600 4070 0 0 {name=l219 sig_type=std_logic lab=s2_s}
C {lab_pin.sym} 600 4130 0 0 {name=l220 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 4100 0 0 {name=CW_s2_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 900 4070 0 0 {name=l221 sig_type=std_logic lab=s2_h}
C {lab_pin.sym} 900 4130 0 0 {name=l222 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 4100 0 0 {name=CW_s2_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 4070 0 0 {name=l223 sig_type=std_logic lab=s2_t}
C {lab_pin.sym} 1200 4130 0 0 {name=l224 sig_type=std_logic lab=gnd}
