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
T {one unit, 10/0.5 um holds the 20 ua pin near 0.75 v} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Qefp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {drops the clock one vbe to the lower pairs} 460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Qefn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {matches the other side} 960 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=Mefp
l=0.5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {6 units, about 150 ua at its high vds, fast into the clock pairs} 1460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=Mefn
l=0.5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {matches the other side} 1960 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=CW_ck_p
model=cparasitic C=4f spiceprefix=X
}
C {lab_pin.sym} 2500 -30 0 0 {name=l21 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 2500 30 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {40 um to every clock pair} 2460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=CW_ck_n
model=cparasitic C=4f spiceprefix=X
}
C {lab_pin.sym} 0 230 0 0 {name=l23 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 0 290 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {as the other side} -40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 260 0 0 {name=Rref
w=1u
l=7.4u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 230 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 290 0 0 {name=l26 sig_type=std_logic lab=vref}
T {about 2 kohm, vref half the latch swing below vcc} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=Mref
l=0.5u
w=30u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 230 0 1 {name=l27 sig_type=std_logic lab=vref}
C {lab_pin.sym} 980 260 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 290 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 260 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {3 units, about 85 ua at its high vds} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=Cref
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 230 0 0 {name=l31 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1500 290 0 0 {name=l32 sig_type=std_logic lab=vcc}
T {about 40 ff, keeps vref on vcc through the clock edges} 1460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 260 0 0 {name=CW_vref
model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 2000 230 0 0 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2000 290 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {30 um to the three reference npn} 1960 330 0 0 0.2 0.2 {}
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
T {about 3.5 kohm, 0.3 v at the switched current} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1020 0 0 {name=Mx
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 990 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 1020 0 0 {name=l38 sig_type=std_logic lab=mod}
C {lab_pin.sym} 520 1050 0 1 {name=l39 sig_type=std_logic lab=xs}
C {lab_pin.sym} 520 1020 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {tail switch, wide enough to keep mxs in saturation at 1.14 v} 460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1020 0 0 {name=Mxs
l=0.5u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 990 0 1 {name=l41 sig_type=std_logic lab=xs}
C {lab_pin.sym} 980 1020 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 1050 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 1020 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {5 units, about 85 ua at its low vds} 960 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1020 0 0 {name=CW_x
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 1500 990 0 0 {name=l45 sig_type=std_logic lab=x}
C {lab_pin.sym} 1500 1050 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {20 um to the second master} 1460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1020 0 0 {name=CW_xs
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2000 990 0 0 {name=l47 sig_type=std_logic lab=xs}
C {lab_pin.sym} 2000 1050 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {10 um} 1960 1090 0 0 0.2 0.2 {}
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
T {about 999 ohm, 0.3 v swing at 300 ua} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1780 0 0 {name=Rm1n
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 1750 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 1810 0 0 {name=l52 sig_type=std_logic lab=m1_n}
T {matches the other load} 460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1780 0 0 {name=Qm1a
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 1750 0 1 {name=l53 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 980 1780 0 0 {name=l54 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1020 1810 0 1 {name=l55 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 1020 1780 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {either input high pulls the true side low} 960 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1780 0 0 {name=Qm1b
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 1750 0 1 {name=l57 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 1480 1780 0 0 {name=l58 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 1520 1810 0 1 {name=l59 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 1520 1780 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {one emitter, as the data pair} 1460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1780 0 0 {name=Qm1r
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 1750 0 1 {name=l61 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 1980 1780 0 0 {name=l62 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 1810 0 1 {name=l63 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 2020 1780 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {reference side, vref at mid swing} 1960 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 1780 0 0 {name=Qm1hp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 1750 0 1 {name=l65 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 2480 1780 0 0 {name=l66 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 2520 1810 0 1 {name=l67 sig_type=std_logic lab=m1_h}
C {lab_pin.sym} 2520 1780 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {hold pair as small as the data pair} 2460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2040 0 0 {name=Qm1hn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 2010 0 1 {name=l69 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} -20 2040 0 0 {name=l70 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 20 2070 0 1 {name=l71 sig_type=std_logic lab=m1_h}
C {lab_pin.sym} 20 2040 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {matches the other side} -40 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 2040 0 0 {name=Qm1cs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 2010 0 1 {name=l73 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 480 2040 0 0 {name=l74 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 520 2070 0 1 {name=l75 sig_type=std_logic lab=m1_t}
C {lab_pin.sym} 520 2040 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {clock pair, one emitter each} 460 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 2040 0 0 {name=Qm1ch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 2010 0 1 {name=l77 sig_type=std_logic lab=m1_h}
C {lab_pin.sym} 980 2040 0 0 {name=l78 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1020 2070 0 1 {name=l79 sig_type=std_logic lab=m1_t}
C {lab_pin.sym} 1020 2040 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {matches the other side} 960 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2040 0 0 {name=Mm1
l=0.5u
w=150u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 2010 0 1 {name=l81 sig_type=std_logic lab=m1_t}
C {lab_pin.sym} 1480 2040 0 0 {name=l82 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1520 2070 0 1 {name=l83 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 2040 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {15 units, 300 ua, vds,sat about 0.1 v} 1460 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2040 0 0 {name=CW_m1_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 2000 2010 0 0 {name=l85 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 2000 2070 0 0 {name=l86 sig_type=std_logic lab=gnd}
T {20 um of latch wiring} 1960 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 2040 0 0 {name=CW_m1_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 2500 2010 0 0 {name=l87 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 2500 2070 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {as the other output} 2460 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2300 0 0 {name=CW_m1_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 0 2270 0 0 {name=l89 sig_type=std_logic lab=m1_s}
C {lab_pin.sym} 0 2330 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {10 um} -40 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2300 0 0 {name=CW_m1_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 500 2270 0 0 {name=l91 sig_type=std_logic lab=m1_h}
C {lab_pin.sym} 500 2330 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {10 um} 460 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2300 0 0 {name=CW_m1_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1000 2270 0 0 {name=l93 sig_type=std_logic lab=m1_t}
C {lab_pin.sym} 1000 2330 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {10 um} 960 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2300 0 0 {name=Rs1p
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 2270 0 0 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1500 2330 0 0 {name=l96 sig_type=std_logic lab=out_n}
T {about 999 ohm, 0.3 v swing at 300 ua} 1460 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2300 0 0 {name=Rs1n
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 2270 0 0 {name=l97 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2000 2330 0 0 {name=l98 sig_type=std_logic lab=out_p}
T {matches the other load} 1960 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 2300 0 0 {name=Qs1dp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 2270 0 1 {name=l99 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2480 2300 0 0 {name=l100 sig_type=std_logic lab=m1_p}
C {lab_pin.sym} 2520 2330 0 1 {name=l101 sig_type=std_logic lab=s1_s}
C {lab_pin.sym} 2520 2300 0 1 {name=l102 sig_type=std_logic lab=gnd}
T {one emitter, least collector load} 2460 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2560 0 0 {name=Qs1dn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 2530 0 1 {name=l103 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 2560 0 0 {name=l104 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 20 2590 0 1 {name=l105 sig_type=std_logic lab=s1_s}
C {lab_pin.sym} 20 2560 0 1 {name=l106 sig_type=std_logic lab=gnd}
T {matches the other side} -40 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 2560 0 0 {name=Qs1hp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 2530 0 1 {name=l107 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 480 2560 0 0 {name=l108 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 520 2590 0 1 {name=l109 sig_type=std_logic lab=s1_h}
C {lab_pin.sym} 520 2560 0 1 {name=l110 sig_type=std_logic lab=gnd}
T {hold pair as small as the data pair} 460 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 2560 0 0 {name=Qs1hn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 2530 0 1 {name=l111 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 980 2560 0 0 {name=l112 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1020 2590 0 1 {name=l113 sig_type=std_logic lab=s1_h}
C {lab_pin.sym} 1020 2560 0 1 {name=l114 sig_type=std_logic lab=gnd}
T {matches the other side} 960 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 2560 0 0 {name=Qs1cs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 2530 0 1 {name=l115 sig_type=std_logic lab=s1_s}
C {lab_pin.sym} 1480 2560 0 0 {name=l116 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1520 2590 0 1 {name=l117 sig_type=std_logic lab=s1_t}
C {lab_pin.sym} 1520 2560 0 1 {name=l118 sig_type=std_logic lab=gnd}
T {clock pair, one emitter each} 1460 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 2560 0 0 {name=Qs1ch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 2530 0 1 {name=l119 sig_type=std_logic lab=s1_h}
C {lab_pin.sym} 1980 2560 0 0 {name=l120 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2020 2590 0 1 {name=l121 sig_type=std_logic lab=s1_t}
C {lab_pin.sym} 2020 2560 0 1 {name=l122 sig_type=std_logic lab=gnd}
T {matches the other side} 1960 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2560 0 0 {name=Ms1
l=0.5u
w=150u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 2530 0 1 {name=l123 sig_type=std_logic lab=s1_t}
C {lab_pin.sym} 2480 2560 0 0 {name=l124 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2520 2590 0 1 {name=l125 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2520 2560 0 1 {name=l126 sig_type=std_logic lab=gnd}
T {15 units, 300 ua, vds,sat about 0.1 v} 2460 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2820 0 0 {name=CW_out_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 0 2790 0 0 {name=l127 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 0 2850 0 0 {name=l128 sig_type=std_logic lab=gnd}
T {20 um of latch wiring} -40 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2820 0 0 {name=CW_out_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 500 2790 0 0 {name=l129 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 500 2850 0 0 {name=l130 sig_type=std_logic lab=gnd}
T {as the other output} 460 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2820 0 0 {name=CW_s1_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1000 2790 0 0 {name=l131 sig_type=std_logic lab=s1_s}
C {lab_pin.sym} 1000 2850 0 0 {name=l132 sig_type=std_logic lab=gnd}
T {10 um} 960 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2820 0 0 {name=CW_s1_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 2790 0 0 {name=l133 sig_type=std_logic lab=s1_h}
C {lab_pin.sym} 1500 2850 0 0 {name=l134 sig_type=std_logic lab=gnd}
T {10 um} 1460 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2820 0 0 {name=CW_s1_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2000 2790 0 0 {name=l135 sig_type=std_logic lab=s1_t}
C {lab_pin.sym} 2000 2850 0 0 {name=l136 sig_type=std_logic lab=gnd}
T {10 um} 1960 2890 0 0 0.2 0.2 {}
T {second flop, d2 = q1 and mod, with out_p as q1 inverted} 0 3370 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 3580 0 0 {name=Rm2p
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3550 0 0 {name=l137 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 3610 0 0 {name=l138 sig_type=std_logic lab=m2_p}
T {about 999 ohm, 0.3 v swing at 300 ua} -40 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 3580 0 0 {name=Rm2n
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 3550 0 0 {name=l139 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 3610 0 0 {name=l140 sig_type=std_logic lab=m2_n}
T {matches the other load} 460 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 3580 0 0 {name=Qm2a
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 3550 0 1 {name=l141 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 980 3580 0 0 {name=l142 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1020 3610 0 1 {name=l143 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 1020 3580 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {either input high pulls the true side low} 960 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 3580 0 0 {name=Qm2b
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 3550 0 1 {name=l145 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 1480 3580 0 0 {name=l146 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 3610 0 1 {name=l147 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 1520 3580 0 1 {name=l148 sig_type=std_logic lab=gnd}
T {one emitter, as the data pair} 1460 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 3580 0 0 {name=Qm2r
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 3550 0 1 {name=l149 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 1980 3580 0 0 {name=l150 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 3610 0 1 {name=l151 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 2020 3580 0 1 {name=l152 sig_type=std_logic lab=gnd}
T {reference side, vref at mid swing} 1960 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 3580 0 0 {name=Qm2hp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 3550 0 1 {name=l153 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 2480 3580 0 0 {name=l154 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 2520 3610 0 1 {name=l155 sig_type=std_logic lab=m2_h}
C {lab_pin.sym} 2520 3580 0 1 {name=l156 sig_type=std_logic lab=gnd}
T {hold pair as small as the data pair} 2460 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3840 0 0 {name=Qm2hn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 3810 0 1 {name=l157 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} -20 3840 0 0 {name=l158 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 20 3870 0 1 {name=l159 sig_type=std_logic lab=m2_h}
C {lab_pin.sym} 20 3840 0 1 {name=l160 sig_type=std_logic lab=gnd}
T {matches the other side} -40 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 3840 0 0 {name=Qm2cs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 3810 0 1 {name=l161 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 480 3840 0 0 {name=l162 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 520 3870 0 1 {name=l163 sig_type=std_logic lab=m2_t}
C {lab_pin.sym} 520 3840 0 1 {name=l164 sig_type=std_logic lab=gnd}
T {clock pair, one emitter each} 460 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 3840 0 0 {name=Qm2ch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 3810 0 1 {name=l165 sig_type=std_logic lab=m2_h}
C {lab_pin.sym} 980 3840 0 0 {name=l166 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1020 3870 0 1 {name=l167 sig_type=std_logic lab=m2_t}
C {lab_pin.sym} 1020 3840 0 1 {name=l168 sig_type=std_logic lab=gnd}
T {matches the other side} 960 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3840 0 0 {name=Mm2
l=0.5u
w=150u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 3810 0 1 {name=l169 sig_type=std_logic lab=m2_t}
C {lab_pin.sym} 1480 3840 0 0 {name=l170 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1520 3870 0 1 {name=l171 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 3840 0 1 {name=l172 sig_type=std_logic lab=gnd}
T {15 units, 300 ua, vds,sat about 0.1 v} 1460 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3840 0 0 {name=CW_m2_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 2000 3810 0 0 {name=l173 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 2000 3870 0 0 {name=l174 sig_type=std_logic lab=gnd}
T {20 um of latch wiring} 1960 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 3840 0 0 {name=CW_m2_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 2500 3810 0 0 {name=l175 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 2500 3870 0 0 {name=l176 sig_type=std_logic lab=gnd}
T {as the other output} 2460 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4100 0 0 {name=CW_m2_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 0 4070 0 0 {name=l177 sig_type=std_logic lab=m2_s}
C {lab_pin.sym} 0 4130 0 0 {name=l178 sig_type=std_logic lab=gnd}
T {10 um} -40 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 4100 0 0 {name=CW_m2_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 500 4070 0 0 {name=l179 sig_type=std_logic lab=m2_h}
C {lab_pin.sym} 500 4130 0 0 {name=l180 sig_type=std_logic lab=gnd}
T {10 um} 460 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4100 0 0 {name=CW_m2_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1000 4070 0 0 {name=l181 sig_type=std_logic lab=m2_t}
C {lab_pin.sym} 1000 4130 0 0 {name=l182 sig_type=std_logic lab=gnd}
T {10 um} 960 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 4100 0 0 {name=Rs2p
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 4070 0 0 {name=l183 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1500 4130 0 0 {name=l184 sig_type=std_logic lab=q2_p}
T {about 999 ohm, 0.3 v swing at 300 ua} 1460 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 4100 0 0 {name=Rs2n
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 4070 0 0 {name=l185 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2000 4130 0 0 {name=l186 sig_type=std_logic lab=q2_n}
T {matches the other load} 1960 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 4100 0 0 {name=Qs2dp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 4070 0 1 {name=l187 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 2480 4100 0 0 {name=l188 sig_type=std_logic lab=m2_p}
C {lab_pin.sym} 2520 4130 0 1 {name=l189 sig_type=std_logic lab=s2_s}
C {lab_pin.sym} 2520 4100 0 1 {name=l190 sig_type=std_logic lab=gnd}
T {one emitter, least collector load} 2460 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 4360 0 0 {name=Qs2dn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 4330 0 1 {name=l191 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} -20 4360 0 0 {name=l192 sig_type=std_logic lab=m2_n}
C {lab_pin.sym} 20 4390 0 1 {name=l193 sig_type=std_logic lab=s2_s}
C {lab_pin.sym} 20 4360 0 1 {name=l194 sig_type=std_logic lab=gnd}
T {matches the other side} -40 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 4360 0 0 {name=Qs2hp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 4330 0 1 {name=l195 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 480 4360 0 0 {name=l196 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 520 4390 0 1 {name=l197 sig_type=std_logic lab=s2_h}
C {lab_pin.sym} 520 4360 0 1 {name=l198 sig_type=std_logic lab=gnd}
T {hold pair as small as the data pair} 460 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 4360 0 0 {name=Qs2hn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 4330 0 1 {name=l199 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 980 4360 0 0 {name=l200 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 1020 4390 0 1 {name=l201 sig_type=std_logic lab=s2_h}
C {lab_pin.sym} 1020 4360 0 1 {name=l202 sig_type=std_logic lab=gnd}
T {matches the other side} 960 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 4360 0 0 {name=Qs2cs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 4330 0 1 {name=l203 sig_type=std_logic lab=s2_s}
C {lab_pin.sym} 1480 4360 0 0 {name=l204 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1520 4390 0 1 {name=l205 sig_type=std_logic lab=s2_t}
C {lab_pin.sym} 1520 4360 0 1 {name=l206 sig_type=std_logic lab=gnd}
T {clock pair, one emitter each} 1460 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 4360 0 0 {name=Qs2ch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 4330 0 1 {name=l207 sig_type=std_logic lab=s2_h}
C {lab_pin.sym} 1980 4360 0 0 {name=l208 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2020 4390 0 1 {name=l209 sig_type=std_logic lab=s2_t}
C {lab_pin.sym} 2020 4360 0 1 {name=l210 sig_type=std_logic lab=gnd}
T {matches the other side} 1960 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 4360 0 0 {name=Ms2
l=0.5u
w=150u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 4330 0 1 {name=l211 sig_type=std_logic lab=s2_t}
C {lab_pin.sym} 2480 4360 0 0 {name=l212 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2520 4390 0 1 {name=l213 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2520 4360 0 1 {name=l214 sig_type=std_logic lab=gnd}
T {15 units, 300 ua, vds,sat about 0.1 v} 2460 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4620 0 0 {name=CW_q2_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 0 4590 0 0 {name=l215 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 0 4650 0 0 {name=l216 sig_type=std_logic lab=gnd}
T {20 um of latch wiring} -40 4690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 4620 0 0 {name=CW_q2_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 500 4590 0 0 {name=l217 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 500 4650 0 0 {name=l218 sig_type=std_logic lab=gnd}
T {as the other output} 460 4690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4620 0 0 {name=CW_s2_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1000 4590 0 0 {name=l219 sig_type=std_logic lab=s2_s}
C {lab_pin.sym} 1000 4650 0 0 {name=l220 sig_type=std_logic lab=gnd}
T {10 um} 960 4690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 4620 0 0 {name=CW_s2_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 4590 0 0 {name=l221 sig_type=std_logic lab=s2_h}
C {lab_pin.sym} 1500 4650 0 0 {name=l222 sig_type=std_logic lab=gnd}
T {10 um} 1460 4690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4620 0 0 {name=CW_s2_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2000 4590 0 0 {name=l223 sig_type=std_logic lab=s2_t}
C {lab_pin.sym} 2000 4650 0 0 {name=l224 sig_type=std_logic lab=gnd}
T {10 um} 1960 4690 0 0 0.2 0.2 {}
