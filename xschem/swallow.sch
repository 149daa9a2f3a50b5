v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vddl}
C {iopin.sym} -400 40 0 1 {name=p2 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pre}
C {ipin.sym} -400 120 0 0 {name=p4 lab=s0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=s1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=s2}
C {ipin.sym} -400 240 0 0 {name=p9 lab=align}
C {ipin.sym} -400 280 0 0 {name=p10 lab=ref}
C {opin.sym} -400 320 0 0 {name=p7 lab=mod}
C {opin.sym} -400 360 0 0 {name=p8 lab=div}
T {five-state counter, 000 001 011 010 100} 0 -210 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xc0 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=pre}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=c0d}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=c0}
C {lab_pin.sym} 90 0 0 1 {name=l5 sig_type=std_logic lab=c0n}
T {reset unused, every unused code enters the cycle at the next clock} -40 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_2.sym} 500 0 0 0 {name=xc1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 410 -20 0 0 {name=l6 sig_type=std_logic lab=pre}
C {lab_pin.sym} 410 0 0 0 {name=l7 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 410 20 0 0 {name=l8 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 590 -20 0 1 {name=l9 sig_type=std_logic lab=div}
C {lab_pin.sym} 590 0 0 1 {name=l10 sig_type=std_logic lab=c1n}
T {double drive for div and its wire} 460 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 0 0 0 {name=xc2 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 910 -20 0 0 {name=l11 sig_type=std_logic lab=pre}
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
C {lab_pin.sym} -90 740 0 0 {name=l22 sig_type=std_logic lab=pre}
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
C {sg13g2_pr/cap_cpara.sym} 0 1520 0 0 {name=CW_pre
model=cparasitic C=6f spiceprefix=X
}
C {lab_pin.sym} 0 1490 0 0 {name=l38 sig_type=std_logic lab=pre}
C {lab_pin.sym} 0 1550 0 0 {name=l39 sig_type=std_logic lab=gnd}
T {60 um to six flops} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1520 0 0 {name=CW_c0
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 500 1490 0 0 {name=l40 sig_type=std_logic lab=c0}
C {lab_pin.sym} 500 1550 0 0 {name=l41 sig_type=std_logic lab=gnd}
T {20 um} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1520 0 0 {name=CW_c1n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 1000 1490 0 0 {name=l42 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1000 1550 0 0 {name=l43 sig_type=std_logic lab=gnd}
T {20 um} 960 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1520 0 0 {name=CW_c2
model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 1500 1490 0 0 {name=l44 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1500 1550 0 0 {name=l45 sig_type=std_logic lab=gnd}
T {30 um} 1460 1590 0 0 0.2 0.2 {}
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
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 2500 0 0 0 {name=xg1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 2420 -40 0 0 {name=l101 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 2420 0 0 0 {name=l102 sig_type=std_logic lab=hold_sync}
C {lab_pin.sym} 2420 40 0 0 {name=l103 sig_type=std_logic lab=c0n}
C {lab_pin.sym} 2580 0 0 1 {name=l104 sig_type=std_logic lab=c1d}
T {smallest gate, c1d = c0 unless held in 001} 2460 90 0 0 0.2 0.2 {}
T {align hold, armed by a rising edge of align, released by ref or by the timeout} 0 2090 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 2300 0 0 {name=xarm VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} -90 2280 0 0 {name=l105 sig_type=std_logic lab=align}
C {lab_pin.sym} -90 2300 0 0 {name=l106 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -90 2320 0 0 {name=l107 sig_type=std_logic lab=hold_reset_n}
C {lab_pin.sym} 90 2280 0 1 {name=l108 sig_type=std_logic lab=armed}
C {lab_pin.sym} 90 2300 0 1 {name=l109 sig_type=std_logic lab=armed_n}
T {smallest flop, its reset clears master and slave} -40 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 2300 0 0 {name=xhold VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 440 2280 0 0 {name=l110 sig_type=std_logic lab=armed}
C {lab_pin.sym} 440 2320 0 0 {name=l111 sig_type=std_logic lab=align}
C {lab_pin.sym} 560 2300 0 1 {name=l112 sig_type=std_logic lab=hold}
T {smallest gate, no hold while align is low, whatever state xarm powers up in} 460 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 2300 0 0 {name=xsync VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 910 2280 0 0 {name=l113 sig_type=std_logic lab=pre}
C {lab_pin.sym} 910 2300 0 0 {name=l114 sig_type=std_logic lab=hold}
C {lab_pin.sym} 910 2320 0 0 {name=l115 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1090 2280 0 1 {name=l116 sig_type=std_logic lab=hold_sync}
C {lab_pin.sym} 1090 2300 0 1 {name=l117 sig_type=std_logic lab=hold_sync_n}
T {smallest flop, a whole pre period to resolve} 960 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1500 2300 0 0 {name=xstop VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1440 2240 0 0 {name=l118 sig_type=std_logic lab=c0n}
C {lab_pin.sym} 1440 2280 0 0 {name=l119 sig_type=std_logic lab=div}
C {lab_pin.sym} 1440 2320 0 0 {name=l120 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1440 2360 0 0 {name=l121 sig_type=std_logic lab=hold_sync_n}
C {lab_pin.sym} 1560 2300 0 1 {name=l122 sig_type=std_logic lab=stopped}
T {smallest gate, held in 001} 1460 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2000 2300 0 0 {name=xseen VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1910 2280 0 0 {name=l123 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1910 2300 0 0 {name=l124 sig_type=std_logic lab=stopped}
C {lab_pin.sym} 1910 2320 0 0 {name=l125 sig_type=std_logic lab=align}
C {lab_pin.sym} 2090 2280 0 1 {name=l126 sig_type=std_logic lab=ref_seen}
C {lab_pin.sym} 2090 2300 0 1 {name=l127 sig_type=std_logic lab=ref_seen_n}
T {smallest flop, keeps the hold cleared until align falls} 1960 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2500 2300 0 0 {name=xclear VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 2440 2280 0 0 {name=l128 sig_type=std_logic lab=ref_seen}
C {lab_pin.sym} 2440 2320 0 0 {name=l129 sig_type=std_logic lab=expired}
C {lab_pin.sym} 2560 2300 0 1 {name=l130 sig_type=std_logic lab=hold_reset_n}
T {smallest gate} 2460 2390 0 0 0.2 0.2 {}
T {timeout, eight pre periods after the counter stops} 0 2590 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 2800 0 0 {name=xcount0 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} -90 2780 0 0 {name=l131 sig_type=std_logic lab=pre}
C {lab_pin.sym} -90 2800 0 0 {name=l132 sig_type=std_logic lab=count0_n}
C {lab_pin.sym} -90 2820 0 0 {name=l133 sig_type=std_logic lab=stopped}
C {lab_pin.sym} 90 2780 0 1 {name=l134 sig_type=std_logic lab=count0}
C {lab_pin.sym} 90 2800 0 1 {name=l135 sig_type=std_logic lab=count0_n}
T {smallest flop} -40 2890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 2800 0 0 {name=xcount1 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 410 2780 0 0 {name=l136 sig_type=std_logic lab=count0_n}
C {lab_pin.sym} 410 2800 0 0 {name=l137 sig_type=std_logic lab=count1_n}
C {lab_pin.sym} 410 2820 0 0 {name=l138 sig_type=std_logic lab=stopped}
C {lab_pin.sym} 590 2780 0 1 {name=l139 sig_type=std_logic lab=count1}
C {lab_pin.sym} 590 2800 0 1 {name=l140 sig_type=std_logic lab=count1_n}
T {smallest flop} 460 2890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 2800 0 0 {name=xcount2 VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 910 2780 0 0 {name=l141 sig_type=std_logic lab=count1_n}
C {lab_pin.sym} 910 2800 0 0 {name=l142 sig_type=std_logic lab=count2_n}
C {lab_pin.sym} 910 2820 0 0 {name=l143 sig_type=std_logic lab=stopped}
C {lab_pin.sym} 1090 2780 0 1 {name=l144 sig_type=std_logic lab=count2}
C {lab_pin.sym} 1090 2800 0 1 {name=l145 sig_type=std_logic lab=count2_n}
T {smallest flop} 960 2890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 2800 0 0 {name=xexpire VDD=vddl VSS=gnd prefix=sg13g2_
}
C {lab_pin.sym} 1410 2780 0 0 {name=l146 sig_type=std_logic lab=count2_n}
C {lab_pin.sym} 1410 2800 0 0 {name=l147 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1410 2820 0 0 {name=l148 sig_type=std_logic lab=stopped}
C {lab_pin.sym} 1590 2780 0 1 {name=l149 sig_type=std_logic lab=expired}
C {lab_pin.sym} 1590 2800 0 1 {name=l150 sig_type=std_logic lab=expired_n}
T {smallest flop, cleared one pre period after the release} 1460 2890 0 0 0.2 0.2 {}
T {wires of the align hold} 0 3090 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=CW_align
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 0 3270 0 0 {name=l151 sig_type=std_logic lab=align}
C {lab_pin.sym} 0 3330 0 0 {name=l152 sig_type=std_logic lab=gnd}
T {20 um} -40 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3300 0 0 {name=CW_ref
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 500 3270 0 0 {name=l153 sig_type=std_logic lab=ref}
C {lab_pin.sym} 500 3330 0 0 {name=l154 sig_type=std_logic lab=gnd}
T {10 um} 460 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3300 0 0 {name=CW_armed
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1000 3270 0 0 {name=l155 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1000 3330 0 0 {name=l156 sig_type=std_logic lab=gnd}
T {10 um} 960 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3300 0 0 {name=CW_hold
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 3270 0 0 {name=l157 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1500 3330 0 0 {name=l158 sig_type=std_logic lab=gnd}
T {10 um} 1460 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3300 0 0 {name=CW_hold_sync
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2000 3270 0 0 {name=l159 sig_type=std_logic lab=hold_sync}
C {lab_pin.sym} 2000 3330 0 0 {name=l160 sig_type=std_logic lab=gnd}
T {10 um} 1960 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3560 0 0 {name=CW_hold_sync_n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 0 3530 0 0 {name=l161 sig_type=std_logic lab=hold_sync_n}
C {lab_pin.sym} 0 3590 0 0 {name=l162 sig_type=std_logic lab=gnd}
T {10 um} -40 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3560 0 0 {name=CW_stopped
model=cparasitic C=4f spiceprefix=X
}
C {lab_pin.sym} 500 3530 0 0 {name=l163 sig_type=std_logic lab=stopped}
C {lab_pin.sym} 500 3590 0 0 {name=l164 sig_type=std_logic lab=gnd}
T {40 um to five pins} 460 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3560 0 0 {name=CW_hold_reset_n
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1000 3530 0 0 {name=l165 sig_type=std_logic lab=hold_reset_n}
C {lab_pin.sym} 1000 3590 0 0 {name=l166 sig_type=std_logic lab=gnd}
T {10 um} 960 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3560 0 0 {name=CW_ref_seen
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 3530 0 0 {name=l167 sig_type=std_logic lab=ref_seen}
C {lab_pin.sym} 1500 3590 0 0 {name=l168 sig_type=std_logic lab=gnd}
T {10 um} 1460 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3560 0 0 {name=CW_expired
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 2000 3530 0 0 {name=l169 sig_type=std_logic lab=expired}
C {lab_pin.sym} 2000 3590 0 0 {name=l170 sig_type=std_logic lab=gnd}
T {10 um} 1960 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3820 0 0 {name=CW_count0_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 0 3790 0 0 {name=l171 sig_type=std_logic lab=count0_n}
C {lab_pin.sym} 0 3850 0 0 {name=l172 sig_type=std_logic lab=gnd}
T {20 um} -40 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3820 0 0 {name=CW_count1_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 500 3790 0 0 {name=l173 sig_type=std_logic lab=count1_n}
C {lab_pin.sym} 500 3850 0 0 {name=l174 sig_type=std_logic lab=gnd}
T {20 um} 460 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3820 0 0 {name=CW_count2_n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 1000 3790 0 0 {name=l175 sig_type=std_logic lab=count2_n}
C {lab_pin.sym} 1000 3850 0 0 {name=l176 sig_type=std_logic lab=gnd}
T {20 um} 960 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3820 0 0 {name=CW_c1d
model=cparasitic C=1f spiceprefix=X
}
C {lab_pin.sym} 1500 3790 0 0 {name=l177 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 1500 3850 0 0 {name=l178 sig_type=std_logic lab=gnd}
T {10 um} 1460 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3820 0 0 {name=CW_c0n
model=cparasitic C=2f spiceprefix=X
}
C {lab_pin.sym} 2000 3790 0 0 {name=l179 sig_type=std_logic lab=c0n}
C {lab_pin.sym} 2000 3850 0 0 {name=l180 sig_type=std_logic lab=gnd}
T {20 um} 1960 3890 0 0 0.2 0.2 {}
