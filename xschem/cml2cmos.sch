v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 1 {name=p2 lab=vddl}
C {iopin.sym} -400 80 0 1 {name=p3 lab=gnd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in_p}
C {ipin.sym} -400 160 0 0 {name=p5 lab=in_n}
C {iopin.sym} -400 200 0 1 {name=p6 lab=ib}
C {opin.sym} -400 240 0 0 {name=p7 lab=out}
T {level shift} 0 -210 0 0 0.5 0.5 {}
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
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {one emitter, about 100 ua} 460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Qefn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {matches the other side} 960 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rshp
w=1u
l=28u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=g_p}
T {about 7.3 kohm, drops the follower output to about 0.8 v} 1460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Rshn
w=1u
l=28u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 2000 30 0 0 {name=l16 sig_type=std_logic lab=g_n}
T {matches the other side} 1960 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=Cshp
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2500 -30 0 0 {name=l17 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 2500 30 0 0 {name=l18 sig_type=std_logic lab=g_p}
T {about 100 ff, five times the node, carries the edges} 2460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cshn
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 230 0 0 {name=l19 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 0 290 0 0 {name=l20 sig_type=std_logic lab=g_n}
T {matches the other side} -40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=Mshp
l=0.5u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 230 0 1 {name=l21 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 480 260 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 290 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 260 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {5 units, about 100 ua} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=Mshn
l=0.5u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 230 0 1 {name=l25 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 980 260 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 290 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 260 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {matches the other side} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 260 0 0 {name=CW_e_p
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 230 0 0 {name=l29 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 1500 290 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {10 um} 1460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 260 0 0 {name=CW_e_n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2000 230 0 0 {name=l31 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 2000 290 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {10 um} 1960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 260 0 0 {name=CW_g_p
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2500 230 0 0 {name=l33 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 2500 290 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {10 um} 2460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW_g_n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 0 490 0 0 {name=l35 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 0 550 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {10 um} -40 590 0 0 0.2 0.2 {}
T {comparator} 0 1070 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=Mip
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1250 0 1 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 1280 0 0 {name=l38 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 20 1310 0 1 {name=l39 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 1280 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {fully steered by 0.25 v, about 85 ua a side} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1280 0 0 {name=Min
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1250 0 1 {name=l41 sig_type=std_logic lab=o}
C {lab_pin.sym} 480 1280 0 0 {name=l42 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 520 1310 0 1 {name=l43 sig_type=std_logic lab=cs}
C {lab_pin.sym} 520 1280 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {matches the other side} 460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1280 0 0 {name=Mla
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1310 0 1 {name=l45 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 1280 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 1250 0 1 {name=l47 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1020 1280 0 1 {name=l48 sig_type=std_logic lab=vddl}
T {mirror load, node a near 0.5 v} 960 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1280 0 0 {name=Mlo
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1310 0 1 {name=l49 sig_type=std_logic lab=o}
C {lab_pin.sym} 1480 1280 0 0 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 1520 1250 0 1 {name=l51 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1520 1280 0 1 {name=l52 sig_type=std_logic lab=vddl}
T {matches the diode} 1460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1280 0 0 {name=Mtail
l=0.5u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1250 0 1 {name=l53 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1980 1280 0 0 {name=l54 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2020 1310 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2020 1280 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {10 units, about 170 ua at its low vds} 1960 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1280 0 0 {name=CW_a
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2500 1250 0 0 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 2500 1310 0 0 {name=l58 sig_type=std_logic lab=gnd}
T {10 um} 2460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=CW_o
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 0 1510 0 0 {name=l59 sig_type=std_logic lab=o}
C {lab_pin.sym} 0 1570 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {10 um} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1540 0 0 {name=CW_cs
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 500 1510 0 0 {name=l61 sig_type=std_logic lab=cs}
C {lab_pin.sym} 500 1570 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {10 um} 460 1610 0 0 0.2 0.2 {}
T {output inverters} 0 2090 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=Mn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2270 0 1 {name=l63 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 2300 0 0 {name=l64 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 2330 0 1 {name=l65 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2300 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {small load on o} -40 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2300 0 0 {name=Mp1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 2330 0 1 {name=l67 sig_type=std_logic lab=o1}
C {lab_pin.sym} 480 2300 0 0 {name=l68 sig_type=std_logic lab=o}
C {lab_pin.sym} 520 2270 0 1 {name=l69 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 520 2300 0 1 {name=l70 sig_type=std_logic lab=vddl}
T {3 to 1 centres the duty over the corners} 460 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=Mn2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2270 0 1 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 2300 0 0 {name=l72 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1020 2330 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 2300 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {drives the four counter clock pins} 960 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2300 0 0 {name=Mp2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 2330 0 1 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 2300 0 0 {name=l76 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1520 2270 0 1 {name=l77 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1520 2300 0 1 {name=l78 sig_type=std_logic lab=vddl}
T {twice the nmos for equal edges} 1460 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2300 0 0 {name=CW_o1
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2000 2270 0 0 {name=l79 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2000 2330 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {10 um} 1960 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 2300 0 0 {name=CW_out
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2500 2270 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 2500 2330 0 0 {name=l82 sig_type=std_logic lab=gnd}
T {10 um inside the cell} 2460 2370 0 0 0.2 0.2 {}
