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
T {one unit, takes the 20 uA bias at about 0.75 V} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qefp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qefn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rshp
w=1u
l=28u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=g_p}
T {drops the follower output to about 0.8 v} 860 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rshn
w=1u
l=28u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=g_n}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Cshp
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 1500 30 0 0 {name=l18 sig_type=std_logic lab=g_p}
T {carries the edges past the sink capacitance} 1460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cshn
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 1800 30 0 0 {name=l20 sig_type=std_logic lab=g_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Mshp
l=0.5u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Mshn
l=0.5u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=g_n}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=CW_e_p
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 300 230 0 0 {name=l29 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 300 290 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=CW_e_n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 600 230 0 0 {name=l31 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 600 290 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=CW_g_p
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 900 230 0 0 {name=l33 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 900 290 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 260 0 0 {name=CW_g_n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 230 0 0 {name=l35 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 1200 290 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {comparator} 0 810 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=Mip
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 990 0 1 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 1020 0 0 {name=l38 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 20 1050 0 1 {name=l39 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 1020 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=Min
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 990 0 1 {name=l41 sig_type=std_logic lab=o}
C {lab_pin.sym} 280 1020 0 0 {name=l42 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 320 1050 0 1 {name=l43 sig_type=std_logic lab=cs}
C {lab_pin.sym} 320 1020 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1020 0 0 {name=Mla
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1050 0 1 {name=l45 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 1020 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 990 0 1 {name=l47 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 620 1020 0 1 {name=l48 sig_type=std_logic lab=vddl}
T {mirror load} 560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=Mlo
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1050 0 1 {name=l49 sig_type=std_logic lab=o}
C {lab_pin.sym} 880 1020 0 0 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 990 0 1 {name=l51 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 920 1020 0 1 {name=l52 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1020 0 0 {name=Mtail
l=0.5u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 990 0 1 {name=l53 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1180 1020 0 0 {name=l54 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 1050 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 1020 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 1020 0 0 {name=CW_a
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 990 0 0 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 1500 1050 0 0 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 1020 0 0 {name=CW_o
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1800 990 0 0 {name=l59 sig_type=std_logic lab=o}
C {lab_pin.sym} 1800 1050 0 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2100 1020 0 0 {name=CW_cs
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2100 990 0 0 {name=l61 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2100 1050 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {output inverters} 0 1570 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1780 0 0 {name=Mn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1750 0 1 {name=l63 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 1780 0 0 {name=l64 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 1810 0 1 {name=l65 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1780 0 1 {name=l66 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1780 0 0 {name=Mp1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1810 0 1 {name=l67 sig_type=std_logic lab=o1}
C {lab_pin.sym} 280 1780 0 0 {name=l68 sig_type=std_logic lab=o}
C {lab_pin.sym} 320 1750 0 1 {name=l69 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 320 1780 0 1 {name=l70 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1780 0 0 {name=Mn2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1750 0 1 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 1780 0 0 {name=l72 sig_type=std_logic lab=o1}
C {lab_pin.sym} 620 1810 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 1780 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1780 0 0 {name=Mp2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1810 0 1 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 1780 0 0 {name=l76 sig_type=std_logic lab=o1}
C {lab_pin.sym} 920 1750 0 1 {name=l77 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 920 1780 0 1 {name=l78 sig_type=std_logic lab=vddl}
C {sg13g2_pr/cap_cpara.sym} 1200 1780 0 0 {name=CW_o1
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 1750 0 0 {name=l79 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1200 1810 0 0 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 1780 0 0 {name=CW_out
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 1750 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 1810 0 0 {name=l82 sig_type=std_logic lab=gnd}
