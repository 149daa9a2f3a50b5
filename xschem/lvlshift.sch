v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 1 {name=p2 lab=vddl}
C {iopin.sym} -400 80 0 1 {name=p3 lab=gnd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=up}
C {ipin.sym} -400 160 0 0 {name=p5 lab=dn}
C {opin.sym} -400 200 0 0 {name=p6 lab=up_h}
C {opin.sym} -400 240 0 0 {name=p7 lab=up_hb}
C {opin.sym} -400 280 0 0 {name=p8 lab=dn_h}
C {opin.sym} -400 320 0 0 {name=p9 lab=dn_hb}
T {up channel} 0 -210 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -60 0 0 {name=MP1up
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=upb}
C {lab_pin.sym} 60 -60 0 0 {name=l2 sig_type=std_logic lab=up}
C {lab_pin.sym} 100 -90 0 1 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 -60 0 1 {name=l4 sig_type=std_logic lab=vddl}
T {input inverter} 20 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MN1up
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -90 0 1 {name=l5 sig_type=std_logic lab=upb}
C {lab_pin.sym} 480 -60 0 0 {name=l6 sig_type=std_logic lab=up}
C {lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 -60 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {input inverter} 440 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -60 0 0 {name=MP2up
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -30 0 1 {name=l9 sig_type=std_logic lab=upi}
C {lab_pin.sym} 900 -60 0 0 {name=l10 sig_type=std_logic lab=upb}
C {lab_pin.sym} 940 -90 0 1 {name=l11 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 940 -60 0 1 {name=l12 sig_type=std_logic lab=vddl}
T {drives the wide pull-down} 860 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -60 0 0 {name=MN2up
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -90 0 1 {name=l13 sig_type=std_logic lab=upi}
C {lab_pin.sym} 1320 -60 0 0 {name=l14 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1360 -30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 -60 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {drives the wide pull-down} 1280 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -60 0 0 {name=MNAup
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -90 0 1 {name=l17 sig_type=std_logic lab=upn}
C {lab_pin.sym} 1740 -60 0 0 {name=l18 sig_type=std_logic lab=upi}
C {lab_pin.sym} 1780 -30 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 -60 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {wide, 1.14 V of gate drive at ss} 1700 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -60 0 0 {name=MNBup
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -90 0 1 {name=l21 sig_type=std_logic lab=upp}
C {lab_pin.sym} 2160 -60 0 0 {name=l22 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2200 -30 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2200 -60 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {wide, 1.14 V of gate drive at ss} 2120 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 200 0 0 {name=MPAup
l=0.4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 230 0 1 {name=l25 sig_type=std_logic lab=upn}
C {lab_pin.sym} 60 200 0 0 {name=l26 sig_type=std_logic lab=upp}
C {lab_pin.sym} 100 170 0 1 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 200 0 1 {name=l28 sig_type=std_logic lab=vcc}
T {weak latch, pull-down wins} 20 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MPBup
l=0.4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 230 0 1 {name=l29 sig_type=std_logic lab=upp}
C {lab_pin.sym} 480 200 0 0 {name=l30 sig_type=std_logic lab=upn}
C {lab_pin.sym} 520 170 0 1 {name=l31 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 200 0 1 {name=l32 sig_type=std_logic lab=vcc}
T {weak latch, pull-down wins} 440 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 200 0 0 {name=MPHup
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 230 0 1 {name=l33 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 900 200 0 0 {name=l34 sig_type=std_logic lab=upn}
C {lab_pin.sym} 940 170 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 200 0 1 {name=l36 sig_type=std_logic lab=vcc}
T {output, about 20 ff load} 860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 200 0 0 {name=MNHup
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 170 0 1 {name=l37 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 1320 200 0 0 {name=l38 sig_type=std_logic lab=upn}
C {lab_pin.sym} 1360 230 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 200 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {output, about 20 ff load} 1280 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 200 0 0 {name=MPHBup
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 230 0 1 {name=l41 sig_type=std_logic lab=up_hb}
C {lab_pin.sym} 1740 200 0 0 {name=l42 sig_type=std_logic lab=upp}
C {lab_pin.sym} 1780 170 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 200 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {output, about 20 ff load} 1700 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 200 0 0 {name=MNHBup
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 170 0 1 {name=l45 sig_type=std_logic lab=up_hb}
C {lab_pin.sym} 2160 200 0 0 {name=l46 sig_type=std_logic lab=upp}
C {lab_pin.sym} 2200 230 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2200 200 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {output, about 20 ff load} 2120 295 0 0 0.2 0.2 {}
T {dn channel} 0 510 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 660 0 0 {name=MP1dn
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 690 0 1 {name=l49 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 60 660 0 0 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 100 630 0 1 {name=l51 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 660 0 1 {name=l52 sig_type=std_logic lab=vddl}
T {input inverter} 20 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 660 0 0 {name=MN1dn
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 630 0 1 {name=l53 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 480 660 0 0 {name=l54 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 690 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 660 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {input inverter} 440 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 660 0 0 {name=MP2dn
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 690 0 1 {name=l57 sig_type=std_logic lab=dni}
C {lab_pin.sym} 900 660 0 0 {name=l58 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 940 630 0 1 {name=l59 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 940 660 0 1 {name=l60 sig_type=std_logic lab=vddl}
T {drives the wide pull-down} 860 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 660 0 0 {name=MN2dn
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 630 0 1 {name=l61 sig_type=std_logic lab=dni}
C {lab_pin.sym} 1320 660 0 0 {name=l62 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1360 690 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 660 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {drives the wide pull-down} 1280 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 660 0 0 {name=MNAdn
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 630 0 1 {name=l65 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1740 660 0 0 {name=l66 sig_type=std_logic lab=dni}
C {lab_pin.sym} 1780 690 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 660 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {wide, 1.14 V of gate drive at ss} 1700 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 660 0 0 {name=MNBdn
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 630 0 1 {name=l69 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 2160 660 0 0 {name=l70 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2200 690 0 1 {name=l71 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2200 660 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {wide, 1.14 V of gate drive at ss} 2120 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 920 0 0 {name=MPAdn
l=0.4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 950 0 1 {name=l73 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 60 920 0 0 {name=l74 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 100 890 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 920 0 1 {name=l76 sig_type=std_logic lab=vcc}
T {weak latch, pull-down wins} 20 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 920 0 0 {name=MPBdn
l=0.4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 950 0 1 {name=l77 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 480 920 0 0 {name=l78 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 520 890 0 1 {name=l79 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 920 0 1 {name=l80 sig_type=std_logic lab=vcc}
T {weak latch, pull-down wins} 440 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 920 0 0 {name=MPHdn
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 950 0 1 {name=l81 sig_type=std_logic lab=dn_h}
C {lab_pin.sym} 900 920 0 0 {name=l82 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 940 890 0 1 {name=l83 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 920 0 1 {name=l84 sig_type=std_logic lab=vcc}
T {output, about 20 ff load} 860 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 920 0 0 {name=MNHdn
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 890 0 1 {name=l85 sig_type=std_logic lab=dn_h}
C {lab_pin.sym} 1320 920 0 0 {name=l86 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1360 950 0 1 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 920 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {output, about 20 ff load} 1280 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 920 0 0 {name=MPHBdn
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 950 0 1 {name=l89 sig_type=std_logic lab=dn_hb}
C {lab_pin.sym} 1740 920 0 0 {name=l90 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 1780 890 0 1 {name=l91 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 920 0 1 {name=l92 sig_type=std_logic lab=vcc}
T {output, about 20 ff load} 1700 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 920 0 0 {name=MNHBdn
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 890 0 1 {name=l93 sig_type=std_logic lab=dn_hb}
C {lab_pin.sym} 2160 920 0 0 {name=l94 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 2200 950 0 1 {name=l95 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2200 920 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {output, about 20 ff load} 2120 1015 0 0 0.2 0.2 {}
T {wires} 0 1230 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 80 1380 0 0 {name=CW_upb model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 80 1350 0 0 {name=l97 sig_type=std_logic lab=upb}
C {lab_pin.sym} 80 1410 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {5 um of wire} 20 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1380 0 0 {name=CW_upi model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 300 1350 0 0 {name=l99 sig_type=std_logic lab=upi}
C {lab_pin.sym} 300 1410 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {5 um of wire} 240 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1380 0 0 {name=CW_upn model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 520 1350 0 0 {name=l101 sig_type=std_logic lab=upn}
C {lab_pin.sym} 520 1410 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {8 um of wire} 460 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 1380 0 0 {name=CW_upp model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 740 1350 0 0 {name=l103 sig_type=std_logic lab=upp}
C {lab_pin.sym} 740 1410 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {8 um of wire} 680 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1380 0 0 {name=CW_up_h model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 960 1350 0 0 {name=l105 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 960 1410 0 0 {name=l106 sig_type=std_logic lab=gnd}
T {40 um of wire} 900 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 1380 0 0 {name=CW_up_hb model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1180 1350 0 0 {name=l107 sig_type=std_logic lab=up_hb}
C {lab_pin.sym} 1180 1410 0 0 {name=l108 sig_type=std_logic lab=gnd}
T {40 um of wire} 1120 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1380 0 0 {name=CW_dnb model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1400 1350 0 0 {name=l109 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1400 1410 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {5 um of wire} 1340 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1620 1380 0 0 {name=CW_dni model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 0 {name=l111 sig_type=std_logic lab=dni}
C {lab_pin.sym} 1620 1410 0 0 {name=l112 sig_type=std_logic lab=gnd}
T {5 um of wire} 1560 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 1380 0 0 {name=CW_dnn model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 1840 1350 0 0 {name=l113 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1840 1410 0 0 {name=l114 sig_type=std_logic lab=gnd}
T {8 um of wire} 1780 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2060 1380 0 0 {name=CW_dnp model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2060 1350 0 0 {name=l115 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 2060 1410 0 0 {name=l116 sig_type=std_logic lab=gnd}
T {8 um of wire} 2000 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 1380 0 0 {name=CW_dn_h model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2280 1350 0 0 {name=l117 sig_type=std_logic lab=dn_h}
C {lab_pin.sym} 2280 1410 0 0 {name=l118 sig_type=std_logic lab=gnd}
T {40 um of wire} 2220 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 1580 0 0 {name=CW_dn_hb model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 80 1550 0 0 {name=l119 sig_type=std_logic lab=dn_hb}
C {lab_pin.sym} 80 1610 0 0 {name=l120 sig_type=std_logic lab=gnd}
T {40 um of wire} 20 1675 0 0 0.2 0.2 {}
