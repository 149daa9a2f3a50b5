v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 1 {name=p2 lab=vddl}
C {iopin.sym} -400 80 0 1 {name=p3 lab=gnd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=up_h}
C {ipin.sym} -400 160 0 0 {name=p5 lab=up_hb}
C {ipin.sym} -400 200 0 0 {name=p6 lab=dn_h}
C {ipin.sym} -400 240 0 0 {name=p7 lab=dn_hb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=tri}
C {ipin.sym} -400 320 0 0 {name=p9 lab=preset}
C {ipin.sym} -400 360 0 0 {name=p10 lab=icp0}
C {ipin.sym} -400 400 0 0 {name=p11 lab=icp1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=icp2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=vmid}
C {iopin.sym} -400 520 0 1 {name=p14 lab=ib}
C {iopin.sym} -400 560 0 1 {name=p15 lab=vctrl}
T {control level shifters} 0 -210 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -60 0 0 {name=MPItri
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=tri_b}
C {lab_pin.sym} 60 -60 0 0 {name=l2 sig_type=std_logic lab=tri}
C {lab_pin.sym} 100 -90 0 1 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 -60 0 1 {name=l4 sig_type=std_logic lab=vddl}
T {static, small} 20 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MNItri
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -90 0 1 {name=l5 sig_type=std_logic lab=tri_b}
C {lab_pin.sym} 480 -60 0 0 {name=l6 sig_type=std_logic lab=tri}
C {lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 -60 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {static, small} 440 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -60 0 0 {name=MNAtri
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -90 0 1 {name=l9 sig_type=std_logic lab=tri_hb}
C {lab_pin.sym} 900 -60 0 0 {name=l10 sig_type=std_logic lab=tri}
C {lab_pin.sym} 940 -30 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 -60 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {pull-down} 860 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -60 0 0 {name=MNBtri
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -90 0 1 {name=l13 sig_type=std_logic lab=tri_h}
C {lab_pin.sym} 1320 -60 0 0 {name=l14 sig_type=std_logic lab=tri_b}
C {lab_pin.sym} 1360 -30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 -60 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {pull-down} 1280 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -60 0 0 {name=MPAtri
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -30 0 1 {name=l17 sig_type=std_logic lab=tri_hb}
C {lab_pin.sym} 1740 -60 0 0 {name=l18 sig_type=std_logic lab=tri_h}
C {lab_pin.sym} 1780 -90 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 -60 0 1 {name=l20 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 1700 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -60 0 0 {name=MPBtri
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -30 0 1 {name=l21 sig_type=std_logic lab=tri_h}
C {lab_pin.sym} 2160 -60 0 0 {name=l22 sig_type=std_logic lab=tri_hb}
C {lab_pin.sym} 2200 -90 0 1 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2200 -60 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 2120 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 200 0 0 {name=MPIpreset
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 230 0 1 {name=l25 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 60 200 0 0 {name=l26 sig_type=std_logic lab=preset}
C {lab_pin.sym} 100 170 0 1 {name=l27 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 200 0 1 {name=l28 sig_type=std_logic lab=vddl}
T {static, small} 20 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNIpreset
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 170 0 1 {name=l29 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 480 200 0 0 {name=l30 sig_type=std_logic lab=preset}
C {lab_pin.sym} 520 230 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 200 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {static, small} 440 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 200 0 0 {name=MNApreset
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 170 0 1 {name=l33 sig_type=std_logic lab=preset_hb}
C {lab_pin.sym} 900 200 0 0 {name=l34 sig_type=std_logic lab=preset}
C {lab_pin.sym} 940 230 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 200 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {pull-down} 860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 200 0 0 {name=MNBpreset
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 170 0 1 {name=l37 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 1320 200 0 0 {name=l38 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1360 230 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 200 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {pull-down} 1280 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 200 0 0 {name=MPApreset
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 230 0 1 {name=l41 sig_type=std_logic lab=preset_hb}
C {lab_pin.sym} 1740 200 0 0 {name=l42 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 1780 170 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 200 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 1700 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 200 0 0 {name=MPBpreset
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 230 0 1 {name=l45 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 2160 200 0 0 {name=l46 sig_type=std_logic lab=preset_hb}
C {lab_pin.sym} 2200 170 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2200 200 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 2120 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 460 0 0 {name=MPIicp0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 490 0 1 {name=l49 sig_type=std_logic lab=icp0_b}
C {lab_pin.sym} 60 460 0 0 {name=l50 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 100 430 0 1 {name=l51 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 460 0 1 {name=l52 sig_type=std_logic lab=vddl}
T {static, small} 20 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=MNIicp0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 430 0 1 {name=l53 sig_type=std_logic lab=icp0_b}
C {lab_pin.sym} 480 460 0 0 {name=l54 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 520 490 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 460 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {static, small} 440 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 460 0 0 {name=MNAicp0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 430 0 1 {name=l57 sig_type=std_logic lab=icp0_hb}
C {lab_pin.sym} 900 460 0 0 {name=l58 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 940 490 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 460 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {pull-down} 860 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 460 0 0 {name=MNBicp0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 430 0 1 {name=l61 sig_type=std_logic lab=icp0_h}
C {lab_pin.sym} 1320 460 0 0 {name=l62 sig_type=std_logic lab=icp0_b}
C {lab_pin.sym} 1360 490 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 460 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {pull-down} 1280 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 460 0 0 {name=MPAicp0
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 490 0 1 {name=l65 sig_type=std_logic lab=icp0_hb}
C {lab_pin.sym} 1740 460 0 0 {name=l66 sig_type=std_logic lab=icp0_h}
C {lab_pin.sym} 1780 430 0 1 {name=l67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 460 0 1 {name=l68 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 1700 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 460 0 0 {name=MPBicp0
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 490 0 1 {name=l69 sig_type=std_logic lab=icp0_h}
C {lab_pin.sym} 2160 460 0 0 {name=l70 sig_type=std_logic lab=icp0_hb}
C {lab_pin.sym} 2200 430 0 1 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2200 460 0 1 {name=l72 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 2120 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 720 0 0 {name=MPIicp1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 750 0 1 {name=l73 sig_type=std_logic lab=icp1_b}
C {lab_pin.sym} 60 720 0 0 {name=l74 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 100 690 0 1 {name=l75 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 720 0 1 {name=l76 sig_type=std_logic lab=vddl}
T {static, small} 20 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 720 0 0 {name=MNIicp1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 690 0 1 {name=l77 sig_type=std_logic lab=icp1_b}
C {lab_pin.sym} 480 720 0 0 {name=l78 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 520 750 0 1 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 720 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {static, small} 440 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 720 0 0 {name=MNAicp1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 690 0 1 {name=l81 sig_type=std_logic lab=icp1_hb}
C {lab_pin.sym} 900 720 0 0 {name=l82 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 940 750 0 1 {name=l83 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 720 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {pull-down} 860 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 720 0 0 {name=MNBicp1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 690 0 1 {name=l85 sig_type=std_logic lab=icp1_h}
C {lab_pin.sym} 1320 720 0 0 {name=l86 sig_type=std_logic lab=icp1_b}
C {lab_pin.sym} 1360 750 0 1 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 720 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {pull-down} 1280 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 720 0 0 {name=MPAicp1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 750 0 1 {name=l89 sig_type=std_logic lab=icp1_hb}
C {lab_pin.sym} 1740 720 0 0 {name=l90 sig_type=std_logic lab=icp1_h}
C {lab_pin.sym} 1780 690 0 1 {name=l91 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 720 0 1 {name=l92 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 1700 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 720 0 0 {name=MPBicp1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 750 0 1 {name=l93 sig_type=std_logic lab=icp1_h}
C {lab_pin.sym} 2160 720 0 0 {name=l94 sig_type=std_logic lab=icp1_hb}
C {lab_pin.sym} 2200 690 0 1 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2200 720 0 1 {name=l96 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 2120 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 980 0 0 {name=MPIicp2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 1010 0 1 {name=l97 sig_type=std_logic lab=icp2_b}
C {lab_pin.sym} 60 980 0 0 {name=l98 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 100 950 0 1 {name=l99 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 980 0 1 {name=l100 sig_type=std_logic lab=vddl}
T {static, small} 20 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 980 0 0 {name=MNIicp2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 950 0 1 {name=l101 sig_type=std_logic lab=icp2_b}
C {lab_pin.sym} 480 980 0 0 {name=l102 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 520 1010 0 1 {name=l103 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 980 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {static, small} 440 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 980 0 0 {name=MNAicp2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 950 0 1 {name=l105 sig_type=std_logic lab=icp2_hb}
C {lab_pin.sym} 900 980 0 0 {name=l106 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 940 1010 0 1 {name=l107 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 980 0 1 {name=l108 sig_type=std_logic lab=gnd}
T {pull-down} 860 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 980 0 0 {name=MNBicp2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 950 0 1 {name=l109 sig_type=std_logic lab=icp2_h}
C {lab_pin.sym} 1320 980 0 0 {name=l110 sig_type=std_logic lab=icp2_b}
C {lab_pin.sym} 1360 1010 0 1 {name=l111 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 980 0 1 {name=l112 sig_type=std_logic lab=gnd}
T {pull-down} 1280 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 980 0 0 {name=MPAicp2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1010 0 1 {name=l113 sig_type=std_logic lab=icp2_hb}
C {lab_pin.sym} 1740 980 0 0 {name=l114 sig_type=std_logic lab=icp2_h}
C {lab_pin.sym} 1780 950 0 1 {name=l115 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 980 0 1 {name=l116 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 1700 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 980 0 0 {name=MPBicp2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 1010 0 1 {name=l117 sig_type=std_logic lab=icp2_h}
C {lab_pin.sym} 2160 980 0 0 {name=l118 sig_type=std_logic lab=icp2_hb}
C {lab_pin.sym} 2200 950 0 1 {name=l119 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2200 980 0 1 {name=l120 sig_type=std_logic lab=vcc}
T {long, pull-down wins at ss} 2120 1075 0 0 0.2 0.2 {}
T {enable, tri or preset sends both currents to the dump} 0 1290 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1440 0 0 {name=MPE1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 1470 0 1 {name=l121 sig_type=std_logic lab=en1}
C {lab_pin.sym} 60 1440 0 0 {name=l122 sig_type=std_logic lab=tri_h}
C {lab_pin.sym} 100 1410 0 1 {name=l123 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 1440 0 1 {name=l124 sig_type=std_logic lab=vcc}
T {nor, static} 20 1535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1440 0 0 {name=MPE2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 1470 0 1 {name=l125 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 480 1440 0 0 {name=l126 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 520 1410 0 1 {name=l127 sig_type=std_logic lab=en1}
C {lab_pin.sym} 520 1440 0 1 {name=l128 sig_type=std_logic lab=vcc}
T {nor, static} 440 1535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1440 0 0 {name=MNE1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 1410 0 1 {name=l129 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 900 1440 0 0 {name=l130 sig_type=std_logic lab=tri_h}
C {lab_pin.sym} 940 1470 0 1 {name=l131 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 1440 0 1 {name=l132 sig_type=std_logic lab=gnd}
T {nor, static} 860 1535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1440 0 0 {name=MNE2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 1410 0 1 {name=l133 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1320 1440 0 0 {name=l134 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 1360 1470 0 1 {name=l135 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 1440 0 1 {name=l136 sig_type=std_logic lab=gnd}
T {nor, static} 1280 1535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1440 0 0 {name=MPD
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1470 0 1 {name=l137 sig_type=std_logic lab=dis_h}
C {lab_pin.sym} 1740 1440 0 0 {name=l138 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1780 1410 0 1 {name=l139 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 1440 0 1 {name=l140 sig_type=std_logic lab=vcc}
T {inverter, static} 1700 1535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1440 0 0 {name=MND
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 1410 0 1 {name=l141 sig_type=std_logic lab=dis_h}
C {lab_pin.sym} 2160 1440 0 0 {name=l142 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 2200 1470 0 1 {name=l143 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2200 1440 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {inverter, static} 2120 1535 0 0 0.2 0.2 {}
T {up switch drivers} 0 1750 0 0 0.5 0.5 {}
T {one inversion turns the early edge of up_h into an early fall, so the pmos pair makes before it breaks} 0 1860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1960 0 0 {name=MPUO
l=0.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 1990 0 1 {name=l145 sig_type=std_logic lab=gupo}
C {lab_pin.sym} 60 1960 0 0 {name=l146 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 100 1930 0 1 {name=l147 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 1960 0 1 {name=l148 sig_type=std_logic lab=vcc}
T {loads up_h as msdo loads dn_h} 20 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1960 0 0 {name=MNUO
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1930 0 1 {name=l149 sig_type=std_logic lab=gupo}
C {lab_pin.sym} 480 1960 0 0 {name=l150 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 520 1990 0 1 {name=l151 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 1960 0 1 {name=l152 sig_type=std_logic lab=gnd}
T {loads up_h as msdo loads dn_h} 440 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1960 0 0 {name=MPUD
l=0.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 1990 0 1 {name=l153 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 900 1960 0 0 {name=l154 sig_type=std_logic lab=up_hb}
C {lab_pin.sym} 940 1930 0 1 {name=l155 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 1960 0 1 {name=l156 sig_type=std_logic lab=vcc}
T {loads up_hb as msdd loads dn_hb} 860 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1960 0 0 {name=MNUD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 1930 0 1 {name=l157 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 1320 1960 0 0 {name=l158 sig_type=std_logic lab=up_hb}
C {lab_pin.sym} 1360 1990 0 1 {name=l159 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 1960 0 1 {name=l160 sig_type=std_logic lab=gnd}
T {loads up_hb as msdd loads dn_hb} 1280 2055 0 0 0.2 0.2 {}
T {bias, 1.25 uA a finger of 0.8 um by 2 um} 0 2270 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 2420 0 0 {name=MB0
l=2u
w=13.4u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 2390 0 1 {name=l161 sig_type=std_logic lab=ib}
C {lab_pin.sym} 60 2420 0 0 {name=l162 sig_type=std_logic lab=ib}
C {lab_pin.sym} 100 2450 0 1 {name=l163 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 2420 0 1 {name=l164 sig_type=std_logic lab=gnd}
T {16 fingers take the 20 uA, 5 % wide for the higher drain voltage of the outputs} 20 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2420 0 0 {name=MGP0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2390 0 1 {name=l165 sig_type=std_logic lab=g0}
C {lab_pin.sym} 480 2420 0 0 {name=l166 sig_type=std_logic lab=icp0_h}
C {lab_pin.sym} 520 2450 0 1 {name=l167 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 2420 0 1 {name=l168 sig_type=std_logic lab=gnd}
T {bit high passes the mirror gate} 440 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2420 0 0 {name=MGN0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 2390 0 1 {name=l169 sig_type=std_logic lab=g0}
C {lab_pin.sym} 900 2420 0 0 {name=l170 sig_type=std_logic lab=icp0_hb}
C {lab_pin.sym} 940 2450 0 1 {name=l171 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 2420 0 1 {name=l172 sig_type=std_logic lab=gnd}
T {bit low grounds the segment gate} 860 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 2420 0 0 {name=MGP1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 2390 0 1 {name=l173 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1320 2420 0 0 {name=l174 sig_type=std_logic lab=icp1_h}
C {lab_pin.sym} 1360 2450 0 1 {name=l175 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1360 2420 0 1 {name=l176 sig_type=std_logic lab=gnd}
T {bit high passes the mirror gate} 1280 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2420 0 0 {name=MGN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 2390 0 1 {name=l177 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1740 2420 0 0 {name=l178 sig_type=std_logic lab=icp1_hb}
C {lab_pin.sym} 1780 2450 0 1 {name=l179 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 2420 0 1 {name=l180 sig_type=std_logic lab=gnd}
T {bit low grounds the segment gate} 1700 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 2420 0 0 {name=MGP2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 2390 0 1 {name=l181 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2160 2420 0 0 {name=l182 sig_type=std_logic lab=icp2_h}
C {lab_pin.sym} 2200 2450 0 1 {name=l183 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2200 2420 0 1 {name=l184 sig_type=std_logic lab=gnd}
T {bit high passes the mirror gate} 2120 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 2680 0 0 {name=MGN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 2650 0 1 {name=l185 sig_type=std_logic lab=g2}
C {lab_pin.sym} 60 2680 0 0 {name=l186 sig_type=std_logic lab=icp2_hb}
C {lab_pin.sym} 100 2710 0 1 {name=l187 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 2680 0 1 {name=l188 sig_type=std_logic lab=gnd}
T {bit low grounds the segment gate} 20 2775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2680 0 0 {name=MGPP
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2650 0 1 {name=l189 sig_type=std_logic lab=gp}
C {lab_pin.sym} 480 2680 0 0 {name=l190 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 520 2710 0 1 {name=l191 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 2680 0 1 {name=l192 sig_type=std_logic lab=gnd}
T {preset amplifier bias only in preset} 440 2775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2680 0 0 {name=MGNP
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 2650 0 1 {name=l193 sig_type=std_logic lab=gp}
C {lab_pin.sym} 900 2680 0 0 {name=l194 sig_type=std_logic lab=psw}
C {lab_pin.sym} 940 2710 0 1 {name=l195 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 2680 0 1 {name=l196 sig_type=std_logic lab=gnd}
T {preset amplifier off} 860 2775 0 0 0.2 0.2 {}
T {dn sink, 5 fingers per 6.25 uA} 0 2990 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 3140 0 0 {name=MDNbase
l=2u
w=16u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 3110 0 1 {name=l197 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 60 3140 0 0 {name=l198 sig_type=std_logic lab=ib}
C {lab_pin.sym} 100 3170 0 1 {name=l199 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 3140 0 1 {name=l200 sig_type=std_logic lab=gnd}
T {20 fingers, 25 uA always on} 20 3235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3140 0 0 {name=MDNb0
l=2u
w=4u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3110 0 1 {name=l201 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 480 3140 0 0 {name=l202 sig_type=std_logic lab=g0}
C {lab_pin.sym} 520 3170 0 1 {name=l203 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 3140 0 1 {name=l204 sig_type=std_logic lab=gnd}
T {6.25 uA for icp0} 440 3235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3140 0 0 {name=MDNb1
l=2u
w=8u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 3110 0 1 {name=l205 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 900 3140 0 0 {name=l206 sig_type=std_logic lab=g1}
C {lab_pin.sym} 940 3170 0 1 {name=l207 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 3140 0 1 {name=l208 sig_type=std_logic lab=gnd}
T {12.5 uA for icp1} 860 3235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 3140 0 0 {name=MDNb2
l=2u
w=16u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 3110 0 1 {name=l209 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 1320 3140 0 0 {name=l210 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1360 3170 0 1 {name=l211 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 3140 0 1 {name=l212 sig_type=std_logic lab=gnd}
T {25 uA for icp2} 1280 3235 0 0 0.2 0.2 {}
T {up reference, the same segments into the pmos mirror} 0 3450 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 3600 0 0 {name=MURbase
l=2u
w=16u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 3570 0 1 {name=l213 sig_type=std_logic lab=pb}
C {lab_pin.sym} 60 3600 0 0 {name=l214 sig_type=std_logic lab=ib}
C {lab_pin.sym} 100 3630 0 1 {name=l215 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 3600 0 1 {name=l216 sig_type=std_logic lab=gnd}
T {matches mdnbase} 20 3695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3600 0 0 {name=MURb0
l=2u
w=4u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3570 0 1 {name=l217 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 3600 0 0 {name=l218 sig_type=std_logic lab=g0}
C {lab_pin.sym} 520 3630 0 1 {name=l219 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 3600 0 1 {name=l220 sig_type=std_logic lab=gnd}
T {matches mdnb0} 440 3695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3600 0 0 {name=MURb1
l=2u
w=8u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 3570 0 1 {name=l221 sig_type=std_logic lab=pb}
C {lab_pin.sym} 900 3600 0 0 {name=l222 sig_type=std_logic lab=g1}
C {lab_pin.sym} 940 3630 0 1 {name=l223 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 3600 0 1 {name=l224 sig_type=std_logic lab=gnd}
T {matches mdnb1} 860 3695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 3600 0 0 {name=MURb2
l=2u
w=16u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 3570 0 1 {name=l225 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 3600 0 0 {name=l226 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1360 3630 0 1 {name=l227 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1360 3600 0 1 {name=l228 sig_type=std_logic lab=gnd}
T {matches mdnb2} 1280 3695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 3600 0 0 {name=MPR
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 3630 0 1 {name=l229 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1740 3600 0 0 {name=l230 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1780 3570 0 1 {name=l231 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 3600 0 1 {name=l232 sig_type=std_logic lab=vcc}
T {diode near 1.5 V, as dn_s is in operation} 1700 3695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 3600 0 0 {name=MPS
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 3630 0 1 {name=l233 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 2160 3600 0 0 {name=l234 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2200 3570 0 1 {name=l235 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2200 3600 0 1 {name=l236 sig_type=std_logic lab=vcc}
T {low overdrive for vctrl up to 1.9 V at ss} 2120 3695 0 0 0.2 0.2 {}
T {tri steering, static, both currents to the dump while tri or preset} 0 3910 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 4060 0 0 {name=MTUP
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 4090 0 1 {name=l237 sig_type=std_logic lab=up_src}
C {lab_pin.sym} 60 4060 0 0 {name=l238 sig_type=std_logic lab=dis_h}
C {lab_pin.sym} 100 4030 0 1 {name=l239 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 100 4060 0 1 {name=l240 sig_type=std_logic lab=vcc}
T {triode, small drop} 20 4155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 4060 0 0 {name=MTUD
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 4090 0 1 {name=l241 sig_type=std_logic lab=dump}
C {lab_pin.sym} 480 4060 0 0 {name=l242 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 520 4030 0 1 {name=l243 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 520 4060 0 1 {name=l244 sig_type=std_logic lab=vcc}
T {as mtup} 440 4155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 4060 0 0 {name=MTDP
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 4030 0 1 {name=l245 sig_type=std_logic lab=dn_src}
C {lab_pin.sym} 900 4060 0 0 {name=l246 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 940 4090 0 1 {name=l247 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 940 4060 0 1 {name=l248 sig_type=std_logic lab=gnd}
T {triode, small drop} 860 4155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 4060 0 0 {name=MTDD
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 4030 0 1 {name=l249 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1320 4060 0 0 {name=l250 sig_type=std_logic lab=dis_h}
C {lab_pin.sym} 1360 4090 0 1 {name=l251 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 1360 4060 0 1 {name=l252 sig_type=std_logic lab=gnd}
T {as mtdp} 1280 4155 0 0 0.2 0.2 {}
T {steering pairs, dn driven straight from the level shifter} 0 4370 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 4520 0 0 {name=MSUO
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 4550 0 1 {name=l253 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 60 4520 0 0 {name=l254 sig_type=std_logic lab=gupo}
C {lab_pin.sym} 100 4490 0 1 {name=l255 sig_type=std_logic lab=up_src}
C {lab_pin.sym} 100 4520 0 1 {name=l256 sig_type=std_logic lab=vcc}
T {triode when on, small drop} 20 4615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 4520 0 0 {name=MSUD
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 4550 0 1 {name=l257 sig_type=std_logic lab=dump}
C {lab_pin.sym} 480 4520 0 0 {name=l258 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 520 4490 0 1 {name=l259 sig_type=std_logic lab=up_src}
C {lab_pin.sym} 520 4520 0 1 {name=l260 sig_type=std_logic lab=vcc}
T {as msuo} 440 4615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 4520 0 0 {name=MSDO
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 4490 0 1 {name=l261 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 900 4520 0 0 {name=l262 sig_type=std_logic lab=dn_h}
C {lab_pin.sym} 940 4550 0 1 {name=l263 sig_type=std_logic lab=dn_src}
C {lab_pin.sym} 940 4520 0 1 {name=l264 sig_type=std_logic lab=gnd}
T {cascode near vctrl = 1.9 V} 860 4615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 4520 0 0 {name=MSDD
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 4490 0 1 {name=l265 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1320 4520 0 0 {name=l266 sig_type=std_logic lab=dn_hb}
C {lab_pin.sym} 1360 4550 0 1 {name=l267 sig_type=std_logic lab=dn_src}
C {lab_pin.sym} 1360 4520 0 1 {name=l268 sig_type=std_logic lab=gnd}
T {as msdo} 1280 4615 0 0 0.2 0.2 {}
T {dump follower, 100 uA tail covers 68.75 uA either way} 0 4830 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 4980 0 0 {name=MFT
l=2u
w=64u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 4950 0 1 {name=l269 sig_type=std_logic lab=ft}
C {lab_pin.sym} 60 4980 0 0 {name=l270 sig_type=std_logic lab=ib}
C {lab_pin.sym} 100 5010 0 1 {name=l271 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 4980 0 1 {name=l272 sig_type=std_logic lab=gnd}
T {80 fingers, 100 uA} 20 5075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4980 0 0 {name=MF1
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 4950 0 1 {name=l273 sig_type=std_logic lab=fa}
C {lab_pin.sym} 480 4980 0 0 {name=l274 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 520 5010 0 1 {name=l275 sig_type=std_logic lab=ft}
C {lab_pin.sym} 520 4980 0 1 {name=l276 sig_type=std_logic lab=gnd}
T {wide, low vgs keeps mft saturated at 1.1 V} 440 5075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 4980 0 0 {name=MF2
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 4950 0 1 {name=l277 sig_type=std_logic lab=dump}
C {lab_pin.sym} 900 4980 0 0 {name=l278 sig_type=std_logic lab=dump}
C {lab_pin.sym} 940 5010 0 1 {name=l279 sig_type=std_logic lab=ft}
C {lab_pin.sym} 940 4980 0 1 {name=l280 sig_type=std_logic lab=gnd}
T {as mf1} 860 5075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 4980 0 0 {name=MF3
l=0.5u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 5010 0 1 {name=l281 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1320 4980 0 0 {name=l282 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1360 4950 0 1 {name=l283 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1360 4980 0 1 {name=l284 sig_type=std_logic lab=vcc}
T {sources 100 uA at 0.48 V} 1280 5075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 4980 0 0 {name=MF4
l=0.5u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 5010 0 1 {name=l285 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1740 4980 0 0 {name=l286 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1780 4950 0 1 {name=l287 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 4980 0 1 {name=l288 sig_type=std_logic lab=vcc}
T {as mf3} 1700 5075 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2180 4980 0 0 {name=CDUMP
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2180 4950 0 0 {name=l289 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2180 5010 0 0 {name=l290 sig_type=std_logic lab=gnd}
T {0.6 pF holds the dump through a pulse} 2120 5075 0 0 0.2 0.2 {}
T {preset follower from vmid} 0 5290 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 5440 0 0 {name=MST
l=2u
w=51.2u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 5410 0 1 {name=l291 sig_type=std_logic lab=st}
C {lab_pin.sym} 60 5440 0 0 {name=l292 sig_type=std_logic lab=gp}
C {lab_pin.sym} 100 5470 0 1 {name=l293 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 5440 0 1 {name=l294 sig_type=std_logic lab=gnd}
T {80 uA, slews cc fast at start} 20 5535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 5440 0 0 {name=MS1
l=1u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 5410 0 1 {name=l295 sig_type=std_logic lab=sa}
C {lab_pin.sym} 480 5440 0 0 {name=l296 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 520 5470 0 1 {name=l297 sig_type=std_logic lab=st}
C {lab_pin.sym} 520 5440 0 1 {name=l298 sig_type=std_logic lab=gnd}
T {input pair} 440 5535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 5440 0 0 {name=MS2
l=1u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 5410 0 1 {name=l299 sig_type=std_logic lab=so}
C {lab_pin.sym} 900 5440 0 0 {name=l300 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 940 5470 0 1 {name=l301 sig_type=std_logic lab=st}
C {lab_pin.sym} 940 5440 0 1 {name=l302 sig_type=std_logic lab=gnd}
T {input pair} 860 5535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 5440 0 0 {name=MS3
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 5470 0 1 {name=l303 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1320 5440 0 0 {name=l304 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1360 5410 0 1 {name=l305 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1360 5440 0 1 {name=l306 sig_type=std_logic lab=vcc}
T {mirror load} 1280 5535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 5440 0 0 {name=MS4
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 5470 0 1 {name=l307 sig_type=std_logic lab=so}
C {lab_pin.sym} 1740 5440 0 0 {name=l308 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1780 5410 0 1 {name=l309 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 5440 0 1 {name=l310 sig_type=std_logic lab=vcc}
T {mirror load} 1700 5535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 5440 0 0 {name=MSOFF
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 5470 0 1 {name=l311 sig_type=std_logic lab=so}
C {lab_pin.sym} 2160 5440 0 0 {name=l312 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 2200 5410 0 1 {name=l313 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2200 5440 0 1 {name=l314 sig_type=std_logic lab=vcc}
T {holds mso off} 2120 5535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 5700 0 0 {name=MSO
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 5730 0 1 {name=l315 sig_type=std_logic lab=po}
C {lab_pin.sym} 60 5700 0 0 {name=l316 sig_type=std_logic lab=so}
C {lab_pin.sym} 100 5670 0 1 {name=l317 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 5700 0 1 {name=l318 sig_type=std_logic lab=vcc}
T {twice ms4 at twice its current, no offset} 20 5795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 5700 0 0 {name=MSK
l=2u
w=51.2u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 5670 0 1 {name=l319 sig_type=std_logic lab=po}
C {lab_pin.sym} 480 5700 0 0 {name=l320 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 5730 0 1 {name=l321 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 5700 0 1 {name=l322 sig_type=std_logic lab=gnd}
T {80 uA class-a sink} 440 5795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 5700 0 0 {name=MPOD
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 5670 0 1 {name=l323 sig_type=std_logic lab=po}
C {lab_pin.sym} 900 5700 0 0 {name=l324 sig_type=std_logic lab=psw}
C {lab_pin.sym} 940 5730 0 1 {name=l325 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 5700 0 1 {name=l326 sig_type=std_logic lab=gnd}
T {parks po low, so msw stays off} 860 5795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 5700 0 0 {name=MPSW
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 5730 0 1 {name=l327 sig_type=std_logic lab=psw}
C {lab_pin.sym} 1320 5700 0 0 {name=l328 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 1360 5670 0 1 {name=l329 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1360 5700 0 1 {name=l330 sig_type=std_logic lab=vcc}
T {fast off edge from the pull-down side} 1280 5795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 5700 0 0 {name=MNSW
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 5670 0 1 {name=l331 sig_type=std_logic lab=psw}
C {lab_pin.sym} 1740 5700 0 0 {name=l332 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 1780 5730 0 1 {name=l333 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 5700 0 1 {name=l334 sig_type=std_logic lab=gnd}
T {fast off edge from the pull-down side} 1700 5795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 5700 0 0 {name=MSW
l=0.4u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 5730 0 1 {name=l335 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2160 5700 0 0 {name=l336 sig_type=std_logic lab=psw}
C {lab_pin.sym} 2200 5670 0 1 {name=l337 sig_type=std_logic lab=po}
C {lab_pin.sym} 2200 5700 0 1 {name=l338 sig_type=std_logic lab=vcc}
T {opens outside preset, so the amplifier and cc leave vctrl} 2120 5795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 5960 0 0 {name=CC
model=cap_cmim
w=44.7u
l=44.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 5930 0 0 {name=l339 sig_type=std_logic lab=so}
C {lab_pin.sym} 80 5990 0 0 {name=l340 sig_type=std_logic lab=po}
T {3 pF miller compensation} 20 6055 0 0 0.2 0.2 {}
T {wires} 0 6270 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 80 6420 0 0 {name=CW_tri_h model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 80 6390 0 0 {name=l341 sig_type=std_logic lab=tri_h}
C {lab_pin.sym} 80 6450 0 0 {name=l342 sig_type=std_logic lab=gnd}
T {20 um of wire} 20 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 6420 0 0 {name=CW_preset_h model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 6390 0 0 {name=l343 sig_type=std_logic lab=preset_h}
C {lab_pin.sym} 300 6450 0 0 {name=l344 sig_type=std_logic lab=gnd}
T {40 um of wire} 240 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 6420 0 0 {name=CW_en_h model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 520 6390 0 0 {name=l345 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 520 6450 0 0 {name=l346 sig_type=std_logic lab=gnd}
T {60 um of wire} 460 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 6420 0 0 {name=CW_dis_h model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 740 6390 0 0 {name=l347 sig_type=std_logic lab=dis_h}
C {lab_pin.sym} 740 6450 0 0 {name=l348 sig_type=std_logic lab=gnd}
T {60 um of wire} 680 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 6420 0 0 {name=CW_gupo model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 6390 0 0 {name=l349 sig_type=std_logic lab=gupo}
C {lab_pin.sym} 960 6450 0 0 {name=l350 sig_type=std_logic lab=gnd}
T {10 um of wire} 900 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 6420 0 0 {name=CW_gupd model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1180 6390 0 0 {name=l351 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 1180 6450 0 0 {name=l352 sig_type=std_logic lab=gnd}
T {10 um of wire} 1120 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 6420 0 0 {name=CW_up_s model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 6390 0 0 {name=l353 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 1400 6450 0 0 {name=l354 sig_type=std_logic lab=gnd}
T {10 um of wire} 1340 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1620 6420 0 0 {name=CW_dn_s model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1620 6390 0 0 {name=l355 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 1620 6450 0 0 {name=l356 sig_type=std_logic lab=gnd}
T {10 um of wire} 1560 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 6420 0 0 {name=CW_up_src model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1840 6390 0 0 {name=l357 sig_type=std_logic lab=up_src}
C {lab_pin.sym} 1840 6450 0 0 {name=l358 sig_type=std_logic lab=gnd}
T {10 um of wire} 1780 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2060 6420 0 0 {name=CW_dn_src model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2060 6390 0 0 {name=l359 sig_type=std_logic lab=dn_src}
C {lab_pin.sym} 2060 6450 0 0 {name=l360 sig_type=std_logic lab=gnd}
T {10 um of wire} 2000 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 6420 0 0 {name=CW_pb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2280 6390 0 0 {name=l361 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2280 6450 0 0 {name=l362 sig_type=std_logic lab=gnd}
T {30 um of wire} 2220 6515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 6620 0 0 {name=CW_ib model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 80 6590 0 0 {name=l363 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 6650 0 0 {name=l364 sig_type=std_logic lab=gnd}
T {100 um of wire} 20 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 6620 0 0 {name=CW_g0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 6590 0 0 {name=l365 sig_type=std_logic lab=g0}
C {lab_pin.sym} 300 6650 0 0 {name=l366 sig_type=std_logic lab=gnd}
T {40 um of wire} 240 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 6620 0 0 {name=CW_g1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 520 6590 0 0 {name=l367 sig_type=std_logic lab=g1}
C {lab_pin.sym} 520 6650 0 0 {name=l368 sig_type=std_logic lab=gnd}
T {40 um of wire} 460 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 6620 0 0 {name=CW_g2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 740 6590 0 0 {name=l369 sig_type=std_logic lab=g2}
C {lab_pin.sym} 740 6650 0 0 {name=l370 sig_type=std_logic lab=gnd}
T {40 um of wire} 680 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 6620 0 0 {name=CW_gp model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 960 6590 0 0 {name=l371 sig_type=std_logic lab=gp}
C {lab_pin.sym} 960 6650 0 0 {name=l372 sig_type=std_logic lab=gnd}
T {40 um of wire} 900 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 6620 0 0 {name=CW_dump model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1180 6590 0 0 {name=l373 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1180 6650 0 0 {name=l374 sig_type=std_logic lab=gnd}
T {40 um of wire} 1120 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 6620 0 0 {name=CW_fa model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 6590 0 0 {name=l375 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1400 6650 0 0 {name=l376 sig_type=std_logic lab=gnd}
T {10 um of wire} 1340 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1620 6620 0 0 {name=CW_sa model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1620 6590 0 0 {name=l377 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1620 6650 0 0 {name=l378 sig_type=std_logic lab=gnd}
T {10 um of wire} 1560 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 6620 0 0 {name=CW_so model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1840 6590 0 0 {name=l379 sig_type=std_logic lab=so}
C {lab_pin.sym} 1840 6650 0 0 {name=l380 sig_type=std_logic lab=gnd}
T {20 um of wire} 1780 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2060 6620 0 0 {name=CW_po model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2060 6590 0 0 {name=l381 sig_type=std_logic lab=po}
C {lab_pin.sym} 2060 6650 0 0 {name=l382 sig_type=std_logic lab=gnd}
T {20 um of wire} 2000 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 6620 0 0 {name=CW_psw model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2280 6590 0 0 {name=l383 sig_type=std_logic lab=psw}
C {lab_pin.sym} 2280 6650 0 0 {name=l384 sig_type=std_logic lab=gnd}
T {30 um of wire} 2220 6715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 6820 0 0 {name=CW_vctrl model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 80 6790 0 0 {name=l385 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 6850 0 0 {name=l386 sig_type=std_logic lab=gnd}
T {60 um of wire} 20 6915 0 0 0.2 0.2 {}
