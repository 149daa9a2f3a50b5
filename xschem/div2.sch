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
C {iopin.sym} -400 160 0 1 {name=p5 lab=ib}
C {opin.sym} -400 200 0 0 {name=p6 lab=out_p}
C {opin.sym} -400 240 0 0 {name=p7 lab=out_n}
T {clock followers and bias} 0 -210 0 0 0.5 0.5 {}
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
model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1500 30 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW_ck_n
model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1800 30 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {master, open while the clock is low} 0 550 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 760 0 0 {name=Rmp
w=1u
l=2.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 730 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 790 0 0 {name=l26 sig_type=std_logic lab=m_p}
T {2.6 um of rppd, about 740 ohm for 0.3 v at 400 ua} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 760 0 0 {name=Rmn
w=1u
l=2.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 730 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 790 0 0 {name=l28 sig_type=std_logic lab=m_n}
C {sg13g2_pr/npn13G2.sym} 600 760 0 0 {name=Qmdp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 730 0 1 {name=l29 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 580 760 0 0 {name=l30 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 620 790 0 1 {name=l31 sig_type=std_logic lab=m_s}
C {lab_pin.sym} 620 760 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 760 0 0 {name=Qmdn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 730 0 1 {name=l33 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 880 760 0 0 {name=l34 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 920 790 0 1 {name=l35 sig_type=std_logic lab=m_s}
C {lab_pin.sym} 920 760 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 760 0 0 {name=Qmhp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 730 0 1 {name=l37 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1180 760 0 0 {name=l38 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1220 790 0 1 {name=l39 sig_type=std_logic lab=m_h}
C {lab_pin.sym} 1220 760 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 760 0 0 {name=Qmhn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 730 0 1 {name=l41 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1480 760 0 0 {name=l42 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1520 790 0 1 {name=l43 sig_type=std_logic lab=m_h}
C {lab_pin.sym} 1520 760 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 760 0 0 {name=Qmcs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 730 0 1 {name=l45 sig_type=std_logic lab=m_s}
C {lab_pin.sym} 1780 760 0 0 {name=l46 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1820 790 0 1 {name=l47 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 1820 760 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 760 0 0 {name=Qmch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 730 0 1 {name=l49 sig_type=std_logic lab=m_h}
C {lab_pin.sym} 2080 760 0 0 {name=l50 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 2120 790 0 1 {name=l51 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 2120 760 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1020 0 0 {name=Mm
l=0.5u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 990 0 1 {name=l53 sig_type=std_logic lab=m_t}
C {lab_pin.sym} -20 1020 0 0 {name=l54 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1050 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1020 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {20 units, 400 ua, vds,sat near 0.1 v} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1020 0 0 {name=CW_m_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 300 990 0 0 {name=l57 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 300 1050 0 0 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1020 0 0 {name=CW_m_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 600 990 0 0 {name=l59 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 600 1050 0 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 1020 0 0 {name=CW_m_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 900 990 0 0 {name=l61 sig_type=std_logic lab=m_s}
C {lab_pin.sym} 900 1050 0 0 {name=l62 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 1020 0 0 {name=CW_m_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 990 0 0 {name=l63 sig_type=std_logic lab=m_h}
C {lab_pin.sym} 1200 1050 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 1020 0 0 {name=CW_m_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 990 0 0 {name=l65 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 1500 1050 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {slave, open while the clock is high} 0 1570 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 1780 0 0 {name=Rsp
w=1u
l=2.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1750 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 1810 0 0 {name=l68 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rppd.sym} 300 1780 0 0 {name=Rsn
w=1u
l=2.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 1750 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 1810 0 0 {name=l70 sig_type=std_logic lab=out_n}
C {sg13g2_pr/npn13G2.sym} 600 1780 0 0 {name=Qsdp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 1750 0 1 {name=l71 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 580 1780 0 0 {name=l72 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 620 1810 0 1 {name=l73 sig_type=std_logic lab=s_s}
C {lab_pin.sym} 620 1780 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 1780 0 0 {name=Qsdn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 1750 0 1 {name=l75 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 880 1780 0 0 {name=l76 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 920 1810 0 1 {name=l77 sig_type=std_logic lab=s_s}
C {lab_pin.sym} 920 1780 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1780 0 0 {name=Qshp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 1750 0 1 {name=l79 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1180 1780 0 0 {name=l80 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1220 1810 0 1 {name=l81 sig_type=std_logic lab=s_h}
C {lab_pin.sym} 1220 1780 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 1780 0 0 {name=Qshn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 1750 0 1 {name=l83 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1480 1780 0 0 {name=l84 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1520 1810 0 1 {name=l85 sig_type=std_logic lab=s_h}
C {lab_pin.sym} 1520 1780 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 1780 0 0 {name=Qscs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 1750 0 1 {name=l87 sig_type=std_logic lab=s_s}
C {lab_pin.sym} 1780 1780 0 0 {name=l88 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1820 1810 0 1 {name=l89 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 1820 1780 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 1780 0 0 {name=Qsch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 1750 0 1 {name=l91 sig_type=std_logic lab=s_h}
C {lab_pin.sym} 2080 1780 0 0 {name=l92 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2120 1810 0 1 {name=l93 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 2120 1780 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2040 0 0 {name=Ms
l=0.5u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2010 0 1 {name=l95 sig_type=std_logic lab=s_t}
C {lab_pin.sym} -20 2040 0 0 {name=l96 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2070 0 1 {name=l97 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2040 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 2040 0 0 {name=CW_out_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 300 2010 0 0 {name=l99 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 300 2070 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 2040 0 0 {name=CW_out_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 600 2010 0 0 {name=l101 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 600 2070 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 2040 0 0 {name=CW_s_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 900 2010 0 0 {name=l103 sig_type=std_logic lab=s_s}
C {lab_pin.sym} 900 2070 0 0 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 2040 0 0 {name=CW_s_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 2010 0 0 {name=l105 sig_type=std_logic lab=s_h}
C {lab_pin.sym} 1200 2070 0 0 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 2040 0 0 {name=CW_s_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 2010 0 0 {name=l107 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 1500 2070 0 0 {name=l108 sig_type=std_logic lab=gnd}
