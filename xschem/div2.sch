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
model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 2500 -30 0 0 {name=l21 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 2500 30 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {30 um to every clock pair} 2460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=CW_ck_n
model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 0 230 0 0 {name=l23 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 0 290 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {as the other side} -40 330 0 0 0.2 0.2 {}
T {master, open while the clock is low} 0 810 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=Rmp
w=1u
l=2.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 990 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 1050 0 0 {name=l26 sig_type=std_logic lab=m_p}
T {about 741 ohm, 0.3 v swing at 400 ua} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1020 0 0 {name=Rmn
w=1u
l=2.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 990 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 1050 0 0 {name=l28 sig_type=std_logic lab=m_n}
T {matches the other load} 460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1020 0 0 {name=Qmdp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 990 0 1 {name=l29 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 980 1020 0 0 {name=l30 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1020 1050 0 1 {name=l31 sig_type=std_logic lab=m_s}
C {lab_pin.sym} 1020 1020 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {one emitter, least collector load} 960 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1020 0 0 {name=Qmdn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 990 0 1 {name=l33 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1480 1020 0 0 {name=l34 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1520 1050 0 1 {name=l35 sig_type=std_logic lab=m_s}
C {lab_pin.sym} 1520 1020 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {matches the other side} 1460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1020 0 0 {name=Qmhp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 990 0 1 {name=l37 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1980 1020 0 0 {name=l38 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 2020 1050 0 1 {name=l39 sig_type=std_logic lab=m_h}
C {lab_pin.sym} 2020 1020 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {hold pair as small as the data pair} 1960 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 1020 0 0 {name=Qmhn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 990 0 1 {name=l41 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 2480 1020 0 0 {name=l42 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 2520 1050 0 1 {name=l43 sig_type=std_logic lab=m_h}
C {lab_pin.sym} 2520 1020 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {matches the other side} 2460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1280 0 0 {name=Qmcs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 1250 0 1 {name=l45 sig_type=std_logic lab=m_s}
C {lab_pin.sym} -20 1280 0 0 {name=l46 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 20 1310 0 1 {name=l47 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 20 1280 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {clock pair, one emitter each} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 1280 0 0 {name=Qmch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 1250 0 1 {name=l49 sig_type=std_logic lab=m_h}
C {lab_pin.sym} 480 1280 0 0 {name=l50 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 520 1310 0 1 {name=l51 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 520 1280 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {matches the other side} 460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1280 0 0 {name=Mm
l=0.5u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1250 0 1 {name=l53 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 980 1280 0 0 {name=l54 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 1310 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 1280 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {20 units, 400 ua, vds,sat about 0.1 v} 960 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1280 0 0 {name=CW_m_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 1500 1250 0 0 {name=l57 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1500 1310 0 0 {name=l58 sig_type=std_logic lab=gnd}
T {20 um of latch wiring} 1460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1280 0 0 {name=CW_m_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 2000 1250 0 0 {name=l59 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 2000 1310 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {as the other output} 1960 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1280 0 0 {name=CW_m_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2500 1250 0 0 {name=l61 sig_type=std_logic lab=m_s}
C {lab_pin.sym} 2500 1310 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {10 um} 2460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=CW_m_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 0 1510 0 0 {name=l63 sig_type=std_logic lab=m_h}
C {lab_pin.sym} 0 1570 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {10 um} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1540 0 0 {name=CW_m_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 500 1510 0 0 {name=l65 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 500 1570 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {10 um} 460 1610 0 0 0.2 0.2 {}
T {slave, open while the clock is high} 0 2090 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=Rsp
w=1u
l=2.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2270 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 2330 0 0 {name=l68 sig_type=std_logic lab=out_p}
T {about 741 ohm, 0.3 v swing at 400 ua} -40 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2300 0 0 {name=Rsn
w=1u
l=2.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 2270 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 2330 0 0 {name=l70 sig_type=std_logic lab=out_n}
T {matches the other load} 460 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 2300 0 0 {name=Qsdp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 2270 0 1 {name=l71 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 980 2300 0 0 {name=l72 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1020 2330 0 1 {name=l73 sig_type=std_logic lab=s_s}
C {lab_pin.sym} 1020 2300 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {one emitter, least collector load} 960 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 2300 0 0 {name=Qsdn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 2270 0 1 {name=l75 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1480 2300 0 0 {name=l76 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1520 2330 0 1 {name=l77 sig_type=std_logic lab=s_s}
C {lab_pin.sym} 1520 2300 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {matches the other side} 1460 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 2300 0 0 {name=Qshp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 2270 0 1 {name=l79 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1980 2300 0 0 {name=l80 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2020 2330 0 1 {name=l81 sig_type=std_logic lab=s_h}
C {lab_pin.sym} 2020 2300 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {hold pair as small as the data pair} 1960 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 2300 0 0 {name=Qshn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 2270 0 1 {name=l83 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2480 2300 0 0 {name=l84 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2520 2330 0 1 {name=l85 sig_type=std_logic lab=s_h}
C {lab_pin.sym} 2520 2300 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {matches the other side} 2460 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2560 0 0 {name=Qscs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 2530 0 1 {name=l87 sig_type=std_logic lab=s_s}
C {lab_pin.sym} -20 2560 0 0 {name=l88 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 20 2590 0 1 {name=l89 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 20 2560 0 1 {name=l90 sig_type=std_logic lab=gnd}
T {clock pair, one emitter each} -40 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 2560 0 0 {name=Qsch
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 2530 0 1 {name=l91 sig_type=std_logic lab=s_h}
C {lab_pin.sym} 480 2560 0 0 {name=l92 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 520 2590 0 1 {name=l93 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 520 2560 0 1 {name=l94 sig_type=std_logic lab=gnd}
T {matches the other side} 460 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2560 0 0 {name=Ms
l=0.5u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2530 0 1 {name=l95 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 980 2560 0 0 {name=l96 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 2590 0 1 {name=l97 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 2560 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {20 units, 400 ua, vds,sat about 0.1 v} 960 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2560 0 0 {name=CW_out_p
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 1500 2530 0 0 {name=l99 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1500 2590 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {20 um of latch wiring} 1460 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2560 0 0 {name=CW_out_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 2000 2530 0 0 {name=l101 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2000 2590 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {as the other output} 1960 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 2560 0 0 {name=CW_s_s
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2500 2530 0 0 {name=l103 sig_type=std_logic lab=s_s}
C {lab_pin.sym} 2500 2590 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {10 um} 2460 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2820 0 0 {name=CW_s_h
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 0 2790 0 0 {name=l105 sig_type=std_logic lab=s_h}
C {lab_pin.sym} 0 2850 0 0 {name=l106 sig_type=std_logic lab=gnd}
T {10 um} -40 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2820 0 0 {name=CW_s_t
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 500 2790 0 0 {name=l107 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 500 2850 0 0 {name=l108 sig_type=std_logic lab=gnd}
T {10 um} 460 2890 0 0 0.2 0.2 {}
