v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vddl}
C {iopin.sym} -400 40 0 1 {name=p2 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=s0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=s1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=s2}
C {opin.sym} -400 240 0 0 {name=p7 lab=mod}
C {opin.sym} -400 280 0 0 {name=p8 lab=div}
T {five-state counter, 000 001 011 111 110} 0 -210 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xc0 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=c2n}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=c0}
C {lab_pin.sym} 90 0 0 1 {name=l5 sig_type=std_logic lab=c0n}
T {no reset, every unused code enters the cycle at the next clock} -40 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xc1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 210 -20 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 210 20 0 0 {name=l8 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 390 -20 0 1 {name=l9 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 390 0 0 1 {name=l10 sig_type=std_logic lab=c1}
T {holds c1 inverted} 260 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_2.sym} 600 0 0 0 {name=xc2 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 510 -20 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 510 0 0 0 {name=l12 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 510 20 0 0 {name=l13 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 690 -20 0 1 {name=l14 sig_type=std_logic lab=div}
C {lab_pin.sym} 690 0 0 1 {name=l15 sig_type=std_logic lab=c2n}
T {drives div} 560 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 900 0 0 0 {name=xg1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 820 -40 0 0 {name=l16 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 0 0 0 {name=l17 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 820 40 0 0 {name=l18 sig_type=std_logic lab=c0}
C {lab_pin.sym} 980 0 0 1 {name=l19 sig_type=std_logic lab=c1d}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 0 0 0 {name=xg2 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1140 -20 0 0 {name=l20 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1140 20 0 0 {name=l21 sig_type=std_logic lab=c0n}
C {lab_pin.sym} 1260 0 0 1 {name=l22 sig_type=std_logic lab=c2d}
T {modulus, high for s of the five states} 0 550 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 760 0 0 {name=xmod VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} -90 740 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} -90 760 0 0 {name=l24 sig_type=std_logic lab=modd}
C {lab_pin.sym} -90 780 0 0 {name=l25 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 90 740 0 1 {name=l26 sig_type=std_logic lab=mod}
C {lab_pin.sym} 90 760 0 1 {name=l27 sig_type=std_logic lab=modn}
T {mod straight from q, no gate to the prescaler} -40 830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 300 760 0 0 {name=xt1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 240 720 0 0 {name=l28 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 240 760 0 0 {name=l29 sig_type=std_logic lab=div}
C {lab_pin.sym} 240 800 0 0 {name=l30 sig_type=std_logic lab=c0}
C {lab_pin.sym} 360 760 0 1 {name=l31 sig_type=std_logic lab=t1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 760 0 0 {name=xt2 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 540 740 0 0 {name=l32 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 540 780 0 0 {name=l33 sig_type=std_logic lab=div}
C {lab_pin.sym} 660 760 0 1 {name=l34 sig_type=std_logic lab=t2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 760 0 0 {name=xt3 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 840 740 0 0 {name=l35 sig_type=std_logic lab=sel34}
C {lab_pin.sym} 840 780 0 0 {name=l36 sig_type=std_logic lab=c1}
C {lab_pin.sym} 960 760 0 1 {name=l37 sig_type=std_logic lab=t3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 760 0 0 {name=xt4 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1140 740 0 0 {name=l38 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1140 780 0 0 {name=l39 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1260 760 0 1 {name=l40 sig_type=std_logic lab=t4}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1500 760 0 0 {name=xt VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1440 700 0 0 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1440 740 0 0 {name=l42 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1440 780 0 0 {name=l43 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1440 820 0 0 {name=l44 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1560 760 0 1 {name=l45 sig_type=std_logic lab=modd}
T {swallow count decode, static} 0 1310 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1520 0 0 {name=xi0 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} -40 1520 0 0 {name=l46 sig_type=std_logic lab=s0}
C {lab_pin.sym} 40 1520 0 1 {name=l47 sig_type=std_logic lab=s0n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1520 0 0 {name=xi1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 260 1520 0 0 {name=l48 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 1520 0 1 {name=l49 sig_type=std_logic lab=s1n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 1520 0 0 {name=xsel1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 540 1500 0 0 {name=l50 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 1540 0 0 {name=l51 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 660 1520 0 1 {name=l52 sig_type=std_logic lab=sel1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 1520 0 0 {name=xsel2 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 840 1500 0 0 {name=l53 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 840 1540 0 0 {name=l54 sig_type=std_logic lab=s0}
C {lab_pin.sym} 960 1520 0 1 {name=l55 sig_type=std_logic lab=sel2}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1200 1520 0 0 {name=xsel34 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1120 1480 0 0 {name=l56 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1120 1520 0 0 {name=l57 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1120 1560 0 0 {name=l58 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1280 1520 0 1 {name=l59 sig_type=std_logic lab=sel34}
T {wires} 0 2070 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 0 2280 0 0 {name=CW_clk
model=cparasitic C=4f spiceprefix=X
}
C {lab_pin.sym} 0 2250 0 0 {name=l60 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 2310 0 0 {name=l61 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 2280 0 0 {name=CW_c0
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 300 2250 0 0 {name=l62 sig_type=std_logic lab=c0}
C {lab_pin.sym} 300 2310 0 0 {name=l63 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 2280 0 0 {name=CW_c0n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 600 2250 0 0 {name=l64 sig_type=std_logic lab=c0n}
C {lab_pin.sym} 600 2310 0 0 {name=l65 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 2280 0 0 {name=CW_c1
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 900 2250 0 0 {name=l66 sig_type=std_logic lab=c1}
C {lab_pin.sym} 900 2310 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 2280 0 0 {name=CW_c1n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 2250 0 0 {name=l68 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1200 2310 0 0 {name=l69 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 2280 0 0 {name=CW_c2n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 1500 2250 0 0 {name=l70 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1500 2310 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 2280 0 0 {name=CW_div
model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 1800 2250 0 0 {name=l72 sig_type=std_logic lab=div}
C {lab_pin.sym} 1800 2310 0 0 {name=l73 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2100 2280 0 0 {name=CW_c1d
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2100 2250 0 0 {name=l74 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 2100 2310 0 0 {name=l75 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 2540 0 0 {name=CW_c2d
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 0 2510 0 0 {name=l76 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 0 2570 0 0 {name=l77 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 2540 0 0 {name=CW_modd
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 300 2510 0 0 {name=l78 sig_type=std_logic lab=modd}
C {lab_pin.sym} 300 2570 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 2540 0 0 {name=CW_t1
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 600 2510 0 0 {name=l80 sig_type=std_logic lab=t1}
C {lab_pin.sym} 600 2570 0 0 {name=l81 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 2540 0 0 {name=CW_t2
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 900 2510 0 0 {name=l82 sig_type=std_logic lab=t2}
C {lab_pin.sym} 900 2570 0 0 {name=l83 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 2540 0 0 {name=CW_t3
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1200 2510 0 0 {name=l84 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1200 2570 0 0 {name=l85 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 2540 0 0 {name=CW_t4
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 2510 0 0 {name=l86 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1500 2570 0 0 {name=l87 sig_type=std_logic lab=gnd}
