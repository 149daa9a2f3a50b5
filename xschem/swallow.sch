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
T {five-state counter, 000 001 011 010 100} 0 -210 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xc0 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=c0d}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=c0}
C {lab_pin.sym} 90 0 0 1 {name=l5 sig_type=std_logic lab=c0n}
T {reset unused, every unused code enters the cycle at the next clock} -40 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_2.sym} 500 0 0 0 {name=xc1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 410 -20 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 410 0 0 0 {name=l7 sig_type=std_logic lab=c0}
C {lab_pin.sym} 410 20 0 0 {name=l8 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 590 -20 0 1 {name=l9 sig_type=std_logic lab=div}
C {lab_pin.sym} 590 0 0 1 {name=l10 sig_type=std_logic lab=c1n}
T {double drive for div and its wire} 460 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 0 0 0 {name=xc2 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 910 -20 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 910 0 0 0 {name=l12 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 910 20 0 0 {name=l13 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1090 -20 0 1 {name=l14 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1090 0 0 1 {name=l15 sig_type=std_logic lab=c2n}
T {smallest flop} 960 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 0 0 0 {name=xg0 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1440 -20 0 0 {name=l16 sig_type=std_logic lab=div}
C {lab_pin.sym} 1440 20 0 0 {name=l17 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1560 0 0 1 {name=l18 sig_type=std_logic lab=c0d}
T {smallest gate, a whole cycle to settle} 1460 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 0 0 0 {name=xg2 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1940 -20 0 0 {name=l19 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1940 20 0 0 {name=l20 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2060 0 0 1 {name=l21 sig_type=std_logic lab=c2d}
T {smallest gate} 1960 70 0 0 0.2 0.2 {}
T {modulus, s0 selects c2, s1 selects c1 and s2 selects not c2} 0 550 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 760 0 0 {name=xmod VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} -90 740 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} -90 760 0 0 {name=l23 sig_type=std_logic lab=modd}
C {lab_pin.sym} -90 780 0 0 {name=l24 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 90 740 0 1 {name=l25 sig_type=std_logic lab=mod}
C {lab_pin.sym} 90 760 0 1 {name=l26 sig_type=std_logic lab=modn}
T {mod straight from q, only one gate load} -40 830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 760 0 0 {name=xt1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 420 700 0 0 {name=l27 sig_type=std_logic lab=s0}
C {lab_pin.sym} 420 740 0 0 {name=l28 sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 780 0 0 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 820 0 0 {name=l30 sig_type=std_logic lab=div}
C {lab_pin.sym} 580 760 0 1 {name=l31 sig_type=std_logic lab=t1}
T {two levels to d} 460 830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 760 0 0 {name=xt2 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 940 740 0 0 {name=l32 sig_type=std_logic lab=s2}
C {lab_pin.sym} 940 780 0 0 {name=l33 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1060 760 0 1 {name=l34 sig_type=std_logic lab=t2}
T {smallest gate} 960 830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 760 0 0 {name=xt VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1440 740 0 0 {name=l35 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1440 780 0 0 {name=l36 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1560 760 0 1 {name=l37 sig_type=std_logic lab=modd}
T {smallest gate} 1460 830 0 0 0.2 0.2 {}
T {wires} 0 1310 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 0 1520 0 0 {name=CW_clk
model=cparasitic C=4f spiceprefix=X
}
C {lab_pin.sym} 0 1490 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 1550 0 0 {name=l39 sig_type=std_logic lab=gnd}
T {40 um to four flops} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1520 0 0 {name=CW_c0
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 500 1490 0 0 {name=l40 sig_type=std_logic lab=c0}
C {lab_pin.sym} 500 1550 0 0 {name=l41 sig_type=std_logic lab=gnd}
T {20 um} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1520 0 0 {name=CW_c1n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1000 1490 0 0 {name=l42 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1000 1550 0 0 {name=l43 sig_type=std_logic lab=gnd}
T {10 um} 960 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1520 0 0 {name=CW_c2
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 1500 1490 0 0 {name=l44 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1500 1550 0 0 {name=l45 sig_type=std_logic lab=gnd}
T {20 um} 1460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1520 0 0 {name=CW_c2n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2000 1490 0 0 {name=l46 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 2000 1550 0 0 {name=l47 sig_type=std_logic lab=gnd}
T {10 um} 1960 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1520 0 0 {name=CW_div
model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 2500 1490 0 0 {name=l48 sig_type=std_logic lab=div}
C {lab_pin.sym} 2500 1550 0 0 {name=l49 sig_type=std_logic lab=gnd}
T {30 um inside the cell} 2460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1780 0 0 {name=CW_c0d
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 0 1750 0 0 {name=l50 sig_type=std_logic lab=c0d}
C {lab_pin.sym} 0 1810 0 0 {name=l51 sig_type=std_logic lab=gnd}
T {10 um} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1780 0 0 {name=CW_c2d
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 500 1750 0 0 {name=l52 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 500 1810 0 0 {name=l53 sig_type=std_logic lab=gnd}
T {10 um} 460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1780 0 0 {name=CW_modd
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1000 1750 0 0 {name=l54 sig_type=std_logic lab=modd}
C {lab_pin.sym} 1000 1810 0 0 {name=l55 sig_type=std_logic lab=gnd}
T {10 um} 960 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1780 0 0 {name=CW_t1
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 1750 0 0 {name=l56 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1500 1810 0 0 {name=l57 sig_type=std_logic lab=gnd}
T {10 um} 1460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1780 0 0 {name=CW_t2
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2000 1750 0 0 {name=l58 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2000 1810 0 0 {name=l59 sig_type=std_logic lab=gnd}
T {10 um} 1960 1850 0 0 0.2 0.2 {}
